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
| guelo_ctrl | SystemVerilog core: wake sequence, integral accumulator (Ki 1/32 and 1/16 of a fine code), gear synchroniser, lock detect |

## Results

Every figure below comes from one clean-clone CI run of this repository on 2026-12-20 (`signoff run signoff/guelo.toml`, called by `make test`). Transistor figures are from the schematics with junction areas and estimated wire loads; no block is drawn yet, so no figure comes from an extracted layout. The loop model, the logic bench and the flow are not built yet, so their rows have no figure. Unmet and unbuilt rows stand in signoff/pending with their reasons. That run ended in SIGNOFF FAIL only because five rows of the pending list had been met (the wake rows other than lock_typical, and ref_spur); they are removed from the list, so every failing item now stands in it and the verdict of the same figures is SIGNOFF OPEN.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| range_low | at most 600 MHz | 577.0 MHz (ff), 520.3 (tt), 476.5 (ss) | schematic | bench osc, each corner |
| range_high | at least 1000 MHz | 1686.6 MHz (ss), 1829.3 (tt), 1903.7 (ff) | schematic | bench osc, each corner |
| band_overlap | at least 0.25 of the fine range | 0.440 (ff), 0.475 (tt), 0.484 (ss) | schematic | bench osc, each corner |
| band_overlap_mismatch | at least 0.25, 8 seeds at tt | 0.447 worst of 8 | schematic | bench osc, tt mismatch |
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
| lock_corners | locked at every corner | 0 at tt, 0 at ss (2 slips), 1 at ff; not met | schematic | bench loop, each corner |
| ref_spur | at most -35 dBc | -46.7 dBc (ss), -54.2 (ff), -72.4 (tt), met | schematic | bench loop, each corner |
| model_agreement | at most 20% | not built | model and schematic | |
| lock_typical | locked at tt | 0, not met | schematic | bench wake, tt |
| gear_change_transistor | LSI moves to tracking at tt | 1, met | schematic | bench wake, tt |
| gear_slips_transistor | 0 slips at tt | 0, met | schematic | bench wake, tt |
| relock_transistor | at most 2 us at tt | 1.77 us, met | schematic | bench wake, tt |
| power | at most 12 mW at tt | 3.06 mW, met | schematic | bench wake, tt |
| logic_bench | 0 failures | not built | RTL | |
| logic_reset | 0 unknown outputs | not built | RTL | |
| logic_setup_slack | at least 0 ns | not built | routed logic | |
| logic_hold_slack | at least 0 ns | not built | routed logic | |
| logic_route_violations | 0 | not built | routed logic | |
| pump_gain_code (project) | within 10% of 1.25 uA x (code + 4) | 3.25% worst (ff) | schematic | bench pump, each corner |
| ring_divider_max_rate (project) | 0 miscounted periods | 0 | schematic | bench maxrate, each corner |
| ring_max_rate (project) | at least 1600 MHz | 1876 MHz (ss), 2137 (tt), 2542 (ff) | schematic | bench maxrate, each corner |

The transistor loop settles after the wake, relocks in 1.77 us and moves to tracking, but the logic's lock detector does not assert within the run. The held codes come from an open-loop search of the oscillator, and in the closed loop the ring runs about 0.07% faster, so the integral path is still walking the fine code (one code every 16 cycles) when the run ends. The proportional path also has a slow pole in the oscillator, which makes the loop ring for about 2 us after the wake. Both are written up in doc/notes/loop.md.

![Lock transient of the wake run](doc/lock_transient.png)

![Oscillator bands](doc/tuning_curves.png)

The two plots are drawn by guelo/plots.py from the waveforms of the same CI run (wake at tt and osc at tt).

Each whole-loop run takes 51 to 69 minutes of CPU (cpu_s 3070 to 4123 s), against the plan's budget of 15 minutes. The deck benches stay inside theirs (osc 128 to 162 s, maxrate 38 to 64 s).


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
