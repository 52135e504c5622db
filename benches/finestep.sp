* finestep bench: fine DAC steps at the boundaries of its upper segment
.csparam vddc = {vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vdv vprop vcm 0

* BIAS, on its own supply as in the osc bench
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
* and for each unit of the upper fine segment one of on, sel and off. The lines decode the band code
* of vband_code and a fine code that is vfine_code plus the segment end that vsegment picks (one volt
* a code). vsegment stays at 0 through the ring jobs, and from 1 s it rises one volt a second with a
* corner at every second, so that one transient runs both ends of every segment of the fine DAC. The
* lines take the segment end above vsegment, so each end holds from the corner where it is taken to
* the next. Lines that changed anywhere but just after a corner stopped the transient on a timestep
* too small, and lines that moved with vsegment took 10 times the iterations.
.func code_bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func upper_unit(code) {floor(code / 64)}
.func segment_end(index) {64 * floor(index / 2) + 63 * (index - 2 * floor(index / 2))}
vband_code band_code 0 0
vfine_code fine_code 0 0
vsegment segment 0 pwl(
+ 0 0 1 0 2 1 3 2 4 3 5 4 6 5 7 6 8 7 9 8 10 9
+ 11 10 12 11 13 12 14 13 15 14 16 15 17 16 18 17 19 18 20 19 21 20
+ 22 21 23 22 24 23 25 24 26 25 27 26 28 27 29 28 30 29 31 30 32 31 )
bfine_sum fine_sum 0 v = v(fine_code) + segment_end(ceil(v(segment) - 1e-6))
bband0 band0 0 v = {vdd} * code_bit(v(band_code), 1)
bband1 band1 0 v = {vdd} * code_bit(v(band_code), 2)
bband2 band2 0 v = {vdd} * code_bit(v(band_code), 4)
bband3 band3 0 v = {vdd} * code_bit(v(band_code), 8)
bband4 band4 0 v = {vdd} * code_bit(v(band_code), 16)
bband5 band5 0 v = {vdd} * code_bit(v(band_code), 32)
bbandn0 bandn0 0 v = {vdd} * (1 - code_bit(v(band_code), 1))
bbandn1 bandn1 0 v = {vdd} * (1 - code_bit(v(band_code), 2))
bbandn2 bandn2 0 v = {vdd} * (1 - code_bit(v(band_code), 4))
bbandn3 bandn3 0 v = {vdd} * (1 - code_bit(v(band_code), 8))
bbandn4 bandn4 0 v = {vdd} * (1 - code_bit(v(band_code), 16))
bbandn5 bandn5 0 v = {vdd} * (1 - code_bit(v(band_code), 32))
bfine0 fine0 0 v = {vdd} * code_bit(v(fine_sum), 1)
bfine1 fine1 0 v = {vdd} * code_bit(v(fine_sum), 2)
bfine2 fine2 0 v = {vdd} * code_bit(v(fine_sum), 4)
bfine3 fine3 0 v = {vdd} * code_bit(v(fine_sum), 8)
bfine4 fine4 0 v = {vdd} * code_bit(v(fine_sum), 16)
bfine5 fine5 0 v = {vdd} * code_bit(v(fine_sum), 32)
bfinen0 finen0 0 v = {vdd} * (1 - code_bit(v(fine_sum), 1))
bfinen1 finen1 0 v = {vdd} * (1 - code_bit(v(fine_sum), 2))
bfinen2 finen2 0 v = {vdd} * (1 - code_bit(v(fine_sum), 4))
bfinen3 finen3 0 v = {vdd} * (1 - code_bit(v(fine_sum), 8))
bfinen4 finen4 0 v = {vdd} * (1 - code_bit(v(fine_sum), 16))
bfinen5 finen5 0 v = {vdd} * (1 - code_bit(v(fine_sum), 32))
bfon0 fon0 0 v = {vdd} * (upper_unit(v(fine_sum)) > 0 + 0.5)
bfon1 fon1 0 v = {vdd} * (upper_unit(v(fine_sum)) > 1 + 0.5)
bfon2 fon2 0 v = {vdd} * (upper_unit(v(fine_sum)) > 2 + 0.5)
bfon3 fon3 0 v = {vdd} * (upper_unit(v(fine_sum)) > 3 + 0.5)
bfon4 fon4 0 v = {vdd} * (upper_unit(v(fine_sum)) > 4 + 0.5)
bfon5 fon5 0 v = {vdd} * (upper_unit(v(fine_sum)) > 5 + 0.5)
bfon6 fon6 0 v = {vdd} * (upper_unit(v(fine_sum)) > 6 + 0.5)
bfon7 fon7 0 v = {vdd} * (upper_unit(v(fine_sum)) > 7 + 0.5)
bfon8 fon8 0 v = {vdd} * (upper_unit(v(fine_sum)) > 8 + 0.5)
bfon9 fon9 0 v = {vdd} * (upper_unit(v(fine_sum)) > 9 + 0.5)
bfon10 fon10 0 v = {vdd} * (upper_unit(v(fine_sum)) > 10 + 0.5)
bfon11 fon11 0 v = {vdd} * (upper_unit(v(fine_sum)) > 11 + 0.5)
bfon12 fon12 0 v = {vdd} * (upper_unit(v(fine_sum)) > 12 + 0.5)
bfon13 fon13 0 v = {vdd} * (upper_unit(v(fine_sum)) > 13 + 0.5)
bfon14 fon14 0 v = {vdd} * (upper_unit(v(fine_sum)) > 14 + 0.5)
bfoff1 foff1 0 v = {vdd} * (upper_unit(v(fine_sum)) < 1 - 0.5)
bfoff2 foff2 0 v = {vdd} * (upper_unit(v(fine_sum)) < 2 - 0.5)
bfoff3 foff3 0 v = {vdd} * (upper_unit(v(fine_sum)) < 3 - 0.5)
bfoff4 foff4 0 v = {vdd} * (upper_unit(v(fine_sum)) < 4 - 0.5)
bfoff5 foff5 0 v = {vdd} * (upper_unit(v(fine_sum)) < 5 - 0.5)
bfoff6 foff6 0 v = {vdd} * (upper_unit(v(fine_sum)) < 6 - 0.5)
bfoff7 foff7 0 v = {vdd} * (upper_unit(v(fine_sum)) < 7 - 0.5)
bfoff8 foff8 0 v = {vdd} * (upper_unit(v(fine_sum)) < 8 - 0.5)
bfoff9 foff9 0 v = {vdd} * (upper_unit(v(fine_sum)) < 9 - 0.5)
bfoff10 foff10 0 v = {vdd} * (upper_unit(v(fine_sum)) < 10 - 0.5)
bfoff11 foff11 0 v = {vdd} * (upper_unit(v(fine_sum)) < 11 - 0.5)
bfoff12 foff12 0 v = {vdd} * (upper_unit(v(fine_sum)) < 12 - 0.5)
bfoff13 foff13 0 v = {vdd} * (upper_unit(v(fine_sum)) < 13 - 0.5)
bfoff14 foff14 0 v = {vdd} * (upper_unit(v(fine_sum)) < 14 - 0.5)
bfoff15 foff15 0 v = {vdd} * (upper_unit(v(fine_sum)) < 15 - 0.5)
bfsel0 fsel0 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 0) < 0.5)
bfsel1 fsel1 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 1) < 0.5)
bfsel2 fsel2 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 2) < 0.5)
bfsel3 fsel3 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 3) < 0.5)
bfsel4 fsel4 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 4) < 0.5)
bfsel5 fsel5 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 5) < 0.5)
bfsel6 fsel6 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 6) < 0.5)
bfsel7 fsel7 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 7) < 0.5)
bfsel8 fsel8 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 8) < 0.5)
bfsel9 fsel9 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 9) < 0.5)
bfsel10 fsel10 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 10) < 0.5)
bfsel11 fsel11 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 11) < 0.5)
bfsel12 fsel12 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 12) < 0.5)
bfsel13 fsel13 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 13) < 0.5)
bfsel14 fsel14 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 14) < 0.5)
bfsel15 fsel15 0 v = {vdd} * (abs(upper_unit(v(fine_sum)) - 15) < 0.5)

* DUT AND LOAD
xosc vprop vcm ibias_osc band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ en en outp outn vdd 0 osc

* outbuf on its own supply as in the osc bench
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

* 1.0 GHZ AND 600 MHZ BANDS
let search_targets = vector(2)
let search_targets[0] = 1000
let search_targets[1] = 600
let search_count = 2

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
    alter vband_code dc = $&job_band
    alter vfine_code dc = $&job_fine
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

let b1g = search_band[0]
let b600 = search_band[1]
if b1g >= 0
  echo "band_1ghz = $&b1g"
end
if b600 >= 0
  echo "band_600mhz = $&b600"
end

* MEASURE FINE STEPS
* Operating points with en low, where vb is the plain diode of the DAC current, at both ends of every
* segment of the fine DAC on the 1.0 GHz and the 600 MHz bands. The step at a segment boundary is the
* change of v(xosc.vb) from code 64k - 1 to 64k over the mean change per code inside the segment below
* it, so the diode's curvature over the fine range does not enter. A step against the direction of
* the segment's own codes is negative. A band that the search did not find, or a run with fewer than
* 32 points, leaves both figures out.
* The 32 points of a band come from one transient of 32 s in which the fine code moves to the next segment
* end every second. Backward Euler over steps of up to a second leaves no capacitor current at the end
* of a hold, so the time point there is the operating point of that code, and Newton starts it from
* the code before instead of gmin stepping from zero, about 12 iterations against 300. A dc sweep
* would do the same, but in ngspice's HSPICE-compatible mode, in which signoff runs its decks, every
* point of a dc sweep solves a cold operating point.
alter @ven[pwl] = [ 0 0 1 0 ]
option method=gear maxord=1
let fine_step_min_lsb = 1e3
let fine_step_max_lsb = -1e3
let fine_steps = 0
let step_bands = vector(2)
let step_bands[0] = b1g
let step_bands[1] = b600
let segment_vb = vector(32) * 0
let segment_points = 0
let step_band_index = 0
if (b1g < 0) | (b600 < 0)
  let step_band_index = 2
end
while step_band_index < 2
  let code_band = step_bands[step_band_index]
  alter vband_code dc = $&code_band
  alter vfine_code dc = 0
  tran 1 32 0 1

* HOLD ENDS
* The hold of segment end k ends on the breakpoint at k + 1 s, the first time point past k + 1 - 1 us.
  let segment_points = 0
  let hold_time = time
  let hold_vb = v(xosc.vb)
  let point = 0
  while point < length(hold_time)
    if (segment_points < 32) & (hold_time[point] > segment_points + 1 - 1e-6)
      let segment_vb[segment_points] = hold_vb[point]
      let segment_points = segment_points + 1
    end
    let point = point + 1
  end
  destroy all

  let k = 1
  while (k < 16) & (segment_points = 32)
    let segment_lsb = (segment_vb[2 * k - 1] - segment_vb[2 * k - 2]) / 63
    if segment_lsb ne 0
      let boundary_step = (segment_vb[2 * k] - segment_vb[2 * k - 1]) / segment_lsb
      if boundary_step < fine_step_min_lsb
        let fine_step_min_lsb = boundary_step
      end
      if boundary_step > fine_step_max_lsb
        let fine_step_max_lsb = boundary_step
      end
      let fine_steps = fine_steps + 1
    end
    let k = k + 1
  end
  let step_band_index = step_band_index + 1
end
if fine_steps = 30
  echo "fine_step_min_lsb = $&fine_step_min_lsb"
  echo "fine_step_max_lsb = $&fine_step_max_lsb"
end
* END MEASURE

rusage time
.endc
.end
