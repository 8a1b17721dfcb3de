kinchg wake-up from PD falling, cell at 3.7 V and in the last 30 mV of constant voltage
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param vocv=3.7

* PD falls at 10 us; the cell is V_OCV behind 2 ohm
vpd0 pd0 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
rpd pd0 pd 1k
vocv ocv 0 {vocv}
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) v(eoc) v(trk)
tran 0.1u 250u 0 0.2u
meas tran ifinal avg i(vsns) from=230u to=250u
let lo = 0.9*ifinal
let hi = 1.1*ifinal
meas tran t90 when i(vsns)=lo rise=last
meas tran imax max i(vsns) from=10u to=250u
let t_wake = t90
* overshoot past 10 % counts until the current falls back inside the band
if imax > hi
  meas tran t110 when i(vsns)=hi fall=last
  if t110 > t90
    let t_wake = t110
  end
end
let icharge_ma = ifinal*1000
let t_wake_us = (t_wake-10u)*1e6
echo "icharge_ma = $&icharge_ma"
echo "t_wake_us = $&t_wake_us"
destroy all

* a restart at 4.18 V must resume charging: the end-of-charge comparator keeps its I_T/10
* reference until the wake-up has settled, though EOC starts high
alter vocv dc = 4.18
tran 0.1u 250u 0 0.2u
meas tran i418 avg i(vsns) from=230u to=250u
let icharge418_ma = i418*1000
echo "icharge418_ma = $&icharge418_ma"
.endc
.end
