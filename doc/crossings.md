# Crossing corners

The locked corners tie each transistor corner to one end of the supply and temperature range, and the passives
move with the process. ss runs at 0 C and VIN = 4.5 V with res and cap high, and ff runs at 70 C and 5.5 V with
res and cap low. The specification's range (VIN 4.5 to 5.5 V, 0 to 70 C) also allows the crossings of these, so
we run each block's shortest bench once at four more corners, together with the float and charge benches,
because the float voltage and end-of-charge rows are the ones most at risk there. These runs use nominal devices
and are not part of `make test` or CI.

## Corners

| corner | transistors | temperature | VIN | res and cap | crossing |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 0 C | 5.5 V | high | slow and cold at the high supply (ss itself runs at 4.5 V) |
| ff_hot_lv | ff | 70 C | 4.5 V | low | fast and hot at the low supply |
| ss_passive_low | ss | 0 C | 4.5 V | low | slow transistors with low passives |
| ff_passive_high | ff | 70 C | 5.5 V | high | fast transistors with high passives |

The first two keep the passives of their transistor corner and move VIN to the other end. The last two keep the
temperature and VIN of their transistor corner and swap only the passives. The corners are defined in
`crossings/kinchg_crossings.toml`, which includes `signoff/kinchg.toml` and through it the locked limits.

## Benches

| block | bench |
|---|---|
| kc_opamp and kc_rdiv (reference buffer) | buffer |
| kc_det (3 V detector) | detector |
| kc_core and kc_chain (OTA, comparator, mirror chain) | current |
| kc_bias and the wake-up sequence | wakeup |
| kc_chain well selector and cut-off | drain, powerdown |
| float voltage and end of charge | float |
| whole charger | charge |

## Running

    make crossings

The target netlists the schematics, draws the core, and calls `signoff sim` once per crossing corner with all
eight benches, `--samples 0 -j 2` and its own output folder `build/crossings/CORNER`. What each call prints is
kept in `build/crossings/CORNER.log`. Every corner runs, and the target fails if any call missed a row or could
not run, so a miss shows as a failed target and is written down here.

`--corner` replaces each row's own corner list, so rows such as float, which name tt, ss and ff, run at the
crossing (function_tt too). `--samples 0` leaves out every row that draws mismatch samples, so the configuration
adds nominal copies of those rows with the locked limits (float_nominal, eoc_nominal, cc_nominal,
trickle_nominal, detector_nominal). Their limits are copies and must follow the locked file. eoc_edges has no
nominal copy, so its figure is given below without a verdict.

## Results

The figures come from `make crossings` run on 2026-12-23 from 08:56 to 09:11 UTC on commit d989bb6, with the
extracted kc_core (capacitance only) and the schematics of the other blocks. The wake-up bench of that commit
stopped each case at 250 us, so the wake-up rows at ss_cold_hv and ff_hot_lv come from
`signoff sim crossings/kinchg_crossings.toml wakeup --corner CORNER --samples 0` on commit aae1111, whose
cases run to 400 us, and ss_passive_low and ff_passive_high ran that bench inside `make crossings`.
wakeup_time is a stretch row, printed but gating nothing.

| bench | figure | row | limit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| buffer | pm_deg | buffer_pm | at least 60 deg | 66.84, met | 80.00, met | 76.55, met | 72.48, met |
| buffer | gain_db | buffer_gain | at least 80 dB | 111.4, met | 94.80, met | 108.9, met | 95.76, met |
| detector | vtrip_v | detector_nominal | 2.94 to 3.06 V | 2.9956, met | 2.9959, met | 2.9964, met | 2.9952, met |
| current | icc_ma | cc_nominal | 1.7 to 2.3 mA | 1.947 to 2.010, met | 1.858 to 1.979, met | 1.900 to 1.973, met | 1.897 to 2.005, met |
| current | itrickle_ma | trickle_nominal | 0.15 to 0.25 mA | 0.2050, met | 0.1961, met | 0.1972, met | 0.2037, met |
| wakeup | icharge_ma | wakeup | 1.7 to 2.3 mA | 1.992, met | 1.957, met | 1.950, met | 1.988, met |
| wakeup | t_wake_us | wakeup_time | at most 50 us | **222.1, missed** | **167.1, missed** | **227.8, missed** | **154.2, missed** |
| wakeup | icharge418_ma | restart | at least 0.26 mA | 0.626, met | 0.542, met | 0.603, met | 0.575, met |
| wakeup | icharge4195_ma | restart_near | at least 0.14 mA | 0.317, met | 0.303, met | 0.302, met | 0.338, met |
| drain | idrain_ua | drain | at most 2 uA | 1.0e-04, met | 3.4e-04, met | 1.0e-04, met | 3.4e-04, met |
| powerdown | ivin_ua | pd_vin | at most 1 uA | 6.9e-04, met | 1.7e-03, met | 4.4e-04, met | 2.5e-03, met |
| powerdown | ibat_ua | pd_cell | at most 2 uA | 8.1e-06, met | 3.3e-05, met | 9.1e-06, met | 1.1e-05, met |
| float | vfloat_v | float_nominal | 4.175 to 4.225 V | 4.2024, met | 4.2038, met | 4.2023, met | 4.2057, met |
| float | shift_mv | float_ramp | at most 2 mV | 1.016, met | 0.966, met | 0.926, met | 1.052, met |
| float | ieoc_ma | eoc_nominal | 0.14 to 0.26 mA | 0.1788, met | 0.1782, met | 0.1692, met | 0.1883, met |
| float | ioff_ua | eoc_off | at most 1 uA | 0, met | 0, met | 0, met | 0, met |
| float | rearm_mv | rearm | at least 15 mV | 45.63, met | 55.96, met | 44.98, met | 58.43, met |
| float | eoc_edges | (eoc_edges, sampled) | exactly 3 | 3 | 3 | 3 | 3 |
| charge | phases | function, function_tt | at least 4 | 4, met | 4, met | 4, met | 4, met |

Every row is met at every crossing except the stretch row wakeup_time, which misses at the locked corners too
and stands in signoff/pending. In the charge bench the trickle phase reads 0.195 to 0.204 mA and the end of
charge 0.146 to 0.169 mA over the four crossings.

Two blocks were mended on the way, and the cases are kept in this configuration:

- At ss_cold_hv the first run on the extracted core (commit ba5db7d) read the end of charge at 0.287 mA on
  the float bench (row eoc_nominal missed) and 0.267 mA on the charge bench (function 3 of 4). The cascode
  XMRC above Q, at L = 1 um with 3.4 V across it, added 11.8 nA of impact-ionization current to the 10.2 nA
  reference at 0 C and 5.5 V. It is now 10 um long (doc/failures.md), and the row eoc_nominal at ss_cold_hv
  holds the case.
- At ss_passive_low the same run could not time the 2.8 V wake-up, which was still rising at the end of its
  250 us case, so every row of the wake-up bench went unmeasured there. The bench's cases now run to 400 us.

Earlier runs on the schematic netlists (commit 7051386, and the buffer's nulling resistor before it) found a
trickle overshoot at ff_hot_lv, 4 EOC edges at ff_passive_high and a 59.73 deg buffer phase margin at
ss_cold_hv. The end-of-charge and wake-up fixes recorded in doc/failures.md and a shorter nulling resistor
(156 instead of 195 kohm) mended them, and the rows above hold each case.
