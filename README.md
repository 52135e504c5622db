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
| osc | Loop resistor and shunt capacitor, VCR driving a proportional DAC into the ring's load bias, band and fine DACs, and 3-stage differential latch ring |
| outbuf | Differential to CMOS buffer, drives the divider and clk_out |
| div | TSPC 4/5 prescaler with program and swallow counters, N = 12 to 20, synchronous restart |
| guelo_ctrl | SystemVerilog core: start-up sequencer, band search by frequency count, gain trim, fine preset and drift search from the BBPD sign, integral accumulator (Ki 1/32 and 1/16 of a fine code), lock and loss-of-lock detection, register block |

## Registers

The register port of `guelo_ctrl` is synchronous to ref (`reg_write`, `reg_addr[2:0]`, `reg_wdata[15:0]`, `reg_rdata[15:0]`). The sequences and cycle counts are in doc/notes/logic.md.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [6:2] n | enable 0, standby 0, n 20 |
| 1 | STATUS (read only) | [0] locked, [1] search_fail, [2] fine_limit, [3] gear, [6:4] state, [7] calibrated, [8] bad_write | 0 |
| 2 | CODES | [5:0] band, [8:6] gain, [15] override | band 32, gain 4, override 0 |
| 3 | FINE | [9:0] fine, [15] override | fine 512, override 0 |
| 4 | LOOP | [2:0] ki_track_shift, [7:4] lock_window | 0, 7 |

A CTRL write with n outside 12 to 20, a CODES, FINE or LOOP write during calibration, and a write to STATUS or an unused address are refused: they change nothing and set STATUS.bad_write. Only a CTRL write that changes n restarts the search and clears the calibrated flag, and a write of n in standby takes effect at the wake. With both overrides set, a wake closes the loop at once on the written codes.

## Results

Every figure below comes from one clean-clone CI run of this repository on 2026-12-20 at commit 56f6c39 (`signoff run signoff/guelo.toml`, called by `make test`), which ended in SIGNOFF OPEN. Later commits changed only this README and the reasons in signoff/pending. Transistor figures are from the schematics with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The loop model, the logic bench and the flow are not built yet, so their rows have no figure. Unmet and unbuilt rows stand in signoff/pending with their reasons.

The wake and loop benches run the loop twice (design notes in doc/notes/loop.md). The settling run has bias, PFD, BBPD, LSI and pump on transistors, with the oscillator, output buffer and divider behavioural and fitted to the transistor cells at the corner of the run. The all-transistor run has every analog block on transistors and the logic co-simulated. Each figure names its run.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| range_low | at most 600 MHz | 580.1 MHz (ff), 523.8 (tt), 486.6 (ss) | schematic | bench osc, each corner |
| range_high | at least 1000 MHz | 1720.7 MHz (ss), 1846.1 (tt), 1925.3 (ff) | schematic | bench osc, each corner |
| band_overlap | at least 0.25 of the fine range | 0.483 (ff), 0.510 (tt), 0.509 (ss) | schematic | bench osc, each corner |
| band_overlap_mismatch | at least 0.25, 8 seeds at tt | 0.433 worst of 8 | schematic | bench osc, tt mismatch |
| bw_track | 1.5 to 2.5 MHz | not built | model | |
| bw_track_15pct (stretch) | 1.7 to 2.3 MHz | not built | model | |
| pm_track | at least 50 deg | not built | model | |
| bw_acq | at most 5 MHz | not built | model | |
| pm_acq | at least 45 deg | not built | model | |
| gear_slips_model | 0 | not built | model | |
| cold_start | at most 50 us | not built | model | |
| relock_model | at most 2 us | not built | model | |
| jitter | at most 12 ps at ss | not built | model estimate | |
| jitter_10ps (stretch) | at most 10 ps at ss | not built | model estimate | |
| lock_corners | locked at every corner | 1 at tt and ff, 0 at ss (not met) | schematic, settling run | bench loop, each corner |
| ref_spur | at most -35 dBc | -46.7 dBc (tt), -57.0 (ff), -63.7 (ss) | schematic | bench loop, all-transistor run, each corner |
| model_agreement | at most 20% | not built | model and schematic | |
| lock_typical | locked at tt | 1 | schematic, settling run | bench wake, tt |
| gear_change_transistor | LSI moves to tracking at tt | 1, at 0.50 us after the wake | schematic | bench wake, all-transistor run, tt |
| gear_slips_transistor | 0 slips at tt | 0 | schematic | bench wake, all-transistor run, tt |
| relock_transistor | at most 2 us at tt | 0.067 us | schematic | bench wake, all-transistor run, tt |
| power | at most 12 mW at tt | 3.34 mW | schematic | bench wake, all-transistor run, tt |
| logic_bench | 0 failures | not built | RTL | |
| logic_reset | 0 unknown outputs | not built | RTL | |
| logic_setup_slack | at least 0 ns | not built | routed logic | |
| logic_hold_slack | at least 0 ns | not built | routed logic | |
| logic_route_violations | 0 | not built | routed logic | |
| pump_gain_code (project) | within 10% of 1.25 uA x (code + 4) | 3.16% worst (ff) | schematic | bench pump, each corner |
| ring_divider_max_rate (project) | 0 miscounted periods | 0 | schematic | bench maxrate, each corner |
| ring_max_rate (project) | at least 1600 MHz | 1822 MHz (ss), 2058 (tt), 2406 (ff) | schematic | bench maxrate, each corner |
| osc_prop_tau (project) | at most 8 ns | 3.23 ns (ss), 2.61 (tt), 2.45 (ff) | schematic | bench osc, each corner |
| lsi_preset_glitches (project) | 0 | 0 at every corner | schematic | bench lsi, each corner |
| lsi_step_trips (project) | 0 | 0 at every corner | schematic | bench lsi, each corner |
| lsi_wake_tracking (project) | at most 500 ns | 460 ns (ss), 420 (tt), 320 (ff) | schematic | bench lsi, each corner |

Other figures of the same run, which no row judges yet:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| G of the ring on the 1.0 GHz band (per volt) | 0.642 | 0.649 | 0.651 | bench osc |
| gain code from the trim (raw G Ip R at code 0) | 5 (0.081) | 3 (0.095) | 5 (0.076) | bench loop, fit and operating points |
| first phase error after the wake (plan: under 1 ns) | +1161 ps | not run | not run | bench wake, all-transistor run |
| gear changes after the wake (plan: exactly 1) | 1 | not run | not run | bench wake, all-transistor run |
| phase error at the start of the spur window (plan: under 20 ps) | 19.9 ps | 1.7 ps | 0.7 ps | bench loop, all-transistor run |
| error of the first cycle after the 1 ns step, and ten cycles later | -979 and -195 ps | -1045 and -250 ps | -998 and -155 ps | bench loop, all-transistor run |
| divider count after the step, correction toward zero | 20, yes | 20, yes | 20, yes | bench loop, all-transistor run |

![Lock transient of the wake run](doc/lock_transient.png)

![Oscillator bands](doc/tuning_curves.png)

The two plots are drawn by guelo/plots.py from the waveforms of the same CI run (wake and osc at tt); the main job (`make`) draws them again. Bands above the osc bench's sweep (two bands past 1.0 GHz) are interpolated between the last swept band and band 63.

The benches printed these CPU seconds (cpu_s) in that run, on a machine running 8 benches at once: wake 1517 s at tt, loop 1406 s (tt), 1461 s (ss) and 1606 s (ff), osc 124 to 157 s a run (11 runs), maxrate 128 to 301 s, lsi 116 to 138 s and pump under 1 s a corner. The sum is about 142 core-minutes, and the run took 33 minutes on 8 cores. The wake bench (25.3 minutes) and the loop bench at ff (26.8 minutes) are over their budget of 25 minutes a corner (pending, cpu_budget). An earlier CI run of nearly the same benches, under a lighter load, gave 1406 s for the wake and 1564 s for the loop at ff.

## Set-up and use

The project needs the tools of this machine kind on the PATH: ngspice 45 with XSPICE and vlnggen, Verilator, xschem, Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, which is a required tool: it judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

On a fresh machine two commands do all the set-up:

```
make          # main job: builds the cells and the logic, runs the typical wake run and draws the plots in doc/
make test     # the project's tests, then signoff run on every configuration in signoff/
```

CI runs `bash .ci/run`, which checks the tools, calls `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells; osc and lsi are edited by hand, the others still by their generators in cells/gen/ |
| netlist/ | guelo_analog, the SPICE level that wires the eight cells |
| rtl/, tb/ | guelo_ctrl in SystemVerilog and its d_cosim wrapper |
| mk/ | the Verilator build for d_cosim |
| benches/ | ngspice decks of the osc, pump, maxrate and lsi benches, the settling-run top with the behavioural oscillator and divider, development decks in benches/dev/ |
| guelo/ | wake and loop benches, the fit of the settling run's oscillator, measurement code, plots |
| signoff/ | locked limits, configuration, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the measurement code, the bench harness and the schematic generators |
