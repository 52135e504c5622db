* osc bench: band sweep, held-pump points of the 600 MHz band, step of vprop and code steps
.csparam vddc = {vdd}
.csparam mismatch_on = {MC_MM_SWITCH}

* SUPPLIES
vsup vdd 0 {vdd}
vdv vprop vcm dc 0 ac 1

* BIAS, on its own supply so that power_mw is the oscillator alone
vbias vddbias 0 {vdd}
xbias vddbias 0 ibias_osc ibias_pump ibias_lsi vcm bias
rpump vddbias ibias_pump 100k
rlsi vddbias ibias_lsi 100k

* ENABLE, 100 ps edge through 1 kohm
ven enr 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren enr en 1k

* START KICK, set by the band sweep
ikick outn outp pwl(0 0 1 0)

* CODES
* Every code line of the DAC as the logic drives it: band and lower fine bits with their complements,
* and for each unit of the upper fine segment one of on, sel and off.
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0
vbandn0 bandn0 0 {vdd}
vbandn1 bandn1 0 {vdd}
vbandn2 bandn2 0 {vdd}
vbandn3 bandn3 0 {vdd}
vbandn4 bandn4 0 {vdd}
vbandn5 bandn5 0 {vdd}
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfinen0 finen0 0 {vdd}
vfinen1 finen1 0 {vdd}
vfinen2 finen2 0 {vdd}
vfinen3 finen3 0 {vdd}
vfinen4 finen4 0 {vdd}
vfinen5 finen5 0 {vdd}
vfon0 fon0 0 0
vfon1 fon1 0 0
vfon2 fon2 0 0
vfon3 fon3 0 0
vfon4 fon4 0 0
vfon5 fon5 0 0
vfon6 fon6 0 0
vfon7 fon7 0 0
vfon8 fon8 0 0
vfon9 fon9 0 0
vfon10 fon10 0 0
vfon11 fon11 0 0
vfon12 fon12 0 0
vfon13 fon13 0 0
vfon14 fon14 0 0
vfoff1 foff1 0 {vdd}
vfoff2 foff2 0 {vdd}
vfoff3 foff3 0 {vdd}
vfoff4 foff4 0 {vdd}
vfoff5 foff5 0 {vdd}
vfoff6 foff6 0 {vdd}
vfoff7 foff7 0 {vdd}
vfoff8 foff8 0 {vdd}
vfoff9 foff9 0 {vdd}
vfoff10 foff10 0 {vdd}
vfoff11 foff11 0 {vdd}
vfoff12 foff12 0 {vdd}
vfoff13 foff13 0 {vdd}
vfoff14 foff14 0 {vdd}
vfoff15 foff15 0 {vdd}
vfsel0 fsel0 0 {vdd}
vfsel1 fsel1 0 0
vfsel2 fsel2 0 0
vfsel3 fsel3 0 0
vfsel4 fsel4 0 0
vfsel5 fsel5 0 0
vfsel6 fsel6 0 0
vfsel7 fsel7 0 0
vfsel8 fsel8 0 0
vfsel9 fsel9 0 0
vfsel10 fsel10 0 0
vfsel11 fsel11 0 0
vfsel12 fsel12 0 0
vfsel13 fsel13 0 0
vfsel14 fsel14 0 0
vfsel15 fsel15 0 0

* DUT AND LOAD
xosc vprop vcm ibias_osc band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ en en outp outn vdd 0 osc

* outbuf on its own supply so that power_mw is the oscillator alone
vbuf vddbuf 0 {vdd}
xbuf outp outn en clk vddbuf 0 outbuf
cclk clk 0 50f

* The operating point at ff with vprop = vcm + 0.34 V once converged to a false solution (s2 at 80 V,
* pd at -0.9 V) and the ring ran at 2.6 GHz. The nodeset keeps Newton near the real one.
.nodeset v(xosc.s1)=0.4 v(xosc.s2)=0.4 v(xosc.pd)=0.8
* Gmin stepping at tt, 1.71 V, -40 C drove the source of an idle proportional unit so far that
* the kit's xhigh body model overflowed, which voids the run; the degenerated sources start near their level.
.nodeset v(xosc.t86)=0.15 v(xosc.t87)=0.15 v(xosc.t88)=0.1 v(xosc.t90)=0.1 v(xosc.t92)=0.1
.nodeset v(xosc.t94)=0.1 v(xosc.t96)=0.1 v(xosc.t98)=0.1

* Every operating point goes straight to gmin stepping (noopiter). The plain Newton attempt gave up
* after 100 iterations on every job at tt, ss, ff and ff 1.71 V 125 C and on most at ss 1.71 V -40 C,
* and skipping it left the operating points of 178 codes the same, within 0.2 mV at ss 1.71 V -40 C.
.option method=trap noopiter
.control
set num_threads=1

* MEASURE BAND SWEEP
* JOB LIST
* After band 0 the sweep runs up at fine 0 and 1023 from the highest band whose fine 1023 end is below
* 600 MHz, and stops two bands above the last band that starts at or below 1.0 GHz, so the bands below
* and above are not judged. The first band to reach 600 MHz is guessed from band 0, whose fine range
* spans two band steps, and the guess moves down one band at a time at fine 1023 until it falls below
* 600 MHz. The band-step, band-63 and held-pump jobs are added when the sweep stops.
* A mismatch sample has no band 0 jobs, since no sample row reads band 0. It starts at band 32, fine
* 1023, and its first step down takes 40 MHz a band, more than any band step, so that it lands at or
* above the first band to reach 600 MHz.
let job_slots = 160
let jband = vector(job_slots) * 0
let jfine = vector(job_slots) * 0
let jdv = vector(job_slots) * 0
let jf = vector(job_slots) * 0
let jp = vector(job_slots) * 0
let jstop = vector(job_slots) * 0 + 5.5e-9
let jfine[1] = 1023
let njob = 2
if mismatch_on = 1
  let jband[0] = 32
  let jfine[0] = 1023
  let jfine[1] = 0
  let njob = 1
end
let next_down = 0
let f0 = vector(64) * 0
let f1 = vector(64) * 0
let sweep_start = 0
let sweep_started = 0
let sweep_end = -1
let first_held = -1
let step_low = 0
let step_high = 0
let last_fine0_band = 0
let b1g = 0
let b600 = 0
let job_stop = 0
let job_runs = 0

* QUICK START
* A job starts from an operating point with en high, where vb already sits at its running value and the
* outbuf coupling nodes (ga, gb) within about 0.15 V of vtrip, and a 0.6 fC kick between the ring outputs
* sets it going. A wake from standby lifts vb by up to 180 mV and leaves ga and gb 0.2 to 1.2 V from
* vtrip, and the frequency then drifts by up to 0.5% over the 30 ns they take to recover.
alter @ven[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @ikick[pwl] = [ 0 0 10p 20u 30p 20u 40p 0 ]

let j = 0
while j < njob

* SET CODES
  let b = jband[j]
  let fc = jfine[j]
  let code_band = b
  let code_fine = fc
  let k = 0
  while k < 6
    let bit = floor(code_band / 2^k) - 2 * floor(code_band / 2^(k + 1))
    let level = bit * vddc
    let other = (1 - bit) * vddc
    alter vband{$&k} dc = $&level
    alter vbandn{$&k} dc = $&other
    let bit = floor(code_fine / 2^k) - 2 * floor(code_fine / 2^(k + 1))
    let level = bit * vddc
    let other = (1 - bit) * vddc
    alter vfine{$&k} dc = $&level
    alter vfinen{$&k} dc = $&other
    let k = k + 1
  end
  let unit = floor(code_fine / 64)
  let k = 0
  while k < 16
    let level = (k eq unit) * vddc
    alter vfsel{$&k} dc = $&level
    if k < 15
      let level = (k lt unit) * vddc
      alter vfon{$&k} dc = $&level
    end
    if k > 0
      let level = (k gt unit) * vddc
      alter vfoff{$&k} dc = $&level
    end
    let k = k + 1
  end
  let dvj = jdv[j]
  alter vdv dc = $&dvj

* RUN AND MEASURE
* Every measure starts from zero because a failed meas keeps its old value. The frequency is read over
* whole periods from the first rising crossing after 1.5 ns to the end of the run. A 5.5 ns job without
* two rising crossings there (only possible below 500 MHz) runs again to 13 ns, and a job without them
* at 13 ns keeps zero in jf and jp, and zero marks a failed job from here on. Crossings are counted from
* time 0 and only up to the last one, because meas with from= returned a crossing 3 to 19 ps early when
* it fell in the first step after from=, and a measure that finds nothing voids the run.
  let job_stop = jstop[j]
  let job_runs = 0
  while job_runs < 2
    tran 20p $&job_stop 0 20p
    let d = v(outp) - v(outn)
    let t1 = 0
    let t2 = 0
    let tl = 0
    let pavg = 0
    meas tran tl when d=0 rise=LAST
    let rise_count = 0
    let crossing_time = 1
    while (tl >= 1.5e-9) & (t1 = 0) & (crossing_time > 0)
      let rise_count = rise_count + 1
      let crossing_time = 0
      meas tran crossing_time when d=0 rise=$&rise_count
      if crossing_time >= 1.5e-9
        let t1 = crossing_time
      end
    end
    if (t1 > 0) & (tl > t1)
      let rise_count = rise_count + 1
      meas tran t2 when d=0 rise=$&rise_count
    end
    let job_runs = job_runs + 1
    if (t1 > 0) & (t2 > t1)
      let nper = floor((tl - t1) / (t2 - t1) + 0.5)
      let pv = -v(vdd) * i(vsup)
      meas tran pavg avg pv from=$&t1 to=$&tl
      let jf[j] = nper / (tl - t1) / 1e6
      let jp[j] = pavg * 1000
      let job_runs = 2
    end
    if job_stop >= 13e-9
      let job_runs = 2
    end
    let job_stop = 13e-9
    destroy all
  end

* BAND RESULT
  if fc = 0
    let f0[b] = jf[j]
  end
  if fc = 1023
    let f1[b] = jf[j]
  end

* FIRST BAND OF THE SWEEP
  if (sweep_started = 0) & (j = njob - 1)
    if b = 0
      let band_step_guess = (f1[0] - f0[0]) / 2
      let probe = 0
      if (f1[0] < 600) & (band_step_guess > 0)
        let probe = floor((600 - f1[0]) / band_step_guess) + 1
      end
      if probe > 62
        let probe = 62
      end
      if probe < 1
        let sweep_started = 1
      else
        let jband[njob] = probe
        let jfine[njob] = 1023
        let njob = njob + 1
      end
    else
      let next_down = b - 1
      if (j = 0) & (f1[b] >= 640)
        let next_down = b - floor((f1[b] - 600) / 40)
      end
      if next_down < 1
        let next_down = 1
      end
      if (f1[b] >= 600) & (b > 1)
        let jband[njob] = next_down
        let jfine[njob] = 1023
        let njob = njob + 1
      else
        let sweep_started = 1
        let sweep_start = b
        if f1[b] >= 600
          let sweep_start = 0
        end
        let jband[njob] = b
        let njob = njob + 1
      end
    end
  end

* NEXT BAND OF THE SWEEP
  if (sweep_started = 1) & (sweep_end < 0) & (j = njob - 1)
    let sweep_done = 0
    if b = 63
      let sweep_done = 1
    else
      if b > sweep_start
        if (f0[b] > 1000) & (f0[b - 1] > 1000)
          let sweep_done = 1
        end
      end
    end
    if sweep_done = 0
      let jband[njob] = b + 1
      let njob = njob + 1
      if f1[b + 1] = 0
        let jband[njob] = b + 1
        let jfine[njob] = 1023
        let njob = njob + 1
      end
    else
      let sweep_end = b
    end

* SELECT THE HELD-PUMP BANDS
    if sweep_end >= 0
      let fmid = (f0 + f1) / 2
      let e1 = abs(fmid - 1000)
      let e6 = abs(fmid - 600)
      let b1g = sweep_start
      let b600 = sweep_start
      let k = sweep_start
      while k <= sweep_end
        if e1[k] < e1[b1g]
          let b1g = k
        end
        if e6[k] < e6[b600]
          let b600 = k
        end
        let k = k + 1
      end

* BAND-STEP AND BAND-63 JOBS
* The mismatch samples leave them out, with every job below, since their rows read only the least
* overlap.
      let step_low = b1g - 4
      let step_high = b1g + 4
      if step_low < sweep_start
        let step_low = sweep_start
      end
      if step_high > 63
        let step_high = 63
      end
      let last_fine0_band = sweep_end
      if (step_high > sweep_end) & (mismatch_on = 0)
        let last_fine0_band = step_high
      end
      let k = sweep_end + 1
      while k <= last_fine0_band
        let jband[njob] = k
        let njob = njob + 1
        let k = k + 1
      end
      if (last_fine0_band < 63) & (mismatch_on = 0)
        let jband[njob] = 63
        let njob = njob + 1
      end
      if (sweep_end < 63) & (mismatch_on = 0)
        let jband[njob] = 63
        let jfine[njob] = 1023
        let njob = njob + 1
      end

* HELD-PUMP JOBS
* The 600 MHz band at fine 512 with vprop at vcm, vcm - 0.34 V and vcm + and - 0.05 V. The held points
* and the gain of the 1.0 GHz band are the oscgain bench's.
      let first_held = njob
      if mismatch_on = 0
        let k = njob
        while k < njob + 4
          let jband[k] = b600
          let jfine[k] = 512
          let k = k + 1
        end
        let jdv[njob + 1] = -0.34
        let jdv[njob + 2] = 0.05
        let jdv[njob + 3] = -0.05

* The two gain jobs run to 13 ns. Each g rests on two readings 6% apart, which a 4 ns window scatters
* by up to 0.1%, and at ss 1.71 V -40 C that put g_per_volt_600 about 1.3% below its value from 30 to
* 40 ns.
        let jstop[njob + 2] = 13e-9
        let jstop[njob + 3] = 13e-9
        let njob = njob + 4
      end
    end
  end
  let j = j + 1
end
* END MEASURE

* STANDBY START
* The capacitance and the step job start from standby, as the ring wakes in the loop.
alter @ven[pwl] = [ 0 0 0.2n 0 0.3n $&vddc ]
alter @ikick[pwl] = [ 0 0 1 0 ]

if mismatch_on = 0
* MEASURE VPROP CAPACITANCE
* The last held job leaves the 600 MHz band at fine 512, so only vprop goes back to vcm.
* A failed ac keeps zero, and a capacitance at or below zero is not printed.
  alter vdv dc = 0
  let vprop_cap_ff = 0
  ac lin 1 1meg 1meg
  let vprop_cap_ff = -imag(i(vdv)) / (2 * pi * 1e6) * 1e15
  if vprop_cap_ff > 0
    echo "vprop_cap_ff = $&vprop_cap_ff"
  end
  destroy all
* END MEASURE

* MEASURE STEP OF VPROP
* The step job runs last because a PWL on vdv overrides every later dc alter.
  let code_band = b1g
  let code_fine = 512
  let k = 0
  while k < 6
    let bit = floor(code_band / 2^k) - 2 * floor(code_band / 2^(k + 1))
    let level = bit * vddc
    let other = (1 - bit) * vddc
    alter vband{$&k} dc = $&level
    alter vbandn{$&k} dc = $&other
    let bit = floor(code_fine / 2^k) - 2 * floor(code_fine / 2^(k + 1))
    let level = bit * vddc
    let other = (1 - bit) * vddc
    alter vfine{$&k} dc = $&level
    alter vfinen{$&k} dc = $&other
    let k = k + 1
  end
  let unit = floor(code_fine / 64)
  let k = 0
  while k < 16
    let level = (k eq unit) * vddc
    alter vfsel{$&k} dc = $&level
    if k < 15
      let level = (k lt unit) * vddc
      alter vfon{$&k} dc = $&level
    end
    if k > 0
      let level = (k gt unit) * vddc
      alter vfoff{$&k} dc = $&level
    end
    let k = k + 1
  end
  let step_time = 10e-9
  let step_end = 40e-9
  alter @vdv[pwl] = [ 0 0 10n 0 10.02n 0.05 ]
  tran 20p 40n 0 20p

* START-UP TIME
* Time from the end of the en edge to the first rising crossing.
  let d = v(outp) - v(outn)
  let tfirst = 0
  meas tran tfirst when d=0 rise=1
  if tfirst > 0
    let startup_ns = (tfirst - 0.3e-9) * 1e9
    echo "startup_ns = $&startup_ns"
  end

* RISING CROSSINGS
  let t = time
  let npoint = length(d)
  let crossing = vector(100) * 0
  let ncross = 0
  let i = 1
  while i < npoint
    if (d[i - 1] < 0) & (d[i] >= 0) & (ncross < 100)
      let crossing[ncross] = t[i - 1] - d[i - 1] * (t[i] - t[i - 1]) / (d[i] - d[i - 1])
      let ncross = ncross + 1
    end
    let i = i + 1
  end

* SETTLED FREQUENCY BEFORE AND AFTER
  let before_sum = 0
  let before_count = 0
  let after_sum = 0
  let after_count = 0
  let i = 0
  while i < ncross - 1
    let period_frequency = 1 / (crossing[i + 1] - crossing[i])
    if (crossing[i] >= 6e-9) & (crossing[i + 1] < step_time)
      let before_sum = before_sum + period_frequency
      let before_count = before_count + 1
    end
    if crossing[i] >= step_end - 5e-9
      let after_sum = after_sum + period_frequency
      let after_count = after_count + 1
    end
    let i = i + 1
  end
  let f_before = 0
  let f_after = 0
  if (before_count > 0) & (after_count > 0)
    let f_before = before_sum / before_count
    let f_after = after_sum / after_count
  end

* SETTLED LEVEL
* The periods after the step are fitted with a + b exp(-(t - step_time) / tau), tau on a 2% grid from
* 0.2 to 200 ns, and the part of the fitted decay still left in the last 5 ns comes off their mean. A
* pole near 8 ns is 3 to 5% short of its end there, which would put the 63% point early.
  let fit_weight = vector(100) * 0
  let late_weight = vector(100) * 0
  let fit_time = vector(100) * 0 + step_time
  let fit_frequency = vector(100) * 0
  let i = 0
  while i < ncross - 1
    if crossing[i] >= step_time
      let fit_weight[i] = 1
      let fit_time[i] = (crossing[i] + crossing[i + 1]) / 2
      let fit_frequency[i] = 1 / (crossing[i + 1] - crossing[i])
    end
    if crossing[i] >= step_end - 5e-9
      let late_weight[i] = 1
    end
    let i = i + 1
  end
  let weight_mean = mean(fit_weight)
  let frequency_mean = mean(fit_frequency)
  let best_score = -1
  let best_tau = 1
  let best_slope = 0
  let tau = 0.2e-9
  while (tau < 200e-9) & (f_after > 0)
    let decay = exp((step_time - fit_time) / tau) * fit_weight
    let decay_mean = mean(decay)
    let decay_variance = mean(decay * decay) - decay_mean * decay_mean / weight_mean
    let covariance = mean(decay * fit_frequency) - decay_mean * frequency_mean / weight_mean
    if decay_variance > 0
      let score = covariance * covariance / decay_variance
      if score > best_score
        let best_score = score
        let best_tau = tau
        let best_slope = covariance / decay_variance
      end
    end
    let tau = tau * 1.02
  end
  if f_after > 0
    let late_decay = mean(exp((step_time - fit_time) / best_tau) * late_weight) / mean(late_weight)
    let f_after = f_after - best_slope * late_decay
  end

* TIME TO 63% OF THE CHANGE
* The period that straddles the step is left out, and the step itself is the first point. A ring
* that moves by less than 1% gives no time constant, because the scatter of single periods would
* then decide where the share first passes 63%.
  let responded = 0
  if f_before > 0
    if abs(f_after / f_before - 1) >= 0.01
      let responded = 1
    end
  end
  let previous_time = step_time
  let previous_share = 0
  let t63 = step_end
  let found = 0
  let i = 0
  while (i < ncross - 1) & (responded = 1)
    if (crossing[i] >= step_time) & (found = 0)
      let share = (1 / (crossing[i + 1] - crossing[i]) - f_before) / (f_after - f_before)
      let middle = (crossing[i] + crossing[i + 1]) / 2
      if share >= 0.632
        let t63 = previous_time + (0.632 - previous_share) * (middle - previous_time) / (share - previous_share)
        let found = 1
      else
        let previous_time = middle
        let previous_share = share
      end
    end
    let i = i + 1
  end
  if responded = 1
    let prop_tau_ns = (t63 - step_time) * 1e9
    echo "prop_tau_ns = $&prop_tau_ns"
  end
  if f_before > 0
    let g_step_per_volt = ln(f_after / f_before) / 0.05
    echo "g_step_per_volt = $&g_step_per_volt"
  end
  destroy all
* END MEASURE
end

* MEASURE CODE STEPS
* Steps of the running ring's codes, each at 3 ns in a run that starts from the operating point at the
* codes before it, read against a run that starts from the operating point at the codes after it.
* Steps 0 and 1 are the codes of the logic's band handover: from the 1.0 GHz band at fine 960 to the next
* band at fine 448, and across the carry from band 15 to band 16 with the same fine codes, where five band
* bits change at once. The step's run reads its mean frequency from 97.5 to 102.5 ns after the step and the
* settled run from 15 to 20 ns after its start, and the error is in percent. Every DAC gate sits on the
* filtered reference at its operating point in both runs, so a kick of a DAC gate by the step stays in the
* first run's reading.
* Steps 2 and 3 cross the fine DAC's middle unit boundary on the 1.0 GHz band, down from fine 512 to 511
* and up from 511 to 512, where every lower bit and three unit lines change at once. Both runs read from
* 13 to 33 ns, 10 to 30 ns after the step, centred on one reference cycle, so the start's own settling is
* the same in both runs and cancels; for a settling that decays, the mean over the window is at least the
* error at its centre. The error is in the mean LSB of the band, (f1 - f0) / 1023 from the band sweep. A
* ring period that is a whole number of largest time steps locks to the step grid (loop notes), so their
* largest step is the period that the sweep puts at fine 511.5 divided by 100.5, about 10 ps; the handover
* steps keep 20 ps.
* Each row reads the larger error of its pair. Means are taken over whole periods from crossings
* interpolated here, because meas with from= can return a crossing up to 19 ps early, and a run whose
* crossings leave more than 2 ns of either end of its window uncovered gives no figure. The codes are PWL
* sources from here on, since a PWL overrides a later dc alter, and the stop times are off the 20 ps grid,
* because a run that stopped on it once ended with a time step of 2.5e-23 s at a code edge. Each line also
* gets its starting level as its dc value: the transient's operating point solves at the PWL value but
* starts from the dc one, and two runs at one code that started from different dc codes left the lower
* segment's cascode gate 0.7 mV apart in a scratch run at ss.
let step_from_band = vector(4) * 0 + b1g
let step_from_fine = vector(4) * 0 + 960
let step_to_band = vector(4) * 0 + b1g
let step_to_fine = vector(4) * 0 + 448
let step_to_band[0] = b1g + 1
let step_from_band[1] = 15
let step_to_band[1] = 16
let step_from_fine[2] = 512
let step_to_fine[2] = 511
let step_from_fine[3] = 511
let step_to_fine[3] = 512
* window and stop of the step's run (even index) and of the settled run (odd index)
let step_window_from = vector(8) * 0 + 13e-9
let step_window_to = vector(8) * 0 + 33e-9
let step_stop = vector(8) * 0 + 33.57e-9
let step_largest = vector(4) * 0 + 20e-12
let boundary_lsb_mhz = 0
if (f0[b1g] > 0) & (f1[b1g] > f0[b1g])
  let boundary_lsb_mhz = (f1[b1g] - f0[b1g]) / 1023
  let step_largest[2] = 1e-6 / (f0[b1g] + boundary_lsb_mhz * 511.5) / 100.5
  let step_largest[3] = step_largest[2]
end
let s = 0
while s < 2
  let step_window_from[2 * s] = 100.5e-9
  let step_window_to[2 * s] = 105.5e-9
  let step_stop[2 * s] = 106.37e-9
  let step_window_from[2 * s + 1] = 15e-9
  let step_window_to[2 * s + 1] = 20e-9
  let step_stop[2 * s + 1] = 20.57e-9
  let s = s + 1
end
let step_errors = vector(4) * 0 - 1
if mismatch_on = 0
  alter @ven[pwl] = [ 0 $&vddc 1 $&vddc ]
  alter @ikick[pwl] = [ 0 0 10p 20u 30p 20u 40p 0 ]
  alter @vdv[pwl] = [ 0 0 1 0 ]
  let s = 0
  while s < 4
    let step_runs = 0
    if ((s < 2) & (step_to_band[s] <= 63)) | ((s >= 2) & (boundary_lsb_mhz > 0))
      let step_runs = 2
    end
    let step_mean = vector(2) * 0
    let step_measured = 0
    let run = 0
    while run < step_runs
      let run_band = step_to_band[s]
      let run_fine = step_to_fine[s]
      if run = 0
        let run_band = step_from_band[s]
        let run_fine = step_from_fine[s]
      end
      let after_band = step_to_band[s]
      let after_fine = step_to_fine[s]
      let window_from = step_window_from[2 * s + run]
      let window_to = step_window_to[2 * s + run]
      let run_stop = step_stop[2 * s + run]
      let run_largest = step_largest[s]
      let k = 0
      while k < 6
        let before = floor(run_band / 2^k) - 2 * floor(run_band / 2^(k + 1))
        let after = floor(after_band / 2^k) - 2 * floor(after_band / 2^(k + 1))
        let level_before = before * vddc
        let level_after = after * vddc
        alter @vband{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
        alter vband{$&k} dc = $&level_before
        let level_before = (1 - before) * vddc
        let level_after = (1 - after) * vddc
        alter @vbandn{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
        alter vbandn{$&k} dc = $&level_before
        let before = floor(run_fine / 2^k) - 2 * floor(run_fine / 2^(k + 1))
        let after = floor(after_fine / 2^k) - 2 * floor(after_fine / 2^(k + 1))
        let level_before = before * vddc
        let level_after = after * vddc
        alter @vfine{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
        alter vfine{$&k} dc = $&level_before
        let level_before = (1 - before) * vddc
        let level_after = (1 - after) * vddc
        alter @vfinen{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
        alter vfinen{$&k} dc = $&level_before
        let k = k + 1
      end
      let unit_before = floor(run_fine / 64)
      let unit_after = floor(after_fine / 64)
      let k = 0
      while k < 16
        let level_before = (k eq unit_before) * vddc
        let level_after = (k eq unit_after) * vddc
        alter @vfsel{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
        alter vfsel{$&k} dc = $&level_before
        if k < 15
          let level_before = (k lt unit_before) * vddc
          let level_after = (k lt unit_after) * vddc
          alter @vfon{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
          alter vfon{$&k} dc = $&level_before
        end
        if k > 0
          let level_before = (k gt unit_before) * vddc
          let level_after = (k gt unit_after) * vddc
          alter @vfoff{$&k}[pwl] = [ 0 $&level_before 3n $&level_before 3.05n $&level_after ]
          alter vfoff{$&k} dc = $&level_before
        end
        let k = k + 1
      end
      tran $&run_largest $&run_stop 0 $&run_largest
      let d = v(outp) - v(outn)
      let t = time
      let npoint = length(d)
      let first_cross = 0
      let last_cross = 0
      let periods = -1
      let i = 1
      while i < npoint
        if (t[i] >= window_from) & (t[i - 1] < window_to) & (d[i - 1] < 0) & (d[i] >= 0)
          let cross = t[i - 1] - d[i - 1] * (t[i] - t[i - 1]) / (d[i] - d[i - 1])
          if (cross >= window_from) & (cross <= window_to)
            if periods < 0
              let first_cross = cross
            end
            let last_cross = cross
            let periods = periods + 1
          end
        end
        let i = i + 1
      end
      if (periods > 0) & (first_cross <= window_from + 2e-9) & (last_cross >= window_to - 2e-9)
        let step_mean[run] = periods / (last_cross - first_cross)
        let step_measured = step_measured + 1
      end
      destroy all
      let run = run + 1
    end
    if (step_measured = 2) & (s < 2)
      let step_errors[s] = abs(step_mean[0] / step_mean[1] - 1) * 100
    end
    if (step_measured = 2) & (s >= 2)
      let step_errors[s] = abs(step_mean[0] - step_mean[1]) / 1e6 / boundary_lsb_mhz
    end
    let s = s + 1
  end
end

* ERRORS
* A row reads the larger error of its pair, so it is printed only when both steps were read.
let code_step_1ghz_error_pct = step_errors[0]
let code_step_carry_error_pct = step_errors[1]
let code_step_error_pct = code_step_1ghz_error_pct
if code_step_carry_error_pct > code_step_error_pct
  let code_step_error_pct = code_step_carry_error_pct
end
if code_step_1ghz_error_pct >= 0
  echo "code_step_1ghz_error_pct = $&code_step_1ghz_error_pct"
end
if code_step_carry_error_pct >= 0
  echo "code_step_carry_error_pct = $&code_step_carry_error_pct"
end
if (code_step_1ghz_error_pct >= 0) & (code_step_carry_error_pct >= 0)
  echo "code_step_error_pct = $&code_step_error_pct"
end
let boundary_down_lsb = step_errors[2]
let boundary_up_lsb = step_errors[3]
let boundary_settle_lsb = boundary_down_lsb
if boundary_up_lsb > boundary_settle_lsb
  let boundary_settle_lsb = boundary_up_lsb
end
if boundary_down_lsb >= 0
  echo "boundary_down_lsb = $&boundary_down_lsb"
end
if boundary_up_lsb >= 0
  echo "boundary_up_lsb = $&boundary_up_lsb"
end
if (boundary_down_lsb >= 0) & (boundary_up_lsb >= 0)
  echo "boundary_settle_lsb = $&boundary_settle_lsb"
end
* END MEASURE

* MEASURE BAND FIGURES
* A figure that rests on a failed job, with zero in jf, jp, f0 or f1, is not printed.
let sweep_measured = 1
let k = sweep_start
while k <= sweep_end
  if (f0[k] <= 0) | (f1[k] <= 0)
    let sweep_measured = 0
  end
  let k = k + 1
end

* LEAST OVERLAP
* A band whose fine range is empty or inverted counts as no overlap, and a sweep that judges no
* pair prints none.
let overlap_min = 1e3
let pairs = 0
let k = sweep_start
while k < sweep_end
  if (f1[k] >= 600) & (f0[k + 1] <= 1000)
    let ov = 0
    if f1[k + 1] > f0[k + 1]
      let ov = (f1[k] - f0[k + 1]) / (f1[k + 1] - f0[k + 1])
    end
    if ov < overlap_min
      let overlap_min = ov
    end
    let pairs = pairs + 1
  end
  let k = k + 1
end

* FIGURES
let f_low_mhz = f0[0]
let f_high_mhz = f1[63]
let f_600_mhz = jf[first_held]
let f_hold_low_mhz = jf[first_held + 1]
let power_600_mw = jp[first_held]
if f_low_mhz > 0
  echo "f_low_mhz = $&f_low_mhz"
end
if f_high_mhz > 0
  echo "f_high_mhz = $&f_high_mhz"
end
if (sweep_measured = 1) & (pairs > 0)
  echo "overlap_min = $&overlap_min"
end
if sweep_measured = 1
  echo "band_1ghz = $&b1g"
end
if sweep_measured = 1
  echo "band_600mhz = $&b600"
end
if f_600_mhz > 0
  echo "f_600_mhz = $&f_600_mhz"
end
if f_hold_low_mhz > 0
  echo "f_hold_low_mhz = $&f_hold_low_mhz"
end
if (f0[step_low] > 0) & (f0[step_high] > 0) & (step_high > step_low)
  let band_step_mhz = (f0[step_high] - f0[step_low]) / (step_high - step_low)
  echo "band_step_mhz = $&band_step_mhz"
end
if (f0[b1g] > 0) & (f1[b1g] > 0)
  let fine_lsb_khz = (f1[b1g] - f0[b1g]) / 1023 * 1000
  echo "fine_lsb_khz = $&fine_lsb_khz"
end
if (jf[first_held + 2] > 0) & (jf[first_held + 3] > 0)
  let g_per_volt_600 = ln(jf[first_held + 2] / jf[first_held + 3]) / 0.1
  echo "g_per_volt_600 = $&g_per_volt_600"
end
if (f_600_mhz > 0) & (power_600_mw > 0)
  echo "power_600_mw = $&power_600_mw"
end
* END MEASURE

* PLOT TABLE
* Bands between band 0 and the first swept band, and between the last simulated band and band 63, are
* linear interpolations, for the plot only. A mismatch sample has no band 0 or band 63 and leaves the
* bands outside its sweep at zero.
let k = 1
while (k < sweep_start) & (mismatch_on = 0)
  let f0[k] = f0[0] + (f0[sweep_start] - f0[0]) * k / sweep_start
  let f1[k] = f1[0] + (f1[sweep_start] - f1[0]) * k / sweep_start
  let k = k + 1
end
let k = last_fine0_band + 1
while (k < 63) & (mismatch_on = 0)
  let f0[k] = f0[last_fine0_band] + (f0[63] - f0[last_fine0_band]) * (k - last_fine0_band) / (63 - last_fine0_band)
  let k = k + 1
end
let k = sweep_end + 1
while (k < 63) & (mismatch_on = 0)
  let f1[k] = f1[sweep_end] + (f1[63] - f1[sweep_end]) * (k - sweep_end) / (63 - sweep_end)
  let k = k + 1
end
print f0 f1 > osc_sweep.txt
rusage time
.endc
.end
