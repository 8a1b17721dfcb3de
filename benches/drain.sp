kinchg cell drain with VIN, VBG and IBIAS at 0 V, cell at 3.7 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc

* the link is off: every VIN-domain drive sits at 0 V behind its source impedance
vvin vin 0 0
rbg vbg 0 10k
cbg vbg 0 1p
ribias ibias 0 1g
cibias ibias 0 1p
rpd pd 0 1k
rchen chen 0 1k
ceoc eoc 0 0.1p
ctrk trk 0 0.1p
rvset vset 0 1meg
cvset vset 0 10p
vocv ocv 0 3.7
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save i(vsns)
tran 0.5u 200u 0 2u
meas tran icell avg i(vsns) from=150u to=200u
* current out of the cell is negative in i(vsns)
let idrain_ua = abs(icell)*1e6
echo "idrain_ua = $&idrain_ua"
.endc
.end
