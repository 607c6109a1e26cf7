v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -840 0 0 {name=p3 lab=vcp}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=preset}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=boost}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=plev3}
C {devices/ipin.sym} -400 -690 0 0 {name=p8 lab=plev2}
C {devices/ipin.sym} -400 -660 0 0 {name=p9 lab=plev1}
C {devices/ipin.sym} -400 -630 0 0 {name=p10 lab=plev0}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=vctrl}
T {BIAS} 0 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -900 0 0 {name=MNIN
L=4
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
C {devices/lab_pin.sym} 120 -930 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 5 / L 4: 10 uA diode, its Vgs is the NMOS cascode gate} 160 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -780 0 0 {name=MNREF
L=4
W=20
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
C {devices/lab_pin.sym} 120 -810 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 20: 40 uA, so pg slews in 0.1 us at start} 160 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -660 0 0 {name=MPD
L=4
W=2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -690 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -660 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -660 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {20 short units of the source W/L: Ib 1.65 uA} 160 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 0 0 {name=MNCP
L=4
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
C {devices/lab_pin.sym} 120 -570 0 1 {name=l13 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 5: 10 uA} 160 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=MPCP
L=6
W=3.75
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
C {devices/lab_pin.sym} 120 -390 0 1 {name=l17 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l19 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W 3.75 / L 6: leaves 0.5 V across the sources} 160 -430 0 0 0.2 0.2 {}
T {CAPACITANCE MULTIPLIER} 900 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=MPIB
L=12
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
C {devices/lab_pin.sym} 920 -870 0 1 {name=l21 sig_type=std_logic lab=sib}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W 6 / L 12: sigma(dVT) 0.69 mV at gm/I 6, a third of M1} 960 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -780 0 0 {name=MPIBC
L=1
W=16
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
C {devices/lab_pin.sym} 920 -750 0 1 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -810 0 1 {name=l26 sig_type=std_logic lab=sib}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l27 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 920 -780 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cascode} 960 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=MPM
L=12
W=6
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l29 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matched source: 15 units of MPIB} 1360 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -780 0 0 {name=MPMC
L=1
W=16
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l33 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1320 -810 0 1 {name=l34 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1280 -780 0 0 {name=l35 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1320 -780 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 16: saturated up to A = 1.2 V at slow} 1360 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C1 model=cap_mim_m3_1 W=26.8 L=26.8 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l38 sig_type=std_logic lab=b}
T {C1 26.2 pF: 18 units of 26.8 um} 940 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MM1C
L=1
W=10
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
C {devices/lab_pin.sym} 920 -410 0 1 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l40 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l41 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l42 sig_type=std_logic lab=vss}
T {low-voltage cascode: Vds of M1 and M2 0.19 V} 960 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MM1
L=4
W=20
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
C {devices/lab_pin.sym} 920 -290 0 1 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l45 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {M1, W 20 / L 4: sigma(dVT) 0.38 mV, gm/I 21} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=MM2C
L=1
W=10
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l47 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l48 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l49 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l50 sig_type=std_logic lab=vss}
T {15 units: node A compliant down to 0.35 V} 1360 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -260 0 0 {name=MM2
L=4
W=20
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l51 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l53 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l54 sig_type=std_logic lab=vss}
T {x15 mirror: 15 units of MM1} 1360 -270 0 0 0.2 0.2 {}
T {M1 is sized for matching, which puts the x15 mirror pole at 0.75 MHz at slow, under} 900 60 0 0 0.2 0.2 {}
T {the 2 MHz aimed for. The filter impedance at 1 MHz moves by about 4 % for it.} 900 90 0 0 0.2 0.2 {}
T {BOOST} 1900 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MPIBB
L=4
W=1.63
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l55 sig_type=std_logic lab=sib}
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l57 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {W 1.63 / L 4: three units lift Ib x4} 1960 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -780 0 0 {name=MPMB
L=4
W=1.63
nf=1
mult=45
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l59 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l61 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {45 units: the matched source follows x4} 1960 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -660 0 0 {name=MBON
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -690 0 1 {name=l63 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1880 -660 0 0 {name=l65 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1920 -660 0 1 {name=l66 sig_type=std_logic lab=vss}
T {pass} 1960 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -540 0 0 {name=MBOFF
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l67 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -540 0 0 {name=l69 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1920 -540 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {parks the boost units off} 1960 -550 0 0 0.2 0.2 {}
T {PRESET SWITCHES} 2700 -1000 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 2760 -900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2720 -900 0 0 {name=l71 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2800 -900 0 1 {name=l72 sig_type=std_logic lab=presetb}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -780 0 0 {name=MOAN
L=0.15
W=20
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
C {devices/lab_pin.sym} 2720 -810 0 1 {name=l73 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l74 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2680 -780 0 0 {name=l75 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2720 -780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W 20: x15 output to node A, open in preset} 2760 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -660 0 0 {name=MOAP
L=0.15
W=20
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
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l77 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2720 -690 0 1 {name=l78 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2680 -660 0 0 {name=l79 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2720 -660 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -540 0 0 {name=MOB
L=0.15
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
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l81 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2720 -510 0 1 {name=l82 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2680 -540 0 0 {name=l83 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2720 -540 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W 4: in preset all 16 units hold node B at its lock value} 2760 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -420 0 0 {name=MAVN
L=0.15
W=20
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
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l85 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l86 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2680 -420 0 0 {name=l87 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W 20: node A follows vctrl in preset, 1.8 kOhm at worst} 2760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MAVP
L=0.15
W=20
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
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l89 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l90 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l91 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {PRESET LEVEL AND DRIVER} 3500 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -900 0 0 {name=MK
L=4
W=1.26
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -930 0 1 {name=l93 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3520 -870 0 1 {name=l94 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3480 -900 0 0 {name=l95 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3520 -900 0 1 {name=l96 sig_type=std_logic lab=vss}
T {9 units of 2 uA: code 0 at 0.45 V} 3560 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -780 0 0 {name=MK0
L=4
W=1.26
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
C {devices/lab_pin.sym} 3520 -810 0 1 {name=l97 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 3520 -750 0 1 {name=l98 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3480 -780 0 0 {name=l99 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3520 -780 0 1 {name=l100 sig_type=std_logic lab=vss}
T {binary code units} 3560 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -660 0 0 {name=MS0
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
C {devices/lab_pin.sym} 3520 -690 0 1 {name=l101 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l102 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 3480 -660 0 0 {name=l103 sig_type=std_logic lab=plev0}
C {devices/lab_pin.sym} 3520 -660 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -540 0 0 {name=MK1
L=4
W=1.26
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
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l105 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3520 -510 0 1 {name=l106 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3480 -540 0 0 {name=l107 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3520 -540 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -420 0 0 {name=MS1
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
C {devices/lab_pin.sym} 3520 -450 0 1 {name=l109 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3520 -390 0 1 {name=l110 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3480 -420 0 0 {name=l111 sig_type=std_logic lab=plev1}
C {devices/lab_pin.sym} 3520 -420 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MK2
L=4
W=1.26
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
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l113 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l114 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l115 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=MS2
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
C {devices/lab_pin.sym} 3520 -210 0 1 {name=l117 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3520 -150 0 1 {name=l118 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l119 sig_type=std_logic lab=plev2}
C {devices/lab_pin.sym} 3520 -180 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -60 0 0 {name=MK3
L=4
W=1.26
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
C {devices/lab_pin.sym} 3520 -90 0 1 {name=l121 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l122 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3480 -60 0 0 {name=l123 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3520 -60 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 60 0 0 {name=MS3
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
C {devices/lab_pin.sym} 3520 30 0 1 {name=l125 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l126 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l127 sig_type=std_logic lab=plev3}
C {devices/lab_pin.sym} 3520 60 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -900 0 0 {name=MKEN
L=0.15
W=20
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
C {devices/lab_pin.sym} 3920 -930 0 1 {name=l129 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 3920 -870 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -900 0 0 {name=l131 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3920 -900 0 1 {name=l132 sig_type=std_logic lab=vss}
T {W 20: code current only in preset} 3960 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -780 0 0 {name=MPDAC
L=1
W=20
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
C {devices/lab_pin.sym} 3920 -750 0 1 {name=l133 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3920 -810 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -780 0 0 {name=l135 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3920 -780 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {replica: one sixteenth of the driver} 3960 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -660 0 0 {name=MPOUT
L=1
W=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -630 0 1 {name=l137 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3920 -690 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -660 0 0 {name=l139 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3920 -660 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {driver, 16 units of W 20 / L 1: 0.8 mA at code 15} 3960 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -540 0 0 {name=MPOFF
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -510 0 1 {name=l141 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 3920 -570 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -540 0 0 {name=l143 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3920 -540 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {holds the driver off} 3960 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -400 0 0 {name=RSH
W=2
L=7.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3900 -430 0 1 {name=l145 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3900 -370 0 1 {name=l146 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l147 sig_type=std_logic lab=vss}
T {1.5 kOhm: 50 mV a code, driver Rout under 2 kOhm} 3940 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -280 0 0 {name=MSH
L=0.15
W=40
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
C {devices/lab_pin.sym} 3920 -310 0 1 {name=l148 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 3920 -250 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -280 0 0 {name=l150 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3920 -280 0 1 {name=l151 sig_type=std_logic lab=vss}
T {W 40: 10 Ohm in series} 3960 -290 0 0 0.2 0.2 {}
T {RSH is high_po, not xhigh_po: rsb hangs on RSH alone when preset is low, and the} 3500 200 0 0 0.2 0.2 {}
T {voltage-dependent xhigh_po body lets a DC solution run away there.} 3500 230 0 0 0.2 0.2 {}
T {In preset the x15 output and the matched source feed node B,} 2700 -180 0 0 0.2 0.2 {}
T {so that all 16 units hold it while node A is driven.} 2700 -150 0 0 0.2 0.2 {}
T {FILTER} 4700 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 4700 -900 0 0 {name=R1
L=4.955
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4700 -930 0 1 {name=l152 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4700 -870 0 1 {name=l153 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 4680 -900 0 0 {name=l154 sig_type=std_logic lab=vss}
T {R, 1.78 kOhm: 4 kOhm with R_mult 2.22 kOhm} 4740 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -760 0 0 {name=C2 model=cap_mim_m3_1 W=27.2 L=27.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -790 0 1 {name=l155 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4700 -730 0 1 {name=l156 sig_type=std_logic lab=vss}
T {C2 6 pF} 4740 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4700 -620 0 0 {name=R3
L=8.32
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4700 -650 0 1 {name=l157 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4700 -590 0 1 {name=l158 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 4680 -620 0 0 {name=l159 sig_type=std_logic lab=vss}
T {R3 6 kOhm} 4740 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -480 0 0 {name=C3 model=cap_mim_m3_1 W=23.3 L=23.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -510 0 1 {name=l160 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 4700 -450 0 1 {name=l161 sig_type=std_logic lab=vss}
T {C3 2.2 pF} 4740 -490 0 0 0.2 0.2 {}
T {WIRE LOADS} 5500 -1000 0 0 0.4 0.4 {}
T {cw: 1 fF per device pin on the net plus 0.2 fF per um of expected route} 5500 -960 0 0 0.25 0.25 {}
C {devices/capa.sym} 5500 -860 0 0 {name=cw_a m=1 value=46f}
C {devices/lab_pin.sym} 5500 -890 0 1 {name=l162 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 5500 -830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5620 -860 0 0 {name=cw_b m=1 value=80f}
C {devices/lab_pin.sym} 5620 -890 0 1 {name=l164 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 5620 -830 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5740 -860 0 0 {name=cw_o m=1 value=63f}
C {devices/lab_pin.sym} 5740 -890 0 1 {name=l166 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 5740 -830 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5860 -860 0 0 {name=cw_vcp m=1 value=64f}
C {devices/lab_pin.sym} 5860 -890 0 1 {name=l168 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 5860 -830 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5980 -860 0 0 {name=cw_vctrl m=1 value=67f}
C {devices/lab_pin.sym} 5980 -890 0 1 {name=l170 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 5980 -830 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6100 -860 0 0 {name=cw_pg m=1 value=78f}
C {devices/lab_pin.sym} 6100 -890 0 1 {name=l172 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 6100 -830 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5500 -740 0 0 {name=cw_pgb m=1 value=70f}
C {devices/lab_pin.sym} 5500 -770 0 1 {name=l174 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 5500 -710 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5620 -740 0 0 {name=cw_ib m=1 value=63f}
C {devices/lab_pin.sym} 5620 -770 0 1 {name=l176 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5620 -710 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5740 -740 0 0 {name=cw_vcasp m=1 value=38f}
C {devices/lab_pin.sym} 5740 -770 0 1 {name=l178 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 5740 -710 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5860 -740 0 0 {name=cw_pdg m=1 value=43f}
C {devices/lab_pin.sym} 5860 -770 0 1 {name=l180 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 5860 -710 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5980 -740 0 0 {name=cw_sm m=1 value=83f}
C {devices/lab_pin.sym} 5980 -770 0 1 {name=l182 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 5980 -710 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6100 -740 0 0 {name=cw_d2 m=1 value=34f}
C {devices/lab_pin.sym} 6100 -770 0 1 {name=l184 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 6100 -710 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5500 -620 0 0 {name=cw_d1 m=1 value=6f}
C {devices/lab_pin.sym} 5500 -650 0 1 {name=l186 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 5500 -590 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5620 -620 0 0 {name=cw_sib m=1 value=7f}
C {devices/lab_pin.sym} 5620 -650 0 1 {name=l188 sig_type=std_logic lab=sib}
C {devices/lab_pin.sym} 5620 -590 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5740 -620 0 0 {name=cw_ks m=1 value=29f}
C {devices/lab_pin.sym} 5740 -650 0 1 {name=l190 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 5740 -590 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5860 -620 0 0 {name=cw_rsb m=1 value=7f}
C {devices/lab_pin.sym} 5860 -650 0 1 {name=l192 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 5860 -590 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5980 -620 0 0 {name=cw_preset m=1 value=37f}
C {devices/lab_pin.sym} 5980 -650 0 1 {name=l194 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 5980 -590 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6100 -620 0 0 {name=cw_presetb m=1 value=13f}
C {devices/lab_pin.sym} 6100 -650 0 1 {name=l196 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 6100 -590 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5500 -500 0 0 {name=cw_boost m=1 value=12f}
C {devices/lab_pin.sym} 5500 -530 0 1 {name=l198 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 5500 -470 0 1 {name=l199 sig_type=std_logic lab=vss}
