kinchg VSET law with VIN on the bench regulator at cells 4.2, 3.7, 2.8 and 2.5 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param tengage=20u
.include regulator.inc

* The charger starts awake, from its operating point with PD low and the cell at 4.2 V, in constant voltage far
* above the end-of-charge current (a wake-up from PD, with the regulator closed, is the track bench's). From 20 us
* the bench regulator tracks VSET; the cell then steps down to 3.7, 2.8 and 2.5 V, downward so that VIN, which
* follows with the regulator's 200 us lag, never comes nearer the cell than V_T does. VSET is read at the end of
* each hold, at least five lags after VIN's last move (from the corner's supply to 4.65 V at the start, then
* 0.5 V and 0.35 V down as the cell passes 3.7 and 2.8 V)
vpd0 pd0 0 0
rpd pd0 pd 1k
vocv ocv 0 pwl(0 4.2 1.3m 4.2 1.31m 3.7 2.5m 3.7 2.51m 2.8 3.7m 2.8 3.71m 2.5 4.0m 2.5)
vsns cell ocv 0
rs bat cell 2
xdut vinp 0 bat vbg ibias pd chen eoc trk vset kinchg
* The operating point holds the enable, the ARM latch and both outputs at the states they take awake, so that
* Newton lands on the awake state at once (as on the float and current benches); they are released at the start
* of the transient
.ic v(eoc)=0 v(trk)=0
.ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0 v(xdut.xcharger.chg)={vdd}
.ic v(xdut.xcharger.xcore.arm)={vdd} v(xdut.xcharger.xcore.armb)=0

* reltol 1e-4 against the sign-off's 1e-5, as on the other benches that start awake: VSET is read settled
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vset) v(bat) v(vinp) xdut.xcharger.en
tran 0.5u 4.0m 0 10u
* 2 VSET against max(BAT + 0.45 V, 3.8 V) at the end of each hold
foreach at 1.25m 2.45m 3.65m 3.95m
  meas tran vs find v(vset) at=$at
  meas tran vb find v(bat) at=$at
  let target = vb + 0.45
  if target < 3.8
    let target = 3.8
  end
  let vset_v = 2*vs - target
  echo "vset_v = $&vset_v"
end
.endc
.end
