kinchg float voltage, end of charge and re-arm on a slow cell ramp
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param tengage=5.3m
.include regulator.inc

* The charger starts awake, from its operating point with PD low, with the cell at 4.10 V: below the re-arm, so
* EOC low is the only state the operating point can take (a wake-up from PD is the wake-up bench's). The cell
* reaches 4.17 V at 0.3 ms, goes up to 4.23 V at s = 80 mV/ms, down past the re-arm to 4.12 V, up at s/2 from
* 4.16 V, then down to 4.18 V; the ramps span only the trips, so each reading still starts 30 mV or more away.
* From 5.3 ms the bench regulator tracks the cell: down past the re-arm, and up at s/2 from 4.17 V
vpd0 pd0 0 0
rpd pd0 pd 1k
vocv ocv 0 pwl(0 4.10 0.3m 4.17 1.05m 4.23 2.425m 4.12 2.925m 4.16 4.675m 4.23 5.3m 4.18 5.5m 4.12
+ 5.65m 4.17 6.9m 4.22)
vsns cell ocv 0
rs bat cell 2
xdut vinp 0 bat vbg ibias pd chen eoc trk vset kinchg
* The operating point holds the enable, the ARM latch and both outputs at the states they take awake, so that
* Newton lands on the awake state at once (without them it fell back to a transient operating point in 24 of 31
* float runs at tt); they are released at the start of the transient
.ic v(eoc)=0 v(trk)=0
.ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0 v(xdut.xcharger.chg)={vdd}
.ic v(xdut.xcharger.xcore.arm)={vdd} v(xdut.xcharger.xcore.armb)=0

* reltol 1e-4 against the sign-off's 1e-5: with no wake-up in the run, every figure reads as at 1e-5 to within
* its ramp's resolution (doc/failures.md, sign-off cost), at about a third of the CPU time
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsns) v(bat) v(eoc) v(vinp)
tran 0.5u 6.9m 0 10u
* EOC swings 0 to VIN, so each edge is read at half of VIN
let eocn = v(eoc)/v(vinp)
* first ramp at s; the first rising edge is the first end of charge
meas tran tf1 when eocn=0.5 rise=1
meas tran vf1 find v(bat) when eocn=0.5 rise=1
* edges are found by time window: the re-arm is the first fall on the way down from 4.26 V, the second end of
* charge the first rise on the ramp at s/2, so an extra edge cannot pose as either
meas tran tr1 when eocn=0.5 fall=1 td=1.05m
meas tran vr1 find v(bat) when eocn=0.5 fall=1 td=1.05m
meas tran tf2 when eocn=0.5 rise=1 td=2.925m
meas tran vf2 find v(bat) when eocn=0.5 rise=1 td=2.925m
let tbefore = tf2-2u
meas tran ie find i(vsns) at=$&tbefore
let tafter = tf2+20u
meas tran ioff max i(vsns) from=$&tafter to=4.675m
* EOC edges after the wake-up and before the regulator engages: the two ends of charge and the re-arm, exactly 3
let eochigh = eocn gt 0.5
let n = length(eochigh)
let rest = eochigh[1,n-1]
let prev = eochigh[0,n-2]
let steps = abs(rest - prev)
let after = (time[1,n-1] gt 0.1m)*(time[1,n-1] lt 5.3m)
let eoc_edges = mean(steps*after)*(n-1)
let tracked = time[1,n-1] ge 5.3m
let track_edges = mean(steps*tracked)*(n-1)
let vfloat_v = vf2
let shift_mv = abs(vf2-vf1)*1000
let ieoc_ma = ie*1000
* the detector keeps drawing from the cell after end of charge, so the cell current is negative there;
* the charge current is its positive part
let ioff_ua = ioff*1e6
let icell_after_ua = ioff_ua
if ioff_ua < 0
  let ioff_ua = 0
end
let rearm_mv = (vf1-vr1)*1000
echo "vfloat_v = $&vfloat_v"
echo "shift_mv = $&shift_mv"
echo "ieoc_ma = $&ieoc_ma"
echo "ioff_ua = $&ioff_ua"
echo "rearm_mv = $&rearm_mv"
echo "icell_after_ua = $&icell_after_ua"
echo "eoc_edges = $&eoc_edges"

* tracked: the re-arm on the way down, then the end of charge on the s/2 ramp with VIN on the regulator
meas tran tf3 when eocn=0.5 rise=1 td=5.65m
meas tran vf3 find v(bat) when eocn=0.5 rise=1 td=5.65m
let tbefore3 = tf3-2u
meas tran ie3 find i(vsns) at=$&tbefore3
meas tran vin3 find v(vinp) at=$&tbefore3
let track_float_v = vf3
let track_eoc_ma = ie3*1000
let track_headroom_v = vin3-vf3
echo "track_float_v = $&track_float_v"
echo "track_eoc_ma = $&track_eoc_ma"
echo "track_headroom_v = $&track_headroom_v"
echo "track_edges = $&track_edges"
.endc
.end
