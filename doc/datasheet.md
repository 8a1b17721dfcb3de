# kinchg: linear Li-ion charger macro, SKY130

kinchg charges one Li-ion cell from a 4.5 to 5.5 V rail, or from a link regulator that follows its VSET output
down to just above the cell, through trickle, constant current and constant voltage to end of charge, and floats
it at 4.200 V within 25 mV without trimming. It is a hard macro for the power-management die of a wirelessly
powered implant, and takes its reference (VBG, 1.2 V) and bias (IBIAS, 100 nA) from the die. The cell is charged
at 2 mA (0.08 C for a 25 mAh cell), and the macro draws about 33 uA of its own from VIN while it charges and a few
nanoamperes in power-down.

## How it charges

The charge current is the output of an OTA whose NMOS input pair runs in weak inversion, mirrored up by a gain
of 20 800 (a x100 mirror, then the pass device at 208 times its diode):

    I_CH = G * I_T * tanh(x),   x = ( kappa*(V_REF - V_BAT)/U_T + ln(11/9) ) / 2

Far below V_REF the tanh saturates and the cell takes G * I_T, 2.08 mA drawn and about 2.0 mA as measured, since
the pass device gives a few percent less than its diode at the VSD it works at (constant current). Within about 100
mV of V_REF the current falls smoothly (constant voltage), so there is no mode switch and no sense resistor. The
input pair is drawn 11:9, so the output crosses I_T/10 exactly where V_BAT = V_REF, at any temperature. A current
comparator watches the OTA's own output and raises EOC there, which is 0.2 mA of charge current. V_REF is 3.5 * VBG
from a buffered 5:2 divider.

Below 3.0 V the detector raises TRK and the OTA tail is cut to a tenth, so a deep-discharged cell is brought up at
0.2 mA (trickle). TRK falls again at about 3.04 V on the way up.

After end of charge the charge path is open and the cell sees only the draw of the detector and kc_uvlo (1.7 to
2.1 uA). EOC stays high until the charge current that the OTA would give exceeds I_T/2, which is about 50 mV below
float, and a top-up then starts at about half current.

## Pins

| pin | kind | range | function |
|---|---|---|---|
| VIN | supply | V_T to 5.5 V (4.5 to 5.5 V at a fixed VIN), 0 V with the link off | charge supply |
| BAT | cell | 2.5 to 4.2 V | cell terminal, charge current out of the pin |
| VSS | ground | 0 V | ground and substrate |
| VBG | input | 1.2 V, 0 V when VIN is 0 | reference, sets V_REF = 3.5 * VBG |
| IBIAS | input | 100 nA into the pin, 0 when VIN is 0 | bias, sets I_T = IBIAS |
| PD | input | 0/VIN CMOS | high for power-down |
| CHEN | input | 0/VIN CMOS | high to charge, low holds the charge path open |
| EOC | output | 0/VIN | high at end of charge, in power-down and until the charger has decided |
| TRK | output | 0/BAT | high in trickle and whenever the detector is off |
| VSET | output | V_T/2 with EN high, 0 V with EN low | target for the link's regulator, VIN = 2 VSET; below 1.25 V it means no target; load up to 1 Mohm with 10 pF |

## Electrical characteristics

Transistor and model figures come from the whole `signoff run` that `.ci/run` made on a clean clone of commit
c6eff0a (2026-12-24, 17:00 to 17:44 UTC). Each of them simulates the extracted kc_core (capacitance only) with the
schematics of the other blocks, at tt (5.0 V, 27 C), ss (4.5 V, 0 C, high passives) and ff (5.5 V, 70 C, low
passives). Minimum and maximum are over the three corners and, where a row draws them, over 10 fixed-seed mismatch
samples at each corner; typical is the tt value (the mean of the tt samples where there are samples). Model figures
come from the behavioural model with its parameters from the block runs at the same corner, and say so. Cell at the
BAT pin through 2 ohm, VBG 1.2 V, IBIAS 100 nA. Tracked figures have VIN on the bench regulator (the 5.0 V link
behind 5 ohm, following 2 V(VSET) with a 200 us lag).

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| float voltage | charge current at the end-of-charge point, cell ramp 40 mV/ms | 4.199 | 4.203 | 4.212 | V | transistors, float bench |
| float voltage, 30 samples | mean at each corner (sigma 2.6 to 2.9 mV) | 4.2016 | 4.2020 | 4.2047 | V | transistors, float bench |
| float shift with ramp rate | ramp rate halved | 0.96 | 0.99 | 1.04 | mV | transistors, float bench |
| constant current | cell at 3.1, 3.55 and 4.0 V | 1.838 | 2.056 | 2.230 | mA | transistors, current bench |
| trickle current | cell at 2.8 V | 0.176 | 0.210 | 0.232 | mA | transistors, current bench |
| end-of-charge current | EOC rises | 0.154 | 0.185 | 0.213 | mA | transistors, float bench |
| charge current after end of charge | | | 0 | 0 | uA | transistors, float bench |
| re-arm | below the end-of-charge voltage | 45.2 | 49.4 | 58.1 | mV | transistors, float bench |
| detector falling trip | TRK rises | 2.992 | 2.996 | 2.999 | V | transistors, detector bench |
| detector rising trip | TRK falls | 3.036 | 3.040 | 3.043 | V | transistors, detector bench |
| quiescent current | VIN current minus cell current, constant current at 3.7 V | | 33.1 | | uA | transistors, quiescent bench (tt only) |
| current from the cell, EN high | detector and kc_uvlo, cell at 3.7 V, nominal devices | 1.72 | 1.86 | 2.04 | uA | kc_det, kc_bias and kc_uvlo block runs (agree bench) |
| VIN current in power-down | PD high, cell at 3.7 V | | 0.71 | 2.9 | nA | transistors, powerdown bench |
| cell current in power-down | PD high, cell at 3.7 V | | 13 | 31 | pA | transistors, powerdown bench |
| cell drain with VIN at 0 V | cell at 3.7 V | | 0.12 | 0.36 | nA | transistors, drain bench |
| reverse current | largest 100 us mean while VIN falls at 0.5 V/ms through the cell's voltage, or sits at 3.5 V | | 2.59 | 2.59 | uA | transistors, collapse bench |
| cell current pulse at EN's rise | VIN ramping up through the UVLO, peak within 5 us of EN rising, about 20 ns wide | 319 | 338 | 358 | uA | transistors, collapse bench |
| charge current after wake-up | PD falls, cell at 3.7 V | 2.028 | 2.055 | 2.067 | mA | transistors, wakeup bench |
| wake-up time | PD falls to within 10 % of final current, worst of the cell at 3.7, 2.8 and 4.1 V, which is the 2.8 V trickle case (stretch target 50 us, not met) | 156 | 206 | 273 | us | transistors, wakeup bench |
| restart current | wake-up, 40 us VIN sag and 5 us PD pulse at 4.18 V; wake-up at 4.195 V | 0.595 | 0.610 | 0.627 | mA | transistors, wakeup bench (4.195 V: 0.314 to 0.349 mA) |
| charge loop phase margin | float point, R_S 0.5 and 5 ohm, 4.7 uF and 75 F | 89.7 | 89.7 | 90.0 | deg | transistors, loop bench |
| reference buffer phase margin | with its divider and load | 70.4 | 74.5 | 78.7 | deg | transistors, buffer bench |
| VSET error | 2 VSET - max(BAT + 0.45 V, 3.8 V), cells 2.5, 2.8, 3.7 and 4.2 V, nominal devices | -51 | | 39 | mV | transistors, vset bench (tt -9.7 to 9.1 mV) |
| V_HR | VSET law above the floor, nominal devices | 0.411 | 0.446 | 0.480 | V | kc_track block runs (agree bench; ff, tt, ss) |
| V_FLOOR | VSET law below the floor, nominal devices | 3.812 | 3.815 | 3.821 | V | kc_track block runs (agree bench) |
| constant current, tracked | cell at 4.0, 3.55 and 3.1 V | 1.797 | 2.013 | 2.177 | mA | transistors, current bench |
| trickle current, tracked | cell at 2.8 V | 0.171 | 0.201 | 0.222 | mA | transistors, current bench |
| float voltage, tracked | as above, VIN on the regulator | 4.198 | 4.203 | 4.210 | V | transistors, float bench |
| end-of-charge current, tracked | EOC rises | 0.156 | 0.182 | 0.203 | mA | transistors, float bench |
| VIN minus BAT at end of charge, tracked | nominal devices | 0.39 | 0.43 | 0.47 | V | transistors, float bench |
| charge current step when the regulator engages | 1 ms after VIN moves from 5.0 V to V_T, cells 3.7 and 4.18 V | -0.014 | | 0.034 | % | transistors, track bench |
| quiescent current, tracked | constant current at 3.7 V, VIN on V_T | | 32.2 | | uA | transistors, track bench (tt only) |
| model and transistors, float | difference, nominal devices | 1.20 | 1.31 | 1.98 | mV | agree bench, model against transistors |
| efficiency, whole charge | 25 mAh LiCoO2 cell from empty, VIN 5.0 V | 74.88 | 74.96 | 75.01 | % | model, efficiency bench (example cell 69.61 to 69.74 %) |
| efficiency, whole charge, tracked | 25 mAh LiCoO2 cell from empty, VIN on V_T | 87.30 | 87.92 | 88.53 | % | model, efficiency bench, track_eta_pct (example cell 85.69 to 86.56 %) |
| charge time, whole charge | 25 mAh LiCoO2 cell from empty to end of charge, VIN 5.0 V | 14.87 | 14.98 | 15.25 | h | model, efficiency bench |
| core area | kc_core as drawn, 82.98 x 231.87 um | | 19 241 | | um^2 | layout |

The tightest margins are the tracked constant current's bottom (mean minus 3 sigma of the lowest reading 1.712 mA
at ff over 10 samples against 1.7 mA), the constant current's top (30-sample mean plus 3 sigma of the highest
reading 2.267 mA at tt against 2.3 mA) and the trickle current's top (0.239 mA at ff against 0.25 mA).

The model's whole charge of the LiCoO2 cell at tt and VIN 5.0 V spends 1.34 h in trickle (0.74 mWh into the
cell of 1.51 mWh from VIN), 10.80 h in constant current (80.23 of 107.92 mWh) and 3.44 h in constant voltage
(16.14 of 20.21 mWh). Constant voltage is counted from the point where the current falls below 95 % of its
peak.

## Operating sequences

**Power-up.** EN rises when PD is low and VIN has passed both UVLO trips: the floor (3.62 V rising, 3.56 V
falling, against VBG in kc_bias) and the cell plus V_OK (0.235 V rising, 0.152 V falling at tt, in kc_uvlo). EN
rises about 18 us after PD falls, once kc_uvlo's own bias is up. TRK starts high and EOC starts high. V_REF slews
up from 0 V, and no current flows while it is below the cell. The detector decides TRK before V_REF passes the
cell, the OTA output rises through I_T/10, EOC falls and the pass device ramps. With the cell at 3.7 V the current
has settled about 53 us after PD falls (tt). In trickle the OTA's output node charges on the 10 nA trickle tail,
so the current takes 150 to 260 us (wake-up time in the table).

**PD.** PD high pulls the pass gate to the well, turns every VIN path off and brings V_REF to 0 V. EOC goes high
and TRK goes high. PD low is an ordinary power-up. A 5 us PD pulse at 4.18 V restarts the charge at 0.57 to
0.60 mA (restart row).

**CHEN.** CHEN low opens the charge path as end of charge does, but leaves the reference, the OTA and the
detector running, so EOC and TRK still report the cell. CHEN high closes the path again with no wake-up.

**VIN dropout.** Below the floor or below BAT + V_OK the UVLO takes EN low and the charger powers down as with PD.
When VIN falls below BAT + 0.1 V the cut-off opens and the well and the pass gate follow the cell. While VIN falls
at 0.5 V/ms through the cell's voltage, the cell gives 2.59 uA at most as a 100 us mean, which is the detector's
and the well selector's draw with the charge of EN's rise. A faster collapse outruns the cut-off, and this figure
fails: with VIN falling from the supply to 0 V in 10 us, the cell feeds current back through the pass device for a
few microseconds until the cut-off opens. With VIN at 0 V the cell sees 0.34 nA at most.

**End of charge and re-arm.** EOC rises where the OTA output falls to I_T/10, which is where V_BAT = V_REF, and
the charge path opens. The first fall of EOC after power-up arms the comparator, and from then on EOC falls
only when the OTA output exceeds I_T/2, which is 45 to 58 mV below the end-of-charge voltage. A top-up then
starts at about half current and ends at the next end of charge. After a power-up near float, for example at
4.195 V, the comparator is not yet armed and the charge resumes at once (0.30 to 0.34 mA, restart_near row).

## Application notes

**Cell.** The float point is sensed at BAT, so the cell's series resistance and the wiring to it lower the cell's
own voltage at end of charge by R_S times the end-of-charge current: 0.4 mV at the 2 ohm of the testbenches, 1 mV
at 5 ohm. A larger R_S lengthens the constant-voltage phase, because the cell reaches float later in the taper.
The charge loop was checked for stability from 0.5 to 5 ohm with 4.7 uF and 75 F cell models. The detector and
kc_uvlo draw 1.7 to 2.1 uA from the cell whenever EN is high, including after end of charge. A 25 mAh LiCoO2 cell
charges in about 15.0 h from empty (model, 1.3 h of it in trickle), because 2 mA is 0.08 C; the example cell,
whose curve sits lower, takes 17.4 h from 2.5 V.

**VIN rail.** At a fixed VIN the range is 4.5 to 5.5 V. Efficiency falls as VIN rises, since the pass device
drops VIN - V_BAT at the full charge current, so a linear charger at 5.0 V cannot exceed the cell's mean voltage
over 5.0 V: 75.0 % for the LiCoO2 cell at tt (model), and 87.9 % with VIN on V_T.

**Tracking.** A link regulator that sets VIN to 2 VSET holds VIN at V_T = max(BAT + V_HR, V_FLOOR), with V_HR =
0.45 V at tt (0.48 V at ss, 0 C and 0.41 V at ff, 70 C in kc_track's block runs, since it is a current times a
res_high_po resistance) and V_FLOOR = 3.8 V. The regulator must treat a VSET below 1.25 V as no target and then
pass the link, because VSET is at 0 V until EN rises. The pass device then runs at about 0.4 V of VSD (0.39 to
0.47 V of VIN - BAT at end of charge on the bench), where it gives 2 to 2.5 % less current than at 1 V, so the
tracked constant current reads 1 to 2.5 % below the fixed-VIN one. kc_track draws 3.4 to 4.2 uA with a 1 Mohm
load, 0.3 uA of it from the cell while EN is high.

**No cell.** With BAT open the charger drives only the pin's capacitance. It charges to the end-of-charge point at
once, the 1.7 to 2.1 uA of the detector and kc_uvlo then discharges it by the re-arm step, and the cycle repeats,
so EOC toggles. This case was not simulated. A system that needs to detect a missing cell can watch for that
toggling.

**Inputs.** VBG and IBIAS must be at 0 V and 0 A when VIN is 0, as the die's reference gives them. PD and CHEN
are CMOS inputs referred to VIN. I_T follows IBIAS, so every charge current scales with it, while the float
point does not depend on it.

## Plots

Every plot is made by `make plots` from its own tt run under build/plots, by the generator named. The plots
here were made at commit 28d1615.

![charge profiles](profiles.png)

The model's whole charge of the 25 mAh LiCoO2 cell (left, efficiency bench at tt, `doc/plot_profiles.py`) beside the
transistor charge bench, which takes a 1 uF cell through the same four phases in milliseconds (right, extracted
kc_core, charge bench at tt). The dotted lines mark the phases that the efficiency bench counts.

![tanh transfer](transfer.png)

Charge current against V(BAT) on the float bench's first ramp (80 mV/ms), model and transistors, up to the
rise of EOC (agree bench at tt, `doc/plot_transfer.py`). The float rows read the second ramp, at half the rate.

![float against temperature](float.png)

Float voltage on nominal devices at 0, 27 and 70 C for each process corner with its own VIN and passives, and
at the four crossing corners (crossing configuration's nominal float row, `doc/plot_float.py`).

![detector hysteresis](detector.png)

TRK against V(BAT) on the detector bench's ramp down to 2.9 V and back (tt, `doc/plot_detector.py`).

![wake-up](wakeup.png)

Charge current, EOC and TRK after PD falls with the cell at 3.7 V (wakeup bench at tt, `doc/plot_wakeup.py`).

![tracking](track.png)

VIN, 2 VSET, the cell and the charge current on the track bench (tt, `doc/plot_track.py`): four wake-ups at
cells of 2.5, 2.8, 3.7 and 4.18 V, each at the link's 5.0 V until VSET rises and the regulator pulls VIN down to
V_T (the 3.8 V floor for the two low cells, BAT + V_HR above it), then end of charge at 4.2 V with VIN held.

![kc_core layout](kc_core.png)

kc_core as drawn by `layout/kc_core.tcl` (82.98 x 231.87 um), from build/layout/kc_core.gds by `layout/png.py`.
