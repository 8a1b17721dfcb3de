* The bench regulator, which stands outside the macro, between drive.inc's VIN source (node vin) and the pin
* (node vinp). Until tengage the pin sees vin itself; from tengage on it sees the 5.0 V link behind 5 ohm, whose
* open-circuit value follows 2 V(VSET) with a 200 us lag while VSET is above 1.25 V and is the link otherwise.
* vpin reads the pin current with the sign of a plain supply source. The bench sets tengage.
vengage engage 0 pwl(0 0 {tengage} 0 {tengage+1u} 1)
btarget target 0 v = v(vset) > 1.25 ? min(2*v(vset), 5.0) : 5.0
blagin lagin 0 v = (1 - v(engage))*v(vin) + v(engage)*v(target)
rlag lagin lag 200k
clag lag 0 1n
bsupply supply 0 v = (1 - v(engage))*v(vin) + v(engage)*(v(lag) + 5*i(vpin))
vpin vinp supply 0
