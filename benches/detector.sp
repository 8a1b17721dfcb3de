kinchg 3 V detector trip points on a cell ramp
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* wake at 3.1 V, ramp down to 2.9 V and back at 0.2 V/ms
vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pd0 pd 1k
vocv ocv 0 pwl(0 3.1 0.2m 3.1 1.2m 2.9 2.2m 3.1)
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save v(bat) v(trk)
tran 0.5u 2.2m 0 10u
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(bat) v(trk)
* TRK swings 0 to BAT, so each edge is read at half the cell voltage
let trkn = v(trk)/v(bat)
meas tran vtrip_v find v(bat) when trkn=0.5 rise=1 from=0.2m
meas tran vtrip_rise_v find v(bat) when trkn=0.5 fall=1 from=1.2m
echo "vtrip_v = $&vtrip_v"
echo "vtrip_rise_v = $&vtrip_rise_v"
.endc
.end
