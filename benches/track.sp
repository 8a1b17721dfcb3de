kinchg tracking: EN held and charge current with VIN on the bench regulator at four cell voltages
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc
.param tengage=0.1u
.include regulator.inc

* the regulator closes on VSET from the start, so each wake-up sees the 5.0 V link until VSET appears;
* each case holds 5 ms, then PD is high for 0.5 ms while the cell moves on (2.5, 2.8, 3.7, 4.18 V), and the
* last case ramps past float at 80 mV/ms and holds 5 ms at 4.2 V after end of charge
vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 5.5m 0 5.501m {vdd} 6m {vdd} 6.001m 0 11.5m 0 11.501m {vdd}
+ 12m {vdd} 12.001m 0 17.5m 0 17.501m {vdd} 18m {vdd} 18.001m 0)
rpd pd0 pd 1k
vocv ocv 0 pwl(0 2.5 5.6m 2.5 5.61m 2.8 11.6m 2.8 11.61m 3.7 17.6m 3.7 17.61m 4.18 23.5m 4.18 24.125m 4.23
+ 24.5m 4.2 29.5m 4.2)
vsns cell ocv 0
rs bat cell 2
xdut vinp 0 bat vbg ibias pd chen eoc trk vset kinchg

.options method=gear
.control
set num_threads=1
save i(vsns) i(vpin) v(bat) v(eoc) v(vinp) v(vset) xdut.xcharger.en
tran 0.5u 29.5m 0 10u
set wr_singlescale
set wr_vecnames
* the start-up file's 10 digits repeat time stamps at the finest steps, so the record gets 15
set numdgt=15
wrdata track.dat v(vinp) v(vset) i(vsns) v(bat)
let enn = v(xdut.xcharger.en)/v(vinp)
let eocn = v(eoc)/v(vinp)

* EN falls inside the holds; the PD pulses between them are not counted
let high = enn gt 0.5
let n = length(high)
let falls = (high[0,n-2] - high[1,n-1]) gt 0.5
let t = time[1,n-1]
let inside = ((t gt 0.1m)*(t lt 5.5m) + (t gt 6.1m)*(t lt 11.5m) + (t gt 12.1m)*(t lt 17.5m) + (t gt 18.1m))
let en_falls = mean(falls*inside)*length(falls)
echo "en_falls = $&en_falls"

* charge current 1 ms after the regulator engages, against its settled value, at 3.7 and 4.18 V
foreach start 12.001m 18.001m
  meas tran teng when v(vset)=1.25 rise=1 td=$start
  let tstep = teng + 1m
  let tfrom = tstep - 10u
  let tto = tstep + 10u
  meas tran istep avg i(vsns) from=$&tfrom to=$&tto
  meas tran eocstep find eocn at=$&tstep
  let tend = $start + 5.4m
  let tsettle = tend - 100u
  meas tran isettled avg i(vsns) from=$&tsettle to=$&tend
  let step_pct = (istep/isettled - 1)*100
  if eocstep > 0.5
    let step_pct = -100
  end
  echo "step_pct = $&step_pct"
end

* quiescent current with VIN on V_T, cell at 3.7 V
meas tran ivin avg i(vpin) from=17.0m to=17.4m
meas tran icell avg i(vsns) from=17.0m to=17.4m
let iq_track_ua = (-ivin - icell)*1e6
echo "iq_track_ua = $&iq_track_ua"
meas tran vin37 avg v(vinp) from=17.0m to=17.4m
echo "vin_track37_v = $&vin37"
.endc
.end
