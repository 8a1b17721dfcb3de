kinchg trickle and constant current at four cell voltages
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param tengage=800u
.include regulator.inc

* The charger starts awake, from its operating point with PD low and the cell at 2.8 V, where trickle is the only
* state (a wake-up from PD is the wake-up bench's), so the trickle current is read from 160 to 200 us. The cell
* steps through 3.1, 3.55 and 4.0 V, each current read in the last 40 us of its 190 us; from 800 us the bench
* regulator tracks the cell, which steps back down through 3.55, 3.1 and 2.8 V, each step long enough for the
* regulator's lag
vpd0 pd0 0 0
rpd pd0 pd 1k
vocv ocv 0 pwl(0 2.8 200u 2.8 210u 3.1 400u 3.1 410u 3.55 600u 3.55 610u 4.0 1400u 4.0 1410u 3.55
+ 1900u 3.55 1910u 3.1 2300u 3.1 2310u 2.8 2700u 2.8)
vsns cell ocv 0
rs bat cell 2
xdut vinp 0 bat vbg ibias pd chen eoc trk vset kinchg
* The operating point holds the enable, the ARM latch and both outputs at the states they take awake, so that
* Newton lands on the awake state at once (without them it fell back to a transient operating point in 24 of 31
* float runs at tt); they are released at the start of the transient
.ic v(eoc)=0 v(trk)=2.8
.ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0 v(xdut.xcharger.chg)={vdd}
.ic v(xdut.xcharger.xcore.arm)={vdd} v(xdut.xcharger.xcore.armb)=0

* reltol 1e-4 against the sign-off's 1e-5: with no wake-up in the run, every figure reads as at 1e-5 to within
* its resolution (doc/failures.md, sign-off cost), at a fraction of the CPU time
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsns) v(vinp) xdut.xcharger.well v(eoc)
tran 0.2u 2700u 0 10u
meas tran i28 avg i(vsns) from=160u to=200u
meas tran i31 avg i(vsns) from=360u to=400u
meas tran i355 avg i(vsns) from=560u to=600u
meas tran i40 avg i(vsns) from=760u to=800u
meas tran dwell avg v(xdut.xcharger.well) from=560u to=600u
meas tran dvin avg v(vinp) from=560u to=600u
let itrickle_ma = i28*1000
let icc31 = i31*1000
let icc355 = i355*1000
let icc40 = i40*1000
let well_mv = (dwell-dvin)*1000
echo "itrickle_ma = $&itrickle_ma"
echo "icc_ma = $&icc31"
echo "icc_ma = $&icc355"
echo "icc_ma = $&icc40"
echo "well_mv = $&well_mv"
* the 3 sigma rows need one value a sample: the lowest and highest of the three cell voltages
let icc_min_ma = icc31
if icc355 < icc_min_ma
  let icc_min_ma = icc355
end
if icc40 < icc_min_ma
  let icc_min_ma = icc40
end
let icc_max_ma = icc31
if icc355 > icc_max_ma
  let icc_max_ma = icc355
end
if icc40 > icc_max_ma
  let icc_max_ma = icc40
end
echo "icc_min_ma = $&icc_min_ma"
echo "icc_max_ma = $&icc_max_ma"
* EOC must stay low through the trickle step (TRK falls near 3.04 V)
meas tran eoc_peak_v max v(eoc) from=150u to=800u
echo "eoc_peak_v = $&eoc_peak_v"

* tracked, VIN on the regulator
meas tran t40 avg i(vsns) from=1360u to=1400u
meas tran t355 avg i(vsns) from=1860u to=1900u
meas tran t31 avg i(vsns) from=2260u to=2300u
meas tran t28 avg i(vsns) from=2660u to=2700u
meas tran hr40 avg v(vinp) from=1360u to=1400u
let track_icc40 = t40*1000
let track_icc355 = t355*1000
let track_icc31 = t31*1000
let track_itrickle_ma = t28*1000
echo "track_icc_ma = $&track_icc40"
echo "track_icc_ma = $&track_icc355"
echo "track_icc_ma = $&track_icc31"
echo "track_itrickle_ma = $&track_itrickle_ma"
echo "track_vin40_v = $&hr40"
.endc
.end
