v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=FB}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSS}
T {kc_rdiv: 5:2 divider of 7 identical res_high_po units, one dummy at each end of the array tied to VSS} -600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {dummy unit at the array end, tied to VSS} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=TOP}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=T1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
T {unit, 127 kohm: upper leg (5 units)} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=T1}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=T2}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VSS}
T {unit, 127 kohm: upper leg (5 units)} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R3 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l10 lab=T2}
C {lab_pin.sym} 900 30 0 1 {name=l11 lab=T3}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=VSS}
T {unit, 127 kohm: upper leg (5 units)} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=T3}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=T4}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
T {unit, 127 kohm: upper leg (5 units)} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R5 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l16 lab=T4}
C {lab_pin.sym} 1500 30 0 1 {name=l17 lab=FB}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
T {unit, 127 kohm: upper leg (5 units)} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R6 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=FB}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=B1}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=VSS}
T {unit, 127 kohm: lower leg (2 units)} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R7 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l22 lab=B1}
C {lab_pin.sym} 2100 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l24 lab=VSS}
T {unit, 127 kohm: lower leg (2 units)} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RD2 W=2 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2400 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=VSS}
T {dummy unit at the array end, tied to VSS} 2460 -60 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 0 370 0 1 {name=l28 lab=FB}
C {lab_pin.sym} 0 430 0 1 {name=l29 lab=VSS}
T {wire estimate on FB} 60 340 0 0 0.2 0.2 {}
