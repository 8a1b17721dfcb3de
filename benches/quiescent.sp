kinchg quiescent current in constant current at 3.7 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pd0 pd 1k
vocv ocv 0 3.7
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) i(vvin)
tran 0.2u 400u 0 1u
meas tran ivin avg i(vvin) from=350u to=400u
meas tran icell avg i(vsns) from=350u to=400u
* VIN current is negative into the pin in SPICE's sign, cell current positive into the cell
let iq_ua = (-ivin - icell)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
