v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -1060 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -1020 0 0 {name=p3 lab=p}
C {devices/ipin.sym} -700 -980 0 0 {name=p4 lab=n}
C {devices/opin.sym} -700 -940 0 0 {name=p5 lab=clk_out}
C {devices/opin.sym} -700 -900 0 0 {name=p6 lab=clk}
C {devices/opin.sym} -700 -860 0 0 {name=p7 lab=mon}
T {AC-COUPLED INPUT} 0 -1100 0 0 0.4 0.4 {}
T {Each phase drives an inverter biased at its own threshold through R1 or R2, so the} 0 -1060 0 0 0.2 0.2 {}
T {crossing sits at the middle of the swing whatever the ring common mode.} 0 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -900 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l2 sig_type=std_logic lab=p}
T {W 5 L 5: 53 fF, 0.9 of the swing reaches gp} 40 -910 0 0 0.2 0.2 {}
T {bottom plate on the ring side} 40 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l3 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l4 sig_type=std_logic lab=n}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -900 0 0 {name=R1 L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -930 0 1 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 500 -870 0 1 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l7 sig_type=std_logic lab=vss}
T {L 80: 0.6 MOhm, high-pass far below 200 MHz} 540 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -700 0 0 {name=R2 L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l8 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l9 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -940 0 0 {name=MI1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -910 0 1 {name=l11 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -940 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 -940 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {W 1.68 / 0.84: 5 to 6.5 fF on each phase} 1060 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -820 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l15 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -820 0 0 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 -820 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 0 {name=MI3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l19 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1020 -690 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -540 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l23 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l25 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 -540 0 1 {name=l26 sig_type=std_logic lab=vss}
T {OUTPUT DRIVER} 0 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MO1 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l29 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l31 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l33 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MO3 L=0.15 W=15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l35 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l37 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {W 15 / 6: 100 fF, edges near 110 ps at tt} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MO4 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l39 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l42 sig_type=std_logic lab=vss}
T {P to N of 2 to 2.5 in every inverter, so each one switches near the bias of the first} 0 -50 0 0 0.2 0.2 {}
T {DIVIDER CLOCK} 1200 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=MC1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l43 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l45 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MC2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l47 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l49 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -260 0 0 {name=MC3 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=l53 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {W 8 / 4: MMD and divide by 8} 1760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -140 0 0 {name=MC4 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l55 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -140 0 0 {name=l57 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l58 sig_type=std_logic lab=vss}
T {DIVIDE BY 8} 0 60 0 0 0.4 0.4 {}
T {Three toggle flip-flops, each clocked by the one before. PMOS at L 0.2 hold state} 0 100 0 0 0.2 0.2 {}
T {below 20 MHz at ff 125 C.} 0 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MD1 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l59 sig_type=std_logic lab=s1_up}
C {devices/lab_pin.sym} 20 230 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l61 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MD2 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l63 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 20 350 0 1 {name=l64 sig_type=std_logic lab=s1_up}
C {devices/lab_pin.sym} -20 380 0 0 {name=l65 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 380 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 20 530 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l69 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 260 0 0 {name=MD4 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 290 0 1 {name=l71 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 270 230 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 260 0 0 {name=l73 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 260 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 380 0 0 {name=MD5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 350 0 1 {name=l75 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 270 410 0 1 {name=l76 sig_type=std_logic lab=s1_dn1}
C {devices/lab_pin.sym} 230 380 0 0 {name=l77 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 270 380 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MD6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 470 0 1 {name=l79 sig_type=std_logic lab=s1_dn1}
C {devices/lab_pin.sym} 270 530 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 500 0 0 {name=l81 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 500 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 660 0 0 {name=MD7 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 690 0 1 {name=l83 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 270 630 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 660 0 0 {name=l85 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 270 660 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 780 0 0 {name=MD8 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 750 0 1 {name=l87 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 270 810 0 1 {name=l88 sig_type=std_logic lab=s1_dn2}
C {devices/lab_pin.sym} 230 780 0 0 {name=l89 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 780 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 900 0 0 {name=MD9 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 870 0 1 {name=l91 sig_type=std_logic lab=s1_dn2}
C {devices/lab_pin.sym} 270 930 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 900 0 0 {name=l93 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 270 900 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 260 0 0 {name=MD10 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 290 0 1 {name=l95 sig_type=std_logic lab=s2_up}
C {devices/lab_pin.sym} 670 230 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 260 0 0 {name=l97 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 670 260 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 650 380 0 0 {name=MD11 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 410 0 1 {name=l99 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 670 350 0 1 {name=l100 sig_type=std_logic lab=s2_up}
C {devices/lab_pin.sym} 630 380 0 0 {name=l101 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 670 380 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=MD12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 470 0 1 {name=l103 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 670 530 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 500 0 0 {name=l105 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 670 500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MD13 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l107 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 920 230 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l109 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 920 260 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MD14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l111 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 920 410 0 1 {name=l112 sig_type=std_logic lab=s2_dn1}
C {devices/lab_pin.sym} 880 380 0 0 {name=l113 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 920 380 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MD15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l115 sig_type=std_logic lab=s2_dn1}
C {devices/lab_pin.sym} 920 530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l117 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 920 500 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=MD16 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l119 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 920 630 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l121 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 920 660 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MD17 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l123 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 920 810 0 1 {name=l124 sig_type=std_logic lab=s2_dn2}
C {devices/lab_pin.sym} 880 780 0 0 {name=l125 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 920 780 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MD18 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l127 sig_type=std_logic lab=s2_dn2}
C {devices/lab_pin.sym} 920 930 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 900 0 0 {name=l129 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 920 900 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=MD19 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l131 sig_type=std_logic lab=s3_up}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l133 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 380 0 0 {name=MD20 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l135 sig_type=std_logic lab=s3_x}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l136 sig_type=std_logic lab=s3_up}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l137 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MD21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l139 sig_type=std_logic lab=s3_x}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l141 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 260 0 0 {name=MD22 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 290 0 1 {name=l143 sig_type=std_logic lab=s3_y}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 260 0 0 {name=l145 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1570 260 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 380 0 0 {name=MD23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 350 0 1 {name=l147 sig_type=std_logic lab=s3_y}
C {devices/lab_pin.sym} 1570 410 0 1 {name=l148 sig_type=std_logic lab=s3_dn1}
C {devices/lab_pin.sym} 1530 380 0 0 {name=l149 sig_type=std_logic lab=s3_x}
C {devices/lab_pin.sym} 1570 380 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 500 0 0 {name=MD24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 470 0 1 {name=l151 sig_type=std_logic lab=s3_dn1}
C {devices/lab_pin.sym} 1570 530 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1530 500 0 0 {name=l153 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1570 500 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 660 0 0 {name=MD25 L=0.2 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 690 0 1 {name=l155 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1570 630 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 660 0 0 {name=l157 sig_type=std_logic lab=s3_y}
C {devices/lab_pin.sym} 1570 660 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 780 0 0 {name=MD26 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 750 0 1 {name=l159 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1570 810 0 1 {name=l160 sig_type=std_logic lab=s3_dn2}
C {devices/lab_pin.sym} 1530 780 0 0 {name=l161 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1570 780 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 900 0 0 {name=MD27 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 870 0 1 {name=l163 sig_type=std_logic lab=s3_dn2}
C {devices/lab_pin.sym} 1570 930 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1530 900 0 0 {name=l165 sig_type=std_logic lab=s3_y}
C {devices/lab_pin.sym} 1570 900 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 660 0 0 {name=MD28 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l167 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l169 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {static mon for the counter clock} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MD29 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l171 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l173 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l174 sig_type=std_logic lab=vss}
T {WIRE LOADS} 2300 -1100 0 0 0.4 0.4 {}
T {cw: 1 fF per gate driven plus 0.5 fF per um of route. clk runs 40 um to the MMD and drives} 2300 -1060 0 0 0.2 0.2 {}
T {its 15 clocked gates and 4 in the divider. clk_out has 20 um to the pin, the 100 fF load is outside.} 2300 -1035 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -920 0 0 {name=cw_gp m=1 value=3.5f}
C {devices/lab_pin.sym} 2300 -950 0 1 {name=l175 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2300 -890 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -920 0 0 {name=cw_gn m=1 value=3.5f}
C {devices/lab_pin.sym} 2460 -950 0 1 {name=l177 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2460 -890 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2620 -920 0 0 {name=cw_ap m=1 value=3.5f}
C {devices/lab_pin.sym} 2620 -950 0 1 {name=l179 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2620 -890 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2780 -920 0 0 {name=cw_an m=1 value=3.5f}
C {devices/lab_pin.sym} 2780 -950 0 1 {name=l181 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2780 -890 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2940 -920 0 0 {name=cw_bp m=1 value=3.5f}
C {devices/lab_pin.sym} 2940 -950 0 1 {name=l183 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2940 -890 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3100 -920 0 0 {name=cw_bn m=1 value=3.5f}
C {devices/lab_pin.sym} 3100 -950 0 1 {name=l185 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 3100 -890 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -760 0 0 {name=cw_clk_out m=1 value=10f}
C {devices/lab_pin.sym} 2300 -790 0 1 {name=l187 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 2300 -730 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -760 0 0 {name=cw_clk m=1 value=39f}
C {devices/lab_pin.sym} 2460 -790 0 1 {name=l189 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2460 -730 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2620 -760 0 0 {name=cw_s1_x m=1 value=2f}
C {devices/lab_pin.sym} 2620 -790 0 1 {name=l191 sig_type=std_logic lab=s1_x}
C {devices/lab_pin.sym} 2620 -730 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2780 -760 0 0 {name=cw_s1_y m=1 value=3f}
C {devices/lab_pin.sym} 2780 -790 0 1 {name=l193 sig_type=std_logic lab=s1_y}
C {devices/lab_pin.sym} 2780 -730 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2940 -760 0 0 {name=cw_div2 m=1 value=8f}
C {devices/lab_pin.sym} 2940 -790 0 1 {name=l195 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 2940 -730 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3100 -760 0 0 {name=cw_s2_x m=1 value=2f}
C {devices/lab_pin.sym} 3100 -790 0 1 {name=l197 sig_type=std_logic lab=s2_x}
C {devices/lab_pin.sym} 3100 -730 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -600 0 0 {name=cw_s2_y m=1 value=3f}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l199 sig_type=std_logic lab=s2_y}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -600 0 0 {name=cw_div4 m=1 value=8f}
C {devices/lab_pin.sym} 2460 -630 0 1 {name=l201 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 2460 -570 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2620 -600 0 0 {name=cw_s3_x m=1 value=2f}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l203 sig_type=std_logic lab=s3_x}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2780 -600 0 0 {name=cw_s3_y m=1 value=3f}
C {devices/lab_pin.sym} 2780 -630 0 1 {name=l205 sig_type=std_logic lab=s3_y}
C {devices/lab_pin.sym} 2780 -570 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2940 -600 0 0 {name=cw_div8 m=1 value=5f}
C {devices/lab_pin.sym} 2940 -630 0 1 {name=l207 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2940 -570 0 1 {name=l208 sig_type=std_logic lab=vss}
