* osc bench: band sweep, held-pump points, gain and power
.csparam vddc = {vdd}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vdv vprop vcm 0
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
print f0 f1 > osc_sweep.txt
rusage time
.endc
.end
