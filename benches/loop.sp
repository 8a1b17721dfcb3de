kinchg charge loop phase margin, Tian probe between BAT and BATS in constant voltage
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* awake and in constant voltage 60 mV below float; the cell is R_S and C_cell, with V_OCV reaching C_cell only at DC.
* The latches and V_REF hold more than one operating point here, so benches/loop.py runs this circuit through a
* wake-up transient first and seeds the operating point from its last point.
rpd pd 0 1k
vocv ocv 0 4.14
locv ocv cell 1e12
ccell cell 0 4.7u
rs bat cell 0.5
xdut vin 0 bat bats vbg ibias pd chen eoc trk vset kc_charger

* Tian probe: series source with its plus side on the sense input, shunt current into the sense input
vprb bats bat dc 0 ac 1
iprb 0 bats dc 0 ac 0

.control
set num_threads=1
let worst = 1000
foreach rval 0.5 5
  alter rs = $rval

  * the charger must be on and in constant voltage at this operating point
  op
  let icell = -i(locv)
  if v(eoc) > v(vin)/2
    echo "error: EOC is high at the operating point with R_S $rval ohm"
    quit 1
  end
  if icell < 100u
    echo "error: the cell takes $&icell A at the operating point with R_S $rval ohm"
    quit 1
  end
  echo "R_S $rval ohm: operating point charges the cell at $&icell A"

  foreach cval 4.7u 75
    alter ccell = $cval
    alter @vprb[acmag] = 1
    alter @iprb[acmag] = 0
    ac dec 10 1e-7 1e8
    set voltage = $curplot
    alter @vprb[acmag] = 0
    alter @iprb[acmag] = 1
    ac dec 10 1e-7 1e8
    let vv = {$voltage}.v(bats)
    let iv = {$voltage}.i(vprb)
    let tl = -1/(1-1/(2*(iv*v(bats)-vv*i(vprb))+vv+i(vprb)))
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
    echo "R_S $rval ohm, C_cell $cval F: crossover $&fc Hz, phase margin $&pm deg"
    if pm < worst
      let worst = pm
    end
  end
end

let pm_deg = worst
echo "pm_deg = $&pm_deg"
.endc
.end
