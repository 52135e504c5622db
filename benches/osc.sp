* osc bench: band sweep, held-pump points, gain, step of vprop and power
.csparam vddc = {vdd}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vdv vprop vcm dc 0 ac 1
iib ibias 0 20u

* ENABLE, 100 ps edge through 1 kohm
ven enr 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren enr en 1k

* CODES
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 0
vfine8 fine8 0 0
vfine9 fine9 0 0

* DUT AND LOAD
xosc vprop vcm ibias band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ en outp outn vdd 0 osc

* outbuf on its own supply so that power_mw is the oscillator alone
vbuf vddbuf 0 {vdd}
xbuf outp outn en clk vddbuf 0 outbuf
cclk clk 0 50f

.option method=trap
.control
set num_threads=1

* jobs 0-127 sweep the bands at fine 0 and 1023, jobs 128-137 are filled in later
let njob = 138
let jband = vector(njob)
let jfine = vector(njob)
let jdv = vector(njob) * 0
let jf = vector(njob) * 0
let jp = vector(njob) * 0
let k = 0
while k < 128
  let jband[k] = floor(k / 2)
  let jfine[k] = 1023 * (k - 2 * floor(k / 2))
  let k = k + 1
end
let b1g = 0
let b600 = 0
let tstart = 0
let vprop_cap_ff = 0
let prop_tau_ns = 0
let g_step_per_volt = 0

let j = 0
while j < njob

* SELECT THE HELD-PUMP BANDS
  if j = 128
    let fmid = vector(64) * 0
    let k = 0
    while k < 64
      let fmid[k] = (jf[2 * k] + jf[2 * k + 1]) / 2
      let k = k + 1
    end
    let e1 = abs(fmid - 1000)
    let e6 = abs(fmid - 600)
    let k = 0
    while k < 64
      if e1[k] < e1[b1g]
        let b1g = k
      end
      if e6[k] < e6[b600]
        let b600 = k
      end
      let k = k + 1
    end
    let k = 128
    while k < 138
      let jband[k] = b1g
      if k > 132
        let jband[k] = b600
      end
      let jfine[k] = 512
      let k = k + 1
    end
    let jdv[129] = 0.34
    let jdv[130] = 0.05
    let jdv[131] = -0.05
    let jdv[134] = -0.34
    let jdv[135] = 0.05
    let jdv[136] = -0.05
  end

* SET CODES
  let b = jband[j]
  let fc = jfine[j]
  let k = 0
  while k < 6
    let bit = (floor(b / 2^k) - 2 * floor(b / 2^(k + 1))) * vddc
    alter vband{$&k} dc = $&bit
    let k = k + 1
  end
  let k = 0
  while k < 10
    let bit = (floor(fc / 2^k) - 2 * floor(fc / 2^(k + 1))) * vddc
    alter vfine{$&k} dc = $&bit
    let k = k + 1
  end
  let dvj = jdv[j]
  alter vdv dc = $&dvj

* RUN AND MEASURE
  tran 20p 13n 0 20p
  let d = v(outp) - v(outn)
  meas tran tfirst when d=0 rise=1
  meas tran t1 when d=0 rise=1 from=6n
  meas tran t2 when d=0 rise=2 from=6n
  meas tran tl when d=0 rise=LAST
  let nper = floor((tl - t1) / (t2 - t1) + 0.5)
  let pv = -v(vdd) * i(vsup)
  meas tran pavg avg pv from=$&t1 to=$&tl
  let jf[j] = nper / (tl - t1) / 1e6
  let jp[j] = pavg * 1000
  if j = 128
    let tstart = (tfirst - 0.3e-9) * 1e9
  end
  destroy all
  let j = j + 1
end

* VPROP CAPACITANCE
ac lin 1 1meg 1meg
let vprop_cap_ff = -imag(i(vdv)) / (2 * pi * 1e6) * 1e15
destroy all

* STEP OF VPROP
* The step job runs last because a PWL on vdv overrides every later dc alter.
let k = 0
while k < 6
  let bit = (floor(b1g / 2^k) - 2 * floor(b1g / 2^(k + 1))) * vddc
  alter vband{$&k} dc = $&bit
  let k = k + 1
end
let k = 0
while k < 10
  let bit = (floor(512 / 2^k) - 2 * floor(512 / 2^(k + 1))) * vddc
  alter vfine{$&k} dc = $&bit
  let k = k + 1
end
let step_time = 10e-9
let step_end = 40e-9
alter @vdv[pwl] = [ 0 0 10n 0 10.02n 0.05 ]
tran 20p 40n 0 20p

* RISING CROSSINGS
let d = v(outp) - v(outn)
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
let f_before = before_sum / before_count
let f_after = after_sum / after_count

* TIME TO 63% OF THE CHANGE
* The period that straddles the step is left out, and the step itself is the first point.
let previous_time = step_time
let previous_share = 0
let t63 = step_end
let found = 0
let i = 0
while i < ncross - 1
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
let prop_tau_ns = (t63 - step_time) * 1e9
let g_step_per_volt = ln(f_after / f_before) / 0.05
destroy all

* FIGURES
let f0 = vector(64) * 0
let f1 = vector(64) * 0
let k = 0
while k < 64
  let f0[k] = jf[2 * k]
  let f1[k] = jf[2 * k + 1]
  let k = k + 1
end
let f_low_mhz = f0[0]
let f_high_mhz = f1[63]

let overlap_min = 1e3
let k = 0
while k < 63
  if (f1[k] >= 600) & (f0[k + 1] <= 1000)
    let ov = (f1[k] - f0[k + 1]) / (f1[k + 1] - f0[k + 1])
    if ov < overlap_min
      let overlap_min = ov
    end
  end
  let k = k + 1
end

let lo = b1g - 4
let hi = b1g + 4
if lo < 0
  let lo = 0
end
if hi > 63
  let hi = 63
end
let band_step_mhz = (f0[hi] - f0[lo]) / (hi - lo)
let fine_lsb_khz = (f1[b1g] - f0[b1g]) / 1023 * 1000
let f_1ghz_mhz = jf[128]
let f_hold_high_mhz = jf[129]
let g_per_volt = ln(jf[130] / jf[131]) / 0.1
let power_mw = jp[128]
let f_600_mhz = jf[133]
let f_hold_low_mhz = jf[134]
let g_per_volt_600 = ln(jf[135] / jf[136]) / 0.1
let power_600_mw = jp[133]

echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_min = $&overlap_min"
echo "band_1ghz = $&b1g"
echo "f_1ghz_mhz = $&f_1ghz_mhz"
echo "f_hold_high_mhz = $&f_hold_high_mhz"
echo "band_600mhz = $&b600"
echo "f_600_mhz = $&f_600_mhz"
echo "f_hold_low_mhz = $&f_hold_low_mhz"
echo "band_step_mhz = $&band_step_mhz"
echo "fine_lsb_khz = $&fine_lsb_khz"
echo "g_per_volt = $&g_per_volt"
echo "g_per_volt_600 = $&g_per_volt_600"
echo "power_mw = $&power_mw"
echo "power_600_mw = $&power_600_mw"
echo "startup_ns = $&tstart"
echo "prop_tau_ns = $&prop_tau_ns"
echo "g_step_per_volt = $&g_step_per_volt"
echo "vprop_cap_ff = $&vprop_cap_ff"
print f0 f1 > osc_sweep.txt
rusage time
.endc
.end
