v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} 0 -760 0 0 0.4 0.4 {}
T {OUTPUT COPIES} 900 -760 0 0 0.4 0.4 {}
T {ENABLE AND START-UP} 0 20 0 0 0.4 0.4 {}
T {WIRE LOADS} 1700 20 0 0 0.4 0.4 {}
T {cw: 1 fF per gate driven plus 0.5 fF per um of route, 200 um from each output to its block} 1700 -20 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -580 0 0 {name=p5 lab=ib_lpf}
C {devices/opin.sym} -300 -550 0 0 {name=p6 lab=ib_v2i}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -640 0 0 {name=MP1
L=2
W=20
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
C {devices/lab_pin.sym} 120 -610 0 1 {name=l1 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt W/L 10: Vsg 0.67 V, cascode fits at 1.71 V} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=MP1C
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l6 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l7 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L 1: cascode} 240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit, moderate inversion} 240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -640 0 0 {name=MP2
L=2
W=20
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
C {devices/lab_pin.sym} 520 -610 0 1 {name=l13 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=MP2C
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l18 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l19 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -400 0 0 {name=RC
W=0.35
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l22 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {0.3 V: cascode bias from the core current} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MN2
L=2
W=10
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
C {devices/lab_pin.sym} 520 -310 0 1 {name=l24 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l25 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l27 sig_type=std_logic lab=vss}
T {8 units of MN1} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 520 -180 0 0 {name=R1
W=1.41
L=6.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l28 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l30 sig_type=std_logic lab=vss}
T {xhigh_po as the V2I and filter R, trimmed for 10 uA} 660 -190 0 0 0.2 0.2 {}
T {copy of MP2} 1340 -650 0 0 0.2 0.2 {}
T {cascode: under 1 % over 0.4 to 1 V} 1340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -640 0 0 {name=MPO1
L=2
W=20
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
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l39 sig_type=std_logic lab=mid_lpf}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -640 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MPOC1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l43 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l44 sig_type=std_logic lab=mid_lpf}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l45 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -640 0 0 {name=MPO2
L=2
W=20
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
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l47 sig_type=std_logic lab=mid_v2i}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MPOC2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l51 sig_type=std_logic lab=ib_v2i}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l52 sig_type=std_logic lab=mid_v2i}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l53 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MIP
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
C {devices/lab_pin.sym} 120 150 0 1 {name=l55 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 90 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 120 0 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 120 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MIN
L=0.15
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l59 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 290 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 260 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 260 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 420 150 0 1 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 90 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 120 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {en low: both gate lines to vdd} 540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=MSU
L=20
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
C {devices/lab_pin.sym} 820 150 0 1 {name=l67 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 90 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 120 0 0 {name=l69 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 120 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {L 20: pull-up under 1 uA} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MSD
L=0.5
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
C {devices/lab_pin.sym} 820 230 0 1 {name=l71 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 290 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 260 0 0 {name=l73 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 260 0 1 {name=l74 sig_type=std_logic lab=vss}
T {releases once nbias is up} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSX
L=0.15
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l75 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 430 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l77 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 sig_type=std_logic lab=vss}
T {holds start low while off} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MSI
L=1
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
C {devices/lab_pin.sym} 1220 90 0 1 {name=l79 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l80 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l81 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l82 sig_type=std_logic lab=vss}
T {kicks the zero-current state} 1340 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 120 0 0 {name=cw_pbias m=1 value=80f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l83 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1820 120 0 0 {name=cw_pcasc m=1 value=80f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l85 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1940 120 0 0 {name=cw_nbias m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l87 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 120 0 0 {name=cw_start m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2060 90 0 1 {name=l89 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 270 0 0 {name=cw_enb m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l91 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1940 270 0 0 {name=cw_ib_lpf m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l95 sig_type=std_logic lab=ib_lpf}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 270 0 0 {name=cw_ib_v2i m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2060 240 0 1 {name=l97 sig_type=std_logic lab=ib_v2i}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l98 sig_type=std_logic lab=vss}
