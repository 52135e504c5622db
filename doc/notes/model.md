# Loop model notes

The loop model has two parts, both fitted to block benches that the model bench (`python3 -m guelo.model`) runs at its own corner. The plant (model/plant.py) steps the analog loop one reference period at a time in the time domain. It drives the logic's cocotb bench, the cold start and the relock from standby, and gives the gear and slip figures. The linearised sampled loop (model/zdomain.py) gives the bandwidth and phase margin rows.

## Plant

Each period runs from one ref rising edge to the next as a chain of events: the ref edge, fdiv edges, the end of each PFD reset and the falling ref edge. Between events the pump current is constant, so every state is integrated exactly.

- The PFD sets up on the ref edge and dn on the fdiv edge. Once both are high they clear after the reset delay, so the lagging pulse lasts the reset delay and the leading one the offset plus the reset delay.
- The pump puts Ip = unit x (gain + 4) into vprop for up and takes it out for dn. The switched pump multiplies it by the measured acquisition ratio when the gear is 0. force_up and force_dn hold the base pump on whatever the PFD or the gear does.
- At the end of each PFD pair the charge that the detector sweep found beyond Ip x offset is added to vprop as a step of charge over C. It is interpolated in the measured table and held at its ends.
- vprop against vcm follows C dv/dt = i - v/R, and the VCR output x follows tau dx/dt = v - x. For a constant current both are sums of exp(-t/RC) and exp(-t/tau), so v and x are exact at any time.
- The ring runs at f = (B(band) + fine_step (D(fine) - 512)) (1 + drift) exp(g1 x + g2 x^2 + g3 x^3). B is piecewise linear through the bands that the search measured at fine 512. D(fine) is the code of an ideal DAC with the same output. Every segment boundary of the fine DAC (fine 64k, k = 1 to 15) at or below the code adds its measured step less one LSB, counted from fine 512, so B keeps its meaning. Without measured steps D(fine) = fine. The runs that start at the codes for a target (fine_for and band_for) take the code whose frequency lies nearest it, one candidate from each segment, so across a gap they land on the nearer side as the chip's codes would. Its phase is the integral of f, taken by 10-point Gauss-Legendre quadrature in pieces of at most four time constants, and fdiv edges are found by Newton steps on that integral.
- The divider gives an fdiv edge every N ring edges. After a release of restart or en, the first edge follows ring edge N + 1. The transistor divider now counts 1.5 periods fewer after an en release from standby (divider notes), which the plant does not follow. Only a run that leaves the first error after a wake to the plant sees it (the first case of the logic bench's wake_drift), because the relock runs set the first error themselves. At the BBPD fdiv is high for 4 ring periods, and late is fdiv low at the ref edge plus the measured BBPD offset.
- The LSI filter d(duty)/dt = (pulse - duty)/tau runs on NOR(up, dn). The trigger leaves acquisition below the tracking trip and returns above the acquisition trip, and the latch passes its state to the gear only at the falling ref edge. The preset holds the filter at the preset level and the gear at 0.

A period costs about 0.4 ms of Python. model/integral.py models the logic's accumulator (Ki of 1/32 and 1/16 of a fine code, five fractional bits, the decision of the previous edge, the gear through two flops) for the plant runs that need no RTL.

## Linearised loop

A PFD pair of offset e puts a charge Ip_ss e on vprop, where Ip_ss is the small-signal pump charge per unit offset near balance. The output timing then moves by -g e s(t), with g = G Ip_ss R and s the step response of 1/((1 + s RC)(1 + s tau)). Sampled at the ref edges this is

    P(z) = g [1/(z - 1) - b/(b - a) pa/(z - pa) + a/(b - a) pb/(z - pb)],  a = 1/RC, b = 1/tau, pa = e^-aT, pb = e^-bT

The BBPD is its describing-function gain sqrt(2/pi)/sigma. Its decision reaches the accumulator at the next ref edge, and the fine code acts from that edge, which gives

    I(z) = Ki sqrt(2/pi)/sigma (fine_step / f_out) T / (z - 1)^2

The rows read L = P + I. The bandwidth is the first -3 dB point of L/(1 + L) and the margin is 180 deg plus the phase of L at |L| = 1, with the phase unwrapped from low frequency. A pure proportional loop (RC and tau near zero) gives the closed forms cos wT = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)) for the bandwidth and 2 sin(wT/2) = g for the crossover, and the tests hold the model to them.

## Measured parameters

| Parameter | Deck | Reading |
|---|---|---|
| band table, fine step, band step | bias, osc, outbuf at fixed codes (the code search), each run a quick start (Oscillator fit below) | frequency of outp - outn from 4 to 12 ns |
| fine DAC boundary steps | bias and osc on the calibration's band with en low, so the ring is held and vb is a plain diode | operating points at fine 0, 1023 and both sides of each boundary, current of the vb diode (M50), in units of the mean LSB (I(1023) - I(0)) / 1023 |
| g1, g2, g3 | same as the band table, vprop held at vcm -0.3, -0.1, +0.1, +0.3 V | cubic fit of ln f |
| prop_tau | same, 50 mV step of vprop 12 ns into the run | 63% point, run again for 600 ns when the time constant exceeds a quarter of the 40 ns after the step |
| R, C on vprop | AC admittance into vprop at 10 MHz | real and imaginary parts |
| gain code | operating points of bias, pump and osc with the pump held up and down at code 0 | G Ip R nearest 0.175 |
| Ip in both gears | operating points of bias and pump at the gain code, up and dn held, vprop held at vcm | mean of up and dn |
| BBPD offset, Ip_ss, reset delay, excess charge | bias, PFD, BBPD, LSI and pump, ref and fdiv through kit buffers, vprop loaded by the fitted R and C, fdiv at -25 to +35 ps in 5 ps steps and at +-60 and +-150 ps | charge per cycle into vprop, late 8 ns after each ref edge, pulse widths |
| LSI tau, trips, preset level | bias and LSI, preset released, 1% duty for 700 ns, then 12% | exponential fits of va sampled before each ref edge, va at the trigger's crossings |
| Ip_ss near balance (loopgain bench only) | the gain sweep: bias, PFD, LSI and pump as in the detector sweep without the BBPD, a leading cycle at -45 ps, then fdiv at -25, -5, +15 and +35 ps, 10 ps largest step | slope of the charge per cycle |

The trip levels and the preset level are given as duties through va = v0 + K duty, with v0 and K from the two fitted final values.

The fine step is the search's mean slope from fine 512 to one end of the range, and the boundary steps are read against the mean LSB of the whole range. With the steps in the plant, the end that the search measured sits off its measured frequency by the steps' excess between it and fine 512, 0.72 LSB at fine 0 and 0.60 LSB at fine 1023 at tt, and the slope within a segment is taken as the fine step although it runs from 1.003 of the mean LSB in the lowest segment to 0.999 in the highest (tt, band 22).

The plant moves the ring to a new code's frequency at once. The osc bench's row osc_boundary_settle reads the transistor ring within 0.28 LSB of its settled frequency 10 to 30 ns after a step across a unit boundary at tt, ss and ff (development runs, osc notes, Settling of a code change), so the plant carries no settling of the fine DAC.

The deck reads the current of the device M50, which an extracted cell renames; the osc bench reads the same steps from v(xosc.vb), which a labelled net keeps, and the model's deck will need the same once the oscillator is drawn.

The boundary steps alone (`guelo.finesteps` through a scratch command bench on bias and osc, tt, band 22, build/fs_tt) read 0.909 at fine 64, rising evenly to 0.915 at fine 960, in 8.7 to 9.1 CPU s for the 32 operating points (three runs).

## Oscillator fit

Every ring run of the fit (code search, centre, curve and step) starts from the operating point with en high and a 0.6 fC kick between the ring outputs, as the osc bench's jobs do. The frequency is read from the rising crossings of outp - outn from 4 to 12 ns, and a ring too slow to give three edges there (band 0 at tt and ss) runs again for long enough. The step of vprop comes 12 ns into its run and the run lasts 40 ns beyond it. All runs of one fit go through one ngspice process in pipe mode (`loopbench.RingSession`), which alters the code lines and vprop between transients, so the deck is loaded once instead of once a run (about 2 s each). The band search interpolates inside the closest pair of bands measured below and above the target, which took 7 runs at ss where the secant from the end band took 9.

The fit used to read clk_out from 15 to 40 ns after a wake from standby. That reading sat low, because the ring was still settling from the wake and the outbuf's coupling nodes, which start up to 0.2 V from their running level, moved clk_out's edges by about 1 ps a period while they recovered. The quick start reads the ring itself, where the outbuf's recovery shows only through its load.

Old and new fit at tt and ss, each from its own bench run (old: bench model at tt, build/base_model_tt, and a scratch command bench of the fit alone at ss, build/base_probe_ss; new: bench loopgain, build/final_lg_tt and build/final_lg_ss), schematic cells:

| Figure | tt old | tt new | ss old | ss new |
|---|---|---|---|---|
| band, fine code at 1.0 GHz | 22, 518 | 22, 507 | 22, 458 | 22, 447 |
| f0 at the new code (MHz) | 999.449 | 999.938 (+0.049%) | 999.472 | 999.998 (+0.053%) |
| fine_step (kHz) | 50.824 | 51.128 (+0.60%) | 51.562 | 51.441 (-0.23%) |
| band_step (MHz) | 27.274 | 27.523 (+0.91%) | 25.734 | 25.675 (-0.23%) |
| g1 (per volt) | 0.8207 | 0.8208 (+0.02%) | 0.6077 | 0.6094 (+0.28%) |
| tau (ns) | 4.472 | 4.454 (-0.40%) | 5.960 | 5.796 (-2.75%) |
| R (kohm), C (fF) | 25.024, 129.87 | 25.024, 129.87 | 28.599, 144.28 | 28.599, 144.28 |

The old f0 is its own f0 less its fine step times the 11 codes between the two fits' codes. The new f0 lies 0.05% above the old, which is 11 codes, beyond the 0.02% we aimed at. We took the settled ring as the judge: at the new codes a quick start read from 100 to 150 ns gave 999.759 MHz (tt) and 1000.147 MHz (ss), and a wake from standby read over the same window 999.698 and 1000.292 MHz (scratch runs, build/exp_ref_tt and build/exp_ref_ss). The two starts still differ by 0.006% and 0.015% there, because the DAC gates behind the 1 kHz filter keep the level of their own operating point. Against those, the new fit reads +0.018 to +0.024% (tt) and -0.015 to -0.029% (ss), and the old one -0.025 to -0.031% (tt) and -0.067 to -0.082% (ss). A step of vprop 60 ns into a quick start gave tau = 4.475 ns (tt) and 5.840 ns (ss) (build/exp_tau_tt and build/exp_tau_ss), so the new tau lies within 1% of the settled ring and the old within 2%.

At tt the fit alone took 182.9 CPU s the old way and 93.7 s with the quick starts (two scratch runs at the same time, build/ab_old_tt and build/ab_new_tt). The session took it from 78.6 to 66.4 s in another such pair (build/ab_batch_tt and build/ab_session_tt), with the same figures to the last digit. At tt the ring runs of one fit are now 14 transients in one process, 13 of 657 or 775 time points and the step's 2769, against 12 processes of 2121 points and the step's 3444.

The model, loop and wake benches take the fit from `blocks.oscillator`, so their fitted codes move with it. Bench model at tt before (build/base_model_tt) and after (build/final_model_tt), schematic cells:

| Figure | before | after |
|---|---|---|
| band, fine, gain code | 22, 518, 3 | 22, 507, 3 |
| bw_track_mhz | 1.6216 to 2.3941 | 1.6167 to 2.3966 |
| pm_track_deg (lowest) | 59.18 | 59.06 |
| bw_acq_mhz (highest) | 4.9505 | 4.9522 |
| pm_acq_deg (lowest) | 65.48 | 65.41 |
| jitter_ps (estimate) | 9.823 | 10.061 |
| ring_pn_1mhz_dbc, ring_pn_100khz_dbc (estimates) | -88.82, -64.10 | -88.58, -63.85 |
| isf_linearity | 0.955 | 0.844 |
| cold_lock_us, relock_us | 37.4, 1.18 | 37.4, 1.16 |
| cpu_noise_s | 105.4 | 104.7 |
| cpu_ngspice_s, cpu_s | 338.1, 565.6 | 226.1, 433.5 |

The noise decks ran at fine 507 instead of 518 and scheduled their kicks on the new f0, which moved the ISF's linearity from 0.955 to 0.844 and the jitter estimate by 2.4%. Every other block figure is the same. The loop and wake benches were not run with the new fit.

### Band table around every ratio's target

The plant interpolates its band curve in a straight line between the bands the fit measured, and the quick fit's search measures only band 0, band 63 and a few bands near 1.0 GHz. A relock scan of the RTL against the tt plant of the oscillator with the start-up copy (build/m1_model_tt, the twelve 1% relocks of the model bench with the band table scaled from 0.985 to 1.02, a scratch script under build/relockscan) read up to 3.38 us against the specification's 2 us at N = 20 with the table scaled by 1.02. The held code there was band 22, fine 273, and a 1% drift took the drift search's trials below fine 128, which it takes on band 21 with 512 codes added. The straight line from band 0 put band 21 592 codes below band 22, where the ring has 534, so no trial on band 21 reached the target, the search ended on band 22 at fine 130, and the integral walked the last 50 codes at a quarter code a cycle. The model bench now measures, after the fit, the band that the table puts nearest each ratio's target (600, 800 and 1000 MHz) and both its neighbours at fine 512 (`blocks.band_table_near`, up to nine quick starts in one session). With that table (build/m2_model_tt) the same scan read 1.14 to 1.38 us for scales from 0.98 to 1.02, and 2.46 us at 1.025 (N = 16, -1%), and the model bench read relock_us 1.16 us at tt and ss and 1.14 us at ff (build/m2_model_tt, _ss, _ff).

The 2.46 us case is the plant's constant fine step in Hz. The fit measures the fine step on the 1.0 GHz band, and the plant uses it on every band, while the ring's own fine step follows the local band step, since the band and fine units hang on one gate: on the measured table band 8 lies 584 codes below band 9 where the ring has about 530, so a held code near a band edge at N = 12 or 16 can still meet a gap of about 50 codes in the drift search. A plant whose fine step follows the local band step would remove it, and the logic's drift search would then meet only the ring's own 5 to 27 codes beyond 512. That change to the plant is not made.

## Short bench (loopgain)

The linearised loop's bandwidth and margin at the two ends of the trim's landing range depend on the PFD and pump's small-signal gain, the acquisition ratio, R, C, prop_tau, the fine step and the reference. G, the pump unit and R cancel there, because each edge sets G Ip R to its value, and they enter only the row at the trim's own code, with the code itself. The band table, the fine DAC's boundary steps, the BBPD offset, the reset delay, the excess charge and the LSI do not enter at all. Bench loopgain (`python3 -m guelo.loopgain`, cells bias, pfd, pump, lsi, osc and outbuf) therefore runs the oscillator fit, the trim's held-pump points, the pump's held currents and a gain sweep, and prints the model bench's rows at sigma = 3 ps for N = 12, 16 and 20, both trim edges and the trim's code. Its rows loopgain_bw_track, loopgain_pm_track, loopgain_bw_acq and loopgain_pm_acq carry the specification's limits.

The gain sweep is the detector sweep cut to the small-signal charge: four offsets across the inner span (-25 to +35 ps, 20 ps apart) at a 10 ps largest step, without the BBPD, after a leading cycle at -45 ps. Each cycle carries about 4% of the previous pulse's charge into the next window, so with every cycle 20 ps after the one before, the carry only moves the balance and stays out of the slope. Without the leading cycle the slope read 2% lower at tt. Small-signal gain over the held current, from the detector sweep's 13 inner points at three steps and from the gain sweep (scratch runs build/exp_det*, build/exp_gain* and the loopgain runs below):

| Deck | tt | ss | ff |
|---|---|---|---|
| detector sweep, 20 ps (the model bench's) | 1.084 | 1.001 | 0.916 |
| detector sweep, 10 ps | 1.011 | 1.037 | 0.938 |
| detector sweep, 5 ps | 1.016 | 1.038 | 0.979 |
| gain sweep, 10 ps (loopgain) | 0.998 | 1.002 | 0.994 |
| gain sweep, 5 ps | | | 0.974 |

The gain sweep lies within 1.8% (tt), 3.5% (ss) and 1.6% (ff) of the detector sweep at a 5 ps step. Against the model bench's 20 ps deck it lies 8% low at tt and 8.5% high at ff, which is the scatter of that deck's points (Detector deck's 20 ps step below), so the short bench's bw_acq at tt reads 4.52 MHz where the model bench reads 4.95 MHz. The scatter of the gain sweep's points is 0.3 to 0.5 ps x Ip.

Bench loopgain with `signoff sim signoff/guelo.toml loopgain --corner C --out build/final_lg_C`, model fed with the schematic cells:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, fine, gain code | 22, 507, 3 | 22, 447, 4 | 21, 604, 3 | |
| pfd_gain, acquisition ratio | 0.998, 2.001 | 1.002, 2.001 | 0.994, 2.001 | |
| bw_track_mhz | 1.780 to 2.266 | 1.808 to 2.307 | 1.740 to 2.210 | 1.5 to 2.5 |
| pm_track_deg (lowest) | 56.06 | 55.65 | 57.75 | 50 |
| bw_acq_mhz (highest) | 4.525 | 4.668 | 4.419 | 5 |
| pm_acq_deg (lowest) | 63.80 | 62.76 | 65.33 | 45 |
| cpu_osc_s, cpu_gain_sweep_s, cpu_trim_pump_s | 79.1, 37.0, 3.9 | 81.2, 35.1, 4.5 | 76.6, 35.6, 5.5 | |
| cpu_s | 123.3 | 124.9 | 121.0 | |

The three ran while the model bench ran beside them at tt and three to four other simulations shared the machine. Earlier runs of the same code with the fit in separate processes printed 108.2 (ss) to 131.2 s (ff), and the fit alone took 66.4 s at tt in a quieter hour, so the bench costs 100 to 125 CPU s a corner against the 90 we aimed at. The fit is two thirds of it.

## Results

Bench model with `signoff sim signoff/guelo.toml model --corner C --out build/h_model_C`, model fed with the schematic cells. Each range covers N = 12, 16 and 20, the trim at 0.9 and 1.1 times the target and at the code picked, and sigma from the plant's own noiseless tracking run and 3 ps.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, fine, gain code | 20, 754, 5 | 22, 624, 3 | 17, 331, 5 | |
| G (per volt), prop_tau (ns) | 0.645, 3.13 | 0.649, 3.86 | 0.684, 2.51 | |
| R (kohm), C (fF) | 25.11, 139.1 | 28.71, 157.6 | 21.39, 121.8 | |
| Ip tracking, acquisition (uA) | 11.26, 22.53 | 8.94, 17.89 | 11.69, 23.40 | |
| Ip_ss near balance (uA), ratio to Ip | 14.53, 1.29 | 13.06, 1.46 | 14.38, 1.23 | |
| PFD reset (ps), BBPD offset (ps) | 195.7, +2.4 | 231.4, +30.8 | 162.8, -3.4 | |
| LSI tau (us), trips (%), preset (%) | 0.351, 2.35 and 6.44, 5.0 | 0.402, 2.28 and 5.84, 4.4 | 0.280, 2.72 and 7.64, 5.9 | |
| G Ip R at the code picked, G Ip_ss R | 0.182, 0.235 | 0.167, 0.243 | 0.171, 0.210 | |
| bw_track_mhz | 2.10 to 3.45 | 2.37 to 3.63 | 2.01 to 2.59 | 1.5 to 2.5 |
| pm_track_deg | 44.1 to 76.0 | 41.9 to 75.9 | 63.1 to 75.7 | 50 or more |
| bw_acq_mhz | 4.54 to 6.69 | 5.41 to 7.74 | 4.25 to 5.65 | 5 or less |
| pm_acq_deg | 52.9 to 73.0 | 49.8 to 71.7 | 67.7 to 73.3 | 45 or more |
| gear_slips | 0 | 0 | 0 | 0 |
| cold_lock_us (RTL on the plant, worst N) | 37.4 | 43.1 | 40.0 | 50 or less |
| relock_us (RTL on the plant, worst case) | 1.14 | 1.18 | 1.18 | 2 or less |
| cpu_s | 317.6 | 316.6 | 372.4 | |

The relock figure at tt is from `build/h_logic2_model_tt`, a later run of the bench at tt (cpu_s 322.2, cold_lock_us 37.4). At ss and ff it is the bench's relock rows run alone on the fitted parameters that build/h_model_ss and build/h_model_ff wrote, which tests/cases keeps. The rows missed are bw_track, bw_acq and pm_track (tt and ss, own sigma only). At sigma = 3 ps every margin is above 68 deg. For a 1 ns reference step at N = 20 the plant gives -1000 ps on the first cycle and -160 ps (tt) and -180 ps (ss) on the tenth; the last CI run of the loop bench read -979 and -195 ps (tt) and -1045 and -250 ps (ss) on transistors, which is not a run of the comparison itself.

The noiseless tracking runs give sigma of 0.6 to 1.5 ps. The lowest margins come from these runs, where the BBPD gain puts the integral zero near the crossover.

## Jitter estimate

ngspice has no periodic noise analysis, so the jitter is an estimate from simulated sensitivities and device noise, made by the model bench at its own corner (model/noise.py, decks in guelo/blocks.py).

- The ring's impulse sensitivity comes from one transient of bias, osc and outbuf at the calibration's band and fine (trap, 10 ps largest step). Twenty kicks of 2 fC (10 ps pulses into outp, about 4% of the node's charge swing) start 20 ns after en, 3.05 periods apart, so each lands 1/20 of a period later in the cycle. Six of them are repeated at 1 fC exactly 3 periods later, on the same phase. One least-squares fit of the clk_out edges, with a cubic drift and one step per kick, gives each kick's shift. The edge within 1.2 periods after a kick is left out, because a kick moves it only in part.
- The ring's device noise comes from .noise (without KLU) at 20 phase points of the cycle, with the six ring nodes held at their values at that point and vtap tied to vcm. The output is the sum of the six holding currents, each weighted by its node's ISF (the kicked node's ISF shifted by the node's measured delay). Every device's own output noise is written at every point.
- Each device's share is taken with its sign over the cycle. A device on a ring node takes that node's ISF sign, a device on a stage-1 tail (esp, esn) that of its stage output, and every other device (bias cell, DAC, mirrors) the sign of the output for a current into the load bias vload, which an .ac at 10 kHz gives at each point. The DC term of each device's signed output carries its noise at each offset, flicker included, as Hajimiri and Lee do. The other harmonics carry its noise at 1 GHz, by Parseval. Devices add in power.
- The same ngspice behaviour leaves every other xhigh poly body of bias and osc silent (the band gate's filter resistor, the vcm divider). The ring deck gives each a twin: an ideal resistor of the body's value at the corner's temperature, shorted by a 0 V source, whose noise current a CCCS drives across the poly resistor's ends, so no DC moves (tests/test_noise_twins.py). The high poly bodies are linear resistors in the kit's model and carry their own noise.
- vprop: .noise of bias, pump (off) and osc with vprop floating, read at vtap against vcm and referred to vprop by the measured divider. The kit's xhigh_po body is a voltage-dependent resistor, which ngspice turns into a behavioural source without noise, so 4kTR of the fitted R is added by hand. The pump with up and dn held on is read as a current into vprop held at vcm, and enters white in proportion to the duty (reset delay times f_ref) and flicker to its square. Both go through g1 and the prop_tau pole.
- Assumed, not simulated: a 50 MHz reference floor of -150 dBc/Hz, and the BBPD residual of a sign decision on Gaussian error (1 - 2/pi decisions squared, white to f_ref/2).
- Each source goes through its own transfer of the tracking loop at N = 20 and the trim's code: 1 - H for the ring and vprop sources, H for the reference, the integral path over 1 + L for the BBPD residual. The jitter is integrated from 10 kHz to 25 MHz at 1.0 GHz. Every .noise density is one-sided in V per root Hz and is squared before use, and L(f) is S_phi/2.

The sigma for the bandwidth and margin rows is the phase-error rms of the plant's own tracking run (500 cycles to settle, 1000 recorded) with the ring, vprop and reference spectra injected per reference cycle as a seeded time series (seed 7). A tracking run that gives too few phase errors prints a note, and that case is judged at the fixed 3 ps alone. The 3 ps case is kept.

### Checks of the method

Two runs outside CI check the two paths that carry the ring's noise, both at tt on band 24, fine 331 with the cells of the bench run below.

- White noise on the kicked node (`blocks.white_noise_check`; `make noise-check` runs it at tt through `guelo.noisecheck`): a trnoise current of 2 uA rms every 10 ps (8e-23 A^2/Hz one-sided) into outp, 220 ns at a 10 ps largest step, against the same deck without it. The added period jitter of clk_out is 0.243 ps rms, and the detrended phase diffusion over 2 to 10 periods reads 0.25 to 0.27 ps per root period. The bench's ISF (rms 1.06e13 rad/C) predicts 0.338 ps, so the ISF reads 1.39 times high (2.9 dB in power), within the factor of 1.5 that we require. An ISF from 4 fC kicks (rms 1.01e13 rad/C) gave a ratio of 0.76. The kicks read each step within 3 periods, while part of a shift decays over the next few periods, so the ISF errs high. The noise also ran the ring 0.054% fast, which the period difference removes. The two runs took 373 CPU seconds.
- `make noise-check` on the same cells, with trnoise's own unseeded sample, read 0.284 ps measured against 0.338 ps predicted, a ratio of 1.19, with the ISF's linearity at 0.932 (build/noisecheck/run, 440 CPU s with the code search and the ISF run).
- Load bias (scratch deck build/h_noise2_work/exp/inject.sp): 1 uA DC into xosc.vload moves the ring from 1001.47 to 996.83 MHz, -4.64 MHz. The mean over the 20 held points of the .ac output for that current predicts -5.04 MHz, 8% high.

Many devices of the osc and bias cells are one instance with mult and m (xschem writes both, up to 480), so tests/test_noise_mult.py checks that .noise scales such a device as it scales devices in parallel. With the kit's tt models it compares the drain current noise of an nfet_01v8 W=1 L=4 (Vgs 0.7 V, 0.64 uA a unit) and a pfet_01v8 W=1 L=2 (Vsg 1.2 V, 1.05 uA a unit), both at 0.9 V across the channel, as one instance with mult=5 m=5, as five instances in parallel and as one instance, at 1 kHz, 100 kHz, 10 MHz and 1 GHz. The multiplied device read 1.000 of the five in parallel and 5.000 of the single one in power at every point, within 1e-10, and 1 kHz lay 50.6 (nfet) and 61.4 (pfet) times above 1 GHz, so the flicker term scales with m as the thermal term does. The test asks for 5% and a factor of 10, and takes 9.5 CPU s, nearly all of it the kit's load. In a scratch deck of the same devices, mult=5 with m=1 read the same as one device, because the kit's subcircuit uses mult only for the mismatch area. Only m multiplies the device.

### Results

Bench model with `signoff sim signoff/guelo.toml model --corner CORNER --out build/h_noise2_CORNER` (schematic cells):

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps (estimate, limit 12) | 95.9 | 89.7 | 96.2 |
| shares of the jitter power: ring, vprop, pump, reference, BBPD (%) | 99.86, 0.12, 0.01, 0.00, 0.02 | 99.78, 0.19, 0.01, 0.00, 0.02 | 99.89, 0.08, 0.00, 0.00, 0.02 |
| ring phase noise at 1 MHz, free-running (dBc/Hz) | -68.17 | -68.73 | -68.47 |
| largest shares of the ring's frequency noise at 1 MHz | xbias.xmn1 39%, xmp1 18%, xmp2 18% | xbias.xmn1 36%, xmp1 16%, xmp2 16% | xbias.xmn1 39%, xmp1 18%, xmp2 18% |
| ISF rms, mean of the kicked node | 0.577, 0.217 | 0.631, 0.265 | 0.572, 0.194 |
| isf_linearity (1 fC against 2 fC) | 0.932 | 0.993 | 0.833 (miss) |
| q_max of the kicked node (fC), fit residual of the edges (ps) | 54.2, 0.013 | 52.0, 0.028 | 55.5, 0.053 |
| sigma_noise_ps (N = 20, trim's code) | 83.2 | 69.3 | 83.0 |
| sigma with noise, N = 12 to 20 and both trim ends (ps) | 77.1 to 92.9 | 64.7 to 82.5 | 80.4 to 93.6 |
| bw_track_mhz at that sigma, at 3 ps | 1.370 to 1.717, 1.708 to 2.168 | 1.403 to 1.762, 1.738 to 2.210 | 1.283 to 1.605, 1.651 to 2.096 |
| pm_track_deg at that sigma, at 3 ps | 83.6 to 84.8, 59.6 to 73.0 | 83.1 to 84.4, 59.8 to 72.9 | 84.0 to 85.1, 56.6 to 71.6 |
| bw_acq_mhz at that sigma, at 3 ps | 3.05 to 3.95, 3.38 to 4.38 | 3.14 to 4.10, 3.48 to 4.52 | 2.82 to 3.64, 3.19 to 4.11 |
| pm_acq_deg at that sigma, at 3 ps | 78.3 to 80.4, 66.5 to 73.1 | 77.4 to 79.7, 66.2 to 72.3 | 79.2 to 81.2, 64.9 to 73.0 |
| cpu_noise_s, cpu_s | 61.7, 509.0 | 55.5, 504.2 | 67.1, 447.9 |

These development runs had the detector deck at a 10 ps step, which was then set back to 20 ps (see Detector deck's 20 ps step below). The CI run of commit 83de391 printed jitter_ps = 94.0 ps (tt), 93.9 ps (ss) and 102.5 ps (ff), the ring's phase noise at 1 MHz at -68.2, -68.7 and -68.5 dBc/Hz, isf_linearity 0.932, 0.993 and 0.833, a sigma with noise of 73 to 96 ps, and cpu_noise_s of 48.7 to 57.3 s.

The white part of the ring alone (the harmonics of every device) gave -98.6 dBc/Hz at 1 MHz in a run of the same tt decks with the 4 fC ISF (build/h_noise2_work/run1), near Hajimiri and Lee's floor for a ring of this power. The rest is flicker noise of the bias cell's beta multiplier, which reaches the ring through ibias_osc, the osc mirrors and vload. In that run the .ac output for a current into vload had the same sign at all 20 points, so the signed DC term of these devices came within 0.1 dB of the bound that drops the sign. doc/phase_noise.png (`guelo.plots.phase_noise`) shows the tt spectra.

### ISF extraction drowned in drift and settling
- What failed: with 1 fC kicks 2.05 periods apart and 0.9 period left out after each, the repeated kicks at 2 fC read 0.22 of twice the single shift, and the ISF read rms 0.75 and mean 0.32 (build/h_noise_tt). A run with 4 fC kicks repeated at 2 fC (build/h_noise2_work/bench_tt_4fc) then read 0.875.
- Cause: a 1 fC kick moves clk_out by 0.1 to 4 ps, and the edge after a kick moves only in part. The linearity kicks fell up to 21 periods after their first kick, scheduled on the calibration's period. A 4 fC kick at the ISF's peak moves the edge by 18 ps, beyond the small-signal range.
- Fix: 2 fC kicks, 3.05 periods apart from 20 ns after en, 1.2 periods left out after each, and each linearity kick exactly 3 periods after its full kick. The fit residual fell from 0.11 to 0.013 ps and linearity reads 0.93 (tt) and 0.99 (ss).
- Still open at ff: linearity reads 0.833 and the fit residual 0.053 ps. Between 10 and 20 ns after en the ff period still wanders between 998.27 and 998.63 ps without a trend, so the kicks with shifts under 0.3 ps read noise, and the pairs with large shifts read 0.81 and 1.30. A later start would cost CPU that the 67.1 s of cpu_noise_s at ff does not leave under the 75 s budget.

### The bias cell's flicker noise set the jitter
- What failed: jitter_ps reads 95.9 ps at tt, 89.7 ps at ss and 96.2 ps at ff against 12 ps, and the ring's phase noise -68 dBc/Hz at 1 MHz against the ring budget's -90 dBc/Hz.
- Cause: the beta multiplier's flicker noise modulates the ring current (xmn1, xmp1 and xmp2 alone hold 68 to 75% of the ring's frequency noise at 1 MHz at the three corners). The two checks above agree with the estimate within a factor of 1.4, and the device noise is the kit's model. The large sigma with noise (65 to 94 ps) then makes the BBPD gain small, so the loop's low-frequency suppression is left to the proportional path.
- Fix: the oscillator's reference chain is filtered near 1 kHz at the band DAC gate, which also feeds the fine units and the VCR tails, and the devices behind the filter carry degeneration or area (osc notes, Flicker of the reference chain). Development runs of the model bench on that cell (`signoff sim signoff/guelo.toml model --corner CORNER --out build/pre3/model_CORNER`) read jitter_ps = 9.96 ps (tt), 10.33 ps (ss) and 9.66 ps (ff), the ring's phase noise at 1 MHz at -88.7, -88.7 and -90.0 dBc/Hz and at 100 kHz at -64.1, -64.9 and -65.0 dBc/Hz, with a sigma with noise near 10 ps. The jitter row is met at ss; the ring row at 1 MHz is not (signoff/pending).
- Development run outside CI, not a design change: an ideal 500 kohm and 5 pF low-pass (corner 64 kHz) between the osc's input diode XM1 and the gate of its first mirror XM2, in a copy of the tt netlist, took the ring's phase noise at 1 MHz from -68.2 to -78.0 dBc/Hz and the jitter estimate from 94.0 to 45.9 ps (sigma with noise 34 ps), with the same ISF. The largest shares then moved to the osc's own mirror diodes (xosc.xm3 30%, xm4 10%, xm11 10%), so those mirrors need filtering or larger devices as well.

## Drift ramps

After lock, a die that heats or cools, or a supply that moves, drifts the ring against its codes. The fine code follows the drift, and a fine code that would leave 64 to 959 steps the band that way and moves back by 512 codes on the same edge (logic notes, band handover). The model bench checks this at its own corner with the RTL in Icarus against the fitted plant (`guelo.logicbench.run_ramps`). Every ramp is a lane of its own, which cold-starts to lock, moves the plant's drift by the same amount every reference cycle and then holds it.

| Ramp | N | Lock point | Drift |
|---|---|---|---|
| temperature, fine up | 20 | target 15/16 of a band step above the searched band at fine 256 (fine 715 to 720) | ring slower by 260 fine codes (1.1%) at 1/40 code a cycle, 208 us, then held 16 us |
| temperature, fine down | 20 | target 1/16 of a band step above it (fine 287) | ring faster by 260 fine codes, same rate |
| supply, fine up and down | 20 and 12 | half a band step (fine 501 to 524) | ring 0.5% slower or faster in 20 us, then held 20 us |

From these lock points the 260 codes carry the fine code 16 to 21 codes past the upper handover point and 37 codes past the lower one at the three corners, whose band steps at N = 20 are 490 to 495 codes. The temperature rate of 1/40 code a cycle (54 ppm/us at N = 20) is 80% of the slew of the tracking integral (1/32 code a cycle), because a faster drift cannot be followed in tracking. At tt, N = 20, ramps at 1/32 and 1/28 code a cycle lost lock 5.2 us in and 0.029 code a cycle lost it after 8.1 us, while 1/40 held it. At fixed codes the ring runs 0.16 to 0.18% faster per degree (band 63 and band 0 at ss, 1.71 V, -40 C against ss at 125 C, osc design notes, results with the real bias), so this rate is about 30 C per ms and the ramp spans 6 to 7 C. Over -40 to 125 C the ring moves by 30 to 34%, which is 12 to 14 handovers. We run one each way, because each costs about 10400 cycles.

| Figure | Meaning |
|---|---|
| ramp_lock_losses | most drops of lock in one ramp, over the ramp and the hold, after lock had been asserted |
| ramp_fine_limit | 1 when any ramp set fine_limit |
| ramp_handovers | fewest band steps taken in the loop state by a temperature ramp |
| cpu_ramp_s | CPU of the ramp simulation |

`ramp_rows` of the model bench, called directly with the typical figures and the ss and ff parameters kept in tests/cases (not a run of the whole bench):

| Result | tt | ss | ff |
|---|---|---|---|
| ramp_lock_losses | 1 | 1 | 1 |
| ramp_fine_limit | 0 | 0 | 0 |
| ramp_handovers | 1 | 1 | 1 |
| temperature, fine up: bands, largest phase error | 21 to 22, 80 ps | 22 to 23, 121 ps | 17 to 18, 67 ps |
| temperature, fine down: bands, largest phase error | 21 to 20, 20 ps | 22 to 21, 49 ps | 17 to 16, 35 ps |
| supply: lock lost after, unlocked for | 4.9 to 5.2 us, 19.1 to 26.2 us | 5.1 to 5.4 us, 18.7 to 28.6 us | 4.8 to 5.2 us, 19.0 to 28.0 us |
| cpu_ramp_s | 36.1 | 36.3 | 33.7 |

Every temperature ramp took exactly one band step its own way and kept lock, without fine_limit. Every supply ramp lost lock once and was locked again by the end of its hold. The CPU figures were taken while other simulations shared the machine.

## Failures met

### The small-signal pump charge is larger than the held pump
- What failed: bw_track reads up to 3.5 MHz and bw_acq up to 7.7 MHz against 2.5 and 5 MHz.
- Cause: near balance the net charge of a PFD pair grows 1.29 (tt), 1.46 (ss) and 1.23 (ff) times as fast with the offset as Ip does, because the pulse-width difference of the PFD grows faster than the offset there (its own notes give +8.7 ps for +5 ps at tt). The trim measures G Ip R with the pump held, so it cannot see this, and the loop runs at 1.29 to 1.46 times the gain the trim aims for.
- Fix: not made. The PFD's width gain near balance must come to 1, or the trim target must take the ratio into account.

### Relock with drifted codes
- What failed: with the ring 1% off the held codes, the phase error stays above 200 ps for 46 to 99 us.
- Cause: the proportional path alone holds a static error of d T / g_acq (about 0.55 ns for 1%), and the integral at 1/16 of a code per cycle needs about 2400 cycles to take out the 0.64% that keeps it above 200 ps. Without drift the same runs relock in 0.12 to 0.14 us.
- Fix: made in the logic, and the relock rows now run the RTL in Icarus against the plant instead of the accumulator alone. Each case wakes from the codes held after the RTL's own cold start, at N = 12, 16 and 20 with a first error of +1 ns and -1 ns and a drift of +1%, -1% and 0. A run of 32 BBPD decisions of one sign in the fast-integral window after the wake starts the drift search 34 to 39 cycles after the wake, and it ends 36 cycles later. With 1% drift the phase error is under 200 ps for good after 0.76 to 1.18 us at the three corners, the longest at N = 12, and without drift after 0.12 to 0.14 us. Twelve more wakes with no drift and the held fine code 3 codes off check at each corner that a good wake never starts the search. The logic notes give the design and the cases.

### BBPD offset at ss
- What was seen: the BBPD decides 30.8 ps after the pump balances at ss, against 2.4 ps at tt. The pump alone balances 15.4 ps early there.
- Effect: the noiseless loop sits 30 ps off the pump balance at ss, which is the spur budget.

### Detector sweep too narrow at ss
- What failed: with fdiv swept over +-20 ps the BBPD said early at every point at ss.
- Cause: the decision lies at +15.5 ps of measured offset at ss, and the kit buffers shift the measured offsets by up to 9 ps from the source offsets.
- Fix: the inner sweep runs from -25 to +35 ps.

### Steps too small with 50 ps source edges
- What failed: the LSI deck stopped with "Timestep too small" at 130 ns and the detector deck at 70 ns, each at a PWL breakpoint shared by two sources.
- Fix: 5 ps source edges ahead of the kit buffers, which shape the edges as the logic's drivers do.

### Decks too slow for the budget
- The detector deck with the oscillator itself loading vprop took over 5 CPU minutes for 370 ns and was stopped. The fitted R and C in its place took 70 s.
- The LSI deck took 109 s with a 20 ps largest step and 41 s with 50 ps, with tau 0.347 and 0.351 us.
- The bench now takes 318 CPU s at tt, 317 at ss and 372 at ff, of which 265 to 323 s is ngspice.

### Detector deck's 20 ps step (open)
- What was seen: on the rebuilt PFD at tt (gain code 5, vprop on 25.1 kohm and 139 fF) the detector deck read the BBPD offset as -1.7 ps and the slope near balance as 1.02 times the held current with its 20 ps largest step. A 5 ps step gave +7.1 ps and 0.98, and a 10 ps step with 12 ns cycles for the inner points (20 ns after an outer point) gave +6.3 ps and 0.99 at about the same CPU as the 20 ps deck. The net charge of the inner points scatters by about 3 ps x Ip at 20 ps and by under 0.4 ps x Ip at 10 ps.
- Why it stays: the settling runs of the loop and wake benches take 100 ps steps, and their fine code settled 3 codes from the code that the 20 ps deck predicts (330 to 333 at tt, 691 to 688 at ss) and 5 codes from the 10 ps deck's (329 to 334 at tt). The more exact deck would start them further from their own lock point and past their run length, so it waits until the settling run's start no longer hangs on the prediction (pending, `detector_deck_step`).

### Gain sweep with vprop held or short cycles
- What failed: a gain sweep with vprop held at vcm by a source read the small-signal gain 9% above the same sweep into the fitted R and C at tt (1.069 against 0.981), and one with 8 ns and 6 ns cycles into R and C read 2.5% and 6% below the 13 ns cycles.
- Cause: part of each pulse's charge sits on the pump's side of vprop and leaves over the next 10 ns as vprop decays through R, and the pump's switch nodes carry the state of the previous pulse for longer than 6 ns.
- Fix: the gain sweep keeps the detector sweep's load and 13 ns cycles, and saves its CPU on the number of points and the BBPD.

### Gear change back to acquisition
- What failed: a 5 ns reference step left the LSI in tracking, so gear_slips saw only one change.
- Cause: the pulses sum to about 5 ns / g over some 25 cycles, which is under the trip once the filter's decay over those cycles is counted.
- Fix: the slip run uses an 8 ns step, which goes back to acquisition and then to tracking at every N.

### Lock lost on a fast supply ramp
- What failed: a supply ramp of 0.5% in 20 us dropped lock 4.8 to 5.4 us into the ramp at all three corners, at N = 20 and 12, so ramp_lock_losses reads 1.
- Cause: the ring then drifts by 0.116 fine code a cycle at N = 20 and 0.070 at N = 12, while the tracking integral slews at most 1/32 code a cycle. The BBPD keeps one sign, and its run of 255 decisions ends lock with the gear still in tracking (at tt, N = 20, 254 and 260 cycles into the ramp). The drift search follows while the ring still drifts, the phase error peaks at 249 to 494 ps over the ramp and the hold, and lock returns 18.7 to 28.6 us after it was lost. Because 1/40 code a cycle held lock at tt and 0.029 did not, the loop keeps lock only through supply drifts slower than about 0.5% in 90 us at N = 20 and 0.5% in 56 us at N = 12.
- Fix: not made. The logic would have to follow a drift faster than its tracking slew before it ends lock, for example with the fast window's quarter code a cycle while a run of one sign lasts, or the supply drift that the loop must hold lock through has to be set slower.

## Circuit faults

Both circuit faults sit in the pump, which stays a schematic cell, so each is caught by a short bench that simulates it.

| Fault | Slip | Bench and row | Caught |
|---|---|---|---|
| pump_switched_ratio | the switched pump's units drawn at twice the base pump's unit width (W=8 and W=2), as if each had to carry the doubled acquisition current itself | loopgain, loopgain_bw_acq | bw_acq_mhz 5.41 to 7.35 MHz at tt, every one of the 9 cases over 5 |
| pump_gain2_units | the base pump's gain2 segment (MUb2, MDb2) placed with the 2 units of its gain1 neighbour instead of 4 | pump, pump_gain_code | ip_error_pct 25.2% (tt), 23.5% (ss), 22.6% (ff) against 10 |

With pump_switched_ratio the acquisition gear carries 25.67 uA at tt against 8.76 uA in tracking (2.93 times, against 2.001 on the cell), because the wider units run at a lower overdrive. The short bench ran on a patched copy at tt (build/fa_lg_tt, cpu_s 115.8), and the model bench on the same copy at tt read bw_acq_mhz 5.92 to 8.40 MHz, all 18 cases over 5, so the locked row bw_acq fails as well (build/fa_model_tt, cpu_s 405.2). Every other locked row of the model bench still passed at tt, relock_us falling from 1.16 to 0.80 us and the lowest pm_acq_deg rising from 65.41 to 67.09 deg. pump_gain2_units ran through the pump bench on its patched copy at tt, ss and ff (build/fb_pump_C). Each patch applies to the committed cells/pump.sch, which cells/gen/pump.py writes, and CI rebuilds the netlists with `make cells`.

tests/faults/osc_vcr_mirror.patch moves the VCR drain onto the DAC reference diode and the fixed 10 uA onto the VCR load diode. CI aims it at the osc bench, because rerunning the model bench at three corners cost about 26 CPU minutes. Once the oscillator is drawn, its benches simulate the extracted layout, which this patch to the schematic no longer reaches.

With the first reference chain vprop then reached the ring through the band DAC mirror gate, and the osc bench read prop_tau_ns = 30 ns at tt against 8 (row osc_prop_tau). A model bench at tt on that patched copy, run outside CI, read prop_tau_ns = 126.9, G = 0.820 per volt and gain code 3, pm_track_deg 13.3 to 23.0 deg and pm_acq_deg 5.9 to 14.1 deg.

Once the band gate was filtered, the osc bench on a patched copy of this cell read prop_tau_ns = 0.54 ns at tt, inside its row, and g_per_volt = 0.0083 per volt against 0.81 on the cell, so the fault now aims at row osc_gain, which holds G inside the span that the pump's gain trim covers (0.4 to 1.2 per volt).

### Model bench ended on a faulted loop that never locked
- What failed: in the first CI run with fault osc_vcr_mirror, the faulted model bench at ss exited with 1 because its relock runs need a cold start that locks first, and the faulted loop (pm_acq near 5 deg) never locked. The row pm_acq then read as an error at ss, not a failure, so the fault counted as not caught although pm_acq read 4.9 deg at tt and ff.
- Fix: a run that ran but whose loop never locked or changed gear raises LoopMiss, and the bench prints a note in place of that run's figures, so its rows fail while the margin rows still print. A simulation that cannot run still ends the bench. The next CI run caught both faults.
