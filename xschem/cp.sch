v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT DAC} 0 -1060 0 0 0.4 0.4 {}
T {REFERENCES} 900 -1060 0 0 0.4 0.4 {}
T {OUTPUT} 1900 -1060 0 0 0.4 0.4 {}
T {CASCODE BIAS} 0 60 0 0 0.4 0.4 {}
T {DUMP BUFFER} 900 60 0 0 0.4 0.4 {}
T {WIRE LOADS} 1900 60 0 0 0.4 0.4 {}
T {cw: 1 fF per gate driven plus 0.5 fF per um of route, 200 um to the filter} 1900 20 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -940 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -300 -910 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -300 -880 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -300 -850 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -300 -820 0 0 {name=p7 lab=icp3}
C {devices/ipin.sym} -300 -790 0 0 {name=p8 lab=icp2}
C {devices/ipin.sym} -300 -760 0 0 {name=p9 lab=icp1}
C {devices/ipin.sym} -300 -730 0 0 {name=p10 lab=icp0}
C {devices/ipin.sym} -300 -700 0 0 {name=p11 lab=iref}
C {devices/iopin.sym} -300 -670 0 0 {name=p12 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=MNB
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {4 units take iref, itail / 11.65 from the V2I} 240 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -740 0 0 {name=MDB
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -740 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -740 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 units always on, units of W 2 / L 2, iref / 4 each} 240 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -580 0 0 {name=MD0
L=2
W=2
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
C {devices/lab_pin.sym} 120 -610 0 1 {name=l9 sig_type=std_logic lab=dac0}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -580 0 0 {name=MS0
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
C {devices/lab_pin.sym} 470 -610 0 1 {name=l13 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 470 -550 0 1 {name=l14 sig_type=std_logic lab=dac0}
C {devices/lab_pin.sym} 430 -580 0 0 {name=l15 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 470 -580 0 1 {name=l16 sig_type=std_logic lab=vss}
T {static bit switch} 590 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -420 0 0 {name=MD1
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l17 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l19 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -420 0 0 {name=MS1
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
C {devices/lab_pin.sym} 470 -450 0 1 {name=l21 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 470 -390 0 1 {name=l22 sig_type=std_logic lab=dac1}
C {devices/lab_pin.sym} 430 -420 0 0 {name=l23 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 470 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MD2
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l25 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l27 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -260 0 0 {name=MS2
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
C {devices/lab_pin.sym} 470 -290 0 1 {name=l29 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l30 sig_type=std_logic lab=dac2}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l31 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MD3
L=2
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l33 sig_type=std_logic lab=dac3}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l35 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=MS3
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
C {devices/lab_pin.sym} 470 -130 0 1 {name=l37 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l38 sig_type=std_logic lab=dac3}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l39 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=MPR
L=2
W=60
nf=6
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
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l41 sig_type=std_logic lab=pref_mid}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l43 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {MPU / 4} 1140 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -760 0 0 {name=MPRC
L=2
W=120
nf=12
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l45 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l46 sig_type=std_logic lab=pref_mid}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l47 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -900 0 0 {name=MPD
L=2
W=60
nf=6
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
C {devices/lab_pin.sym} 1370 -870 0 1 {name=l49 sig_type=std_logic lab=nref_top}
C {devices/lab_pin.sym} 1370 -930 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -900 0 0 {name=l51 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1370 -900 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {copy for the sink side} 1490 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -760 0 0 {name=MPDC
L=2
W=120
nf=12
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
C {devices/lab_pin.sym} 1370 -730 0 1 {name=l53 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1370 -790 0 1 {name=l54 sig_type=std_logic lab=nref_top}
C {devices/lab_pin.sym} 1330 -760 0 0 {name=l55 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1370 -760 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -600 0 0 {name=MNRC
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 1370 -630 0 1 {name=l57 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1370 -570 0 1 {name=l58 sig_type=std_logic lab=nref_mid}
C {devices/lab_pin.sym} 1330 -600 0 0 {name=l59 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1370 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -460 0 0 {name=MNR
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 1370 -490 0 1 {name=l61 sig_type=std_logic lab=nref_mid}
C {devices/lab_pin.sym} 1370 -430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 -460 0 0 {name=l63 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1370 -460 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MND / 4} 1490 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -900 0 0 {name=MPU
L=2
W=240
nf=24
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
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l65 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l67 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {4 x MPR, weak inversion for headroom} 2140 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -760 0 0 {name=MPUC
L=2
W=480
nf=48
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
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l69 sig_type=std_logic lab=up_node}
C {devices/lab_pin.sym} 2020 -790 0 1 {name=l70 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} 1980 -760 0 0 {name=l71 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2020 -760 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {W/L 240: saturated at vcp 1.26 V from 1.71 V} 2140 -770 0 0 0.2 0.2 {}
T {LOCAL SWITCH DRIVERS} 2600 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=MDP0
L=0.15
W=6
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
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l73 sig_type=std_logic lab=upb_gate}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l75 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {fast fall: short dead time at the PMOS switches} 2840 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -760 0 0 {name=MDN0
L=0.15
W=6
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
C {devices/lab_pin.sym} 2720 -790 0 1 {name=l77 sig_type=std_logic lab=upb_gate}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -760 0 0 {name=l79 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2720 -760 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -900 0 0 {name=MDP1
L=0.15
W=6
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
C {devices/lab_pin.sym} 3070 -870 0 1 {name=l81 sig_type=std_logic lab=up_gate}
C {devices/lab_pin.sym} 3070 -930 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3030 -900 0 0 {name=l83 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 3070 -900 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -760 0 0 {name=MDN1
L=0.15
W=6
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
C {devices/lab_pin.sym} 3070 -790 0 1 {name=l85 sig_type=std_logic lab=up_gate}
C {devices/lab_pin.sym} 3070 -730 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3030 -760 0 0 {name=l87 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 3070 -760 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MDP2
L=0.15
W=2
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
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l89 sig_type=std_logic lab=dnb_gate}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l91 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {fast rise: short dead time at the NMOS switches} 2840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -460 0 0 {name=MDN2
L=0.3
W=0.42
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
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l93 sig_type=std_logic lab=dnb_gate}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -460 0 0 {name=l95 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -600 0 0 {name=MDP3
L=0.15
W=2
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
C {devices/lab_pin.sym} 3070 -570 0 1 {name=l97 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 3070 -630 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3030 -600 0 0 {name=l99 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 3070 -600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -460 0 0 {name=MDN3
L=0.3
W=0.42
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
C {devices/lab_pin.sym} 3070 -490 0 1 {name=l101 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 3070 -430 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3030 -460 0 0 {name=l103 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 3070 -460 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -620 0 0 {name=MSUP
L=0.35
W=30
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
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l105 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l106 sig_type=std_logic lab=up_node}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l107 sig_type=std_logic lab=upb_gate}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {lvt W 30: 0.05 V drop at vcp 1.26 V} 2040 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -620 0 0 {name=MSUD
L=0.35
W=30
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
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l109 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l110 sig_type=std_logic lab=up_node}
C {devices/lab_pin.sym} 2180 -620 0 0 {name=l111 sig_type=std_logic lab=up_gate}
C {devices/lab_pin.sym} 2220 -620 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {steers to the dump while off} 2340 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -460 0 0 {name=MSDN
L=0.15
W=3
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
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l113 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l114 sig_type=std_logic lab=dn_node}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l115 sig_type=std_logic lab=dn_gate}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -460 0 0 {name=MSDD
L=0.15
W=3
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
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l117 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l118 sig_type=std_logic lab=dn_node}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l119 sig_type=std_logic lab=dnb_gate}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -320 0 0 {name=MNDC
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l121 sig_type=std_logic lab=dn_node}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l122 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} 1980 -320 0 0 {name=l123 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2020 -320 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MND
L=1
W=80
nf=8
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
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l125 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l127 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l128 sig_type=std_logic lab=vss}
T {4 x MNR} 2140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 160 0 0 {name=MPCB
L=2
W=32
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
C {devices/lab_pin.sym} 120 190 0 1 {name=l129 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 120 130 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 160 0 0 {name=l131 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 120 160 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {MPUC density at icp 7} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 120 280 0 0 {name=RPC
W=0.35
L=3.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 250 0 1 {name=l133 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 120 310 0 1 {name=l134 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 100 280 0 0 {name=l135 sig_type=std_logic lab=vss}
T {0.24 V: mirror Vsd} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MNPC
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 units on iref: no other bias reaches the pump, and the cascode drops scale with Icp} 240 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 390 0 1 {name=l136 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 120 450 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 420 0 0 {name=l138 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 420 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MPNC
L=2
W=32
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
C {devices/lab_pin.sym} 520 190 0 1 {name=l140 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 130 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 160 0 0 {name=l142 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 520 160 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 280 0 0 {name=RNC
W=0.35
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 250 0 1 {name=l144 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 310 0 1 {name=l145 sig_type=std_logic lab=ncas_bot}
C {devices/lab_pin.sym} 500 280 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MNCB
L=0.5
W=5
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
C {devices/lab_pin.sym} 520 390 0 1 {name=l147 sig_type=std_logic lab=ncas_bot}
C {devices/lab_pin.sym} 520 450 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 420 0 0 {name=l149 sig_type=std_logic lab=ncas_bot}
C {devices/lab_pin.sym} 520 420 0 1 {name=l150 sig_type=std_logic lab=vss}
T {MNDC density at icp 7} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 160 0 0 {name=MOP1
L=2
W=32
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
C {devices/lab_pin.sym} 1020 190 0 1 {name=l151 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 160 0 0 {name=l153 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {copies of MPCB, iref each} 1140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 160 0 0 {name=MOP2
L=2
W=32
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
C {devices/lab_pin.sym} 1320 190 0 1 {name=l155 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l157 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MOC1
L=1
W=4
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
C {devices/lab_pin.sym} 1020 330 0 1 {name=l159 sig_type=std_logic lab=fold_out}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l160 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l161 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MOC2
L=1
W=4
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
C {devices/lab_pin.sym} 1320 330 0 1 {name=l163 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l164 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l165 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 900 600 0 0 {name=MOA
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 1 {name=l167 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 920 630 0 1 {name=l168 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l169 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 600 0 1 {name=l170 sig_type=std_logic lab=vss}
T {native pair: follows vcp down to 0.45 V} 1040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1400 600 0 0 {name=MOB
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l171 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l172 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l173 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 740 0 0 {name=MOT
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 710 0 1 {name=l175 sig_type=std_logic lab=ota_tail}
C {devices/lab_pin.sym} 1170 770 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 740 0 0 {name=l177 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1170 740 0 1 {name=l178 sig_type=std_logic lab=vss}
T {iref tail} 1290 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MON1
L=4
W=2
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
C {devices/lab_pin.sym} 1020 410 0 1 {name=l179 sig_type=std_logic lab=fold_out}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 440 0 0 {name=l181 sig_type=std_logic lab=fold_out}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l182 sig_type=std_logic lab=vss}
T {L 4: low offset over the dump range} 1140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MON2
L=4
W=2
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
C {devices/lab_pin.sym} 1320 410 0 1 {name=l183 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l185 sig_type=std_logic lab=fold_out}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CDUMP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l187 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l188 sig_type=std_logic lab=vss}
T {holds the dump between pulses} 1840 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 160 0 0 {name=cw_pref m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l189 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 160 0 0 {name=cw_pcas m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l191 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 160 0 0 {name=cw_ncas m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2140 130 0 1 {name=l193 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2140 190 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2260 160 0 0 {name=cw_nref m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l195 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2380 160 0 0 {name=cw_iref m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2380 130 0 1 {name=l197 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2380 190 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 310 0 0 {name=cw_up_node m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l199 sig_type=std_logic lab=up_node}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 310 0 0 {name=cw_dn_node m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l201 sig_type=std_logic lab=dn_node}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 310 0 0 {name=cw_dump m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2140 280 0 1 {name=l203 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2140 340 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2260 310 0 0 {name=cw_vcp m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2260 280 0 1 {name=l205 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2260 340 0 1 {name=l206 sig_type=std_logic lab=vss}
T {DUMP FOLLOWER} 2600 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 160 0 0 {name=MSF
L=0.5
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l208 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l209 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l210 sig_type=std_logic lab=vss}
T {native W 80: sources I_sink plus Icp with its gate under 1.45 V at 1.26 V out} 2840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 320 0 0 {name=MSK
L=2
W=22
nf=2
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l211 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l213 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l214 sig_type=std_logic lab=vss}
T {176 units of MNSK: 44 x iref, 250 uA at the lowest iref} 2840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MNSK
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l215 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l217 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l218 sig_type=std_logic lab=vss}
T {own diode, so that the dump does not couple into iref} 2840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 640 0 0 {name=MPSK
L=2
W=32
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
C {devices/lab_pin.sym} 2720 610 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l220 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l221 sig_type=std_logic lab=pcas_top}
C {devices/lab_pin.sym} 2720 640 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {copy of MPCB: iref} 2840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 160 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 130 0 1 {name=l223 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 3100 190 0 1 {name=l224 sig_type=std_logic lab=vss}
T {0.2 pF: follower loop near 100 MHz} 3240 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 310 0 0 {name=cw_dump_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l225 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 2500 340 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2620 310 0 0 {name=cw_nsink m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2620 280 0 1 {name=l227 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 2620 340 0 1 {name=l228 sig_type=std_logic lab=vss}
