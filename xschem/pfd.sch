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
T {W 3.8: drives rstb and is the ramp load} 1340 -980 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 920 -510 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 920 -90 0 0 {name=M36 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l149 lab=nd}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l151 lab=dnb}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l152 lab=vdd}
T {L 0.5: slow rise of the set path,} 80 -330 0 0 0.2 0.2 {}
T {cancels the spread of the reset path} 80 -315 0 0 0.2 0.2 {}
T {W 5 / 4: nu settles before the reset,} 420 -310 0 0 0.2 0.2 {}
T {so the gain stays linear through zero} 420 -295 0 0 0.2 0.2 {}
T {pass gate matches the inverter:} 760 -310 0 0 0.2 0.2 {}
T {up and upb cross within 8 ps} 760 -295 0 0 0.2 0.2 {}
T {LATE FLAG} 1500 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -400 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l153 lab=rfb}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l154 lab=ref}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -510 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -540 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l158 lab=ref}
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l159 lab=rfb}
C {devices/lab_pin.sym} 1560 -510 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -400 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l161 lab=ru}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l162 lab=rfb}
C {devices/lab_pin.sym} 1740 -370 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -510 0 0 {name=M40 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -540 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l166 lab=rfb}
C {devices/lab_pin.sym} 1740 -480 0 1 {name=l167 lab=ru}
C {devices/lab_pin.sym} 1740 -510 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -460 0 0 {name=M41 L=3.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l170 lab=ru}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l173 lab=cku}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l174 lab=ru}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2100 -400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -510 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -540 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2060 -510 0 0 {name=l178 lab=ru}
C {devices/lab_pin.sym} 2100 -480 0 1 {name=l179 lab=cku}
C {devices/lab_pin.sym} 2100 -510 0 1 {name=l180 lab=vdd}
C {sky130_stdcells/dfrtn_1.sym} 2340 -460 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2250 -480 0 0 {name=l181 lab=cku}
C {devices/lab_pin.sym} 2250 -460 0 0 {name=l182 lab=up}
C {devices/lab_pin.sym} 2250 -440 0 0 {name=l183 lab=en}
C {devices/lab_pin.sym} 2430 -480 0 1 {name=l184 lab=lu}
C {sky130_fd_pr/nfet_01v8.sym} 1540 20 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l185 lab=ffb}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l186 lab=fb}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -90 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l190 lab=fb}
C {devices/lab_pin.sym} 1560 -60 0 1 {name=l191 lab=ffb}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 20 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -10 0 1 {name=l193 lab=rd}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l194 lab=ffb}
C {devices/lab_pin.sym} 1740 50 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1740 20 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -90 0 0 {name=M47 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -120 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l198 lab=ffb}
C {devices/lab_pin.sym} 1740 -60 0 1 {name=l199 lab=rd}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -40 0 0 {name=M48 L=3.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l202 lab=rd}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 20 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -10 0 1 {name=l205 lab=ckd}
C {devices/lab_pin.sym} 2060 20 0 0 {name=l206 lab=rd}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -90 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2060 -90 0 0 {name=l210 lab=rd}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l211 lab=ckd}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l212 lab=vdd}
C {sky130_stdcells/dfrtn_1.sym} 2340 -40 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2250 -60 0 0 {name=l213 lab=ckd}
C {devices/lab_pin.sym} 2250 -40 0 0 {name=l214 lab=dn}
C {devices/lab_pin.sym} 2250 -20 0 0 {name=l215 lab=en}
C {devices/lab_pin.sym} 2430 -60 0 1 {name=l216 lab=ld}
T {L 0.25: same ramp as the reset} 1700 -330 0 0 0.2 0.2 {}
T {gate of W 5 / L 3.5 as the ramp capacitor:} 1880 -520 0 0 0.2 0.2 {}
T {2.6 ns, and 15 % less spread than a MIM} 1880 -505 0 0 0.2 0.2 {}
T {samples up about 2.6 ns after ref} 2280 -530 0 0 0.2 0.2 {}
T {samples dn about 2.6 ns after fb} 2280 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2700 -200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2640 -220 0 0 {name=l217 lab=lu}
C {devices/lab_pin.sym} 2640 -180 0 0 {name=l218 lab=ld}
C {devices/lab_pin.sym} 2760 -200 0 1 {name=l219 lab=late}
T {each sample is held until the next of its own flop} 2620 -140 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 300 0 0 0.4 0.4 {}
T {cw: 1 fF per net plus 0.5 fF per gate input driven; up, upb, dn, dnb add 5 fF of route to the pump, late adds 10 fF of route to the logic} 0 340 0 0 0.25 0.25 {}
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
C {devices/capa.sym} 1360 460 0 0 {name=cw_nu m=1 value=2f}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l244 lab=nu}
C {devices/lab_pin.sym} 1360 490 0 1 {name=l245 lab=vss}
C {devices/capa.sym} 1470 460 0 0 {name=cw_nd m=1 value=2f}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l246 lab=nd}
C {devices/lab_pin.sym} 1470 490 0 1 {name=l247 lab=vss}
C {devices/capa.sym} 40 600 0 0 {name=cw_up m=1 value=7f}
C {devices/lab_pin.sym} 40 570 0 1 {name=l248 lab=up}
C {devices/lab_pin.sym} 40 630 0 1 {name=l249 lab=vss}
C {devices/capa.sym} 150 600 0 0 {name=cw_upb m=1 value=6.5f}
C {devices/lab_pin.sym} 150 570 0 1 {name=l250 lab=upb}
C {devices/lab_pin.sym} 150 630 0 1 {name=l251 lab=vss}
C {devices/capa.sym} 260 600 0 0 {name=cw_dn m=1 value=7f}
C {devices/lab_pin.sym} 260 570 0 1 {name=l252 lab=dn}
C {devices/lab_pin.sym} 260 630 0 1 {name=l253 lab=vss}
C {devices/capa.sym} 370 600 0 0 {name=cw_dnb m=1 value=6.5f}
C {devices/lab_pin.sym} 370 570 0 1 {name=l254 lab=dnb}
C {devices/lab_pin.sym} 370 630 0 1 {name=l255 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=cw_rfb m=1 value=1.5f}
C {devices/lab_pin.sym} 480 570 0 1 {name=l256 lab=rfb}
C {devices/lab_pin.sym} 480 630 0 1 {name=l257 lab=vss}
C {devices/capa.sym} 590 600 0 0 {name=cw_ffb m=1 value=1.5f}
C {devices/lab_pin.sym} 590 570 0 1 {name=l258 lab=ffb}
C {devices/lab_pin.sym} 590 630 0 1 {name=l259 lab=vss}
C {devices/capa.sym} 700 600 0 0 {name=cw_ru m=1 value=1.5f}
C {devices/lab_pin.sym} 700 570 0 1 {name=l260 lab=ru}
C {devices/lab_pin.sym} 700 630 0 1 {name=l261 lab=vss}
C {devices/capa.sym} 810 600 0 0 {name=cw_rd m=1 value=1.5f}
C {devices/lab_pin.sym} 810 570 0 1 {name=l262 lab=rd}
C {devices/lab_pin.sym} 810 630 0 1 {name=l263 lab=vss}
C {devices/capa.sym} 920 600 0 0 {name=cw_cku m=1 value=1.5f}
C {devices/lab_pin.sym} 920 570 0 1 {name=l264 lab=cku}
C {devices/lab_pin.sym} 920 630 0 1 {name=l265 lab=vss}
C {devices/capa.sym} 1030 600 0 0 {name=cw_ckd m=1 value=1.5f}
C {devices/lab_pin.sym} 1030 570 0 1 {name=l266 lab=ckd}
C {devices/lab_pin.sym} 1030 630 0 1 {name=l267 lab=vss}
C {devices/capa.sym} 1140 600 0 0 {name=cw_lu m=1 value=1.5f}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l268 lab=lu}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l269 lab=vss}
C {devices/capa.sym} 1250 600 0 0 {name=cw_ld m=1 value=1.5f}
C {devices/lab_pin.sym} 1250 570 0 1 {name=l270 lab=ld}
C {devices/lab_pin.sym} 1250 630 0 1 {name=l271 lab=vss}
C {devices/capa.sym} 1360 600 0 0 {name=cw_late m=1 value=11.5f}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l272 lab=late}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l273 lab=vss}
