# Design failures

Each entry is a failure met while building kinchg, with its cause and the fix that was built.

## kc_core

- **Fatal model error on multi-finger devices.** A pfet_g5v0d10v5 of W=1.68 um, nf=4, L=20 um stopped ngspice
  with a negative saturation velocity in its model bin, and other nf > 1 sizes did the same. Fix: every ratioed
  device in the core is a row of separate single-finger units.
- **Fold sources starved.** Fold sources drawn as one W=6.3 um device against a line of W=0.42 um units gave a
  third of the intended 1.5 I_T, because the narrow units carry more current per micron. The fold nodes fell to
  the pair's source. Fix: fold sources are 15 units of the line's own size.
- **Float 34 mV low from impact ionization.** The REF-side PMOS fold cascode ran at 3 V VSD into a low
  wide-swing mirror node, and its drain-to-body current (27 nA at 54 nA) looked like OTA output. Fix: the bottom
  mirror is a stacked-diode cascode, which lifts its input to two VGS, and the cascode gate follows the pair.
- **Float 15 mV high at ff.** With the cascode gate two PMOS diodes below VIN, the cascodes still had 2.7 V VSD
  at VIN = 5.5 V. Fix: a replica follower on REF sets VCP near the pair's source, so the fold nodes sit near
  3.5 V at every VIN (float crossing 4.2007 V tt, 4.2004 V ss, 4.2022 V ff, core alone).
- **Trickle never started after wake-up.** The 4 us lag between the PMOS line and the end-of-charge reference
  held 4 pF, which the line had to discharge with its own 10 nA in trickle. The lag pushed current into the line
  and shut the fold sources off for hundreds of microseconds, so the pair's drains fell and the cell drew
  -1.8 uA at 2.8 V. Fix: the lag is removed and the reference sits on the line itself. The charge and current
  benches show no EOC pulse when TRK falls.
- **End of charge 18 % high at ff (open).** The end-of-charge reference unit runs at 2.75 V VSD against the
  line diode's 1.1 V, and at 5.5 V and 70 C its impact-ionization and channel-length terms raise I_T/10. The
  charge current at end of charge averages 0.254 mA at ff against 0.215 mA at tt, and 2 of 30 samples miss the
  0.26 mA limit. Attempt 1: a cascode diode under the PMOS line and cascodes on the reference units. The flip
  current then matched between tt and ff within 0.5 % (core alone) and the float bench read 0.191 mA at ff, but
  ff sample 6 of the whole run chattered at re-arm (EOC rose again at the instant it fell, 4.140 V) and then
  charged at 1.5 mA past float. Moving the hysteresis switch to the units' sources did not change that sample.
  The cascodes were taken out again and the row stays pending.
- **Restart in the last 30 mV ended the charge.** With the reference at I_T/2 whenever EOC was high, a wake-up
  at 4.18 V left EOC high and the cell at -2.5 uA (wake-up bench, hysteresis forced on). Fix: kc_bias makes ARM
  about 90 us after EOC is enabled, and the hysteresis units switch in only with EOC and ARM both high. The same
  wake-up now resumes at 0.61 mA.

## kc_opamp and kc_rdiv

- **Phase margin 38 deg.** The divider's own capacitance (1.2 pF over 875 kohm) and the OTA's input put a pole
  near 250 kHz. Fix: a res_high_po nulling resistor puts the compensation zero near that pole (73.9 deg at tt).
- **15 us of dead time at wake-up.** 100 nA charged a 4 pF NMOS bias gate. Fix: L = 2 um bias units and 0.6 uA
  into the NMOS diode.
- **Overshoot of 150 to 350 mV at wake-up.** The load-mirror node drifted toward VIN while the pair slewed.
  Fix: matched bleed sinks on the pair's drains.
- **V_REF 4.9 mV high at ff.** Impact-ionization current differed between the pair's devices at 3.6 and 4.1 V
  VDS. Fix: NMOS cascodes hold both near 2 V.
- **Multi-finger ratios.** A PMOS of nf = 8 gave 3.5 times its unit, not 8. Fix: bias currents are checked in
  simulation at every corner rather than taken from finger ratios.
- **Offset sigma 0.61 mV.** Fix: an 800 um^2 pair and a load of two L = 20 um devices in series (0.54 mV,
  100 samples at tt).

## kc_chain

- **x100 mirror 9 % off.** A W = 42 um, nf = 100 device is binned on its total width, and W = 4.2 um, nf = 10
  stopped ngspice. Fix: 100 separate W = 0.42 um units, two deep.
- **No model bin for the pass device.** 2700 um of width lies past the largest bin (1010 um). Fix: 8 instances of
  25 fingers of 26 um.
- **42 uA from the cell into VIN.** The VIN-switch gate held its charge after IB stopped, so WELL followed VIN
  below BAT. Fix: PMOS diodes from BAT and from VIN on the switch gates.
- **Chatter at switchover.** The VIN-switch gate also drove the BAT-switch driver and the hysteresis. Fix: a
  separate rail-to-rail node.
- **6 uA from the cell for milliseconds at VIN near 0.8 V.** The WELL-supplied level shifter fought a weak
  NMOS. Fix: a VIN-gated PMOS presets it to the cut-off state.
- **WELL sagged at cut-off.** Fix: a weaker pass-gate pull-up, larger well switches, and a 2 pF n-well
  capacitance estimate.

## kc_det

- **Tail at the sink's compliance.** Used directly as the pair's tail, IB would sit at 0.3 to 0.4 V. Fix: IB is
  mirrored through a PMOS diode into an NMOS tail.
- **Trips read 13 mV late on the ramp.** The first stage slewed 1.1 V into a 40 um^2 second-stage gate. Fix: the
  second-stage PMOS at a quarter of that area, same W/L.
- **TRK could latch low inside the hysteresis band after EN rose.** The second stage's sink came up after its
  PMOS. Fix: its output is held low until the ready delay ends, and the first stage starts at its balance point.
- **14.5 uA from the cell while VIN ramped through 0.8 to 2 V** (collapse bench, cell at 4.2 V). The header
  gate's pull-up was a PMOS gated by EN, which is on whenever EN (at VIN) sits below BAT, so it fought the
  pull-down. Fix: a 20 Mohm res_high_po pull-up.
- **Over its 3 uA budget at ff.** With 400 kohm divider units the detector and the chain took 3.33 uA from the
  cell at ff while VIN sat at 3.5 V (collapse bench). Fix: 600 kohm units, with the hysteresis resistor scaled to
  keep its share of the string (2.54 uA at ff).

## Benches

- **Re-arm read at the bottom of the ramp.** The first falling edge of EOC is the wake-up, so the re-arm point
  must be read on the second. Fix in the float bench.
- **Loop gain of 1e-13.** At 4.195 V the end-of-charge comparator holds either state, and the operating point
  landed with EOC high and the charger off. Fix: the loop bench works 60 mV below float, where EOC has one state.
