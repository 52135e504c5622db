# Guelo

Guelo is a clock generator IP for systems on chip in SKY130 at 1.8 V. It is an integer-N hybrid PLL that multiplies a 50 MHz reference by N = 12 to 20, giving 600 MHz to 1.0 GHz in 50 MHz steps. The proportional path is analog (a current-steered pump into a series resistor), the integral path is digital (a bang-bang phase detector into an accumulator that sets the oscillator's fine code), and the loop keeps its state in codes, so it needs no large filter capacitor and can hold its calibration through standby.

Its bandwidth adapts to the loop's state. A lock status indicator (LSI) passes the PFD's up and down pulses through a NOR gate into a current-steered capacitor, whose voltage trips a Schmitt trigger and a latch. While the pulses are wide the loop runs in the acquisition gear, where a switched pump joins the base pump and the integral gain doubles. Once they shrink to the PFD's reset pulses the LSI moves the loop to the tracking gear, with the base pump alone and the base integral gain.

## Block diagram

```
           +-----+ up/dn  +--------------+ iprop +--------------------------------+
 ref --+-->| pfd |---+--->| pump         |------>| osc: R to vcm, shunt C, VCR,   |
       |   +-----+   |    | base+switched|       | IDAC (band 6 b, fine 10 b),    |
       |      ^      |    +--------------+       | 3-stage differential latch ring|
       |      |      v       ^ gear, gain        +--------------------------------+
       |      |   +-----+    |                     ^ band, fine        | outp/outn
       |      |   | lsi |----+----------+          |                   v
       |      |   +-----+  gear         v          |               +--------+
       |      |                    +------------+  |               | outbuf |--> clk_out
       +------|--->+------+  late  | guelo_ctrl |--+               +--------+
       |      |    | bbpd |------->| (logic)    |---- n, restart       |
       |      |    +------+        +------------+        |            |
       |      |        ^                                 v            |
       |      +--------+----------------- fdiv ------ +-----+ <-------+
       |                                              | div |
       |                                              +-----+
  bias: beta multiplier, always on, feeds pump, lsi, osc DAC reference and vcm
```

| Block | Circuit |
|---|---|
| bias | Beta multiplier with start-up, current outputs for osc, pump and lsi, buffered vcm |
| pfd | Dynamic-logic phase-frequency detector with a reset delay, held in reset through standby |
| pump | Current-steered base pump and switched pump, 3-bit gain code, forced up and down from the base pump alone |
| lsi | NOR of up and dn into a current-steered capacitor, Schmitt trigger and latch, every stage preset to acquisition |
| bbpd | Sense-amplifier flip-flop sampling fdiv on the ref edge |
| osc | Loop resistor and shunt capacitor, VCR driving a proportional DAC into the ring's load bias, band DAC and a segmented fine DAC (16 units of one array and a 6-bit lower segment fed by the selected unit, each lower bit with its own cascode under its switches), every DAC switch steered between the load diode and a dump, and 3-stage differential latch ring |
| outbuf | Differential to CMOS buffer, drives the divider and clk_out |
| div | TSPC 4/5 prescaler with program and swallow counters, N = 12 to 20, synchronous restart |
| guelo_ctrl | SystemVerilog core: start-up sequencer with a power-on wait, band search by frequency count, gain trim, fine preset and drift search from the BBPD sign, integral accumulator (Ki 1/32 and 1/16 of a fine code), lock and loss-of-lock detection, the DAC's code lines (band and lower fine bits with their complements, on, sel and off lines of the 16 fine units), the oscillator's reference filter line, register block |

## Registers

The register port of `guelo_ctrl` is synchronous to ref (`reg_write`, `reg_addr[2:0]`, `reg_wdata[15:0]`, `reg_rdata[15:0]`). The sequences and cycle counts are in doc/notes/logic.md.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [6:2] n | enable 0, standby 0, n 20 |
| 1 | STATUS (read only) | [0] locked, [1] search_fail, [2] fine_limit, [3] gear, [6:4] state (0 sleep, 1 search, 2 trim, 3 fine preset, 4 drift search, 5 loop, 6 fail, 7 wait), [7] calibrated, [8] bad_write | 0 |
| 2 | CODES | [5:0] band, [8:6] gain, [15] override | band 32, gain 4, override 0 |
| 3 | FINE | [9:0] fine, [15] override | fine 512, override 0 |
| 4 | LOOP | [2:0] ki_track_shift, [7:4] lock_window | 0, 7 |

STATUS.locked is set when the integral's mean, fraction included, has moved by at most one fine code between the two halves of a lock window spent in tracking, with the fine code away from both ends. It holds until more than 64 cycles in acquisition, a fine limit, a failed search, standby or a new n. Only such a loss of lock, or a run of 32 BBPD decisions of one sign in the fast window after a wake on held codes, starts a drift search. The fast window is the first 48 loop cycles after a wake or a drift search, in which the integral steps at eight times the tracking Ki; lock ends it early, so a locked loop steps at the tracking Ki. In the logic bench's wake cases, run at the tt, ss and ff fitted figures (RTL against the model), a wake with nothing moved locked 3.0 to 3.24 us after it, and a ring step of 3 or 12 fine codes at that edge started no search.

A CTRL write with n outside 12 to 20, a CODES, FINE or LOOP write during calibration, and a write to STATUS or an unused address are refused: they change nothing and set STATUS.bad_write. Only a CTRL write that changes n restarts the search and clears the calibrated flag, and a write of n in standby takes effect at the wake. With both overrides set, a wake closes the loop at once on the written codes.

After reset no wake comes before 50 reference cycles (1.0 us) have passed since the reset release, so the bias can start and the oscillator's band DAC gate can charge through its filter bypass. An enable written earlier shows STATUS.state = 7 (wait), with the ring, divider and pump off, and the loop wakes on the edge where the wait ends. Standby or a cleared enable during the wait returns the state to sleep, and every register write is taken as in sleep. The oscillator's reference filter (`filter_on`) stays bypassed from reset through the wait, the band search and the gain trim, is switched in on the edge where the loop first closes, and stays in through standby and every later wake and search until the next reset.

## Results

Every figure below comes from a clean-clone CI run of this repository on 2026-12-23 (`bash .ci/run` with an empty HOME, which calls `make test` and so `signoff run signoff/guelo.toml`) at commit 62b76e0. It ended in SIGNOFF OPEN with exit 0: 912 pytest cases passed with 1 listed miss, 54 of 59 rows were met, the five misses stand in signoff/pending, and all four faults were caught. Later commits change this README, signoff/pending, the logic notes, the tests and the BBPD run counter that guelo/logicbench.py's cases share, and no bench figure. Transistor figures are from the schematics with junction areas and estimated wire loads (the ring carries 12 fF of wire a node, and the band bits, the dump and vprop's route carry the wire a drawn DAC would add). No block is drawn yet, so no figure comes from an extracted layout. The model rows come from the sampled loop model fed with block benches on the schematic cells at the same corner (doc/notes/model.md). The jitter and the ring's phase noise are estimates from simulated sensitivities and device noise, not a simulation of random jitter. The flow is not built yet, so its rows have no figure.

The wake and loop benches run the loop twice (design notes in doc/notes/loop.md). The settling run has bias, PFD, BBPD, LSI and pump on transistors, with the oscillator, output buffer and divider behavioural and fitted to the transistor cells at the corner of the run. The all-transistor run has every analog block on transistors and the logic co-simulated, with the oscillator's reference filter held in as in a calibrated loop. Each figure names its run.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| range_low | at most 600 MHz | 342.1 MHz (ff), 306.2 (tt), 290.0 (ss) | schematic | bench osc, each corner |
| range_high | at least 1000 MHz | 1585.5 MHz (ss), 1761.0 (tt), 1964.2 (ff) | schematic | bench osc, each corner |
| band_overlap | at least 0.25 of the fine range | 0.473 (tt), 0.514 (ss), 0.391 (ff) | schematic | bench osc, each corner |
| band_overlap_mismatch | at least 0.25, 8 seeds at tt | 0.416 worst of 8 | schematic | bench osc, tt mismatch |
| bw_track | 1.5 to 2.5 MHz | 1.62 to 2.40 MHz (tt), 1.52 to 2.30 (ss), 1.36 to 2.10 (ff), not met at ff at the low trim edge at the sigma with noise; fails at ss, 1.71 V, -40 C (gain trim at its top code) | model | bench model, each corner |
| bw_track_15pct (stretch) | 1.7 to 2.3 MHz | as bw_track, not met | model | bench model, each corner |
| pm_track | at least 50 deg | 59.0 deg (tt), 55.8 (ss), 54.6 (ff) at the lowest | model | bench model, each corner |
| bw_acq | at most 5 MHz | 4.95 MHz (tt), 4.65 (ss), 4.07 (ff) at the highest | model | bench model, each corner |
| pm_acq | at least 45 deg | 65.3 deg (tt), 62.9 (ss), 63.4 (ff) at the lowest | model | bench model, each corner |
| gear_slips_model | 0 | 0 at every corner | model | bench model, each corner |
| cold_start | at most 50 us | 38.3 us (tt), 38.5 (ss), 38.2 (ff), the power-on wait included | model driving the RTL | bench model, each corner |
| relock_model | at most 2 us | 1.16 us (tt), 1.16 (ss), 1.14 (ff) | model driving the RTL | bench model, each corner |
| relock_model_cold (project) | at most 2 us at ss, 1.71 V, -40 C | 1.28 us | model driving the RTL | bench model, ss at 1.71 V and -40 C |
| relock_model_hot (project) | at most 2 us at ff, 1.89 V, 125 C | 1.16 us | model driving the RTL | bench model, ff at 1.89 V and 125 C |
| jitter | at most 12 ps at ss | 10.22 ps | model estimate | bench model, ss |
| jitter_10ps (stretch) | at most 10 ps at ss | 10.22 ps, not met | model estimate | bench model, ss |
| lock_corners | locked at every corner | 1 at tt, ss and ff | schematic, settling run | bench loop, each corner |
| ref_spur | at most -35 dBc | -64.8 dBc (tt), -66.5 (ss), -45.5 (ff) | schematic | bench loop, all-transistor run, each corner |
| model_agreement | at most 20% | 5.6% (tt), 5.5 (ss), 4.5 (ff) | model and schematic | bench loop, all-transistor run, each corner |
| lock_typical | locked at tt | 1 | schematic, settling run | bench wake, tt |
| gear_change_transistor | LSI moves to tracking at tt | 1 | schematic | bench wake, all-transistor run, tt |
| gear_slips_transistor | 0 slips at tt | 0 | schematic | bench wake, all-transistor run, tt |
| relock_transistor | at most 2 us at tt | 0.107 us | schematic | bench wake, all-transistor run, tt |
| power | at most 12 mW at tt | 4.87 mW | schematic | bench wake, all-transistor run, tt |
| logic_bench | 0 failures | 0, and the listed miss loss_of_lock apart (signoff/pending) | RTL against the model | bench logic |
| logic_reset | 0 unknown outputs | 0 | RTL | bench logic |
| logic_setup_slack | at least 0 ns | not built | routed logic | |
| logic_hold_slack | at least 0 ns | not built | routed logic | |
| logic_route_violations | 0 | not built | routed logic | |
| pump_gain_code (project) | within 10% of 1.25 uA x (code + 4) | 3.25% worst (ff) | schematic | bench pump, each corner |
| ring_divider_max_rate (project) | 0 miscounted periods | 0 at every corner | schematic | bench maxrate, each corner |
| ring_max_rate (project) | at least 1600 MHz | 1618 MHz (ss), 1820 (tt), 2110 (ff) | schematic | bench maxrate, each corner |
| osc_prop_tau (project) | at most 8 ns | 4.47 ns (ss), 3.90 (tt), 3.48 (ff) | schematic | bench osc, each corner |
| osc_gain (project) | 0.4 to 1.2 per volt | 0.613 (ss), 0.788 (tt), 0.862 (ff) | schematic | bench oscgain, each corner |
| osc_fine_step_min, osc_fine_step_max (project) | every step at a boundary of the fine DAC's upper segment at least 0 and at most 2 LSB, 1.0 GHz and 600 MHz bands, 8 seeds at tt | 0.362 to 1.307 LSB over the 8 seeds | schematic | bench finestep, tt mismatch |
| osc_fine_step_min_hot (project) | at least 0 LSB, 8 seeds at ff, 1.71 V, 125 C | 0.435 LSB worst of 8 | schematic | bench finestep, ff mismatch at 1.71 V and 125 C |
| osc_code_step (project) | at most 0.05% | 0.031% (tt), 0.042 (ss), 0.020 (ff), the larger of the band step and the carry from band 15 to 16 | schematic | bench osc, each corner |
| osc_boundary_settle (project) | at most 1 LSB | 0.22 LSB (tt), 0.27 (ss), 0.20 (ff), the larger of the steps from fine 512 to 511 and back, 10 to 30 ns after the step | schematic | bench osc, each corner |
| osc_powerup (project) | within 0.1% | +0.0002% (tt), -0.0079 (ss), -0.0030 (ff) | schematic | bench powerup, each corner |
| osc_band0_hot, osc_band63_hot (project) | band 0 at most 570 MHz, band 63 at least 1100 MHz | 346.3 and 1880.5 MHz | schematic | bench oscrange, ff at 1.71 V and 125 C |
| osc_band0_cold, osc_band63_cold (project) | band 0 at most 570 MHz, band 63 at least 1100 MHz | 225.9 and 1350.5 MHz | schematic | bench oscrange, ss at 1.71 V and -40 C |
| lsi_preset_glitches (project) | 0 | 0 at every corner | schematic | bench lsi, each corner |
| lsi_step_trips (project) | 0 | 0 at every corner | schematic | bench lsi, each corner |
| lsi_wake_tracking (project) | at most 500 ns | 460 ns (ss), 420 (tt), 320 (ff) | schematic | bench lsi, each corner |
| loopgain_bw_track, loopgain_pm_track (project) | 1.5 to 2.5 MHz, at least 50 deg, at sigma = 3 ps | 1.74 to 2.30 MHz, 55.8 deg at the lowest | model | bench loopgain, each corner |
| loopgain_bw_acq, loopgain_pm_acq (project) | at most 5 MHz, at least 45 deg, at sigma = 3 ps | 4.65 MHz at the highest, 62.9 deg at the lowest | model | bench loopgain, each corner |
| wake_first_error (project) | within 1000 ps at tt | +898 ps (N = 20), +621 (N = 12), +790 (N = 16) | schematic | bench wake, all-transistor runs, tt |
| logic_trim_error (project) | at most 10% | 9.43% | RTL against the model | bench logic |
| logic_short_bench (project) | 0 failures | 0 | RTL against the model | bench logicshort |
| handover_fine_limit (project) | 0 | 0 at every corner | model driving the RTL | bench model, each corner |
| handover_bands (project) | at least 1 | 1 at every corner | model driving the RTL | bench model, each corner |
| handover_lock_losses (project) | 0 | 0 at every corner | model driving the RTL | bench model, each corner |
| noisy_lock_asserted (project) | 1 | 1 at every corner | model driving the RTL, with seeded phase noise | bench model, each corner |
| noisy_lock_losses (project) | 0 | 0 at every corner | model driving the RTL, with seeded phase noise | bench model, each corner |
| ring_pn_1mhz (project) | at most -92 dBc/Hz | -88.4 (tt), -88.6 (ss), -89.6 (ff), not met | model estimate | bench model, each corner |
| ring_pn_100khz (project) | at most -62 dBc/Hz | -63.7 (tt), -64.4 (ss), -64.5 (ff) | model estimate | bench model, each corner |

The model judges each bandwidth and margin at N = 12, 16 and 20, at both ends of the trim's landing range and at the trim's code, once at sigma = 3 ps and once at the phase-error rms of its own tracking run with the estimated noise (near 10 ps). At 3 ps every bandwidth and margin meets its limit at tt, ss and ff (bench loopgain). At the sigma with noise the tracking bandwidth falls to 1.37 MHz at ff at the low trim edge. The oscillator's reference chain reaches the ring through a low-pass near 1 kHz on its one band DAC gate (design review V1, doc/notes/osc.md), so the ring's phase noise at 1 MHz is near -89 dBc/Hz and the jitter estimate is about 10 ps. Four faults are planted in CI, each a patch to a copy: `logic_bbpd_sign` must fail the short logic bench, `osc_vcr_mirror` the oscgain bench's osc_gain, `pump_switched_ratio` the loopgain bench's acquisition bandwidth, and `pump_gain2_units` the pump bench's gain code.

Other figures of the same run, which no row judges yet:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| phase error after the wake, largest after the first cycle | 296 ps | not run | not run | bench wake, all-transistor run |
| gear change to tracking after the wake | 0.457 us | not run | not run | bench wake, all-transistor run |
| phase error at the start of the spur window (plan: under 20 ps) | 4.1 ps | 2.1 ps | 92.1 ps | bench loop, all-transistor run |
| whole-top ring frequency, open loop at the settling run's fine code | 999.45 MHz | 999.75 MHz | 999.32 MHz | bench loop, open-loop run |
| first phase error after a wake, short wakes at N = 12, 16 and 20 | row wake_first_error | +1017 to +1136 ps | +399 to +618 ps | development runs outside CI, before the decks held the filter in (loop notes) |

![Lock transient of the wake run](doc/lock_transient.png)

![Oscillator bands](doc/tuning_curves.png)

![Phase noise estimate by source](doc/phase_noise.png)

The three plots are drawn by guelo/plots.py from the wake and osc runs and the model bench's noise figures at tt of the CI run at 4eba717, on the oscillator before the start-up copy; they have not been drawn again from the run above. The main job (`make`) draws them again. Bands outside the osc bench's sweep are interpolated. The phase noise is an estimate from simulated sensitivities and device noise.

The benches printed these CPU seconds (cpu_s) in that run, with four simulations at once on an 8-core machine (`make test` calls `signoff run -j 4`, and .ci/run prints every run's cpu_s and their total): wake 635 s at tt, loop 586 s (tt), 580 s (ss) and 622 s (ff), model 231 to 251 s a run over five runs (tt, ss, ff and the two crossings of the relock rows), osc 720 s over 11 runs (37 to 45 s for a mismatch sample, 113 to 153 s for a corner), finestep 93 s over 16 samples, maxrate 50 to 91 s, powerup 162 s over three corners, loopgain 54 to 55 s, lsi 39 to 44 s, logic 117 s, oscgain 31 s and oscrange 7 s over three and two runs, logicshort 4 s and pump under 1 s a corner. The faults took 218 s. The sum is 90.9 core-minutes with the faults, against the budget of 150, and every loop and wake bench is under its 25 minutes a corner. The CI run at 1ccf54d, an earlier landing, printed 170.2 core-minutes for nearly the same benches (loop 1207 s at ss against 580 s here); this run's machine was about twice as fast, so the budget holds at this speed and not at that run's (signoff/pending, cpu_budget). A deck bench's cpu_s is the analysis time that ngspice reports, without the 12 s load of the kit.

## Set-up and use

The project needs the tools of this machine kind on the PATH: ngspice 45 with XSPICE and vlnggen, Verilator, xschem, Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, which is a required tool: it judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

On a fresh machine two commands do all the set-up:

```
make          # main job: builds the cells and the logic, runs the typical wake, osc and model benches and draws the plots in doc/ (about 35 CPU minutes)
make test     # the project's tests, then signoff run on every configuration in signoff/
```

The main job prints every figure and every missed row, and ends with exit 0 unless a bench leaves a row without a figure. CI runs `bash .ci/run`, which checks the tools, calls `make test`, prints the CPU seconds of every signoff bench run with their total (guelo/cputotal.py) and prints signoff/pending.

Two longer checks stay outside CI and record their results in the notes: `make crossings` runs each block's shortest bench at the crossings of supply, temperature and passives (doc/crossings.md), and `make noise-check` checks the ring's impulse sensitivity against a white current of known density, whose trnoise source cannot be seeded (doc/notes/model.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells; osc and lsi are edited by hand, the others still by their generators in cells/gen/ |
| netlist/ | guelo_analog, the SPICE level that wires the eight cells |
| rtl/, tb/ | guelo_ctrl in SystemVerilog and its d_cosim wrapper |
| mk/ | the Verilator build for d_cosim, the crossings and the noise check |
| benches/ | ngspice decks of the osc, oscrange (band 0 and band 63 at the crossings), oscgain (held-vprop gain), finestep (fine DAC boundary steps), powerup (supply ramp of bias and osc), pump, maxrate and lsi benches, the settling-run top with the behavioural oscillator and divider, development decks in benches/dev/ |
| guelo/ | wake, loop, model, loopgain (the model's bandwidths and margins from the block fits alone), logic and short logic benches, the block benches and noise decks that fit the loop model at the corner, the plant runs measured as on the transistor benches, the fit of the settling run's oscillator, measurement code, plots, the main job's check for rows without a figure |
| model/ | the sampled loop model: parameters, plant, integral path, z-domain figures, noise shaping and the tracking runs of the plant, importing nothing from guelo/ |
| signoff/ | locked limits, configuration, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the measurement code, the bench harness and the schematic generators |
