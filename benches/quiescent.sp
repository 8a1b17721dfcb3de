kinchg quiescent current in constant current at 3.7 V
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.inc
.include drive.inc

* The charger starts awake, from its operating point with PD low, in constant current at 3.7 V, far from every
* trip (a wake-up from PD is the wake-up bench's); the currents are read after 350 us of steady charge
vpd0 pd0 0 0
rpd pd0 pd 1k
vocv ocv 0 3.7
vsns cell ocv 0
rs bat cell 2
xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg
* The operating point holds the enable, the ARM latch and both outputs at the states they take awake, so that
* Newton lands on the awake state at once (without them it fell back to a transient operating point in 24 of 31
* float runs at tt); they are released at the start of the transient
.ic v(eoc)=0 v(trk)=0
.ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0 v(xdut.xcharger.chg)={vdd}
.ic v(xdut.xcharger.xcore.arm)={vdd} v(xdut.xcharger.xcore.armb)=0

* reltol 1e-4 against the sign-off's 1e-5: the settled currents read the same to five digits (doc/failures.md,
* sign-off cost), at a fraction of the wake-up's CPU time
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsns) i(vvin)
tran 0.2u 400u 0 1u
meas tran ivin avg i(vvin) from=350u to=400u
meas tran icell avg i(vsns) from=350u to=400u
* VIN current is negative into the pin in SPICE's sign, cell current positive into the cell
let iq_ua = (-ivin - icell)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
