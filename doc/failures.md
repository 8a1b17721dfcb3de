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
- **Restart in the last 30 mV ended the charge.** With the reference at I_T/2 whenever EOC was high, a wake-up
  at 4.18 V left EOC high and the cell at -2.5 uA (wake-up bench, hysteresis forced on). Fix: kc_bias makes ARM
  about 90 us after EOC is enabled, and the hysteresis units switch in only with EOC and ARM both high. The same
  wake-up now resumes at 0.61 mA.

## Benches

- **Re-arm read at the bottom of the ramp.** The first falling edge of EOC is the wake-up, so the re-arm point
  must be read on the second. Fix in the float bench.
- **Loop gain of 1e-13.** At 4.195 V the end-of-charge comparator holds either state, and the operating point
  landed with EOC high and the charger off. Fix: the loop bench works 60 mV below float, where EOC has one state.
