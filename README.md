# kinchg

kinchg is a linear Li-ion charger hard macro in SKY130 (sky130A) for the power-management die of a wirelessly
powered implant. It takes a cell through trickle, constant current and constant voltage to end of charge, and
floats it at 4.200 V within 25 mV, untrimmed. There is no mode controller: the output of a weak-inversion OTA
is a tanh of the cell's distance from the reference, so it saturates at full current far below float and falls
smoothly near it. A current comparator on the OTA's own output, not a sense resistor, ends the charge.

    I_CH = 20 800 * I_T * tanh(x),   x = ( kappa*(V_REF - V_BAT)/U_T + ln(11/9) ) / 2

The input pair is 11 + 9 unit devices, so the output crosses I_T/10 (the end-of-charge threshold) exactly at
V_BAT = V_REF for any slope factor and temperature. V_REF is 3.5 * VBG from a buffered 5:2 divider.

A tracking mode lets the link's regulator hold VIN just above the cell instead of at a fixed 5 V. The macro
puts its target on the VSET pin, half of V_T = max(BAT + V_HR, V_FLOOR), and keeps charging with VIN anywhere
from V_T up to 5.5 V, so a whole charge of a LiCoO2 cell wastes about an eighth of its input energy instead of
a quarter (model: 87.9 % against 75.0 % at a fixed 5.0 V, tt, CI run of 28d1615).

The datasheet for a designer integrating the macro is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
                 VIN (V_T to 5.5 V)
      ┌───────────────┬──────────────────┬──────────────────────────────┐
      │               │                  │                              │
 IBIAS ──► kc_bias    │  kc_refbuf       │  kc_core                     │  kc_chain
 PD    ──►  IBIAS     │  kc_opamp +      │  OTA, 11:9 pair in weak      │  x100 mirror ─► x208 pass PMOS ──► BAT
 CHEN  ──►  mirror,   │  kc_rdiv 5:2     │  inversion, trickle steal,   │  cut-off (EOC, CHG, EN,
 VBG   ──►  UVLO      │  V_REF = 4.2 V ──┼─► end-of-charge comparator, ┼─ VIN < BAT + 0.1 V)
            floor, EN,│                  │  ARM latch, output diode ────┼─► well selector: WELL = max(VIN, BAT)
            CHG       │                  │      ▲ BATS          │ EOC ──┼──► EOC pin
      │      ▲ UTAP   │                  │      │               │       │
      │  kc_uvlo: VIN against BAT + V_OK, holds UTAP low while VIN is not above it
      │  kc_track: VSET = max(BAT + V_HR, V_FLOOR)/2 while EN is high ────────────────────────────────► VSET pin
      │      kc_det (supplied from BAT, on only with EN): BAT * 0.4 against VBG ──► TRK ──► steal pair, TRK pin
      └──────────────────────────────────────────────────────────────────────────────┘
```

`make` netlists the schematics, draws the core, compiles the model and runs the charge bench at the typical
corner, printing its phases and figures. `make test` runs the measurement code's tests and then `signoff run` on
each configuration, which is the sign-off; only SIGNOFF PASS on its last line is signed off. Both need the tools
listed under "Building and testing".

| cell | contents | entered as |
|---|---|---|
| kc_bias | IBIAS diode and one 100 nA copy to every block, PD and CHEN inputs, the UVLO floor (VIN * 4/12.06 against VBG, 3.62 V rising, 3.56 V falling), EN = PD low and the floor met, UTAP (the floor's tap) as a port | xschem/kc_bias.sch |
| kc_opamp | two-stage Miller op-amp, NMOS pair at 1.2 V, output to VIN - 0.2 V, off with its output at VSS in power-down | xschem/kc_opamp.sch |
| kc_rdiv | 5:2 divider of 7 res_high_po units (W = 2 um, 127 kohm each) with dummies | xschem/kc_rdiv.sch |
| kc_core | OTA with the 11:9 pair, trickle steal (9 units beside the 1-unit tail reference), folded cascode, output diode with follower, end-of-charge current comparator (I_T/10 to fire, I_T/2 to release once ARM is set) read by an NMOS threshold stage and a Schmitt stage, ARM latch (set by the first fall of EOC after EN, cleared by EN) | xschem/kc_core.sch, drawn by layout/kc_core.tcl |
| kc_chain | x100 mirror, cut-off, pass mirror x208 at L = 5 um, well selector; each group of parallel units is one device of mult = N (the mirror's 100 units, the pass device's 8 devices of 26 fingers, the bias and hysteresis units) | xschem/kc_chain.sch |
| kc_det | 3 V detector from BAT through a header on EN, 3:2 divider of 600 kohm units against VBG, TRK high when off | xschem/kc_det.sch |
| kc_track | VSET: a 13:6 cell divider with 50 nA injected at its tap (V_HR = I x R), an amplifier whose + side is the tap and VBG in parallel (the larger wins) and whose feedback divider is 7:12, so V_FLOOR = 2 VBG 19/12 = 3.8 V; off with VSET at VSS while EN is low | xschem/kc_track.sch |
| kc_uvlo | VIN against BAT + V_OK: a PMOS diode from BAT against a matched PMOS fed from VIN through R_OK (V_OK = 100 nA x R_OK, 0.235 V rising, 0.152 V falling), read by a threshold stage and a start-up delay, pulling UTAP to VSS while VIN is not above BAT + V_OK | xschem/kc_uvlo.sch |
| kc_refbuf, kc_charger, kinchg | the levels above the leaves | spice/ |

kc_track and kc_uvlo are instantiated after every other block. ngspice draws the fixed-seed mismatch in netlist
order, so new devices anywhere earlier would have drawn every sampled row afresh (doc/failures.md). Drawing
kc_chain's parallel units as devices of mult = N (commit c6eff0a, for the sign-off's cost) did draw the samples of
kc_chain and of the blocks after it afresh; the kit scales a device's mismatch by 1/sqrt(mult), as for N units,
and the results below are from a run after it.

## Results

Transistor and model figures come from the whole `signoff run` of both configurations that `.ci/run` made on a
clean clone of commit c6eff0a on 2026-12-24 (17:00 to 17:44 UTC, spec/values.csv and the run logs of that run).
kinchg ended in SIGNOFF PASS (38 of 38 spec items, the stretch row wakeup_time missed and printed, all three
circuit faults caught) and kinchg_core in SIGNOFF OPEN on core_offset. Every transistor row simulates the
extracted kc_core (capacitance only) with the schematics of the other blocks. Sampled rows give the range over
their 10 fixed-seed samples, and the 3 sigma rows the mean and sigma of 30. The model rows (model_float,
model_edges, efficiency, track_efficiency) are the model's, with its parameters from block runs of the extracted
core and the schematics at that corner. Rows marked pending stand in `signoff/pending`.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| float | 4.175 to 4.225 V | 4.199 to 4.208 V | 4.199 to 4.208 V | 4.201 to 4.212 V |
| float_3sigma (own) | 4.175 to 4.225 V | mean 4.2020 V, sigma 2.7 mV | 4.2016 V, 2.6 mV | 4.2047 V, 2.9 mV |
| float_ramp | at most 2 mV | 0.99 mV | 1.04 mV | 0.96 mV |
| cc (3.1, 3.55, 4.0 V) | 1.7 to 2.3 mA | 1.854 to 2.230 mA | 1.838 to 2.212 mA | 1.840 to 2.229 mA |
| cc_min_3sigma (own) | 1.7 to 2.3 mA | mean 1.982, sigma 0.065 mA | 1.967, 0.067 mA | 1.963, 0.061 mA |
| cc_max_3sigma (own) | 1.7 to 2.3 mA | mean 2.066, sigma 0.067 mA | 2.043, 0.069 mA | 2.075, 0.064 mA |
| trickle | 0.15 to 0.25 mA | 0.180 to 0.232 mA | 0.176 to 0.229 mA | 0.183 to 0.232 mA |
| trickle_3sigma (own) | 0.15 to 0.25 mA | mean 0.2070, sigma 0.0106 mA | 0.2034, 0.0109 mA | 0.2093, 0.0100 mA |
| detector | 2.94 to 3.06 V | 2.993 to 2.999 V | 2.993 to 2.999 V | 2.992 to 2.999 V |
| eoc | 0.14 to 0.26 mA | 0.162 to 0.203 mA | 0.154 to 0.195 mA | 0.173 to 0.213 mA |
| eoc_3sigma (own) | 0.14 to 0.26 mA | mean 0.1858, sigma 0.0087 mA | 0.1773, 0.0087 mA | 0.1957, 0.0085 mA |
| eoc_off | at most 1 uA | 0 uA | 0 uA | 0 uA |
| eoc_edges (own) | exactly 3 | 3 in every sample | 3 | 3 |
| drain | at most 2 uA | 0.12 nA | 0.11 nA | 0.36 nA |
| quiescent | at most 60 uA at tt | 33.1 uA | | |
| pd_vin | at most 1 uA | 0.71 nA | 0.52 nA | 2.9 nA |
| pd_cell | at most 2 uA | 13 pA | 20 pA | 31 pA |
| wakeup | 1.7 to 2.3 mA | 2.055 mA | 2.028 mA | 2.067 mA |
| wakeup_time (stretch) | at most 50 us | 206 us, pending | 273 us | 156 us |
| buffer_pm | at least 60 deg | 74.5 deg | 70.4 deg | 78.7 deg |
| loop_pm | at least 45 deg | 89.7 deg | 90.0 deg | 89.7 deg |
| function_tt, function | 4 phases | 4 | 4 | 4 |
| rearm (own) | at least 15 mV | 49.4 mV | 45.2 mV | 58.1 mV |
| reverse (own, VIN at 0.5 V/ms) | at most 3 uA | 2.59 uA | 2.24 uA | 1.78 uA |
| collapse.en_peak_ua (printed, no limit) | | 338 uA | 319 uA | 358 uA |
| buffer_gain (own) | at least 80 dB | 110.3 dB | 109.2 dB | 97.9 dB |
| restart (own, wake-up and sag at 4.18 V) | at least 0.26 mA | 0.610 mA | 0.627 mA | 0.595 mA |
| restart_near (own, 4.195 V) | at least 0.14 mA | 0.320 mA | 0.314 mA | 0.349 mA |
| vset (own, cells 2.5, 2.8, 3.7, 4.2 V) | -0.1 to 0.1 V | -9.7 to 9.1 mV | 3.2 to 39.1 mV | -51.1 to 11.4 mV |
| track_hold (own) | no EN fall | 0 | 0 | 0 |
| track_step (own) | -10 to 10 % | -0.013 to 0.015 % | -0.014 to 0.007 % | -0.008 to 0.034 % |
| quiescent_track (own) | at most 60 uA at tt | 32.2 uA | | |
| track_cc (own, 4.0, 3.55, 3.1 V) | 1.7 to 2.3 mA | 1.825 to 2.177 mA | 1.836 to 2.172 mA | 1.797 to 2.174 mA |
| track_trickle (own) | 0.15 to 0.25 mA | 0.173 to 0.222 mA | 0.171 to 0.222 mA | 0.174 to 0.220 mA |
| track_float (own) | 4.175 to 4.225 V | 4.199 to 4.208 V | 4.198 to 4.208 V | 4.200 to 4.210 V |
| track_eoc (own) | 0.14 to 0.26 mA | 0.160 to 0.200 mA | 0.156 to 0.197 mA | 0.165 to 0.203 mA |
| core_offset (kinchg_core, own) | -5.7 to 5.7 mV, 3 sigma of 30 | mean 1.46, sigma 1.64 mV, pending | 1.03, 1.54 mV | 3.72, 1.80 mV, pending |
| model_float (model against transistors) | at most 5 mV | 1.31 mV | 1.20 mV | 1.98 mV |
| model_edges (own, model, awake and after a wake-up at 4.17 V) | exactly 3 | 3 | 3 | 3 |
| efficiency (stretch, model, LiCoO2 cell, VIN 5.0 V) | at least 72 % | 74.96 % | 75.01 % | 74.88 % |
| efficiency of the example cell (printed) | | 69.68 % | 69.74 % | 69.61 % |
| track_efficiency (own, model, LiCoO2 cell, VIN on V_T) | at least 85 % | 87.92 % | 87.30 % | 88.53 % |
| track_efficiency of the example cell (printed) | | 86.16 % | 85.69 % | 86.56 % |

Margins, as mean and sigma over the samples. Every current row holds its mean and 3 sigma inside the limits
at every corner. Since the pass device went from 200 to 208 fingers (doc/failures.md), the constant current sits
about as far inside each limit: over 30 samples the lowest reading has mean minus 3 sigma 1.787, 1.767 and
1.781 mA at tt, ss and ff (1.7 mA limit) and the highest mean plus 3 sigma 2.267, 2.249 and 2.266 mA (2.3 mA
limit), half a sigma to spare at the top. Trickle reaches 0.171 to 0.239 mA at 3 sigma (0.15 to 0.25 mA), the
end-of-charge current 0.151 to 0.221 mA (0.14 to 0.26 mA). Float is centred 2 to 5 mV high with a sigma of about
3 mV. All 93 float-bench runs counted exactly 3 EOC edges.

The tracked rows draw 10 samples, so their margins rest on 10. The tracked constant current reads 1 to 2.5 %
below the fixed-VIN case because the pass device runs at V_HR less the regulator's drop, where it gives 0.975
to 0.981 of full current (0.40 to 0.50 V of VSD, kc_chain block run, tt), and V_HR is lowest at ff, 70 C
(0.41 V; VIN - BAT at end of charge reads 0.39 V there). The lowest of its three readings in each sample has a
mean of 1.973, 1.988 and 1.937 mA and a sigma of 0.081, 0.084 and 0.075 mA at tt, ss and ff, so mean minus
3 sigma is 1.730, 1.735 and 1.712 mA (1.746, 1.752 and 1.727 mA before kc_chain's samples were drawn afresh, and
1.660 mA at ff with 200 fingers); at ff that leaves 0.16 sigma of the 3. The other tracked rows keep 3 sigma:
trickle 0.158 to 0.242 mA; end of charge 0.144 to 0.219 mA; float 4.1943 to 4.2129 V over the three corners
(sigma 2.6 to 3.0 mV).

On kc_core alone (signoff/kinchg_core.toml, extracted), core_offset is met at ss only: mean plus 3 sigma reads
6.37 mV at tt and 9.12 mV at ff against a 5.7 mV share of the float budget. The whole charger's float rows, which
include that offset, are met with 11 mV or more to spare.

## Pins

| pin | range | function |
|---|---|---|
| VIN | V_T to 5.5 V, 0 V with the link off | supply |
| BAT | 2.5 to 4.2 V | cell |
| VSS | 0 V | ground and substrate |
| VBG | 1.2 V | reference input |
| IBIAS | 100 nA into the pin | bias input |
| PD | 0/VIN | high for power-down |
| CHEN | 0/VIN | high to charge |
| EOC | 0/VIN | high at end of charge, in power-down and while not yet decided |
| TRK | 0/BAT | high in trickle and whenever the detector is off |
| VSET | V_T/2 with EN high, VSS with EN low | target for the link's regulator, which doubles it and treats below 1.25 V as no target; load up to 1 Mohm in parallel with 10 pF |

## Tracking mode

The link's regulator sets VIN to 2 VSET, so VIN follows V_T = max(BAT + V_HR, V_FLOOR). V_HR is 0.45 V at tt. It
is 50 nA times a res_high_po resistance, so it moves with the resistor corner, to 0.48 V at ss, 0 C and 0.41 V at
ff, 70 C (kc_track's block runs in the agree bench of the CI run of 28d1615). V_FLOOR is 3.8 V, a resistor ratio times VBG,
0.20 V above the floor's rising trip (3.815 against 3.617 V at tt; 3.812 against 3.617 V at ss and 3.821 against
3.615 V at ff, block runs). It is set where the core's bias input and the kc_bias sinks keep their headroom at ss,
0 C, so the bias input was not rebuilt for a lower one. The cell-referred UVLO lets EN rise once VIN is 0.235 V
above the cell (0.152 V falling) and above the 3.62 V floor (3.56 V falling). V_OK is the same kind of I x R term
as V_HR, so the two move together. Tracking uses about 0.4 V of headroom (0.39 to 0.47 V of VIN - BAT at end of
charge on the float bench), above the chain's 0.1 to 0.2 V cut-off and V_OK's falling trip at every corner.

VSET is half the target, so kc_track's output sits far below VIN and the loop cannot chase its own dropout.
While EN is low VSET is at VSS, the regulator passes the link unregulated, and the charger wakes at the link's
voltage as it always did. A VIN sag below BAT + V_OK is a fresh wake-up, so ARM is cleared as before.

The benches model the regulator outside the macro (benches/regulator.inc): the 5.0 V link behind 5 ohm, whose
open-circuit value follows 2 V(VSET) with a 200 us first-order lag while VSET is above 1.25 V, never above the
link. The float and current benches carry a tracked case after their fixed-VIN case in the same run, the
track bench holds the loop closed for 5 ms at each of four cells and after end of charge, and the vset bench
reads the VSET law with the loop closed at 4.2, 3.7, 2.8 and 2.5 V, stepping the cell down from an awake start.

![tracking bench at tt](doc/track.png)

VIN, 2 VSET, the cell and the charge current on the track bench at tt (transistors, extracted kc_core, other
blocks schematic, nominal devices), made by `make plots` at commit 28d1615 with `doc/plot_track.py`. Each
wake-up starts at the link's 5.0 V; once EN and VSET rise the regulator pulls VIN down to V_T (the 3.8 V floor
for the 2.5 and 2.8 V cells, BAT + V_HR above it), and the charge current does not move when it does.

## Behavioural model

`model/kinchg.va` is a Verilog-A model of the whole macro with the same pins as `kinchg`, compiled by OpenVAF
(`make model`, build/model/kinchg.osdi) and loaded by signoff through `[spice] osdi`. It reads like the
equations above: the OTA's tail I_T (scaled by IBIAS), cut to ktrk of itself while TRK is high, gives
I_OUT = I_T * tanh(x) clamped at zero, and the charge current is G * I_OUT * pass(VIN - BAT) unless EOC is high,
CHEN is low, EN is low or VIN is below BAT + 0.1 V, with pass(v) = max(1 - kpass e^(-v/vpass), 0) for the pass
device's loss at low VSD. U_T comes from the simulation temperature. EN needs PD low, VIN above the floor
(kfloor times VBG) and VIN above BAT + vok, each with its hysteresis. VSET is max(BAT + v_hr, v_floor)/2 while EN
is high. EOC, TRK, ARM and the UVLO are continuous states, each an internal node held by positive feedback
through a tanh, because OpenVAF compiles no event functions correctly. EOC fires below keoc of the tail and
releases above krearm once ARM is set. ARM sets only once EOC has fallen below a tenth of its swing, and the
trip follows EOC only above that, so a wake-up near float charges as the circuit does (doc/failures.md; row
model_edges). TRK rises below vdet_fall and falls above vdet_rise. The quiescent current
iq_a is drawn from VIN and idet_a (the detector's and kc_uvlo's draw) from the cell while EN is high. EN and
V_REF follow their targets with 2 us and 10 us lags, as the bias and the buffer do, which also keeps ngspice's
time step from collapsing at wake-up (doc/failures.md).

Two 25 mAh cells sit beside it, each an open-circuit voltage from its state of charge behind 2 ohm, with state
of charge a node (1 V is full) that integrates the cell current over 90 C. `kinchg_lco` is a LiCoO2/graphite
cell. Its open-circuit voltage is U_p(y) - U_n(x), the open-circuit potentials of LiCoO2 and LiC6 at the
reference temperature with the stoichiometry limits of the default parameter set (section "Stoichiometry
Limits") of the LIONSIMBA toolbox of "LIONSIMBA: A Matlab framework based on a finite volume model suitable for
Li-ion battery design, simulation, and control" (Torchio, Magni, Gopaluni, Braatz, Raimondo). The table in the
model is generated by `model/lco_ocv.py` from those formulas, between lines that say so, and a test fails if it
is out of date. It runs from 2.70 V empty to 4.17 V full. `kinchg_cell` is the Modelica Standard Library's
example battery cell (Modelica.Electrical.Batteries.ParameterRecords.ExampleData, OCVmax 4.2 V, OCVmin 2.5 V),
whose curve averages 3.56 V. The efficiency rows are judged on the LiCoO2 cell and print the example cell's
figure beside it (eta_example_pct).

The tt column is what the efficiency bench printed at tt in the CI run of 28d1615 (VIN 5.0 V, nominal devices).

| parameter | meaning | block run (benches/blocks.py) | tt |
|---|---|---|---|
| kref | V_REF / V_BG | kc_bias with kc_uvlo and kc_refbuf, settled | 3.5007 |
| it_a | I_T at IBIAS = 100 nA | extracted kc_core, bias from kc_bias, BATS at 3.55 V, output read by a copy of its output diode | 98.95 nA |
| ktrk | tail in trickle over I_T | the same run with TRK high | 0.0984 |
| kappa, lnr | fit of 2 atanh(I_OUT/I_T) = kappa (V_REF - V_BATS)/U_T + lnr, 0.05 to 0.8 of I_T | BATS ramped through REF at 10 mV/ms, up and down | 0.541, 0.2083 |
| keoc, krearm | I_OUT/I_T where EOC rises and falls | the same ramp, read 1 us before each edge | 0.0964, 0.515 |
| g, g_low | chain gain at I_T (cell 3.7 V) and I_T/10 (cell 4.2 V) | kc_chain driven by a copy of the core's diode and follower | 20 792, 20 628 |
| kpass, vpass | pass(v) fit, 0.12 to 1.0 V of VSD | kc_chain at full drive, VIN - BAT swept down | 1.488, 0.0885 V |
| vdet_fall, vdet_rise | detector trips | kc_det on a 0.2 V/ms ramp | 2.9958, 3.0400 V |
| idet_a | current from the cell with EN high, detector and kc_uvlo | kc_det with kc_bias and kc_uvlo, cell at 3.7 V | 1.86 uA |
| kfloor_rise, kfloor_fall | floor trips over VBG | kc_bias with kc_uvlo, VIN ramped 3.3 to 3.9 V and back, cell 2.5 V | 3.0137, 2.9634 |
| vok_rise, vok_fall | VIN - BAT at EN's edges | VIN ramped 3.75 to 4.3 V and back, cell 3.7 V | 0.2263, 0.1465 V |
| v_hr, v_floor | VSET law | kc_track driven by kc_bias and kc_uvlo, BAT swept | 0.4456, 3.8146 V |
| iq_a | VIN current not delivered to the cell | whole kinchg at 3.7 V, VSET loaded | 31.20 uA |

The agree bench (`benches/agree.py`) makes these block runs at its corner, then runs the float bench's
stimulus on the model and on the transistors and prints the difference of the two float voltages,
agree.dvfloat_mv. The efficiency bench (`benches/efficiency.py`) makes the same block runs and charges both
cells on the model from empty to end of charge at VIN 5.0 V, and `benches/energy.py` finds the phases and
integrates the energy into the cell and from VIN in each. It then charges both cells again with VIN on the
bench regulator, so VIN follows V_T through the whole charge (figures named track_..., row track_efficiency),
from the same block runs. A whole charge takes about 2 s of CPU; the block runs take about a minute. Every
bench prints every parameter it used, and no bench falls back to design values: a block run that cannot run fails the bench. The model's figures in the results table say that they are
the model's.

On the LiCoO2 cell the efficiency stretch row is met: 74.96 % at tt, 75.01 % at ss and 74.88 % at ff at VIN
5.0 V (model, CI run of 28d1615), against 69.68 %, 69.74 % and 69.61 % for the example cell, whose bound of
71.3 % belonged to its low curve. With VIN on V_T the charge reads 87.92 %, 87.30 % and 88.53 % (example cell
86.16 %, 85.69 % and 86.56 %). The LiCoO2 cell charges from empty in 15.0 h at tt (1.3 h of trickle, 10.4 h of
constant current, 3.3 h of constant voltage).

## Planted faults

| fault | slip | caught by |
|---|---|---|
| tests/faults/kc_det_divider_unit.patch | R1 of the detector divider at L = 1485 um for 1845 um, so the falling trip moves to 2.88 V (a model figure, vdet_fall) | detector row |
| tests/faults/kc_bias_core_copy.patch | the core's bias copy with one unit's source on VSS, so I_T reads 216 nA (a model figure, it_a) | function row (the whole charge; it reruns 3 runs where the cc row would rerun 30) |
| tests/faults/kc_track_tap_unit.patch | the tap of kc_track's cell divider wired one unit too high (12 units above it, 7 below) | vset row (the vset bench) |
| tests/faults/kc_core_pair_unit.patch | one BATS-side pair unit wired to REF in the layout script | LVS of kc_core |

Faults in the kc_core schematic would change no figure, because every row simulates the extracted core, so
both circuit faults are in blocks that stay schematic.

## Wake-up, UVLO and end of charge

EN is high only with PD low and VIN above both the floor (3.62 V rising, 3.56 V falling) and the cell plus V_OK
(0.235 V rising, 0.152 V falling at tt). A VIN sag below either powers the charger down like PD and its return is
an ordinary wake-up. kc_uvlo lets EN rise only after its own bias is up, so EN rises about 18 us after PD falls;
with V_OK still near zero while the bias starts, it would otherwise pass a VIN only 0.1 V above the cell. At
wake-up V_REF slews up from 0 V while EOC is held high, the detector decides TRK, and node O charges once V_REF
passes the cell. EOC falls when the OTA output exceeds I_T/10, and that first fall sets ARM. Only with ARM set
does EOC high switch the reference to I_T/2, so a restart near float (a wake-up or a sag at 4.18 V) resumes
charging, and after a real end of charge EOC falls again only about 50 mV lower.

The comparator node Q sums the OTA output's copy against the reference units, which a PMOS cascode (XMRC) holds
near their diode's VSD so that the threshold does not move with VIN. XMRC takes the rest of VIN, up to 3.4 V at
5.5 V, and is 10 um long because at L = 1 um its impact-ionization current at 0 C added half again to the
I_T/10 reference. Q decides on about 1 nA of net current
against some 35 fF of drawn wiring, so it is read by an NMOS threshold stage (XMQD) that trips about 0.6 V above
VSS, and two diodes clamp it near 1 V while EOC is high. A decision therefore moves Q by a few hundred millivolts
only. The threshold stage drives QA, which carries a 55 fF MIM and feeds a Schmitt stage, so the Schmitt edge
cannot kick QA back across its own trip.

## Layout

kc_core is drawn by `layout/kc_core.tcl`, a Magic script that places the kit's devices from a device table and
wires them on one met2 track per net beside each row, with met3 spines between rows and the ports labelled on
met3. The 11:9 pair is a two-row array with dummies at every row end (centroids 0.6 um apart in x and 0.9 um in
y, because 11 and 9 are both odd). The PMOS line, fold-source and reference units form one 3 x 15 array of
series pairs turned about its centre, with R1 in the middle, and the tail-line units are interdigitated with the
steal and tail units. The comparator node Q runs on its own spine with 3 um clear to either side, and HYSB,
whose edge at re-arm once kicked Q, is routed in the far channel of its row. The cell is 82.98 um x 231.87 um,
19 241 um^2 (96 % of the 20 000 um^2 core budget), with zero errors in Magic's full rules and the kit's KLayout
deck and an LVS match (`signoff run signoff/kinchg_core.toml`).

![kc_core layout](doc/kc_core.png)

The plot is `build/layout/kc_core.gds` drawn by `layout/png.py` (`make plots`). Every row of
signoff/kinchg.toml simulates the extracted core (capacitance only, `parasitics = "c"` on its `[[cell]]`
entry) with the schematics of the other blocks. signoff/kinchg_core.toml holds the drawn core with one row of
its own, core_offset, and the planted layout fault `tests/faults/kc_core_pair_unit.patch` (one BATS-side pair
unit wired to REF), which LVS catches.

## Crossings

`make crossings` runs each block's shortest bench, with the float, charge, track and vset benches, once at four more
corners (ss at 0 C and 5.5 V, ff at 70 C and 4.5 V, and each transistor corner with the other passives), on
nominal devices, outside CI. The results are in doc/crossings.md, from a run on the circuits and benches of
commit ad6453c, before the pass device went from 200 to 208 fingers, so its current figures read about 4 %
low against the present circuit; it was not rerun. Every row was met there except the stretch row wakeup_time. vset keeps only 10 mV and 5 mV of
its 0.1 V limit at the two crossings that swap the passives, because V_HR follows the resistor corner.

## Building and testing

The project needs the machine's `xschem`, `ngspice`, `openvaf`, `magic`, `netgen`, `klayout`, the sky130A kit
under `PDK_ROOT` and `signoff`, the sign-off command. `make plots` also needs matplotlib. `signoff` judges every
row, and the project writes no check of its own for what it checks. Only SIGNOFF PASS on the last line of `signoff
run` is signed off. signoff/kinchg.toml ends in SIGNOFF PASS when its only missed row is the stretch row
wakeup_time, which is printed and gates nothing. signoff/kinchg_core.toml ends in SIGNOFF OPEN while core_offset
stands in `signoff/pending`, so kc_core is not signed off.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the core, compiles the model and runs the charge bench at tt, printing its phases and figures |
| `make layout` | draws kc_core with Magic into build/layout (kc_core.mag with its device cells, and kc_core.gds) |
| `make model` | compiles model/kinchg.va with OpenVAF into build/model/kinchg.osdi |
| `make plots` | remakes the datasheet's plots in doc/ from their own tt runs under build/plots (about 25 minutes) |
| `make crossings` | the crossing corners, outside CI (doc/crossings.md) |
| `make test` | pytest of the project's measurement code (tests/), then `signoff run` on each configuration in `signoff/`, whole, two jobs at a time (`SIGNOFF_JOBS`) |
| `signoff sim signoff/kinchg.toml BENCH --corner tt` | one bench at one corner while designing |
| `.ci/run` | installs what the build uses, runs `make test` with an empty HOME under `time`, prints each bench's core-seconds (`benches/cost.py`) and `signoff/pending` |

### Sign-off cost

`make test` is to stay within 100 core-minutes (user plus system time) so that CI lands on a 2-core machine.
`.ci/run` on a clean clone of commit c6eff0a on 2026-12-24 (17:00 to 17:44 UTC, 8 cores, two signoff jobs at a
time, no other simulation on the machine) ran `make test` in 44 minutes and 86.7 core-minutes (user 5114 s,
system 89 s), with kinchg at SIGNOFF PASS and kinchg_core at SIGNOFF OPEN on core_offset. Three changes since
the runs below made it cheaper (doc/failures.md, sign-off cost, attempts 6 and 7): the vset row reads a short
bench of its own, so the kc_track fault reruns three runs of it instead of the 29.5 ms track bench; the current
bench drops 400 us of settled trickle and takes 10 us largest steps; and kc_chain's groups of parallel units are
each one device of mult = N, so every run of kinchg evaluates 453 transistors instead of 651. `.ci/run` on a
clean clone of 78cefad on 2026-12-25 (03:18 to 03:52 UTC), which changes only documents after c6eff0a, ran
`make test` in 34 minutes and 66.7 core-minutes (user 3930 s, system 73 s), with the same verdicts. Its lock
check read N/A because the clone had no ../shared beside it, and `signoff lock` passed in the working tree.

The budget has not been met on every run of the same work, because this machine's speed moves. `.ci/run` on
commit 28d1615 read 84.7 core-minutes (user 4999 s, system 85 s; 08:05 to 08:55 UTC), and the same benches and
circuits read 131.7 core-minutes on dd2ebda (09:59 to 11:10 UTC, after the machine had been restarted, each bench
of more than 60 core-seconds at 1.2 to 1.8 times its cost) and 128.2 on 319fa03 (12:08 to 13:16 UTC), every
figure the same. The float deck at tt, run alone twice in a row, took 30.8 s and then 24.2 s of user time. The CI
run of b14be3c (15:24 to 16:27 UTC, with the vset bench but before kc_chain's change, and with initial guesses
for the operating point that were taken out afterwards) read 123.2 core-minutes before it stopped with SIGNOFF
FAIL on those guesses, without kinchg_core's 90 runs; in it the wake-up bench, which no change had touched, took
1330 core-seconds against 549 in 28d1615's run. These runs do not tell the machine's share of each difference
from the change's: the same work has read from 84.7 to 131.7 core-minutes here today, so one reading of 86.7
does not show that every run lands within 100. The budget is met by the CI run of the code as it stands
(c6eff0a), so the cost is no longer in `signoff/pending`; a slower machine state, as in the runs of dd2ebda and
319fa03, could still take a run above it.

| configuration | group | bench | runs | core-seconds, 28d1615 | core-seconds, 319fa03 | core-seconds, b14be3c | core-seconds, c6eff0a | core-seconds, 78cefad |
|---|---|---|---|---|---|---|---|---|
| kinchg | rows | float | 93 | 1415 | 2312 | 2478 | 1500 | 1152 |
| kinchg | rows | current | 90 | 714 | 1210 | 1015 | 791 | 559 |
| kinchg | rows | wakeup | 3 | 549 | 841 | 1330 | 594 | 498 |
| kinchg | rows | track | 3 | 415 | 659 | 684 | 440 | 306 |
| kinchg | rows | collapse | 3 | 291 | 548 | 497 | 319 | 218 |
| kinchg | rows | agree | 3 | 177 | 247 | 190 (failed) | 253 | 189 |
| kinchg | rows | efficiency | 3 | 141 | 212 | 236 | 240 | 174 |
| kinchg | fault kc_det_divider_unit | detector | 30 | 234 | 316 | 200 | 195 | 182 |
| kinchg | rows | detector | 30 | 164 | 279 | 302 | 194 | 160 |
| kinchg | fault kc_bias_core_copy | charge | 3 | 162 | 200 | 319 | 127 | 119 |
| kinchg | rows | charge | 3 | 85 | 105 | 160 | 82 | 69 |
| kinchg | rows | loop | 3 | 64 | 93 | 130 | 71 | 55 |
| kinchg | fault kc_track_tap_unit | track (vset from b14be3c) | 3 | 667 | 803 | 7 (failed) | 29 | 26 |
| kinchg | rows | vset | 3 | | | 22 | 20 | 14 |
| kinchg | rows | drain | 3 | 5 | 6 | 6 | 4 | 4 |
| kinchg | rows | quiescent | 1 | 4 | 5 | 5 | 4 | 4 |
| kinchg | rows | powerdown | 3 | 4 | 5 | 7 | 4 | 4 |
| kinchg | rows | buffer | 3 | 1 | 1 | 2 | 2 | 1 |
| kinchg | all | | 280 (283 from b14be3c) | 5092 | 7841 | 7589 | 4868 | 3734 |
| kinchg_core | rows | core | 90 | 368 | 347 | not run | 425 | 355 |
| kinchg_core | all | | 90 | 368 | 347 | not run | 425 | 355 |
| `make test` (user plus system, from `time`) | | | | 5084 | 7694 | 7390 | 5203 | 4004 |

In each run the run folders sum to more than `time make test` counts (5460 against 5084 s for 28d1615, 8188
against 7694 s for 319fa03, 5293 against 5203 s for c6eff0a, 4089 against 4004 s for 78cefad), so their spans hold some time that was not CPU
time; where it went was not measured.
The core-seconds of each bench are the sum over its run folders of the time from the first file written to the
last (`benches/cost.py`). For single-threaded runs on a machine with a free core for each, that is their CPU time;
where other work shares the machine it also counts waiting, and reads high; `time make test` also
counts the netlisting, the layout, the model's compilation, pytest and signoff's own checks. A fault's row reruns
its bench at every corner and sample of that row. The float bench carries the float, end-of-charge, re-arm,
EOC-edge and tracked float rows in one run, and the current bench the constant-current, trickle and tracked
current rows.

Benches are plain ngspice decks in `benches/`, one for each bench of the sign-off configuration. The loop bench
is run by `benches/loop.py`, which first takes its deck through a wake-up transient and seeds the AC operating
point from the last point, because the comparator, the ARM latch and V_REF each hold more than one state there
and the plain operating point landed with the charger off at ss. The decks drive the
pins as the chip sees them: the cell is a source behind 2 ohm, VBG comes through 10 kohm with 1 pF, IBIAS is
100 nA in parallel with 1 Gohm and 1 pF, PD and CHEN come through 1 kohm with 10 ns edges. The charge bench
takes a 1 uF cell from 2.8 V through all four phases and `benches/phases.py` counts the phases that hold.

The wake-up, charge, collapse, track and loop benches wake the charger from PD, since a wake-up is what they
judge. The float, current, detector, quiescent and vset benches start awake instead, from an operating point with
PD low and the cell where the charger has one state (4.10, 2.8, 3.1, 3.7 and 4.2 V): `.ic` holds EOC, TRK, EN,
ENB, CHG and the ARM latch at their awake states while ngspice finds that point and releases them when the
transient starts, because without them the operating point fell back to a transient one in most runs. Those
five benches and the collapse bench run at reltol 1e-4, the others at the configuration's 1e-5; the wake-up and
track benches must stay at 1e-5, because their restart at 4.18 V ends with EOC high at 1e-4 (doc/failures.md).

![charge bench at tt](doc/charge.png)

The plot is the tt charge run that `make plots` made at commit 28d1615, on the extracted kc_core and the
schematics of the other blocks (generated by `doc/plot_charge.py`). Trickle starts about 200 us after PD falls,
because node O charges on the 10 nA trickle tail. About 20 us after TRK falls (3.04 V) the current peaks at
2.58 mA and stays above 2.3 mA for 5.8 us before it settles at 2.07 mA. That step lies below the 3.1 V where the
charge bench starts to judge constant current, so no row covers it.

Figures that the project computes outside ngspice are Python in `benches/`, each with pytest tests in `tests/`
(inputs in tests/cases/): `phases.py` counts the charge bench's phases, `blocks.py` runs and reads the block
runs, `energy.py` finds the phases of a whole charge and integrates its energy, `simrun.py` runs the
command benches' decks and reads their figures, and `cost.py` sums each bench's core-seconds from the time stamps
of a signoff run's folders. xschem/kc_track.sch and xschem/kc_uvlo.sch are generated by the scripts beside them
(xschem/kc_track.py, xschem/kc_uvlo.py), and say so.

Design failures met on the way are in `doc/failures.md`, and the review of the plan is in
`doc/design_review.rst`.
