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

The target netlists the schematics and then calls `signoff sim` once per crossing corner with all eight benches,
`--samples 0 -j 2` and its own output folder `build/crossings/CORNER`. What each call prints goes to
`build/crossings/CORNER.log` and its exit code to `CORNER.rc`. `crossings/collect.py` then gathers the figures
and the row verdicts that signoff printed into `build/crossings/summary.txt`, which ends with the missed rows.
On two cores the target takes about 2.5 minutes.

A missed row is a result and not a failure of the target, which exits 0 and lists the row in the summary. The
target fails when a run can't be read, for example a missing log, an ngspice error, a row that signoff could not
measure, a bench that printed nothing, a line the collector does not recognise, or an exit code that the printed
verdicts do not explain.

A few things about `signoff sim` are worth knowing here:

- `--corner` replaces each row's own corner list, so rows such as float, which name tt, ss and ff, run at the
  crossing. This also runs function_tt (a tt-only row) at the crossings, on the same figure as function.
- `--samples 0` leaves out every row that draws mismatch samples. The bench still prints its figures, but signoff
  gives those rows no verdict. The configuration therefore adds nominal copies of these rows with the locked
  limits and no samples (float_nominal, eoc_nominal, cc_nominal, trickle_nominal, detector_nominal). Their
  limits are copies and must be changed by hand if the locked file ever changes.
- One call judges a row over all its runs and reports the worst, which is why each crossing gets its own call.

## Results

The figures below come from `make crossings` run on 2026-12-23 at 01:04 UTC on the schematic netlists of commit
cde7913. The run was made in a clean clone of that commit with the crossing files added, because the working
tree held other uncommitted design edits at the time. Each entry gives signoff's figure and verdict. Where a
bench prints several values for one row, the range is given (current prints icc_ma at 3.1, 3.55 and 4.0 V).
wakeup_time is a stretch row, which is printed but gates nothing.

| bench | figure | row | limit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| buffer | pm_deg | buffer_pm | at least 60 deg | **59.73, missed** | 80.62, met | 76.84, met | 65.93, met |
| buffer | gain_db | buffer_gain | at least 80 dB | 111.4, met | 94.80, met | 108.9, met | 95.76, met |
| detector | vtrip_v | detector_nominal | 2.94 to 3.06 V | 2.996, met | 2.996, met | 2.996, met | 2.995, met |
| detector | vtrip_rise_v | none | | 3.040 | 3.040 | 3.040 | 3.040 |
| current | icc_ma | cc_nominal | 1.7 to 2.3 mA | 2.066 to 2.132, met | 1.941 to 2.068, met | 1.978 to 2.054, met | 2.019 to 2.134, met |
| current | itrickle_ma | trickle_nominal | 0.15 to 0.25 mA | 0.2234, met | 0.2161, met | 0.2100, met | 0.2336, met |
| current | well_mv | none | | -0.024 | -0.040 | -0.036 | -0.027 |
| current | eoc_peak_v | none | | 3.9e-08 | 5.2e-08 | 3.4e-08 | 6.4e-08 |
| wakeup | icharge_ma | wakeup | 1.7 to 2.3 mA | 2.113, met | 2.045, met | 2.030, met | 2.117, met |
| wakeup | t_wake_us | wakeup_time | at most 50 us | 42.44, met | 38.28, met | 40.29, met | 39.82, met |
| wakeup | icharge418_ma | restart | at least 0.26 mA | 0.6614, met | 0.5623, met | 0.6268, met | 0.6027, met |
| drain | idrain_ua | drain | at most 2 uA | 1.2e-04, met | 3.5e-04, met | 1.2e-04, met | 3.5e-04, met |
| powerdown | ivin_ua | pd_vin | at most 1 uA | 5.8e-04, met | 1.5e-03, met | 3.7e-04, met | 2.2e-03, met |
| powerdown | ibat_ua | pd_cell | at most 2 uA | 8.1e-06, met | 3.3e-05, met | 9.1e-06, met | 1.1e-05, met |
| float | vfloat_v | float_nominal | 4.175 to 4.225 V | 4.2009, met | 4.2017, met | 4.2008, met | 4.2019, met |
| float | shift_mv | float_ramp | at most 2 mV | 0.920, met | 0.714, met | 0.756, met | 0.650, met |
| float | ieoc_ma | eoc_nominal | 0.14 to 0.26 mA | 0.2239, met | 0.2155, met | 0.2025, met | 0.2521, met |
| float | ioff_ua | eoc_off | at most 1 uA | 0, met | 0, met | 0, met | 0, met |
| float | rearm_mv | rearm | at least 15 mV | 49.53, met | 59.31, met | 46.27, met | 67.39, met |
| charge | phases | function | at least 4 | 4, met | 4, met | 4, met | 4, met |
| charge | ieoc_ma | none | | 0.2015 | 0.1986 | 0.1870 | 0.2364 |
| charge | icc_max_ma | none | | 2.131 | 2.067 | 2.053 | 2.134 |

One row missed in the nominal run. buffer_pm at ss_cold_hv reads 59.73 deg against at least 60 deg, 0.27 deg
short. For comparison, the same bench reads 70.32 deg at tt, 64.74 deg at ss and 78.41 deg at ff
(`signoff sim crossings/kinchg_crossings.toml buffer --corner tt,ss,ff --samples 0`, same commit). Every other
row is met at every crossing, and the charge bench holds all four phases at each of them.

## Sampled rows near their limits

Three nominal figures sit close to a limit: eoc_nominal at ff_passive_high (0.2521 mA against at most 0.26 mA)
and cc_nominal at ss_cold_hv and ff_passive_high (up to 2.13 mA against at most 2.3 mA). At these two crossings
the locked rows were also run with their own 10 fixed-seed samples, by hand and outside the target, on the same
commit on 2026-12-23 at about 00:55 UTC:

    signoff sim crossings/kinchg_crossings.toml float current --corner ff_passive_high -j 2 --out build/crossings/samples/ff_passive_high
    signoff sim crossings/kinchg_crossings.toml current --corner ss_cold_hv -j 2 --out build/crossings/samples/ss_cold_hv

Note that the next `make crossings` removes these folders along with the rest of `build/crossings`.

| crossing | row | limit | 10 samples | verdict |
|---|---|---|---|---|
| ff_passive_high | float | 4.175 to 4.225 V | 4.1945 to 4.2101 V | met |
| ff_passive_high | eoc | 0.14 to 0.26 mA | 0.2358 to 0.2764 mA | **missed**, samples 3 (0.2764 mA) and 5 (0.2704 mA) over |
| ff_passive_high | cc | 1.7 to 2.3 mA | 1.840 to 2.281 mA | met |
| ff_passive_high | trickle | 0.15 to 0.25 mA | 0.2100 to 0.2435 mA | met |
| ss_cold_hv | cc | 1.7 to 2.3 mA | 1.864 to 2.2935 mA | met, 6.5 uA inside at sample 3 |
| ss_cold_hv | trickle | 0.15 to 0.25 mA | 0.1955 to 0.2338 mA | met |

eoc misses at ff_passive_high in 2 of its 10 samples, the worst by 16.4 uA (6.3 %). This is the same spread as
the pending eoc row at ff (0.235 to 0.276 mA), where the passives are low. cc holds at ss_cold_hv, but only by
6.5 uA in its worst sample.

## Summary of misses

| crossing | row | run | figure | limit | short by |
|---|---|---|---|---|---|
| ss_cold_hv | buffer_pm | nominal | 59.73 deg | at least 60 deg | 0.27 deg |
| ff_passive_high | eoc | 10 samples | 0.2764 mA (worst of 2 over) | at most 0.26 mA | 16.4 uA |
