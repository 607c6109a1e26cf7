v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -1160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -1070 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -1040 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -360 -1010 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -360 -980 0 0 {name=p5 lab=en}
C {devices/opin.sym} -360 -950 0 0 {name=p6 lab=up}
C {devices/opin.sym} -360 -920 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -360 -890 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -360 -860 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} -360 -830 0 0 {name=p10 lab=late}
T {DETECTOR} 0 -1160 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 120 -1060 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 30 -1080 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 30 -1060 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 30 -1040 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 210 -1080 0 1 {name=l4 lab=qu}
C {sky130_stdcells/dfrtp_1.sym} 120 -900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 30 -920 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 30 -900 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 30 -880 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 210 -920 0 1 {name=l8 lab=qd}
T {outputs gated by rstb, so the overlap does not wait for the reset-to-Q delay} -20 -820 0 0 0.2 0.2 {}
T {RESET} 500 -1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1040 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 540 -1040 0 0 {name=l10 lab=qu}
C {devices/lab_pin.sym} 580 -1010 0 1 {name=l11 lab=na1}
C {devices/lab_pin.sym} 580 -1040 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -940 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -970 0 1 {name=l13 lab=na1}
C {devices/lab_pin.sym} 540 -940 0 0 {name=l14 lab=qd}
C {devices/lab_pin.sym} 580 -910 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 580 -940 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1040 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1070 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 700 -1040 0 0 {name=l18 lab=qd}
C {devices/lab_pin.sym} 740 -1010 0 1 {name=l19 lab=na2}
C {devices/lab_pin.sym} 740 -1040 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -940 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l21 lab=na2}
C {devices/lab_pin.sym} 700 -940 0 0 {name=l22 lab=qu}
C {devices/lab_pin.sym} 740 -910 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 -940 0 1 {name=l24 lab=vss}
T {split stack: equal load on qu and qd} 520 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l26 lab=qu}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l27 lab=a}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -800 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l30 lab=qd}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l31 lab=a}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1040 0 0 {name=M9 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 940 -1040 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 980 -1010 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 980 -1040 0 1 {name=l36 lab=vdd}
T {L 0.25 W 0.42: overlap ramp, flattest} 1000 -1100 0 0 0.2 0.2 {}
T {current of all lengths over corners} 1000 -1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -1040 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -1070 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1100 -1040 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 1140 -1010 0 1 {name=l39 lab=b}
C {devices/lab_pin.sym} 1140 -1040 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -920 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -950 0 1 {name=l41 lab=b}
C {devices/lab_pin.sym} 940 -920 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 980 -890 0 1 {name=l43 lab=nb1}
C {devices/lab_pin.sym} 980 -920 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -820 0 0 {name=M8 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -850 0 1 {name=l45 lab=nb1}
C {devices/lab_pin.sym} 940 -820 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 980 -790 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 980 -820 0 1 {name=l48 lab=vss}
T {L 2: rstb rises 0.6 to 1.4 ns after en,} 1000 -780 0 0 0.2 0.2 {}
T {well past the removal time of x1, x2} 1000 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1040 0 0 {name=M12 L=0.15 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1070 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1280 -1040 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 1320 -1010 0 1 {name=l51 lab=rstb}
C {devices/lab_pin.sym} 1320 -1040 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -920 0 0 {name=M11 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -950 0 1 {name=l53 lab=rstb}
C {devices/lab_pin.sym} 1280 -920 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 1320 -890 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 -920 0 1 {name=l56 lab=vss}
T {W 3.2: drives rstb and is the ramp load} 1340 -980 0 0 0.2 0.2 {}
T {UP DRIVERS} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -400 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l57 lab=qub}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l58 lab=qu}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 -510 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -540 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l62 lab=qu}
C {devices/lab_pin.sym} 60 -480 0 1 {name=l63 lab=qub}
C {devices/lab_pin.sym} 60 -510 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -430 0 1 {name=l65 lab=qud}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l66 lab=qub}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -510 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -540 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 200 -510 0 0 {name=l70 lab=qub}
C {devices/lab_pin.sym} 240 -480 0 1 {name=l71 lab=qud}
C {devices/lab_pin.sym} 240 -510 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=M17 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l73 lab=nu}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l74 lab=qud}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l75 lab=nu1}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=M18 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l77 lab=nu1}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l78 lab=rstb}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -530 0 0 {name=M19 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 380 -530 0 0 {name=l82 lab=qud}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l83 lab=nu}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -530 0 0 {name=M20 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 540 -530 0 0 {name=l86 lab=rstb}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l87 lab=nu}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 -400 0 0 {name=M21 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l89 lab=up}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l90 lab=nu}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -510 0 0 {name=M22 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -540 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l94 lab=nu}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l95 lab=up}
C {devices/lab_pin.sym} 760 -510 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=M23 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l97 lab=upb}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l99 lab=nu}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -510 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -540 0 1 {name=l101 lab=nu}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l103 lab=upb}
C {devices/lab_pin.sym} 940 -510 0 1 {name=l104 lab=vdd}
T {DN DRIVERS} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 20 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l105 lab=qdb}
C {devices/lab_pin.sym} 20 20 0 0 {name=l106 lab=qd}
C {devices/lab_pin.sym} 60 50 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 60 20 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 -90 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l110 lab=qd}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l111 lab=qdb}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 20 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -10 0 1 {name=l113 lab=qdd}
C {devices/lab_pin.sym} 200 20 0 0 {name=l114 lab=qdb}
C {devices/lab_pin.sym} 240 50 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 240 20 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -90 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l118 lab=qdb}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l119 lab=qdd}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M29 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l121 lab=nd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l122 lab=qdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l123 lab=nd1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M30 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l125 lab=nd1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l126 lab=rstb}
C {devices/lab_pin.sym} 420 130 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -110 0 0 {name=M31 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l130 lab=qdd}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l131 lab=nd}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -110 0 0 {name=M32 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l134 lab=rstb}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l135 lab=nd}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 20 0 0 {name=M33 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l137 lab=dn}
C {devices/lab_pin.sym} 720 20 0 0 {name=l138 lab=nd}
C {devices/lab_pin.sym} 760 50 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 760 20 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -90 0 0 {name=M34 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l142 lab=nd}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l143 lab=dn}
C {devices/lab_pin.sym} 760 -90 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 20 0 0 {name=M35 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l145 lab=dnb}
C {devices/lab_pin.sym} 900 20 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 940 50 0 1 {name=l147 lab=nd}
C {devices/lab_pin.sym} 940 20 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -90 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l149 lab=nd}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l151 lab=dnb}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l152 lab=vdd}
T {L 0.5: slows the set path, which} 80 -330 0 0 0.2 0.2 {}
T {cancels the corner spread of the reset} 80 -315 0 0 0.2 0.2 {}
T {W 7 / 6: nu settles before the reset,} 420 -310 0 0 0.2 0.2 {}
T {so the gain stays linear through zero} 420 -295 0 0 0.2 0.2 {}
T {pass gate matches the inverter:} 760 -310 0 0 0.2 0.2 {}
T {up and upb cross within 9 ps} 760 -295 0 0 0.2 0.2 {}
T {LATE FLAG} 1500 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -510 0 0 {name=M37 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -540 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l302 lab=nu}
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l303 lab=ul}
C {devices/lab_pin.sym} 1560 -510 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -400 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l305 lab=ul}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l306 lab=nu}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -460 0 0 {name=M39 L=3.5 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -490 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1700 -460 0 0 {name=l310 lab=ul}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1740 -460 0 1 {name=l312 lab=vdd}
C {sky130_stdcells/dfrtp_1.sym} 2000 -460 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1910 -480 0 0 {name=l313 lab=fb}
C {devices/lab_pin.sym} 1910 -460 0 0 {name=l314 lab=ul}
C {devices/lab_pin.sym} 1910 -440 0 0 {name=l315 lab=en}
C {devices/lab_pin.sym} 2090 -480 0 1 {name=l316 lab=lu}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -90 0 0 {name=M40 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l318 lab=nd}
C {devices/lab_pin.sym} 1560 -60 0 1 {name=l319 lab=dl}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 20 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l321 lab=dl}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l322 lab=nd}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -40 0 0 {name=M42 L=3.5 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -70 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l326 lab=dl}
C {devices/lab_pin.sym} 1740 -10 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1740 -40 0 1 {name=l328 lab=vdd}
C {sky130_stdcells/dfrtp_1.sym} 2000 -40 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1910 -60 0 0 {name=l329 lab=ref}
C {devices/lab_pin.sym} 1910 -40 0 0 {name=l330 lab=dl}
C {devices/lab_pin.sym} 1910 -20 0 0 {name=l331 lab=en}
C {devices/lab_pin.sym} 2090 -60 0 1 {name=l332 lab=ld}
T {L 0.25: flattest current over corners, as M9} 1400 -570 0 0 0.2 0.2 {}
T {gate of W 2.4 / L 3.5 as ramp capacitor:} 1660 -540 0 0 0.2 0.2 {}
T {the flag trips at 1.7 to 2.5 ns} 1660 -525 0 0 0.2 0.2 {}
T {of phase error (fast to slow corner)} 1660 -510 0 0 0.2 0.2 {}
T {lag: up had been high that long} 1930 -530 0 0 0.2 0.2 {}
T {when fb rose} 1930 -515 0 0 0.2 0.2 {}
T {M40 to M42 as M37 to M39} 1400 -150 0 0 0.2 0.2 {}
T {lead: dn had been high that long} 1930 -110 0 0 0.2 0.2 {}
T {when ref rose} 1930 -95 0 0 0.2 0.2 {}
T {D takes the ramp itself: the input inverter} 1930 40 0 0 0.2 0.2 {}
T {of the flop squares it} 1930 55 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2400 -260 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 -280 0 0 {name=l333 lab=lu}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l334 lab=ld}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=l335 lab=late}
T {late is the OR of the last lag sample (taken at each fb edge)} 2300 -200 0 0 0.2 0.2 {}
T {and the last lead sample (taken at each ref edge). The lead sample} 2300 -185 0 0 0.2 0.2 {}
T {changes 0.25 to 0.5 ns after a ref edge, the lag sample as long after} 2300 -170 0 0 0.2 0.2 {}
T {an fb edge. With the phase moving by less than 0.5 ns a cycle, the lag} 2300 -155 0 0 0.2 0.2 {}
T {sample changes only where fb lags ref by 1.2 to 3 ns, so late is valid} 2300 -140 0 0 0.2 0.2 {}
T {from 3.5 ns after a ref edge to 0.25 ns after the next. Register it on} 2300 -125 0 0 0.2 0.2 {}
T {the falling edge of ref_clk, or on the rising edge if that clock lags} 2300 -110 0 0 0.2 0.2 {}
T {ref here by less than 0.25 ns.} 2300 -95 0 0 0.2 0.2 {}
T {fb is high for one VCO period only, too short to start a 2 ns delay,} 2300 -70 0 0 0.2 0.2 {}
T {so each delay runs from the pulse it measures.} 2300 -55 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 300 0 0 0.4 0.4 {}
T {cw: 1 fF per net plus 0.5 fF per gate input driven. up, upb, dn and dnb add 5 fF of route to the pump, and late adds 10 fF of route to the logic.} 0 340 0 0 0.25 0.25 {}
C {devices/capa.sym} 40 460 0 0 {name=cw_ref m=1 value=2f}
C {devices/lab_pin.sym} 40 430 0 1 {name=l220 lab=ref}
C {devices/lab_pin.sym} 40 490 0 1 {name=l221 lab=vss}
C {devices/capa.sym} 150 460 0 0 {name=cw_fb m=1 value=2f}
C {devices/lab_pin.sym} 150 430 0 1 {name=l222 lab=fb}
C {devices/lab_pin.sym} 150 490 0 1 {name=l223 lab=vss}
C {devices/capa.sym} 260 460 0 0 {name=cw_en m=1 value=2.5f}
C {devices/lab_pin.sym} 260 430 0 1 {name=l224 lab=en}
C {devices/lab_pin.sym} 260 490 0 1 {name=l225 lab=vss}
C {devices/capa.sym} 370 460 0 0 {name=cw_qu m=1 value=2f}
C {devices/lab_pin.sym} 370 430 0 1 {name=l226 lab=qu}
C {devices/lab_pin.sym} 370 490 0 1 {name=l227 lab=vss}
C {devices/capa.sym} 480 460 0 0 {name=cw_qd m=1 value=2f}
C {devices/lab_pin.sym} 480 430 0 1 {name=l228 lab=qd}
C {devices/lab_pin.sym} 480 490 0 1 {name=l229 lab=vss}
C {devices/capa.sym} 590 460 0 0 {name=cw_a m=1 value=1.5f}
C {devices/lab_pin.sym} 590 430 0 1 {name=l230 lab=a}
C {devices/lab_pin.sym} 590 490 0 1 {name=l231 lab=vss}
C {devices/capa.sym} 700 460 0 0 {name=cw_b m=1 value=1.5f}
C {devices/lab_pin.sym} 700 430 0 1 {name=l232 lab=b}
C {devices/lab_pin.sym} 700 490 0 1 {name=l233 lab=vss}
C {devices/capa.sym} 810 460 0 0 {name=cw_rstb m=1 value=3f}
C {devices/lab_pin.sym} 810 430 0 1 {name=l234 lab=rstb}
C {devices/lab_pin.sym} 810 490 0 1 {name=l235 lab=vss}
C {devices/capa.sym} 920 460 0 0 {name=cw_qub m=1 value=1.5f}
C {devices/lab_pin.sym} 920 430 0 1 {name=l236 lab=qub}
C {devices/lab_pin.sym} 920 490 0 1 {name=l237 lab=vss}
C {devices/capa.sym} 1030 460 0 0 {name=cw_qdb m=1 value=1.5f}
C {devices/lab_pin.sym} 1030 430 0 1 {name=l238 lab=qdb}
C {devices/lab_pin.sym} 1030 490 0 1 {name=l239 lab=vss}
C {devices/capa.sym} 1140 460 0 0 {name=cw_qud m=1 value=1.5f}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l240 lab=qud}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l241 lab=vss}
C {devices/capa.sym} 1250 460 0 0 {name=cw_qdd m=1 value=1.5f}
C {devices/lab_pin.sym} 1250 430 0 1 {name=l242 lab=qdd}
C {devices/lab_pin.sym} 1250 490 0 1 {name=l243 lab=vss}
C {devices/capa.sym} 1360 460 0 0 {name=cw_nu m=1 value=2.5f}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l244 lab=nu}
C {devices/lab_pin.sym} 1360 490 0 1 {name=l245 lab=vss}
C {devices/capa.sym} 1470 460 0 0 {name=cw_nd m=1 value=2.5f}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l246 lab=nd}
C {devices/lab_pin.sym} 1470 490 0 1 {name=l247 lab=vss}
C {devices/capa.sym} 40 600 0 0 {name=cw_up m=1 value=6.5f}
C {devices/lab_pin.sym} 40 570 0 1 {name=l248 lab=up}
C {devices/lab_pin.sym} 40 630 0 1 {name=l249 lab=vss}
C {devices/capa.sym} 150 600 0 0 {name=cw_upb m=1 value=6.5f}
C {devices/lab_pin.sym} 150 570 0 1 {name=l250 lab=upb}
C {devices/lab_pin.sym} 150 630 0 1 {name=l251 lab=vss}
C {devices/capa.sym} 260 600 0 0 {name=cw_dn m=1 value=6.5f}
C {devices/lab_pin.sym} 260 570 0 1 {name=l252 lab=dn}
C {devices/lab_pin.sym} 260 630 0 1 {name=l253 lab=vss}
C {devices/capa.sym} 370 600 0 0 {name=cw_dnb m=1 value=6.5f}
C {devices/lab_pin.sym} 370 570 0 1 {name=l254 lab=dnb}
C {devices/lab_pin.sym} 370 630 0 1 {name=l255 lab=vss}
C {devices/capa.sym} 1140 600 0 0 {name=cw_lu m=1 value=1.5f}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l268 lab=lu}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l269 lab=vss}
C {devices/capa.sym} 1250 600 0 0 {name=cw_ld m=1 value=1.5f}
C {devices/lab_pin.sym} 1250 570 0 1 {name=l270 lab=ld}
C {devices/lab_pin.sym} 1250 630 0 1 {name=l271 lab=vss}
C {devices/capa.sym} 1360 600 0 0 {name=cw_late m=1 value=11.5f}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l272 lab=late}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l273 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=cw_ul m=1 value=1.5f}
C {devices/lab_pin.sym} 480 570 0 1 {name=l336 lab=ul}
C {devices/lab_pin.sym} 480 630 0 1 {name=l337 lab=vss}
C {devices/capa.sym} 590 600 0 0 {name=cw_dl m=1 value=1.5f}
C {devices/lab_pin.sym} 590 570 0 1 {name=l338 lab=dl}
C {devices/lab_pin.sym} 590 630 0 1 {name=l339 lab=vss}
