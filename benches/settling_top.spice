* Guelo settling-run top: detectors, pump and bias on transistors, oscillator and divider behavioural

* The behavioural oscillator, output buffer and divider exist only for the settling run of the
* loop and wake benches. guelo/settling.py fits their parameters to the transistor cells at the
* corner of the run and writes them as .param lines before this file is included.

.subckt oscdiv_model vprop vcm band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ en n0 n1 n2 n3 n4 restart fdiv vdd vss

* LOOP RESISTOR AND SHUNT CAPACITOR
rloop vprop vcm {model_r}
cshunt vprop vss {model_c}

* PROPORTIONAL POLE
bdelta delta vss v = v(vprop) - v(vcm)
rpole delta slow 1k
cpole slow vss {model_tau / 1k}

* CODES
bband bandcode vss v = (v(band0) > {model_vdd / 2}) + 2 * (v(band1) > {model_vdd / 2})
+ + 4 * (v(band2) > {model_vdd / 2}) + 8 * (v(band3) > {model_vdd / 2})
+ + 16 * (v(band4) > {model_vdd / 2}) + 32 * (v(band5) > {model_vdd / 2})
bfine finecode vss v = (v(fine0) > {model_vdd / 2}) + 2 * (v(fine1) > {model_vdd / 2})
+ + 4 * (v(fine2) > {model_vdd / 2}) + 8 * (v(fine3) > {model_vdd / 2})
+ + 16 * (v(fine4) > {model_vdd / 2}) + 32 * (v(fine5) > {model_vdd / 2})
+ + 64 * (v(fine6) > {model_vdd / 2}) + 128 * (v(fine7) > {model_vdd / 2})
+ + 256 * (v(fine8) > {model_vdd / 2}) + 512 * (v(fine9) > {model_vdd / 2})
bratio ratio vss v = (v(n0) > {model_vdd / 2}) + 2 * (v(n1) > {model_vdd / 2})
+ + 4 * (v(n2) > {model_vdd / 2}) + 8 * (v(n3) > {model_vdd / 2})
+ + 16 * (v(n4) > {model_vdd / 2})

* OUTPUT FREQUENCY IN GHZ
* f = (f0 + band step + fine step) x exp(g1 dv + g2 dv^2 + g3 dv^3), dv through the proportional pole.
* dv is clamped to the 0.9 V that vprop can move about vcm, because gmin stepping once drove it far
* enough for a negative g3 to overflow the exponential.
bdv dv vss v = min(max(v(slow), -0.9), 0.9)
bfreq freq vss v = ({model_f0} + {model_band_step} * (v(bandcode) - {model_band0})
+ + {model_fine_step} * (v(finecode) - {model_fine0}))
+ * exp({model_g1} * v(dv) + {model_g2} * v(dv)^2 + {model_g3} * v(dv)^3) / 1e9

* DIVIDER PHASE IN DIVIDER CYCLES
* The phase runs at f / N while en is high and restart low, and is pulled to its start value
* otherwise. From a ring started with en, as at a wake, the first rising edge of fdiv comes
* N + model_start_cycles ring periods and model_start_delay after en, which is where the transistor
* ring, outbuf and divider put it. After a restart on a running ring it comes N + 1 ring periods
* after restart falls, the divider's restart latency.
brun run vss v = (v(en) > {model_vdd / 2}) * (v(restart) < {model_vdd / 2})
bstart start vss v = v(en) > {model_vdd / 2} ? -(max(v(ratio), 1) + 1) / max(v(ratio), 1)
+ : -(max(v(ratio), 1) + {model_start_cycles} + {model_start_delay * 1e9} * v(freq)) / max(v(ratio), 1)
bphase vss phase i = v(run) > 0.5 ? v(freq) / max(v(ratio), 1) : (v(start) - v(phase)) * 1
cphase phase vss 1n

* DIVIDER OUTPUT
* rising at every whole phase from 0 on, edges of about 50 ps, driven through 100 ohm into 300 fF;
* the start values lie near -1, so the output is held low up to a quarter cycle before phase 0
bfdiv fdivi vss v = {model_vdd / 2} * (1 + tanh(150 * sin(2 * pi * v(phase)))) * (v(phase) > -0.25 ? 1 : 0)
rfdiv fdivi fdiv 100
cfdiv fdiv vss 300f

.ends oscdiv_model


* The ports are those of guelo_analog followed by the upper fine bits, which the behavioural oscillator
* reads as a binary code in place of the fine units' on, off and sel lines. filter_on ends at the port,
* because the behavioural oscillator has no reference filter.
.subckt guelo_settling vdd vss ref
+ osc_en div_en pump_en div_restart pfd_rst lsi_preset_acq force_up force_dn filter_on
+ band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ gain0 gain1 gain2 n0 n1 n2 n3 n4
+ clk_out fdiv late gear up dn
+ fine6 fine7 fine8 fine9

* BIAS
xbias vdd vss ibias_osc ibias_pump ibias_lsi vcm bias
rosc ibias_osc vdd 100k

* DETECTORS
xpfd ref fdiv pfd_rst up upb dn dnb vdd vss pfd
xbbpd ref fdiv late vdd vss bbpd
xlsi up dn ref lsi_preset_acq ibias_lsi gear vdd vss lsi

* PROPORTIONAL PATH
xpump up upb dn dnb gear gain0 gain1 gain2 force_up force_dn pump_en ibias_pump vprop vdd vss pump

* OSCILLATOR, OUTPUT BUFFER AND DIVIDER
xmodel vprop vcm band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ osc_en n0 n1 n2 n3 n4 div_restart fdiv vdd vss oscdiv_model
vclk clk_out vss 0

.ends guelo_settling
