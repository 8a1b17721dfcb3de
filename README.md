# kinchg

kinchg is a linear Li-ion charger hard macro in SKY130 (sky130A) for the power-management die of a wirelessly
powered implant. It takes a cell through trickle, constant current and constant voltage to end of charge, and
floats it at 4.200 V within 25 mV, untrimmed. There is no mode controller: the output of a weak-inversion OTA
is a tanh of the cell's distance from the reference, so it saturates at full current far below float and falls
smoothly near it. A current comparator on the OTA's own output, not a sense resistor, ends the charge.

    I_CH = 20 000 * I_T * tanh(x),   x = ( kappa*(V_REF - V_BAT)/U_T + ln(11/9) ) / 2

The input pair is 11 + 9 unit devices, so the output crosses I_T/10 (the end-of-charge threshold) exactly at
V_BAT = V_REF for any slope factor and temperature. V_REF is 3.5 * VBG from a buffered 5:2 divider.

## Block diagram

```
                 VIN (4.5 to 5.5 V)
      ┌───────────────┬──────────────────┬──────────────────────────────┐
      │               │                  │                              │
 IBIAS ──► kc_bias    │  kc_refbuf       │  kc_core                     │  kc_chain
 PD    ──►  IBIAS     │  kc_opamp +      │  OTA, 11:9 pair in weak      │  x100 mirror ─► x200 pass PMOS ──► BAT
 CHEN  ──►  mirror,   │  kc_rdiv 5:2     │  inversion, trickle steal,   │  cut-off (EOC, CHG, EN,
 VBG   ──►  UVLO, EN, │  V_REF = 4.2 V ──┼─► end-of-charge comparator, ┼─ VIN < BAT + 0.1 V)
            CHG       │                  │  ARM latch, output diode ────┼─► well selector: WELL = max(VIN, BAT)
      │               │                  │      ▲ BATS          │ EOC ──┼──► EOC pin
      │               │                  │      │               │       │
      │      kc_det (supplied from BAT, on only with EN): BAT * 0.4 against VBG ──► TRK ──► steal pair, TRK pin
      └──────────────────────────────────────────────────────────────────────────────┘
```

| cell | contents | entered as |
|---|---|---|
| kc_bias | IBIAS diode and one 100 nA copy to every block, PD and CHEN inputs, UVLO (VIN against VBG, 4.44 V rising, 4.40 V falling), EN = PD low and VIN above the UVLO trip | xschem/kc_bias.sch |
| kc_opamp | two-stage Miller op-amp, NMOS pair at 1.2 V, output to VIN - 0.2 V, off with its output at VSS in power-down | xschem/kc_opamp.sch |
| kc_rdiv | 5:2 divider of 7 res_high_po units (W = 2 um, 127 kohm each) with dummies | xschem/kc_rdiv.sch |
| kc_core | OTA with the 11:9 pair, trickle steal (9 units beside the 1-unit tail reference), folded cascode, output diode with follower, end-of-charge current comparator (I_T/10 to fire, I_T/2 to release once ARM is set) read by an NMOS threshold stage and a Schmitt stage, ARM latch (set by the first fall of EOC after EN, cleared by EN) | xschem/kc_core.sch, drawn by layout/kc_core.tcl |
| kc_chain | x100 mirror, cut-off, pass mirror x200 at L = 5 um, well selector | xschem/kc_chain.sch |
| kc_det | 3 V detector from BAT through a header on EN, 3:2 divider of 600 kohm units against VBG, TRK high when off | xschem/kc_det.sch |
| kc_refbuf, kc_charger, kinchg | the levels above the leaves | spice/ |

## Pins

| pin | range | function |
|---|---|---|
| VIN | 4.5 to 5.5 V, 0 V with the link off | supply |
| BAT | 2.5 to 4.2 V | cell |
| VSS | 0 V | ground and substrate |
| VBG | 1.2 V | reference input |
| IBIAS | 100 nA into the pin | bias input |
| PD | 0/VIN | high for power-down |
| CHEN | 0/VIN | high to charge |
| EOC | 0/VIN | high at end of charge, in power-down and while not yet decided |
| TRK | 0/BAT | high in trickle and whenever the detector is off |

## Results

Figures come from the whole `signoff run signoff/kinchg.toml` that `.ci/run` made on a clean clone of commit
b3e4784 on 2026-12-23 (spec/values.csv of that run), on the schematics of every block, kc_core included (the
extracted core is discussed under Layout). Sampled rows give the range over their 10 fixed-seed samples, and the
3 sigma rows the mean and sigma of 30. Rows marked pending stand in `signoff/pending` with their reasons. That
run ended in SIGNOFF FAIL on two rows that it could not measure (loop_pm at ss, reverse at ff), which are now
listed there.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| float | 4.175 to 4.225 V | 4.201 to 4.210 V | 4.201 to 4.209 V | 4.204 to 4.213 V |
| float_3sigma (own) | 4.175 to 4.225 V | mean 4.2035 V, sigma 2.8 mV | 4.2030 V, 2.7 mV | 4.2060 V, 3.0 mV |
| float_ramp | at most 2 mV | 0.99 mV | 0.91 mV | 0.57 mV |
| cc (3.1, 3.55, 4.0 V) | 1.7 to 2.3 mA | 1.880 to 2.165 mA | 1.864 to 2.145 mA | 1.865 to 2.167 mA |
| cc_min_3sigma (own) | 1.7 to 2.3 mA | mean 1.942, sigma 0.056 mA | 1.928, 0.056 mA | 1.925, 0.053 mA |
| cc_max_3sigma (own) | 1.7 to 2.3 mA | mean 2.023, sigma 0.057 mA | 2.001, 0.058 mA | 2.033, 0.055 mA |
| trickle | 0.15 to 0.25 mA | 0.191 to 0.227 mA | 0.187 to 0.223 mA | 0.195 to 0.229 mA |
| trickle_3sigma (own) | 0.15 to 0.25 mA | mean 0.2057, sigma 0.0112 mA | 0.2021, 0.0113 mA | 0.2093, 0.0108 mA |
| detector | 2.94 to 3.06 V | 2.990 to 2.998 V | 2.990 to 2.998 V | 2.989 to 2.999 V |
| eoc | 0.14 to 0.26 mA | 0.168 to 0.203 mA | 0.160 to 0.196 mA | 0.182 to 0.218 mA |
| eoc_3sigma (own) | 0.14 to 0.26 mA | mean 0.1834, sigma 0.0085 mA | 0.1767, 0.0084 mA | 0.1982, 0.0083 mA |
| eoc_off | at most 1 uA | 0 uA | 0 uA | 0 uA |
| eoc_edges (own) | exactly 3 | 3 in every sample | 3 | 3 |
| drain | at most 2 uA | 0.13 nA | 0.12 nA | 0.35 nA |
| quiescent | at most 60 uA at tt | 29.4 uA | | |
| pd_vin | at most 1 uA | 0.63 nA | 0.47 nA | 2.3 nA |
| pd_cell | at most 2 uA | 2 pA | 9 pA | 11 pA |
| wakeup | 1.7 to 2.3 mA | 1.977 mA | 1.951 mA | 1.990 mA |
| wakeup_time (stretch) | at most 50 us | 175 us, pending | 186 us | 138 us |
| buffer_pm | at least 60 deg | 74.5 deg | 70.4 deg | 78.7 deg |
| loop_pm | at least 45 deg | 89.8 deg | pending: not measured | 89.8 deg |
| function_tt, function | 4 phases | 4 | 4 | 4 |
| rearm (own) | at least 15 mV | 51.0 mV | 45.4 mV | 71.1 mV |
| reverse (own) | at most 3 uA | 2.05 uA | 1.88 uA | pending: not finished |
| buffer_gain (own) | at least 80 dB | 110.3 dB | 109.2 dB | 97.9 dB |
| restart (own, wake-up and sag at 4.18 V) | at least 0.26 mA | 0.587 mA | 0.604 mA | 0.574 mA |
| restart_near (own, 4.195 V) | at least 0.14 mA | 0.309 mA | 0.303 mA | 0.338 mA |
| model_float, efficiency | | not built, pending | | |

Every current row holds its mean and 3 sigma inside the limits at every corner. The tightest margins are
constant current at ss (mean minus 3 sigma 1.759 mA against 1.7 mA, 3.5 %), trickle at ff (mean plus 3 sigma
0.2416 mA against 0.25 mA, 3.4 %) and end of charge at ss (0.1516 mA against 0.14 mA). Float is centred 3 to
6 mV high with a sigma of about 3 mV. In the float bench's 90 runs of that CI run, one (ss sample 28, outside the
10 that eoc_edges judges) counted 5 EOC edges, so the comparator still chatters rarely at re-arm.

On kc_core alone (signoff/kinchg_core.toml, extracted), the row core_offset is pending: the core fires EOC 0.9
to 8.7 mV above V_REF at ff (sigma 1.7 mV) against a 5.7 mV share of the float budget.

## Wake-up, UVLO and end of charge

EN is high only with PD low and VIN above the UVLO trip (4.44 V rising, 4.40 V falling), so a VIN sag below
4.40 V powers the charger down like PD and its return is an ordinary wake-up. At wake-up V_REF slews up from 0 V
while EOC is held high, the detector decides TRK, and node O charges once V_REF passes the cell. EOC falls when
the OTA output exceeds I_T/10, and that first fall sets ARM. Only with ARM set does EOC high switch the
reference to I_T/2, so a restart near float (a wake-up or a sag at 4.18 V) resumes charging, and after a real
end of charge EOC falls again only about 50 mV lower.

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

`make crossings` runs each block's shortest bench, with the float and charge benches, once at four more corners
(ss at 0 C and 5.5 V, ff at 70 C and 4.5 V, and each transistor corner with the other passives), outside CI.
The results are in doc/crossings.md. Every row is met there except the stretch row wakeup_time.

## Building and testing

The project needs the machine's `xschem`, `ngspice`, `magic`, `netgen`, `klayout`, the sky130A kit under
`PDK_ROOT` and `signoff`, the sign-off command. `signoff` judges every row; the project writes no check of its own for what it checks. Only
SIGNOFF PASS on the last line of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends
in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the core and runs the charge bench at tt, printing its phases and figures |
| `make layout` | draws kc_core with Magic into build/layout (kc_core.mag with its device cells, and kc_core.gds) |
| `make crossings` | the crossing corners, outside CI (doc/crossings.md) |
| `make test` | the pytest of the phase counter, then `signoff run` on each configuration in `signoff/`, whole |
| `signoff sim signoff/kinchg.toml BENCH --corner tt` | one bench at one corner while designing |
| `.ci/run` | installs what the build uses, runs `make test` with an empty HOME and prints `signoff/pending` |

Benches are plain ngspice decks in `benches/`, one for each bench of the sign-off configuration. The loop bench
is run by `benches/loop.py`, which first takes its deck through a wake-up transient and seeds the AC operating
point from the last point, because the comparator, the ARM latch and V_REF each hold more than one state there
and the plain operating point landed with the charger off at ss. The decks drive the
pins as the chip sees them: the cell is a source behind 2 ohm, VBG comes through 10 kohm with 1 pF, IBIAS is
100 nA in parallel with 1 Gohm and 1 pF, PD and CHEN come through 1 kohm with 10 ns edges. The charge bench
takes a 1 uF cell from 2.8 V through all four phases and `benches/phases.py` counts the phases that hold.

![charge bench at tt](doc/charge.png)

The plot is the tt charge run of commit bbf068f on the extracted kc_core and the schematics of the other blocks
(`make plots`, generated by `doc/plot_charge.py`). Trickle starts about 190 us after PD falls, because node O
charges on the 10 nA trickle tail. When TRK falls at 3.06 V the current peaks at 2.48 mA and stays above 2.3 mA
for 4.4 us before it settles at 2.0 mA. That step lies below the 3.1 V where the charge bench starts to judge
constant current, so no row covers it.

Design failures met on the way are in `doc/failures.md`, and the review of the plan is in
`doc/design_review.rst`.
