* guelo_ctrl co-simulated behind kit cells: integral steps, gear change, standby and wake
* Run from the project root after make cosim, with SIGNOFF_HEADER naming a corner header.
* d_cosim opens a relative simulation path from the working folder only, so the deck
* works from the root alone. A deck run elsewhere needs the absolute path.

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLIES
vddd vddd 0 {vdd}
vssd vssd 0 0

* REFERENCE 50 MHz through a kit inverter, rising edges at 10 ns + k 20 ns
vrefsrc refsrc 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
xrefinv refsrc vssd vssd vddd vddd ref sky130_fd_sc_hd__inv_2

* BBPD STAND-IN: a kit mux picks a level or a toggle, 0.5 ns after the ref edges
* late 1 to 1.63 us, 0 to 2.29 us, 1 to 4.27 us, then toggling each cycle
vlatelevel latelevel 0 pwl(0 {vdd} 1.6305u {vdd} 1.6306u 0 2.2905u 0 2.2906u {vdd})
vlatetoggle latetoggle 0 pulse(0 {vdd} 4.2705u 50p 50p 19.95n 40n)
vlatesel latesel 0 pwl(0 0 4.2705u 0 4.2706u {vdd})
xlatemux latelevel latetoggle latesel vssd vssd vddd vddd late sky130_fd_sc_hd__mux2_1

* LSI STAND-IN: tracking from 2.165 us
vgearsrc gearsrc 0 pwl(0 0 2.165u 0 2.1651u {vdd})
rgear gearsrc gear 1k

* DIVIDER STAND-IN: fdiv held low, sampled only
vfdivsrc fdivsrc 0 0
rfdiv fdivsrc fdiv 1k

* BENCH CONTROLS: reset release, first wake with preset load, standby and second wake
* The CTRL write of 130 ns waits out the logic's power-on wait, so the first wake comes at 1.07 us.
vrstsrc rstsrc 0 pwl(0 0 45n 0 45.1n {vdd})
vstbsrc stbsrc 0 pwl(0 {vdd} 105n {vdd} 105.1n 0 4.605u 0 4.6051u {vdd} 4.805u {vdd} 4.8051u 0)
vloadsrc loadsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
rrst rstsrc rst_n 1k
rstb stbsrc standby 1k
rload loadsrc load 1k

* ANALOG TO DIGITAL: every line ends on a kit buffer
xbref ref vssd vssd vddd vddd ref_k sky130_fd_sc_hd__buf_2
xblate late vssd vssd vddd vddd late_k sky130_fd_sc_hd__buf_2
xbgear gear vssd vssd vddd vddd gear_k sky130_fd_sc_hd__buf_2
xbfdiv fdiv vssd vssd vddd vddd fdiv_k sky130_fd_sc_hd__buf_2
xbrst rst_n vssd vssd vddd vddd rst_n_k sky130_fd_sc_hd__buf_2
xbstb standby vssd vssd vddd vddd standby_k sky130_fd_sc_hd__buf_2
xbload load vssd vssd vddd vddd load_k sky130_fd_sc_hd__buf_2
atodig [ref_k late_k gear_k fdiv_k rst_n_k standby_k load_k] [ref_d late_d gear_d fdiv_d rst_n_d standby_d load_d] todig
.model todig adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)

* REGISTER STAND-INS: enable 1, band 40, fine 500, gain 5, n 20
ahi hi pullhi
alo lo pulllo
.model pullhi d_pullup
.model pulllo d_pulldown

* LOGIC: din[31] first, then dout[35] and dline[57] first; the dline lines are left open
acore [ref_d late_d gear_d fdiv_d rst_n_d hi standby_d load_d
+ hi lo hi lo lo lo
+ lo hi hi hi hi hi lo hi lo lo
+ hi lo hi
+ hi lo hi lo lo]
+ [filter_on_d osc_en_d div_en_d pump_en_d div_restart_d pfd_rst_d lsi_preset_acq_d force_up_d force_dn_d
+ locked_d gear_sync_d fine_limit_d
+ band5_d band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ gain2_d gain1_d gain0_d n4_d n3_d n2_d n1_d n0_d
+ bandn5_d bandn4_d bandn3_d bandn2_d bandn1_d bandn0_d finen5_d finen4_d finen3_d finen2_d finen1_d finen0_d
+ fon14_d fon13_d fon12_d fon11_d fon10_d fon9_d fon8_d fon7_d fon6_d fon5_d fon4_d fon3_d fon2_d fon1_d fon0_d
+ foff15_d foff14_d foff13_d foff12_d foff11_d foff10_d foff9_d foff8_d foff7_d foff6_d foff5_d foff4_d foff3_d foff2_d foff1_d
+ fsel15_d fsel14_d fsel13_d fsel12_d fsel11_d fsel10_d fsel9_d fsel8_d fsel7_d fsel6_d fsel5_d fsel4_d fsel3_d fsel2_d fsel1_d fsel0_d] guelo_ctrl
.model guelo_ctrl d_cosim simulation="build/cosim/guelo_ctrl_cosim.so" delay=100p

* DIGITAL TO ANALOG: every line leaves through a kit buffer
atoana [filter_on_d osc_en_d div_en_d pump_en_d div_restart_d pfd_rst_d lsi_preset_acq_d force_up_d force_dn_d
+ locked_d gear_sync_d fine_limit_d
+ band5_d band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ gain2_d gain1_d gain0_d n4_d n3_d n2_d n1_d n0_d]
+ [filter_on_b osc_en_b div_en_b pump_en_b div_restart_b pfd_rst_b lsi_preset_acq_b force_up_b force_dn_b
+ locked_b gear_sync_b fine_limit_b
+ band5_b band4_b band3_b band2_b band1_b band0_b
+ fine9_b fine8_b fine7_b fine6_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b
+ gain2_b gain1_b gain0_b n4_b n3_b n2_b n1_b n0_b] toana
.model toana dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

.subckt outbuf in out vssd vddd
xbuf in vssd vssd vddd vddd out sky130_fd_sc_hd__buf_2
cload out vssd 5f
.ends outbuf

xfilter_on filter_on_b filter_on vssd vddd outbuf
xosc_en osc_en_b osc_en vssd vddd outbuf
xdiv_en div_en_b div_en vssd vddd outbuf
xpump_en pump_en_b pump_en vssd vddd outbuf
xdiv_restart div_restart_b div_restart vssd vddd outbuf
xpfd_rst pfd_rst_b pfd_rst vssd vddd outbuf
xlsi_preset_acq lsi_preset_acq_b lsi_preset_acq vssd vddd outbuf
xforce_up force_up_b force_up vssd vddd outbuf
xforce_dn force_dn_b force_dn vssd vddd outbuf
xlocked locked_b locked vssd vddd outbuf
xgear_sync gear_sync_b gear_sync vssd vddd outbuf
xfine_limit fine_limit_b fine_limit vssd vddd outbuf
xband5 band5_b band5 vssd vddd outbuf
xband4 band4_b band4 vssd vddd outbuf
xband3 band3_b band3 vssd vddd outbuf
xband2 band2_b band2 vssd vddd outbuf
xband1 band1_b band1 vssd vddd outbuf
xband0 band0_b band0 vssd vddd outbuf
xfine9 fine9_b fine9 vssd vddd outbuf
xfine8 fine8_b fine8 vssd vddd outbuf
xfine7 fine7_b fine7 vssd vddd outbuf
xfine6 fine6_b fine6 vssd vddd outbuf
xfine5 fine5_b fine5 vssd vddd outbuf
xfine4 fine4_b fine4 vssd vddd outbuf
xfine3 fine3_b fine3 vssd vddd outbuf
xfine2 fine2_b fine2 vssd vddd outbuf
xfine1 fine1_b fine1 vssd vddd outbuf
xfine0 fine0_b fine0 vssd vddd outbuf
xgain2 gain2_b gain2 vssd vddd outbuf
xgain1 gain1_b gain1 vssd vddd outbuf
xgain0 gain0_b gain0 vssd vddd outbuf
xn4 n4_b n4 vssd vddd outbuf
xn3 n3_b n3 vssd vddd outbuf
xn2 n2_b n2 vssd vddd outbuf
xn1 n1_b n1 vssd vddd outbuf
xn0 n0_b n0 vssd vddd outbuf

.control
set num_threads=1
tran 20p 4.96u 0 20p

* codes read on the buffered nets, 5 ns after a ref rising edge
let half = 0.9
let finecode = (v(fine0) gt half) + 2*(v(fine1) gt half) + 4*(v(fine2) gt half) + 8*(v(fine3) gt half) + 16*(v(fine4) gt half) + 32*(v(fine5) gt half) + 64*(v(fine6) gt half) + 128*(v(fine7) gt half) + 256*(v(fine8) gt half) + 512*(v(fine9) gt half)
let bandcode = (v(band0) gt half) + 2*(v(band1) gt half) + 4*(v(band2) gt half) + 8*(v(band3) gt half) + 16*(v(band4) gt half) + 32*(v(band5) gt half)
let gaincode = (v(gain0) gt half) + 2*(v(gain1) gt half) + 4*(v(gain2) gt half)
let ncode = (v(n0) gt half) + 2*(v(n1) gt half) + 4*(v(n2) gt half) + 8*(v(n3) gt half) + 16*(v(n4) gt half)

* filter in from the first wake on, and the first wake against the power-on wait
meas tran filter_wait find v(filter_on) at=1.05u
meas tran filter_run find v(filter_on) at=1.115u
meas tran filter_standby find v(filter_on) at=4.71u
meas tran t_first_wake when v(div_restart)=0.9 fall=1
meas tran t_rst when v(rst_n)=0.9 rise=1

* presets after the first wake
meas tran band_run find bandcode at=1.115u
meas tran gain_run find gaincode at=1.115u
meas tran n_run find ncode at=1.115u

* acquisition, late = 1 then 0, 24 cycles each
meas tran fine_a0 find finecode at=1.135u
meas tran fine_a1 find finecode at=1.615u
meas tran fine_b0 find finecode at=1.655u
meas tran fine_b1 find finecode at=2.135u
meas tran t_acq1 when v(fine0)=0.9 cross=1 td=1.16u
meas tran t_acq2 when v(fine0)=0.9 cross=2 td=1.16u

* tracking, late = 1, 98 cycles
meas tran t_gear when v(gear)=0.9 rise=1
meas tran t_gear_sync when v(gear_sync)=0.9 rise=1
meas tran fine_c0 find finecode at=2.295u
meas tran fine_c1 find finecode at=4.255u
meas tran t_trk1 when v(fine0)=0.9 cross=1 td=2.36u
meas tran t_trk2 when v(fine0)=0.9 cross=2 td=2.36u

* late toggling, then standby
meas tran fine_d0 find finecode at=4.275u
meas tran fine_d1 find finecode at=4.595u
meas tran fine_s0 find finecode at=4.615u
meas tran fine_s1 find finecode at=4.795u
meas tran osc_standby find v(osc_en) at=4.71u
meas tran pfd_rst_standby find v(pfd_rst) at=4.71u
meas tran restart_standby find v(div_restart) at=4.71u
meas tran lsi_standby find v(lsi_preset_acq) at=4.71u
meas tran locked_end find v(locked) at=4.95u

* second wake: release times against the ref edge just before
meas tran t_stb_fall when v(standby)=0.9 fall=2
meas tran t_osc_on when v(osc_en)=0.9 rise=2
meas tran t_restart_off when v(div_restart)=0.9 fall=2
meas tran t_pfd_off when v(pfd_rst)=0.9 fall=2
meas tran t_lsi_off when v(lsi_preset_acq)=0.9 fall=2
let t_look = t_osc_on - 5n
meas tran t_ref_osc when v(ref)=0.9 rise=1 td=$&t_look
let t_look = t_restart_off - 5n
meas tran t_ref_restart when v(ref)=0.9 rise=1 td=$&t_look
let t_look = t_pfd_off - 5n
meas tran t_reffall_pfd when v(ref)=0.9 fall=1 td=$&t_look
meas tran fine_w0 find finecode at=4.815u
meas tran fine_w1 find finecode at=4.955u

* FIGURES
let acq_up_step = (fine_a1 - fine_a0)/24
let acq_down_step = (fine_b1 - fine_b0)/24
let acq_cycles_per_code = (t_acq2 - t_acq1)/20n
let gear_sync_delay_cycles = (t_gear_sync - t_gear)/20n
let track_up_step = (fine_c1 - fine_c0)/98
let track_cycles_per_code = (t_trk2 - t_trk1)/20n
let toggle_drift = fine_d1 - fine_d0
let standby_drift = fine_s1 - fine_s0
let wake_drift = fine_w1 - fine_s1
let osc_on_after_ref_ps = (t_osc_on - t_ref_osc)/1p
let restart_after_osc_cycles = (t_restart_off - t_osc_on)/20n
let restart_after_ref_ps = (t_restart_off - t_ref_restart)/1p
let pfd_after_reffall_ps = (t_pfd_off - t_reffall_pfd)/1p
let pfd_after_restart_ns = (t_pfd_off - t_restart_off)/1n
let lsi_minus_pfd_ps = (t_lsi_off - t_pfd_off)/1p
let first_wake_after_rst_cycles = (t_first_wake - t_rst)/20n
print band_run gain_run n_run fine_a0 fine_a1 fine_b1 fine_c1 fine_d1 fine_s1 fine_w1
print acq_up_step acq_down_step acq_cycles_per_code gear_sync_delay_cycles track_up_step track_cycles_per_code
print toggle_drift standby_drift wake_drift osc_standby pfd_rst_standby restart_standby lsi_standby locked_end
print t_stb_fall t_ref_osc t_osc_on t_ref_restart t_restart_off t_reffall_pfd t_pfd_off t_lsi_off
print osc_on_after_ref_ps restart_after_osc_cycles restart_after_ref_ps pfd_after_reffall_ps pfd_after_restart_ns lsi_minus_pfd_ps
print filter_wait filter_run filter_standby first_wake_after_rst_cycles
rusage time
.endc
.end
