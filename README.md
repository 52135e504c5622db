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
| lsi | NOR of up and dn into a current-steered capacitor, Schmitt trigger and latch |
| bbpd | Sense-amplifier flip-flop sampling fdiv on the ref edge |
| osc | Loop resistor and shunt capacitor, VCR, current DAC and 3-stage differential latch ring |
| outbuf | Differential to CMOS buffer, drives the divider and clk_out |
| div | TSPC 4/5 prescaler with program and swallow counters, N = 12 to 20, synchronous restart |
| guelo_ctrl | SystemVerilog core: wake sequence, integral accumulator, gear synchroniser, lock detect |

## Results

RESULTS_TABLE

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
| cells/ | xschem leaf cells, and their generators in cells/gen/ |
| netlist/ | guelo_analog, the SPICE level that wires the eight cells |
| rtl/, tb/ | guelo_ctrl in SystemVerilog and its d_cosim wrapper |
| mk/ | the Verilator build for d_cosim |
| benches/ | ngspice decks of the osc and pump benches, development decks in benches/dev/ |
| guelo/ | wake and loop benches, measurement code, plots |
| signoff/ | locked limits, configuration, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the measurement code, the bench harness and the schematic generators |
