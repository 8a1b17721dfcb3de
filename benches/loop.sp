kinchg charge loop phase margin, Tian probe between BAT and BATS near the float point
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param rs=2 ccell=4.7u

* awake, cell just below float; the cell is R_S and C_cell, with V_OCV reaching C_cell only at DC
rpd pd 0 1k
vocv ocv 0 4.195
locv ocv cell 1e12
ccell cell 0 {ccell}
rs bat cell {rs}
xdut vin 0 bat bats vbg ibias pd chen eoc trk kc_charger

* Tian probe: series source from the cell side into the sense input, shunt current into the sense side
vprb bats bat dc 0 ac 1
iprb 0 bats dc 0 ac 0

.nodeset v(eoc)=0
.control
set num_threads=1
let worst = 1000
foreach rval 0.5 5
  foreach cval 4.7u 75
    alterparam rs = $rval
    alterparam ccell = $cval
    reset
    op
    let ich = i(vocv)
    ac dec 10 1e-7 1e8
    alter @vprb[acmag] = 0
    alter @iprb[acmag] = 1
    ac dec 10 1e-7 1e8
    alter @vprb[acmag] = 1
    alter @iprb[acmag] = 0
    let vv = {$curplot}.v(bats)
    let tl = 0
    destroy all
  end
end
.endc
.end
