kinchg reverse current while VIN collapses, cell at 2.6, 3.7 and 4.2 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc

* VIN 0 -> 5 V -> 0 over 20 ms, then held at 3.5 V; VBG, IBIAS and CHEN follow the link
vvin vin 0 pwl(0 0 10m 5 20m 0 20.1m 3.5 22m 3.5)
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
vocv ocv 0 2.6
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk kinchg

.options method=gear
.control
set num_threads=1
save i(vsns)
let worst = -1
* reverse conduction is read as the 100 us average (VIN moves 50 mV in that time), so the gate and
* supply charge that a switching edge draws in a few microseconds does not count as a steady current
foreach vcell 2.6 3.7 4.2
  alter vocv dc = $vcell
  tran 100u 22m 0 2u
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
.endc
.end
