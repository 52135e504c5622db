* Guelo analog top: the eight leaf cells wired as the loop

.subckt guelo_analog vdd vss ref
+ osc_en div_en pump_en div_restart pfd_rst lsi_preset_acq force_up force_dn filter_on
+ band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ gain0 gain1 gain2 n0 n1 n2 n3 n4
+ clk_out fdiv late gear up dn

* BIAS
xbias vdd vss ibias_osc ibias_pump ibias_lsi vcm bias

* DETECTORS
xpfd ref fdiv pfd_rst up upb dn dnb vdd vss pfd
xbbpd ref fdiv late vdd vss bbpd
xlsi up dn ref lsi_preset_acq ibias_lsi gear vdd vss lsi

* PROPORTIONAL PATH
xpump up upb dn dnb gear gain0 gain1 gain2 force_up force_dn pump_en ibias_pump vprop vdd vss pump

* OSCILLATOR AND OUTPUT
xosc vprop vcm ibias_osc
+ band0 band1 band2 band3 band4 band5 bandn0 bandn1 bandn2 bandn3 bandn4 bandn5
+ fine0 fine1 fine2 fine3 fine4 fine5 finen0 finen1 finen2 finen3 finen4 finen5
+ fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14
+ foff1 foff2 foff3 foff4 foff5 foff6 foff7 foff8 foff9 foff10 foff11 foff12 foff13 foff14 foff15
+ fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 fsel8 fsel9 fsel10 fsel11 fsel12 fsel13 fsel14 fsel15
+ osc_en filter_on outp outn vdd vss osc
xoutbuf outp outn div_en clk_out vdd vss outbuf

* FEEDBACK DIVIDER
xdiv clk_out n0 n1 n2 n3 n4 div_en div_restart fdiv vdd vss div

.ends guelo_analog
