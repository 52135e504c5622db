Guelo lsi bench, preset release at both ref phases, wake at 1% duty and the 1 ns phase step
.csparam vddc = {vdd}

* SUPPLIES: cell on vdd, bench drivers on their own supply
vsup vdd 0 {vdd}
vddd vddd 0 {vdd}
vssd vssd 0 0

* CELL UNDER TEST
iibias ibias 0 2u
xdut up dn ref preset_acq ibias gear vdd 0 lsi
cgear gear 0 10f

* REFERENCE 50 MHz, rising edges at 10 ns + k 20 ns
vref ref_a 0 pulse(0 {vdd} 10n 5p 5p 9.995n 20n)
xbuf_ref ref_a vssd vssd vddd vddd ref sky130_fd_sc_hd__buf_2

* PFD PULSES: up and dn 200 ps at each rising ref edge, 1% duty
vdn dn_a 0 pulse(0 {vdd} 10n 5p 5p 195p 20n)
xbuf_dn dn_a vssd vssd vddd vddd dn sky130_fd_sc_hd__buf_2
vup up_base 0 pulse(0 {vdd} 10n 5p 5p 195p 20n)

* 1 ns PHASE STEP: up lengthened by 1.0 x 0.78^k ns for 20 cycles from 2170 ns
* The extension is in series with the base pulse and starts as the base pulse falls, so the
* two ramps cancel and up stays high.
vup_step up_a up_base pwl(
+ 0 0 2170.2000n 0 2170.2050n {vdd} 2171.2000n {vdd} 2171.2050n 0 2190.2000n 0 2190.2050n {vdd}
+ 2190.9800n {vdd} 2190.9850n 0 2210.2000n 0 2210.2050n {vdd} 2210.8084n {vdd} 2210.8134n 0
+ 2230.2000n 0 2230.2050n {vdd} 2230.6746n {vdd} 2230.6796n 0 2250.2000n 0 2250.2050n {vdd}
+ 2250.5702n {vdd} 2250.5752n 0 2270.2000n 0 2270.2050n {vdd} 2270.4887n {vdd} 2270.4937n 0
+ 2290.2000n 0 2290.2050n {vdd} 2290.4252n {vdd} 2290.4302n 0 2310.2000n 0 2310.2050n {vdd}
+ 2310.3757n {vdd} 2310.3807n 0 2330.2000n 0 2330.2050n {vdd} 2330.3370n {vdd} 2330.3420n 0
+ 2350.2000n 0 2350.2050n {vdd} 2350.3069n {vdd} 2350.3119n 0 2370.2000n 0 2370.2050n {vdd}
+ 2370.2834n {vdd} 2370.2884n 0 2390.2000n 0 2390.2050n {vdd} 2390.2650n {vdd} 2390.2700n 0
+ 2410.2000n 0 2410.2050n {vdd} 2410.2507n {vdd} 2410.2557n 0 2430.2000n 0 2430.2050n {vdd}
+ 2430.2396n {vdd} 2430.2446n 0 2450.2000n 0 2450.2050n {vdd} 2450.2309n {vdd} 2450.2359n 0
+ 2470.2000n 0 2470.2050n {vdd} 2470.2241n {vdd} 2470.2291n 0 2490.2000n 0 2490.2050n {vdd}
+ 2490.2188n {vdd} 2490.2238n 0 2510.2000n 0 2510.2050n {vdd} 2510.2146n {vdd} 2510.2196n 0
+ 2530.2000n 0 2530.2050n {vdd} 2530.2114n {vdd} 2530.2164n 0 2550.2000n 0 2550.2050n {vdd}
+ 2550.2089n {vdd} 2550.2139n 0)
xbuf_up up_a vssd vssd vddd vddd up sky130_fd_sc_hd__buf_2

* PRESET: released 300 ps after a rising ref edge (110 ns), set again at 430 ns, then
* released 300 ps after a falling ref edge (640 ns)
vpreset preset_a 0 pwl(0 {vdd} 110.3n {vdd} 110.305n 0 430n 0 430.005n {vdd} 640.3n {vdd} 640.305n 0)
xbuf_preset preset_a vssd vssd vddd vddd preset_acq sky130_fd_sc_hd__buf_2

.option method=trap
.control
set num_threads=1
tran 20p 2.87u 0 50p

* MEASURE GEAR AND VA
let vhalf = vddc / 2
let release_rising = 110.3025e-9
let release_falling = 640.3025e-9
let step_start = 2170e-9
let step_end = 2570e-9

* A run that stops early shows no transitions in the windows it never reached, and a max
* over a window past its end reads 0 V without an error. A count or peak is therefore
* printed only when the run has passed the end of its window. The last time point can
* fall short of the stop time by rounding, hence the 1 ps.
let reached = time[length(time) - 1] + 1e-12

* GEAR TRANSITIONS, counted on the samples so that no measure can fail
let high = v(gear) gt vhalf
let last = length(high) - 1
let change = abs(high[1,$&last] - high[0,$&last - 1])
let t = time[1,$&last]
let in_rising = (t gt release_rising) * (t le release_rising + 300e-9)
let in_falling = (t gt release_falling) * (t le release_falling + 300e-9)
let in_step = (t gt step_start) * (t le step_end + 300e-9)
let glitches_rising = floor(mean(change * in_rising) * length(change) + 0.5)
let glitches_falling = floor(mean(change * in_falling) * length(change) + 0.5)
let preset_glitches = glitches_rising + glitches_falling
let step_trips = floor(mean(change * in_step) * length(change) + 0.5)

* WAKE: a failed measure leaves trise at 1 s
let trise = 1
meas tran trise when v(gear)=$&vhalf rise=1 from=$&release_falling
let wake_tracking_ns = (trise - release_falling) * 1e9

* LEVELS
meas tran va_preset_v find v(xdut.va) at=640e-9
meas tran va_tracking_v find v(xdut.va) at=2170e-9
if reached ge 2870e-9
  meas tran va_step_peak_v max v(xdut.va) from=2170e-9 to=2870e-9
end
meas tran gear_step_start_v find v(gear) at=2165e-9

* FIGURES
if reached ge release_rising + 300e-9
  echo "glitches_rising = $&glitches_rising"
end
if reached ge release_falling + 300e-9
  echo "glitches_falling = $&glitches_falling"
  echo "preset_glitches = $&preset_glitches"
end
echo "wake_tracking_ns = $&wake_tracking_ns"
if reached ge step_end + 300e-9
  echo "step_trips = $&step_trips"
end
echo "va_preset_v = $&va_preset_v"
echo "va_tracking_v = $&va_tracking_v"
if reached ge 2870e-9
  echo "va_step_peak_v = $&va_step_peak_v"
end
echo "gear_step_start_v = $&gear_step_start_v"
* END MEASURE
rusage time
.endc
.end
