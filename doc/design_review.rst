Design review
=============

The plan for kinchg was reviewed before design by working concrete cases through it. A second review of the
plan and the specification added two more cases (C1 and C2). The table gives each failing case, its severity,
the fix as built in the first-cut transistors, and the row or run that covers it. Figures name their run and
come from the schematics at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - A 20 % end-of-charge hysteresis re-arms 1.4 mV below float, which the cut-off step and the detector's
       drain on the cell use up, so charging restarts in bursts.
     - serious
     - The comparator's reference switches from 1 to 5 of 10 units while EOC is high, so EOC releases only
       when I_OUT exceeds I_T/2. The float bench reads the re-arm 52 mV below float at tt, because the pair's
       slope factor is near 1.9 with its source 2.8 V above the substrate.
     - charge bench phase 4 (the run lasts half the constant-current time past end of charge with the detector
       drawing 2.5 uA from the cell); the project's row rearm (float.rearm_mv at least 15 mV)
   * - R2
     - A x1000 pass mirror leaves a 0.9 um^2 diode, so the mirror spreads 8 % at 2 mA and 20 % at 0.2 mA.
     - serious
     - The chain is x100 then x200. The first mirror is 100 pairs of W=0.42 L=20 units against the core's
       output diode, and the pass diode is W=26 L=5 (130 um^2). Every chain device is in strong inversion at
       the 0.2 mA point.
     - cc, trickle and eoc rows with 10 samples at every corner
   * - R3
     - A short pass device has an Early voltage of 3 to 5 V against a VSD that runs from 0.5 to 2.7 V.
     - serious
     - Pass device and diode at L = 5 um. At ss, 0 C the pass current at 0.49 V VSD is within 2 % of its value
       at 1.3 V (chain block bench).
     - cc row at ss (cell 4.0 V) and ff (cell 3.1 V), trickle row at ff
   * - R4
     - Fold sources at 150 mV run in weak inversion, and in trickle their error grows twelvefold.
     - serious
     - The pair's source sits near 2.8 V, and a replica follower on the inputs puts the fold nodes near 3.5 V,
       so the fold sources are long units in strong inversion. They copy the tail after the steal, so their
       ratio to I_T holds in trickle.
     - trickle and cc rows with 10 samples at every corner
   * - R5
     - A well switch driven by VIN-domain EN conducts from the cell into VIN at VIN = 0, and drags WELL to VIN
       when VIN sags below the cell.
     - serious
     - The well switches are driven by a VIN-versus-BAT comparator supplied from WELL, with gates referred to
       WELL and the cross-coupled pair as the unpowered fallback. The cut-off also opens on EN low and on
       VIN below BAT + 0.1 V.
     - drain row; collapse bench (the project's row reverse)
   * - R6
     - When TRK falls, the end-of-charge reference steps up with the tail before I_OUT follows, so EOC pulses.
     - minor
     - The planned reference lag was built and removed: its capacitor loaded the PMOS line and stalled the
       trickle wake-up (see the failures list). The reference and the fold sources share one line, and the
       comparator does not pulse when TRK falls.
     - charge bench phase 2 fails on any EOC pulse from the trickle step on; current bench
   * - R7
     - The float budget left out the op-amp's finite gain and took the divider at 4 mV.
     - minor
     - The op-amp gives 112.6 dB at tt and 109.4 dB at ss with its output at 4.2 V. Divider units are
       res_high_po W = 2 um.
     - the project's row buffer_gain (buffer.gain_db at least 80 dB); float row at ss
   * - R8
     - WELL 100 mV below VIN lowers the pass threshold against its diode, +19 % at 2 mA.
     - minor
     - The pass diode sits in the pass device's well, and WELL stays within 0.1 mV of VIN while charging.
     - cc row; the current bench prints well_mv (WELL - VIN)
   * - R9
     - The constant-current budget left out the IBIAS source's 1 Gohm and the tanh at 4.0 V.
     - minor
     - Both are in the budget. The current bench reads 2.10 mA at 3.1 V and 2.01 mA at 4.0 V at tt, the
       tanh term being 4 % with the measured slope factor.
     - cc row at every corner
   * - C1
     - A restart (PD pulse or VIN dropout) with the cell in the last 30 mV of constant voltage finds EOC high
       and the I_T/2 reference selected, so the charge ends at 0.72 mA.
     - serious
     - kc_bias raises ARM about 90 us after power-down is released or VIN returns, and the hysteresis units
       switch in only with EOC and ARM both high. With hysteresis forced on, the wake-up bench at 4.18 V ends
       at -2.5 uA; as built it resumes at 0.61 mA.
     - the project's row restart (wakeup.icharge418_ma at least 0.26 mA)
   * - C2
     - 100 nA cannot charge the x100 mirror's gates (about 11 pF) to 1.5 V within the 50 us wake-up.
     - serious
     - The core's output diode drives the first mirror's gates through an NMOS follower from VIN with a 1 uA
       bleed. The wake-up bench reads 39 us at tt. Wake-up budget: V_REF settles to 1 mV in 16 us, the core
       and chain then ramp the charge current to 90 % in about 20 us.
     - wakeup_time row (a stretch row); the follower is inside the loop bench's charge loop

Review of the first cut
-----------------------

The first cut was then read as netlists and waveforms and run at single corners, with 30 fixed-seed values per
corner from its sign-off run. The fixes changed the wake-up sequence, so the new sequence was read once more by a
reviewer who had no part in it, given only the specification and the change (table below this one). Figures name
the bench and come from the schematics unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - failing case
     - severity
     - fix as built
     - covered by
   * - R10
     - A VIN sag to 4.0 V for 40 us with PD low and the cell at 4.18 V let V_REF fall below the cell while ARM
       stayed high, so EOC latched on the I_T/2 reference and the charge ended at 0.6 mA.
     - serious
     - kc_bias has a UVLO: VIN divided by 11:3 against VBG, 4.44 V rising and 4.40 V falling. EN is high only
       with PD low and VIN above the trip, and ARM is cleared by EN, so a sag is a fresh wake-up. The wake-up
       bench reads 0.59 mA after the sag at tt, 0.60 at ss and 0.57 at ff.
     - the project's row restart (wakeup.icharge418_ma, the smaller of the wake-up and the sag case)
   * - R11
     - Node O charges on I_OUT alone, so near float EOC fell after the fixed 90 us ARM timer or never.
     - serious
     - ARM is a latch in the core, set by the first fall of EOC after EN and cleared by EN low, so there is
       nothing to race. The latch nodes carry 0.1 pF each, because ngspice otherwise flipped the latch within
       one step at the first fall of EOC (see the failures list). A wake-up at 4.195 V reads 0.31 mA (tt).
     - the project's rows restart and restart_near (wakeup.icharge4195_ma at least 0.14 mA)
   * - R12
     - Trickle wake-up took 141 to 196 us against the 50 us stretch target.
     - stretch
     - Not fixed. A full-tail start-up with the steal switched in by a start-up detector reached 45 to 67 us,
       but node O and CG overshot and the trickle current peaked at 0.32 to 0.39 mA at ff, failing the charge
       bench's trickle phase, so it was taken out. Trickle wake-up reads 139 to 191 us. The bias kicks
       (IBIAS and the tail line) bring the 3.7 V wake-up to 34 to 44 us.
     - wake-up bench at 2.8, 3.7 and 4.1 V, the worst printed as wakeup.t_wake_us (stretch row wakeup_time,
       listed in signoff/pending)
   * - R13
     - Three 1:1 mirrors of single W=0.84 L=20 units set I_T, so the current rows passed ten samples by about
       2 sigma.
     - serious
     - Bias, tail-line, bottom-mirror and PMOS-line units are two devices in series (W/L halved, area
       doubled), the core's bias input is a stacked diode with cascodes (I_T had read 5 % high at high VIN),
       and one steal unit is W = 1.0 um to centre trickle. With mismatch turned off group by group (30 samples,
       ff), the fold sources had given 4.5 % of the 5.65 % trickle sigma and the steal ratio 3.6 %.
     - the project's rows cc_min_3sigma, cc_max_3sigma, trickle_3sigma, eoc_3sigma and float_3sigma (30
       samples, mean and 3 sigma, every corner)

Review of the new sequence
--------------------------

The UVLO, the ARM latch and the wake-up sequence as they stood in commit ac713ab were given, with the
specification only, to a reviewer who had no part in them, to hunt races, stuck states and budget misses with
failing cases. It ran its own decks on the schematics at nominal models (no mismatch samples) and reported three
findings, entered below as R14 to R16. Cases it ran that passed: VIN sags that stay above the trip (4.45, 4.43 and
4.41 V at tt and ss), PD glitches of 2 ns to 1 us, PD pulses of 1 to 15 us at ss and at ff with the cell at
4.18 V, VIN dips to 4.2 V of 2 to 20 us, and wake-ups with the cell at or above float (EOC never falls above
float, ARM stays clear, nothing charges past float). It reasoned through, without running, CHEN toggling, TRK
changing while EOC is high and the UVLO at PD falling with VIN below the trip. The cases found while building are
in the failures list: the ARM latch flipped by the solver at the first fall of EOC and again at end of charge on
the extracted core, chatter at re-arm, and the trickle overshoot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - failing case
     - severity
     - fix as built
     - covered by
   * - R14
     - A PD pulse of 2 to 6 us during constant voltage (cell 4.16 to 4.18 V, tt and ff) ended the charge for
       good: node O kept its charge through the pulse, so at EN rising the old CG pulled Q down, EOC fell and
       ARM set while V_REF was still at 0 V. As V_REF came up, O dipped, EOC rose with ARM set, and the I_T/2
       reference held it high (tt, 4.18 V, 5 us: 0.587 mA before, -0.002 mA after).
     - serious
     - XMOC clears O while EN is low (gate on a local EN bar), so every wake-up starts from no demand.
     - the project's row restart, whose wake-up bench now adds a 5 us PD pulse at 4.18 V to the wake-up and the
       sag (the smallest of the three)
   * - R15
     - Trickle wake-up still takes 175 us at tt (2.8 V) against the 50 us stretch target.
     - stretch
     - Not fixed (see R12). The reviewer's suggestion, the steal gated by TRK and ARM so that the OTA runs its
       full tail until EOC first falls, was not built: the full-tail start-up tried before overshot at ff.
     - stretch row wakeup_time, listed in signoff/pending
   * - R16
     - With VIN behind 40 ohm from a 4.47 V open-circuit source (cell 3.7 V, 100 nF on VIN), the charge
       current's own drop takes VIN under the 4.40 V trip, so EN cycles: VIN swings 4.394 to 4.462 V and the
       current -0.13 to 1.94 mA (tt).
     - minor
     - Not fixed. The loaded pin is below the specification's 4.5 V minimum, and any source of more than about
       20 ohm at 2 mA spans the 40 mV hysteresis. A wider hysteresis or a filter on OK would serve a weak link.
     - none (outside the specified VIN range)

Review of the tracking mode
---------------------------

The plan for the tracking mode and the whole-macro layout was reviewed with the specification and the design as
built (R17 to R25). The tracking circuits as they were about to be built (kc_track, the cell-referred UVLO and
the bench regulator) were then read once more by a reviewer who had no part in them, given the specification
and the change only (C1 to C3, numbered on their own for this change).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - failing case
     - severity
     - fix as built
     - covered by
   * - R17
     - A target generator that makes BAT + V_HR from VIN can reach only VIN less its dropout, so VIN slides to
       the UVLO, EN falls, VSET goes to VSS and VIN jumps back to 5 V every 5 ms, clearing ARM each time.
     - serious
     - kc_track gives VSET = V_T/2, well below VIN, and the bench regulator doubles it and passes the link below
       1.25 V.
     - own row track_hold (track bench, 5 ms holds at 2.5, 2.8, 3.7 and 4.18 V and after end of charge)
   * - R18
     - The core's bias input takes 3.27 V at ss, 0 C, so I_T and trickle fall at VIN below about 3.7 V.
     - serious
     - V_FLOOR = 3.8 V (2 VBG 19/12, a resistor ratio); the bias input is not rebuilt.
     - own rows track_cc and track_trickle at tt, ss and ff, 10 samples
   * - R19
     - A 2.5 V cell with V_HR = 0.35 V puts VIN under a 2.9 V floor, so VIN cycles.
     - serious
     - The UVLO floor trips at 3.62 V rising and 3.56 V falling, 0.18 V under V_FLOOR.
     - own rows track_hold and vset at 2.5 V
   * - R20
     - The macro's area cannot close at 0.12 mm^2.
     - serious
     - Limit 0.20 mm^2, target 0.15 mm^2, for the whole-macro layout, which is not drawn yet.
     - none yet (the whole macro is not drawn)
   * - R21
     - The sign-off took 269 core-minutes, the float bench 93 runs of about a minute.
     - serious
     - Benches shortened; the float, current, detector and quiescent benches start awake from an operating
       point held at the awake states; those and the collapse bench at reltol 1e-4; one efficiency run per
       corner; two signoff jobs; the vset row on a short bench of its own, so the kc_track fault reruns
       three short runs; kc_chain's parallel units as devices of mult = N (453 transistors a run, not 651).
       Met: 84.7 core-minutes in the CI run of 28d1615 and 86.7 in that of c6eff0a; not met: 131.7
       core-minutes in the CI run of dd2ebda and 128.2 in that of 319fa03, the same benches on the same
       machine after a restart, so a slow machine state can still take a run above the budget.
     - `time make test` in the README's cost table
   * - R22
     - kc_track's 3 uA budget is below its own 1 Mohm load.
     - minor
     - Budget 5 uA. kc_track draws 3.4 to 4.2 uA with its load (block runs, nominal devices).
     - own row quiescent_track at tt
   * - R23
     - On a VIN ramp the cell gives a 305 uA pulse for under 1 us when EN rises.
     - minor
     - The path is the detector's header, which charges the detector's supply node from the cell when EN
       rises, not the pass device or the well (doc/failures.md). Not mended.
     - printed figure collapse.en_peak_ua at tt, ss and ff
   * - R24
     - The efficiency row was judged on an example cell whose curve averages 3.56 V.
     - serious
     - A LiCoO2/graphite cell (kinchg_lco) from a cited source; the example cell printed beside it.
     - locked row efficiency and own row track_efficiency, both from the efficiency bench, which prints
       eta_example_pct and track_eta_example_pct
   * - R25
     - `make` failed on a clean clone because the charge target did not build the model.
     - serious
     - The charge target builds the model; the README's two commands stand after the block diagram.
     - `make` from a clean clone
   * - R26
     - The datasheet gave the reverse-current figure for any collapse. A 10 us fall to 0 V outruns the cut-off.
     - minor
     - Datasheet and README name the 0.5 V/ms rate and say faster collapses fail.
     - own row reverse at 0.5 V/ms
   * - C1
     - With VIN at 0 V the tap of kc_track's cell divider would reach VIN through the drain junction of the
       PMOS that injects I_HR, so 0.68 uA would flow from a 3.7 V cell into the VIN pin (tt).
     - serious
     - An NMOS switch on EN (MNH) sits between that PMOS and the tap, and the divider's foot switch is on EN.
       The cell gives 8 to 18 pA at VIN 0 V (block runs, nominal devices).
     - locked row drain
   * - C2
     - The cell divider draws 0.61 uA at a 4.2 V cell, not 0.4 uA, and with EN high during a collapse the
       reverse current rises toward its 3 uA limit.
     - minor
     - Not changed: the whole kc_track draws 3.4 to 4.2 uA. The collapse bench is run at every corner with
       kc_track in place.
     - own row reverse
   * - C3
     - A floor at 3.30 V lets EN stay high where the bias starves, so a weak link at 3.35 V gives trickle near
       0.14 mA, and the collapse hold at 3.5 V with a 2.6 V cell charges.
     - minor
     - Floor moved to 3.62 V rising and 3.56 V falling.
     - own rows track_trickle and reverse
