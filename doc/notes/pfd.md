# PFD design notes

The PFD is a dynamic (TSPC-style) detector with one precharge stage and one evaluate stage per input. Node `a` is a NOR of the input clock, the internal reset `rstd` and the standby input `rst`. It precharges while the clock is low and floats high when the clock rises, so the evaluate stage pulls `ub` (or `db`) low and starts the pulse. A weak keeper (two long NMOS, gated by the clock and by `ub`) holds `a` low while the clock stays high after a reset, so leakage at 125 C cannot start a false pulse. The reset is a NOR of the two pulse nodes, each taken through a short poly RC, and it drives the four reset gates directly. We kept three gate stages in the reset loop because every sky130 stage costs 40 to 70 ps at tt.

Each output pair comes from its pulse node through a pass gate (true output) and an inverter (complement), with a weak cross-coupled pair between the two paths and equal final inverters. `rst` enters the precharge stage itself, so standby holds both `a` nodes low and both outputs low, and a reference edge seen in standby leaves no state behind.

## Results

Schematic, bench with kit `buf_2` drivers on `ref` and `fdiv` (80 ps source edges) and 10 fF on each output.

| Corner | up / dn width in lock (ps) | width difference at +5 / -5 ps (ps) | up-upb skew, rise / fall (ps) | PFD supply at 50 MHz (uW) |
|---|---|---|---|---|
| tt | 199 / 199 | +8.7 / -8.0 | 8.6 / -5.9 | 29.2 |
| ss | 233 / 236 | +5.6 / -11.9 | 15.0 / -17.1 | 26.9 |
| ff | 167 / 165 | +10.0 / -5.8 | 4.0 / -2.9 | 31.9 |

The difference at zero offset is 0.2 ps (tt), -3.2 ps (ss) and 2.0 ps (ff), so the balance point sits within 2 ps of equal input edges. The supply figure includes the two bench drivers, which share the supply.

| Check | tt | ss | ff |
|---|---|---|---|
| fdiv 1 ns late: up / dn (ps) | 1193 / 140 | 1229 / 147 | 1161 / 117 |
| fdiv 1 ns early: up / dn (ps) | 189 / 1214 | 211 / 1258 | 159 / 1176 |
| fdiv 45.0 MHz: up / dn duty | 49.5 / 0.6 % | 49.6 / 0.7 % | 49.3 / 0.5 % |
| fdiv 54.9 MHz: up / dn duty | 0.9 / 49.5 % | 1.1 / 49.7 % | 0.8 / 49.3 % |
| rst released with ref high, fdiv 0.5 ns late at the next edge: first up (ps) | 693 | 729 | 661 |

In the standby case `ref` runs for 45 ns with `fdiv` stopped. Up stays at 0 V through standby and until the next reference edge, both for a release while `ref` is high (stale edge) and for a release just after its falling edge. The lagging pulse in the 1 ns cases is narrower (117 to 147 ps) than in lock, because the reset NOR then waits on one input only.

The cell has 50 MOSFETs and two poly resistors.

## Failures met

- The first reset path (NOR, then a 20 um poly RC on gate cap, then two inverters) gave 2 ns pulses, and 485 ps with the RC shrunk to nothing. The loop had six gate stages and the NOR's PMOS stack was slow. We moved the RC ahead of the NOR on each pulse node, sized the NOR (5 um PMOS) to drive the reset gates itself, and shrank the precharge PMOS stack to 0.6 um, because precharge has half a period. This brought the width to 199 ps at tt.
- A reset delay made mostly of gates moves by about 1.35x at ss and 0.8x at ff, which is barely inside 150 to 250 ps. The measured loop moves less (ss 1.17x, ff 0.84x), so no larger RC share was needed.
- The first output stage (0.5 um pass gate, cross pair at L = 0.3) had up leading upb by 25 ps on the rising edge and lagging by 41 ps (48 ps at ss) on the falling edge. The pass gate passed the rising edge slowly while fighting the cross pair. We made the pass-gate PMOS 1.5 um with a minimum NMOS and the complement inverter PMOS 1.5 um, which keeps the skew within 17 ps at every corner.
- Testbench: two pulse sources 5 ps apart stopped ngspice with "timestep too small". Edge times rounded to 1 fs and a 10 ps maximum step cured it.
