# LSI design notes

The LSI filters the pulse duty of the PFD and compares it with two thresholds. NOR(up, dn) steers a 12 uA PMOS current (a x6 mirror of the 2 uA `ibias` diode) into `va` while a pulse is on, and into vss between pulses, so the mirror never collapses and adds no charge of its own at the start of a pulse. `va` carries a 200 fF MIM capacitor and a 1.9 Mohm poly resistor to vss. It settles at about duty x 12 uA x R, about 0.19 V per percent, with RC = 0.38 us at tt. A source and sink of equal form (a plain charge pump into C) would integrate against a single duty and could not give two trip duties, so the resistor provides the leak.

A six-transistor Schmitt trigger on `va` (rising trip 1.14 to 1.28 V, falling trip 0.49 to 0.53 V over the corners) drives two inverters and a master-slave flip-flop that takes the result on the falling edge of `ref`, so `gear` moves only between PFD pulses.

`preset_acq` puts every stage in the acquisition state. An NMOS pulls the trigger output low, the master's gate is a NAND with `presetb` so `mb` goes high and the master keeper then holds `m` low, and the slave's NOR clears `sb` (`gear` = 0 at once). Whatever the phase of `ref`, no stage holds the tracking state at the release, so `gear` can move only after `va` crosses the falling trip.

The preset also switches a poly divider onto `va` (R2 from vdd, R3 to vss, each behind a minimum switch). With R1 in parallel with R3 it holds `va` at 0.55 x vdd, inside the hysteresis at every corner. The trigger, preset to acquisition, keeps that state until `va` falls below the falling trip, so the wake starts about halfway down instead of at vdd. The divider draws about 2.5 uA in standby (from the resistor lengths, not simulated) and is open otherwise.

| Corner | R (Mohm) | C (fF) | RC (us) |
|---|---|---|---|
| tt | 1.92 | 198 | 0.38 |
| ss | 2.20 | 225 | 0.50 |
| ff | 1.63 | 173 | 0.28 |

R and C come from the kit devices at each corner. RC misses 0.3 us at ff, because poly R and MIM C both fall there.

## Results

Bench lsi (benches/lsi.sp), schematic, one run per corner with `signoff sim`. `up`, `dn`, `ref` and `preset_acq` come from kit `buf_2` drivers on their own supply, `ibias` is an ideal 2 uA sink and `gear` carries 10 fF. The 1% train (`up` and `dn` 200 ps at each rising `ref` edge) runs throughout. The preset is released 300 ps after a rising `ref` edge at 110 ns, set again at 430 ns and released 300 ps after a falling edge at 640 ns. The 1 ns step (pulses of 0.2 + 1.0 x 0.78^k ns for 20 cycles) starts at 2170 ns from settled 1% in tracking. `preset_glitches` counts `gear` transitions in the 300 ns after each release, and `step_trips` those from the step's start to 300 ns after its end.

The counts are read on the samples of `gear`, so no measure can fail. A run that stops early would show no transitions in the windows it never reached, and a max over a window past its end reads 0 V without an error. Each count, and the peak of `va` in the step, is therefore printed only when the run has passed the end of its window. With the earlier deck text, a synthetic run stopped at 2.5 us printed `step_trips` = 0 and one stopped at 0.9 us printed `preset_glitches` = 0.

| Corner | Run folder | va in preset (V) | wake_tracking_ns | preset_glitches | step_trips | va settled at 1% (V) | Peak va in the step (V) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | build/h_lsi_tt | 0.992 | 420 | 0 | 0 | 0.259 | 0.434 | 67.3 |
| ss | build/h_lsi_ss | 0.940 | 460 | 0 | 0 | 0.295 | 0.455 | 73.7 |
| ff | build/h_lsi_ff | 1.037 | 320 | 0 | 0 | 0.187 | 0.377 | 73.0 |

`gear` moves on a falling `ref` edge, so `wake_tracking_ns` is the first falling edge after the trip, in steps of 20 ns. The same bench on the previous cell (va preset to vdd, master cleared to the tracking state) gave `preset_glitches` = 2 at tt, both from the release after the falling edge, with `gear` high 0.3 ns after the release (bench lsi at tt, schematic, build/h_lsi_old_tt).

### Trip duties and step, previous cell

The runs below were made on the cell before the preset change and were not repeated. The filter, trigger thresholds and flip-flop clock path are unchanged, but the preset divider and the trigger's preset NMOS add junction and resistor loading to `va` and the trigger output. The wake column is superseded by the table above. One run per corner: preset released at 10 ns, 1% for 1 us, the 1 ns step, 1% for 0.4 us, 5% for 1.5 us, 8% for 1 us, then 2% for 2 us, with `up` lasting the stated duty.

| Corner | Preset release to tracking at 1% (ns) | Peak va after the step (V) | 5% held in tracking | 5% to 8%, time to acquisition (ns) | 8% to 2%, time to tracking (ns) | Supply in tracking (uW) |
|---|---|---|---|---|---|---|
| tt | 660 | 0.50 | yes | 130 | 1070 | 28.8 |
| ss | 761 | 0.57 | yes | 51 | 1611 | 30.2 |
| ff | 500 | 0.43 | yes | 330 | 610 | 28.7 |

The step never moved `gear` at any corner. It started from a `va` not yet settled at 1%, which is the harder case. Settled `va` at 2% and 5% gives the trip duties below, with the Schmitt thresholds from a slow transient ramp of the same devices.

| Corner | va at 2% / 5% (V) | Duty to tracking | Duty to acquisition |
|---|---|---|---|
| tt | 0.476 / 1.030 | 2.1% | 6.0% |
| ss | 0.546 / 1.074 | 1.9% | 5.4% |
| ff | 0.398 / 0.919 | 2.5% | 7.1% |

The trip duties are read from the settled `va` levels. They were not found by sweeping duty until the gear moved. An earlier version (x5 mirror, trigger feeding the flip-flop directly) gave 170 ns from 1% to 20% and, from 20% to 2%, 870 ns at tt, 1111 ns at ss and 590 ns at ff. The cell now has 53 MOSFETs, three poly resistors and one MIM capacitor.

## Failures met

- With the Schmitt output wired straight into the flip-flop, `gear` never returned to acquisition at 8% at tt, although `va` reached 1.30 V. At each rising edge of `ref` the master latch node shared its charge back onto the slow trigger output and undid the trigger's regeneration. Two inverters between the trigger and the flip-flop fixed it.
- We sized the Schmitt trigger from a DC sweep, which put the rising trip at 1.20 V (tt) and 1.25 V (ff). A slow transient ramp gives 1.32 V and 1.42 V, because the DC sweep jumps to the other branch early. At ff, 8% duty then never reached the trip. We now size from the ramp. The feedback NMOS went from 0.6/0.15 to 0.42/0.3, and the mirror from x5 to x6.
- Our first power figure included the bench drivers on the same supply. They now have their own supply.
- The duty to acquisition at ff is 7.1%, above the intended 6%, because R is 15% low and the rising trip is 0.07 V high there. The lock case and the step keep a wide margin at every corner.
- The preset cleared only the latch outputs, and the master keeper then wrote the tracking state into `m`. A release while the slave was transparent showed tracking at once, and the whole-loop wake run saw `gear` high for a few ns after the wake. The master gate is now a NAND with `presetb` and the trigger output has its own preset NMOS, so every stage holds acquisition through the release.
- With the divider at vdd / 2 (R2 54 um), `gear` moved to tracking 280 ns after the release at ff, inside the 300 ns window, so `preset_glitches` read 2 there (bench lsi at ff). At tt and ss it was 380 ns and 400 ns. We shortened R2 to 44 um (0.55 x vdd), which gives 320 ns at ff. RC spans 0.28 to 0.50 us over the corners, so a level that follows vdd cannot give 0.35 us at tt and stay beyond 300 ns at ff. The wake at tt is therefore 420 ns, not 350 ns.
