kinchg float voltage, end of charge and re-arm on a slow cell ramp
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* ramp 4.10 -> 4.26 V at s = 80 mV/ms, down again, then up at s/2 and down
vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pd0 pd 1k
vocv ocv 0 pwl(0 4.10 0.3m 4.10 2.3m 4.26 4.3m 4.10 8.3m 4.26 9.3m 4.18)
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) v(bat) v(eoc) v(vin)
tran 0.5u 9.3m 0 2u
* EOC swings 0 to VIN, so each edge is read at half of VIN
let eocn = v(eoc)/v(vin)
* first ramp at s; the first rising edge is the first end of charge
meas tran tf1 when eocn=0.5 rise=1
meas tran vf1 find v(bat) when eocn=0.5 rise=1
* edges are found by time window: the re-arm is the first fall on the way down from 4.26 V, the second end of
* charge the first rise on the ramp at s/2, so an extra edge cannot pose as either
meas tran tr1 when eocn=0.5 fall=1 td=2.3m
meas tran vr1 find v(bat) when eocn=0.5 fall=1 td=2.3m
meas tran tf2 when eocn=0.5 rise=1 td=4.3m
meas tran vf2 find v(bat) when eocn=0.5 rise=1 td=4.3m
let tbefore = tf2-2u
meas tran ie find i(vsns) at=$&tbefore
let tafter = tf2+20u
meas tran ioff max i(vsns) from=$&tafter to=8.3m
* EOC edges after the wake-up: the two ends of charge and the re-arm, exactly 3
let eochigh = eocn gt 0.5
let n = length(eochigh)
let rest = eochigh[1,n-1]
let prev = eochigh[0,n-2]
let steps = abs(rest - prev)
let after = time[1,n-1] gt 0.1m
let eoc_edges = mean(steps*after)*(n-1)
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
.endc
.end
