kinchg 3 V detector trip points on a cell ramp
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* The charger starts awake, from its operating point with PD low and the cell at 3.1 V, above both trips, so
* TRK low is the only state (a wake-up from PD is the wake-up bench's); the cell ramps down to 2.9 V and back at
* 0.2 V/ms
vpd0 pd0 0 0
rpd pd0 pd 1k
vocv ocv 0 pwl(0 3.1 0.2m 3.1 1.2m 2.9 2.2m 3.1)
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg
* The operating point holds the enable, the ARM latch and both outputs at the states they take awake, so that
* Newton lands on the awake state at once (without them it fell back to a transient operating point in 24 of 31
* float runs at tt); they are released at the start of the transient
.ic v(eoc)=0 v(trk)=0
.ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0 v(xdut.xcharger.chg)={vdd}
.ic v(xdut.xcharger.xcore.arm)={vdd} v(xdut.xcharger.xcore.armb)=0

* reltol 1e-4 against the sign-off's 1e-5: with no wake-up in the run, both trips read as at 1e-5 to within
* the ramp's resolution (doc/failures.md, sign-off cost)
.options method=gear reltol=1e-4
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
