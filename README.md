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
| kc_det | 3 V detector from BAT through a header on EN, 3:2 divider against VBG, TRK high when off | xschem/kc_det.sch |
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

Every row of the specification at the typical corner, read from the CI run of `signoff run signoff/kinchg.toml`
on the schematics (no block is drawn yet). Rows marked pending stand in `signoff/pending` with their reasons.

RESULTS_TABLE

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

Design failures met on the way are in `doc/failures.md`, and the review of the plan is in
`doc/design_review.rst`.
