kinchg full charge of a scaled cell through trickle, constant current, constant voltage and end of charge
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* the scaled cell is 1 uF behind 2 ohm, starting at 2.8 V; PD falls at 10 us
vpd0 pd0 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd pd0 pd 1k
vsns bat batr 0
rs batr cell 2
ccell cell 0 1u
.ic v(cell)=2.8
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save v(bat) i(vsns) v(eoc) v(trk) v(vin)
tran 1u 2.6m 0 2u
set wr_singlescale
set wr_vecnames
wrdata charge.dat v(bat) i(vsns) v(eoc) v(trk) v(vin)
.endc
.end
