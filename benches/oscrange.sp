* oscrange bench: band 0 at fine 0 and band 63 at fine 1023
.csparam vddc = {vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vdv vprop vcm 0

* BIAS AND DUT, as in the osc bench
vbias vddbias 0 {vdd}
xbias vddbias 0 ibias_osc ibias_pump ibias_lsi vcm bias
rpump vddbias ibias_pump 100k
rlsi vddbias ibias_lsi 100k

* ENABLE, 100 ps edge through 1 kohm
ven enr 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren enr en 1k

* START KICK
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

xosc vprop vcm ibias_osc band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ en en outp outn vdd 0 osc

* LOAD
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

* MEASURE BAND ENDS
* Band 0 at fine 0 and band 63 at fine 1023, the jobs of the osc bench's sweep that give f_low_mhz and
* f_high_mhz, each run and read as there: an operating point with en high, the start kick, whole
* periods from the first rising crossing after 1.5 ns to the end of the run.
let jband = vector(2) * 0
let jfine = vector(2) * 0
let jf = vector(2) * 0
let jband[1] = 63
let jfine[1] = 1023
let njob = 2
let job_stop = 0
let job_runs = 0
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

* RUN AND MEASURE
* Every measure starts from zero because a failed meas keeps its old value. A 5.5 ns job without two
* rising crossings after 1.5 ns runs again to 13 ns, and a job without them at 13 ns keeps zero in jf.
  let job_stop = 5.5e-9
  let job_runs = 0
  while job_runs < 2
    tran 20p $&job_stop 0 20p
    let d = v(outp) - v(outn)
    let t1 = 0
    let t2 = 0
    let tl = 0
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
      let jf[j] = nper / (tl - t1) / 1e6
      let job_runs = 2
    end
    if job_stop >= 13e-9
      let job_runs = 2
    end
    let job_stop = 13e-9
    destroy all
  end
  let j = j + 1
end

* FIGURES
let f_low_mhz = jf[0]
let f_high_mhz = jf[1]
if f_low_mhz > 0
  echo "f_low_mhz = $&f_low_mhz"
end
if f_high_mhz > 0
  echo "f_high_mhz = $&f_high_mhz"
end
* END MEASURE

rusage time
.endc
.end
