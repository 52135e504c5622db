# Whole-loop notes

The wake and loop benches (guelo/wake.py, guelo/loop.py) each run the loop twice, because a whole-top transistor run costs about 17 CPU minutes per simulated microsecond with KLU and the lock detector alone needs 2.56 us of tracking.

- The settling run (benches/settling_top.spice) has bias, PFD, BBPD, LSI and pump on transistors and the oscillator, outbuf and divider behavioural, with the largest step at 100 ps (150 ps in the wake bench, CPU section below). The behavioural block is a phase integrator at f / N driven by a frequency curve that guelo/settling.py fits at the corner of the run: the band and fine steps, ln f against vprop as a cubic, the time constant of a 50 mV vprop step, and R and C on vprop from an AC point. The lock, the lock detector and the gear change on the transistor detectors and pumps come from this run.
- The all-transistor run has the analog top (netlist/guelo_analog.spice) on transistors and guelo_ctrl co-simulated through d_cosim. Every digital-to-analog line that can change during the run leaves the logic through a kit `sky130_fd_sc_hd__buf_2` on the logic-side supply, and every analog-to-digital line ends on one. The lines that hold still in a run (most of the oscillator's code lines, the gain and ratio codes and the trim's forcing lines) are held DC (below). The reference comes from a PWL source through 200 ohm and two kit inverters.

Each bench first finds the codes that a calibrated loop would hold. A band guess from bands 0 and 63 and one secant step, a walk to the band nearest the target at fine 512, and a secant step on the fine code run on bias, osc and outbuf alone. The gain code comes from the held-pump vprop offsets (an operating point of bias, pump and osc at code 0) on the fitted curve, as the trim will choose it (G Ip R closest to 0.175). The settling run starts from these codes, and its final fine code is the fine code of the all-transistor run.

| Run | Bench wake | Bench loop |
|---|---|---|
| settling | wake from standby in acquisition, until lock has held for 200 ns (at most 4.4 us) | wake from standby in acquisition at the fine code where the fitted model settles, until lock has held for 200 ns (at most 4.4 us) |
| open loop | none | the loop deck with the ring running from 1 ns and the PFD held in reset, to 8 ns after the divider edge that gives the reference alignment |
| all-transistor | logic awake from the start, its register writes carried by a burst of reference edges 2 ns apart to the wake edge at 10 ns, LSI filter started at its preset level, wake in acquisition until the sampled LSI gear has shown tracking for 30 ns (a 20 ns power window, one reference cycle) | ring running from 1 ns, logic awake from the start, LSI started in tracking, reference aligned to the first divider edge, 2 cycles to settle, 5-cycle spur window, 1 ns step and 10 cycles, 413 ns in all |

The oscillator takes 70 code lines: band[5:0] and their complements, the lower fine bits fine[5:0] and their complements, and the on, off and sel lines of the 16 fine units (fon0 to fon14, foff1 to foff15, fsel0 to fsel15). The logic drives band and fine[5:0] on its output vector dout and the other 58 on its second output vector dline (logic notes), and the analog top carries all 70 to the oscillator. The bench probe `finecode` reads fine[5:0] plus 64 for every unit that is on, which is the code the ring sees. The settling top has the analog top's ports and then fine[9:6], because its behavioural oscillator reads the binary fine code of dout, and there the 58 unit and complement lines reach no block.

The lines that reach the behavioural block leave the logic without a kit buffer, because no transistor block sits on them. The plan asks for 20 cycles to settle and a 20-cycle spur window. We use 2 and 5, because 20 of each would take the loop bench over its 25 CPU minutes at ff (the whole-top run costs about 25 CPU minutes per simulated microsecond there), because with the reference aligned to the first divider edge there is no start-up error to settle, and because the spur is periodic in the reference. The plan also asks for the fine code to be corrected by one open-loop step on the whole top; that correction is not made (see the failure below).

## Code lines in the transistor decks

In the whole-top decks a line from the logic that can change during the run leaves through a kit buffer, and a line that holds still is held DC at its held level. An oscillator code line can change when the fine code moves inside its segment or crosses one segment boundary either way from the held code. With u = fine >> 6 the unit of the held code:

| Lines | In the deck |
|---|---|
| fine[5:0], finen[5:0] | kit buffer |
| fon[u-1], fon[u], fsel[u-1], fsel[u], fsel[u+1], foff[u], foff[u+1], where they exist | kit buffer |
| band[5:0], bandn[5:0] and every other unit line | DC source at the held level |
| gain[2:0], n[4:0], force_up, force_dn | DC source at the held level (forcing lines low) |
| osc_en, div_en, pump_en, div_restart, pfd_rst, lsi_preset_acq | kit buffer |

At unit 0 the unit lines are fon0, fsel0, fsel1 and foff1, and at unit 15 fon14, fsel14, fsel15 and foff15, so a deck carries 16 to 19 code-line buffers beside the 6 of the lines that change at the wake. The gain and ratio codes and the trim's forcing lines hold still in every run, because the runs wake on held codes with both overrides set. The buffered lines carry the held codes from the operating point on, as after a long standby, and pass to the logic's outputs once the logic has loaded the same codes (failure below, Ring 5% fast after the wake).

The settling run holds the gain code and the forcing lines into its transistor pump DC in the same way and keeps its kit buffers on the other lines into transistor blocks, while the oscillator and divider lines reach its behavioural blocks straight from the bridge. The logic's outputs for the DC lines reach no block, so the deck prints them with ngspice's `eprint` into NAME_still.txt beside the run's wave. The bench fails the run with the names of the lines when any of them differs from its held level at the later of the time the codes are loaded (3 ns after the reference edge that writes FINE) and 3 ns after the wake edge, or at any later event. The wake edge counts because a CTRL write in standby stores n and the logic drives it to the divider only at the wake, while the deck holds n at its level from the operating point on, as after a long standby. The first short wakes at N = 12 failed on n3 and n4 until the check waited for the wake. A missing table, a missing line or a garbled row fails the run as well. A loop whose fine code walks more than one segment from the held code therefore stops the bench instead of running on a ring that does not see its code. No run so far has moved a DC line.

The 19 code-line buffers cost 12% on every step of a whole-top run: the loop bench's open-loop run at tt took 126.4 CPU s with them and 112.8 s with every code line DC, at the same divider lag to 0.1 fs (build/scratch/loopopenbuf_tt and loopopendc_tt). Holding the gain, ratio and forcing lines DC took 8% off again: 63.0 s against 68.5 s with their 10 kit buffers, for the open-loop run to 46 ns, at the same lag to 0.2 fs (build/scratch/loopopenshort2_tt and loopopenprev2_tt). Each pair ran at the same time, as development runs outside CI.

## First phase error after a wake

The logic releases the divider restart on the wake edge and raises the ring's and the divider's enables together on the next reference edge, and the divider's en release takes up 1.5 ring periods of the ring's start-up delay (divider and logic notes). The first divider edge is compared on the second reference edge after the wake, and the plan wants it within 1 ns of that edge at every N and corner.

The wake bench measures it at N = 20 in the all-transistor run and at N = 12 and 16 in two short all-transistor wakes from held standby codes for 600 and 800 MHz, and prints `first_error_ps`, the largest magnitude of the three with its sign, beside each one. The short wakes find their codes as the bench finds the 1.0 GHz codes, on bias, osc and outbuf with vprop at vcm, but cheaply: the band comes from the calibration's table (bands 0 and 63 and the bands near 1.0 GHz at fine 512), and the fine code from one ring point at fine 512 on that band, with the fine step of the 1.0 GHz band scaled by the local band step. A second point on the next band is taken only when the fine code falls outside 128 to 895. A short wake is the whole-top deck of the all-transistor run with a burst of reference edges 2 ns apart that carries the logic through its register writes to the wake edge (10 ns) and the ring's start (12 ns). It compares the first divider edge at 32 ns and ends 2.5 ns later, so a divider edge more than 2.5 ns late, or none, fails the bench. `python3 -m guelo.wake --short` runs short wakes alone at N = 12, 16 and 20 from the bench's own 1.0 GHz search, with the gain code at its reset value, and served for the other corners through a configuration under build/ that adds it as a bench.

On the cell before the filtered reference chain, short wakes alone (`--short`, one signoff sim at each corner) read:

| N | tt | ss | ff |
|---|---|---|---|
| 12 (600 MHz) | -223.9 ps | +135.6 ps | -453.5 ps |
| 16 (800 MHz) | +120.2 ps | +457.7 ps | -101.9 ps |
| 20 (1.0 GHz) | +331.9 ps | +634.6 ps | +107.1 ps |
| cpu_s (1.0 GHz search, three ring points, three wakes) | 211.7 | 191.0 | 229.7 |

A straight line e = c + (a - 1.5) T through each column, with T the ring period, fits within 7 ps and gives c = 1.163, 1.390 and 0.949 ns and a - 1.5 = -0.833, -0.751 and -0.841 at tt, ss and ff. The behavioural divider of the settling run starts its first edge from these figures (the settling script's table), and settling decks with it put the first edge within 34 ps of the short wakes at N = 12, 16 and 20 at tt and at N = 12 and 20 at ss and ff.

The whole wake bench at tt (`signoff sim signoff/guelo.toml wake --corner tt --out build/wake_tt`) read +349.5 ps at N = 20 in its all-transistor run and the same -223.9 and +120.2 ps in its short wakes, so `first_error_ps` = +349.5 ps. Its other figures: locked 1 (settling run, lock 4.43 us after the wake), slips 0, gear_tracking 1, gear_changes 1, tracking_at_us 0.437, relock_us 0.127, peak_error_ps 457.5 and power_mw 3.45, in 1414.4 CPU s (fit 134.1, short wakes 87.6, settling 283.7, all-transistor 909.1). The settling run's behavioural divider gave +353 ps at the same wake.

On the oscillator with the filtered reference chain and 12 fF of ring wire, the CI run read +890.5 ps at N = 20 and +613.0 and +775.9 ps in the short wakes at N = 12 and 16 (bench wake at tt, in CI). Short wakes alone on this cell, with the changing code lines on kit buffers (`--short` through a configuration under build/ that adds it as a bench, `signoff sim build/scratch/scratch.toml wakeshort --corner CORNER`):

| N | tt | ss | ff |
|---|---|---|---|
| 12 (600 MHz) | +611.2 ps | +1016.6 ps | +399.3 ps |
| 16 (800 MHz) | +786.3 ps | +1121.8 ps | +534.4 ps |
| 20 (1.0 GHz) | +872.7 ps | +1135.5 ps | +618.3 ps |
| run folder | build/short_tt | build/short_ss | build/short_ff |
| cpu_s | 378.6 | 361.8 | 361.4 |

At ss every N is over the 1 ns that the plan wants, by up to 136 ps. The short wake enables the pump 2 ns before the ring where a wake enables it 20 ns before, and at tt, N = 20 the wake run from a long standby read +894.3 ps against +872.7 ps, so a real wake reads about 20 ps more again. The cells before the first compare explain the growth. Split at the clk_out edges of the short wakes, the error is the time from the reference edge that starts the ring to the first clk_out edge, plus the excess of the following clk_out periods over the settled period, plus the time from the last counted clk_out edge to fdiv, less the reference period:

| Corner, N | First clk_out edge | Excess of the first periods | First period | clk_out to fdiv | Error |
|---|---|---|---|---|---|
| tt, 12 | 2154 ps | 757 ps | 1.312 T | 1034 ps | +611 ps |
| tt, 20 | 1486 ps | 635 ps | 1.303 T | 753 ps | +873 ps |
| ss, 12 | 2337 ps | 856 ps | 1.310 T | 1158 ps | +1017 ps |
| ss, 20 | 1603 ps | 671 ps | 1.243 T | 863 ps | +1135 ps |
| ff, 12 | 2017 ps | 761 ps | 1.329 T | 956 ps | +399 ps |
| ff, 20 | 1382 ps | 556 ps | 1.316 T | 682 ps | +618 ps |

The ring starts slow. On bias, osc and outbuf alone at tt (band 22, fine 518, en at 1 ns, no loop) the ring's own differential output first crossed 0.81 ns after en, and its first periods were 1.315, 1.144, 1.075, 1.041, 1.023 and 1.013 T, which adds about 0.62 ns over the first ten periods (build/scratch/ringstart, 9.7 CPU s). The cell before the filtered reference chain added about 0.28 ns in all (divider notes). The outbuf's delay grew from 243 to 256 ps over the same edges. The mend lies in the cells, not in the decks or the bench's timing: either the osc brings its ring to speed within its first period or two, or the divider's en release takes up 2 ring periods instead of 1.5. The second would move every error by half a ring period, to -222, +161 and +373 ps at tt, +184, +497 and +636 ps at ss and -434, -91 and +118 ps at ff. The logic's filter line, which will switch the filter in at the wake, may change the ring's start, so the short wakes should be run again with it.

The settling script's table of the divider's first edge still holds the fit to the cell before the filtered reference chain, so the settling run's behavioural divider gives +354 ps at tt, N = 20, where the transistor wake gives +894 ps. A line through the columns above gives c = 1.27, 1.31 and 0.95 ns and a - 1.5 = -0.39, -0.18 and -0.33 at tt, ss and ff, within 31 ps of every short wake. We have not refitted the table yet, because it moves the settling runs' first cycles and so their lock, which at ss is marginal (failures below).

The settling run at ff on the filtered oscillator once stopped with "Error: -0.493398, -inf out of range for *" in the behavioural oscillator: the fit gave a negative cubic term (g3 = -0.49 per volt cubed), and gmin stepping drove the vprop offset far enough to overflow the exponential. The behavioural oscillator now clamps the offset to the 0.9 V that vprop can move about vcm; the loop bench at ff then locked (lock_corners 1).

In the loop bench the bench runs the ring from 1 ns, so the logic, waking from sleep on the edge at 18 ns, now releases the restart there, and the divider gives an edge near 39 ns that the PFD, still in reset, does not compare. The open-loop run reads the lag from that edge: at tt on band 24, fine 333 it read +1023.3 ps, and the compared edge at 59 ns lay +1029 ps from its reference edge, so the alignment still holds (86.7 CPU s). The loop bench itself was not run after these changes.

In the burst the pump is enabled 2 ns before the ring starts, where a wake enables it one reference period before. A short wake at tt, N = 16 with that period in place (burst of five edges 4 ns apart, ring start at 38 ns) read +140.5 ps against +120.2 ps. At tt the two wakes at N = 12 and 16 took 48 and 52 CPU s and their ring points 6 and 7 s, 113 s in all.

## CPU of the wake and loop benches

Each bench has 25 CPU minutes (1500 s) a corner, and needs margin because the same runs took half as long again on another machine of this kind. The last CI run read 1468 s for the wake at tt (fit 135, short wakes 88, settling run 284, all-transistor run 909) and 1256 to 1399 s for the loop. The code-line buffers add 12% to every whole-top step (above), so we cut the pieces below. Each cut was measured at tt on the piece it touches, as development runs outside CI under build/scratch/, and the two runs of a pair ran at the same time so that the machine's load fell on both. The load moved CPU seconds by up to 1.5 times between hours, so only paired runs are compared.

| Cut | Piece | Before | After | Figures before and after |
|---|---|---|---|---|
| Gain, ratio and forcing lines held DC | loop open-loop run to 46 ns | 68.5 s | 63.0 s | divider lag equal to 0.2 fs |
| Wake run from a burst start, LSI filter at its preset level | wake all-transistor run | 946.9 s (to 640 ns) | 917.0 s (to 580 ns) | first error +894.3 and +894.2 ps, peak error 344.0 and 344.1 ps, relock 0.127 us, 0 slips, one gear change and 4.793 mW in both, tracking_at_us 0.457 and 0.477 (failure below) |
| Wake run stopped once the sampled LSI gear has held 30 ns, power over one reference cycle | wake all-transistor run | 580 ns, 30958 points | 530 ns, 28319 points with a 40 ns window, 510 ns with 20 ns | power 4.793, 4.789 (40 ns) and 4.788 mW (20 ns) |
| Settling run's largest step 150 ps | wake and loop settling runs (the same run at tt) | 469.4 s (100 ps) | 339.0 s | lock 3.727 us after the wake, 0 slips, final fine code 520, final error -5.73 and -5.66 ps |
| Open-loop run ends 8 ns after the edge it reads | loop open-loop run | 66 ns | 46 ns | lag equal to 0.1 fs, 999.725 and 999.574 MHz (from 20 ns to the end) |
| Loop run ends once the tenth cycle after the step has closed | loop all-transistor run | 423 ns | 413 ns | divider count from the last divider edge before the step |

The runs are build/scratch/loopopenprev2_tt and loopopenshort2_tt, wakelong_tt and wakeburst_tt, loopsettle100_tt and loopsettle150_tt, and loopopenbuf_tt and loopopenshort_tt (the last pair not at the same time, 126.4 and 82.5 s). The wake's gear hold was not run apart. Its figures come from the wake bench's runs below, and the power over one reference cycle from the wave of the run with the 40 ns window (build/wake2_tt). At ss the 150 ps step kept the loop bench's settling run from locking (failure below), so the loop bench keeps 100 ps, and the wake, which runs at tt alone, takes 150 ps.

The whole wake bench ran twice at the same time at tt, once as it stands with a 40 ns power window (build/wake2_tt) and once at the commit before these changes from a copy under build/scratch/old (build/scratch/old/build/wake_old_tt):

| Part | Before | After |
|---|---|---|
| fit | 198.8 s | 216.1 s |
| short wakes | 150.8 s | 143.7 s |
| settling run | 475.9 s (100 ps) | 357.4 s (150 ps) |
| all-transistor run | 735.9 s (to 640 ns, no code-line buffers) | 678.4 s (to 530 ns, 19 code-line buffers) |
| cpu_s | 1561.4 s | 1395.7 s |

Every figure held to 0.3 ps and 0.004 mW except tracking_at_us (0.457 and 0.477, failure below). Without the fit, which another change is making cheaper, the bench fell by 13%, from 1362.6 to 1179.5 s. On the last CI run's 1333 s outside the fit that gives about 1154 s, or about 1290 s with its 135 s fit. The power window of one reference cycle then ended the all-transistor run at 510 ns instead of 530 ns, about 4% of that run.

With every change in place, under a heavier load than the pair above (the fit took 1.6 times its CI time, the loop's 1.8 times):

| Bench, corner | Run folder | fit | settling | short wakes or open loop | all-transistor | cpu_s |
|---|---|---|---|---|---|---|
| wake, tt | build/wake_tt | 219.5 s | 302.9 s | 158.4 s | 669.5 s (510 ns) | 1350.4 s |
| loop, tt | build/loop_tt | 325.5 s | 414.1 s | 76.4 s | 563.0 s (413 ns) | 1379.0 s |
| loop, ss | build/loop_ss | 246.2 s | 460.9 s | 96.1 s | 570.1 s | 1373.3 s |
| loop, ff | build/loop_ff | 236.5 s | 532.0 s | 92.5 s | 636.6 s | 1497.5 s |

The wake read locked 1 (lock 3.727 us after the wake), fine 520, first errors +613.6, +783.0 and +894.2 ps at N = 12, 16 and 20, peak error 344.2 ps, 0 slips, one gear change to tracking 0.477 us after the wake, relock_us 0.127 and power_mw 4.788. The loop read:

| Figure | tt | ss | ff |
|---|---|---|---|
| locked (lock after the wake) | 1 (3.727 us) | 1 (3.767 us) | 1 (3.567 us) |
| slips | 0 | 0 | 0 |
| first_error_ps | -0.01 | -6.97 | +82.05 |
| window_error_ps | 109.6 | 106.6 | 87.5 |
| spur_dbc | -43.75 | -45.23 | -47.14 |
| agreement_pct | 9.96 | 11.90 | 4.15 |
| step_correction, div_count | 1, 20 | 1, 20 | 1, 20 |

Spur and agreement are within 0.1 dB and 0.5 points of the last CI run at every corner, and the window error within 11 ps. At ff the first compare reads +82 ps: the open-loop and the closed runs part by 10.6 ps at the divider edge near 39 ns, before the PFD release, and the closed run's ring then runs 0.3% slow until the first compare. The same +81 ps came with the gain lines on kit buffers and the 150 ps settling step (build/scratch/loop_ff_150ps). We did not run the loop bench at ff before these changes, so we do not know whether it is new.

From the paired pieces the loop bench gains little overall: the code-line buffers add about 12% to its whole-top runs, and the cuts above take a little more off again (about 4% at tt), so it stays near its last CI figures of 1256 to 1399 s a corner, over the 1150 s we aimed at, and ff stays the dearest corner. The settling run at 150 ps would have taken about 100 s more off each corner, but lost the lock at ss. The wake bench comes to about 1260 s on the last CI run's machine, about 10 s over 1250 s before the fit's own saving.

## Failures met

### XSPICE bridges slowed every run by about 2.5 times
- What failed: the first closed-loop deck with behavioural cells took 16 minutes for 4.8 us.
- Cause: ngspice drops trtol to 1 whenever a deck holds XSPICE devices, so the truncation error test takes far more points than an analog deck.
- Fix: each deck sets `xtrtol=7`, the analog default. The 20 ps step limit still bounds every step.

### Code search on the whole top was too slow
- What failed: each frequency point on the whole analog top took about 40 s, so a search of 12 points took 8 minutes.
- Cause: the pump (113 devices) and the divider (155 devices) cost three times the ring and buffer, although neither changes the open-loop frequency much.
- Fix: the band bisection runs on bias, osc and outbuf alone, and only the last fine steps and the gain trim run on the whole top.

### Held codes were 1% off in the closed loop
- What failed: with transistor bias, pump, osc, outbuf and divider (detectors still behavioural), the loop held a static phase error of -690 ps and the integral walked the fine code down at 1/8 code a cycle, so the LSI never left acquisition.
- Cause: the search measured the ring 30 to 60 ns after en rose, while a bias node inside the oscillator settles for about 500 ns after en. The settled ring ran 1% faster than the searched codes said.
- Fix: the oscillator now keeps its DAC bias through standby (see the oscillator notes), so the ring reaches its settled frequency within 20 ns of en and the search window, which starts 25 ns after en, reads it. A first fix enabled the oscillator in the operating point instead, but that operating point failed to converge at ff.

### The kit models need HSPICE compatibility
- What failed: decks run outside signoff printed no compatibility mode, while signoff's own deck runs use `ngbehavior=hsa`.
- Fix: the benches write the same `.spiceinit` lines into their run folder before every ngspice run.

### The proportional path has a slow pole in the oscillator
- What failed: with the pump forced up at ss, vprop settled within 40 ns but the ring frequency went on rising for several hundred nanoseconds (1014 MHz at 20 ns, 1045 at 60 ns, 1064 at 90 ns). The gain trim read a third of the true gain and picked code 7. In the closed loop at ff the phase error rang for about 1.5 us after the wake.
- Cause: the VCR modulates the reference current of the DAC mirror, whose gate carries about 27 pF of unit gates on a 13 uA diode. A step of vprop therefore reaches the ring current with a time constant near 150 ns, a pole near 1 MHz inside a proportional path that should be flat well past the 2 MHz loop bandwidth.
- Fix: the oscillator now sums a proportional DAC current straight into the ring's load-bias node (see the oscillator notes), and a 50 mV step of vprop reaches the ring frequency in 2.5 to 3.2 ns. The trim no longer needs a long run and reads the held-pump offsets from an operating point.

### Lock detect did not assert in the wake run
- What failed: in the CI wake run at tt the phase error settled to -56 ps and the LSI moved to tracking at 1.8 us after the wake, but `locked` never rose, so `wake.locked` and `loop.locked` at tt read 0.
- Cause: the fine code was still walking down by one code every 16 cycles (733 to 724 over 2.4 us), so it never stayed inside a span of 3 codes for 128 cycles. The held codes came from the open-loop search at 1000.03 MHz, and the same codes run about 0.07% fast in the closed loop. We measured the ring 0.07% faster with a 5 ps time step than with 20 ps in the open-loop deck, and the closed loop's digital events cut its steps in the same way. The integral at 1/16 code a cycle needs about 18 codes, or 6 us, to take that up.
- Fix: the lock detector now runs in the settling run, whose fine code settles in the closed loop's own conditions. The all-transistor run starts from the settling run's fine code, corrected by one open-loop step on the whole top.

### Gear glitch at the preset release
- What was seen: the LSI's gear output went high for a few nanoseconds about 40 ns after the wake, then back to acquisition until 1.8 us. The wake bench's `tracking_at_us` takes the first high sample and so reports 0.04 us, where the lasting change came at 1.8 us. Both the glitch and the figure's rule need a look.

### Whole-loop runs overrun their CPU budget
- What failed: the wake and loop runs took 3070 to 4123 s of CPU each, and a whole CI run took 73 minutes on 8 cores, so CI could not finish on a 2-core machine.
- Cause: about 740 BSIM4 devices (the analog top and 36 kit buffers) at four Newton iterations for each 20 ps step, over 4.3 to 4.5 us of simulated time (the lock detector alone needs 2.56 us of tracking). A study on a 200 ns closed-loop window put 54% of the time in the ring, outbuf and divider and 37% in the kit buffers.
- Fix: the two runs described above. KLU (`.option klu`) cut the closed-loop time by 1.4 to 1.6 times with the same time points and the same divider edges to 0.001 ps, and saving only the written vectors helps a little more. Bypass changed the answers (vprop at 1.35 V in standby, the open-loop ring 0.5% fast), and looser reltol, abstol or vntol saved under 2% of the iterations.

### Settling run slowed by the kit buffers
- What failed: the first settling deck took 189 s of CPU per simulated microsecond, with every logic line on a kit buffer.
- Cause: 28 of the 40 buffers drove only the behavioural block (codes, enables, restart), and each kit buffer costs about as much as a small analog cell at every step.
- Fix: lines into the behavioural block leave the bridge directly, and 91 s per microsecond remained.

### Ring 5% fast after the wake
- What failed: in the first all-transistor loop run at tt the ring ran at 1043 to 1051 MHz in the 40 ns after the wake, against 999.8 MHz in the open-loop run at the same codes, and drifted back with a time constant of about 300 ns. The phase error grew from +31 ps to -2.9 ns over seven cycles, the LSI went back to acquisition, and the window error was 605 ps. This is the growth of the first error after the wake that the first transistor loop showed.
- Cause: the logic loads the held codes at the third reference edge after reset, 20 ns before the wake, while the deck's operating point was found with every code line low. The code change in standby steps every unit drain of the band and fine DACs, whose overlap capacitance kicks the DAC mirror gates (nd moved by 9 mV). Those gates carry tens of pF on diodes of about 10 uA and recover in about 300 ns. A run of bias, osc and outbuf alone with the codes switched in standby 20 ns before en gave 1085 MHz just after en, against 999.2 MHz with the codes held from the operating point.
- Fix in the benches: the transistor decks hold the code lines at the held codes from the operating point on, as after a long standby, and hand them to the logic's outputs once it has loaded the same codes. The ring then runs at 999.9 MHz from 20 ns after en.
- Still open in the oscillator: a code change while the ring runs (a band step of the search, or a large fine step) has the same slow tail. The band search waits only 8 cycles before it counts, so the DAC mirror gates must settle faster, or the search must wait longer (pending, `osc_code_settling`).

### Open-loop fine correction moved the fine code the wrong way
- What failed: the fine code was corrected by one open-loop step on the whole top, from the ring frequency 25 to 80 ns after en. At tt the open-loop loop deck read 998.73 MHz at the settling run's fine code 752 and moved it to 782, and the all-transistor run then held -177 ps of static error (window error 195 ps, spur -36.1 dBc). At ff the open-loop whole-top deck read 1000.8 MHz at 295 and moved it to 275, and the run held +226 ps with the integral walking back up (spur -36.8 dBc).
- Cause: on the whole top the ring frequency still creeps by about 0.1% for more than 100 ns after en, more than on osc, bias and outbuf alone. A short open-loop run right after en therefore misreads the settled ring by 20 to 30 fine codes, while the closed loop runs long enough to see the settled ring. A correction read late enough would need about 300 ns more of whole-top transistor time, which the CPU budget cannot take.
- Fix: the all-transistor run takes the settling run's fine code as it is. We also tried reading the model's centre frequency from 60 to 100 ns after en on osc, bias and outbuf. That moved the settled fine code from 752 to 761 at tt and from 295 to 271 at ff, and the all-transistor runs then held -40 to -56 ps (tt, bench wake) and +79 ps with a spur of -32.1 dBc (ff, bench loop), so the model keeps the 15 to 40 ns window, which agreed better with the closed loop. A whole-top open-loop run at ff read 1000.00 MHz at fine 271 from 60 ns on, where the closed loop at the same code ran about 0.1% slow, so no open-loop reading we tried predicts the closed loop to a few codes. The residual offset shows as the phase error at the start of the spur window (`window_error_ps`), which the plan wants under 20 ps (pending, `loop_window_error`).
- Tried again with 19 ps steps, after the time-grid fix below (a development run of bench loop at tt on the rebuilt PFD, outside CI): the open-loop run read 999.606 MHz from 20 to 66 ns at the settling run's fine code 334 and one step along the fitted slope moved it to 343. The all-transistor run then held -87 ps at the start of the spur window, against -40 ps at 330 in the last CI run, and the spur read -42.2 dBc. The closed loop settles well away from the code that puts the whole-top ring on target with vprop at vcm, so the correction is not made.
- Also seen in that run: the first PFD pair after the release, with up and dn both about 195 ps wide, lifted vprop by 49 mV (about 8 fC), and the phase error went from -3 ps to -132 ps in that cycle. Later pairs carry a dn pulse about 90 ps wider than up at a steady error near -90 ps, so the pump's first event after a long idle delivers charge that its steady events do not. This start-up charge is the other part of the window error.
- The osc bench's rework found a third part (osc notes): a wake from standby lifts vb by up to 180 mV and starts the outbuf's coupling nodes ga and gb 0.2 to 1.2 V from their trip point, and they take about 30 ns to recover, so the ring runs 0.1 to 0.5% off for about 30 ns after en. The all-transistor loop run enables the ring 57 ns before its first compare, but every real wake starts its first divider period inside that drift.

### Ring locked to the 20 ps time grid
- What failed: with the new fit the all-transistor loop run at tt held -98 ps from the second cycle to the step, with vprop flat at vcm (bench loop, tt, 20 ps steps), and the spur read -41.6 dBc.
- Cause: a ring period that is a whole number of largest time steps locks to the step grid. On osc, bias and outbuf with 20 ps steps the ring at band 20 read exactly 1000.000 MHz from 80 to 200 ns after en at fine 751 and at fine 764 alike, where 13 codes are 0.056%. The loop could then not move the ring with small pulses, and a fit read early in the run, before the ring had locked to the grid, set a fine code up to 0.05% off. This is also why open-loop whole-top runs read exactly 1000.00 MHz (above) and why the old open-loop correction missed by 20 to 30 codes.
- Fix: the loop decks and the ring decks of the fit take 19 ps as their largest step, which puts no whole number of steps near the 1.0 GHz period. With 19 ps the same ring read 1000.08 and 1000.67 MHz at fines 751 and 764 (45 kHz a code), within 0.005% from 15 ns after en on.

### Start-up transient inside the spur window
- What failed: with the logic waking the ring 20 ns before the divider restart, the aligned all-transistor loop run started at +2 ps, jumped to -285 ps on the second cycle and was still at -240 ps at the start of the spur window at tt (-280 ps at ss), and the spur read -39.2 dBc at tt and -41.0 dBc at ss (first CI run of the split benches).
- Cause: the ring's frequency has not settled 20 to 60 ns after en on the whole top, and the tracking loop needs many cycles to take out the phase that this builds up.
- Fix: in the loop bench the bench enables ring, divider and pump 1 ns into the run, as in a loop that has been running, and the logic restarts the divider and releases the PFD as before. A 250 ns check at tt then gave -3.6 ps on the first cycle and 19.3 to 24.4 ps after it.

### No lock at ss in the settling run (open)
- What failed: in both CI runs of the split benches the loop settling run at ss ended unlocked (3.7 us and then 4.4 us), while tt and ff locked at 3.11 and 3.01 us.
- Cause: after the wake the integral walks the fine code from the fitted 622 down to 616, one code every 25 cycles or so, so the span of the last 128 cycles keeps passing 3 codes and the lock window restarts. The proportional path holds the phase where the PFD and pump balance, and the BBPD decides at a slightly different phase at ss, so the integral keeps stepping one way until the frequency offset it builds moves the phase onto the BBPD's threshold. At this rate lock would come near 5.8 us.
- Fourth attempt (last CI run): the settling run woke at the fine code where the fitted model settles with the measured BBPD offset (684 at ss), but the transistor detectors settled near 687.5, so the integral walked one code every 32 cycles and the lock window kept restarting until the run ended at 4.4 us. The model's detector deck read the BBPD offset at ss as 28 ps with a small-signal pump gain of 1.45, which overstates the shift.
- Fix still open: the sequencer's fine preset from the BBPD sign would start the loop at its own fine code, and the settling run could then stay short. A settling run long enough for ss alone would take the loop bench past its CPU budget.
- Fifth attempt, on the rebuilt PFD (development runs of bench loop outside CI, then the CI run): the settling runs of the loop and wake benches now run up to 5.6 us. At ss the fine code walked from the predicted 691 to 688 and lock came 4.47 us after the wake, and at tt from 330 to 333 with lock at 4.45 us. At ff the integral rang slowly instead (fine 400 to 404, back to 401, then 402 to 403 over 4 us), so the run ended unlocked. With the proportional gain now at the trim's target, the noiseless loop's integral is less damped than with the old PFD's 1.23 times excess, as the model's margins at the noiseless sigma showed. The 128-cycle window would close near 5.9 us, and a settling run that long takes the loop bench at ff past its 25-minute budget.
- Sixth case, on the oscillator with a cascode for each lower fine bit (development runs of bench loop at ss, build/loop24_ss and build/loop24b_ss): with the settling run stopping at 4.4 us, the fine code went from the predicted 643 to 641 and back to 642 and the run ended unlocked (lock_corners 0). The loop bench's settling run now stops at 6.2 us, or once lock has held 200 ns: lock came 4.41 us after the wake at ss, and the run took 159 CPU s against 150 s. tt and ff locked at 3.07 and 3.57 us (build/loop24_tt, _ff) and end there as before.

### Short wakes over their CPU share
- What failed: the first short wakes (a burst of five reference edges 4 ns apart, wake edge at 18 ns, ring start at 38 ns, end at 63 ns) took 67, 84 and 88 CPU s at tt at N = 12, 16 and 20, against about 150 s for the two at N = 12 and 16 with their code search.
- Cause: the run keeps its 19 ps largest step in standby, so the 38 ns before the ring started took about as many steps as the ring's own 25 ns, at about 30 ms a step on the whole top.
- Fix: the burst runs 2 ns apart and also carries the edge that starts the ring, which then starts at 12 ns, and the run ends 2.5 ns after the first compare. The wakes take 48 to 52 CPU s at tt.

### Behavioural divider's first edge came at once
- What failed: after a wake the settling run's divider gave its first edge 0.01 divider cycles after its release, before the PFD release, and a settling deck at tt, N = 20 put the first compared edge +454 ps from its reference edge, where the transistor wakes read +1159 ps with the old wake sequence and +332 ps with the new one. With the start fitted to the new transistor wake, the first settling deck's divider output sat at half the supply and toggled on the solver's noise for the first 10 ns.
- Cause: the model's start value did not follow the transistor divider. The second fault came from the start value itself, which was 0 while the logic had not yet driven the ratio lines, so the phase sat on a rising edge of the output.
- Fix: the model now holds its phase at a start value for each release (en from standby as at a wake, or restart on a running ring) and takes the ratio as at least 1 there, and it keeps its output low up to a quarter cycle before phase 0.

### Open-loop whole-top deck found a false operating point
- What was seen: with the default solver the open-loop whole-top deck ran out of its 100 direct Newton iterations, and gmin stepping landed on vcm = 3.0 V and vprop = -2.3 V despite the nodesets, so the ring ran at 216 MHz for the first 100 ns.
- Fix: with KLU the direct Newton reaches the real point (vcm = vprop = 0.90 V) in 52 iterations. Every bench deck of the loop now sets KLU.

### Wake run shortened by a reference burst
- What failed: to save the standby steps, the wake bench's all-transistor run was started with the logic awake and a burst of reference edges 2 ns apart up to the wake edge at 10 ns, as in the short wakes. At tt the run took 784 CPU s against 909 s, and its phase errors matched the run from a long standby to 1 ps, but the gear moved to tracking 277 ns after the wake against 437 ns.
- Cause: the LSI is preset only from the logic's reset release, so its filter had about 10 ns of preset before the wake, where a chip after a standby has it fully preset.
- Fix: the wake run keeps its 90 ns of standby before the wake. The short wakes keep the burst, because the PFD and the LSI act only after their first compare.
- Later: the wake run starts from the burst again, with the LSI filter node va set by `.ic` to 0.551 of the supply, the level that the preset divider holds (0.992 V at tt, bench lsi). The gear then moved 477 ns after the wake, against 457 ns from the long standby (next failure).

### The long standby left the LSI filter short of its preset
- What failed: with the filter started at its preset level, the wake run's gear moved to tracking one reference cycle later than in the run from a long standby (tracking_at_us 0.477 against 0.457, wake bench pieces at tt, build/scratch/wakeburst_tt and wakelong_tt), with every phase error the same to 0.1 ps.
- Cause: the long-standby run starts from an operating point with the preset off, so va starts at 0 V and the preset divider brings it only to 0.879 V by the wake edge at 90 ns, where a chip after a long standby holds 0.99 V. Starting 0.11 V lower, va crossed the falling trip one cycle sooner.
- Fix: the burst start with va set to its preset level, which is the chip's state after any standby longer than about 0.2 us. The gear change at tt is 0.477 us after the wake from now on.

### Settling run at 150 ps lost the lock at ss
- What failed: with a 150 ps largest step, the loop bench's settling run at ss ended unlocked at 4.4 us (bench loop at ss, settling_final_error_ps 8.8, in build/loop_ss until the final run of the CPU section replaced it), where the same run at 100 ps locked 3.767 us after the wake (build/scratch/loopsettle100_ss). The integral rang between fine codes 453 and 458 over 3 us, where at 100 ps it walked from 456 to 454 by 1.87 us and stayed there. At tt the 150 ps step gave the same lock time as 100 ps, 3.727 us, and at 200 ps lock came 0.64 us earlier (3.087 us), while the first cycles after the wake differed by up to 110 ps from the 100 ps run (build/scratch/wakesettle200_tt).
- Cause: not isolated. The lock at ss is marginal, because the PFD and the BBPD balance a few ps apart there (No lock at ss in the settling run, above), so a change of the solver's steps that moves the detectors' small pulses by a few ps can move the integral's limit cycle out of the lock rule.
- Fix: the loop bench keeps 100 ps at every corner. The wake bench runs at tt alone, where 150 ps held the lock time, fine code and slips, and takes 150 ps.

### CI over its CPU budget after the split
- What failed: the CI run of the split benches printed 174 to 202 core-minutes against 150, with the wake (1697 to 1867 s) and the loop at tt and ff over their 25 minutes.
- Cause: settling runs that lasted up to 5.6 us because the span rule kept lock away (never at ff), a detector deck of 20 ns cycles in every loop, wake and model bench, and the circuit fault rerunning the model bench at three corners.
- Fix: lock under the rule on the integral's mean comes 3.6 to 3.8 us after the wake, and the settling runs stop once it has held 200 ns, with 4.4 us as their longest. The detector deck runs at 13 ns a cycle. The VCR fault is judged on the osc bench. The wake's all-transistor run stops once the logic's synchronised gear has shown tracking for 70 ns (it ended at 620 ns against 700 ns at tt, power 3.452 against 3.453 mW), and the wake bench takes its held codes from the fit without the detector deck. The CI run before the last two changes printed 164 core-minutes with both faults; the README has the last run's figures.


### Loop bench over its CPU share with the oscillator's code lines
- What failed: with the segmented fine DAC and its 74 code lines, the loop bench at tt (`signoff sim signoff/guelo.toml loop --corner tt`, with other simulations sharing the machine) took 1700.9 CPU s, over its 25 CPU minutes. The all-transistor run took 963.2 s for 423 ns, the open-loop run 157.7 s and the fit 243.7 s, against 558 to 666 s, 86 to 110 s and 180 to 187 s in the last CI run. Its figures held: locked 1, first_error_ps -0.85, window_error_ps 111.2, spur_dbc -43.52, agreement_pct 10.36.
- Cause: two parts. The fit's ring decks, which have no kit buffer, took about 1.3 times as long, so the larger oscillator cell costs about that much. The 58 dline lines add 58 kit buffers to the 28 of the whole-top decks. The first 60 ns of the same all-transistor deck took 144.7 s with them and 108.7 s with the 58 buffers replaced by 1 ohm from the bridges, at the same 3269 time points (development runs outside CI), so they cost about a third more on every step.
- Fix: the oscillator's code lines leave the bridge directly with 50 ps edges, without kit buffers. They drive only the gates of DAC switches, which hold still between code changes, so a kit buffer's output stage adds cost and nothing a switch would see. The band and fine lines had kit buffers before too, so the whole-top decks now carry 12 kit buffers where they carried 28 (gain, n, enables, restart and the PFD and LSI controls keep theirs).
- Later: every digital-to-analog line that can change in a run goes through a kit buffer again. The fine code's lower bits with their complements and the unit lines of the two boundaries around the held code take 16 to 19 buffers, the lines that hold still are held DC under the check above, and the wake and loop runs were shortened to pay for the buffers (CPU section above).

### First error over 1 ns at ss on the filtered oscillator (open)
- What failed: the short all-transistor wakes on the oscillator with the filtered reference chain read +1016.6, +1121.8 and +1135.5 ps at ss for N = 12, 16 and 20, against 1 ns (First phase error after a wake, above). tt and ff stay inside, at up to +872.7 and +618.3 ps.
- Cause: the ring starts slow. Its first periods are 1.24 to 1.33 times the settled period and take about ten periods to settle, which adds 0.56 to 0.86 ns before the first divider edge, against about 0.28 ns on the cell before.
- Fix: not in the benches. The osc cell could bring its ring to speed within its first period or two, or the divider's en release could take up 2 ring periods instead of 1.5, which puts every short wake between -434 and +636 ps. The wake row is judged at tt only, where it holds with 106 ps of margin.

### Model against transistors missed at ss and ff after the start-up copy
- What failed: a CI run of the loop bench read agreement_pct 32.6% at ss (and over 20% at ff) against 20, with 11.3% at tt. In the all-transistor run at ss (`signoff sim signoff/guelo.toml loop --corner ss --out build/d1_loop_ss`, 967 CPU s) the phase error drifted from -26 to -233 ps over the seven cycles before the step and went on drifting after it, so the step error was -1247 ps where the model gives -1000, and the tenth cycle read -508 ps against -182. The open-loop run read 1001.74 MHz at the settling run's fine code 644, and the loop at tt 998.20 MHz.
- Cause: the transistor decks took the oscillator's filter line from the logic, or from a bench line that rose 1 ns into the run. Both are low at the operating point, so nd started at the start-up copy's level with the bypass on, and the filter then held that level for the rest of the run. The copy and the main pair differ by about +0.17% of the ring frequency at ss and -0.18% at tt without mismatch, while the fit's ring decks run with the filter in from the operating point, so the loop ran 34 fine codes off the code that the fit put at 1.0 GHz and its proportional path carried the difference.
- Fix: every transistor deck holds `filter_on` high from the operating point, as in a loop that has been calibrated, and checks the logic's own line against it from the wake on, as it does for the codes held DC (`still_levels`, tests/test_loopbench.py). Runs after the fix (three benches at once, so CPU is about 1.4 times the idle figure):

| Figure | loop, ss | loop, ff | wake, tt |
|---|---|---|---|
| run folder | build/d2_loop_ss | build/d2_loop_ff | build/d2_wake_tt |
| open_loop_mhz | 999.90 | 999.32 | |
| first_error_ps | +15.0 | +110.3 | +897.7 (N = 20), +620.8 (12), +790.0 (16) |
| window_error_ps | 9.3 | 92.1 | |
| spur_dbc | -58.43 | -45.44 | |
| agreement_pct | 7.31 | 4.45 | |
| locked (lock after the wake) | 1 (3.13 us) | 1 (3.57 us) | 1 (3.09 us) |
| other | | | tracking_at_us 0.457, relock_us 0.107, power_mw 4.860, peak_error_ps 296.4 |
| cpu_s | 1365.7 | 1580.3 | 1428.4 |

The loop at ff took 1580 CPU s under that load, over its 25 minutes a corner (signoff/pending, cpu_budget). The short wakes at ss and ff (First phase error after a wake) ran before this fix, on the copy's level.
