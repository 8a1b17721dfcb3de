kinchg power-down currents, PD high, cell at 3.7 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

vpd0 pd0 0 {vdd}
rpd pd0 pd 1k
vocv ocv 0 3.7
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) i(vvin)
tran 0.5u 200u 0 2u
meas tran ivin avg i(vvin) from=150u to=200u
meas tran icell avg i(vsns) from=150u to=200u
let ivin_ua = abs(ivin)*1e6
let ibat_ua = abs(icell)*1e6
echo "ivin_ua = $&ivin_ua"
echo "ibat_ua = $&ibat_ua"
.endc
.end
