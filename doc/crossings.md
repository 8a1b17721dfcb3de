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

The figures come from `make crossings` run on 2026-12-23 at about 03:40 UTC on the schematic netlists of the
design in commit 7051386 (steal on TRK alone, ARM latch with its capacitors). wakeup_time is a stretch row,
printed but gating nothing.

| bench | figure | row | limit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| buffer | pm_deg | buffer_pm | at least 60 deg | 66.84, met | 80.00, met | 76.55, met | 72.48, met |
| buffer | gain_db | buffer_gain | at least 80 dB | 111.4, met | 94.80, met | 108.9, met | 95.76, met |
| detector | vtrip_v | detector_nominal | 2.94 to 3.06 V | 2.9956, met | 2.9959, met | 2.9964, met | 2.9952, met |
| current | icc_ma | cc_nominal | 1.7 to 2.3 mA | 1.948 to 2.010, met | 1.861 to 1.981, met | 1.900 to 1.974, met | 1.899 to 2.007, met |
| current | itrickle_ma | trickle_nominal | 0.15 to 0.25 mA | 0.2051, met | 0.1975, met | 0.1972, met | 0.2051, met |
| wakeup | icharge_ma | wakeup | 1.7 to 2.3 mA | 1.992, met | 1.959, met | 1.951, met | 1.991, met |
| wakeup | t_wake_us | wakeup_time | at most 50 us | **210.4, missed** | **181.8, missed** | **178.6, missed** | **157.2, missed** |
| wakeup | icharge418_ma | restart | at least 0.26 mA | 0.626, met | 0.543, met | 0.603, met | 0.576, met |
| wakeup | icharge4195_ma | restart_near | at least 0.14 mA | 0.317, met | 0.304, met | 0.302, met | 0.340, met |
| drain | idrain_ua | drain | at most 2 uA | 1.2e-04, met | 3.5e-04, met | 1.2e-04, met | 3.5e-04, met |
| powerdown | ivin_ua | pd_vin | at most 1 uA | 7.5e-04, met | 1.5e-03, met | 4.7e-04, met | 2.3e-03, met |
| powerdown | ibat_ua | pd_cell | at most 2 uA | 8.1e-06, met | 3.3e-05, met | 9.1e-06, met | 1.1e-05, met |
| float | vfloat_v | float_nominal | 4.175 to 4.225 V | 4.2020, met | 4.2033, met | 4.2019, met | 4.2051, met |
| float | shift_mv | float_ramp | at most 2 mV | 0.990, met | 1.024, met | 1.062, met | 0.835, met |
| float | ieoc_ma | eoc_nominal | 0.14 to 0.26 mA | 0.1854, met | 0.1841, met | 0.1744, met | 0.1969, met |
| float | rearm_mv | rearm | at least 15 mV | 47.31, met | 59.94, met | 45.48, met | 71.44, met |
| float | eoc_edges | (eoc_edges, sampled) | exactly 3 | 3 | 3 | 3 | **4** |
| charge | phases | function | at least 4 | 4, met | **3, missed** | 4, met | 4, met |

Two crossings miss a row of their own besides the trickle wake-up time, and both are listed in signoff/pending:

- ff_hot_lv (ff, 70 C, VIN 4.5 V): the charge bench fails its trickle phase, because the trickle current
  overshoots to 0.299 mA at wake-up before settling at 0.207 mA.
- ff_passive_high (ff, 70 C, 5.5 V, high passives): the float bench counts 4 EOC edges after wake-up instead of
  3, so EOC chatters once on that run. The float, end-of-charge and re-arm figures read on their time windows
  are still met.

The buffer's phase margin at ss_cold_hv, 59.73 deg in the first crossing run (commit cde7913), was mended with a
shorter nulling resistor (156 instead of 195 kohm): 66.84 deg there, and 74.5, 70.4 and 78.7 deg at tt, ss and ff.
The end-of-charge spread at ff_passive_high that the first run showed (2 of 10 samples over 0.26 mA) is gone with
the end-of-charge fixes recorded in doc/failures.md.
