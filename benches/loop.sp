kinchg charge loop phase margin, Tian probe between BAT and BATS in constant voltage
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* awake and in constant voltage 60 mV below float, where the end-of-charge comparator has one state
* (nearer float it holds either state and the operating point lands on the wrong one);
* the cell is R_S and C_cell, with V_OCV reaching C_cell only at DC
rpd pd 0 1k
vocv ocv 0 4.14
locv ocv cell 1e12
ccell cell 0 4.7u
rs bat cell 0.5
xdut vin 0 bat bats vbg ibias pd chen eoc trk kc_charger

* Tian probe: series source with its plus side on the sense input, shunt current into the sense input
vprb bats bat dc 0 ac 1
iprb 0 bats dc 0 ac 0

.control
set num_threads=1
let worst = 1000

* R_S 0.5 ohm, C_cell 4.7uF
alter rs = 0.5
alter ccell = 4.7u
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 10 1e-7 1e8
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 10 1e-7 1e8
let tl = -1/(1-1/(2*(ac1.i(vprb)*ac2.v(bats)-ac1.v(bats)*ac2.i(vprb))+ac1.v(bats)+ac2.i(vprb)))
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
* a failed measure keeps its old value, so each one starts from a value that cannot pass
let fc = -1
meas ac fc when tmag=1 fall=1
if fc < 0
  echo "error: the loop gain never falls through unity"
  quit 1
end
meas ac phc find tph at=$&fc
let pm = 180 + phc
if pm > 180
  let pm = pm - 360
end
echo "R_S 0.5 ohm, C_cell 4.7uF: crossover $&fc Hz, phase margin $&pm deg"
if pm < worst
  let worst = pm
end

* R_S 0.5 ohm, C_cell 75F
alter rs = 0.5
alter ccell = 75
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 10 1e-7 1e8
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 10 1e-7 1e8
let tl = -1/(1-1/(2*(ac3.i(vprb)*ac4.v(bats)-ac3.v(bats)*ac4.i(vprb))+ac3.v(bats)+ac4.i(vprb)))
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
* a failed measure keeps its old value, so each one starts from a value that cannot pass
let fc = -1
meas ac fc when tmag=1 fall=1
if fc < 0
  echo "error: the loop gain never falls through unity"
  quit 1
end
meas ac phc find tph at=$&fc
let pm = 180 + phc
if pm > 180
  let pm = pm - 360
end
echo "R_S 0.5 ohm, C_cell 75F: crossover $&fc Hz, phase margin $&pm deg"
if pm < worst
  let worst = pm
end

* R_S 5 ohm, C_cell 4.7uF
alter rs = 5
alter ccell = 4.7u
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 10 1e-7 1e8
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 10 1e-7 1e8
let tl = -1/(1-1/(2*(ac5.i(vprb)*ac6.v(bats)-ac5.v(bats)*ac6.i(vprb))+ac5.v(bats)+ac6.i(vprb)))
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
* a failed measure keeps its old value, so each one starts from a value that cannot pass
let fc = -1
meas ac fc when tmag=1 fall=1
if fc < 0
  echo "error: the loop gain never falls through unity"
  quit 1
end
meas ac phc find tph at=$&fc
let pm = 180 + phc
if pm > 180
  let pm = pm - 360
end
echo "R_S 5 ohm, C_cell 4.7uF: crossover $&fc Hz, phase margin $&pm deg"
if pm < worst
  let worst = pm
end

* R_S 5 ohm, C_cell 75F
alter rs = 5
alter ccell = 75
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 10 1e-7 1e8
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 10 1e-7 1e8
let tl = -1/(1-1/(2*(ac7.i(vprb)*ac8.v(bats)-ac7.v(bats)*ac8.i(vprb))+ac7.v(bats)+ac8.i(vprb)))
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
* a failed measure keeps its old value, so each one starts from a value that cannot pass
let fc = -1
meas ac fc when tmag=1 fall=1
if fc < 0
  echo "error: the loop gain never falls through unity"
  quit 1
end
meas ac phc find tph at=$&fc
let pm = 180 + phc
if pm > 180
  let pm = pm - 360
end
echo "R_S 5 ohm, C_cell 75F: crossover $&fc Hz, phase margin $&pm deg"
if pm < worst
  let worst = pm
end

let pm_deg = worst
echo "pm_deg = $&pm_deg"
.endc
.end
