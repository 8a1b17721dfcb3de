kinchg wake-up from PD falling at three cell voltages, and restarts in the last 30 mV of constant voltage
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param vocv=3.7
.param pdpulse=0

* PD falls at 10 us, and with pdpulse = 1 is high again for 5 us from 200 us; the cell is V_OCV behind 2 ohm
vpd0 pd0 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 200u 0 200.01u {pdpulse*vdd} 205u {pdpulse*vdd} 205.01u 0)
rpd pd0 pd 1k
vocv ocv 0 {vocv}
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) v(eoc) v(trk)

* each wake-up is timed to within 10 % of its own final current, and the slowest is the figure;
* a trickle wake-up at ss can take 260 us, so that case runs to 400 us and the others to 200 us
set twake = 0
foreach vcell 3.7 2.8 4.1
  alter vocv dc = $vcell
  set tstop = 200u
  if $vcell = 2.8
    set tstop = 400u
  end
  tran 0.1u $tstop 0 1u
  let tend = time[length(time)-1]
  let tavg = tend-20u
  meas tran ifinal avg i(vsns) from=$&tavg to=$&tend
  let lo = 0.9*ifinal
  let hi = 1.1*ifinal
  meas tran t90 when i(vsns)=lo rise=last
  meas tran imax max i(vsns) from=10u to=$&tend
  let t_case = t90
  * overshoot past 10 % counts until the current falls back inside the band
  if imax > hi
    meas tran t110 when i(vsns)=hi fall=last
    if t110 > t90
      let t_case = t110
    end
  end
  let t_case_us = (t_case-10u)*1e6
  let i_case_ma = ifinal*1000
  echo "wake at $vcell V: $&i_case_ma mA after $&t_case_us us"
  if t_case_us > $twake
    set twake = "$&t_case_us"
  end
  if $vcell = 3.7
    set icharge = "$&i_case_ma"
    set wr_singlescale
    set wr_vecnames
    wrdata wakeup.dat i(vsns) v(eoc) v(trk)
  end
end
echo "icharge_ma = $icharge"
echo "t_wake_us = $twake"

* restarts near float must resume charging: a wake-up at 4.18 V, and at 4.18 V a VIN sag to 4.0 V for
* 40 us with PD low, which the UVLO turns into a fresh wake-up, and a 5 us PD pulse
alter vocv dc = 4.18
tran 0.1u 300u 0 1u
meas tran iwake418 avg i(vsns) from=280u to=300u
let iwake418_ma = iwake418*1000
set iwake = "$&iwake418_ma"
alterparam vsag = 4.0
reset
alter vocv dc = 4.18
tran 0.1u 450u 0 1u
meas tran ibefore avg i(vsns) from=180u to=200u
meas tran isag418 avg i(vsns) from=430u to=450u
let ibefore_ma = ibefore*1000
echo "sag at 4.18 V: $&ibefore_ma mA before the sag"
let icharge418_ma = isag418*1000
echo "wake at 4.18 V: $iwake mA, after the sag $&icharge418_ma mA"
if $iwake < icharge418_ma
  let icharge418_ma = $iwake
end
set irestart = "$&icharge418_ma"

* a PD pulse shorter than the wake-up leaves node O charged; the next wake-up must start from no demand
alterparam vsag = {vdd}
alterparam pdpulse = 1
reset
alter vocv dc = 4.18
tran 0.1u 450u 0 1u
meas tran ipulse418 avg i(vsns) from=430u to=450u
let ipulse418_ma = ipulse418*1000
echo "after a 5 us PD pulse at 4.18 V: $&ipulse418_ma mA"
let icharge418_ma = $irestart
if ipulse418_ma < icharge418_ma
  let icharge418_ma = ipulse418_ma
end
echo "icharge418_ma = $&icharge418_ma"

* 5 mV below float the output current starts from 0.15 I_T, so node O takes longest here
alterparam pdpulse = 0
reset
alter vocv dc = 4.195
tran 0.1u 400u 0 1u
meas tran i4195 avg i(vsns) from=380u to=400u
let icharge4195_ma = i4195*1000
echo "icharge4195_ma = $&icharge4195_ma"
.endc
.end
