# BBPD design notes

The BBPD is a StrongARM latch followed by a NAND SR latch. `fdiv` goes through two inverters to the input pair and `ref` through two inverters to the tail and precharge gates, so the two input paths have the same structure. The other input of the pair is a fixed threshold `vth` at 0.7 vdd from a 4.4 Mohm poly divider (about 0.4 uA), held by 130 fF of MIM against kickback. The fast `fdiv` edge at the input pair (about 36 mV/ps) turns a latch offset of a few mV into well under 1 ps. `late` is the complement of the SR latch output that the `outp` side sets, so `late` = 1 when `fdiv` is still low at the `ref` edge and holds until the next edge.

The decision is trimmed to the PFD's zero-phase point by a gate-cap load (W = 1.7 um, L = 0.5 um) on the first `fdiv` inverter.

## Results

Schematic, bench with kit `buf_2` drivers on both inputs (80 ps source edges), 3 fF of PFD input on each line and a kit `inv_1` on `late`. The `fdiv` period is 20 ns plus 2 ps, so the phase walks across the decision in 2 ps steps within one run.

| Corner | Decision point, fdiv minus ref (ps) | PFD balance point (ps) | BBPD minus PFD (ps) | Supply (uW) |
|---|---|---|---|---|
| tt | 0 to +2 (+1.3 from a 0.1 ps sweep) | -0.1 | about +1.4 | 17.9 |
| ss | +8 to +10 | +1.8 | about +7 | 16.7 |
| ff | -6 to -4 | -1.2 | about -4 | 19.3 |

At tt, 0.1 ps from the decision point, `late` settled 0.58 ns after the source edge of `ref`, with no later crossing. A 0.01 ps sweep showed the result depends on the previous decision by less than 0.1 ps. We did not run the metastability sweep at ss and ff. The supply figure includes the two bench drivers.

The cell has 32 MOSFETs, two poly resistors and one MIM capacitor.

## Failures met

- With `vth` at vdd/2 and a 2 um tail, the decision sat 120 to 150 ps after zero phase. The clock buffer took 71 ps and the latch 180 ps to resolve, because the threshold side of the pair had only about 0.4 V of gate drive. A 4 um tail and input pair and a 6 um clock inverter cut this to about 90 ps.
- Adding an inverter pair to the `fdiv` path overshot to -25 ps, and one pair is too coarse a step (50 to 70 ps). At vdd/2 the decision also spread by 36 ps over the corners (ss +15, ff -21), because the latch slows far more at ss than an inverter does. Raising `vth` to 0.7 vdd gives the pair more drive, so the latch tracks the gate delays, and a gate-cap trim replaces the inverter pair. The spread is now 14 ps and the offset from the PFD stays within 7 ps.
- Testbench: a pulse source with a period of 20.002 ns stopped ngspice with "timestep too small" at an edge 15 ps from a `ref` edge. A PWL source with rounded edge times and a 5 ps maximum step cured it.
