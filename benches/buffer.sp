* buffer: loop gain of kc_opamp driving kc_rdiv, Tian probe between kc_opamp OUT and kc_rdiv TOP
.param vdd=5.0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/kc_opamp.spice
.include ../build/xschem/kc_rdiv.spice

* supply and reference input: VBG is 1.2 V behind 10 kohm with 1 pF at the pin
VIN vin 0 {vdd}
VBG vbg0 0 1.2
RBG vbg0 vbg 10k
CBG vbg 0 1p
VENB enb 0 0

* kc_bias sink model: 100 nA in parallel with 1 Gohm into an NMOS diode, one NMOS copy sinks from IB
IREF vin nref 100n
RREF vin nref 1g
XMD nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=20 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XMC ib nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=20 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* device under test: kc_opamp OUT -> probe -> kc_rdiv TOP; the divider tap feeds INN
XOA vin 0 vbg fb out ib enb kc_opamp
XRD top fb 0 kc_rdiv
* real load at V_REF: OTA input of kc_core 0.3 pF, wire estimate 20 fF
CLD top 0 0.3p
CWIRE top 0 20f

* Tian probe: series voltage source (plus side on the load) and shunt current source into the load side
VPRB top out dc 0 ac 1
IPRB 0 top dc 0 ac 0

.control
set num_threads=1
op
* run 1: voltage injection
ac dec 20 0.01 1g
* run 2: current injection
alter @VPRB[acmag] = 0
alter @IPRB[acmag] = 1
ac dec 20 0.01 1g
* Tian (Middlebrook double injection) return ratio, positive for negative feedback
let vv = ac1.v(top)
let iv = ac1.i(vprb)
let vc = ac2.v(top)
let ic = ac2.i(vprb)
let tl = -1/(1-1/(2*(iv*vc-vv*ic)+vv+ic))
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let fr = real(ac2.frequency)
* op-amp open-loop gain from run 1: OUT over (INP - INN) at the lowest frequency
let aol = ac1.v(out)/(ac1.v(vbg)-ac1.v(fb))
let gain_db = db(aol[0])
* first fall of |T| through 1, interpolated in log frequency
let np = length(tmag)
let k = 0
let kc = -1
while k < np - 1
  if kc < 0
    if tmag[k] >= 1
      if tmag[k+1] < 1
        let kc = k
      end
    end
  end
  let k = k + 1
end
if kc < 0
  echo "error: loop gain never crosses unity"
  quit 1
end
let y0 = log10(tmag[kc])
let y1 = log10(tmag[kc+1])
let u = y0/(y0-y1)
let phc = tph[kc] + u*(tph[kc+1]-tph[kc])
let pm_deg = 180 + phc
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
quit 0
.endc
.end
