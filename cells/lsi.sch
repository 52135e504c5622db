v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=up}
C {ipin.sym} -500 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -500 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -500 120 0 0 {name=p4 lab=preset_acq}
C {iopin.sym} -500 160 0 0 {name=p5 lab=ibias}
C {opin.sym} -500 200 0 0 {name=p6 lab=gear}
C {iopin.sym} -500 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 280 0 0 {name=p8 lab=vss}
T {PULSE DETECT} 0 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=1x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {small, one extra load on the PFD outputs} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP1b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l5 lab=idle}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=1x}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN1a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=idle}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l17 lab=pulse}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 1940 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vdd}
T {steering complement} 1980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=pulse}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=idle}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vss}
T {BIAS AND STEERED CURRENT} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {2 uA diode, long for mirror accuracy} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=MB2 L=2 W=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l29 lab=src}
C {lab_pin.sym} 460 320 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 500 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 500 320 0 1 {name=l32 lab=vdd}
T {x6 mirror, 12 uA sets the duty scale with R} 540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 350 0 1 {name=l33 lab=va}
C {lab_pin.sym} 940 320 0 0 {name=l34 lab=idle}
C {lab_pin.sym} 980 290 0 1 {name=l35 lab=src}
C {lab_pin.sym} 980 320 0 1 {name=l36 lab=vdd}
T {into the capacitor while a pulse is on} 1020 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 320 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l38 lab=pulse}
C {lab_pin.sym} 1460 290 0 1 {name=l39 lab=src}
C {lab_pin.sym} 1460 320 0 1 {name=l40 lab=vdd}
T {dumped between pulses so the source never collapses} 1500 360 0 0 0.2 0.2 {}
T {FILTER AND PRESET LEVEL} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 640 0 0 {name=R1 W=0.35 L=260 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l41 lab=va}
C {lab_pin.sym} 0 670 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l43 lab=vss}
T {about 1.9 Mohm, va = duty x 19 V, RC about 0.39 us} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 640 0 0 {name=C1 W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 610 0 1 {name=l44 lab=va}
C {lab_pin.sym} 480 670 0 1 {name=l45 lab=vss}
T {about 200 fF} 540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l46 lab=presetb}
C {lab_pin.sym} 940 640 0 0 {name=l47 lab=preset_acq}
C {lab_pin.sym} 980 610 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 980 640 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l50 lab=presetb}
C {lab_pin.sym} 1420 640 0 0 {name=l51 lab=preset_acq}
C {lab_pin.sym} 1460 670 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1460 640 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 640 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l54 lab=preset_top}
C {lab_pin.sym} 1900 640 0 0 {name=l55 lab=presetb}
C {lab_pin.sym} 1940 610 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1940 640 0 1 {name=l57 lab=vdd}
T {preset divider on only in standby, small switch} 1980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 640 0 0 {name=R2 W=0.35 L=44 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2400 610 0 1 {name=l214 lab=preset_top}
C {lab_pin.sym} 2400 670 0 1 {name=l215 lab=va}
C {lab_pin.sym} 2380 640 0 0 {name=l216 lab=vss}
T {preset va at 0.55 vdd, inside the hysteresis at every corner} 2460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2880 640 0 0 {name=R3 W=0.35 L=68 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2880 610 0 1 {name=l217 lab=va}
C {lab_pin.sym} 2880 670 0 1 {name=l218 lab=preset_bottom}
C {lab_pin.sym} 2860 640 0 0 {name=l219 lab=vss}
T {R2 shorter than R3 || R1 to set the ratio, about 2.5 uA in standby} 2940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 640 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 610 0 1 {name=l220 lab=preset_bottom}
C {lab_pin.sym} 3340 640 0 0 {name=l221 lab=preset_acq}
C {lab_pin.sym} 3380 670 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 3380 640 0 1 {name=l223 lab=vss}
T {SCHMITT TRIGGER} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MT1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l58 lab=sch}
C {lab_pin.sym} -20 960 0 0 {name=l59 lab=va}
C {lab_pin.sym} 20 990 0 1 {name=l60 lab=ts}
C {lab_pin.sym} 20 960 0 1 {name=l61 lab=vss}
T {rising trip 1.14 to 1.28 V over corners} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MT2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l62 lab=ts}
C {lab_pin.sym} 460 960 0 0 {name=l63 lab=va}
C {lab_pin.sym} 500 990 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 500 960 0 1 {name=l65 lab=vss}
T {stacked with MT1, same size} 540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MT3 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 940 960 0 0 {name=l67 lab=sch}
C {lab_pin.sym} 980 990 0 1 {name=l68 lab=ts}
C {lab_pin.sym} 980 960 0 1 {name=l69 lab=vss}
T {feedback sets the rising trip} 1020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=MT4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l70 lab=tp}
C {lab_pin.sym} 1420 960 0 0 {name=l71 lab=va}
C {lab_pin.sym} 1460 930 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1460 960 0 1 {name=l73 lab=vdd}
T {falling trip 0.49 to 0.53 V} 1500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 960 0 0 {name=MT5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 990 0 1 {name=l74 lab=sch}
C {lab_pin.sym} 1900 960 0 0 {name=l75 lab=va}
C {lab_pin.sym} 1940 930 0 1 {name=l76 lab=tp}
C {lab_pin.sym} 1940 960 0 1 {name=l77 lab=vdd}
T {stacked with MT4, same size} 1980 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 960 0 0 {name=MT6 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 990 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2380 960 0 0 {name=l79 lab=sch}
C {lab_pin.sym} 2420 930 0 1 {name=l80 lab=tp}
C {lab_pin.sym} 2420 960 0 1 {name=l81 lab=vdd}
T {feedback sets the falling trip} 2460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 960 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 990 0 1 {name=l82 lab=schb}
C {lab_pin.sym} 2860 960 0 0 {name=l83 lab=sch}
C {lab_pin.sym} 2900 930 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2900 960 0 1 {name=l85 lab=vdd}
T {isolates the slow trigger from flip-flop kickback} 2940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 960 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 930 0 1 {name=l86 lab=schb}
C {lab_pin.sym} 3340 960 0 0 {name=l87 lab=sch}
C {lab_pin.sym} 3380 990 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3380 960 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 960 0 0 {name=MT7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 930 0 1 {name=l224 lab=sch}
C {lab_pin.sym} 3820 960 0 0 {name=l225 lab=preset_acq}
C {lab_pin.sym} 3860 990 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 3860 960 0 1 {name=l227 lab=vss}
T {preset holds the trigger in acquisition, va sits between the trips} 3900 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l90 lab=trk}
C {lab_pin.sym} -20 1280 0 0 {name=l91 lab=schb}
C {lab_pin.sym} 20 1250 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l93 lab=vdd}
T {restores the trigger polarity} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1280 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l94 lab=trk}
C {lab_pin.sym} 460 1280 0 0 {name=l95 lab=schb}
C {lab_pin.sym} 500 1310 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 500 1280 0 1 {name=l97 lab=vss}
T {FLIP-FLOP ON FALLING REF} 0 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l98 lab=ckb}
C {lab_pin.sym} -20 1600 0 0 {name=l99 lab=ref}
C {lab_pin.sym} 20 1570 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l102 lab=ckb}
C {lab_pin.sym} 460 1600 0 0 {name=l103 lab=ref}
C {lab_pin.sym} 500 1630 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1600 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1630 0 1 {name=l106 lab=ck}
C {lab_pin.sym} 940 1600 0 0 {name=l107 lab=ckb}
C {lab_pin.sym} 980 1570 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 980 1600 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l110 lab=ck}
C {lab_pin.sym} 1420 1600 0 0 {name=l111 lab=ckb}
C {lab_pin.sym} 1460 1630 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l114 lab=m}
C {lab_pin.sym} 1900 1600 0 0 {name=l115 lab=ck}
C {lab_pin.sym} 1940 1630 0 1 {name=l116 lab=trk}
C {lab_pin.sym} 1940 1600 0 1 {name=l117 lab=vss}
T {master open while ref is high} 1980 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MF2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 1 {name=l118 lab=m}
C {lab_pin.sym} 2380 1600 0 0 {name=l119 lab=ckb}
C {lab_pin.sym} 2420 1570 0 1 {name=l120 lab=trk}
C {lab_pin.sym} 2420 1600 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1600 0 0 {name=MP6a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1630 0 1 {name=l122 lab=mb}
C {lab_pin.sym} 2860 1600 0 0 {name=l123 lab=m}
C {lab_pin.sym} 2900 1570 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2900 1600 0 1 {name=l125 lab=vdd}
T {NAND, preset sets mb and the keeper then holds m low} 2940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1600 0 0 {name=MP6b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1630 0 1 {name=l126 lab=mb}
C {lab_pin.sym} 3340 1600 0 0 {name=l127 lab=presetb}
C {lab_pin.sym} 3380 1570 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 3380 1600 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MN6a L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l130 lab=mb}
C {lab_pin.sym} -20 1920 0 0 {name=l131 lab=m}
C {lab_pin.sym} 20 1950 0 1 {name=l132 lab=6x}
C {lab_pin.sym} 20 1920 0 1 {name=l133 lab=vss}
T {series pair at twice the width} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1920 0 0 {name=MN6b L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l134 lab=6x}
C {lab_pin.sym} 460 1920 0 0 {name=l135 lab=presetb}
C {lab_pin.sym} 500 1950 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 500 1920 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1920 0 0 {name=MF3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1950 0 1 {name=l138 lab=mf1}
C {lab_pin.sym} 940 1920 0 0 {name=l139 lab=mb}
C {lab_pin.sym} 980 1890 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 980 1920 0 1 {name=l141 lab=vdd}
T {master keeper while ref is low} 1020 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1920 0 0 {name=MF4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l142 lab=m}
C {lab_pin.sym} 1420 1920 0 0 {name=l143 lab=ck}
C {lab_pin.sym} 1460 1890 0 1 {name=l144 lab=mf1}
C {lab_pin.sym} 1460 1920 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1920 0 0 {name=MF5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 1 {name=l146 lab=m}
C {lab_pin.sym} 1900 1920 0 0 {name=l147 lab=ckb}
C {lab_pin.sym} 1940 1950 0 1 {name=l148 lab=mf2}
C {lab_pin.sym} 1940 1920 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1920 0 0 {name=MF6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 1 {name=l150 lab=mf2}
C {lab_pin.sym} 2380 1920 0 0 {name=l151 lab=mb}
C {lab_pin.sym} 2420 1950 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2420 1920 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1920 0 0 {name=MF7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1890 0 1 {name=l154 lab=s}
C {lab_pin.sym} 2860 1920 0 0 {name=l155 lab=ckb}
C {lab_pin.sym} 2900 1950 0 1 {name=l156 lab=mb}
C {lab_pin.sym} 2900 1920 0 1 {name=l157 lab=vss}
T {slave open while ref is low, gear moves on the falling edge} 2940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1920 0 0 {name=MF8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1950 0 1 {name=l158 lab=s}
C {lab_pin.sym} 3340 1920 0 0 {name=l159 lab=ck}
C {lab_pin.sym} 3380 1890 0 1 {name=l160 lab=mb}
C {lab_pin.sym} 3380 1920 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MP7a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l162 lab=7x}
C {lab_pin.sym} -20 2240 0 0 {name=l163 lab=s}
C {lab_pin.sym} 20 2210 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l165 lab=vdd}
T {preset clears sb, gear in acquisition} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2240 0 0 {name=MP7b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2270 0 1 {name=l166 lab=sb}
C {lab_pin.sym} 460 2240 0 0 {name=l167 lab=preset_acq}
C {lab_pin.sym} 500 2210 0 1 {name=l168 lab=7x}
C {lab_pin.sym} 500 2240 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 2240 0 0 {name=MN7a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2210 0 1 {name=l170 lab=sb}
C {lab_pin.sym} 940 2240 0 0 {name=l171 lab=s}
C {lab_pin.sym} 980 2270 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 980 2240 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=MN7b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2210 0 1 {name=l174 lab=sb}
C {lab_pin.sym} 1420 2240 0 0 {name=l175 lab=preset_acq}
C {lab_pin.sym} 1460 2270 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1460 2240 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2240 0 0 {name=MF9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2270 0 1 {name=l178 lab=sf1}
C {lab_pin.sym} 1900 2240 0 0 {name=l179 lab=sb}
C {lab_pin.sym} 1940 2210 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1940 2240 0 1 {name=l181 lab=vdd}
T {slave keeper while ref is high} 1980 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2240 0 0 {name=MF10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2270 0 1 {name=l182 lab=s}
C {lab_pin.sym} 2380 2240 0 0 {name=l183 lab=ckb}
C {lab_pin.sym} 2420 2210 0 1 {name=l184 lab=sf1}
C {lab_pin.sym} 2420 2240 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2240 0 0 {name=MF11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 2210 0 1 {name=l186 lab=s}
C {lab_pin.sym} 2860 2240 0 0 {name=l187 lab=ck}
C {lab_pin.sym} 2900 2270 0 1 {name=l188 lab=sf2}
C {lab_pin.sym} 2900 2240 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2240 0 0 {name=MF12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 2210 0 1 {name=l190 lab=sf2}
C {lab_pin.sym} 3340 2240 0 0 {name=l191 lab=sb}
C {lab_pin.sym} 3380 2270 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 3380 2240 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l194 lab=gearb}
C {lab_pin.sym} -20 2560 0 0 {name=l195 lab=sb}
C {lab_pin.sym} 20 2530 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 2560 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2530 0 1 {name=l198 lab=gearb}
C {lab_pin.sym} 460 2560 0 0 {name=l199 lab=sb}
C {lab_pin.sym} 500 2590 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 500 2560 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2560 0 0 {name=MP9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2590 0 1 {name=l202 lab=gear}
C {lab_pin.sym} 940 2560 0 0 {name=l203 lab=gearb}
C {lab_pin.sym} 980 2530 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 980 2560 0 1 {name=l205 lab=vdd}
T {drives pump switches and the logic input} 1020 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2560 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2530 0 1 {name=l206 lab=gear}
C {lab_pin.sym} 1420 2560 0 0 {name=l207 lab=gearb}
C {lab_pin.sym} 1460 2590 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1460 2560 0 1 {name=l209 lab=vss}
T {WIRE LOADS} 0 2740 0 0 0.4 0.4 {}
C {capa.sym} 0 2880 0 0 {name=Cw_va value=2f m=1}
C {lab_pin.sym} 0 2850 0 1 {name=l210 lab=va}
C {lab_pin.sym} 0 2910 0 1 {name=l211 lab=vss}
T {estimated wire} 60 2920 0 0 0.2 0.2 {}
C {capa.sym} 480 2880 0 0 {name=Cw_gear value=5f m=1}
C {lab_pin.sym} 480 2850 0 1 {name=l212 lab=gear}
C {lab_pin.sym} 480 2910 0 1 {name=l213 lab=vss}
T {estimated wire to pump and logic} 540 2920 0 0 0.2 0.2 {}
