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
| tracking (kc_track, kc_uvlo, the bench regulator) | track, and the tracked cases of float and current |

## Running

    make crossings

The target netlists the schematics, draws the core, and calls `signoff sim` once per crossing corner with all
nine benches, `--samples 0 -j 2` and its own output folder `build/crossings/CORNER`. What each call prints is
kept in `build/crossings/CORNER.log`. Every corner runs, and the target fails if any call missed a row or could
not run, so a miss shows as a failed target and is written down here.

`--corner` replaces each row's own corner list, so rows such as float, which name tt, ss and ff, run at the
crossing (function_tt too). `--samples 0` leaves out every row that draws mismatch samples, so the configuration
adds nominal copies of those rows with the locked limits (float_nominal, eoc_nominal, cc_nominal,
trickle_nominal, detector_nominal). Their limits are copies and must follow the locked file. eoc_edges has no
nominal copy, so its figure is given below without a verdict.

## Results

The figures come from `make crossings` run on 2026-12-24 from 04:23 to 04:52 UTC on the circuits and benches of
commit ad6453c (the tracking mode, kc_uvlo and the shortened benches), with the extracted kc_core (capacitance
only) and the schematics of the other blocks, nominal devices. wakeup_time is a stretch row, printed but gating
nothing. The tracked rows that draw samples (track_cc, track_trickle, track_float, track_eoc) have no nominal
copies, so their figures are given without a verdict, as eoc_edges is.

| bench | figure | row | limit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| buffer | pm_deg | buffer_pm | at least 60 deg | 66.84, met | 80.00, met | 76.55, met | 72.48, met |
| buffer | gain_db | buffer_gain | at least 80 dB | 111.4, met | 94.80, met | 108.9, met | 95.76, met |
| detector | vtrip_v | detector_nominal | 2.94 to 3.06 V | 2.9956, met | 2.9959, met | 2.9964, met | 2.9952, met |
| current | icc_ma | cc_nominal | 1.7 to 2.3 mA | 1.947 to 2.009, met | 1.858 to 1.979, met | 1.899 to 1.973, met | 1.897 to 2.004, met |
| current | itrickle_ma | trickle_nominal | 0.15 to 0.25 mA | 0.2048, met | 0.1958, met | 0.1968, met | 0.2034, met |
| current | track_icc_ma | (track_cc, sampled) | 1.7 to 2.3 mA | 1.899 to 1.939 | 1.845 to 1.954 | 1.881 to 1.937 | 1.861 to 1.955 |
| current | track_itrickle_ma | (track_trickle, sampled) | 0.15 to 0.25 mA | 0.1915 | 0.1920 | 0.1911 | 0.1924 |
| wakeup | icharge_ma | wakeup | 1.7 to 2.3 mA | 1.991, met | 1.957, met | 1.950, met | 1.988, met |
| wakeup | t_wake_us | wakeup_time | at most 50 us | **233.4, missed** | **170.3, missed** | **232.1, missed** | **168.1, missed** |
| wakeup | icharge418_ma | restart | at least 0.26 mA | 0.625, met | 0.542, met | 0.603, met | 0.575, met |
| wakeup | icharge4195_ma | restart_near | at least 0.14 mA | 0.317, met | 0.303, met | 0.302, met | 0.338, met |
| drain | idrain_ua | drain | at most 2 uA | 1.1e-04, met | 3.6e-04, met | 1.1e-04, met | 3.6e-04, met |
| powerdown | ivin_ua | pd_vin | at most 1 uA | 9.7e-04, met | 1.8e-03, met | 5.2e-04, met | 2.9e-03, met |
| powerdown | ibat_ua | pd_cell | at most 2 uA | 2.4e-06, met | 5.2e-05, met | 2.0e-05, met | 3.1e-05, met |
| float | vfloat_v | float_nominal | 4.175 to 4.225 V | 4.2024, met | 4.2038, met | 4.2023, met | 4.2057, met |
| float | shift_mv | float_ramp | at most 2 mV | 1.004, met | 0.949, met | 0.915, met | 1.046, met |
| float | ieoc_ma | eoc_nominal | 0.14 to 0.26 mA | 0.1788, met | 0.1779, met | 0.1692, met | 0.1881, met |
| float | ioff_ua | eoc_off | at most 1 uA | 0, met | 0, met | 0, met | 0, met |
| float | rearm_mv | rearm | at least 15 mV | 45.57, met | 55.92, met | 44.91, met | 58.41, met |
| float | eoc_edges | (eoc_edges, sampled) | exactly 3 | 3 | 3 | 3 | 3 |
| float | track_float_v | (track_float, sampled) | 4.175 to 4.225 V | 4.202 | 4.204 | 4.202 | 4.204 |
| float | track_eoc_ma | (track_eoc, sampled) | 0.14 to 0.26 mA | 0.1714 | 0.1791 | 0.1700 | 0.1809 |
| float | track_headroom_v | (printed) | | 0.472 | 0.390 | 0.351 | 0.522 |
| charge | phases | function, function_tt | at least 4 | 4, met | 4, met | 4, met | 4, met |
| track | vset_v | vset | -0.1 to 0.1 V | 3.2 to 39.1 mV, met | -51.1 to 11.4 mV, met | **-90.4** to 4.9 mV, met | 6.8 to **95.3** mV, met |
| track | en_falls | track_hold | 0 | 0, met | 0, met | 0, met | 0, met |
| track | step_pct | track_step | -10 to 10 % | -0.014 to 0.007, met | -0.008 to 0.034, met | -0.012 to 0.046, met | -0.010 to 0.003, met |
| track | iq_track_ua | quiescent_track | at most 60 uA | 31.3, met | 33.4, met | 33.6, met | 31.2, met |

Every row is met at every crossing except the stretch row wakeup_time, which misses at the locked corners too
and stands in signoff/pending. In the charge bench the trickle phase reads 0.194 to 0.203 mA and the end of
charge 0.145 to 0.169 mA over the four crossings.

vset is met with only 10 mV to spare at ss_passive_low and 5 mV at ff_passive_high, on nominal devices. V_HR is
50 nA times a res_high_po resistance, and these two crossings pair the resistor corner with the other transistor
corner: low resistors at ss, 0 C give V_HR near 0.36 V (VIN - BAT at end of charge 0.35 V), high resistors at
ff, 70 C near 0.54 V, against the 0.45 V that the row's figure takes. The locked corners keep the resistor
corner with its transistor corner and read -51 to +39 mV. The tracked charge currents hold at both, as above.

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
