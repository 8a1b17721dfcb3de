v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ENB}
T {kc_opamp: two-stage Miller op-amp, NMOS input pair, PMOS common-source output; ENB high powers it down} -600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {IB diode, 100 nA} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPC L=4 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VIN}
T {copy of IB, 8 unit fingers, into the NMOS diode} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNB L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {NMOS diode, 8 unit fingers} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNT L=2 W=72 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {tail, 36 unit fingers} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNS L=2 W=24 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {output sink, 12 unit fingers} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M1 L=10 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=X1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {input pair, 800 um2 each for offset, near weak inversion} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M2 L=10 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=X2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {input pair, matched to M1} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MC1 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=VC}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VSS}
T {cascode: equal low VDS on the pair (no impact-ionization offset)} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MC2 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=VC}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=X2}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VSS}
T {cascode, matched to MC1} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=MPV L=4 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=VC}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=VIN}
T {copy of IB, 8 unit fingers, into the cascode bias stack} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MV1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=VC}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=VC}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=VC2}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=VSS}
T {cascode bias: diode stack} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MV2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=VC2}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=VC2}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=VC3}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VSS}
T {cascode bias: diode stack} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MV3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VC3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VC3}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {cascode bias: diode stack} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MND4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=VC}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=VSS}
T {power-down: cascode gate to VSS} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M3A L=20 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=N2}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=N2A}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=VIN}
T {load diode, upper half of a two-device stack (L doubled for offset)} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=M3B L=20 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=N2A}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=N2}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=VIN}
T {load diode, lower half} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M4A L=20 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=N1A}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VIN}
T {load mirror, upper half, matched to M3A} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=M4B L=20 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l69 lab=N1A}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=VIN}
T {load mirror, lower half, matched to M3B} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MPL L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=NL}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VIN}
T {copy of IB, 4 unit fingers, into the bleed diode} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=MNL L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l77 lab=NL}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=NL}
C {lab_pin.sym} 320 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l80 lab=VSS}
T {bleed diode, long L: strong inversion} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=MB1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l81 lab=X1}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=NL}
C {lab_pin.sym} 620 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l84 lab=VSS}
T {bleed: keeps the load mirror on while the pair slews; long L, low gm} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 900 0 0 {name=MB2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l85 lab=X2}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=NL}
C {lab_pin.sym} 920 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l88 lab=VSS}
T {bleed, matched to MB1} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MND3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l89 lab=NL}
C {lab_pin.sym} 1180 900 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1220 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l92 lab=VSS}
T {power-down: bleed gate to VSS} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 900 0 0 {name=M5 L=2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 1480 900 0 0 {name=l94 lab=N1}
C {lab_pin.sym} 1520 930 0 1 {name=l95 lab=OUT}
C {lab_pin.sym} 1520 900 0 1 {name=l96 lab=VIN}
T {output, wide: VDSsat 0.12 V, saturated at VIN - VOUT = 0.3 V} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC model=cap_mim_m3_1 W=47.5 L=47.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l97 lab=N1}
C {lab_pin.sym} 0 1230 0 1 {name=l98 lab=NZ}
T {Miller capacitor, 4.5 pF} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=RZ W=1 L=480 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 1 {name=l99 lab=NZ}
C {lab_pin.sym} 300 1230 0 1 {name=l100 lab=OUT}
C {lab_pin.sym} 280 1200 0 0 {name=l101 lab=VSS}
T {nulling resistor, 156 kohm: LHP zero near the divider tap pole; 195 kohm left 59.7 deg at ss, 0 C, 5.5 V} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=MI1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 580 1200 0 0 {name=l103 lab=ENB}
C {lab_pin.sym} 620 1230 0 1 {name=l104 lab=EN}
C {lab_pin.sym} 620 1200 0 1 {name=l105 lab=VIN}
T {ENB inverter} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1200 0 0 {name=MI2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l106 lab=EN}
C {lab_pin.sym} 880 1200 0 0 {name=l107 lab=ENB}
C {lab_pin.sym} 920 1230 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l109 lab=VSS}
T {ENB inverter} 960 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MPD1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 1220 1230 0 1 {name=l112 lab=N1}
C {lab_pin.sym} 1220 1200 0 1 {name=l113 lab=VIN}
T {power-down: output gate to VIN} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1200 0 0 {name=MPD2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l114 lab=VIN}
C {lab_pin.sym} 1480 1200 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 1520 1230 0 1 {name=l116 lab=IB}
C {lab_pin.sym} 1520 1200 0 1 {name=l117 lab=VIN}
T {power-down: PMOS bias gate to VIN} 1560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MND1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l118 lab=NB}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 20 1530 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l121 lab=VSS}
T {power-down: NMOS bias gate to VSS} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1500 0 0 {name=MND2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l122 lab=OUT}
C {lab_pin.sym} 280 1500 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 320 1530 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l125 lab=VSS}
T {power-down: OUT to VSS} 360 1440 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 600 1470 0 1 {name=l126 lab=N1}
C {lab_pin.sym} 600 1530 0 1 {name=l127 lab=VSS}
T {wire estimate on N1} 660 1440 0 0 0.2 0.2 {}
C {capa.sym} 900 1500 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 900 1470 0 1 {name=l128 lab=INN}
C {lab_pin.sym} 900 1530 0 1 {name=l129 lab=VSS}
T {wire estimate on INN} 960 1440 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 1200 1470 0 1 {name=l130 lab=N2}
C {lab_pin.sym} 1200 1530 0 1 {name=l131 lab=VSS}
T {wire estimate on N2} 1260 1440 0 0 0.2 0.2 {}
