v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -440 0 0 {name=p14 lab=VBG}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=CHEN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ENB}
C {opin.sym} -400 -120 0 0 {name=p8 lab=CHG}
C {opin.sym} -400 -40 0 0 {name=p10 lab=IBOA}
C {opin.sym} -400 0 0 0 {name=p11 lab=IBCORE}
C {opin.sym} -400 40 0 0 {name=p12 lab=IBDET}
C {opin.sym} -400 80 0 0 {name=p13 lab=IBCHAIN}
C {iopin.sym} -400 120 0 0 {name=p15 lab=UTAP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l98 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l99 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l100 lab=VIN}
T {PD input inverter, trips near VIN/2} 30 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l101 lab=PDB}
C {lab_pin.sym} 280 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l103 lab=PD}
C {lab_pin.sym} 280 0 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 540 30 0 1 {name=l106 lab=ENB}
C {lab_pin.sym} 500 0 0 0 {name=l107 lab=PDB}
C {lab_pin.sym} 540 0 0 1 {name=l108 lab=VIN}
T {ENB = NAND(PDB, OK): off in power-down, below the floor, or while kc_uvlo holds UTAP low} 550 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MP2B L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 800 30 0 1 {name=l110 lab=ENB}
C {lab_pin.sym} 760 0 0 0 {name=l111 lab=OK}
C {lab_pin.sym} 800 0 0 1 {name=l112 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l113 lab=ENB}
C {lab_pin.sym} 1060 30 0 1 {name=l114 lab=EX}
C {lab_pin.sym} 1020 0 0 0 {name=l115 lab=PDB}
C {lab_pin.sym} 1060 0 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MN2B L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l117 lab=EX}
C {lab_pin.sym} 1320 30 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l119 lab=OK}
C {lab_pin.sym} 1320 0 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MP5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l121 lab=VIN}
C {lab_pin.sym} 1580 30 0 1 {name=l122 lab=EN}
C {lab_pin.sym} 1540 0 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 1580 0 0 1 {name=l124 lab=VIN}
T {EN driver} 1590 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MN5 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l125 lab=EN}
C {lab_pin.sym} 1840 30 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 1840 0 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 2100 30 0 1 {name=l130 lab=CHB}
C {lab_pin.sym} 2060 0 0 0 {name=l131 lab=CHEN}
C {lab_pin.sym} 2100 0 0 1 {name=l132 lab=VIN}
T {CHEN input inverter} 2110 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 0 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l133 lab=CHB}
C {lab_pin.sym} 2360 30 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l135 lab=CHEN}
C {lab_pin.sym} 2360 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 2620 30 0 1 {name=l138 lab=CHG}
C {lab_pin.sym} 2580 0 0 0 {name=l139 lab=CHB}
C {lab_pin.sym} 2620 0 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 0 0 0 {name=MN4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l141 lab=CHG}
C {lab_pin.sym} 2880 30 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2840 0 0 0 {name=l143 lab=CHB}
C {lab_pin.sym} 2880 0 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MD L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l145 lab=IBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l146 lab=MDX}
C {lab_pin.sym} -20 240 0 0 {name=l147 lab=IBIAS}
C {lab_pin.sym} 20 240 0 1 {name=l148 lab=VSS}
T {IBIAS diode, two units in series: W/L 0.021 for low gm/I, 34 um2 against mismatch} 30 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 240 0 0 {name=MDL L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l149 lab=MDX}
C {lab_pin.sym} 280 270 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 240 240 0 0 {name=l151 lab=IBIAS}
C {lab_pin.sym} 280 240 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 240 0 0 {name=MOFF L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l153 lab=IBIAS}
C {lab_pin.sym} 540 270 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 540 240 0 1 {name=l156 lab=VSS}
T {PD clamps the mirror line; the floor comparator keeps its bias while PD is low} 550 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 240 0 0 {name=MC1 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l157 lab=IBOA}
C {lab_pin.sym} 800 270 0 1 {name=l158 lab=MC1X}
C {lab_pin.sym} 760 240 0 0 {name=l159 lab=IBIAS}
C {lab_pin.sym} 800 240 0 1 {name=l160 lab=VSS}
T {copy, 100 nA} 810 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 240 0 0 {name=MC1L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l161 lab=MC1X}
C {lab_pin.sym} 1060 270 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l163 lab=IBIAS}
C {lab_pin.sym} 1060 240 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 240 0 0 {name=MC2 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l165 lab=IBCORE}
C {lab_pin.sym} 1320 270 0 1 {name=l166 lab=MC2X}
C {lab_pin.sym} 1280 240 0 0 {name=l167 lab=IBIAS}
C {lab_pin.sym} 1320 240 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 240 0 0 {name=MC2L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l169 lab=MC2X}
C {lab_pin.sym} 1580 270 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1540 240 0 0 {name=l171 lab=IBIAS}
C {lab_pin.sym} 1580 240 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 240 0 0 {name=MC3 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l173 lab=IBDET}
C {lab_pin.sym} 1840 270 0 1 {name=l174 lab=MC3X}
C {lab_pin.sym} 1800 240 0 0 {name=l175 lab=IBIAS}
C {lab_pin.sym} 1840 240 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 240 0 0 {name=MC3L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100 210 0 1 {name=l177 lab=MC3X}
C {lab_pin.sym} 2100 270 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2060 240 0 0 {name=l179 lab=IBIAS}
C {lab_pin.sym} 2100 240 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 240 0 0 {name=MC4 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 210 0 1 {name=l181 lab=IBCHAIN}
C {lab_pin.sym} 2360 270 0 1 {name=l182 lab=MC4X}
C {lab_pin.sym} 2320 240 0 0 {name=l183 lab=IBIAS}
C {lab_pin.sym} 2360 240 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 240 0 0 {name=MC4L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l185 lab=MC4X}
C {lab_pin.sym} 2620 270 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2580 240 0 0 {name=l187 lab=IBIAS}
C {lab_pin.sym} 2620 240 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 240 0 0 {name=MC6 L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 210 0 1 {name=l189 lab=UT}
C {lab_pin.sym} 2880 270 0 1 {name=l190 lab=MC6X}
C {lab_pin.sym} 2840 240 0 0 {name=l191 lab=IBIAS}
C {lab_pin.sym} 2880 240 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 240 0 0 {name=MC6L L=20 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3140 210 0 1 {name=l193 lab=MC6X}
C {lab_pin.sym} 3140 270 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 3100 240 0 0 {name=l195 lab=IBIAS}
C {lab_pin.sym} 3140 240 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MUH L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l197 lab=VIN}
C {lab_pin.sym} 20 510 0 1 {name=l198 lab=UTOP}
C {lab_pin.sym} -20 480 0 0 {name=l199 lab=PD}
C {lab_pin.sym} 20 480 0 1 {name=l200 lab=VIN}
T {divider header, off in power-down} 30 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 480 0 0 {name=MUS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l201 lab=UTOP}
C {lab_pin.sym} 280 510 0 1 {name=l202 lab=UA}
C {lab_pin.sym} 240 480 0 0 {name=l203 lab=OKB}
C {lab_pin.sym} 280 480 0 1 {name=l204 lab=VIN}
T {hysteresis: shorts RH once VIN is good, 70 mV} 290 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 520 480 0 0 {name=RH W=1 L=117 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 0 1 {name=l205 lab=UTOP}
C {lab_pin.sym} 520 510 0 1 {name=l206 lab=UA}
C {lab_pin.sym} 500 480 0 0 {name=l207 lab=VSS}
T {38 kohm: 0.23 unit} 550 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 780 480 0 0 {name=RU1 W=1 L=917 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 450 0 1 {name=l208 lab=UA}
C {lab_pin.sym} 780 510 0 1 {name=l209 lab=U1}
C {lab_pin.sym} 760 480 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 480 0 0 {name=RU2 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 450 0 1 {name=l211 lab=U1}
C {lab_pin.sym} 1040 510 0 1 {name=l212 lab=U2}
C {lab_pin.sym} 1020 480 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 480 0 0 {name=RU3 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 450 0 1 {name=l214 lab=U2}
C {lab_pin.sym} 1300 510 0 1 {name=l215 lab=U3}
C {lab_pin.sym} 1280 480 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 480 0 0 {name=RU4 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 450 0 1 {name=l217 lab=U3}
C {lab_pin.sym} 1560 510 0 1 {name=l218 lab=U4}
C {lab_pin.sym} 1540 480 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 480 0 0 {name=RU5 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 450 0 1 {name=l220 lab=U4}
C {lab_pin.sym} 1820 510 0 1 {name=l221 lab=U5}
C {lab_pin.sym} 1800 480 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 480 0 0 {name=RU6 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 450 0 1 {name=l223 lab=U5}
C {lab_pin.sym} 2080 510 0 1 {name=l224 lab=U6}
C {lab_pin.sym} 2060 480 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2340 480 0 0 {name=RU7 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 450 0 1 {name=l226 lab=U6}
C {lab_pin.sym} 2340 510 0 1 {name=l227 lab=UTAP}
C {lab_pin.sym} 2320 480 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 480 0 0 {name=RU8 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 450 0 1 {name=l229 lab=UTAP}
C {lab_pin.sym} 2600 510 0 1 {name=l230 lab=U8}
C {lab_pin.sym} 2580 480 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RU9 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l232 lab=U8}
C {lab_pin.sym} 0 750 0 1 {name=l233 lab=U9}
C {lab_pin.sym} -20 720 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 720 0 0 {name=RU10 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 690 0 1 {name=l235 lab=U9}
C {lab_pin.sym} 260 750 0 1 {name=l236 lab=U10}
C {lab_pin.sym} 240 720 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 720 0 0 {name=RU11 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 690 0 1 {name=l238 lab=U10}
C {lab_pin.sym} 520 750 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 500 720 0 0 {name=l240 lab=VSS}
T {floor divider, 162 kohm units with RU1 1.83 units long: the tap is 4/11.83 of VIN} 810 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 780 720 0 0 {name=RUD1 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 690 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 780 750 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 760 720 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 720 0 0 {name=RUD2 W=1 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 690 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1040 750 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1020 720 0 0 {name=l246 lab=VSS}
T {dummies at the ends of the array} 810 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MUA L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l247 lab=UN1}
C {lab_pin.sym} 20 990 0 1 {name=l248 lab=UT}
C {lab_pin.sym} -20 960 0 0 {name=l249 lab=UTAP}
C {lab_pin.sym} 20 960 0 1 {name=l250 lab=VSS}
T {floor pair, 32 um2 each: trips at 3.62 V rising, 3.55 V falling} 30 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 960 0 0 {name=MUB L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l251 lab=UN2}
C {lab_pin.sym} 280 990 0 1 {name=l252 lab=UT}
C {lab_pin.sym} 240 960 0 0 {name=l253 lab=VBG}
C {lab_pin.sym} 280 960 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 960 0 0 {name=MUL1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l255 lab=VIN}
C {lab_pin.sym} 540 990 0 1 {name=l256 lab=UN1}
C {lab_pin.sym} 500 960 0 0 {name=l257 lab=UN1}
C {lab_pin.sym} 540 960 0 1 {name=l258 lab=VIN}
T {mirror load} 550 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 960 0 0 {name=MUL2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l259 lab=VIN}
C {lab_pin.sym} 800 990 0 1 {name=l260 lab=UN2}
C {lab_pin.sym} 760 960 0 0 {name=l261 lab=UN1}
C {lab_pin.sym} 800 960 0 1 {name=l262 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 960 0 0 {name=MUI1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l263 lab=VIN}
C {lab_pin.sym} 1060 990 0 1 {name=l264 lab=OKB}
C {lab_pin.sym} 1020 960 0 0 {name=l265 lab=UN2}
C {lab_pin.sym} 1060 960 0 1 {name=l266 lab=VIN}
T {OK buffer; long L limits crowbar current near the trip} 1070 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 960 0 0 {name=MUI2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l267 lab=OKB}
C {lab_pin.sym} 1320 990 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} 1280 960 0 0 {name=l269 lab=UN2}
C {lab_pin.sym} 1320 960 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 960 0 0 {name=MUI3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l271 lab=VIN}
C {lab_pin.sym} 1580 990 0 1 {name=l272 lab=OK}
C {lab_pin.sym} 1540 960 0 0 {name=l273 lab=OKB}
C {lab_pin.sym} 1580 960 0 1 {name=l274 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 960 0 0 {name=MUI4 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l275 lab=OK}
C {lab_pin.sym} 1840 990 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 1800 960 0 0 {name=l277 lab=OKB}
C {lab_pin.sym} 1840 960 0 1 {name=l278 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 0 1170 0 1 {name=l279 lab=IBIAS}
C {lab_pin.sym} 0 1230 0 1 {name=l280 lab=VSS}
T {wire estimate: mirror line to the copies} 30 1245 0 0 0.16 0.16 {}
C {capa.sym} 260 1200 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 260 1170 0 1 {name=l281 lab=EN}
C {lab_pin.sym} 260 1230 0 1 {name=l282 lab=VSS}
T {wire estimate: EN runs to every block} 290 1245 0 0 0.16 0.16 {}
C {capa.sym} 520 1200 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 520 1170 0 1 {name=l283 lab=ENB}
C {lab_pin.sym} 520 1230 0 1 {name=l284 lab=VSS}
T {wire estimate} 550 1245 0 0 0.16 0.16 {}
C {capa.sym} 780 1200 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 780 1170 0 1 {name=l285 lab=UTAP}
C {lab_pin.sym} 780 1230 0 1 {name=l286 lab=VSS}
T {wire estimate, kc_bias side of UTAP} 810 1245 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 960 0 0 {name=CK model=cap_mim_m3_1 W=12.75 L=12.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 930 0 1 {name=l287 lab=IBIAS}
C {lab_pin.sym} 2080 990 0 1 {name=l288 lab=PDB}
T {0.33 pF kick, sized for the extra IBIAS gates in kc_uvlo: PDB rising lifts IBIAS about 0.8 V, so the 100 nA diode starts within a few us} 2110 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080.0 960.0 0 0 {name=MUP L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2100.0 930.0 0 1 {name=l289 lab=UN2}
C {lab_pin.sym} 2100.0 990.0 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 2060.0 960.0 0 0 {name=l291 lab=PD}
C {lab_pin.sym} 2100.0 960.0 0 1 {name=l292 lab=VSS}
T {power-down: OK low, no crowbar in the buffer} 2110.0 1005.0 0 0 0.16 0.16 {}
