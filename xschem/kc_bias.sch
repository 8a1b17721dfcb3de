v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=CHEN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ENB}
C {opin.sym} -400 -120 0 0 {name=p8 lab=CHG}
C {opin.sym} -400 -80 0 0 {name=p9 lab=ARM}
C {opin.sym} -400 -40 0 0 {name=p10 lab=IBOA}
C {opin.sym} -400 0 0 0 {name=p11 lab=IBCORE}
C {opin.sym} -400 40 0 0 {name=p12 lab=IBDET}
C {opin.sym} -400 80 0 0 {name=p13 lab=IBCHAIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=EN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {input inverter, trips near VIN/2} 30 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=EN}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=CHB}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=CHEN}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=CHB}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=CHEN}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=CHG}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=CHB}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MN4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=CHG}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=CHB}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MD L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=IBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=VSS}
T {long: strong inversion at 100 nA} 30 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 240 0 0 {name=MOFF L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l37 lab=IBIAS}
C {lab_pin.sym} 280 270 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 240 240 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 280 240 0 1 {name=l40 lab=VSS}
T {power-down clamps the mirror line} 290 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 240 0 0 {name=MC1 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l41 lab=IBOA}
C {lab_pin.sym} 540 270 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l43 lab=IBIAS}
C {lab_pin.sym} 540 240 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 240 0 0 {name=MC2 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l45 lab=IBCORE}
C {lab_pin.sym} 800 270 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 760 240 0 0 {name=l47 lab=IBIAS}
C {lab_pin.sym} 800 240 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 240 0 0 {name=MC3 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l49 lab=IBDET}
C {lab_pin.sym} 1060 270 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l51 lab=IBIAS}
C {lab_pin.sym} 1060 240 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 240 0 0 {name=MC4 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l53 lab=IBCHAIN}
C {lab_pin.sym} 1320 270 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 240 0 0 {name=l55 lab=IBIAS}
C {lab_pin.sym} 1320 240 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 240 0 0 {name=MC5 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l57 lab=TP}
C {lab_pin.sym} 1580 270 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1540 240 0 0 {name=l59 lab=IBIAS}
C {lab_pin.sym} 1580 240 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 240 0 0 {name=MTP L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1840 270 0 1 {name=l62 lab=TP}
C {lab_pin.sym} 1800 240 0 0 {name=l63 lab=TP}
C {lab_pin.sym} 1840 240 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MTC L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 20 510 0 1 {name=l66 lab=T}
C {lab_pin.sym} -20 480 0 0 {name=l67 lab=TP}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=VIN}
T {100 nA into the timing capacitor} 30 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 480 0 0 {name=CT model=cap_mim_m3_1 W=40 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l69 lab=T}
C {lab_pin.sym} 260 510 0 1 {name=l70 lab=VSS}
T {4 pF: about 100 us to VIN/2} 290 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 480 0 0 {name=MTR L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l71 lab=T}
C {lab_pin.sym} 540 510 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 500 480 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} 540 480 0 1 {name=l74 lab=VSS}
T {held empty in power-down} 550 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 480 0 0 {name=MP6 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 800 510 0 1 {name=l76 lab=TB}
C {lab_pin.sym} 760 480 0 0 {name=l77 lab=T}
C {lab_pin.sym} 800 480 0 1 {name=l78 lab=VIN}
T {long: limits crowbar current on the slow ramp} 810 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 480 0 0 {name=MN6 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l79 lab=TB}
C {lab_pin.sym} 1060 510 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l81 lab=T}
C {lab_pin.sym} 1060 480 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 480 0 0 {name=MP7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 1320 510 0 1 {name=l84 lab=ARM}
C {lab_pin.sym} 1280 480 0 0 {name=l85 lab=TB}
C {lab_pin.sym} 1320 480 0 1 {name=l86 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 480 0 0 {name=MN7 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l87 lab=ARM}
C {lab_pin.sym} 1580 510 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1540 480 0 0 {name=l89 lab=TB}
C {lab_pin.sym} 1580 480 0 1 {name=l90 lab=VSS}
C {capa.sym} 1820 480 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 1820 450 0 1 {name=l91 lab=IBIAS}
C {lab_pin.sym} 1820 510 0 1 {name=l92 lab=VSS}
T {wire estimate: mirror line to the copies} 1850 525 0 0 0.16 0.16 {}
C {capa.sym} 0 720 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 0 690 0 1 {name=l93 lab=EN}
C {lab_pin.sym} 0 750 0 1 {name=l94 lab=VSS}
T {wire estimate: EN runs to every block} 30 765 0 0 0.16 0.16 {}
C {capa.sym} 260 720 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 260 690 0 1 {name=l95 lab=ENB}
C {lab_pin.sym} 260 750 0 1 {name=l96 lab=VSS}
T {wire estimate} 290 765 0 0 0.16 0.16 {}
