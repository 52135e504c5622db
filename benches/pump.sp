Guelo pump bench, gain code in the acquisition gear with force_up

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 bosc bpump blsi vcm bias
xlosc bosc bosc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=16 m=16
xllsi blsi blsi vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2

* PUMP UNDER TEST
.param code=0 force_up=1 force_dn=0 gear=0
xdut up upb dn dnb gear gain0 gain1 gain2 force_up force_dn en bpump iprop vdd 0 pump

* OSC LOAD, IPROP HELD AT VCM
xrprop iprop vcm 0 sky130_fd_pr__res_high_po W=1 L=76 mult=1 m=1
xcprop iprop 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
vhold iprop vcm 0

* CONTROLS THROUGH 1 KOHM
vup up_s 0 0
vupb upb_s 0 {vdd}
vdn dn_s 0 0
vdnb dnb_s 0 {vdd}
vgear gear_s 0 {vdd*gear}
vgain0 gain0_s 0 {vdd*(code-2*floor(code/2))}
vgain1 gain1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vgain2 gain2_s 0 {vdd*floor(code/4)}
vforce_up force_up_s 0 {vdd*force_up}
vforce_dn force_dn_s 0 {vdd*force_dn}
ven en_s 0 {vdd}
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
rgear gear_s gear 1k
rgain0 gain0_s gain0 1k
rgain1 gain1_s gain1 1k
rgain2 gain2_s gain2 1k
rforce_up force_up_s force_up 1k
rforce_dn force_dn_s force_dn 1k
ren en_s en 1k

.control
set num_threads=1

* MEASURE GAIN CODES
* forced up, each gain code
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  op

* a failed op leaves an empty plot, and the code then reads as no current
  let ip_code{$k}_ua = 0
  let ip_code{$k}_ua = i(vhold)*1e6
  let ip_error_pct = abs(ip_code{$k}_ua/(1.25*($k + 4)) - 1)*100
  print ip_code{$k}_ua
  print ip_error_pct
end

* forced down at code 4
alterparam code = 4
alterparam force_up = 0
alterparam force_dn = 1
reset
op
let ip_down_ua = -i(vhold)*1e6
print ip_down_ua
* END MEASURE

rusage time
.endc
.end
