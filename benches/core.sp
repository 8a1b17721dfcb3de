kc_core alone: input offset at which EOC fires, the core's share of the float error
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/kc_core.spice

* REF as the buffer drives it, BATS ramping 4.185 to 4.22 V at 10 mV/ms after the wake-up, slow enough
* that the comparator delay on the ramp stays well under a millivolt
vvin vin 0 {vdd}
vref0 ref0 0 4.2
rref ref0 ref 1k
vbats0 bats0 0 pwl(0 4.185 0.6m 4.185 4.1m 4.22)
rbats bats0 bats 2
* IB is a 100 nA copy that kc_bias sinks, with its 1 Gohm output resistance
iib ib 0 100n
rib ib 0 1g
ven0 en0 0 pwl(0 0 5u 0 5.01u {vdd})
ren en0 en 1k
vtrk trk 0 0
xcore vin 0 ref bats trk ib en eoc cg kc_core

* loads: the chain's first mirror gates on CG, its EOC inverter and the wire on EOC
xcg cg 0 sky130_fd_pr__cap_mim_m3_1 W=74 L=74 MF=1
xeoc eoc 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.options method=gear
.control
set num_threads=1
save v(eoc) v(vin) v(bats) v(ref)
tran 1u 4.1m 0 10u
let eocn = v(eoc)/v(vin)
meas tran vfire find v(bats) when eocn=0.5 rise=1 td=0.6m
meas tran vref find v(ref) when eocn=0.5 rise=1 td=0.6m
let vos_mv = (vfire-vref)*1000
echo "vos_mv = $&vos_mv"
.endc
.end
