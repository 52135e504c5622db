* Guelo analog top: the eight leaf cells wired as the loop

.subckt guelo_analog vdd vss ref
+ osc_en div_en pump_en div_restart pfd_rst lsi_preset_acq force_up force_dn
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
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
xosc vprop vcm ibias_osc band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ osc_en pump_en outp outn vdd vss osc
xoutbuf outp outn div_en clk_out vdd vss outbuf

* FEEDBACK DIVIDER
xdiv clk_out n0 n1 n2 n3 n4 div_en div_restart fdiv vdd vss div

.ends guelo_analog
