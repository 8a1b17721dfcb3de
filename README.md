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
            EN, CHG,  │  V_REF = 4.2 V ──┼─► end-of-charge comparator ──┼─ VIN < BAT + 0.1 V)
            ARM timer │                  │  output diode + follower CG ─┼─► well selector: WELL = max(VIN, BAT)
      │               │                  │      ▲ BATS          │ EOC ──┼──► EOC pin
      │               │                  │      │               │       │
      │      kc_det (supplied from BAT, on only with EN): BAT * 0.4 against VBG ──► TRK ──► steal pair, TRK pin
      └──────────────────────────────────────────────────────────────────────────────┘
```

| cell | contents | entered as |
|---|---|---|
| kc_bias | IBIAS diode and one 100 nA copy to every block, PD and CHEN inputs, EN, ARM timer (about 90 us after wake-up) | xschem/kc_bias.sch |
| kc_opamp | two-stage Miller op-amp, NMOS pair at 1.2 V, output to VIN - 0.2 V, off with its output at VSS in power-down | xschem/kc_opamp.sch |
| kc_rdiv | 5:2 divider of 7 res_high_po units (W = 2 um, 127 kohm each) with dummies | xschem/kc_rdiv.sch |
| kc_core | OTA with the 11:9 pair, trickle steal (9 units beside the 1-unit tail reference), folded cascode, output diode with follower, end-of-charge comparator (I_T/10 to fire, I_T/2 to release) | xschem/kc_core.sch |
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

Every row at the typical corner, read from the whole `signoff run signoff/kinchg.toml` that `.ci/run` made on a
clean clone of this version (spec/values.csv of that run), on the schematics. No block is drawn yet. Rows marked
pending stand in `signoff/pending` with their reasons. Sampled rows give the range over their 10 fixed-seed
samples.

| row | limit | figure at tt | netlist | status |
|---|---|---|---|---|
| float: float voltage | 4.175 to 4.225 V | 4.1946 to 4.2089 V (10 samples) | schematic | met at tt, ss, ff |
| float_ramp: shift when the ramp rate halves | at most 2 mV | 0.91 mV | schematic | met |
| cc: constant current, cell 3.1 to 4.0 V | 1.7 to 2.3 mA | 1.827 to 2.254 mA (10 samples, 3 cell voltages) | schematic | met at tt, ss, ff |
| trickle: cell at 2.8 V | 0.15 to 0.25 mA | 0.195 to 0.228 mA (10 samples) | schematic | met at tt, ss, ff |
| detector: falling trip | 2.94 to 3.06 V | 2.991 to 3.001 V (10 samples) | schematic | met at tt, ss, ff |
| eoc: end of charge fires at | 0.14 to 0.26 mA | 0.197 to 0.237 mA (10 samples) | schematic | pending: ff reads 0.235 to 0.276 mA, 2 of its 10 samples over |
| eoc_off: charge current after end of charge | at most 1 uA | 0 uA (the cell supplies 2.5 uA to the detector) | schematic | met |
| drain: cell drain at VIN = 0 | at most 2 uA | 0.13 nA | schematic | met |
| quiescent: VIN minus cell current at 3.7 V | at most 60 uA | 27.2 uA | schematic | met |
| pd_vin: VIN current with PD high | at most 1 uA | 0.49 nA | schematic | met |
| pd_cell: cell current with PD high | at most 2 uA | 2 pA | schematic | met |
| wakeup: settled charge current | 1.7 to 2.3 mA | 2.080 mA | schematic | met |
| wakeup_time (stretch) | at most 50 us | 39.8 us | schematic | met at tt, ss (44.7 us), ff (36.0 us) |
| buffer_pm: reference buffer | at least 60 deg | 70.3 deg | schematic | met |
| loop_pm: charge loop | at least 45 deg | 89.8 deg | schematic | met |
| function_tt: four phases at tt | 4 | 4 | schematic | met |
| function: four phases | 4 | 4 | schematic | met at tt, ss, ff |
| model_float: model against transistors | at most 5 mV | not built | model | pending |
| efficiency (stretch) | at least 72 % | not built | model | pending |
| rearm (own row): re-arm below float | at least 15 mV | 52.6 mV | schematic | met |
| reverse (own row): current out of the cell in a VIN collapse | at most 3 uA | 2.34 uA | schematic | met at tt, ss, ff (2.54 uA) |
| buffer_gain (own row): op-amp gain | at least 80 dB | 110.3 dB | schematic | met |
| restart (own row): charge current after a wake-up at 4.18 V | at least 0.26 mA | 0.615 mA | schematic | met |

## Building and testing

The project needs the machine's `xschem`, `ngspice`, the sky130A kit under `PDK_ROOT` and `signoff`, the
sign-off command. `signoff` judges every row; the project writes no check of its own for what it checks. Only
SIGNOFF PASS on the last line of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends
in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | netlists the schematics and runs the charge bench at tt, printing its phases and figures |
| `make test` | the pytest of the phase counter, then `signoff run` on each configuration in `signoff/`, whole |
| `signoff sim signoff/kinchg.toml BENCH --corner tt` | one bench at one corner while designing |
| `.ci/run` | installs what the build uses, runs `make test` with an empty HOME and prints `signoff/pending` |

Benches are plain ngspice decks in `benches/`, one for each bench of the sign-off configuration. They drive the
pins as the chip sees them: the cell is a source behind 2 ohm, VBG comes through 10 kohm with 1 pF, IBIAS is
100 nA in parallel with 1 Gohm and 1 pF, PD and CHEN come through 1 kohm with 10 ns edges. The charge bench
takes a 1 uF cell from 2.8 V through all four phases and `benches/phases.py` counts the phases that hold.

![charge bench at tt](doc/charge.png)

The plot is the tt charge run on the schematics (`make plots`, generated by `doc/plot_charge.py`). Trickle
starts about 170 us after PD falls, because the bias of a 10 nA tail is slow to settle.

Design failures met on the way are in `doc/failures.md`, and the review of the plan is in
`doc/design_review.rst`.
