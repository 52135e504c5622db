# Crossings

The sign-off corners pair slow transistors with high res and cap at 1.71 V and 125 C, and fast transistors with low res and cap at 1.89 V and -40 C. The specification's ranges also allow four crossings of these, and we run each block's shortest bench once at each of them, outside CI:

| Crossing | Transistors | Supply | Temperature | res and cap | Set by |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | corner ss with `--at temp=-40 --at vdd=1.71` |
| ff_hot | ff | 1.71 V | 125 C | low | corner ff with `--at temp=125 --at vdd=1.71` |
| ss_lowrc | ss | 1.71 V | 125 C | low | corner ss_lowrc of build/crossings/crossings.toml |
| ff_highrc | ff | 1.89 V | -40 C | high | corner ff_highrc of build/crossings/crossings.toml |

`make crossings` runs every bench at every crossing, one simulation at a time, each into build/crossings/BENCH_CROSSING/ with the printed figures in sim.out. build/crossings/summary.txt holds the exit status of each run, and the target fails when any run misses a row or cannot run. No CI target depends on it.

`--at` sets only vdd, temp and deck parameters, so it cannot move res and cap. `--at res=low` is refused, because no deck uses a parameter of that name. A corner can carry res and cap against its process, and signoff then loads the named passive sections in place of the kit's nominal ones (each ss_lowrc deck includes parameters_res_low and res_low__cap_low). Every corner of signoff/guelo.toml runs in CI, so mk/crossings.mk writes build/crossings/crossings.toml, which includes the project's configuration and adds the two passives corners and two benches of its own. signoff could therefore run all four crossings.

## Benches

| Block | Bench | Contents |
|---|---|---|
| bias | bias_op (tests/cases/bias_op.sp) | Operating point of the bias cell into the input diodes of osc, pump and lsi |
| pump | pump | Bias cell and pump, forced up in the acquisition gear at each gain code, vprop held at vcm |
| lsi | lsi | LSI cell with an ideal 2 uA ibias sink, two preset releases, the 1% wake and the 1 ns step |
| div, ring, outbuf | maxrate | Bias, osc, outbuf and div at band 63, fine 1023 and the pump's highest vprop, N = 12 and 20 |
| pfd, bbpd | detectors | The model bench's detector deck: bias, PFD, BBPD, LSI and pump with fdiv swept across the ref edge, gain code 4 in tracking |

The project has no short bench of its own for the PFD and BBPD. The model bench runs the detector deck only after the oscillator search and fit, so the detectors bench calls the same deck directly. It loads vprop with 25 kohm to vcm and 160 fF (Guelo architecture, Loop design) in place of the R and C that the model bench fits to the oscillator. The oscillator's own bench was not run at the crossings in this set.

Every figure below is from the schematics, one run per bench and crossing. The tt columns are one run of the same bench at tt.

## bias

| Figure | Limit | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| ibias_pump_ua | no row (5 uA) | 5.020 | 3.539 (-29.5%) | 7.381 (+47.0%) | 8.197 (+63.3%) | 3.379 (-32.7%) |
| ibias_osc_ua | no row (20 uA) | 19.51 | 13.71 | 24.88 | 23.90 | 13.30 |
| ibias_lsi_ua | no row (2 uA) | 2.000 | 1.410 | 2.936 | 3.256 | 1.347 |
| vcm_v | no row (vdd / 2) | 0.900 | 0.855 | 0.854 | 0.854 | 0.945 |

The beta multiplier sets its current with a res_high_po resistor, so the current follows the resistor corner as well as temperature, and the passives crossings move it further than the temperature crossings do.

Note that ibias_osc does not keep its 4 to 1 ratio to ibias_pump at high current. The ratio is 3.89 at tt, 3.87 at ss_cold and 3.94 at ff_highrc, but 3.37 at ff_hot and 2.92 at ss_lowrc. This points to the osc output of the bias or the osc input diode running out of headroom at 1.71 V. The deck prints no node voltages, so the logs do not show which. The maxrate bench below includes this effect, because it runs the real bias into the real osc cell.

## pump

| Figure | Limit | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| ip_error_pct, worst code | pump_gain_code, at most 10% | 30.06, miss | 49.00, miss | 62.79, miss | 32.88, miss |
| ip_code4_ua, forced up | no row (10 uA) | 6.99 | 14.72 | 16.23 | 6.71 |
| ip_down_ua, code 4 | no row (10 uA) | 6.98 | 14.80 | 16.22 | 6.86 |

## lsi

| Figure | Limit | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| preset_glitches | lsi_preset_glitches, 0 | 0, pass | 2, miss | 2, miss | 0, pass |
| step_trips | lsi_step_trips, 0 | 0, pass | 0, pass | 0, pass | 0, pass |
| wake_tracking_ns | lsi_wake_tracking, at most 500 ns | 740, miss | 260, pass | 240, pass | 580, miss |
| va_preset_v | no row | 0.942 | 0.938 | 0.936 | 1.039 |
| va_tracking_v, settled at 1% | no row | 0.277 | 0.223 | 0.198 | 0.282 |
| va_step_peak_v | no row | 0.438 | 0.413 | 0.390 | 0.440 |

## div, ring and outbuf

| Figure | Limit | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| div_miscount | ring_divider_max_rate, 0 periods | 2, miss | 0, pass | 0, pass | 0, pass |
| f_max_mhz | ring_max_rate, at least 1600 MHz | 1546.8, miss | 2155.2, pass | 1873.0, pass | 1960.7, pass |
| div_periods | no row | 10 | 16 | 14 | 14 |
| vprop_v | no row | 1.440 | 1.433 | 1.433 | 1.617 |

## pfd and bbpd

| Figure | Limit | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| pfd_reset_ps | plan, 150 to 250 ps | 196.3 | 266.2, miss | 181.0, pass | 221.0, pass | 172.3, pass |
| bbpd_offset_ps, decision minus pump balance | plan, within 30 ps | 0.4 | 3.2, pass | 10.0, pass | 24.1, pass | -9.5, pass |
| pump_balance_ps | no row | 1.3 | 5.5 | -2.9 | -8.7 | 12.0 |
| bbpd_decision_ps | no row | 1.8 | 8.7 | 7.1 | 15.5 | 2.6 |
| ip_pulse_ua | no row | 13.4 | 9.1 | 21.2 | 24.2 | 7.7 |

The two plan limits are the PFD's reset delay (Guelo architecture, Blocks) and the static offset of the spur budget (Guelo architecture, Budgets). Neither is a row.

## Misses

**pump_gain_code at every crossing.** The delivered current follows the bias current within about 1% (code 4 gives 6.99 uA at ss_cold with ibias_pump 29.5% low, and 16.23 uA at ss_lowrc with ibias_pump 63.3% high), while the row compares it with the nominal 1.25 uA x (code + 4). In the loop the gain trim picks the code from the measured gain, and its span of 2.75 is meant to take up this spread. These runs do not show whether that span covers the passives crossings, where Ip moves by up to 63%.

**lsi_wake_tracking at ss_cold (740 ns) and ff_highrc (580 ns).** The lsi bench feeds an ideal 2 uA, so the time is set by the cell's own filter and trigger. ff_highrc differs from the ff corner (320 ns in the LSI design notes) only in res and cap, so the longer filter RC of high res and cap is the cause there. ss_cold differs from the ss corner (460 ns) only in temperature. Its preset and settled levels of va (0.942 V and 0.277 V) are close to those at ss, so either the RC or the falling trip of the Schmitt trigger moves at -40 C. The logs do not separate the two.

**lsi_preset_glitches at ff_hot and ss_lowrc.** Each of the two 300 ns windows after a preset release holds one transition. In the window after the falling edge it is the move to tracking itself, at 260 ns (ff_hot) and 240 ns (ss_lowrc), which is wake_tracking_ns. The window after the rising edge sees the same 1% train, and its single transition is most likely the same move, but the logs do not time it. The LSI design notes record the same count from the same cause at ff, before the preset level of va was raised from vdd / 2 to 0.55 vdd. Over the crossings the wake spans 240 to 740 ns, a ratio of 3.1, while the two rows leave 300 to 500 ns, a ratio of 1.7. A new preset level scales the wake at every crossing by roughly the same factor, so it cannot meet both rows at all four.

**ring_max_rate and ring_divider_max_rate at ss_cold.** The ring with the pump held up runs at 1546.8 MHz against 1600, with ibias_osc at 13.71 uA (29.7% low). The bench sizes its window for 7 fdiv edges of a 1.6 GHz ring, and a missing edge counts as a miscounted period. The log shows 6 fdiv edges at each N, and each of the 5 measured periods at each N matches N ring periods within the bench's half-period tolerance, so both counted miscounts are the missing seventh edges. The divider did not miscount.

**PFD reset delay at ss_cold (266 ps against the plan's 250 ps).** This is 1.36 times the tt figure, close to the 1.35 that the PFD design notes expect for a delay made of gates at ss, here with slow transistors at -40 C and 1.71 V. It widens the pulses in lock to 1.3% of the reference period, more than the 1% that the lsi bench runs.

None of these blocks was changed in this set, and no crossing is kept as a row in CI yet, so every miss above stands as listed here.

## Not covered

- The bias start-up was not run at the crossings. bias_op is an operating point only.
- The lsi figures do not include the bias spread of the bias table, because the lsi bench uses an ideal 2 uA sink.
- The detectors bench runs at gain code 4 with a fixed vprop load, not at the trimmed code and fitted load of the model bench.
- The oscillator bench was not run.

## Cost

One `make crossings` took 18 minutes 44 seconds of wall time and 18.4 CPU minutes for the 20 runs. The detectors run at ss_cold was then repeated alone (116 CPU seconds), because its first attempt stopped on a changed signature of the model's detector function before it simulated. ngspice analysis times were 66 to 95 s for lsi, 72 to 129 s for maxrate, 69 to 132 s for detectors, and under 1 s each for pump and bias_op.
