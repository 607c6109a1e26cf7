v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -300 -610 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -300 -580 0 0 {name=p5 lab=preset}
C {devices/opin.sym} -300 -550 0 0 {name=p6 lab=itail}
C {devices/opin.sym} -300 -520 0 0 {name=p7 lab=iref}
T {BIAS INPUT AND FILTER} 0 -760 0 0 0.4 0.4 {}
T {The tail path (MT, PS, PO, PCG, MFX, MFR, MNB, PB, MCP and RV0 to RV9) is ten units of its first cut, so that its current noise, the largest jitter term, is a tenth in power against itail. PR stays one unit so that iref does not move.} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -640 0 0 {name=MB
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l4 sig_type=std_logic lab=ib}
T {W 4 L 2: ib diode, 0.76 V at 10 uA} 140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -460 0 0 {name=RF
L=700
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -490 0 1 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l6 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l7 sig_type=std_logic lab=vss}
T {4.7 MOhm: with MK and the gates on ibf a 6.6 kHz corner} 140 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -280 0 0 {name=MK
L=20
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l11 sig_type=std_logic lab=ibf}
T {gate cap 24 x 20: about 3.6 pF} 140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l12 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l13 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l15 sig_type=std_logic lab=preset}
T {shorts RF while preset is high: settles in 0.1 us} 140 -140 0 0 0.2 0.2 {}
T {I_fix bias noise reaches the ring outside the loop, so every gate on ibf sits behind RF. The filter is bypassed only in calibration.} 0 -40 0 0 0.2 0.2 {}
T {SENSE LOOP} 700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -640 0 0 {name=MNB
L=2
W=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l19 sig_type=std_logic lab=ibf}
T {ten copies of MB: 100 uA} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=PB
L=2
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l23 sig_type=std_logic lab=pbias}
T {ten units of W 2 L 2: dense, Vsg 1.05 V} 840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -320 0 0 {name=PCG
L=1
W=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l24 sig_type=std_logic lab=tune_top}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l25 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l27 sig_type=std_logic lab=pbias}
T {ten units: holds tune_top about 0.3 V under vdd} 840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=MFX
L=2
W=2.8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l28 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l31 sig_type=std_logic lab=ibf}
T {lvt, ten units of W 2.8 L 2: the part of I_fix that is nearly flat from -40 to 125 C} 840 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MFR
L=2
W=2.8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l32 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l35 sig_type=std_logic lab=ibf}
T {ten units of W 2.8 L 2: the part of I_fix that follows ib, sized with MFX for a held band within about 3 % over temperature on a flat xhigh_po (8 to 14 % on the plain models)} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MPU
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 190 0 1 {name=l37 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 160 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l39 sig_type=std_logic lab=ibf}
T {off while ib flows, turns PS and PO off without it} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -640 0 0 {name=PS
L=1
W=40
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l41 sig_type=std_logic lab=tune_top}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l43 sig_type=std_logic lab=sense}
T {ten units: carries tuning plus fixed current} 1440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -480 0 0 {name=PO
L=1
W=88.0
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l45 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l47 sig_type=std_logic lab=sense}
T {2.2 x PS, ten units: itail sourced into the ring} 1440 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -640 0 0 {name=PR
L=1
W=7.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l68 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -640 0 0 {name=l70 sig_type=std_logic lab=sense}
T {one unit, PO / 116: the pump's reference, so that Icp follows itail, 150 uA at icp 7 at tt and 0.85 V} 1840 -660 0 0 0.2 0.2 {}
T {TUNING} 1400 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 -240 0 0 {name=MT
L=0.6
W=0.42
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l48 sig_type=std_logic lab=tune_top}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l49 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l51 sig_type=std_logic lab=vctrl}
T {native, ten units: conducts at 0.5 V at every corner, drain held high by the sense loop} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MCP
L=1
W=0.42
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l53 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {ten units, one for each unit of RV, off in use: keeps tune_src under vdd + 0.6 V} 1840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1400 -80 0 0 {name=RV0
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l200 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 -80 0 0 {name=RV1
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l203 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -80 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1520 -80 0 0 {name=RV2
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l206 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1580 -80 0 0 {name=RV3
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l209 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1640 -80 0 0 {name=RV4
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -110 0 1 {name=l212 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1640 -50 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1700 -80 0 0 {name=RV5
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -110 0 1 {name=l215 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1760 -80 0 0 {name=RV6
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -110 0 1 {name=l218 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1760 -50 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -80 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1820 -80 0 0 {name=RV7
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l221 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 -80 0 0 {name=RV8
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -110 0 1 {name=l224 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1880 -50 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -80 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1940 -80 0 0 {name=RV9
L=9
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1940 -110 0 1 {name=l227 sig_type=std_logic lab=tune_src}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -80 0 0 {name=l229 sig_type=std_logic lab=vss}
T {R_v2i 1.3 kOhm, ten units of 13 kOhm in parallel, the filter R poly: with MT it sets Kvco/f} 1380 -10 0 0 0.2 0.2 {}
T {MCP is there for the solver. The xhigh_po model turns negative above about 60 V, and without MCP an operating point can settle with tune_src at kilovolts and itail at zero.} 1300 60 0 0 0.2 0.2 {}
T {No separate clamp: MT leaves saturation as vctrl nears vdd, where the tuning current is 1.5 times its value at 1.2 V.} 1300 20 0 0 0.2 0.2 {}
T {The tail path (MT, RV, PS, PO, PCG, MFX, MFR, MNB, PB and MCP) is ten units of its first cut in parallel, so itail is ten times larger at the same current densities and its noise relative to itail is a tenth. PR stays one unit, so iref and Icp did not move. The kit's xhigh_po ignores m, so RV is drawn as ten instances.} 1300 100 0 0 0.2 0.2 {}
T {WIRE LOADS} 2000 -760 0 0 0.4 0.4 {}
T {cw: 1 fF per gate driven plus 0.5 fF per um of route} 2000 -720 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 -620 0 0 {name=cw_ibf m=1 value=41f}
C {devices/lab_pin.sym} 2000 -650 0 1 {name=l59 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 2000 -590 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2120 -620 0 0 {name=cw_sense m=1 value=51f}
C {devices/lab_pin.sym} 2120 -650 0 1 {name=l61 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2120 -590 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 -620 0 0 {name=cw_top m=1 value=20f}
C {devices/lab_pin.sym} 2240 -650 0 1 {name=l63 sig_type=std_logic lab=tune_top}
C {devices/lab_pin.sym} 2240 -590 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2360 -620 0 0 {name=cw_itail m=1 value=50f}
C {devices/lab_pin.sym} 2360 -650 0 1 {name=l65 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 2360 -590 0 1 {name=l66 sig_type=std_logic lab=vss}
T {ibf: 31 gates and 20 um, sense: 21 gates and 60 um across the PS and PO arrays, tune_top: 40 um across the PS, PCG and MT arrays} 2000 -520 0 0 0.2 0.2 {}
T {itail: 100 um to the ring} 2300 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 2480 -620 0 0 {name=cw_iref m=1 value=100f}
C {devices/lab_pin.sym} 2480 -650 0 1 {name=l71 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2480 -590 0 1 {name=l72 sig_type=std_logic lab=vss}
T {iref: 200 um to the pump} 2420 -530 0 0 0.2 0.2 {}
