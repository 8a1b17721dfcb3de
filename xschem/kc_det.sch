v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BAT}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VBG}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=IB}
C {opin.sym} -600 -200 0 0 {name=p6 lab=TRK}
T {header} -200 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MHDR L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=BAT}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=VDET}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=HGATE}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=BAT}
T {header, about 2 mV drop at 2 uA} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RENP W=0.35 L=21600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l5 lab=BAT}
C {lab_pin.sym} 200 -170 0 1 {name=l6 lab=HGATE}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=VSS}
T {20 Mohm pull-up: a gate on EN would fight the pull-down while VIN sits below BAT} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MENN L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=HGATE}
C {lab_pin.sym} 420 -170 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSS}
T {header gate pull-down} 440 -260 0 0 0.2 0.2 {}
T {divider} -200 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RHYS W=1 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=VDET}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=DTOP}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
T {34 mV step at the cell, 1.14 % of the string} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MHYS L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l16 lab=VDET}
C {lab_pin.sym} 220 230 0 1 {name=l17 lab=DTOP}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=TRK}
C {lab_pin.sym} 220 200 0 1 {name=l19 lab=VDET}
T {shorts RHYS while TRK is low} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RDUM1 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 400 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=VSS}
T {dummy} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l23 lab=DTOP}
C {lab_pin.sym} 600 230 0 1 {name=l24 lab=N1}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=VSS}
T {unit 600 kohm, W 1 um: 1.4 uA at 4.2 V} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R2 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l26 lab=N1}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=VSS}
T {unit} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R3 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 1000 230 0 1 {name=l30 lab=TAP}
C {lab_pin.sym} 980 200 0 0 {name=l31 lab=VSS}
T {unit} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R4 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l32 lab=TAP}
C {lab_pin.sym} 1200 230 0 1 {name=l33 lab=N4}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=VSS}
T {unit} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R5 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l35 lab=N4}
C {lab_pin.sym} 1400 230 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l37 lab=VSS}
T {unit} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RDUM2 W=1 L=1845 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1600 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=VSS}
T {dummy} 1640 140 0 0 0.2 0.2 {}
T {bias} -200 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MP0 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=VDET}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=IB}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDET}
T {IB diode in strong inversion} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MP1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=VDET}
C {lab_pin.sym} 220 630 0 1 {name=l46 lab=NB}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=VDET}
T {copy to the NMOS diode} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MN0 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=NB}
C {lab_pin.sym} 420 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VSS}
T {NMOS diode, 2 um fingers} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MNT L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 620 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VSS}
T {tail 100 nA, saturated above 0.1 V} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MNS L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {second stage sink 50 nA} 840 540 0 0 0.2 0.2 {}
T {first stage} -200 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M1 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=O1}
C {lab_pin.sym} 20 1030 0 1 {name=l62 lab=TAIL}
C {lab_pin.sym} -20 1000 0 0 {name=l63 lab=TAP}
C {lab_pin.sym} 20 1000 0 1 {name=l64 lab=VSS}
T {weak inversion, 200 um^2 for offset} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=M2 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l65 lab=DA}
C {lab_pin.sym} 220 1030 0 1 {name=l66 lab=TAIL}
C {lab_pin.sym} 180 1000 0 0 {name=l67 lab=VBG}
C {lab_pin.sym} 220 1000 0 1 {name=l68 lab=VSS}
T {pair} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MLA1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=VDET}
C {lab_pin.sym} 420 1030 0 1 {name=l70 lab=XA}
C {lab_pin.sym} 380 1000 0 0 {name=l71 lab=DA}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=VDET}
T {load diode, L 40 um in two devices} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MLA2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l73 lab=XA}
C {lab_pin.sym} 620 1030 0 1 {name=l74 lab=DA}
C {lab_pin.sym} 580 1000 0 0 {name=l75 lab=DA}
C {lab_pin.sym} 620 1000 0 1 {name=l76 lab=VDET}
T {load diode} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=MLB1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l77 lab=VDET}
C {lab_pin.sym} 820 1030 0 1 {name=l78 lab=XB}
C {lab_pin.sym} 780 1000 0 0 {name=l79 lab=DA}
C {lab_pin.sym} 820 1000 0 1 {name=l80 lab=VDET}
T {load copy} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MLB2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l81 lab=XB}
C {lab_pin.sym} 1020 1030 0 1 {name=l82 lab=O1}
C {lab_pin.sym} 980 1000 0 0 {name=l83 lab=DA}
C {lab_pin.sym} 1020 1000 0 1 {name=l84 lab=VDET}
T {load copy} 1040 940 0 0 0.2 0.2 {}
T {second stage and buffers} -200 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 lab=VDET}
C {lab_pin.sym} 20 1430 0 1 {name=l86 lab=Y}
C {lab_pin.sym} -20 1400 0 0 {name=l87 lab=O1}
C {lab_pin.sym} 20 1400 0 1 {name=l88 lab=VDET}
T {load W/L at a quarter of its area, light load on O1} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MI1P L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l89 lab=VDET}
C {lab_pin.sym} 420 1430 0 1 {name=l90 lab=YB}
C {lab_pin.sym} 380 1400 0 0 {name=l91 lab=Y}
C {lab_pin.sym} 420 1400 0 1 {name=l92 lab=VDET}
T {long L limits crowbar current} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=MI1N L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l93 lab=YB}
C {lab_pin.sym} 620 1430 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l95 lab=Y}
C {lab_pin.sym} 620 1400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l97 lab=VDET}
C {lab_pin.sym} 820 1430 0 1 {name=l98 lab=ABOVE}
C {lab_pin.sym} 780 1400 0 0 {name=l99 lab=YB}
C {lab_pin.sym} 820 1400 0 1 {name=l100 lab=VDET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1400 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l101 lab=ABOVE}
C {lab_pin.sym} 1020 1430 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l103 lab=YB}
C {lab_pin.sym} 1020 1400 0 1 {name=l104 lab=VSS}
T {ready delay} -200 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MPR L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l105 lab=VDET}
C {lab_pin.sym} 20 1830 0 1 {name=l106 lab=RCAP}
C {lab_pin.sym} -20 1800 0 0 {name=l107 lab=IB}
C {lab_pin.sym} 20 1800 0 1 {name=l108 lab=VDET}
T {100 nA into CR, ready after about 3 us} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l109 lab=RCAP}
C {lab_pin.sym} 200 1830 0 1 {name=l110 lab=VSS}
T {0.2 pF} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MRST L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l111 lab=RCAP}
C {lab_pin.sym} 420 1830 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l113 lab=HGATE}
C {lab_pin.sym} 420 1800 0 1 {name=l114 lab=VSS}
T {clears CR while the header is off} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=MI3P L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l115 lab=VDET}
C {lab_pin.sym} 620 1830 0 1 {name=l116 lab=RDYB}
C {lab_pin.sym} 580 1800 0 0 {name=l117 lab=RCAP}
C {lab_pin.sym} 620 1800 0 1 {name=l118 lab=VDET}
T {long L limits crowbar current} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MI3N L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l119 lab=RDYB}
C {lab_pin.sym} 820 1830 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l121 lab=RCAP}
C {lab_pin.sym} 820 1800 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1800 0 0 {name=MI4P L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l123 lab=VDET}
C {lab_pin.sym} 1020 1830 0 1 {name=l124 lab=RDY}
C {lab_pin.sym} 980 1800 0 0 {name=l125 lab=RDYB}
C {lab_pin.sym} 1020 1800 0 1 {name=l126 lab=VDET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MI4N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l127 lab=RDY}
C {lab_pin.sym} 1220 1830 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l129 lab=RDYB}
C {lab_pin.sym} 1220 1800 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1800 0 0 {name=MYCL L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l131 lab=Y}
C {lab_pin.sym} 1420 1830 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1380 1800 0 0 {name=l133 lab=RDYB}
C {lab_pin.sym} 1420 1800 0 1 {name=l134 lab=VSS}
T {holds Y low until the bias settles} 1440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MEQ L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l135 lab=O1}
C {lab_pin.sym} 1620 1830 0 1 {name=l136 lab=DA}
C {lab_pin.sym} 1580 1800 0 0 {name=l137 lab=RDYB}
C {lab_pin.sym} 1620 1800 0 1 {name=l138 lab=VSS}
T {starts O1 at the balance point} 1640 1740 0 0 0.2 0.2 {}
T {output gate on BAT} -200 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MOP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l139 lab=BAT}
C {lab_pin.sym} 20 2230 0 1 {name=l140 lab=TRK}
C {lab_pin.sym} -20 2200 0 0 {name=l141 lab=ABOVE}
C {lab_pin.sym} 20 2200 0 1 {name=l142 lab=BAT}
T {TRK high when either input is low} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2200 0 0 {name=MOP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l143 lab=BAT}
C {lab_pin.sym} 220 2230 0 1 {name=l144 lab=TRK}
C {lab_pin.sym} 180 2200 0 0 {name=l145 lab=RDY}
C {lab_pin.sym} 220 2200 0 1 {name=l146 lab=BAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=MON1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l147 lab=TRK}
C {lab_pin.sym} 420 2230 0 1 {name=l148 lab=XN}
C {lab_pin.sym} 380 2200 0 0 {name=l149 lab=ABOVE}
C {lab_pin.sym} 420 2200 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2200 0 0 {name=MON2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l151 lab=XN}
C {lab_pin.sym} 620 2230 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 580 2200 0 0 {name=l153 lab=RDY}
C {lab_pin.sym} 620 2200 0 1 {name=l154 lab=VSS}
T {wire estimates} -200 2480 0 0 0.4 0.4 {}
C {capa.sym} 0 2600 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 1 {name=l155 lab=TAP}
C {lab_pin.sym} 0 2630 0 1 {name=l156 lab=VSS}
T {wire estimate} 40 2540 0 0 0.2 0.2 {}
C {capa.sym} 200 2600 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2570 0 1 {name=l157 lab=VDET}
C {lab_pin.sym} 200 2630 0 1 {name=l158 lab=VSS}
T {wire estimate} 240 2540 0 0 0.2 0.2 {}
C {capa.sym} 400 2600 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2570 0 1 {name=l159 lab=IB}
C {lab_pin.sym} 400 2630 0 1 {name=l160 lab=VSS}
T {wire estimate} 440 2540 0 0 0.2 0.2 {}
C {capa.sym} 600 2600 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2570 0 1 {name=l161 lab=TRK}
C {lab_pin.sym} 600 2630 0 1 {name=l162 lab=VSS}
T {wire estimate} 640 2540 0 0 0.2 0.2 {}
C {capa.sym} 800 2600 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2570 0 1 {name=l163 lab=VBG}
C {lab_pin.sym} 800 2630 0 1 {name=l164 lab=VSS}
T {wire estimate} 840 2540 0 0 0.2 0.2 {}
