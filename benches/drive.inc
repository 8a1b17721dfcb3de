* pin drives and loads with VIN present: VBG, IBIAS and CHEN through real source impedances
* VIN stays at the corner's supply unless a bench lowers vsag for a 40 us sag from 200 us
.param vsag={vdd}
vvin vin 0 pwl(0 {vdd} 200u {vdd} 210u {vsag} 250u {vsag} 260u {vdd})
vbg0 vbg0 0 1.2
rbg vbg0 vbg 10k
cbg vbg 0 1p
iibias 0 ibias 100n
ribias ibias 0 1g
cibias ibias 0 1p
vchen0 chen0 0 {vdd}
rchen chen0 chen 1k
ceoc eoc 0 0.1p
ctrk trk 0 0.1p
* the link regulator's input on VSET
rvset vset 0 1meg
cvset vset 0 10p
