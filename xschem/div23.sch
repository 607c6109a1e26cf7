v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -1060 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -1020 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -980 0 0 {name=p4 lab=modin}
C {devices/ipin.sym} -600 -940 0 0 {name=p5 lab=p}
C {devices/ipin.sym} -600 -900 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -600 -860 0 0 {name=p7 lab=out}
C {devices/opin.sym} -600 -820 0 0 {name=p8 lab=modout}
T {At each rising edge of clk, a takes NOT(a OR (modout AND p)) and modout takes a AND modin.} -600 -1260 0 0 0.25 0.25 {}
T {Every clocked-stage PMOS has L 0.2: at ff 125 C it leaks 140 times less than at L 0.15, so the} -600 -1220 0 0 0.25 0.25 {}
T {dynamic nodes hold their state down to a 20 MHz clock.} -600 -1195 0 0 0.25 0.25 {}
T {PRESCALER FLIP-FLOP} 0 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -980 0 0 {name=MA1 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l1 sig_type=std_logic lab=a_up1}
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -980 0 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -980 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MA2 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l5 sig_type=std_logic lab=a_up2}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l6 sig_type=std_logic lab=a_up1}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l7 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -860 0 0 {name=MA3 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -830 0 1 {name=l9 sig_type=std_logic lab=a_up2}
C {devices/lab_pin.sym} 270 -890 0 1 {name=l10 sig_type=std_logic lab=a_up1}
C {devices/lab_pin.sym} 230 -860 0 0 {name=l11 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 270 -860 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 1.68: px recharges through three in series} 310 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -740 0 0 {name=MA4 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l13 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l14 sig_type=std_logic lab=a_up2}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MA5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l17 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 0.42: keeps the input stage light} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MA6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l21 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l22 sig_type=std_logic lab=a_dn1}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l23 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 sig_type=std_logic lab=a_dn1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l27 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -980 0 0 {name=MA8 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -950 0 1 {name=l29 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 820 -1010 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -980 0 0 {name=l31 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -980 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -820 0 0 {name=MA9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -850 0 1 {name=l33 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l34 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 -820 0 0 {name=l35 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 820 -820 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W 2: clk to out starts the modulus path} 860 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -680 0 0 {name=MA10 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -710 0 1 {name=l37 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -680 0 0 {name=l39 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W 3: one foot for both evaluate stages} 860 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -980 0 0 {name=MA12 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -950 0 1 {name=l45 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 -1010 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -980 0 0 {name=l47 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1620 -980 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -820 0 0 {name=MA13 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l49 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l50 sig_type=std_logic lab=a_dn2}
C {devices/lab_pin.sym} 1580 -820 0 0 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 -820 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=MA14 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l53 sig_type=std_logic lab=a_dn2}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l55 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -540 0 0 {name=MA15 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l59 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1620 -540 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W 3.5 / 1.75: drives the next cell clock} 1660 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=MA16 L=0.15 W=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l63 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
T {out is py inverted, not a: the next cell clocks early in the cycle} 1580 -320 0 0 0.2 0.2 {}
T {in which a is high, and its clock is high for half a clk period.} 1580 -295 0 0 0.2 0.2 {}
T {MODULUS FLIP-FLOP} 0 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -30 0 0 {name=MM1 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l65 sig_type=std_logic lab=m_up1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l67 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -30 0 0 {name=MM2 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 0 0 1 {name=l69 sig_type=std_logic lab=m_up1}
C {devices/lab_pin.sym} 270 -60 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -30 0 0 {name=l71 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {W 1.26: mx recovers soon after modin falls} 310 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MM3 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l73 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 20 60 0 1 {name=l74 sig_type=std_logic lab=m_up1}
C {devices/lab_pin.sym} -20 90 0 0 {name=l75 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 90 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=MM4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 240 0 1 {name=l77 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 20 300 0 1 {name=l78 sig_type=std_logic lab=m_dn1}
C {devices/lab_pin.sym} -20 270 0 0 {name=l79 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 20 270 0 1 {name=l80 sig_type=std_logic lab=vss}
T {late input next to the output} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MM5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l81 sig_type=std_logic lab=m_dn1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 390 0 0 {name=l83 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 390 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -30 0 0 {name=MM6 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 1 {name=l85 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l87 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 130 0 0 {name=MM7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 1 {name=l89 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 820 160 0 1 {name=l90 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 780 130 0 0 {name=l91 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 820 130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -30 0 0 {name=MM9 L=0.2 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l97 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l99 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {W 3.5: the rise of mb sets the modulus path} 1660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 130 0 0 {name=MM10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l101 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l102 sig_type=std_logic lab=m_dn2}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l103 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MM11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l105 sig_type=std_logic lab=m_dn2}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l107 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 410 0 0 {name=MM12 L=0.15 W=3.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l109 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l111 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {W 3.5 / 2: modout reaches the previous cell} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 530 0 0 {name=MM13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l113 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 530 0 0 {name=l115 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l116 sig_type=std_logic lab=vss}
T {within one clk period} 1660 545 0 0 0.2 0.2 {}
T {WIRE LOADS} 2600 -1100 0 0 0.4 0.4 {}
T {cw: 1 fF per gate driven plus 0.5 fF per um of route.} 2600 -1060 0 0 0.2 0.2 {}
T {out and modout run 15 um to the next and previous cells, rstb 6 um, inner nodes 2 to 4 um.} 2600 -1035 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -920 0 0 {name=cw_px m=1 value=2f}
C {devices/lab_pin.sym} 2600 -950 0 1 {name=l117 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 2600 -890 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2760 -920 0 0 {name=cw_py m=1 value=5.5f}
C {devices/lab_pin.sym} 2760 -950 0 1 {name=l119 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 2760 -890 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2920 -920 0 0 {name=cw_a m=1 value=6f}
C {devices/lab_pin.sym} 2920 -950 0 1 {name=l121 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2920 -890 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3080 -920 0 0 {name=cw_foot m=1 value=1.5f}
C {devices/lab_pin.sym} 3080 -950 0 1 {name=l123 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3080 -890 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3240 -920 0 0 {name=cw_mx m=1 value=2f}
C {devices/lab_pin.sym} 3240 -950 0 1 {name=l125 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 3240 -890 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 -760 0 0 {name=cw_my m=1 value=3f}
C {devices/lab_pin.sym} 2600 -790 0 1 {name=l127 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 2600 -730 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2760 -760 0 0 {name=cw_mb m=1 value=3f}
C {devices/lab_pin.sym} 2760 -790 0 1 {name=l129 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2760 -730 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2920 -760 0 0 {name=cw_out m=1 value=14.5f}
C {devices/lab_pin.sym} 2920 -790 0 1 {name=l131 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2920 -730 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3080 -760 0 0 {name=cw_modout m=1 value=11.5f}
C {devices/lab_pin.sym} 3080 -790 0 1 {name=l133 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 3080 -730 0 1 {name=l134 sig_type=std_logic lab=vss}
T {RESET} 2600 -600 0 0 0.4 0.4 {}
T {In reset every cell holds a = 0 and modout = 1, its state on the edge where the chain ends a full} 2600 -560 0 0 0.2 0.2 {}
T {cycle, so the first clock edge after rst falls loads the programmed modulus and mod0 rises N edges later.} 2600 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -420 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l135 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l137 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l139 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l141 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l142 sig_type=std_logic lab=vss}
T {W 0.42: rstb changes only at reset} 2660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MA11 L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l143 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 3020 -450 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l145 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3020 -420 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {W 0.42: px is held low, so nothing pulls py down} 3060 -430 0 0 0.2 0.2 {}
T {L 0.2: off, it leaks onto a dynamic node} 3060 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MA17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l147 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l149 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l150 sig_type=std_logic lab=vss}
T {W 0.42: px under 0.3 V against the three PMOS} 3060 -310 0 0 0.2 0.2 {}
T {while clk is low, with the least load on px} 3060 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -180 0 0 {name=MA18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -210 0 1 {name=l151 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l153 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l154 sig_type=std_logic lab=vss}
T {W 0.42: a has no pull-up while py is high, and the} 3060 -190 0 0 0.2 0.2 {}
T {later cells get no clock edge in reset} 3060 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -420 0 0 {name=MM8 L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -390 0 1 {name=l155 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 3720 -450 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -420 0 0 {name=l157 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3720 -420 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {W 0.42: mx is held low, so nothing pulls my down} 3760 -430 0 0 0.2 0.2 {}
T {L 0.2: off, it leaks onto a dynamic node} 3760 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=MM14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l159 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l161 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l162 sig_type=std_logic lab=vss}
T {W 0.42: mx under 0.3 V against MM1 and MM3} 3760 -310 0 0 0.2 0.2 {}
T {while clk is low} 3760 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -180 0 0 {name=MM15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -210 0 1 {name=l163 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 3720 -150 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 -180 0 0 {name=l165 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3720 -180 0 1 {name=l166 sig_type=std_logic lab=vss}
T {W 0.42: mb has no pull-up while my is high} 3760 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 -760 0 0 {name=cw_rstb m=1 value=5f}
C {devices/lab_pin.sym} 3240 -790 0 1 {name=l167 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3240 -730 0 1 {name=l168 sig_type=std_logic lab=vss}
