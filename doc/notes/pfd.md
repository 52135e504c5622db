# PFD design notes

The PFD is a dynamic (TSPC-style) detector with one precharge stage and one evaluate stage per input. Node `a` is a NOR of the input clock, the internal reset `rstd` and the standby input `rst`. It precharges while the clock is low and floats high when the clock rises, so the evaluate stack (clock and `a`, 3 um each) pulls `b` (`ub` or `db`) low and starts the pulse. A weak keeper (two long NMOS, gated by the clock and by `b`) holds `a` low while the clock stays high after a reset, so leakage at 125 C cannot start a false pulse.

Node `b` drives two inverters of its own. `uon` (`don`) drives the output stage and `ureset` (`dreset`) drives the reset gate, whose input load changes with the state of the other side. The reset gate is a NAND of `ureset` and `dreset` made of two series stacks in opposite order, so each input has one device at the top of a stack and one at the bottom and the delay is the same whichever edge comes last. A short poly resistor (0.35 by 0.4 um) into the gate of the inverter R7 gives `rstd`, which pulls both `a` nodes low through 3 um NMOS and ends both pulses together.

Each output pair comes from `uon` through a pass gate (`upb` branch) and an inverter (`up` branch), with a weak cross-coupled pair between the two paths and equal final inverters. `rst` enters the precharge stage itself, so standby holds both `a` nodes low and both outputs low, and a reference edge seen in standby leaves no state behind.

Two rules set most of the sizes:

- Every node between the evaluate stack and the outputs settles well inside the lagging pulse. The end of the leading pulse then does not depend on how long it has been on, and the width difference of `up` and `dn` equals the input offset.
- The NMOS that end the pulse are wide and the PMOS on the reset path are narrow, so PMOS edges carry most of the reset delay. PMOS edges slow less than NMOS edges at ss (125 C), which keeps the delay inside 150 to 250 ps at ss and ff.

The cell has 60 MOSFETs and one poly resistor.

## Results

### Detector deck

These runs use the detector deck of the model bench (bias, PFD, BBPD, LSI and pump at gain code 4, `vprop` loaded by 25 kohm and 160 fF, `ref` and `fdiv` through kit buffers), run as the bench `detectors` of a configuration that points at the new netlist. The deck sweeps `fdiv` from -25 to +35 ps in 5 ps steps and reads the slope of the net pump charge per cycle over that range. The held current is `pump_currents` at gain code 4 in tracking (10.009, 10.206, 10.395 and 6.985 uA at tt, ss, ff and ss, 1.71 V, -40 C). The deck runs with a 20 ps largest step, which scatters the slope by about 10% (see Failures met), so we ran it again with a 5 ps largest step.

| Corner | Step | Reset delay (ps) | Pulse current (uA) | Over held current | Pump balance (ps) | BBPD decision (ps) | BBPD minus balance (ps) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 20 ps | 192.5 | 10.32 | 1.03 | +4.3 | +1.7 | -2.6 | build/h_pfd/det_new_tt |
| ss | 20 ps | 239.8 | 9.75 | 0.96 | +2.6 | +10.5 | +7.8 | build/h_pfd/det_new_ss |
| ff | 20 ps | 158.3 | 9.06 | 0.87 | +1.4 | -2.5 | -3.9 | build/h_pfd/det_new_ff |
| ss, 1.71 V, -40 C | 20 ps | 249.5 | 6.54 | 0.94 | +5.2 | +8.5 | +3.2 | build/h_pfd/det_new_sscold |
| tt | 5 ps | 189.5 | 9.86 | 0.99 | +0.4 | +6.7 | +6.4 | build/h_pfd/det5_new_tt |
| ss | 5 ps | 236.7 | 10.15 | 0.99 | -0.2 | +15.7 | +16.0 | build/h_pfd/det5_new_ss |
| ff | 5 ps | 154.7 | 10.06 | 0.97 | -0.3 | -3.0 | -2.8 | build/h_pfd/det5_new_ff |
| ss, 1.71 V, -40 C | 5 ps | 249.3 | 7.02 | 1.00 | +5.8 | +9.3 | +3.5 | build/h_pfd/det5_new_sscold |

The BBPD decision is read to the 5 ps spacing of the sweep, and the two steps put it one spacing apart at tt and ss. Together they place it near +4 ps at tt, +13 ps at ss and -3 ps at ff. The pump balance now stays within 6 ps of zero at every corner, so what is left of the offset is the BBPD's own spread over the corners.

The previous cell in the same deck read a reset delay of 195.7, 231.2 and 162.8 ps, a pulse current 1.29, 1.45 and 1.23 times the held current, and a BBPD offset of +0.2, +28.4 and -5.5 ps at tt, ss and ff (20 ps step, build/h_pfd/det_base_tt, det_base_ss, det_base_ff). At ss, 1.71 V, -40 C its reset delay was 266.2 ps.

### Sweep to 1 ns

A copy of the detector deck with the offset swept to +-1 ns, a 5 ps largest step and the held current as above. Offsets are measured at the PFD inputs. The slope near balance is fitted over +-36 ps and the wide slope over +-150 and +-1000 ps.

| Corner | Slope near balance over held current | Wide slope over held current | Width difference per ps of offset | Lagging pulse at 0 / -1 ns / +1 ns (ps) | up-upb skew, rise / fall (ps) | dn-dnb skew, rise / fall (ps) |
|---|---|---|---|---|---|---|
| tt | 1.00 | 0.88 | 1.03 | 188 / 189 / 197 | 1.7 / -3.3 | -4.6 / 2.9 |
| ss | 1.03 | 0.88 | 1.02 | 235 / 236 / 245 | 2.9 / -3.7 | -5.5 / 4.6 |
| ff | 0.97 | 0.87 | 1.04 | 153 / 155 / 162 | 3.7 / -4.0 | -2.1 / 1.7 |
| tt, previous cell | 1.35 | 0.91 | 1.35 | 196 / 192 / 167 | 12.2 / -1.7 | 4.7 / 5.3 |

Runs: build/h_pfd/x5_new_tt, x5_new_ss, x5_new_ff and x5_base_tt. The wide slope misses 10% at every corner with either cell, and the cause is in the pump (see Limits).

### Loop model

Bench model at tt on the new netlist (build/h_pfd/model_tt) and, with the same model code, on the previous one (build/h_pfd/model_old_tt). Each range covers N = 12, 16 and 20 and the trim at 0.9, 1.0 and 1.1 times the target, once at the sigma of the plant's noiseless tracking run and once at 3 ps.

| Figure | Previous cell | New cell | Limit |
|---|---|---|---|
| pfd_gain | 1.291 | 1.018 | |
| bw_track_mhz at 3 ps / own sigma | 2.10 to 2.67 / 2.64 to 3.26 | 1.74 to 2.20 / 2.34 to 2.93 | 1.5 to 2.5 |
| pm_track_deg at 3 ps / own sigma | 67.5 to 75.9 / 45.6 to 60.3 | 60.7 to 73.6 / 33.7 to 52.9 | 50 or more |
| bw_acq_mhz at 3 ps / own sigma | 4.54 to 6.04 / 5.06 to 6.53 | 3.47 to 4.50 / 4.12 to 5.24 | 5 or less |
| pm_acq_deg at 3 ps / own sigma | 69.6 to 73.0 / 54.3 to 72.4 | 67.2 to 73.1 / 43.3 to 60.5 | 45 or more |

At 3 ps every figure now meets its limit. At the plant's own sigma the bandwidths still miss and the margins are lower than before, because the proportional gain is now what the trim aims for while the bang-bang gain at that sigma is unchanged.

### Standby, frequency offsets and supply

PFD alone with kit `buf_2` drivers on their own supply, 10 fF on each output and a 10 ps largest step (build/h_pfd/func_new_tt, func_new_ss, func_new_ff).

| Check | tt | ss | ff |
|---|---|---|---|
| fdiv 45.0 MHz: up / dn duty | 51.7 / 0.8 % | 51.9 / 1.1 % | 51.5 / 0.7 % |
| fdiv 54.9 MHz: up / dn duty | 0.9 / 52.7 % | 1.2 / 50.9 % | 0.7 / 54.5 % |
| rst released with ref high, fdiv 0.5 ns late at the next edge: first up (ps) | 691 | 743 | 654 |
| PFD supply at 50 MHz in lock (uW) | 40.0 | 37.3 | 43.2 |

In the standby case `ref` runs for over 40 ns with `fdiv` stopped. `up` and `dn` stay at 0 V through standby and until the next reference edge, both for a release while `ref` is high (stale edge) and for a release 0.3 ns after its falling edge, and the first pulses are the same in both cases. The previous cell drew 25.7 uW in the same lock deck at tt.

### In the loop

The CI run of commit 83de391 (schematic cells, detector deck at 20 ps) read the small-signal gain as 1.02, 0.95 and 0.86 times the held current and the BBPD offset as -1.7, +7.8 and -4.0 ps at tt, ss and ff. At 3 ps every bandwidth and margin of the model meets its limit at tt, ss and ff (tracking 1.57 to 2.21 MHz, acquisition at most 4.51 MHz, margins at least 53.5 and 62.9 degrees). The settling runs locked at tt and ss and not at ff, where the noiseless loop's integral now rings slowly (loop notes), and the spur read -46.3, -47.3 and -52.7 dBc.

## Failures met

- The first reset path (NOR, then a 20 um poly RC on gate cap, then two inverters) gave 2 ns pulses, and 485 ps with the RC shrunk to nothing. The loop had six gate stages and the NOR's PMOS stack was slow. We moved the RC ahead of the NOR on each pulse node, sized the NOR (5 um PMOS) to drive the reset gates itself, and shrank the precharge PMOS stack to 0.6 um, because precharge has half a period. This brought the width to 199 ps at tt.
- The first output stage (0.5 um pass gate, cross pair at L = 0.3) had up leading upb by 25 ps on the rising edge and lagging by 41 ps (48 ps at ss) on the falling edge. The pass gate passed the rising edge slowly while fighting the cross pair. We made the pass-gate PMOS 1.5 um with a minimum NMOS and the complement inverter PMOS 1.5 um, which kept the skew within 17 ps at every corner.
- **Width gain near balance.** With the NOR reset, the net pump charge grew 1.29 (tt), 1.45 (ss) and 1.23 (ff) times as fast with the offset as the held current, so the loop ran 23 to 45% above the gain that the trim aims for. The width difference grew 1.35 ps per ps of offset at tt. Probing the cell showed the cause. `ub` fell through two 1 um evaluate devices into the output stage, the keeper and, through the poly RC, the 5 um NOR PMOS. Its tail was still at about 0.28 V when the reset came on the lagging side, against about 0.05 V on the leading side. The leading side then restored later, and its output stage, which had settled further, ended later again. The leading pulse ended 31 ps after the lagging one at +1 ns and 12 ps after it at -1 ns. The lagging pulse also shrank to 167 ps at +1 ns, because the NOR then waited on one input only. We gave `b` its own small inverter for the reset gate and a strong one (3 um NMOS, 4 um PMOS) for the output stage, widened the evaluate stack to 3 um, and replaced the NOR by the symmetric NAND and R7. The two pulse ends now lie within 2.1 ps of each other from -1 to +1 ns at every corner, and the slope near balance is 0.97 to 1.03.
- On the way, a weaker cross pair (L = 0.6) made the end difference larger (-10 to +9 ps at -1 and +1 ns). A longer reset delay shrinks the error (width-difference slope 1.10 at 172 ps and 1.04 at 210 ps in one sizing), but the 250 ps limit at ss leaves no room for it.
- **Reset delay spread.** The first NAND version moved by 1.28x at ss and 0.79x at ff (190.6, 243.8 and 150.5 ps with the 5 ps step), which left 0.5 ps at ff. Edges driven by NMOS slowed 1.35x at ss and sped to 0.77x at ff, and edges driven by PMOS 1.19x and 0.85x. We widened the NMOS that end the pulse (node `a` pull-down 3 um, `uon` inverter NMOS 3 um, reset stacks 1.5 um), narrowed the restore PMOS to 3 um and the reset inverter PMOS to 0.9 um, and shortened the poly R from 0.75 to 0.4 um. This gives 1.25x at ss and 0.82x at ff. A larger RC share did not help (1.26x and 0.80x with 1.2 um of poly and 0.8 um of gate cap), although the poly resistance alone moves by only 1.15x and 0.85x. PMOS edges slow 1.36x at ss, 1.71 V, -40 C, so that crossing sits at 249.3 to 249.5 ps.
- Testbench: two pulse sources 5 ps apart stopped ngspice with "timestep too small". Edge times rounded to 1 fs and a 10 ps maximum step cured it.
- Testbench: the detector deck's 20 ps largest step scatters the charge per cycle by about 0.03 fC per point. The pump alone, driven by ideal pulses through kit buffers, gave a slope of 10.29 uA with a 20 ps step and 9.36 uA with a 5 ps step, and two earlier versions of this cell that differ only in 0.1 um of poly read 9.82 and 10.90 uA at tt. A 5 ps step costs 350 to 500 CPU s per corner against 90 to 160 s.

## Limits

- Beyond about +-150 ps the net charge grows only 0.87 to 0.88 times as fast as the held current, with this cell as with the previous one (0.91 at tt). The cause is in the pump. With `vprop` on 25 kohm and 160 fF, a pump held up at code 4 delivered 7.4 uA in its first ns and 9.7 uA 15 to 20 ns later. With `vprop` held by a source it delivered 9.87 uA at once, so the shortfall comes from the pump's own capacitance behind the switches, which must follow `vprop` as it moves (build/h_pfd/pumpx).
- The reset delay at ss, 1.71 V, -40 C is within 1 ps of 250 ps.
