v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=BAT}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=VBG}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=ENB}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=IBIAS}
C {opin.sym} -600 -120 0 0 {name=p8 lab=VSET}
T {kc_track: VSET = max(BAT + 0.45 V, 3.8 V) / 2 with EN high, VSS with EN low} -600 -520 0 0 0.2 0.2 {}
T {bias} -200 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -200 0 0 {name=MSB L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -380 -170 0 1 {name=l2 lab=SX}
C {lab_pin.sym} -420 -200 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -380 -200 0 1 {name=l4 lab=VSS}
T {100 nA copy of the IBIAS diode, as the kc_bias copies, kept here so that kc_bias keeps its devices} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=MSBL L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=SX}
C {lab_pin.sym} -180 -170 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -220 -200 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=VSS}
T {lower half of the copy} -160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPB L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=PG}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VIN}
T {IB diode, 100 nA, L 20 um for the I_HR match} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MPBC L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 220 -170 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VIN}
T {stacked diode biases the cascode, and MPH then sees the VSD of MPB} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MPH L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 420 -170 0 1 {name=l18 lab=HS}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VIN}
T {I_HR, 50 nA into the tap: two units in series against the diode, so the cell divider can be twice as long} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MPH2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l21 lab=HS}
C {lab_pin.sym} 520 -170 0 1 {name=l22 lab=HC}
C {lab_pin.sym} 480 -200 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 520 -200 0 1 {name=l24 lab=VIN}
T {second unit of the I_HR stack} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MPHC L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=HC}
C {lab_pin.sym} 620 -170 0 1 {name=l26 lab=HR}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VIN}
T {cascode} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MNH L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=HR}
C {lab_pin.sym} 820 -170 0 1 {name=l30 lab=TAP}
C {lab_pin.sym} 780 -200 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
T {cuts I_HR with EN low and keeps the cell off the PMOS drain junction while VIN is 0 V} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MPN L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1020 -170 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 980 -200 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=VIN}
T {copy into the NMOS diode} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MNB L=10 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 1220 -170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VSS}
T {NMOS diode} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MNT L=10 W=4.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 lab=TS}
C {lab_pin.sym} 1420 -170 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1380 -200 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 lab=VSS}
T {tail, 3 units (300 nA) for slew rate} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MNTS L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1620 -170 0 1 {name=l46 lab=TS}
C {lab_pin.sym} 1580 -200 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=VSS}
T {tail switch} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MNS L=10 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l49 lab=VSET}
C {lab_pin.sym} 1820 -170 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1780 -200 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=VSS}
T {second-stage sink, 100 nA} 1840 -260 0 0 0.2 0.2 {}
T {cell divider} -200 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RBD1 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 0 230 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l55 lab=VSS}
T {dummy} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RB1 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l56 lab=BAT}
C {lab_pin.sym} 200 230 0 1 {name=l57 lab=B1}
C {lab_pin.sym} 180 200 0 0 {name=l58 lab=VSS}
T {unit 723 kohm, about twice the feedback unit, so the divider draws 0.3 uA from a 4.2 V cell. The 50 nA stack runs 7 % low, so V_HR is centred by this length} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RB2 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l59 lab=B1}
C {lab_pin.sym} 400 230 0 1 {name=l60 lab=B2}
C {lab_pin.sym} 380 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RB3 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l62 lab=B2}
C {lab_pin.sym} 600 230 0 1 {name=l63 lab=B3}
C {lab_pin.sym} 580 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RB4 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l65 lab=B3}
C {lab_pin.sym} 800 230 0 1 {name=l66 lab=B4}
C {lab_pin.sym} 780 200 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RB5 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l68 lab=B4}
C {lab_pin.sym} 1000 230 0 1 {name=l69 lab=B5}
C {lab_pin.sym} 980 200 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RB6 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l71 lab=B5}
C {lab_pin.sym} 1200 230 0 1 {name=l72 lab=B6}
C {lab_pin.sym} 1180 200 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RB7 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l74 lab=B6}
C {lab_pin.sym} 1400 230 0 1 {name=l75 lab=B7}
C {lab_pin.sym} 1380 200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RB8 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l77 lab=B7}
C {lab_pin.sym} 1600 230 0 1 {name=l78 lab=B8}
C {lab_pin.sym} 1580 200 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RB9 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l80 lab=B8}
C {lab_pin.sym} 1800 230 0 1 {name=l81 lab=B9}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RB10 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l83 lab=B9}
C {lab_pin.sym} 2000 230 0 1 {name=l84 lab=B10}
C {lab_pin.sym} 1980 200 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=RB11 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 1 {name=l86 lab=B10}
C {lab_pin.sym} 2200 230 0 1 {name=l87 lab=B11}
C {lab_pin.sym} 2180 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RB12 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l89 lab=B11}
C {lab_pin.sym} 2400 230 0 1 {name=l90 lab=B12}
C {lab_pin.sym} 2380 200 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RB13 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 1 {name=l92 lab=B12}
C {lab_pin.sym} 2600 230 0 1 {name=l93 lab=TAP}
C {lab_pin.sym} 2580 200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=RB14 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l95 lab=TAP}
C {lab_pin.sym} 2800 230 0 1 {name=l96 lab=F1}
C {lab_pin.sym} 2780 200 0 0 {name=l97 lab=VSS}
T {6 units to the foot, R_th 4.105 units} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RB15 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l98 lab=F1}
C {lab_pin.sym} 3000 230 0 1 {name=l99 lab=F2}
C {lab_pin.sym} 2980 200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RB16 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 170 0 1 {name=l101 lab=F2}
C {lab_pin.sym} 3200 230 0 1 {name=l102 lab=F3}
C {lab_pin.sym} 3180 200 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 200 0 0 {name=RB17 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 170 0 1 {name=l104 lab=F3}
C {lab_pin.sym} 3400 230 0 1 {name=l105 lab=F4}
C {lab_pin.sym} 3380 200 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 200 0 0 {name=RB18 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 170 0 1 {name=l107 lab=F4}
C {lab_pin.sym} 3600 230 0 1 {name=l108 lab=F5}
C {lab_pin.sym} 3580 200 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 200 0 0 {name=RB19 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 170 0 1 {name=l110 lab=F5}
C {lab_pin.sym} 3800 230 0 1 {name=l111 lab=FOOT}
C {lab_pin.sym} 3780 200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 200 0 0 {name=RBD2 W=0.35 L=725 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 170 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 4000 230 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3980 200 0 0 {name=l115 lab=VSS}
T {dummy} 4040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 200 0 0 {name=MNF L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l116 lab=FOOT}
C {lab_pin.sym} 4220 230 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 4180 200 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 4220 200 0 1 {name=l119 lab=VSS}
T {foot switch, no cell current with EN low} 4240 140 0 0 0.2 0.2 {}
T {feedback divider} -200 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RFD1 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 0 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=VSS}
T {dummy} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RF1 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l123 lab=VSET}
C {lab_pin.sym} 200 630 0 1 {name=l124 lab=U1}
C {lab_pin.sym} 180 600 0 0 {name=l125 lab=VSS}
T {7 units above FB} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RF2 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l126 lab=U1}
C {lab_pin.sym} 400 630 0 1 {name=l127 lab=U2}
C {lab_pin.sym} 380 600 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RF3 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l129 lab=U2}
C {lab_pin.sym} 600 630 0 1 {name=l130 lab=U3}
C {lab_pin.sym} 580 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RF4 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l132 lab=U3}
C {lab_pin.sym} 800 630 0 1 {name=l133 lab=U4}
C {lab_pin.sym} 780 600 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RF5 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l135 lab=U4}
C {lab_pin.sym} 1000 630 0 1 {name=l136 lab=U5}
C {lab_pin.sym} 980 600 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RF6 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l138 lab=U5}
C {lab_pin.sym} 1200 630 0 1 {name=l139 lab=U6}
C {lab_pin.sym} 1180 600 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RF7 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 1 {name=l141 lab=U6}
C {lab_pin.sym} 1400 630 0 1 {name=l142 lab=FB}
C {lab_pin.sym} 1380 600 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RF8 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l144 lab=FB}
C {lab_pin.sym} 1600 630 0 1 {name=l145 lab=L1}
C {lab_pin.sym} 1580 600 0 0 {name=l146 lab=VSS}
T {12 units below FB, VSET is 19/12 of the winning input} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RF9 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l147 lab=L1}
C {lab_pin.sym} 1800 630 0 1 {name=l148 lab=L2}
C {lab_pin.sym} 1780 600 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RF10 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l150 lab=L2}
C {lab_pin.sym} 2000 630 0 1 {name=l151 lab=L3}
C {lab_pin.sym} 1980 600 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=RF11 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 1 {name=l153 lab=L3}
C {lab_pin.sym} 2200 630 0 1 {name=l154 lab=L4}
C {lab_pin.sym} 2180 600 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RF12 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 1 {name=l156 lab=L4}
C {lab_pin.sym} 2400 630 0 1 {name=l157 lab=L5}
C {lab_pin.sym} 2380 600 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=RF13 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 1 {name=l159 lab=L5}
C {lab_pin.sym} 2600 630 0 1 {name=l160 lab=L6}
C {lab_pin.sym} 2580 600 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RF14 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l162 lab=L6}
C {lab_pin.sym} 2800 630 0 1 {name=l163 lab=L7}
C {lab_pin.sym} 2780 600 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=RF15 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 570 0 1 {name=l165 lab=L7}
C {lab_pin.sym} 3000 630 0 1 {name=l166 lab=L8}
C {lab_pin.sym} 2980 600 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=RF16 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 570 0 1 {name=l168 lab=L8}
C {lab_pin.sym} 3200 630 0 1 {name=l169 lab=L9}
C {lab_pin.sym} 3180 600 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 600 0 0 {name=RF17 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 570 0 1 {name=l171 lab=L9}
C {lab_pin.sym} 3400 630 0 1 {name=l172 lab=L10}
C {lab_pin.sym} 3380 600 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 600 0 0 {name=RF18 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 570 0 1 {name=l174 lab=L10}
C {lab_pin.sym} 3600 630 0 1 {name=l175 lab=L11}
C {lab_pin.sym} 3580 600 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 600 0 0 {name=RF19 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 570 0 1 {name=l177 lab=L11}
C {lab_pin.sym} 3800 630 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 3780 600 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 600 0 0 {name=RFD2 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 570 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 4000 630 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 3980 600 0 0 {name=l182 lab=VSS}
T {dummy} 4040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 600 0 0 {name=CFF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 1 {name=l183 lab=VSET}
C {lab_pin.sym} 4200 630 0 1 {name=l184 lab=FB}
T {0.5 pF feed-forward keeps FB up with VSET while slewing} 4240 540 0 0 0.2 0.2 {}
T {first stage} -200 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M1T L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l185 lab=O1}
C {lab_pin.sym} 20 1030 0 1 {name=l186 lab=TAIL}
C {lab_pin.sym} -20 1000 0 0 {name=l187 lab=TAP}
C {lab_pin.sym} 20 1000 0 1 {name=l188 lab=VSS}
T {W/L 20 for weak inversion, where the lower of TAP and VBG drops out. 80 um^2 for offset} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=M1V L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l189 lab=O1}
C {lab_pin.sym} 220 1030 0 1 {name=l190 lab=TAIL}
C {lab_pin.sym} 180 1000 0 0 {name=l191 lab=VBG}
C {lab_pin.sym} 220 1000 0 1 {name=l192 lab=VSS}
T {VBG side, matched} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=M1F L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l193 lab=DA}
C {lab_pin.sym} 420 1030 0 1 {name=l194 lab=TAIL}
C {lab_pin.sym} 380 1000 0 0 {name=l195 lab=FB}
C {lab_pin.sym} 420 1000 0 1 {name=l196 lab=VSS}
T {feedback side, matched} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MLD L=10 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l197 lab=VIN}
C {lab_pin.sym} 620 1030 0 1 {name=l198 lab=DA}
C {lab_pin.sym} 580 1000 0 0 {name=l199 lab=DA}
C {lab_pin.sym} 620 1000 0 1 {name=l200 lab=VIN}
T {load diode, strong inversion for low offset} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=MLO L=10 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l201 lab=VIN}
C {lab_pin.sym} 820 1030 0 1 {name=l202 lab=O1}
C {lab_pin.sym} 780 1000 0 0 {name=l203 lab=DA}
C {lab_pin.sym} 820 1000 0 1 {name=l204 lab=VIN}
T {load copy} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MKD L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l205 lab=DA}
C {lab_pin.sym} 1020 1030 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l207 lab=NB}
C {lab_pin.sym} 1020 1000 0 1 {name=l208 lab=VSS}
T {keep-alive holds DA biased while FB is starved, for a clean end of slewing} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MKO L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l209 lab=O1}
C {lab_pin.sym} 1220 1030 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l211 lab=NB}
C {lab_pin.sym} 1220 1000 0 1 {name=l212 lab=VSS}
T {matched keep-alive on O1} 1240 940 0 0 0.2 0.2 {}
T {second stage} -200 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MP2 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l213 lab=VIN}
C {lab_pin.sym} 20 1430 0 1 {name=l214 lab=VSET}
C {lab_pin.sym} -20 1400 0 0 {name=l215 lab=O1}
C {lab_pin.sym} 20 1400 0 1 {name=l216 lab=VIN}
T {near weak inversion at 3 uA for gm, short L for a light O1} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RZ W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l217 lab=O1}
C {lab_pin.sym} 200 1430 0 1 {name=l218 lab=CZ}
C {lab_pin.sym} 180 1400 0 0 {name=l219 lab=VSS}
T {one unit puts the Miller zero near the output pole} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l220 lab=CZ}
C {lab_pin.sym} 400 1430 0 1 {name=l221 lab=VSET}
T {Miller, 0.65 pF} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l222 lab=VIN}
C {lab_pin.sym} 620 1430 0 1 {name=l223 lab=O1}
C {lab_pin.sym} 580 1400 0 0 {name=l224 lab=EN}
C {lab_pin.sym} 620 1400 0 1 {name=l225 lab=VIN}
T {holds MP2 off with EN low} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1400 0 0 {name=MND L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l226 lab=VSET}
C {lab_pin.sym} 820 1430 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l228 lab=ENB}
C {lab_pin.sym} 820 1400 0 1 {name=l229 lab=VSS}
T {VSET to VSS with EN low} 840 1340 0 0 0.2 0.2 {}
T {wire estimates} -200 1680 0 0 0.4 0.4 {}
C {capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 0 1770 0 1 {name=l230 lab=TAP}
C {lab_pin.sym} 0 1830 0 1 {name=l231 lab=VSS}
T {wire estimate} 40 1740 0 0 0.2 0.2 {}
C {capa.sym} 200 1800 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 200 1770 0 1 {name=l232 lab=FB}
C {lab_pin.sym} 200 1830 0 1 {name=l233 lab=VSS}
T {wire estimate} 240 1740 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 400 1770 0 1 {name=l234 lab=O1}
C {lab_pin.sym} 400 1830 0 1 {name=l235 lab=VSS}
T {wire estimate} 440 1740 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=Cw4 m=1 value=20f}
C {lab_pin.sym} 600 1770 0 1 {name=l236 lab=VSET}
C {lab_pin.sym} 600 1830 0 1 {name=l237 lab=VSS}
T {wire estimate} 640 1740 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 800 1770 0 1 {name=l238 lab=VBG}
C {lab_pin.sym} 800 1830 0 1 {name=l239 lab=VSS}
T {wire estimate} 840 1740 0 0 0.2 0.2 {}
C {capa.sym} 1000 1800 0 0 {name=Cw6 m=1 value=20f}
C {lab_pin.sym} 1000 1770 0 1 {name=l240 lab=IB}
C {lab_pin.sym} 1000 1830 0 1 {name=l241 lab=VSS}
T {wire estimate} 1040 1740 0 0 0.2 0.2 {}
T {generated by xschem/kc_track.py} -600 -580 0 0 0.2 0.2 {}
