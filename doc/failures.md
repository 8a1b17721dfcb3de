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
- **End of charge 18 % high at ff.** The end-of-charge reference unit ran at 2.75 V VSD against the line diode's
  1.1 V, and at 5.5 V and 70 C the charge current at end of charge averaged 0.254 mA against 0.215 mA at tt, with
  2 of 30 samples over the 0.26 mA limit. Attempt 1 (a cascode diode under the PMOS line and cascodes on the
  reference units) matched the flip current between tt and ff within 0.5 % (core alone), but one ff sample of the
  whole run seemed to chatter at re-arm and then charge at 1.5 mA past float, so it was taken out. The entry
  below explains that sample. The row is now met by three changes made for other reasons, whose shares were not
  separated: the cascoded bias input (I_T had read 5 % high at high VIN), the Schmitt first stage (Q now decides
  at its upper threshold, about VIN - 2 V, so the reference's lower device sees 2.0 V instead of 2.75 V at ff)
  and the PMOS line units in series pairs. The float bench with 30 samples at ff reads 0.184 to 0.227 mA,
  mean 0.204 mA (schematic, before the series pairs).
- **Attempt 1's chatter at re-arm, and its "1.5 mA past float".** At re-arm, Q crosses the first inverter's
  threshold with about 1 nA of net current (57.2 nA in the copy against 10.1 + 46.1 nA of reference, ff sample 6
  of attempt 1). The hysteresis switch XMRS adds no positive feedback until HYSB reaches about 0.9 V, and when it
  turns off its gate edge pushes charge back into Q, against the switch-off. Resolved with 0.5 ns breakpoints, Q
  rises 6.2 mV and EOC stalls at 2.345 V before it carries on down. In the sign-off run (reltol 1e-4) one 19 ns
  step took HYSB from 0.53 to 1.22 V while XMRS was still on, EOC stood above VIN/2 again for 116 ns at 4.1396 V,
  and the float bench, which counted edges with rise=2, took that glitch for the second end of charge. Its
  float (4.1396 V), end-of-charge current (-2.2 uA) and off current (1.513 mA, the ordinary top-up at the bottom
  of the ramp, with EOC low) all came from the wrong edge. Measured on the right edge, the second end of charge
  was at 4.2035 V and 0.181 mA, and the cell drew -2.27 uA afterwards up to 4.26 V, so nothing charged past
  float. The glitch depends on where the time steps fall: it goes with reltol 1e-5 or 0.5 ns breakpoints, and a
  1.5 fF capacitor from EOC to Q cancels the kick. Fix: a Schmitt first stage on Q (below), and a float bench
  that finds its edges by time window and prints the number of EOC edges (own row eoc_edges, exactly 3).
- **Chatter at re-arm with the latched ARM (5 of 30 ff samples).** With ARM latched and the steal on UP, the
  same kick turned into a full extra EOC edge at re-arm in 5 of 30 ff samples of the float bench at reltol 1e-5
  (float read 4.130 to 4.157 V, the re-arm voltage). Fix: the first stage on Q is a Schmitt trigger about 0.5 V
  either side, so QB snaps and the switch edge arrives when Q is already far from either threshold. The same 30
  ff samples then read float 4.1967 to 4.2151 V with exactly 3 edges each.
- **ARM latch flipped by the solver.** At reltol 1e-4 with the wake-up bench's 0.2 us maximum step, the ARM latch
  jumped to its other state in one accepted step while EOC was still high (the latch's other state is
  self-consistent with the hysteresis on), and a wake-up at 4.18 V then sat at -2 uA. Steps of 0.05 us or
  reltol 1e-5 give one clean fall of EOC and 0.59 mA. Fix: every bench runs at reltol 1e-5 (about 1.5 times the
  run time).
- **Trickle wake-up overshoot.** Charging node O on the full tail and switching the steal on at EOC's first fall
  let O overshoot for the comparator's 3 us, so the trickle current peaked at 0.41 mA and the charge bench failed
  its trickle phase. Switching the steal on a tenfold copy of the output diode against I_T (UP) cut the delay,
  but then CG, held by a 100 nA bleed in trickle, slewed down at 9 mV/us and the current dipped to 0.11 mA.
  Fix: UP for the steal, and the follower bleed biased from an IB copy that the steal does not touch.
- **Trickle wake-up over the 50 us stretch target.** In trickle, node O and its 0.8 pF compensation MIM charge
  on the OTA's 10 nA, so a wake-up at 2.8 V takes 146 to 228 us (extracted core, tt, ss, ff and the crossings).
  Attempt 1 ran the full tail until EOC first fell and then switched the steal on: the trickle current peaked at
  0.41 mA. Attempt 2 switched the steal on UP, a tenfold copy of the output diode against I_T, which cut the
  delay but let CG slew down and the current dip to 0.11 mA (the bleed fix of the entry above came from it).
  Attempt 3 started on the full tail with a start-up detector switching the steal in: 45 to 67 us, but O and CG
  overshot to 0.32 to 0.39 mA at ff and failed the charge bench's trickle phase. Each was taken out, and the
  stretch row wakeup_time stays in signoff/pending.
- **Wake-up 17 us slower with the bias units in series.** Two series units raise VGS and double the gate area, so
  100 nA took 17 us to charge the IBIAS line and 13 us for the core's tail line. Fix: 0.3 pF from PDB to IBIAS
  and 0.13 pF from EN to the tail line, and the bleed device cut from 336 to 84 um^2. Wake-up at 3.7 V went from
  51 to 33 us (tt).
- **1.38 uA from VIN in power-down.** With the UVLO comparator's tail off, its output node floated to mid-rail and
  the buffer after it drew crowbar current. Fix: PD pulls the comparator output low.
- **Core offset 3 times its budget.** The core alone fires EOC at 3.1 mV sigma (30 samples, tt), against the
  3.0 mV (3 sigma) that the float budget gives the OTA. The fold sources dominated: turning their mismatch off
  drops trickle sigma from 5.65 % to 3.43 % (ff, 30 samples). Attempt 1: every PMOS line unit (line, fold
  sources, references) as two devices in series, sigma 3.1 to 1.69 mV. Attempt 2: the stacked diode under the
  fold cascode made W=8, so NA sits within 0.1 V of O and the fold cascodes' impact-ionization currents (3.34 nA
  on the O side against 0.71 nA, ff) nearly cancel; the ff mean offset went from 4.0 to 3.6 mV. Attempt 3: the
  pair at L = 8 um, sigma 1.69 to 1.60 mV only, so it was taken back to L = 4 um. The row core_offset stays
  pending (see signoff/pending for the best figure).
- **Restart in the last 30 mV ended the charge.** With the reference at I_T/2 whenever EOC was high, a wake-up
  at 4.18 V left EOC high and the cell at -2.5 uA (wake-up bench, hysteresis forced on). Fix in the first cut:
  kc_bias made ARM about 90 us after EOC was enabled, and the hysteresis units switched in only with EOC and ARM
  both high. That timer raced node O near float and was not cleared by a VIN sag, so ARM is now a latch in the
  core, set by the first fall of EOC and cleared by EN (design review R10 and R11).


### On the drawn and extracted core

- **Comparator slowed by Q's wiring.** Extracted, Q carried 53 fF of wiring (14 fF to the ND spine and 23 fF to
  the VIN spine beside it) against the few fF the schematic had, and the Schmitt stage on Q needed Q to climb
  3.8 V with a few nA of net current. EOC fired 80 us late, at 0.13 mA on the float bench at tt (0.14 mA limit).
  Fix: Q is read by an NMOS threshold stage (XMQD), which trips about 0.6 V above VSS, and a two-diode clamp
  (XMQC1, XMQC2, on only while EN is high) keeps Q near 1 V when EOC is high, so a decision moves Q by a few
  hundred mV. Q's spine keeps 3 um from its neighbours. Float bench, tt, extracted: 0.18 mA, float_ramp 1.0 mV.
- **ARM latch flipped by the solver at the end of charge.** On the extracted core the latch flipped within one
  6.5 ns step as EOC rose (LY, the latch's floating PMOS node, dumped into ARMB in the same step), so the
  hysteresis dropped out and the re-arm read 11.8 mV with 4 or 5 EOC edges. No physical path flips it: the
  couplings into ARMB are a few fF against its 0.1 pF. With trtol = 1 the same run keeps ARM set and reads 58 mV
  and 3 edges. Fix: every bench runs with trtol = 1 next to reltol = 1e-5.
- **Trickle overshoot to 0.30 mA at wake-up.** Extracted, the PMOS line carries 0.86 pF of wiring on top of its
  1.7 pF of gates, and in trickle it settles on 10 nA, so the fold sources came up about 50 us later than on the
  schematic. FA was still rising when EOC fell, the output overshot, and the charge bench failed its trickle phase
  at tt (0.297 mA for 30 us). Fix: a 0.2 pF MIM from a local EN bar to the line (XCKP) pulls the line most of its
  0.5 V at EN rising. Charge bench, extracted: trickle 0.196 to 0.202 mA, 4 of 4 phases at tt, ss and ff.
- **EOC edge at re-arm from HYSB.** HYSB and Q ran in the same channel, 2.5 fF apart. At re-arm HYSB rises and
  kicked Q up about 0.13 V while Q sat at the threshold stage's trip, so EOC rose again for 0.2 us (5 edges on
  every tt sample). Removing that one capacitor from the extracted netlist gave 3 edges. Fix: HYSB is drawn in the
  lower channel of its row, away from Q.
- **End of charge at 0.29 mA at ff.** With Q clamped near 1 V, the reference units (XMR1, XMR2a-d) saw 5 V VSD
  against their diode's 1 V, and at 5.5 V and 70 C the end of charge read 0.287 mA on the schematic (0.26 mA
  limit). A cascode on the NMOS copy changed nothing. Fix: a PMOS cascode (XMRC, gate IB) between the reference
  units and Q holds them near 1.2 V VSD. Float bench, ff, extracted: 0.190 mA.
- **Schmitt stage kicked by its own edge.** With the cascode, Q sits closer to the trip at ff, and the Schmitt
  output edge pulled QA back about 0.9 V through the input gates, which made an extra pair of EOC edges at re-arm.
  Attempt 1 put an inverter between QA and the Schmitt stage: the Schmitt hysteresis, seen at QA, shrank by the
  inverter's gain and every corner counted 5 edges. Fix: the Schmitt stage reads QA directly, with a 55 fF MIM on
  QA (XCQA) that divides the kick. Float bench, extracted: 3 edges at tt, ss and ff.
- **End of charge at 0.287 mA at ss, 0 C and 5.5 V.** The crossing run (make crossings, extracted core) read
  0.287 mA on the float bench where ss at 4.5 V reads 0.17 mA. Device currents of that run showed 21.9 nA in the
  copy XMQ1 against 10.2 nA from the reference: the cascode XMRC, at L = 1 um with 3.4 V from QH down to Q,
  added 11.8 nA of impact-ionization current (its isub) to Q, and impact ionization grows at low temperature and
  high VSD. Fix: XMRC at L = 10 um, which puts it in the taller logic row (kc_core 19 241 um^2). The same
  crossing then reads 0.179 mA (L = 4 um gave 0.201 mA, L = 20 um 0.179 mA).
- **Core over its area budget.** The comparator changes took kc_core to 22 083 um^2 against 20 000 um^2. Fix: the
  two kick capacitors moved to the bias row, which had 25 um spare, for 18 577 um^2.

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
  25 fingers of 26 um (26 fingers since the entry on the tracked constant current below).
- **42 uA from the cell into VIN.** The VIN-switch gate held its charge after IB stopped, so WELL followed VIN
  below BAT. Fix: PMOS diodes from BAT and from VIN on the switch gates.
- **Chatter at switchover.** The VIN-switch gate also drove the BAT-switch driver and the hysteresis. Fix: a
  separate rail-to-rail node.
- **6 uA from the cell for milliseconds at VIN near 0.8 V.** The WELL-supplied level shifter fought a weak
  NMOS. Fix: a VIN-gated PMOS presets it to the cut-off state.
- **WELL sagged at cut-off.** Fix: a weaker pass-gate pull-up, larger well switches, and a 2 pF n-well
  capacitance estimate.
- **Tracked constant current under its 3-sigma margin.** With VIN on V_T the pass device works at 0.4 to 0.5 V
  of VSD against its diode's VSG, and gives 0.975 to 0.981 of the current it gives at fixed VIN (kc_chain block
  run, tt), so the lowest of the three tracked readings in each sample had a mean of 1.905, 1.919 and 1.870 mA
  with a sigma of 0.070 to 0.078 mA at tt, ss and ff: mean minus 3 sigma 1.679, 1.685 and 1.660 mA, under the
  1.7 mA limit, although every sample held it (CI run of 0e06bdc). The fixed-VIN constant current sat low as
  well (ss: 30-sample mean minus 3 sigma 1.703 mA). Fix: the pass device has 208 fingers of 26 um in place of
  200 (8 instances of 26), 4 % more current, which puts the tracked low end and the fixed-VIN high end the same
  distance inside their limits. The current bench at 28d1615 (signoff sim, all samples at tt, ss and ff): tracked
  lowest reading mean 1.981, 1.996 and 1.944 mA, sigma 0.078, 0.081 and 0.073 mA (mean minus 3 sigma 1.746,
  1.752 and 1.727 mA); fixed-VIN cc_min_3sigma 1.791, 1.771 and 1.784 mA, cc_max_3sigma 2.267, 2.249 and
  2.266 mA; trickle_3sigma up to 0.240 mA.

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

## kc_track and the cell-referred UVLO

- **New devices in kc_bias moved every later block's mismatch.** The first cut of the cell-referred UVLO added
  its comparator, its bias copies and a third NAND input to kc_bias. ngspice draws the fixed-seed mismatch in
  netlist order, so one extra device in kc_bias moved node voltages of kc_chain and kc_det in sample 1, and the
  sampled rows (some within 0.004 mA of their 3 sigma limits) would have been drawn afresh. Fix: kc_bias keeps
  its committed devices in their order (only its floor tap, two resistor lengths and its kick capacitor change,
  and UTAP becomes a port), and the new devices sit in kc_uvlo and kc_track, instantiated after kc_det. The cc
  rows of two ss samples then read within 0.6 uA of their values before the change.
- **EN pulsed at wake-up with VIN just above the cell.** V_OK is 100 nA times R_OK, so while the bias starts
  V_OK is near zero and the comparator said OK with VIN only 0.1 V above a 3.7 V cell (tt and ff). Fix: OKC
  rises only after a 0.3 pF MIM has charged from a bias copy, so EN rises about 18 us after PD falls (1.7 us
  before). No EN pulse in 16 wake-ups a corner with VIN 0.05 to 0.13 V above a 3.7 or 4.2 V cell.
- **Cell current into VIN through the I_HR source (review C1).** With VIN at 0 V the tap of the cell divider
  would reach VIN through the drain junction of the PMOS that injects I_HR, 0.68 uA from a 3.7 V cell (tt). Fix:
  an NMOS switch on EN (MNH) between that PMOS and the tap. 8 to 18 pA from a 4.2 V cell at VIN 0 V.
- **I_HR read 5 to 9 % high.** The PMOS copy's drain sits at the tap and its diode near VIN less one VSG, so
  the copy ran at another VSD. Fix: a stacked diode biases a cascode on the copy (MPBC, MPHC).
- **Pulse at EN rising on a VIN ramp (R23).** On a 2 ms ramp to 5 V with a 3.7 V cell, EN rises at VIN 3.96 V
  and the cell current dips to -219 uA for about 20 ns, then reads -2.5 uA (tt, extracted core). In the same
  10 ns the detector's header turns on and its supply node VDET goes from 0 to 3.1 V, so the pulse is the
  charge of that node (about 2 pC) drawn from the cell. The pass gate and the well stay within 2 mV of VIN
  through it, so neither the pass device nor the well is involved, and it is not mended. The collapse bench
  prints its peak as en_peak_ua at every corner.

## Benches

- **Re-arm read at the bottom of the ramp.** The first falling edge of EOC is the wake-up, so the re-arm point
  must be read on the second. Fix in the float bench.
- **Loop gain of 1e-13.** At 4.195 V the end-of-charge comparator holds either state, and the operating point
  landed with EOC high and the charger off. Fix: the loop bench works 60 mV below float, where EOC has one state.
- **Loop operating point with the charger off at ss.** At 4.5 V and 0 C the loop bench's operating point still
  landed with the charger off, ngspice fell back to a transient operating point and the loop gain never crossed
  unity. Attempt 1 set nodesets on the comparator, the ARM latch and V_REF, and the solver found the same state.
  Attempt 2 stepped a DC sweep of the cell up to 4.14 V and carried 201 nodes from each step to the next, and the
  sweep jumped to a bogus state between 4.52 and 4.53 V of VIN. Fix: benches/loop.py first runs the loop circuit
  through a wake-up (PD falling at 10 us, the cell held at 4.14 V, 400 us), seeds the operating point with every
  node of its last point, and checks at each R_S that EOC is low and the cell takes over 100 uA. Loop bench,
  extracted core: 89.69 deg at tt, 89.99 deg at ss.
- **Wake-up not timed at ss with low passives.** At 2.8 V the trickle wake-up took about 240 us, so the current
  was still rising at the end of the 250 us case, its average over the last 20 us sat below the peak, and the
  measure of the fall through 110 % found nothing. Every row of the wake-up bench was then unmeasured at that
  crossing. Fix: each wake-up case runs to 400 us and takes its final current from 380 to 400 us.
- **Trickle read during the wake-up at ss.** The current bench read the trickle current from 260 to 300 us after
  PD fell. On the extracted core the trickle wake-up at ss takes about 260 us nominal and more in some samples,
  so the first CI run on the extracted core (commit bbf068f) read 0.044 to 0.163 mA in 4 of 30 ss samples and
  failed the rows trickle and trickle_3sigma, although each sample settles inside its limits (ss sample 6:
  0.093 mA at 300 us, 0.178 mA from 380 us on). Fix: the bench holds the cell at 2.8 V until 600 us and reads
  the trickle current from 560 to 600 us. The slow start itself is the stretch row wakeup_time.
- **Tracking record rejected as "time does not rise".** doc/plot_track.py refused the track bench's record of
  VIN, VSET, the charge current and the cell, because wrdata wrote the start-up file's 10 digits and the finest
  steps of the 29.5 ms run repeated time stamps, as the efficiency deck's record did before. Fix: the track
  bench sets numdgt to 15 before it writes the record. Its printed figures are unchanged (tt, nominal devices).


- **Sign-off cost above 100 core-minutes.** The whole sign-off took 269 core-minutes at review, and every run pays
  a fixed cost before its own stimulus: about 7 s of subcircuit and parameter expansion for some 600 kit devices,
  and 15 to 25 s for the wake-up from PD falling, whose events (the bias kick, V_REF's slew, the detector's
  decision, EOC's first fall) each take a few hundred 2 ns steps at trtol 1 and reltol 1e-5. The float bench runs
  93 times and the current bench 90. Attempt 1: the benches were shortened (ramps that span only their trips, a
  collapse profile slow only near the cell, wider maximum steps), which cut the float run from 58 s to 43 s and
  the detector run from 35 s to about 27 s of CPU on a lightly loaded machine (tt, nominal devices), with every
  figure moved by less than one time step's worth of its ramp (float 4.20266 to 4.20264 V, shift 0.987 to
  0.975 mV, end of charge 0.17787 to 0.17812 mA, re-arm 49.42 to 49.37 mV). The wake-up bench did not get cheaper,
  since its seven wake-ups are all events. Attempt 2: solver settings. KLU, device bypass and the trapezoidal
  method gained nothing; reltol 1e-4 with trtol 2 gave 22 s, but trtol 7 brought back a fourth EOC edge on the
  float bench at tt, and reltol 1e-4 had flipped the ARM latch before, so the tolerances stay. Changing the
  tolerances after the wake-up with stop and resume is not possible, because ngspice keeps the tolerances a
  transient started with. Attempt 3: signoff runs on four cores, because with all eight busy the same run takes
  about a third more CPU time (43 s against 57 s). The tracked cases that the float and current benches now carry
  add about a third to each of their runs, so the whole run stays well above 100 core-minutes (README cost table).
  Analysis, from a float run of tt sample 1 of the CI run of 0e06bdc repeated with the transient stopped at
  0.3 ms: the wake-up and its settling take 4176 of the run's 8476 time points and 31 of its 37 s of CPU to that
  point, about half of the whole run. Three events make most of them: PD's fall (634 points in 5 us), EN's rise
  (1750 points in 5 us) and EOC's first fall (about 900 points). Every run of the float, current and detector
  benches pays a wake-up, and they run 93, 90 and 30 times, so at the float bench's 31 s each the wake-ups alone
  come to about 110 core-minutes, and each run also spends about 5 s reading the netlist and models before its
  transient. With the sample counts and corners kept, 100 core-minutes needs every run at about a third of its
  present cost, which the benches cannot give while each run must wake the charger from PD.
  Attempt 4, which holds: the benches whose figures do not need a wake-up (float, current, detector, quiescent)
  start awake from an operating point with PD low, and those four and the collapse bench run at reltol 1e-4
  (entries below); the efficiency bench charges both cells at 5.0 V and on V_T from one set of block runs, where
  the tracked charges had a bench and block runs of their own; and signoff runs two jobs at a time, as the 2-core
  machine would. The 31 float runs at tt (signoff sim, eight at a time) took 2618 core-seconds before and 739
  after; the nominal tt current run took 40.5 s before and 16.1 s after, and the detector run 36 s before
  (wall time of signoff sim, which includes kc_core's extraction, about 5 s), and the 11 detector runs at tt
  81 core-seconds after. Every moved figure was compared at tt on nominal devices, before (benches of 0e06bdc)
  and after (the after figures from the CI run of cc7fc4c, still at 200 fingers): float 4.20277 V in both,
  float_ramp 0.973 and 0.989 mV (the s/2 ramp moves 0.4 mV in its 10 us largest time step), end of charge
  0.17775 and 0.17778 mA, re-arm 49.365 and 49.368 mV, 3 edges in both, tracked end of charge 0.17458 and
  0.17531 mA (its edge 1 us earlier, a tenth of a time step); current and trickle unchanged to five digits
  (signoff sim); detector trips 2.9958 and 3.0400 V in both;
  quiescent 33.059 and 33.058 uA; reverse current 2.5884 uA in both, the EN pulse 338.48 and 338.30 uA. The CI
  run of cc7fc4c then took 86.4 core-minutes and that of 28d1615 84.7 (README cost table).
  Not held on every run: the CI run of dd2ebda, the same benches and circuits as 28d1615 and the same figures,
  took 131.7 core-minutes after the machine had been restarted, each bench of more than 60 core-seconds 1.2 to
  1.8 times its earlier cost. The float deck at tt, run alone twice in a row after it, took 30.8 and 24.2 s of
  user time, so this machine's speed moves by about a quarter from one minute to the next, and 84.7
  core-minutes leaves no room for that. Not mended in that session; the cost stands in signoff/pending.
  Attempt 5, not kept: kc_chain's x100 mirror is 200 unit instances, 200 of the 651 transistors that every run
  evaluates. Drawn as two devices of mult = 100 in a copy of the float deck's netlist (tt, nominal devices, the
  options as signoff runs them), the load time per Newton iteration fell from 1.32 to 1.05 ms, but the run took
  12 163 iterations and 784 rejected time points against 9691 and 560, and 22.9 s of CPU against 24.4 s; the
  figures moved by a time step's worth (float 4.20271 to 4.20277 V, shift 1.045 to 0.987 mV, end of charge
  0.18589 to 0.18509 mA), and every sampled figure would have been drawn afresh. The schematic was not changed.
  Attempt 6 (commits b14be3c and c6eff0a). Where a run's time goes, from ngspice's rusage on the float deck at
  tt (nominal devices, signoff's start-up file): about 1.3 s reading and expanding the netlist, 2.4 s for the
  operating point (about 860 Newton iterations: direct Newton fails and dynamic gmin stepping finishes it), and
  16 s of transient, in which the five EOC edges take about 1650 of the 2057 time points, each edge resolved in
  steps of a few picoseconds over about 10 ns. The 10 us largest step makes only about 690 of the points: 25 us
  gained nothing and 50 us brought a fourth EOC edge. Two changes were kept. (1) The vset row read the track
  bench, so the kc_track fault reran that bench's 29.5 ms at reltol 1e-5 at every corner (667 core-seconds in the
  CI run of 28d1615). The vset row now reads a bench of its own, which starts awake at 4.2 V with the regulator
  closed and steps the cell down to 3.7, 2.8 and 2.5 V (down, so that VIN, lagging, never comes nearer the cell
  than V_T), and the fault reruns its three short runs. At tt it reads -9.757, 9.063, 8.772 and 3.892 mV at 4.2,
  3.7, 2.8 and 2.5 V against the track bench's -9.745, 9.080, 8.778 and 3.898 mV (at most 0.017 mV apart); at ss
  3.242 to 39.059 mV and at ff -51.079 to 11.36 mV, the track bench's ranges in the CI run of 28d1615 (3.2 to 39.1
  and -51.1 to 11.4 mV); with the fault it reads up to 0.764 V at ss. (2) The current bench reads trickle from
  160 us instead of 560 us (its awake operating point is trickle's settled state, 0.20878 mA from 10 us on) and
  takes 10 us largest steps instead of 5 us; its nominal tt run took 8.7 s against 10.4 s. Figures before
  (benches of b654e77, as in 28d1615) and after, nominal devices, signoff sim: current, trickle and the tracked
  currents the same to five digits at tt, ss and ff except the tracked current at 4.0 V, 1.95941 to 1.95939 mA at
  tt and 1.92433 to 1.92427 mA at ff, and at 3.1 V at ss, 2.01615 to 2.01613 mA; the printed VIN at 4.0 V,
  tracked, 4.46591 to 4.4653 V at tt.
  Tried and taken out: initial guesses for the operating point of the benches that start awake, as .nodeset
  cards of every named node at that point, generated from the same decks (in b14be3c). With each corner's own
  guesses the operating point took about 8 Newton iterations instead of 860 to 1300, on nominal devices and on
  samples (124 or 125 for the point and the first transient steps), and the figures read as before (re-arm
  49.323 to 49.368 mV at tt and 45.202 to 45.158 mV at ss, the others within 1 in 10^4). But ngspice gave no way to pick a corner's guesses
  in a plain deck: a value written as an expression in vdd stops the run with ".nodeset syntax error" wherever its
  node does not exist (the CI run of b14be3c failed so in the kc_track fault's copy, whose tap node is gone, and in
  the agree bench's model deck), and .if blocks on vdd left the kit's model parameters undefined. One set of plain
  tt values, for the 229 nodes within 0.2 V of tt at every corner, converged directly at the three nominal corners
  but fell back to gmin stepping in 8 of 12 samples tried (625 to 1328 iterations), so the guesses were taken out
  in c6eff0a.
  The CI run of b14be3c (with the nodesets, 2026-12-24 15:24 to 16:27 UTC) ended in SIGNOFF FAIL on those two
  errors, after make test took user 7281 s + system 109 s = 123.2 core-minutes; the wake-up bench, which no change
  touched, took 461 s at tt against 183 s in the run of 28d1615, so the machine ran slower still than in the runs
  of dd2ebda and 319fa03.
  Attempt 7 (commit c6eff0a): kc_chain's 290 transistor instances were mostly groups of identical parallel units
  (the x100 mirror's 2 x 100, the pass device's 8, bias and hysteresis units of 2 to 12); each group is now one
  device of mult = N, 59 instances in all, and every run evaluates 453 transistors instead of 651. The kit draws a
  device's mismatch at 1/sqrt(W L mult), as for N units, so the statistics stand, but the fixed-seed samples of
  kc_chain and of every block after it (kc_det, kc_track, kc_uvlo) are drawn afresh. On nominal devices the
  circuit is the same: float, current, detector, quiescent and vset at tt read the same to five digits, and the
  float deck with the mirror merged took 12.8, 13.5 and 15.4 s at tt, ss and ff against 20.7, 17.9 and 24.4 s
  (both with those nodesets, run side by side, so both read high), with every figure the same at ss and ff and float_ramp 1.045 to
  0.994 mV at tt. Attempt 5 had measured the opposite on one run (22.9 against 24.4 s); its iteration count
  (12 163 against 9691) moved with the numerical path, not with the merge. The CI run of c6eff0a (2026-12-24,
  17:00 to 17:44 UTC) ended in SIGNOFF PASS (38 of 38 spec items, 3 of 3 faults caught) with every sampled row met
  on the new draws, and `make test` read 86.7 core-minutes (user 5114 s, system 89 s). Its rows that draw no
  samples read as in the run of 28d1615 to the printed digits except float_ramp (1.045 to 0.987 mV at tt), re-arm
  (49.323 to 49.372 mV at tt, 58.156 to 58.143 mV at ff) and model_float (1.25 to 1.31 mV at tt), each less than
  the 0.8 mV that its ramp moves in a 10 us step; the new draws moved the sampled ranges by up to 0.04 mA
  (constant current at tt, 1.890 to 1.854 mA at its bottom) and the tracked current's mean minus 3 sigma at ff
  from 1.727 to 1.712 mA (README results). The cost left signoff/pending with that run, which met the budget;
  a machine whose speed has moved the same work from 84.7 to 131.7 core-minutes could still take a later run
  above it.
- **Awake operating point fell back to a transient one.** With PD low from the start and no wake-up, ngspice's
  gmin and source stepping failed on the awake charger in 24 of 31 float runs at tt (hsa mode, as signoff sets
  it), and its fall-back, a 10 us transient from zero, cost 7 to 20 s and did not give a DC state. Nodesets on
  EN, ENB, CHG, the bias lines, EOC and TRK changed nothing (as for the loop bench above). Fix: .ic on EOC, TRK,
  EN, ENB, CHG and the ARM latch (ARM, ARMB) at the states they hold awake, which ngspice holds while it finds the
  operating point and releases at the start of the transient: the operating point then converges directly in
  about 1100 iterations (2.5 s), and none of the 31 float, 31 current or 11 detector runs at tt fell back. Each
  bench starts where its states are the only ones: the float bench at 4.10 V (below the re-arm), the current
  bench at 2.8 V (trickle), the detector bench at 3.1 V and the quiescent bench at 3.7 V.
- **The restart at 4.18 V depends on the solver's tolerance.** At reltol 1e-4 the wake-up bench's restart cases
  at 4.18 V (wake-up, and the 5 us PD pulse) ended with EOC high and the cell at -2.4 uA at tt, and the track
  bench's wake-up at 4.18 V did the same at ff (track_step -100 %), where reltol 1e-5 charges at 0.587 mA in
  every case. The same decision near float had flipped with the solver before (the ARM latch entries above).
  Not mended: the wake-up and track benches stay at the sign-off's reltol 1e-5, where the restart rows hold at
  every corner. The circuit's margin at that decision is not measured by any row.

## Behavioural model

- **Model did not charge after a wake-up near float.** With the shortened float bench the model woke with the
  cell at 4.17 V, and EOC fell only to about half of VIN, rose again and stayed high, so the model gave no charge
  current; wake-ups at 4.18, 4.195 and 4.199 V did the same (tt parameters). The transfer plot then found no end
  of charge on the first ramp. The old float bench woke at 4.10 V, where the OTA's output is above I_T/2, and hid
  it. Cause: ARM was set as soon as EOC passed half way down, and the trip read EOC times ARM, so a half-fallen
  EOC with ARM set raised its own trip towards krearm while V_REF was still slewing and the OTA's output was just
  above keoc. Fix: ARM sets only once EOC is below 0.1, and the trip moves only with EOC above 0.1, where it
  still follows EOC so that the rise regenerates. The model then charges at 0.589, 0.308 and 0.230 mA after
  wake-ups at 4.18, 4.195 and 4.199 V (transistors, restart rows: 0.587 and 0.308 mA), counts three EOC edges on
  the float stimulus, and the new row model_edges holds that at every corner. On the float stimulus at tt the
  model reads 4.20146 V, 1.31 mV from the transistors (agree bench).
- **Charge record rejected as "time does not rise".** The efficiency deck's record of a whole charge held 492
  repeated time stamps near the trickle step (15 623 s), because wrdata printed the 10 digits that the start-up
  file sets and the steps there were finer. Fix: the deck sets numdgt to 15 before it writes the record, and the
  reader still rejects any time that does not rise.

- **Time step too small at wake-up.** The model's charge of the 25 mAh cell stopped a few nanoseconds after PD
  fell, with "timestep too small" on EOC, the cell current or V_REF, at the sign-off options (reltol 1e-5,
  trtol 1). ngspice's smallest step scales with the largest one, which a 20-hour charge needs large, and PD's
  10 ns edge switched EN, V_REF's target and every latch at once. Fix: EN is a state of its own with a 2 us lag,
  and V_REF follows it with 10 us, as the bias mirrors and the buffer do in the circuit. The charge then runs at
  0, 27 and 70 C with eight sets of parameters (I_T, gain, kappa, the trips and the quiescent current moved), at
  a largest step of 2 s and under 2 s of CPU.
- **Efficiency 69.8 % against the stretch 72 %.** The model's charge of the 25 mAh cell at tt (block runs of the
  extracted core and the schematics, VIN 5.0 V) puts 89.16 mWh into the cell and draws 127.74 mWh from VIN. A
  linear charger passes the cell current from VIN, so its efficiency cannot exceed the cell's mean terminal
  voltage over 5.0 V, and this cell's open-circuit table averages about 3.56 V over a charge. Three attempts on
  the model, each from the same tt parameters, show the bound. Attempt 1, no quiescent or detector current (iq_a =
  idet_a = 0): 71.28 %. Attempt 2, no trickle phase (ktrk = 1, so the cell takes 2 mA from 2.5 V): 70.13 %, charge
  time 14.0 h against 18.0 h. Attempt 3, both, and twice the gain (4 mA, so the quiescent energy halves again):
  71.35 %. No change inside the macro reaches 72 % at VIN 5.0 V with this cell. The adaptive VIN of the later
  work, which tracks the cell voltage, is the way to raise it.
- **Cell discharged through the model's pass device after end of charge.** EOC and TRK are continuous states
  that settle on 0 or 1 through a tanh. At the long steps of a whole charge (up to 2 s), ngspice leaves them
  slightly past either end, with V(eoc) about 1e-5 above 1. The charge current is scaled by 1 - V(eoc), so after
  end of charge it turned negative and the cell gave 1.7728 uA against the 1.7704 uA of the detector and leakage
  (tt parameters, LiCoO2 cell at VIN 5.0 V). A TRK state below 0 raised the tail above I_T by a similar share.
  Fix: the charge current and the tail read each state clamped to 0 to 1, and the state itself is left free so
  that its positive feedback is unchanged. After end of charge the cell then draws exactly idet_a + ileak_a,
  and eta_pct is unchanged to two decimals.
