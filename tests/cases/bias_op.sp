Guelo bias operating point into the input diodes of its consumers

* SUPPLY
vsup vdd 0 {vdd}

* BIAS UNDER TEST
xbias vdd 0 bosc bpump blsi vcm bias

* CONSUMER INPUT DIODES: osc XM1, pump XMPD, lsi XMB1
vsense_osc dosc bosc 0
xdosc dosc dosc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
vsense_pump dpump bpump 0
xdpump dpump dpump vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
vsense_lsi dlsi blsi 0
xdlsi dlsi dlsi vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op

* FIGURES
let ibias_osc_ua = i(vsense_osc) * 1e6
let ibias_pump_ua = i(vsense_pump) * 1e6
let ibias_lsi_ua = i(vsense_lsi) * 1e6
let vcm_v = v(vcm)
echo "ibias_osc_ua = $&ibias_osc_ua"
echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_lsi_ua = $&ibias_lsi_ua"
echo "vcm_v = $&vcm_v"
rusage time
.endc
.end
