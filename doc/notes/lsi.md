# LSI design notes

The LSI filters the pulse duty of the PFD and compares it with two thresholds. NOR(up, dn) steers a 12 uA PMOS current (a x6 mirror of the 2 uA `ibias` diode) into `va` while a pulse is on, and into vss between pulses, so the mirror never collapses and adds no charge of its own at the start of a pulse. `va` carries a 200 fF MIM capacitor and a 1.9 Mohm poly resistor to vss. It settles at about duty x 12 uA x R, about 0.19 V per percent, with RC = 0.38 us at tt. A source and sink of equal form (a plain charge pump into C) would integrate against a single duty and could not give two trip duties, so the resistor provides the leak.

A six-transistor Schmitt trigger on `va` (rising trip 1.14 to 1.28 V, falling trip 0.49 to 0.53 V over the corners) drives two inverters and a master-slave flip-flop that takes the result on the falling edge of `ref`, so `gear` moves only between PFD pulses. `preset_acq` clears both flip-flop latches through their NOR gates (`gear` = 0 at once) and pulls `va` to vdd, the acquisition end.

| Corner | R (Mohm) | C (fF) | RC (us) |
|---|---|---|---|
| tt | 1.92 | 198 | 0.38 |
| ss | 2.20 | 225 | 0.50 |
| ff | 1.63 | 173 | 0.28 |

R and C come from the kit devices at each corner. RC misses 0.3 us at ff, because poly R and MIM C both fall there.

## Results

Schematic. `up` and `dn` come from kit `buf_2` drivers on a separate bench supply. Each pulse train is at 50 MHz, with `up` lasting the stated duty and `dn` lasting 200 ps at the same edge, so the 1% train is the lock case. `ibias` is an ideal 2 uA sink and `gear` carries 10 fF. One run per corner: preset released at 10 ns, 1% for 1 us, the 1 ns step (pulses of 0.2 + 1.0 x 0.78^k ns for 20 cycles), 1% for 0.4 us, 5% for 1.5 us, 8% for 1 us, then 2% for 2 us.

| Corner | Preset release to tracking at 1% (ns) | Peak va after the step (V) | 5% held in tracking | 5% to 8%, time to acquisition (ns) | 8% to 2%, time to tracking (ns) | Supply in tracking (uW) |
|---|---|---|---|---|---|---|
| tt | 660 | 0.50 | yes | 130 | 1070 | 28.8 |
| ss | 761 | 0.57 | yes | 51 | 1611 | 30.2 |
| ff | 500 | 0.43 | yes | 330 | 610 | 28.7 |

The step never moved `gear` at any corner. It starts from a `va` not yet settled at 1%, which is the harder case. Settled `va` at 2% and 5% gives the trip duties below, with the Schmitt thresholds from a slow transient ramp of the same devices.

| Corner | va at 2% / 5% (V) | Duty to tracking | Duty to acquisition |
|---|---|---|---|
| tt | 0.476 / 1.030 | 2.1% | 6.0% |
| ss | 0.546 / 1.074 | 1.9% | 5.4% |
| ff | 0.398 / 0.919 | 2.5% | 7.1% |

The trip duties are read from the settled `va` levels. They were not found by sweeping duty until the gear moved. An earlier version (x5 mirror, trigger feeding the flip-flop directly) gave 170 ns from 1% to 20% and, from 20% to 2%, 870 ns at tt, 1111 ns at ss and 590 ns at ff. The cell has 51 MOSFETs, one poly resistor and one MIM capacitor.

## Failures met

- With the Schmitt output wired straight into the flip-flop, `gear` never returned to acquisition at 8% at tt, although `va` reached 1.30 V. At each rising edge of `ref` the master latch node shared its charge back onto the slow trigger output and undid the trigger's regeneration. Two inverters between the trigger and the flip-flop fixed it.
- We sized the Schmitt trigger from a DC sweep, which put the rising trip at 1.20 V (tt) and 1.25 V (ff). A slow transient ramp gives 1.32 V and 1.42 V, because the DC sweep jumps to the other branch early. At ff, 8% duty then never reached the trip. We now size from the ramp. The feedback NMOS went from 0.6/0.15 to 0.42/0.3, and the mirror from x5 to x6.
- Our first power figure included the bench drivers on the same supply. They now have their own supply.
- The duty to acquisition at ff is 7.1%, above the intended 6%, because R is 15% low and the rising trip is 0.07 V high there. The lock case and the step keep a wide margin at every corner.
