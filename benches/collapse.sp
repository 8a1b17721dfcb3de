kinchg reverse current while VIN collapses, cell at 2.6, 3.7 and 4.2 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc

* VIN 0 -> 5 V -> 0, then held at 3.5 V; VBG, IBIAS and CHEN follow the link. VIN falls at 0.5 V/ms from 5 V to
* 0.5 V below the cell, since a falling VIN above the cell pulls charge out of it through the well, and rises at
* 0.5 V/ms from 0.5 V below the cell to 0.5 V above it (and up to 3.75 V, past the UVLO floor); elsewhere it
* moves at 5 V/ms
.param vc=2.6
.param lo={vc-0.5} hi={max(vc+0.5, 3.75)}
.param t1={lo/5*1m} t2={t1+(hi-lo)/0.5*1m} t3={t2+(5-hi)/5*1m} t4={t3+0.2m}
.param t6={t4+(5-lo)/0.5*1m} t7={t6+lo/5*1m} t8={t7+0.1m} t9={t8+0.1m} tend={t9+1m}
vvin vin 0 pwl(0 0 {t1} {lo} {t2} {hi} {t3} 5 {t4} 5 {t6} {lo} {t7} 0 {t8} 0 {t9} 3.5 {tend} 3.5)
bbg vbg0 0 v = 1.2*min(1, v(vin)/1.5)
rbg vbg0 vbg 10k
cbg vbg 0 1p
bibias 0 ibias i = 100n*min(1, v(vin)/1.5)
ribias ibias 0 1g
cibias ibias 0 1p
rpd pd 0 1k
bchen chen0 0 v = v(vin)
rchen chen0 chen 1k
ceoc eoc 0 0.1p
ctrk trk 0 0.1p
rvset vset 0 1meg
cvset vset 0 10p
vocv ocv 0 {vc}
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg

* reltol 1e-4 against the sign-off's 1e-5: its figures read the same to within their resolution at tt, ss and ff
* (doc/failures.md, sign-off cost), at about half the CPU time
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsns) v(vin) xdut.xcharger.en
let worst = -1
let peak = 0
* reverse conduction is read as the 100 us average (VIN moves 50 mV in that time), so the gate and
* supply charge that a switching edge draws in a few microseconds does not count as a steady current
foreach vcell 2.6 3.7 4.2
  alterparam vc = $vcell
  reset
  let lo = $vcell - 0.5
  let hi = $vcell + 0.5
  if hi < 3.75
    let hi = 3.75
  end
  let tend = (2*lo/5 + (hi-lo)/0.5 + (5-hi)/5 + (5-lo)/0.5 + 1.4)*1m
  tran 100u $&tend 0 5u
  * the cell current's largest magnitude within 5 us of EN's first rise, a printed figure only
  let enn = v(xdut.xcharger.en)/(v(vin) + 1m)
  meas tran ten when enn=0.5 rise=1
  let tfrom = ten - 5u
  let tto = ten + 5u
  meas tran ihigh max i(vsns) from=$&tfrom to=$&tto
  meas tran ilow min i(vsns) from=$&tfrom to=$&tto
  let ipeak = abs(ihigh)*1e6
  if abs(ilow)*1e6 > ipeak
    let ipeak = abs(ilow)*1e6
  end
  echo "cell at $vcell V: EN rises, the cell current peaks at $&ihigh A into and $&ilow A out of the cell"
  if ipeak > peak
    let peak = ipeak
  end
  let charge = integ(i(vsns))
  linearize charge
  let n = length(charge)
  let window = (charge[1,n-1] - charge[0,n-2])/100u
  let irev = -vecmin(window)*1e6
  if irev > worst
    let worst = irev
  end
  echo "cell at $vcell V: $&irev uA out of the cell at most"
  destroy all
end
let irev_ua = worst
echo "irev_ua = $&irev_ua"
let en_peak_ua = peak
echo "en_peak_ua = $&en_peak_ua"
.endc
.end
