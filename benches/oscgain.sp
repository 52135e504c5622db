* oscgain bench: 1.0 GHz band, its held-pump points and gain
.csparam vddc = {vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vdv vprop vcm 0

* BIAS, on its own supply so that power_mw is the oscillator alone
vbias vddbias 0 {vdd}
xbias vddbias 0 ibias_osc ibias_pump ibias_lsi vcm bias
rpump vddbias ibias_pump 100k
rlsi vddbias ibias_lsi 100k

* ENABLE, 100 ps edge through 1 kohm
ven enr 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren enr en 1k

* START KICK, set by the band search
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

* 1.0 GHZ BAND
let search_targets = vector(2) * 0
let search_targets[0] = 1000
let search_count = 1

* MEASURE BAND SEARCH
* The band for a target frequency is the one whose fine 512 runs nearest it, which is the band that the
* osc bench's sweep names from the mean of fine 0 and fine 1023, within one band. Each job runs a band
* at fine 512 as that sweep runs its jobs: an operating point with en high, the start kick, whole
* periods from the first rising crossing after 1.5 ns, and 13 ns for a band with too few crossings in
* 5.5 ns. The first job runs band 32, and each later one lies on a straight line through the bands run
* nearest the target on either side, or through the two nearest on the one side known, with 25 MHz a
* band while only one band is known. A target beyond band 0 or band 63 takes that band. A failed job
* ends the search, and a target without a band keeps -1. The deck gives two target frequencies in
* search_targets and searches the first search_count of them.
let band_f = vector(64) * 0
let band_p = vector(64) * 0
let band_run = vector(64) * 0
let search_band = vector(2) * 0 - 1
let target_index = 0
let search_jobs = 0
let target = 0
let lower = 0
let upper = 0
let nearest = 0
let next_band = 0
let second_band = 0
let slope = 0
let close = 0
let job_band = 0
let job_fine = 512
let job_offset = 0
let job_stop = 0
let job_runs = 0
let job_f = 0
let job_p = 0
alter @ven[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @ikick[pwl] = [ 0 0 10p 20u 30p 20u 40p 0 ]

while (target_index < search_count) & (search_jobs < 64)
  let target = search_targets[target_index]

* BRACKET
  let lower = -1
  let upper = 64
  let k = 0
  while k < 64
    if (band_run[k] = 1) & (band_f[k] < target) & (k > lower)
      let lower = k
    end
    if (band_run[k] = 1) & (band_f[k] >= target) & (k < upper)
      let upper = k
    end
    let k = k + 1
  end

* CHOICE
* The search ends on two adjacent bands that bracket the target, or on a band whose reading lies
* within 0.3 of a band step of the target, since its neighbours then lie further away. That band step
* is the slope between the two bands run nearest the target. A tie goes to the lower band, as in the
* sweep.
  let nearest = -1
  let second_band = -1
  let k = 0
  while k < 64
    if band_run[k] = 1
      if nearest < 0
        let nearest = k
      else
        if abs(band_f[k] - target) < abs(band_f[nearest] - target)
          let second_band = nearest
          let nearest = k
        else
          if second_band < 0
            let second_band = k
          else
            if abs(band_f[k] - target) < abs(band_f[second_band] - target)
              let second_band = k
            end
          end
        end
      end
    end
    let k = k + 1
  end
  let close = 0
  if second_band >= 0
    let slope = abs(band_f[nearest] - band_f[second_band]) / abs(nearest - second_band)
    if abs(band_f[nearest] - target) < 0.3 * slope
      let close = 1
    end
  end
  if (upper <= lower + 1) | (close = 1)
    if close = 0
      let nearest = lower
      if lower < 0
        let nearest = upper
      else
        if upper < 64
          if abs(band_f[upper] - target) < abs(band_f[lower] - target)
            let nearest = upper
          end
        end
      end
    end
    let search_band[target_index] = nearest
    let target_index = target_index + 1
  else

* NEXT BAND
    let next_band = 32
    let slope = 25
    if (lower >= 0) & (upper < 64)
      let next_band = lower + floor((target - band_f[lower]) / (band_f[upper] - band_f[lower]) * (upper - lower) + 0.5)
    end
    if (lower >= 0) & (upper = 64)
      let second_band = -1
      let k = lower - 1
      while (k >= 0) & (second_band < 0)
        if band_run[k] = 1
          let second_band = k
        end
        let k = k - 1
      end
      if second_band >= 0
        if band_f[lower] > band_f[second_band]
          let slope = (band_f[lower] - band_f[second_band]) / (lower - second_band)
        end
      end
      let next_band = lower + floor((target - band_f[lower]) / slope + 0.5)
    end
    if (lower < 0) & (upper < 64)
      let second_band = 64
      let k = upper + 1
      while (k < 64) & (second_band > 63)
        if band_run[k] = 1
          let second_band = k
        end
        let k = k + 1
      end
      if second_band < 64
        if band_f[second_band] > band_f[upper]
          let slope = (band_f[second_band] - band_f[upper]) / (second_band - upper)
        end
      end
      let next_band = upper - floor((band_f[upper] - target) / slope + 0.5)
    end
    if next_band <= lower
      let next_band = lower + 1
    end
    if next_band >= upper
      let next_band = upper - 1
    end

* RUN THE BAND
    let job_band = next_band
    let job_stop = 5.5e-9
* SET CODES
    let code_band = job_band
    let code_fine = job_fine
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
    alter vdv dc = $&job_offset

* RUN AND MEASURE
    let job_f = 0
    let job_p = 0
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
        let job_f = nper / (tl - t1) / 1e6
        let job_p = pavg * 1000
        let job_runs = 2
      end
      if job_stop >= 13e-9
        let job_runs = 2
      end
      let job_stop = 13e-9
      destroy all
    end
    let band_run[next_band] = 1
    let band_f[next_band] = job_f
    let band_p[next_band] = job_p
    let search_jobs = search_jobs + 1
    if job_f <= 0
      let target_index = search_count
    end
  end
end
* END MEASURE

* MEASURE HELD-PUMP POINTS
* The 1.0 GHz band at fine 512 with vprop at vcm + 0.34 V and at vcm + and - 0.05 V. The two gain jobs
* run to 13 ns, because each g rests on two readings 6% apart, which a 4 ns window scatters by up to
* 0.1%. The reading at vcm is the search job's.
let band_1ghz = search_band[0]
let held_offset = vector(3)
let held_offset[0] = 0.34
let held_offset[1] = 0.05
let held_offset[2] = -0.05
let held_f = vector(3) * 0
let held = 0
while (held < 3) & (band_1ghz >= 0)
  let job_band = band_1ghz
  let job_offset = held_offset[held]
  let job_stop = 13e-9
  if held = 0
    let job_stop = 5.5e-9
  end
* SET CODES
  let code_band = job_band
  let code_fine = job_fine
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
  alter vdv dc = $&job_offset

* RUN AND MEASURE
  let job_f = 0
  let job_p = 0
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
      let job_f = nper / (tl - t1) / 1e6
      let job_p = pavg * 1000
      let job_runs = 2
    end
    if job_stop >= 13e-9
      let job_runs = 2
    end
    let job_stop = 13e-9
    destroy all
  end
  let held_f[held] = job_f
  let held = held + 1
end

* FIGURES
* A figure that rests on a failed job, with zero frequency or power, is not printed.
let f_1ghz_mhz = 0
let power_mw = 0
if band_1ghz >= 0
  let f_1ghz_mhz = band_f[band_1ghz]
  let power_mw = band_p[band_1ghz]
  echo "band_1ghz = $&band_1ghz"
end
if f_1ghz_mhz > 0
  echo "f_1ghz_mhz = $&f_1ghz_mhz"
end
if held_f[0] > 0
  let f_hold_high_mhz = held_f[0]
  echo "f_hold_high_mhz = $&f_hold_high_mhz"
end
if (held_f[1] > 0) & (held_f[2] > 0)
  let g_per_volt = ln(held_f[1] / held_f[2]) / 0.1
  echo "g_per_volt = $&g_per_volt"
end
if (f_1ghz_mhz > 0) & (power_mw > 0)
  echo "power_mw = $&power_mw"
end
* END MEASURE

rusage time
.endc
.end
