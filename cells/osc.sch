v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vprop}
C {iopin.sym} -500 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -500 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -500 120 0 0 {name=p4 lab=band0}
C {ipin.sym} -500 160 0 0 {name=p5 lab=band1}
C {ipin.sym} -500 200 0 0 {name=p6 lab=band2}
C {ipin.sym} -500 240 0 0 {name=p7 lab=band3}
C {ipin.sym} -500 280 0 0 {name=p8 lab=band4}
C {ipin.sym} -500 320 0 0 {name=p9 lab=band5}
C {ipin.sym} -500 360 0 0 {name=p10 lab=fine0}
C {ipin.sym} -500 400 0 0 {name=p11 lab=fine1}
C {ipin.sym} -500 440 0 0 {name=p12 lab=fine2}
C {ipin.sym} -500 480 0 0 {name=p13 lab=fine3}
C {ipin.sym} -500 520 0 0 {name=p14 lab=fine4}
C {ipin.sym} -500 560 0 0 {name=p15 lab=fine5}
C {ipin.sym} -500 600 0 0 {name=p16 lab=fine6}
C {ipin.sym} -500 640 0 0 {name=p17 lab=fine7}
C {ipin.sym} -500 680 0 0 {name=p18 lab=fine8}
C {ipin.sym} -500 720 0 0 {name=p19 lab=fine9}
C {ipin.sym} -500 760 0 0 {name=p20 lab=en}
C {ipin.sym} -700 760 0 0 {name=p25 lab=filter_on}
C {opin.sym} -500 800 0 0 {name=p21 lab=outp}
C {opin.sym} -500 840 0 0 {name=p22 lab=outn}
C {iopin.sym} -500 880 0 0 {name=p23 lab=vdd}
C {iopin.sym} -500 920 0 0 {name=p24 lab=vss}
T {LOOP RESISTOR AND SHUNT CAP} 0 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.69 L=4 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vprop}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vtap}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {upper half of the 25 kohm loop R} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 480 0 0 0 {name=R2 W=0.69 L=4 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l4 lab=vtap}
C {lab_pin.sym} 480 30 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vss}
T {lower half, tap halves vprop-vcm for the VCR} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=vprop}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=vss}
T {103 fF, leaves room under 160 fF for the wider VCR pair} 1020 40 0 0 0.2 0.2 {}
T {BIAS INPUT} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M1 L=2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {ibias diode, long L for matching} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=M2 L=2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 350 0 1 {name=l13 lab=nbt}
C {lab_pin.sym} 460 320 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 500 290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 500 320 0 1 {name=l16 lab=vdd}
T {20 uA copy} 540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=M3 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l17 lab=nbt}
C {lab_pin.sym} 940 320 0 0 {name=l18 lab=nbt}
C {lab_pin.sym} 980 350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=l20 lab=vss}
T {tail reference diode} 1020 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=M4 L=4 W=49 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 1420 320 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 1460 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1460 320 0 1 {name=l24 lab=vss}
T {tail about 80 uA from the filtered band gate; its white noise falls with current} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 320 0 0 {name=M5 L=4 W=49 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 1900 320 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 1940 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 320 0 1 {name=l28 lab=vss}
T {tail about 80 uA} 1980 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=M83 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l356 lab=pr}
C {lab_pin.sym} 2380 320 0 0 {name=l357 lab=nbt}
C {lab_pin.sym} 2420 350 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 2420 320 0 1 {name=l359 lab=vss}
T {10 uA into the DAC reference, independent of vprop} 2460 360 0 0 0.2 0.2 {}
T {VCR} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M6 L=0.5 W=64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=pd}
C {lab_pin.sym} -20 640 0 0 {name=l30 lab=vtap}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=s1}
C {lab_pin.sym} 20 640 0 1 {name=l32 lab=vss}
T {VCR pair, lvt 64/0.5 so the tail keeps its headroom at vcm-0.17 V} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 640 0 0 {name=M7 L=0.5 W=64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 460 640 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 500 670 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 500 640 0 1 {name=l36 lab=vss}
T {VCR pair reference side} 540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 640 0 0 {name=R3 W=1 L=2.8 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 960 670 0 1 {name=l38 lab=s2}
C {lab_pin.sym} 940 640 0 0 {name=l39 lab=vss}
T {degeneration, 1.3 kohm of high poly, whose kit model is linear, for G near 0.7/V with the 100 uA tails} 1020 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=M8 L=2 W=1 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l40 lab=pr}
C {lab_pin.sym} 1420 640 0 0 {name=l41 lab=pr}
C {lab_pin.sym} 1460 610 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1460 640 0 1 {name=l43 lab=vdd}
T {DAC reference diode, fixed 10 uA, slow gate kept off the VCR path} 1500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 640 0 0 {name=M9 L=2 W=1 nf=1 mult=18 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l44 lab=nd_raw}
C {lab_pin.sym} 1900 640 0 0 {name=l45 lab=pr}
C {lab_pin.sym} 1940 610 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1940 640 0 1 {name=l47 lab=vdd}
T {18:32, sets every current on the band gate, the tails included; band step near 23 MHz at 1.0 GHz} 1980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 640 0 0 {name=M84 L=0.45 W=1.8 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 670 0 1 {name=l360 lab=pd}
C {lab_pin.sym} 2860 640 0 0 {name=l361 lab=pd}
C {lab_pin.sym} 2900 610 0 1 {name=l362 lab=s84}
C {lab_pin.sym} 2900 640 0 1 {name=l363 lab=vdd}
T {VCR load diode, lvt 1.8/0.45 units on R84 keep pd near 1 ns} 2940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 640 0 0 {name=M85 L=0.45 W=1.8 nf=1 mult=30 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 670 0 1 {name=l364 lab=np}
C {lab_pin.sym} 3340 640 0 0 {name=l365 lab=pd}
C {lab_pin.sym} 3380 610 0 1 {name=l366 lab=s85}
C {lab_pin.sym} 3380 640 0 1 {name=l367 lab=vdd}
T {30:20 into np at vprop=vcm, lvt for headroom on pd} 3420 680 0 0 0.2 0.2 {}
T {DAC REFERENCES} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M11 L=16 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l52 lab=nd_raw}
C {lab_pin.sym} -20 960 0 0 {name=l53 lab=nd_raw}
C {lab_pin.sym} 20 990 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l55 lab=vss}
T {band DAC diode, L=16 so the units sit at about 0.25 V overdrive, not in weak inversion} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M13 L=16 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l60 lab=pfl}
C {lab_pin.sym} 940 960 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 980 990 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l63 lab=vss}
T {one fine unit into the lower chain} 1020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=M14 L=2 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l64 lab=pfl}
C {lab_pin.sym} 1420 960 0 0 {name=l65 lab=pfl}
C {lab_pin.sym} 1460 930 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1460 960 0 1 {name=l67 lab=vdd}
T {divide by 32} 1500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 960 0 0 {name=M15 L=2 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 990 0 1 {name=l68 lab=nfl}
C {lab_pin.sym} 1900 960 0 0 {name=l69 lab=pfl}
C {lab_pin.sym} 1940 930 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1940 960 0 1 {name=l71 lab=vdd}
T {16 fine LSB} 1980 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=M16 L=4 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l72 lab=nfl}
C {lab_pin.sym} 2380 960 0 0 {name=l73 lab=nfl}
C {lab_pin.sym} 2420 990 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2420 960 0 1 {name=l75 lab=vss}
T {fine lower diode, 16 units} 2460 1000 0 0 0.2 0.2 {}
T {BAND DAC} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M17 L=16 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l76 lab=vb}
C {lab_pin.sym} -20 1280 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 20 1310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l79 lab=vss}
T {band 0 share, with M87 it sets band 0 under 570 MHz at ff, 1.71 V, 125 C} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1280 0 0 {name=M18 L=16 W=0.42 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l80 lab=xb0}
C {lab_pin.sym} 460 1280 0 0 {name=l81 lab=nd}
C {lab_pin.sym} 500 1310 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 500 1280 0 1 {name=l83 lab=vss}
T {15 units} 540 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1280 0 0 {name=M19 L=0.15 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l84 lab=vb}
C {lab_pin.sym} 940 1280 0 0 {name=l85 lab=band0}
C {lab_pin.sym} 980 1310 0 1 {name=l86 lab=xb0}
C {lab_pin.sym} 980 1280 0 1 {name=l87 lab=vss}
T {switch, min L} 1020 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1280 0 0 {name=M20 L=16 W=0.42 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l88 lab=xb1}
C {lab_pin.sym} 1420 1280 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 1460 1310 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1460 1280 0 1 {name=l91 lab=vss}
T {30 units} 1500 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1280 0 0 {name=M21 L=0.15 W=1 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1250 0 1 {name=l92 lab=vb}
C {lab_pin.sym} 1900 1280 0 0 {name=l93 lab=band1}
C {lab_pin.sym} 1940 1310 0 1 {name=l94 lab=xb1}
C {lab_pin.sym} 1940 1280 0 1 {name=l95 lab=vss}
T {switch, min L} 1980 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1280 0 0 {name=M22 L=16 W=0.42 nf=1 mult=60 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=l96 lab=xb2}
C {lab_pin.sym} 2380 1280 0 0 {name=l97 lab=nd}
C {lab_pin.sym} 2420 1310 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2420 1280 0 1 {name=l99 lab=vss}
T {60 units} 2460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1280 0 0 {name=M23 L=0.15 W=1 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1250 0 1 {name=l100 lab=vb}
C {lab_pin.sym} 2860 1280 0 0 {name=l101 lab=band2}
C {lab_pin.sym} 2900 1310 0 1 {name=l102 lab=xb2}
C {lab_pin.sym} 2900 1280 0 1 {name=l103 lab=vss}
T {switch, min L} 2940 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1280 0 0 {name=M24 L=16 W=0.42 nf=1 mult=120 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1250 0 1 {name=l104 lab=xb3}
C {lab_pin.sym} 3340 1280 0 0 {name=l105 lab=nd}
C {lab_pin.sym} 3380 1310 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3380 1280 0 1 {name=l107 lab=vss}
T {120 units} 3420 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M25 L=0.15 W=1 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l108 lab=vb}
C {lab_pin.sym} -20 1600 0 0 {name=l109 lab=band3}
C {lab_pin.sym} 20 1630 0 1 {name=l110 lab=xb3}
C {lab_pin.sym} 20 1600 0 1 {name=l111 lab=vss}
T {switch, min L} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=M26 L=16 W=0.42 nf=1 mult=240 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l112 lab=xb4}
C {lab_pin.sym} 460 1600 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 500 1630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l115 lab=vss}
T {240 units} 540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=60 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l116 lab=vb}
C {lab_pin.sym} 940 1600 0 0 {name=l117 lab=band4}
C {lab_pin.sym} 980 1630 0 1 {name=l118 lab=xb4}
C {lab_pin.sym} 980 1600 0 1 {name=l119 lab=vss}
T {switch, min L} 1020 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=M28 L=16 W=0.42 nf=1 mult=480 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l120 lab=xb5}
C {lab_pin.sym} 1420 1600 0 0 {name=l121 lab=nd}
C {lab_pin.sym} 1460 1630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l123 lab=vss}
T {480 units} 1500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=120 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l124 lab=vb}
C {lab_pin.sym} 1900 1600 0 0 {name=l125 lab=band5}
C {lab_pin.sym} 1940 1630 0 1 {name=l126 lab=xb5}
C {lab_pin.sym} 1940 1600 0 1 {name=l127 lab=vss}
T {switch, min L} 1980 1640 0 0 0.2 0.2 {}
T {FINE DAC} 0 1780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M30 L=16 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l128 lab=xf5}
C {lab_pin.sym} -20 1920 0 0 {name=l129 lab=nd}
C {lab_pin.sym} 20 1950 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l131 lab=vss}
T {1 unit of 0.83/16, 32 fine LSB, the fine range two band steps} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1920 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l132 lab=vb}
C {lab_pin.sym} 460 1920 0 0 {name=l133 lab=fine5}
C {lab_pin.sym} 500 1950 0 1 {name=l134 lab=xf5}
C {lab_pin.sym} 500 1920 0 1 {name=l135 lab=vss}
T {switch, min L} 540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=M32 L=16 W=0.83 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l136 lab=xf6}
C {lab_pin.sym} 940 1920 0 0 {name=l137 lab=nd}
C {lab_pin.sym} 980 1950 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l139 lab=vss}
T {2 units} 1020 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1920 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l140 lab=vb}
C {lab_pin.sym} 1420 1920 0 0 {name=l141 lab=fine6}
C {lab_pin.sym} 1460 1950 0 1 {name=l142 lab=xf6}
C {lab_pin.sym} 1460 1920 0 1 {name=l143 lab=vss}
T {switch, min L} 1500 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1920 0 0 {name=M34 L=16 W=0.83 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 1 {name=l144 lab=xf7}
C {lab_pin.sym} 1900 1920 0 0 {name=l145 lab=nd}
C {lab_pin.sym} 1940 1950 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1940 1920 0 1 {name=l147 lab=vss}
T {4 units} 1980 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1920 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 1 {name=l148 lab=vb}
C {lab_pin.sym} 2380 1920 0 0 {name=l149 lab=fine7}
C {lab_pin.sym} 2420 1950 0 1 {name=l150 lab=xf7}
C {lab_pin.sym} 2420 1920 0 1 {name=l151 lab=vss}
T {switch, min L} 2460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1920 0 0 {name=M36 L=16 W=0.83 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1890 0 1 {name=l152 lab=xf8}
C {lab_pin.sym} 2860 1920 0 0 {name=l153 lab=nd}
C {lab_pin.sym} 2900 1950 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2900 1920 0 1 {name=l155 lab=vss}
T {8 units} 2940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1920 0 0 {name=M37 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1890 0 1 {name=l156 lab=vb}
C {lab_pin.sym} 3340 1920 0 0 {name=l157 lab=fine8}
C {lab_pin.sym} 3380 1950 0 1 {name=l158 lab=xf8}
C {lab_pin.sym} 3380 1920 0 1 {name=l159 lab=vss}
T {switch, min L} 3420 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M38 L=16 W=0.83 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l160 lab=xf9}
C {lab_pin.sym} -20 2240 0 0 {name=l161 lab=nd}
C {lab_pin.sym} 20 2270 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l163 lab=vss}
T {16 units} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2240 0 0 {name=M39 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2210 0 1 {name=l164 lab=vb}
C {lab_pin.sym} 460 2240 0 0 {name=l165 lab=fine9}
C {lab_pin.sym} 500 2270 0 1 {name=l166 lab=xf9}
C {lab_pin.sym} 500 2240 0 1 {name=l167 lab=vss}
T {switch, min L} 540 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2240 0 0 {name=M40 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2210 0 1 {name=l168 lab=xf0}
C {lab_pin.sym} 940 2240 0 0 {name=l169 lab=nfl}
C {lab_pin.sym} 980 2270 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 980 2240 0 1 {name=l171 lab=vss}
T {1 units} 1020 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2210 0 1 {name=l172 lab=vb}
C {lab_pin.sym} 1420 2240 0 0 {name=l173 lab=fine0}
C {lab_pin.sym} 1460 2270 0 1 {name=l174 lab=xf0}
C {lab_pin.sym} 1460 2240 0 1 {name=l175 lab=vss}
T {switch, min L} 1500 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2240 0 0 {name=M42 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2210 0 1 {name=l176 lab=xf1}
C {lab_pin.sym} 1900 2240 0 0 {name=l177 lab=nfl}
C {lab_pin.sym} 1940 2270 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1940 2240 0 1 {name=l179 lab=vss}
T {2 units} 1980 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2240 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2210 0 1 {name=l180 lab=vb}
C {lab_pin.sym} 2380 2240 0 0 {name=l181 lab=fine1}
C {lab_pin.sym} 2420 2270 0 1 {name=l182 lab=xf1}
C {lab_pin.sym} 2420 2240 0 1 {name=l183 lab=vss}
T {switch, min L} 2460 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2240 0 0 {name=M44 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 2210 0 1 {name=l184 lab=xf2}
C {lab_pin.sym} 2860 2240 0 0 {name=l185 lab=nfl}
C {lab_pin.sym} 2900 2270 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2900 2240 0 1 {name=l187 lab=vss}
T {4 units} 2940 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2240 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 2210 0 1 {name=l188 lab=vb}
C {lab_pin.sym} 3340 2240 0 0 {name=l189 lab=fine2}
C {lab_pin.sym} 3380 2270 0 1 {name=l190 lab=xf2}
C {lab_pin.sym} 3380 2240 0 1 {name=l191 lab=vss}
T {switch, min L} 3420 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=M46 L=4 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l192 lab=xf3}
C {lab_pin.sym} -20 2560 0 0 {name=l193 lab=nfl}
C {lab_pin.sym} 20 2590 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l195 lab=vss}
T {8 units} 60 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2560 0 0 {name=M47 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2530 0 1 {name=l196 lab=vb}
C {lab_pin.sym} 460 2560 0 0 {name=l197 lab=fine3}
C {lab_pin.sym} 500 2590 0 1 {name=l198 lab=xf3}
C {lab_pin.sym} 500 2560 0 1 {name=l199 lab=vss}
T {switch, min L} 540 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2560 0 0 {name=M48 L=4 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2530 0 1 {name=l200 lab=xf4}
C {lab_pin.sym} 940 2560 0 0 {name=l201 lab=nfl}
C {lab_pin.sym} 980 2590 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 980 2560 0 1 {name=l203 lab=vss}
T {16 units} 1020 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2560 0 0 {name=M49 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2530 0 1 {name=l204 lab=vb}
C {lab_pin.sym} 1420 2560 0 0 {name=l205 lab=fine4}
C {lab_pin.sym} 1460 2590 0 1 {name=l206 lab=xf4}
C {lab_pin.sym} 1460 2560 0 1 {name=l207 lab=vss}
T {switch, min L} 1500 2600 0 0 0.2 0.2 {}
T {LOAD BIAS AND ENABLE} 0 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=M50 L=0.3 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l208 lab=vb}
C {lab_pin.sym} -20 2880 0 0 {name=l209 lab=vb}
C {lab_pin.sym} 20 2850 0 1 {name=l210 lab=n50a}
C {lab_pin.sym} 20 2880 0 1 {name=l211 lab=vdd}
T {load diode, top of a stack of four 32/0.3 devices} 60 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2880 0 0 {name=M51 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2850 0 1 {name=l212 lab=vload}
C {lab_pin.sym} 460 2880 0 0 {name=l213 lab=en}
C {lab_pin.sym} 500 2910 0 1 {name=l214 lab=vb}
C {lab_pin.sym} 500 2880 0 1 {name=l215 lab=vss}
T {load gate switch, low R against ring kickback} 540 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2880 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2910 0 1 {name=l216 lab=vload}
C {lab_pin.sym} 940 2880 0 0 {name=l217 lab=en}
C {lab_pin.sym} 980 2850 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 980 2880 0 1 {name=l219 lab=vdd}
T {standby: loads off, vb keeps its bias} 1020 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2880 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 1 {name=l220 lab=enb}
C {lab_pin.sym} 1420 2880 0 0 {name=l221 lab=en}
C {lab_pin.sym} 1460 2850 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1460 2880 0 1 {name=l223 lab=vdd}
T {enable inverter} 1500 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2880 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2850 0 1 {name=l224 lab=enb}
C {lab_pin.sym} 1900 2880 0 0 {name=l225 lab=en}
C {lab_pin.sym} 1940 2910 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1940 2880 0 1 {name=l227 lab=vss}
T {enable inverter} 1980 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2880 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2850 0 1 {name=l228 lab=a1}
C {lab_pin.sym} 2380 2880 0 0 {name=l229 lab=enb}
C {lab_pin.sym} 2420 2910 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2420 2880 0 1 {name=l231 lab=vss}
T {standby: park a1 low} 2460 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2880 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 2850 0 1 {name=l232 lab=b1}
C {lab_pin.sym} 2860 2880 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2900 2910 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2900 2880 0 1 {name=l235 lab=vss}
T {dummy, balances a1} 2940 2920 0 0 0.2 0.2 {}
C {capa.sym} 3360 2880 0 0 {name=Cw_vb value=10f m=1}
C {lab_pin.sym} 3360 2850 0 1 {name=l236 lab=vb}
C {lab_pin.sym} 3360 2910 0 1 {name=l237 lab=vss}
T {wire estimate} 3420 2920 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=Cw_vload value=10f m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l238 lab=vload}
C {lab_pin.sym} 0 3230 0 1 {name=l239 lab=vss}
T {wire estimate} 60 3240 0 0 0.2 0.2 {}
T {RING STAGE 1} 0 3380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=M57 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l240 lab=a1}
C {lab_pin.sym} -20 3520 0 0 {name=l241 lab=outp}
C {lab_pin.sym} 20 3550 0 1 {name=l242 lab=esp}
C {lab_pin.sym} 20 3520 0 1 {name=l243 lab=vss}
T {input, 2x min L for flicker} 60 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3520 0 0 {name=M58 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 3490 0 1 {name=l244 lab=b1}
C {lab_pin.sym} 460 3520 0 0 {name=l245 lab=outn}
C {lab_pin.sym} 500 3550 0 1 {name=l246 lab=esn}
C {lab_pin.sym} 500 3520 0 1 {name=l247 lab=vss}
T {input, 2x min L for flicker} 540 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3520 0 0 {name=M59 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3490 0 1 {name=l248 lab=esp}
C {lab_pin.sym} 940 3520 0 0 {name=l249 lab=en}
C {lab_pin.sym} 980 3550 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 980 3520 0 1 {name=l251 lab=vss}
T {enable switch, 1.5x input W} 1020 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3520 0 0 {name=M60 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3490 0 1 {name=l252 lab=esn}
C {lab_pin.sym} 1420 3520 0 0 {name=l253 lab=en}
C {lab_pin.sym} 1460 3550 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1460 3520 0 1 {name=l255 lab=vss}
T {enable switch, 1.5x input W} 1500 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3520 0 0 {name=M61 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 3490 0 1 {name=l256 lab=a1}
C {lab_pin.sym} 1900 3520 0 0 {name=l257 lab=b1}
C {lab_pin.sym} 1940 3550 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1940 3520 0 1 {name=l259 lab=vss}
T {NMOS latch, 0.4 of input W} 1980 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3520 0 0 {name=M62 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3490 0 1 {name=l260 lab=b1}
C {lab_pin.sym} 2380 3520 0 0 {name=l261 lab=a1}
C {lab_pin.sym} 2420 3550 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2420 3520 0 1 {name=l263 lab=vss}
T {NMOS latch} 2460 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 3520 0 0 {name=M63 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 3550 0 1 {name=l264 lab=a1}
C {lab_pin.sym} 2860 3520 0 0 {name=l265 lab=vload}
C {lab_pin.sym} 2900 3490 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 2900 3520 0 1 {name=l267 lab=vdd}
T {load current source sets f, 2x min L, 1.6 times the diode stack W/L per unit for the drawn wire} 2940 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 3520 0 0 {name=M64 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 3550 0 1 {name=l268 lab=b1}
C {lab_pin.sym} 3340 3520 0 0 {name=l269 lab=vload}
C {lab_pin.sym} 3380 3490 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 3380 3520 0 1 {name=l271 lab=vdd}
T {load current source sets f, 2x min L} 3420 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=M65 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l272 lab=a1}
C {lab_pin.sym} -20 3840 0 0 {name=l273 lab=b1}
C {lab_pin.sym} 20 3810 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 20 3840 0 1 {name=l275 lab=vdd}
T {weak PMOS latch, small f offset} 60 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3840 0 0 {name=M66 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 3870 0 1 {name=l276 lab=b1}
C {lab_pin.sym} 460 3840 0 0 {name=l277 lab=a1}
C {lab_pin.sym} 500 3810 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 500 3840 0 1 {name=l279 lab=vdd}
T {weak PMOS latch} 540 3880 0 0 0.2 0.2 {}
C {capa.sym} 960 3840 0 0 {name=Cw_a1 value=12f m=1}
C {lab_pin.sym} 960 3810 0 1 {name=l280 lab=a1}
C {lab_pin.sym} 960 3870 0 1 {name=l281 lab=vss}
T {wire of a drawn ring, 12 fF a node} 1020 3880 0 0 0.2 0.2 {}
C {capa.sym} 1440 3840 0 0 {name=Cw_b1 value=12f m=1}
C {lab_pin.sym} 1440 3810 0 1 {name=l282 lab=b1}
C {lab_pin.sym} 1440 3870 0 1 {name=l283 lab=vss}
T {wire of a drawn ring, 12 fF a node} 1500 3880 0 0 0.2 0.2 {}
T {RING STAGE 2} 0 4020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=M67 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l284 lab=a2}
C {lab_pin.sym} -20 4160 0 0 {name=l285 lab=a1}
C {lab_pin.sym} 20 4190 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l287 lab=vss}
T {input, 2x min L for flicker} 60 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4160 0 0 {name=M68 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 4130 0 1 {name=l288 lab=b2}
C {lab_pin.sym} 460 4160 0 0 {name=l289 lab=b1}
C {lab_pin.sym} 500 4190 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 500 4160 0 1 {name=l291 lab=vss}
T {input, 2x min L for flicker} 540 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 4160 0 0 {name=M69 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4130 0 1 {name=l292 lab=a2}
C {lab_pin.sym} 940 4160 0 0 {name=l293 lab=b2}
C {lab_pin.sym} 980 4190 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 980 4160 0 1 {name=l295 lab=vss}
T {NMOS latch, 0.4 of input W} 1020 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 4160 0 0 {name=M70 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 4130 0 1 {name=l296 lab=b2}
C {lab_pin.sym} 1420 4160 0 0 {name=l297 lab=a2}
C {lab_pin.sym} 1460 4190 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1460 4160 0 1 {name=l299 lab=vss}
T {NMOS latch} 1500 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 4160 0 0 {name=M71 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 4190 0 1 {name=l300 lab=a2}
C {lab_pin.sym} 1900 4160 0 0 {name=l301 lab=vload}
C {lab_pin.sym} 1940 4130 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 1940 4160 0 1 {name=l303 lab=vdd}
T {load current source sets f, 2x min L} 1980 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4160 0 0 {name=M72 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 4190 0 1 {name=l304 lab=b2}
C {lab_pin.sym} 2380 4160 0 0 {name=l305 lab=vload}
C {lab_pin.sym} 2420 4130 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 2420 4160 0 1 {name=l307 lab=vdd}
T {load current source sets f, 2x min L} 2460 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 4160 0 0 {name=M73 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 4190 0 1 {name=l308 lab=a2}
C {lab_pin.sym} 2860 4160 0 0 {name=l309 lab=b2}
C {lab_pin.sym} 2900 4130 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 2900 4160 0 1 {name=l311 lab=vdd}
T {weak PMOS latch, small f offset} 2940 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 4160 0 0 {name=M74 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 4190 0 1 {name=l312 lab=b2}
C {lab_pin.sym} 3340 4160 0 0 {name=l313 lab=a2}
C {lab_pin.sym} 3380 4130 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 3380 4160 0 1 {name=l315 lab=vdd}
T {weak PMOS latch} 3420 4200 0 0 0.2 0.2 {}
C {capa.sym} 0 4480 0 0 {name=Cw_a2 value=12f m=1}
C {lab_pin.sym} 0 4450 0 1 {name=l316 lab=a2}
C {lab_pin.sym} 0 4510 0 1 {name=l317 lab=vss}
T {wire of a drawn ring, 12 fF a node} 60 4520 0 0 0.2 0.2 {}
C {capa.sym} 480 4480 0 0 {name=Cw_b2 value=12f m=1}
C {lab_pin.sym} 480 4450 0 1 {name=l318 lab=b2}
C {lab_pin.sym} 480 4510 0 1 {name=l319 lab=vss}
T {wire of a drawn ring, 12 fF a node} 540 4520 0 0 0.2 0.2 {}
T {RING STAGE 3} 0 4660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=M75 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l320 lab=outp}
C {lab_pin.sym} -20 4800 0 0 {name=l321 lab=a2}
C {lab_pin.sym} 20 4830 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l323 lab=vss}
T {input, 2x min L for flicker} 60 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4800 0 0 {name=M76 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 4770 0 1 {name=l324 lab=outn}
C {lab_pin.sym} 460 4800 0 0 {name=l325 lab=b2}
C {lab_pin.sym} 500 4830 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 500 4800 0 1 {name=l327 lab=vss}
T {input, 2x min L for flicker} 540 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 4800 0 0 {name=M77 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 4770 0 1 {name=l328 lab=outp}
C {lab_pin.sym} 940 4800 0 0 {name=l329 lab=outn}
C {lab_pin.sym} 980 4830 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 980 4800 0 1 {name=l331 lab=vss}
T {NMOS latch, 0.4 of input W} 1020 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 4800 0 0 {name=M78 L=0.3 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 4770 0 1 {name=l332 lab=outn}
C {lab_pin.sym} 1420 4800 0 0 {name=l333 lab=outp}
C {lab_pin.sym} 1460 4830 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1460 4800 0 1 {name=l335 lab=vss}
T {NMOS latch} 1500 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 4800 0 0 {name=M79 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 4830 0 1 {name=l336 lab=outp}
C {lab_pin.sym} 1900 4800 0 0 {name=l337 lab=vload}
C {lab_pin.sym} 1940 4770 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 1940 4800 0 1 {name=l339 lab=vdd}
T {load current source sets f, 2x min L} 1980 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4800 0 0 {name=M80 L=0.3 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 4830 0 1 {name=l340 lab=outn}
C {lab_pin.sym} 2380 4800 0 0 {name=l341 lab=vload}
C {lab_pin.sym} 2420 4770 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 2420 4800 0 1 {name=l343 lab=vdd}
T {load current source sets f, 2x min L} 2460 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 4800 0 0 {name=M81 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 4830 0 1 {name=l344 lab=outp}
C {lab_pin.sym} 2860 4800 0 0 {name=l345 lab=outn}
C {lab_pin.sym} 2900 4770 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 2900 4800 0 1 {name=l347 lab=vdd}
T {weak PMOS latch, small f offset} 2940 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 4800 0 0 {name=M82 L=0.3 W=0.56 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 4830 0 1 {name=l348 lab=outn}
C {lab_pin.sym} 3340 4800 0 0 {name=l349 lab=outp}
C {lab_pin.sym} 3380 4770 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 3380 4800 0 1 {name=l351 lab=vdd}
T {weak PMOS latch} 3420 4840 0 0 0.2 0.2 {}
C {capa.sym} 0 5120 0 0 {name=Cw_outp value=12f m=1}
C {lab_pin.sym} 0 5090 0 1 {name=l352 lab=outp}
C {lab_pin.sym} 0 5150 0 1 {name=l353 lab=vss}
T {wire of a drawn ring, 12 fF a node} 60 5160 0 0 0.2 0.2 {}
C {capa.sym} 480 5120 0 0 {name=Cw_outn value=12f m=1}
C {lab_pin.sym} 480 5090 0 1 {name=l354 lab=outn}
C {lab_pin.sym} 480 5150 0 1 {name=l355 lab=vss}
T {wire of a drawn ring, 12 fF a node} 540 5160 0 0 0.2 0.2 {}
T {PROPORTIONAL DAC} 0 5300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5440 0 0 {name=M86 L=1 W=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5410 0 1 {name=l368 lab=np}
C {lab_pin.sym} -20 5440 0 0 {name=l369 lab=np}
C {lab_pin.sym} 20 5470 0 1 {name=l370 lab=t86}
C {lab_pin.sym} 20 5440 0 1 {name=l371 lab=vss}
T {diode, 48 units of 1/1 on R86, np within 2 ns of a vprop step} 60 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 5440 0 0 {name=M87 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 5410 0 1 {name=l372 lab=vb}
C {lab_pin.sym} 460 5440 0 0 {name=l373 lab=np}
C {lab_pin.sym} 500 5470 0 1 {name=l374 lab=t87}
C {lab_pin.sym} 500 5440 0 1 {name=l375 lab=vss}
T {base, sized with M17 so G is equal at 600 MHz and 1.0 GHz} 540 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 5440 0 0 {name=M88 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5410 0 1 {name=l376 lab=xp0}
C {lab_pin.sym} 940 5440 0 0 {name=l377 lab=np}
C {lab_pin.sym} 980 5470 0 1 {name=l378 lab=t88}
C {lab_pin.sym} 980 5440 0 1 {name=l379 lab=vss}
T {1 unit, half a band step} 1020 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 5440 0 0 {name=M89 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 5410 0 1 {name=l380 lab=vb}
C {lab_pin.sym} 1420 5440 0 0 {name=l381 lab=band0}
C {lab_pin.sym} 1460 5470 0 1 {name=l382 lab=xp0}
C {lab_pin.sym} 1460 5440 0 1 {name=l383 lab=vss}
T {switch, min L} 1500 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 5440 0 0 {name=M90 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 5410 0 1 {name=l384 lab=xp1}
C {lab_pin.sym} 1900 5440 0 0 {name=l385 lab=np}
C {lab_pin.sym} 1940 5470 0 1 {name=l386 lab=t90}
C {lab_pin.sym} 1940 5440 0 1 {name=l387 lab=vss}
T {2 units} 1980 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 5440 0 0 {name=M91 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 5410 0 1 {name=l388 lab=vb}
C {lab_pin.sym} 2380 5440 0 0 {name=l389 lab=band1}
C {lab_pin.sym} 2420 5470 0 1 {name=l390 lab=xp1}
C {lab_pin.sym} 2420 5440 0 1 {name=l391 lab=vss}
T {switch, min L} 2460 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 5440 0 0 {name=M92 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 5410 0 1 {name=l392 lab=xp2}
C {lab_pin.sym} 2860 5440 0 0 {name=l393 lab=np}
C {lab_pin.sym} 2900 5470 0 1 {name=l394 lab=t92}
C {lab_pin.sym} 2900 5440 0 1 {name=l395 lab=vss}
T {4 units} 2940 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 5440 0 0 {name=M93 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 5410 0 1 {name=l396 lab=vb}
C {lab_pin.sym} 3340 5440 0 0 {name=l397 lab=band2}
C {lab_pin.sym} 3380 5470 0 1 {name=l398 lab=xp2}
C {lab_pin.sym} 3380 5440 0 1 {name=l399 lab=vss}
T {switch, min L} 3420 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5760 0 0 {name=M94 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5730 0 1 {name=l400 lab=xp3}
C {lab_pin.sym} -20 5760 0 0 {name=l401 lab=np}
C {lab_pin.sym} 20 5790 0 1 {name=l402 lab=t94}
C {lab_pin.sym} 20 5760 0 1 {name=l403 lab=vss}
T {8 units} 60 5800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 5760 0 0 {name=M95 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 5730 0 1 {name=l404 lab=vb}
C {lab_pin.sym} 460 5760 0 0 {name=l405 lab=band3}
C {lab_pin.sym} 500 5790 0 1 {name=l406 lab=xp3}
C {lab_pin.sym} 500 5760 0 1 {name=l407 lab=vss}
T {switch, min L} 540 5800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 5760 0 0 {name=M96 L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 5730 0 1 {name=l408 lab=xp4}
C {lab_pin.sym} 940 5760 0 0 {name=l409 lab=np}
C {lab_pin.sym} 980 5790 0 1 {name=l410 lab=t96}
C {lab_pin.sym} 980 5760 0 1 {name=l411 lab=vss}
T {16 units} 1020 5800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 5760 0 0 {name=M97 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 5730 0 1 {name=l412 lab=vb}
C {lab_pin.sym} 1420 5760 0 0 {name=l413 lab=band4}
C {lab_pin.sym} 1460 5790 0 1 {name=l414 lab=xp4}
C {lab_pin.sym} 1460 5760 0 1 {name=l415 lab=vss}
T {switch, min L} 1500 5800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 5760 0 0 {name=M98 L=1 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 5730 0 1 {name=l416 lab=xp5}
C {lab_pin.sym} 1900 5760 0 0 {name=l417 lab=np}
C {lab_pin.sym} 1940 5790 0 1 {name=l418 lab=t98}
C {lab_pin.sym} 1940 5760 0 1 {name=l419 lab=vss}
T {32 units} 1980 5800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 5760 0 0 {name=M99 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 5730 0 1 {name=l420 lab=vb}
C {lab_pin.sym} 2380 5760 0 0 {name=l421 lab=band5}
C {lab_pin.sym} 2420 5790 0 1 {name=l422 lab=xp5}
C {lab_pin.sym} 2420 5760 0 1 {name=l423 lab=vss}
T {switch, min L} 2460 5800 0 0 0.2 0.2 {}
T {REFERENCE FILTER AND DEGENERATION} 0 6200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 6360 0 0 {name=Rf1 W=0.35 L=455 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 0 6330 0 1 {name=l424 lab=nd_raw}
C {lab_pin.sym} 0 6390 0 1 {name=l425 lab=nd}
C {lab_pin.sym} -20 6360 0 0 {name=l426 lab=vss}
T {3.4 Mohm into about 60 pF of unit gates, pole near 1 kHz} 60 6400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 6360 0 0 {name=Mbyp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 6330 0 1 {name=l427 lab=nd_raw}
C {lab_pin.sym} 460 6360 0 0 {name=l428 lab=bypass}
C {lab_pin.sym} 500 6390 0 1 {name=l429 lab=nd}
C {lab_pin.sym} 500 6360 0 1 {name=l430 lab=vss}
T {filter bypass while the loop sleeps (reset and standby), 1.1 kohm against 60 pF} 540 6400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 6360 0 0 {name=R84 W=1 L=5.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 6330 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 960 6390 0 1 {name=l432 lab=s84}
C {lab_pin.sym} 940 6360 0 0 {name=l433 lab=vss}
T {2 kohm of high poly, about 0.16 V at tt, cuts M84 flicker} 1020 6400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 6360 0 0 {name=R85 W=1 L=2.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 6330 0 1 {name=l434 lab=vdd}
C {lab_pin.sym} 1440 6390 0 1 {name=l435 lab=s85}
C {lab_pin.sym} 1420 6360 0 0 {name=l436 lab=vss}
T {1.3 kohm, same drop as R84} 1500 6400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 6680 0 0 {name=R86 W=1 L=2.94 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 6650 0 1 {name=l437 lab=t86}
C {lab_pin.sym} 0 6710 0 1 {name=l438 lab=vss}
C {lab_pin.sym} -20 6680 0 0 {name=l439 lab=vss}
T {one high-poly resistor for the 48 units, 63 kohm a unit, about 0.16 V at tt} 60 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 6680 0 0 {name=R87 W=0.35 L=7.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 6650 0 1 {name=l440 lab=t87}
C {lab_pin.sym} 480 6710 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 460 6680 0 0 {name=l442 lab=vss}
T {8 base units share it} 540 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 6680 0 0 {name=R88 W=0.35 L=63.7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 960 6650 0 1 {name=l443 lab=t88}
C {lab_pin.sym} 960 6710 0 1 {name=l444 lab=vss}
C {lab_pin.sym} 940 6680 0 0 {name=l445 lab=vss}
T {band0 unit} 1020 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 6680 0 0 {name=R90 W=0.35 L=31.4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 6650 0 1 {name=l446 lab=t90}
C {lab_pin.sym} 1440 6710 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1420 6680 0 0 {name=l448 lab=vss}
T {2 units share it} 1500 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 6680 0 0 {name=R92 W=0.35 L=15.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1920 6650 0 1 {name=l449 lab=t92}
C {lab_pin.sym} 1920 6710 0 1 {name=l450 lab=vss}
C {lab_pin.sym} 1900 6680 0 0 {name=l451 lab=vss}
T {4 units share it} 1980 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 6680 0 0 {name=R94 W=0.35 L=7.1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2400 6650 0 1 {name=l452 lab=t94}
C {lab_pin.sym} 2400 6710 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 2380 6680 0 0 {name=l454 lab=vss}
T {8 units share it} 2460 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 6680 0 0 {name=R96 W=1 L=11.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2880 6650 0 1 {name=l455 lab=t96}
C {lab_pin.sym} 2880 6710 0 1 {name=l456 lab=vss}
C {lab_pin.sym} 2860 6680 0 0 {name=l457 lab=vss}
T {16 units share it} 2940 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 6680 0 0 {name=R98 W=1 L=5.0 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3360 6650 0 1 {name=l458 lab=t98}
C {lab_pin.sym} 3360 6710 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 3340 6680 0 0 {name=l460 lab=vss}
T {32 units share it} 3420 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7000 0 0 {name=M50b L=0.3 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7030 0 1 {name=l461 lab=n50a}
C {lab_pin.sym} -20 7000 0 0 {name=l462 lab=vb}
C {lab_pin.sym} 20 6970 0 1 {name=l463 lab=n50b}
C {lab_pin.sym} 20 7000 0 1 {name=l464 lab=vdd}
T {stack, 16 times the area of one load at its W/L, for flicker} 60 7040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 7000 0 0 {name=M50c L=0.3 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 7030 0 1 {name=l465 lab=n50b}
C {lab_pin.sym} 460 7000 0 0 {name=l466 lab=vb}
C {lab_pin.sym} 500 6970 0 1 {name=l467 lab=n50c}
C {lab_pin.sym} 500 7000 0 1 {name=l468 lab=vdd}
T {stack} 540 7040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 7000 0 0 {name=M50d L=0.3 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 7030 0 1 {name=l469 lab=n50c}
C {lab_pin.sym} 940 7000 0 0 {name=l470 lab=vb}
C {lab_pin.sym} 980 6970 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 980 7000 0 1 {name=l472 lab=vdd}
T {stack, source at vdd} 1020 7040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 7000 0 0 {name=Mbi1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 7030 0 1 {name=l473 lab=bypass}
C {lab_pin.sym} 1420 7000 0 0 {name=l474 lab=filter_on}
C {lab_pin.sym} 1460 6970 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 1460 7000 0 1 {name=l476 lab=vdd}
T {bypass gate, high while filter_on is low} 1500 7040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 7000 0 0 {name=Mbi2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 6970 0 1 {name=l477 lab=bypass}
C {lab_pin.sym} 1900 7000 0 0 {name=l478 lab=filter_on}
C {lab_pin.sym} 1940 7030 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 1940 7000 0 1 {name=l480 lab=vss}
T {inverter pull-down} 1980 7040 0 0 0.2 0.2 {}
