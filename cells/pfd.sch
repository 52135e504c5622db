v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fdiv}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {REF EDGE STAGE} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MU1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l1 lab=ua1}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
T {three-high stack, 1.5 to keep precharge fast} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MU2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l5 lab=ua2}
C {lab_pin.sym} 400 300 0 0 {name=l6 lab=rstd}
C {lab_pin.sym} 440 270 0 1 {name=l7 lab=ua1}
C {lab_pin.sym} 440 300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MU3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l9 lab=ua}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 270 0 1 {name=l11 lab=ua2}
C {lab_pin.sym} 860 300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MU4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l13 lab=ua}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=rstd}
C {lab_pin.sym} 1280 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l16 lab=vss}
T {pulls node a low to end the pulse} 1300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MU5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l17 lab=ua}
C {lab_pin.sym} 1660 300 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1700 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l20 lab=vss}
T {standby only, minimum} 1720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MU6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l21 lab=ua}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=ub}
C {lab_pin.sym} 2120 330 0 1 {name=l23 lab=uk}
C {lab_pin.sym} 2120 300 0 1 {name=l24 lab=vss}
T {weak keeper, holds node a low while the clock is high} 2140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=MU7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 270 0 1 {name=l25 lab=uk}
C {lab_pin.sym} 2500 300 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 2540 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2540 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 300 0 0 {name=MU8 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 330 0 1 {name=l29 lab=ub}
C {lab_pin.sym} 2920 300 0 0 {name=l30 lab=ua}
C {lab_pin.sym} 2960 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2960 300 0 1 {name=l32 lab=vdd}
T {restores the pulse end} 2980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 300 0 0 {name=MU9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 270 0 1 {name=l33 lab=ub}
C {lab_pin.sym} 3340 300 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 3380 330 0 1 {name=l35 lab=ub1}
C {lab_pin.sym} 3380 300 0 1 {name=l36 lab=vss}
T {two-high stack sets the leading edge} 3400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 300 0 0 {name=MU10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 270 0 1 {name=l37 lab=ub1}
C {lab_pin.sym} 3760 300 0 0 {name=l38 lab=ua}
C {lab_pin.sym} 3800 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3800 300 0 1 {name=l40 lab=vss}
T {UP COMPLEMENT OUTPUTS} 0 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=ut}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=ub}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {pass gate matches one inverter delay} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MU12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l45 lab=ut}
C {lab_pin.sym} 400 600 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 440 570 0 1 {name=l47 lab=ub}
C {lab_pin.sym} 440 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPU13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l49 lab=ui}
C {lab_pin.sym} 820 600 0 0 {name=l50 lab=ub}
C {lab_pin.sym} 860 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 860 600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MNU13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l53 lab=ui}
C {lab_pin.sym} 1240 600 0 0 {name=l54 lab=ub}
C {lab_pin.sym} 1280 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MPU14 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l57 lab=ui}
C {lab_pin.sym} 1660 600 0 0 {name=l58 lab=ut}
C {lab_pin.sym} 1700 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1700 600 0 1 {name=l60 lab=vdd}
T {weak cross pair aligns the two paths} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNU14 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l61 lab=ui}
C {lab_pin.sym} 2080 600 0 0 {name=l62 lab=ut}
C {lab_pin.sym} 2120 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 600 0 0 {name=MPU15 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l65 lab=ut}
C {lab_pin.sym} 2500 600 0 0 {name=l66 lab=ui}
C {lab_pin.sym} 2540 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2540 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 600 0 0 {name=MNU15 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=l69 lab=ut}
C {lab_pin.sym} 2920 600 0 0 {name=l70 lab=ui}
C {lab_pin.sym} 2960 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2960 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 600 0 0 {name=MPU16 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 630 0 1 {name=l73 lab=up}
C {lab_pin.sym} 3340 600 0 0 {name=l74 lab=ut}
C {lab_pin.sym} 3380 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3380 600 0 1 {name=l76 lab=vdd}
T {drives about 10 fF of pump switch and NOR} 3400 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 600 0 0 {name=MNU16 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 570 0 1 {name=l77 lab=up}
C {lab_pin.sym} 3760 600 0 0 {name=l78 lab=ut}
C {lab_pin.sym} 3800 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3800 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 600 0 0 {name=MPU17 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l81 lab=upb}
C {lab_pin.sym} 4180 600 0 0 {name=l82 lab=ui}
C {lab_pin.sym} 4220 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 4220 600 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4620 600 0 0 {name=MNU17 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 570 0 1 {name=l85 lab=upb}
C {lab_pin.sym} 4600 600 0 0 {name=l86 lab=ui}
C {lab_pin.sym} 4640 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 4640 600 0 1 {name=l88 lab=vss}
T {FDIV EDGE STAGE} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MD1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=da1}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=fdiv}
C {lab_pin.sym} 20 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l92 lab=vdd}
T {three-high stack, 1.5 to keep precharge fast} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=MD2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l93 lab=da2}
C {lab_pin.sym} 400 900 0 0 {name=l94 lab=rstd}
C {lab_pin.sym} 440 870 0 1 {name=l95 lab=da1}
C {lab_pin.sym} 440 900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MD3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l97 lab=da}
C {lab_pin.sym} 820 900 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 860 870 0 1 {name=l99 lab=da2}
C {lab_pin.sym} 860 900 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MD4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l101 lab=da}
C {lab_pin.sym} 1240 900 0 0 {name=l102 lab=rstd}
C {lab_pin.sym} 1280 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l104 lab=vss}
T {pulls node a low to end the pulse} 1300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l105 lab=da}
C {lab_pin.sym} 1660 900 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1700 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1700 900 0 1 {name=l108 lab=vss}
T {standby only, minimum} 1720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MD6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l109 lab=da}
C {lab_pin.sym} 2080 900 0 0 {name=l110 lab=db}
C {lab_pin.sym} 2120 930 0 1 {name=l111 lab=dk}
C {lab_pin.sym} 2120 900 0 1 {name=l112 lab=vss}
T {weak keeper, holds node a low while the clock is high} 2140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 900 0 0 {name=MD7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 870 0 1 {name=l113 lab=dk}
C {lab_pin.sym} 2500 900 0 0 {name=l114 lab=fdiv}
C {lab_pin.sym} 2540 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2540 900 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 900 0 0 {name=MD8 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 930 0 1 {name=l117 lab=db}
C {lab_pin.sym} 2920 900 0 0 {name=l118 lab=da}
C {lab_pin.sym} 2960 870 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2960 900 0 1 {name=l120 lab=vdd}
T {restores the pulse end} 2980 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 900 0 0 {name=MD9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 870 0 1 {name=l121 lab=db}
C {lab_pin.sym} 3340 900 0 0 {name=l122 lab=fdiv}
C {lab_pin.sym} 3380 930 0 1 {name=l123 lab=db1}
C {lab_pin.sym} 3380 900 0 1 {name=l124 lab=vss}
T {two-high stack sets the leading edge} 3400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 900 0 0 {name=MD10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 870 0 1 {name=l125 lab=db1}
C {lab_pin.sym} 3760 900 0 0 {name=l126 lab=da}
C {lab_pin.sym} 3800 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3800 900 0 1 {name=l128 lab=vss}
T {DN COMPLEMENT OUTPUTS} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MD11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=dt}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=db}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vss}
T {pass gate matches one inverter delay} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MD12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l133 lab=dt}
C {lab_pin.sym} 400 1200 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 440 1170 0 1 {name=l135 lab=db}
C {lab_pin.sym} 440 1200 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MPD13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l137 lab=di}
C {lab_pin.sym} 820 1200 0 0 {name=l138 lab=db}
C {lab_pin.sym} 860 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MND13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l141 lab=di}
C {lab_pin.sym} 1240 1200 0 0 {name=l142 lab=db}
C {lab_pin.sym} 1280 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1280 1200 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MPD14 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l145 lab=di}
C {lab_pin.sym} 1660 1200 0 0 {name=l146 lab=dt}
C {lab_pin.sym} 1700 1170 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1700 1200 0 1 {name=l148 lab=vdd}
T {weak cross pair aligns the two paths} 1720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MND14 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l149 lab=di}
C {lab_pin.sym} 2080 1200 0 0 {name=l150 lab=dt}
C {lab_pin.sym} 2120 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1200 0 0 {name=MPD15 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l153 lab=dt}
C {lab_pin.sym} 2500 1200 0 0 {name=l154 lab=di}
C {lab_pin.sym} 2540 1170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2540 1200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1200 0 0 {name=MND15 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 1 {name=l157 lab=dt}
C {lab_pin.sym} 2920 1200 0 0 {name=l158 lab=di}
C {lab_pin.sym} 2960 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2960 1200 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1200 0 0 {name=MPD16 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1230 0 1 {name=l161 lab=dn}
C {lab_pin.sym} 3340 1200 0 0 {name=l162 lab=dt}
C {lab_pin.sym} 3380 1170 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3380 1200 0 1 {name=l164 lab=vdd}
T {drives about 10 fF of pump switch and NOR} 3400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1200 0 0 {name=MND16 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 1170 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 3760 1200 0 0 {name=l166 lab=dt}
C {lab_pin.sym} 3800 1230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3800 1200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1200 0 0 {name=MPD17 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1230 0 1 {name=l169 lab=dnb}
C {lab_pin.sym} 4180 1200 0 0 {name=l170 lab=di}
C {lab_pin.sym} 4220 1170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 4220 1200 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1200 0 0 {name=MND17 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 1170 0 1 {name=l173 lab=dnb}
C {lab_pin.sym} 4600 1200 0 0 {name=l174 lab=di}
C {lab_pin.sym} 4640 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4640 1200 0 1 {name=l176 lab=vss}
T {RESET PATH} 0 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MR1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l177 lab=r1}
C {lab_pin.sym} -20 1500 0 0 {name=l178 lab=ub}
C {lab_pin.sym} 20 1470 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l180 lab=vdd}
T {NOR of both pulse nodes} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MR2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l181 lab=rn}
C {lab_pin.sym} 400 1500 0 0 {name=l182 lab=db}
C {lab_pin.sym} 440 1470 0 1 {name=l183 lab=r1}
C {lab_pin.sym} 440 1500 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l185 lab=rn}
C {lab_pin.sym} 820 1500 0 0 {name=l186 lab=ub}
C {lab_pin.sym} 860 1530 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 860 1500 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l189 lab=rn}
C {lab_pin.sym} 1240 1500 0 0 {name=l190 lab=db}
C {lab_pin.sym} 1280 1530 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1280 1500 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 1500 0 0 {name=RR1 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1470 0 1 {name=l193 lab=rn}
C {lab_pin.sym} 1680 1530 0 1 {name=l194 lab=rc}
C {lab_pin.sym} 1660 1500 0 0 {name=l195 lab=vss}
T {poly RC part of the reset delay, moves less over corners than gates} 1720 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2080 1500 0 0 {name=l197 lab=rc}
C {lab_pin.sym} 2120 1530 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2120 1500 0 1 {name=l199 lab=vss}
T {gate cap, flat over corners} 2140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1500 0 0 {name=MPR6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 1 {name=l200 lab=rcb}
C {lab_pin.sym} 2500 1500 0 0 {name=l201 lab=rc}
C {lab_pin.sym} 2540 1470 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2540 1500 0 1 {name=l203 lab=vdd}
T {restores a sharp edge} 2560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1500 0 0 {name=MNR6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1470 0 1 {name=l204 lab=rcb}
C {lab_pin.sym} 2920 1500 0 0 {name=l205 lab=rc}
C {lab_pin.sym} 2960 1530 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2960 1500 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1500 0 0 {name=MPR7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1530 0 1 {name=l208 lab=rstd}
C {lab_pin.sym} 3340 1500 0 0 {name=l209 lab=rcb}
C {lab_pin.sym} 3380 1470 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3380 1500 0 1 {name=l211 lab=vdd}
T {drives four reset gates} 3400 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1500 0 0 {name=MNR7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 1470 0 1 {name=l212 lab=rstd}
C {lab_pin.sym} 3760 1500 0 0 {name=l213 lab=rcb}
C {lab_pin.sym} 3800 1530 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 3800 1500 0 1 {name=l215 lab=vss}
T {WIRE LOADS} 0 1680 0 0 0.4 0.4 {}
C {capa.sym} 0 1800 0 0 {name=Cw_ub value=1f m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l216 lab=ub}
C {lab_pin.sym} 0 1830 0 1 {name=l217 lab=vss}
T {estimated wire} 40 1850 0 0 0.2 0.2 {}
C {capa.sym} 420 1800 0 0 {name=Cw_db value=1f m=1}
C {lab_pin.sym} 420 1770 0 1 {name=l218 lab=db}
C {lab_pin.sym} 420 1830 0 1 {name=l219 lab=vss}
T {estimated wire} 460 1850 0 0 0.2 0.2 {}
C {capa.sym} 840 1800 0 0 {name=Cw_rstd value=1f m=1}
C {lab_pin.sym} 840 1770 0 1 {name=l220 lab=rstd}
C {lab_pin.sym} 840 1830 0 1 {name=l221 lab=vss}
T {estimated wire} 880 1850 0 0 0.2 0.2 {}
C {capa.sym} 1260 1800 0 0 {name=Cw_up value=2f m=1}
C {lab_pin.sym} 1260 1770 0 1 {name=l222 lab=up}
C {lab_pin.sym} 1260 1830 0 1 {name=l223 lab=vss}
T {estimated wire} 1300 1850 0 0 0.2 0.2 {}
C {capa.sym} 1680 1800 0 0 {name=Cw_upb value=2f m=1}
C {lab_pin.sym} 1680 1770 0 1 {name=l224 lab=upb}
C {lab_pin.sym} 1680 1830 0 1 {name=l225 lab=vss}
T {estimated wire} 1720 1850 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=Cw_dn value=2f m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l226 lab=dn}
C {lab_pin.sym} 2100 1830 0 1 {name=l227 lab=vss}
T {estimated wire} 2140 1850 0 0 0.2 0.2 {}
C {capa.sym} 2520 1800 0 0 {name=Cw_dnb value=2f m=1}
C {lab_pin.sym} 2520 1770 0 1 {name=l228 lab=dnb}
C {lab_pin.sym} 2520 1830 0 1 {name=l229 lab=vss}
T {estimated wire} 2560 1850 0 0 0.2 0.2 {}
