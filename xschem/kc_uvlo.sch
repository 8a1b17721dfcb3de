v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=BAT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=PD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=UTAP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {PD input inverter} 10 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MC1 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=MC1X}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {100 nA copies on the kc_bias diode: BAT diode} 530 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MC1L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=MC1X}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MC2 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=CP}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=MC2X}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {read-out load} 1050 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MC2L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=MC2X}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MC3 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=CQ}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=MC3X}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VSS}
T {against the comparator PMOS} 1570 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MC3L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=MC3X}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSS}
T {OK when VIN is above BAT + 100 nA * R_OK: 0.23 V rising, 0.15 V falling} -20 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MKD L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=BAT}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=CG}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=CG}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=BAT}
T {BAT diode, own well, 16 um2 against VT mismatch} 10 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 240 0 0 {name=MKS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l37 lab=CG}
C {lab_pin.sym} 280 270 0 1 {name=l38 lab=CS}
C {lab_pin.sym} 240 240 0 0 {name=l39 lab=PDB}
C {lab_pin.sym} 280 240 0 1 {name=l40 lab=VSS}
T {no cell current in power-down; L = 4 um for low leakage} 270 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 240 0 0 {name=MKC L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l41 lab=CR}
C {lab_pin.sym} 540 270 0 1 {name=l42 lab=CQ}
C {lab_pin.sym} 500 240 0 0 {name=l43 lab=CG}
C {lab_pin.sym} 540 240 0 1 {name=l44 lab=CR}
T {matched comparator PMOS, own well} 530 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 240 0 0 {name=MKH L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 800 270 0 1 {name=l46 lab=CH}
C {lab_pin.sym} 760 240 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 800 240 0 1 {name=l48 lab=VIN}
T {R_OK header, off in power-down} 790 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 240 0 0 {name=MKW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l49 lab=CH}
C {lab_pin.sym} 1060 270 0 1 {name=l50 lab=CT}
C {lab_pin.sym} 1020 240 0 0 {name=l51 lab=OKCB}
C {lab_pin.sym} 1060 240 0 1 {name=l52 lab=VIN}
T {hysteresis: shorts RK1 to RK3 while OK} 1050 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 240 0 0 {name=MKQ L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l53 lab=CQ}
C {lab_pin.sym} 1320 270 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 240 0 0 {name=l55 lab=PD}
C {lab_pin.sym} 1320 240 0 1 {name=l56 lab=VSS}
T {power-down: CQ low} 1310 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 240 0 0 {name=MKX L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1580 270 0 1 {name=l58 lab=CX}
C {lab_pin.sym} 1540 240 0 0 {name=l59 lab=PDB}
C {lab_pin.sym} 1580 240 0 1 {name=l60 lab=VIN}
T {power-down: CX high} 1570 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RK1 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l61 lab=CH}
C {lab_pin.sym} 0 510 0 1 {name=l62 lab=K1}
C {lab_pin.sym} -20 480 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 480 0 0 {name=RK2 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 450 0 1 {name=l64 lab=K1}
C {lab_pin.sym} 260 510 0 1 {name=l65 lab=K2}
C {lab_pin.sym} 240 480 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 480 0 0 {name=RK3 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 1 {name=l67 lab=K2}
C {lab_pin.sym} 520 510 0 1 {name=l68 lab=CT}
C {lab_pin.sym} 500 480 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 480 0 0 {name=RK4 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 450 0 1 {name=l70 lab=CT}
C {lab_pin.sym} 780 510 0 1 {name=l71 lab=K4}
C {lab_pin.sym} 760 480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 480 0 0 {name=RK5 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 450 0 1 {name=l73 lab=K4}
C {lab_pin.sym} 1040 510 0 1 {name=l74 lab=K5}
C {lab_pin.sym} 1020 480 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 480 0 0 {name=RK6 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 450 0 1 {name=l76 lab=K5}
C {lab_pin.sym} 1300 510 0 1 {name=l77 lab=K6}
C {lab_pin.sym} 1280 480 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 480 0 0 {name=RK7 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 450 0 1 {name=l79 lab=K6}
C {lab_pin.sym} 1560 510 0 1 {name=l80 lab=K7}
C {lab_pin.sym} 1540 480 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 480 0 0 {name=RK8 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 450 0 1 {name=l82 lab=K7}
C {lab_pin.sym} 1820 510 0 1 {name=l83 lab=K8}
C {lab_pin.sym} 1800 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 480 0 0 {name=RK9 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 450 0 1 {name=l85 lab=K8}
C {lab_pin.sym} 2080 510 0 1 {name=l86 lab=CR}
C {lab_pin.sym} 2060 480 0 0 {name=l87 lab=VSS}
T {R_OK, 9 units of 255 kohm: 2.3 Mohm, 1.5 Mohm with RK1 to RK3 shorted} 30 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=MKP L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l88 lab=VIN}
C {lab_pin.sym} 20 750 0 1 {name=l89 lab=CP}
C {lab_pin.sym} -20 720 0 0 {name=l90 lab=CP}
C {lab_pin.sym} 20 720 0 1 {name=l91 lab=VIN}
T {load bias from VIN} 10 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 720 0 0 {name=MKL L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l92 lab=VIN}
C {lab_pin.sym} 280 750 0 1 {name=l93 lab=CX}
C {lab_pin.sym} 240 720 0 0 {name=l94 lab=CP}
C {lab_pin.sym} 280 720 0 1 {name=l95 lab=VIN}
T {load, 100 nA} 270 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 720 0 0 {name=MKT L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l96 lab=CX}
C {lab_pin.sym} 540 750 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 500 720 0 0 {name=l98 lab=CQ}
C {lab_pin.sym} 540 720 0 1 {name=l99 lab=VSS}
T {threshold stage, trips near 0.7 V} 530 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 720 0 0 {name=MKI0 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l100 lab=VIN}
C {lab_pin.sym} 800 750 0 1 {name=l101 lab=CI}
C {lab_pin.sym} 760 720 0 0 {name=l102 lab=CP}
C {lab_pin.sym} 800 720 0 1 {name=l103 lab=VIN}
T {starved pull-up, so OKD can rise only once the bias is up} 790 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 720 0 0 {name=MKI1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l104 lab=CI}
C {lab_pin.sym} 1060 750 0 1 {name=l105 lab=OKD}
C {lab_pin.sym} 1020 720 0 0 {name=l106 lab=CX}
C {lab_pin.sym} 1060 720 0 1 {name=l107 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 720 0 0 {name=MKI2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l108 lab=OKD}
C {lab_pin.sym} 1320 750 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1280 720 0 0 {name=l110 lab=CX}
C {lab_pin.sym} 1320 720 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 0 0 {name=CKD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l112 lab=OKD}
C {lab_pin.sym} 1560 750 0 1 {name=l113 lab=VSS}
T {0.3 pF against about 50 nA: OKD rises about 12 us after CX falls, which masks the comparator while its bias starts} 1590 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 720 0 0 {name=MKI3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l114 lab=VIN}
C {lab_pin.sym} 1840 750 0 1 {name=l115 lab=OKCB}
C {lab_pin.sym} 1800 720 0 0 {name=l116 lab=OKD}
C {lab_pin.sym} 1840 720 0 1 {name=l117 lab=VIN}
T {long L limits crowbar current on the slow OKD edge} 1830 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 720 0 0 {name=MKI4 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l118 lab=OKCB}
C {lab_pin.sym} 2100 750 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2060 720 0 0 {name=l120 lab=OKD}
C {lab_pin.sym} 2100 720 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MKU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l122 lab=UTAP}
C {lab_pin.sym} 20 990 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l124 lab=OKCB}
C {lab_pin.sym} 20 960 0 1 {name=l125 lab=VSS}
T {holds the floor tap low until VIN is OK, so kc_bias keeps EN low} 10 1005 0 0 0.16 0.16 {}
C {capa.sym} 260 960 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 260 930 0 1 {name=l126 lab=UTAP}
C {lab_pin.sym} 260 990 0 1 {name=l127 lab=VSS}
T {wire estimate: UTAP from kc_bias} 290 1005 0 0 0.16 0.16 {}
T {generated by xschem/kc_uvlo.py} 0 -200 0 0 0.16 0.16 {}
