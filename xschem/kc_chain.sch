v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=BAT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CG}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=EOC}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=CHG}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=WELL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MMT L=20 W=0.42 nf=1 mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {x100 of the core diode, 2 in series: 100 parallel units of W=0.42 L=20 as one device of mult=100, whose mismatch the kit draws at 1/sqrt(mult), as for 100 units; every group of parallel units here is one device of mult=N} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MMB L=20 W=0.42 nf=1 mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l401 lab=MM}
C {lab_pin.sym} -20 1000 0 0 {name=l402 lab=CG}
C {lab_pin.sym} 20 1030 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l404 lab=VSS}
T {lower half of the x100 stack} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=MSW L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l801 lab=PG}
C {lab_pin.sym} -20 2000 0 0 {name=l802 lab=ON}
C {lab_pin.sym} 20 2030 0 1 {name=l803 lab=MD}
C {lab_pin.sym} 20 2000 0 1 {name=l804 lab=VSS}
T {branch switch, cascode when on} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2000 0 0 {name=MPD L=5 W=26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l805 lab=VIN}
C {lab_pin.sym} 180 2000 0 0 {name=l806 lab=PG}
C {lab_pin.sym} 220 2030 0 1 {name=l807 lab=PG}
C {lab_pin.sym} 220 2000 0 1 {name=l808 lab=WELL}
T {pass diode 130 um2, 10 uA at 2 mA} 240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MPP L=5 W=676 nf=26 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l809 lab=VIN}
C {lab_pin.sym} 380 2000 0 0 {name=l810 lab=PG}
C {lab_pin.sym} 420 2030 0 1 {name=l811 lab=BAT}
C {lab_pin.sym} 420 2000 0 1 {name=l812 lab=WELL}
T {pass 8 x 676/5, 208 fingers of 26 um (1:208, centres CC with VIN on V_T)} 440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2000 0 0 {name=MPU L=1.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l841 lab=WELL}
C {lab_pin.sym} 1980 2000 0 0 {name=l842 lab=PUB}
C {lab_pin.sym} 2020 2030 0 1 {name=l843 lab=PG}
C {lab_pin.sym} 2020 2000 0 1 {name=l844 lab=WELL}
T {cut-off pull-up} 2040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2000 0 0 {name=MPH L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l845 lab=WELL}
C {lab_pin.sym} 2180 2000 0 0 {name=l846 lab=VIN}
C {lab_pin.sym} 2220 2030 0 1 {name=l847 lab=PG}
C {lab_pin.sym} 2220 2000 0 1 {name=l848 lab=WELL}
T {holds the pass device off at VIN = 0} 2240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2000 0 0 {name=MSV L=0.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l849 lab=VIN}
C {lab_pin.sym} 2380 2000 0 0 {name=l850 lab=GV}
C {lab_pin.sym} 2420 2030 0 1 {name=l851 lab=WELL}
C {lab_pin.sym} 2420 2000 0 1 {name=l852 lab=WELL}
T {well switch from VIN} 2440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2000 0 0 {name=MSB L=0.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l853 lab=BAT}
C {lab_pin.sym} 2580 2000 0 0 {name=l854 lab=GB}
C {lab_pin.sym} 2620 2030 0 1 {name=l855 lab=WELL}
C {lab_pin.sym} 2620 2000 0 1 {name=l856 lab=WELL}
T {well switch from BAT} 2640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2000 0 0 {name=MXV L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l857 lab=VIN}
C {lab_pin.sym} 2780 2000 0 0 {name=l858 lab=BAT}
C {lab_pin.sym} 2820 2030 0 1 {name=l859 lab=WELL}
C {lab_pin.sym} 2820 2000 0 1 {name=l860 lab=WELL}
T {cross-coupled fallback} 2840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2000 0 0 {name=MXB L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 1 {name=l861 lab=BAT}
C {lab_pin.sym} 2980 2000 0 0 {name=l862 lab=VIN}
C {lab_pin.sym} 3020 2030 0 1 {name=l863 lab=WELL}
C {lab_pin.sym} 3020 2000 0 1 {name=l864 lab=WELL}
T {fallback from BAT} 3040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2000 0 0 {name=MBD L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1970 0 1 {name=l865 lab=WELL}
C {lab_pin.sym} 3180 2000 0 0 {name=l866 lab=IB}
C {lab_pin.sym} 3220 2030 0 1 {name=l867 lab=IB}
C {lab_pin.sym} 3220 2000 0 1 {name=l868 lab=WELL}
T {IB diode, 100 nA} 3240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2000 0 0 {name=MBC L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 1970 0 1 {name=l869 lab=WELL}
C {lab_pin.sym} 3380 2000 0 0 {name=l870 lab=IB}
C {lab_pin.sym} 3420 2030 0 1 {name=l871 lab=VBN}
C {lab_pin.sym} 3420 2000 0 1 {name=l872 lab=WELL}
T {copy to NMOS bias} 3440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 2000 0 0 {name=MBN L=10 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 1 {name=l873 lab=VBN}
C {lab_pin.sym} 3580 2000 0 0 {name=l874 lab=VBN}
C {lab_pin.sym} 3620 2030 0 1 {name=l875 lab=VSS}
C {lab_pin.sym} 3620 2000 0 1 {name=l876 lab=VSS}
T {4 units, 25 nA each} 3640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2200 0 0 {name=MCA L=1.5 W=10 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l889 lab=BAT}
C {lab_pin.sym} 380 2200 0 0 {name=l890 lab=X}
C {lab_pin.sym} 420 2230 0 1 {name=l891 lab=X}
C {lab_pin.sym} 420 2200 0 1 {name=l892 lab=WELL}
T {reference, 3 units from BAT} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2200 0 0 {name=MCX L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l901 lab=X}
C {lab_pin.sym} 980 2200 0 0 {name=l902 lab=VBN}
C {lab_pin.sym} 1020 2230 0 1 {name=l903 lab=VSS}
C {lab_pin.sym} 1020 2200 0 1 {name=l904 lab=VSS}
T {25 nA reference sink} 1040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=MWB L=1.5 W=10 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l905 lab=VIN}
C {lab_pin.sym} 1180 2200 0 0 {name=l906 lab=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l907 lab=YW}
C {lab_pin.sym} 1220 2200 0 1 {name=l908 lab=VIN}
T {well comparator, 2 units, bodies on VIN: on WELL, the switch to BAT forward-biased them by 0.12 V, which undid the decision (oscillation at ff)} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2200 0 0 {name=MWS L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l913 lab=YW}
C {lab_pin.sym} 1580 2200 0 0 {name=l914 lab=VBN}
C {lab_pin.sym} 1620 2230 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 1620 2200 0 1 {name=l916 lab=VSS}
T {25 nA load} 1640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2200 0 0 {name=MWH L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l917 lab=YW}
C {lab_pin.sym} 1780 2200 0 0 {name=l918 lab=A}
C {lab_pin.sym} 1820 2230 0 1 {name=l919 lab=HW}
C {lab_pin.sym} 1820 2200 0 1 {name=l920 lab=VSS}
T {hysteresis, on while WELL is on BAT} 1840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2200 0 0 {name=MWK L=10 W=2 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l921 lab=HW}
C {lab_pin.sym} 1980 2200 0 0 {name=l922 lab=VBN}
C {lab_pin.sym} 2020 2230 0 1 {name=l923 lab=VSS}
C {lab_pin.sym} 2020 2200 0 1 {name=l924 lab=VSS}
T {12 units, 300 nA hysteresis} 2040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MGVP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l969 lab=WELL}
C {lab_pin.sym} 380 2400 0 0 {name=l970 lab=YW}
C {lab_pin.sym} 420 2430 0 1 {name=l971 lab=GV}
C {lab_pin.sym} 420 2400 0 1 {name=l972 lab=WELL}
T {GV driver} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2400 0 0 {name=MGVN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l973 lab=GV}
C {lab_pin.sym} 580 2400 0 0 {name=l974 lab=YW}
C {lab_pin.sym} 620 2430 0 1 {name=l975 lab=GVS}
C {lab_pin.sym} 620 2400 0 1 {name=l976 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MGVS L=10 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l977 lab=GVS}
C {lab_pin.sym} 780 2400 0 0 {name=l978 lab=VBN}
C {lab_pin.sym} 820 2430 0 1 {name=l979 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l980 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MGVH L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l985 lab=WELL}
C {lab_pin.sym} 1180 2400 0 0 {name=l986 lab=VIN}
C {lab_pin.sym} 1220 2430 0 1 {name=l987 lab=GV}
C {lab_pin.sym} 1220 2400 0 1 {name=l988 lab=WELL}
T {GV high at VIN = 0} 1240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2400 0 0 {name=MGVD L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l989 lab=BAT}
C {lab_pin.sym} 1380 2400 0 0 {name=l990 lab=GV}
C {lab_pin.sym} 1420 2430 0 1 {name=l991 lab=GV}
C {lab_pin.sym} 1420 2400 0 1 {name=l992 lab=WELL}
T {GV stays within a VSG of BAT, so MSV opens once IB stops} 1440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MAP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l993 lab=WELL}
C {lab_pin.sym} 1580 2400 0 0 {name=l994 lab=YW}
C {lab_pin.sym} 1620 2430 0 1 {name=l995 lab=A}
C {lab_pin.sym} 1620 2400 0 1 {name=l996 lab=WELL}
T {A high while WELL is on BAT} 1640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2400 0 0 {name=MAN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l997 lab=A}
C {lab_pin.sym} 1780 2400 0 0 {name=l998 lab=YW}
C {lab_pin.sym} 1820 2430 0 1 {name=l999 lab=AS}
C {lab_pin.sym} 1820 2400 0 1 {name=l1000 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MAS L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l1001 lab=AS}
C {lab_pin.sym} 1980 2400 0 0 {name=l1002 lab=VBN}
C {lab_pin.sym} 2020 2430 0 1 {name=l1003 lab=VSS}
C {lab_pin.sym} 2020 2400 0 1 {name=l1004 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2400 0 0 {name=MGBP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 1 {name=l1005 lab=WELL}
C {lab_pin.sym} 2180 2400 0 0 {name=l1006 lab=A}
C {lab_pin.sym} 2220 2430 0 1 {name=l1007 lab=GB}
C {lab_pin.sym} 2220 2400 0 1 {name=l1008 lab=WELL}
T {GB driver} 2240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2400 0 0 {name=MGBN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l1009 lab=GB}
C {lab_pin.sym} 2380 2400 0 0 {name=l1010 lab=A}
C {lab_pin.sym} 2420 2430 0 1 {name=l1011 lab=GBS}
C {lab_pin.sym} 2420 2400 0 1 {name=l1012 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 2400 0 0 {name=MGBS L=10 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 1 {name=l1013 lab=GBS}
C {lab_pin.sym} 2580 2400 0 0 {name=l1014 lab=VBN}
C {lab_pin.sym} 2620 2430 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 2620 2400 0 1 {name=l1016 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2400 0 0 {name=MGBD L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l1021 lab=VIN}
C {lab_pin.sym} 2980 2400 0 0 {name=l1022 lab=GB}
C {lab_pin.sym} 3020 2430 0 1 {name=l1023 lab=GB}
C {lab_pin.sym} 3020 2400 0 1 {name=l1024 lab=WELL}
T {GB stays within a VSG of VIN, so MSB opens once IB stops} 3040 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2400 0 0 {name=MKB0 L=1.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l1025 lab=VIN}
C {lab_pin.sym} 3180 2400 0 0 {name=l1026 lab=X}
C {lab_pin.sym} 3220 2430 0 1 {name=l1027 lab=YK1}
C {lab_pin.sym} 3220 2400 0 1 {name=l1028 lab=WELL}
T {cut-off comparator, 3 units in series} 3240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2400 0 0 {name=MKB1 L=1.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 2370 0 1 {name=l1029 lab=YK1}
C {lab_pin.sym} 3380 2400 0 0 {name=l1030 lab=X}
C {lab_pin.sym} 3420 2430 0 1 {name=l1031 lab=YK2}
C {lab_pin.sym} 3420 2400 0 1 {name=l1032 lab=WELL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 2400 0 0 {name=MKB2 L=1.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 1 {name=l1033 lab=YK2}
C {lab_pin.sym} 3580 2400 0 0 {name=l1034 lab=X}
C {lab_pin.sym} 3620 2430 0 1 {name=l1035 lab=YK}
C {lab_pin.sym} 3620 2400 0 1 {name=l1036 lab=WELL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 2400 0 0 {name=MKS L=10 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 2370 0 1 {name=l1037 lab=YK}
C {lab_pin.sym} 3780 2400 0 0 {name=l1038 lab=VBN}
C {lab_pin.sym} 3820 2430 0 1 {name=l1039 lab=VSS}
C {lab_pin.sym} 3820 2400 0 1 {name=l1040 lab=VSS}
T {50 nA load, 2 units} 3840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2600 0 0 {name=MKH L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l1045 lab=YK}
C {lab_pin.sym} 180 2600 0 0 {name=l1046 lab=YKB}
C {lab_pin.sym} 220 2630 0 1 {name=l1047 lab=HK}
C {lab_pin.sym} 220 2600 0 1 {name=l1048 lab=VSS}
T {hysteresis, on while cut off} 240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2600 0 0 {name=MKK L=10 W=2 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l1049 lab=HK}
C {lab_pin.sym} 380 2600 0 0 {name=l1050 lab=VBN}
C {lab_pin.sym} 420 2630 0 1 {name=l1051 lab=VSS}
C {lab_pin.sym} 420 2600 0 1 {name=l1052 lab=VSS}
T {7 units, 175 nA hysteresis} 440 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2600 0 0 {name=MKIP L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=l1077 lab=VIN}
C {lab_pin.sym} 1780 2600 0 0 {name=l1078 lab=YK}
C {lab_pin.sym} 1820 2630 0 1 {name=l1079 lab=YKB}
C {lab_pin.sym} 1820 2600 0 1 {name=l1080 lab=VIN}
T {long L limits crossing current} 1840 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2600 0 0 {name=MKIN L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l1081 lab=YKB}
C {lab_pin.sym} 1980 2600 0 0 {name=l1082 lab=YK}
C {lab_pin.sym} 2020 2630 0 1 {name=l1083 lab=VSS}
C {lab_pin.sym} 2020 2600 0 1 {name=l1084 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2600 0 0 {name=MEIP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2570 0 1 {name=l1085 lab=VIN}
C {lab_pin.sym} 2180 2600 0 0 {name=l1086 lab=EOC}
C {lab_pin.sym} 2220 2630 0 1 {name=l1087 lab=EOCB}
C {lab_pin.sym} 2220 2600 0 1 {name=l1088 lab=VIN}
T {EOC inverter} 2240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2600 0 0 {name=MEIN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l1089 lab=EOCB}
C {lab_pin.sym} 2380 2600 0 0 {name=l1090 lab=EOC}
C {lab_pin.sym} 2420 2630 0 1 {name=l1091 lab=VSS}
C {lab_pin.sym} 2420 2600 0 1 {name=l1092 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2600 0 0 {name=MCIP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 1 {name=l1093 lab=VIN}
C {lab_pin.sym} 2580 2600 0 0 {name=l1094 lab=YKB}
C {lab_pin.sym} 2620 2630 0 1 {name=l1095 lab=VOK}
C {lab_pin.sym} 2620 2600 0 1 {name=l1096 lab=VIN}
T {VIN above BAT + 0.1 V} 2640 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2600 0 0 {name=MCIN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l1097 lab=VOK}
C {lab_pin.sym} 2780 2600 0 0 {name=l1098 lab=YKB}
C {lab_pin.sym} 2820 2630 0 1 {name=l1099 lab=VSS}
C {lab_pin.sym} 2820 2600 0 1 {name=l1100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2600 0 0 {name=MNP0 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 1 {name=l1101 lab=VIN}
C {lab_pin.sym} 2980 2600 0 0 {name=l1102 lab=EN}
C {lab_pin.sym} 3020 2630 0 1 {name=l1103 lab=ONB}
C {lab_pin.sym} 3020 2600 0 1 {name=l1104 lab=VIN}
T {NAND4} 3040 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2600 0 0 {name=MNP1 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 2570 0 1 {name=l1105 lab=VIN}
C {lab_pin.sym} 3180 2600 0 0 {name=l1106 lab=CHG}
C {lab_pin.sym} 3220 2630 0 1 {name=l1107 lab=ONB}
C {lab_pin.sym} 3220 2600 0 1 {name=l1108 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2600 0 0 {name=MNP2 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 2570 0 1 {name=l1109 lab=VIN}
C {lab_pin.sym} 3380 2600 0 0 {name=l1110 lab=EOCB}
C {lab_pin.sym} 3420 2630 0 1 {name=l1111 lab=ONB}
C {lab_pin.sym} 3420 2600 0 1 {name=l1112 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 2600 0 0 {name=MNP3 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 2570 0 1 {name=l1113 lab=VIN}
C {lab_pin.sym} 3580 2600 0 0 {name=l1114 lab=VOK}
C {lab_pin.sym} 3620 2630 0 1 {name=l1115 lab=ONB}
C {lab_pin.sym} 3620 2600 0 1 {name=l1116 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 2600 0 0 {name=MNN0 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 2570 0 1 {name=l1117 lab=ONB}
C {lab_pin.sym} 3780 2600 0 0 {name=l1118 lab=EN}
C {lab_pin.sym} 3820 2630 0 1 {name=l1119 lab=NA1}
C {lab_pin.sym} 3820 2600 0 1 {name=l1120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2800 0 0 {name=MNN1 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l1121 lab=NA1}
C {lab_pin.sym} -20 2800 0 0 {name=l1122 lab=CHG}
C {lab_pin.sym} 20 2830 0 1 {name=l1123 lab=NA2}
C {lab_pin.sym} 20 2800 0 1 {name=l1124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2800 0 0 {name=MNN2 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l1125 lab=NA2}
C {lab_pin.sym} 180 2800 0 0 {name=l1126 lab=EOCB}
C {lab_pin.sym} 220 2830 0 1 {name=l1127 lab=NA3}
C {lab_pin.sym} 220 2800 0 1 {name=l1128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2800 0 0 {name=MNN3 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l1129 lab=NA3}
C {lab_pin.sym} 380 2800 0 0 {name=l1130 lab=VOK}
C {lab_pin.sym} 420 2830 0 1 {name=l1131 lab=VSS}
C {lab_pin.sym} 420 2800 0 1 {name=l1132 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2800 0 0 {name=MOIP L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l1133 lab=VIN}
C {lab_pin.sym} 580 2800 0 0 {name=l1134 lab=ONB}
C {lab_pin.sym} 620 2830 0 1 {name=l1135 lab=ON}
C {lab_pin.sym} 620 2800 0 1 {name=l1136 lab=VIN}
T {ON inverter} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2800 0 0 {name=MOIN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l1137 lab=ON}
C {lab_pin.sym} 780 2800 0 0 {name=l1138 lab=ONB}
C {lab_pin.sym} 820 2830 0 1 {name=l1139 lab=VSS}
C {lab_pin.sym} 820 2800 0 1 {name=l1140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2800 0 0 {name=MLN1 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l1141 lab=LQ}
C {lab_pin.sym} 980 2800 0 0 {name=l1142 lab=ON}
C {lab_pin.sym} 1020 2830 0 1 {name=l1143 lab=VSS}
C {lab_pin.sym} 1020 2800 0 1 {name=l1144 lab=VSS}
T {level shifter} 1040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2800 0 0 {name=MLN2 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l1145 lab=PUB}
C {lab_pin.sym} 1180 2800 0 0 {name=l1146 lab=ONB}
C {lab_pin.sym} 1220 2830 0 1 {name=l1147 lab=VSS}
C {lab_pin.sym} 1220 2800 0 1 {name=l1148 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2800 0 0 {name=MLP1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 1 {name=l1149 lab=WELL}
C {lab_pin.sym} 1380 2800 0 0 {name=l1150 lab=PUB}
C {lab_pin.sym} 1420 2830 0 1 {name=l1151 lab=LQ}
C {lab_pin.sym} 1420 2800 0 1 {name=l1152 lab=WELL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2800 0 0 {name=MLP2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l1153 lab=WELL}
C {lab_pin.sym} 1580 2800 0 0 {name=l1154 lab=LQ}
C {lab_pin.sym} 1620 2830 0 1 {name=l1155 lab=PUB}
C {lab_pin.sym} 1620 2800 0 1 {name=l1156 lab=WELL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2800 0 0 {name=MLH L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l1157 lab=WELL}
C {lab_pin.sym} 1780 2800 0 0 {name=l1158 lab=VIN}
C {lab_pin.sym} 1820 2830 0 1 {name=l1159 lab=LQ}
C {lab_pin.sym} 1820 2800 0 1 {name=l1160 lab=WELL}
T {sets the shifter to cut-off while VIN is low, so it never fights MLN2} 1840 2740 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=Cw1 value=50f}
C {lab_pin.sym} 0 3170 0 1 {name=l1161 lab=PG}
C {lab_pin.sym} 0 3230 0 1 {name=l1162 lab=VSS}
C {capa.sym} 200 3200 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 200 3170 0 1 {name=l1163 lab=CG}
C {lab_pin.sym} 200 3230 0 1 {name=l1164 lab=VSS}
C {capa.sym} 400 3200 0 0 {name=Cw3 value=2p}
C {lab_pin.sym} 400 3170 0 1 {name=l1165 lab=WELL}
C {lab_pin.sym} 400 3230 0 1 {name=l1166 lab=VSS}
C {capa.sym} 600 3200 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 600 3170 0 1 {name=l1167 lab=MD}
C {lab_pin.sym} 600 3230 0 1 {name=l1168 lab=VSS}
C {capa.sym} 800 3200 0 0 {name=Cw5 value=20f}
C {lab_pin.sym} 800 3170 0 1 {name=l1169 lab=YW}
C {lab_pin.sym} 800 3230 0 1 {name=l1170 lab=VSS}
C {capa.sym} 1000 3200 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 1000 3170 0 1 {name=l1171 lab=YK}
C {lab_pin.sym} 1000 3230 0 1 {name=l1172 lab=VSS}
C {capa.sym} 1200 3200 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 1200 3170 0 1 {name=l1173 lab=A}
C {lab_pin.sym} 1200 3230 0 1 {name=l1174 lab=VSS}
T {Cw1 to Cw7 are wire estimates, Cw3 includes the n-well to substrate} 0 3260 0 0 0.2 0.2 {}
