* powerup bench: ring frequency at the first band count after a supply ramp
.csparam vddc = {vdd}

* SUPPLIES, 0 to vdd over 1 us, reset released at the end of the ramp
vsup vdd 0 pwl(0 0 1u {vdd})
vdv vprop vcm dc 0

* BIAS, on its own supply as in the osc bench
vbias vddbias 0 pwl(0 0 1u {vdd})
xbias vddbias 0 ibias_osc ibias_pump ibias_lsi vcm bias
rpump vddbias ibias_pump 100k
rlsi vddbias ibias_lsi 100k

* ENABLE, one reference edge after the search start, 100 ps edge through 1 kohm
ven enr 0 pwl(0 0 2.02u 0 2.0201u {vdd})
ren enr en 1k
ikick outn outp pwl(0 0 1 0)

* FILTER LINE, bypassed from reset through the search and the gain trim
vfilter filter_on 0 0

* CODES
* Every code line of the DAC, each set in the control block as the logic drives it.
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0
vbandn0 bandn0 0 0
vbandn1 bandn1 0 0
vbandn2 bandn2 0 0
vbandn3 bandn3 0 0
vbandn4 bandn4 0 0
vbandn5 bandn5 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfinen0 finen0 0 0
vfinen1 finen1 0 0
vfinen2 finen2 0 0
vfinen3 finen3 0 0
vfinen4 finen4 0 0
vfinen5 finen5 0 0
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
vfoff1 foff1 0 0
vfoff2 foff2 0 0
vfoff3 foff3 0 0
vfoff4 foff4 0 0
vfoff5 foff5 0 0
vfoff6 foff6 0 0
vfoff7 foff7 0 0
vfoff8 foff8 0 0
vfoff9 foff9 0 0
vfoff10 foff10 0 0
vfoff11 foff11 0 0
vfoff12 foff12 0 0
vfoff13 foff13 0 0
vfoff14 foff14 0 0
vfoff15 foff15 0 0
vfsel0 fsel0 0 0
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
+ en filter_on outp outn vdd 0 osc
vbuf vddbuf 0 pwl(0 0 1u {vdd})
xbuf outp outn en clk vddbuf 0 outbuf
cclk clk 0 50f

* The osc bench's nodesets, for the settled run's operating point at full supply.
.nodeset v(xosc.s1)=0.4 v(xosc.s2)=0.4 v(xosc.pd)=0.8
.nodeset v(xosc.t86)=0.15 v(xosc.t87)=0.15 v(xosc.t88)=0.1 v(xosc.t90)=0.1 v(xosc.t92)=0.1
.nodeset v(xosc.t94)=0.1 v(xosc.t96)=0.1 v(xosc.t98)=0.1

* With the default trtol of 7 the ring's 10 ns windows scattered by up to 0.06% at ff, in both runs.
.option method=trap noopiter trtol=1
.control
set num_threads=1

* MEASURE FIRST COUNT
* The settled run starts at the search codes from its own operating point with the ring kicked, as the
* code step of the osc bench does, and is read from 40 ns, where such a start is within 0.005% of its
* frequency at 150 ns. The power-up run ramps both supplies with the code lines, which hold the reset
* codes (band 32, fine 512) until the search starts on the reference edge at 2.00 us and moves fine to
* 256, and it ends with the first count's opening periods. Both transients leave the largest step to
* the truncation error (tstep 1 ns), so the 2 us before the ring starts take a few hundred points, and
* the ring then takes about 60 points a period in both runs.
save all @m.xosc.xm17.msky130_fd_pr__nfet_01v8[id] @m.xosc.xm17.msky130_fd_pr__nfet_01v8[gm]
let wake_at = 2.02e-6
let count_from = 2.16e-6
let count_to = 2.17e-6
let window_mhz = vector(2) * 0
let nd_first = 0
let nd_settled = 0
let gm_ratio = 0
let nd_settle_us = 0
let reset_band = 32
let reset_fine = 512
let search_band = 32
let search_fine = 256
let run = 0
while run < 2

* SOURCES OF THE RUN
* A line reaches its reset level with the supply over 1 us and steps to its search level at 2.00 us.
* The settled run holds every line at its search level from the start.
  let ramp = run
  let window_from = 40e-9
  let window_to = 50e-9
  let run_stop = 50.37e-9
  if ramp = 1
    let window_from = count_from
    let window_to = count_to
    let run_stop = 2.1707e-6
  end
  let held = (1 - ramp) * vddc
  alter @vsup[pwl] = [ 0 $&held 1u $&vddc ]
  alter @vbias[pwl] = [ 0 $&held 1u $&vddc ]
  alter @vbuf[pwl] = [ 0 $&held 1u $&vddc ]
  alter @ven[pwl] = [ 0 $&held 2.02u $&held 2.0201u $&vddc ]
  let kick = (1 - ramp) * 20e-6
  alter @ikick[pwl] = [ 0 0 10p $&kick 30p $&kick 40p 0 ]
  let k = 0
  while k < 6
    let search_level = (floor(search_band / 2^k) - 2 * floor(search_band / 2^(k + 1))) * vddc
    let reset_level = (floor(reset_band / 2^k) - 2 * floor(reset_band / 2^(k + 1))) * vddc
    let reset_level = ramp * reset_level + (1 - ramp) * search_level
    let start_level = (1 - ramp) * search_level
    alter @vband{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    let search_level = vddc - search_level
    let reset_level = vddc - reset_level
    let start_level = (1 - ramp) * search_level
    alter @vbandn{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    let search_level = (floor(search_fine / 2^k) - 2 * floor(search_fine / 2^(k + 1))) * vddc
    let reset_level = (floor(reset_fine / 2^k) - 2 * floor(reset_fine / 2^(k + 1))) * vddc
    let reset_level = ramp * reset_level + (1 - ramp) * search_level
    let start_level = (1 - ramp) * search_level
    alter @vfine{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    let search_level = vddc - search_level
    let reset_level = vddc - reset_level
    let start_level = (1 - ramp) * search_level
    alter @vfinen{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    let k = k + 1
  end
  let search_unit = floor(search_fine / 64)
  let reset_unit = ramp * floor(reset_fine / 64) + (1 - ramp) * search_unit
  let k = 0
  while k < 16
    let search_level = (k eq search_unit) * vddc
    let reset_level = (k eq reset_unit) * vddc
    let start_level = (1 - ramp) * search_level
    alter @vfsel{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    if k < 15
      let search_level = (k lt search_unit) * vddc
      let reset_level = (k lt reset_unit) * vddc
      let start_level = (1 - ramp) * search_level
      alter @vfon{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    end
    if k > 0
      let search_level = (k gt search_unit) * vddc
      let reset_level = (k gt reset_unit) * vddc
      let start_level = (1 - ramp) * search_level
      alter @vfoff{$&k}[pwl] = [ 0 $&start_level 1u $&reset_level 2u $&reset_level 2.00005u $&search_level ]
    end
    let k = k + 1
  end
  tran 1n $&run_stop

* RISING CROSSINGS IN THE WINDOW
* Crossings are interpolated between time points, and the frequency is read over the whole periods
* between the first and the last rising crossing in the window.
  let d = v(outp) - v(outn)
  let t = time
  let last_point = length(d) - 1
  let d_now = d[1, last_point]
  let d_before = d[0, last_point - 1]
  let t_now = t[1, last_point]
  let t_before = t[0, last_point - 1]
  let rising = (d_before lt 0) * (d_now ge 0)
  let slope = (d_now - d_before) * rising + (1 - rising)
  let crossing = t_before - d_before * (t_now - t_before) / slope
  let counted = rising * (crossing ge window_from) * (crossing le window_to)
  let crossings = mean(counted) * length(counted)
  if crossings > 2
    let first_cross = vecmin(crossing * counted + (1 - counted))
    let last_cross = vecmax(crossing * counted - (1 - counted))
    let window_mhz[run] = (crossings - 1) / (last_cross - first_cross) / 1e6
  end

* ND AND ITS UNIT CURRENT
* The settled run's first point is its operating point. In the power-up run nd is read at the count's
* start, and the band base unit M17 is settled once its current, from nd's offset and the unit's own
* gm / id, stays within 0.1% of the settled run's up to the wake. The wake kicks nd by about 1 mV,
* which the bypassed filter sheds within 10 ns, and the unit's drain current itself would carry vb's
* steps at the code change and the wake.
  let nd = v(xosc.nd)
  if ramp = 0
    let nd_settled = nd[0]
    let gm_ratio = @m.xosc.xm17.msky130_fd_pr__nfet_01v8[gm][0] / @m.xosc.xm17.msky130_fd_pr__nfet_01v8[id][0]
  end
  if (ramp = 1) & (nd_settled > 0) & (gm_ratio > 0)
    let nd_now = nd[1, last_point]
    let nd_before = nd[0, last_point - 1]
    let straddles = (t_before lt count_from) * (t_now ge count_from)
    let nd_at = nd_before + (nd_now - nd_before) * (count_from - t_before) / (t_now - t_before)
    if mean(straddles) > 0
      let nd_first = mean(nd_at * straddles) / mean(straddles)
    end
    let outside = (abs(nd - nd_settled) * gm_ratio gt 1e-3) * (t le wake_at)
    let last_outside = vecmax(outside * t)
    let settled_at = vecmin(t + (t le last_outside))
    if settled_at <= wake_at
      let nd_settle_us = settled_at * 1e6
    end
  end
  destroy all
  let run = run + 1
end
if (window_mhz[0] > 0) & (window_mhz[1] > 0)
  let settled_mhz = window_mhz[0]
  let first_count_mhz = window_mhz[1]
  let powerup_error_pct = (first_count_mhz / settled_mhz - 1) * 100
  echo "first_count_mhz = $&first_count_mhz"
  echo "settled_mhz = $&settled_mhz"
  echo "powerup_error_pct = $&powerup_error_pct"
end
if (nd_first > 0) & (nd_settled > 0)
  let nd_error_mv = (nd_first - nd_settled) * 1000
  echo "nd_error_mv = $&nd_error_mv"
end
if nd_settle_us > 0
  echo "nd_settle_us = $&nd_settle_us"
end
* END MEASURE

rusage time
.endc
.end
