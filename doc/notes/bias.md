# bias design notes

The core is a beta multiplier: MN1 (5 units of 1/4) against MN2 (20 units) with 16.6 kohm of res_high_po (RS) in its source, and a PMOS 2/1 mirror. It runs at 5.0 uA at tt. NMOS units of 1 uA mirror it to ibias_osc (20 units), ibias_pump (5) and ibias_lsi (2). The start-up pulls st high through a 0.42/20 PMOS and injects current from pb into nb through MS3 until MS2 pulls st low. vcm comes from a 2 x 400 kohm res_xhigh_po divider into a two-stage Miller amplifier in unity gain (NMOS pair, PMOS common-source output with a class-A sink of about 45 uA), with 1.8 pF of MIM on vcm.

## Schematic results

| Corner | ibias_osc / pump / lsi (uA) | vcm (V) | vcm change, 30 uA drawn / injected (mV) | start-up to 98% after a 1 us ramp (us) | power with consumer currents (uW) |
|---|---|---|---|---|---|
| tt, 27 C | 20.08 / 5.02 / 2.01 | 0.900 | -0.62 / +0.81 | 0.34 | 175 |
| ss, 125 C | 20.50 / 5.13 / 2.05 | 0.854 | -0.78 / +0.96 | 0.49 | 176 |
| ff, -40 C | 20.79 / 5.20 / 2.08 | 0.945 | -0.49 / +0.66 | 0.25 | 184 |

A 200 ps pulse of 27.5 uA drawn straight from vcm dips it by 3.6 mV at tt, and it is back within 1 mV after about 5 ns.

## Failures and fixes

- **Start-up stuck at -40 C.** With MS2 one unit wide, the core settled at 0.84 uA (tt) and 0.17 uA (ss) at -40 C. The core current through one unit could not pull st below the threshold of MS3 against the pull-up, so MS3 stayed on and shorted pb to nb. We made MS2 4/0.5 (32 times the unit density), so st falls at a small fraction of the core current. The core now starts at every corner from -40 to 125 C.
- **Slow start-up.** Once st falls early, the core has to charge the whole nb gate area by itself. That area was about 380 um2, most of it the 40 uA vcm sink drawn at L = 4, and the start-up took 1.15 us after the ramp at ss, -40 C. We drew the sink at 15/1 and the PMOS core at 2/1. The worst start-up is now 0.52 us (ss, -40 C).
- **Short-L units moved the slow corner.** To speed up the start-up we first tried NMOS units of 0.5/2. The core current then rose 9.7% at ss, 125 C, and the pump gain error at ss reached 9.2% against its 10% limit. We went back to 1/4 units (+2.5% at ss) and made only the sink short.
- **Sink too weak.** A 10/1 sink carried only about 25 uA and could not take 30 uA at ss, -40 C. It is 15/1 now.

- **vcm amplifier noise reached the ring.** With the oscillator's reference chain filtered, the vcm amplifier's input pair (MA1, MA2 at 2/1) carried 7% each of the ring's frequency noise at 1 MHz at tt and 13% and 10% at ss (make ring-noise and the model bench, development runs), because vcm drives both gates of the VCR pair and the pair's common-mode rejection is finite. The pair is now two 8/4 units a side and the mirror loads four 2/4 units (the same W/L of 2), so both shares fell under 5%. The noise deck of the ring now also counts the 400 kohm divider halves RD1 and RD2, whose xhigh bodies ngspice leaves silent (model notes). The amplifier's stability was not rerun on its own; the loop, wake, pump and lsi benches ran on this cell.

## Open

- The current is PTAT-like, as in any constant-gm bias with poly resistors. At tt it is 4.19, 5.02 and 6.07 uA for ibias_pump at -40, 27 and 125 C. The signoff corners pair slow with hot and fast with cold, so they stay within 4%, but the crossings do not: 3.54 uA (-29%) at ss, 1.71 V, -40 C and 7.38 uA (+48%) at ff, 1.71 V, 125 C. The pump gain code and the osc band range follow this spread, and the gain trim has to absorb it.
