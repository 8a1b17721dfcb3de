"""Short tests of the efficiency bench's phases and energy integrals on records with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agree  # noqa: E402
import energy  # noqa: E402
import lco_ocv  # noqa: E402
import simrun  # noqa: E402

CASES = ROOT / "tests" / "cases"
EDGE = 1e-3
IQ = 30e-6


def record(cc_start=2.0e-3, cc_end=2.0e-3, wake=10.0, trickle_end=1010.0, cv_start=3010.0, end=4010.0):
    """PD until wake, trickle at 0.2 mA and 2.8 V, constant current at 3.7 V, a linear taper to 0.2 mA at 4.2 V,
    then end of charge. Every step takes 1 ms."""
    points = []

    def state(t):
        if t < wake:
            return 0.0, 2.8, 5.0, 2.8, 0.0
        if t < trickle_end:
            return 0.2e-3, 2.8, 0.0, 2.8, 0.2e-3 + IQ
        if t < cv_start:
            current = cc_start + (cc_end - cc_start) * (t - trickle_end) / (cv_start - trickle_end)
            return current, 3.7, 0.0, 0.0, current + IQ
        if t < end:
            current = cc_end + (0.2e-3 - cc_end) * (t - cv_start) / (end - cv_start)
            return current, 4.2, 0.0, 0.0, current + IQ
        return 0.0, 4.2, 5.0, 0.0, IQ

    times = [0.0]
    for edge in (wake, trickle_end, cv_start, end):
        times += [edge - EDGE, edge]
    times += [end + 100.0]
    times = sorted(set(times + [t * 10.0 for t in range(int(end / 10) + 1)]))
    for t in times:
        cell, bat, eoc, trk, vin_current = state(t + EDGE / 2 if t in (wake - EDGE, trickle_end - EDGE) else t)
        points.append((t, cell, bat, eoc, 5.0, trk, -vin_current))
    return {name: [p[i] for p in points] for i, name in enumerate(energy.COLUMNS)}


def write(path, rec):
    lines = [" ".join(energy.COLUMNS)]
    for values in zip(*(rec[name] for name in energy.COLUMNS)):
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_integral_of_a_ramp_with_cut_ends():
    time, values = [0.0, 1.0, 3.0], [0.0, 2.0, 2.0]
    assert energy.integral(time, values, 0.0, 3.0) == pytest.approx(5.0)
    assert energy.integral(time, values, 0.5, 2.0) == pytest.approx(0.75 + 2.0)
    with pytest.raises(ValueError):
        energy.integral(time, values, 2.0, 1.0)


def test_crossing_directions():
    time, signal = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert energy.crossing(time, signal, 0.5, rising=True) == pytest.approx(0.5)
    assert energy.crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5)
    assert energy.crossing(time, signal, 0.5, rising=True, start=1.0) == pytest.approx(2.5)
    assert energy.crossing(time, signal, 2.0, rising=True) is None


def test_phases_and_energies_known_answer():
    result = energy.energies(record())
    wake, trickle_end = result["phases"]["trickle"]
    cv_start, end = result["phases"]["constant_voltage"]
    # EOC and TRK cross half way through their 1 ms steps
    assert wake == pytest.approx(10.0 - EDGE / 2, abs=1e-6)
    assert trickle_end == pytest.approx(1010.0 - EDGE / 2, abs=1e-6)
    taper = 1000.0 * (0.05 * 2.0e-3) / (2.0e-3 - 0.2e-3)
    assert cv_start == pytest.approx(3010.0 + taper, rel=1e-9)
    assert end == pytest.approx(4010.0 - EDGE / 2, abs=1e-6)
    assert result["phases"]["constant_current"] == (trickle_end, cv_start)

    assert result["trickle"][0] == pytest.approx(2.8 * 0.2e-3 * 1000.0, rel=1e-5)
    assert result["trickle"][1] == pytest.approx(5.0 * (0.2e-3 + IQ) * 1000.0, rel=1e-5)
    cc_cell = 3.7 * 2.0e-3 * 2000.0 + 4.2 * 0.5 * (2.0e-3 + 1.9e-3) * taper
    assert result["constant_current"][0] == pytest.approx(cc_cell, rel=1e-5)
    cv_cell = 4.2 * 0.5 * (1.9e-3 + 0.2e-3) * (1000.0 - taper)
    assert result["constant_voltage"][0] == pytest.approx(cv_cell, rel=1e-5)
    total_vin = 5.0 * (IQ * 4000.0 + 0.2e-3 * 1000.0 + 2.0e-3 * 2000.0 + 0.5 * (2.0e-3 + 0.2e-3) * 1000.0)
    assert result["total"][1] == pytest.approx(total_vin, rel=1e-5)
    assert result["total"][0] == pytest.approx(result["trickle"][0] + cc_cell + cv_cell, rel=1e-5)
    phases = ("trickle", "constant_current", "constant_voltage")
    assert result["total"][0] == pytest.approx(sum(result[name][0] for name in phases), rel=1e-12)


@pytest.mark.parametrize("cc_start, cc_end", [(1.9e-3, 2.0e-3), (2.0e-3, 1.9e-3)])
def test_constant_voltage_starts_from_the_peak_in_either_order(cc_start, cc_end):
    # the peak is at the end of constant current in one order and at its start in the other; the taper from the
    # end value must cross 95 % of the larger one
    result = energy.energies(record(cc_start=cc_start, cc_end=cc_end))
    threshold = energy.CV_SHARE * 2.0e-3
    expected = 3010.0 + 1000.0 * (cc_end - threshold) / (cc_end - 0.2e-3) if cc_end > threshold else None
    if expected is None:
        # the current is below 95 % of the peak before the taper, on the constant-current slope itself
        expected = 1010.0 + 2000.0 * (cc_start - threshold) / (cc_start - cc_end)
    assert result["phases"]["constant_voltage"][0] == pytest.approx(expected, rel=1e-6)


def test_read_record_round_trip(tmp_path):
    rec = record()
    write(tmp_path / "charge.dat", rec)
    back = energy.read_record(tmp_path / "charge.dat")
    assert back["time"] == pytest.approx(rec["time"])
    assert back["i(vvin)"] == pytest.approx(rec["i(vvin)"])


@pytest.mark.parametrize("name", ["energy_garbled.dat", "energy_no_vin.dat", "energy_short_line.dat", "missing.dat"])
def test_bad_records_fail(name):
    with pytest.raises(energy.RecordError):
        energy.read_record(CASES / name)


def test_record_without_constant_current_fails():
    with pytest.raises(energy.RecordError):
        energy.energies(energy.read_record(CASES / "energy_no_cv.dat"))


def test_supply_sign_swapped_fails():
    rec = record()
    rec["i(vvin)"] = [-value for value in rec["i(vvin)"]]
    with pytest.raises(energy.RecordError):
        energy.energies(rec)


def test_no_end_of_charge_fails():
    rec = record()
    rec["v(eoc)"] = [5.0 if t < 10.0 else 0.0 for t in rec["time"]]
    with pytest.raises(energy.RecordError):
        energy.energies(rec)


def test_figures_last_value_and_failures():
    text = "x = 1\nvfloat_v = 4.2\nnoise\nvfloat_v = 4.201\nieoc_ma = 0.18\n"
    assert simrun.figures(text, ("vfloat_v", "ieoc_ma")) == {"vfloat_v": 4.201, "ieoc_ma": 0.18}
    with pytest.raises(simrun.SimulationError):
        simrun.figures(text, ("vfloat_v", "shift_mv"))
    with pytest.raises(simrun.SimulationError):
        simrun.figures("vfloat_v = 4.2x\n", ("vfloat_v",))


def test_model_swap_needs_the_instance():
    circuit = ["rs bat cell 2", "xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg"]
    assert simrun.as_model(circuit)[1] == "ndut vin 0 bat vbg ibias pd chen eoc trk vset kcm"
    with pytest.raises(simrun.SimulationError):
        simrun.as_model(["rs bat cell 2"])


def test_model_swap_drops_initial_conditions_on_inner_nets():
    circuit = [".ic v(eoc)=0 v(trk)=0", ".ic v(xdut.xcharger.en)={vdd} v(xdut.xcharger.enb)=0",
               "xdut vin 0 bat vbg ibias pd chen eoc trk vset kinchg"]
    assert simrun.as_model(circuit) == [".ic v(eoc)=0 v(trk)=0",
                                        "ndut vin 0 bat vbg ibias pd chen eoc trk vset kcm"]


def test_log_check_passes_an_operating_point_found_after_gmin_stepping():
    simrun.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nx = 1\n", "deck")


@pytest.mark.parametrize("text", ["Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                                  "Warning: source stepping failed\nNote: Transient op started\n",
                                  "meas tran x when v(a)=1 failed\n", "Error: no such vector\n",
                                  "doAnalyses: TRAN:  Timestep too small\n"])
def test_log_check_refuses(text):
    with pytest.raises(simrun.SimulationError):
        simrun.check_log(text, "deck")


@pytest.mark.parametrize("line", ["xdut vin 0 bat vbg ibias pd chen eoc trk kinchg",
                                  "xdut vin 0 bat vbg ibias pd chen eoc trk vset vset kinchg"])
def test_model_swap_needs_every_pin(line):
    with pytest.raises(simrun.SimulationError, match="nodes"):
        simrun.as_model([line])


def test_every_bench_instance_fits_the_model():
    for bench in sorted((ROOT / "benches").glob("*.sp")):
        circuit = bench.read_text().splitlines()
        if any(line.lower().startswith("xdut ") and line.split()[-1] == "kinchg" for line in circuit):
            assert simrun.as_model(circuit), bench.name


def test_model_top_without_supply_drops_only_the_vin_source():
    env = {"corner": "tt", "header": "header.spice", "vdd": 5.0}
    with_supply = simrun.model_top(env, "t", {"g": 2e4})
    assert with_supply[-1].endswith("benches/drive.inc")
    assert ".model kcm kinchg g=20000" in with_supply
    without = simrun.model_top(env, "t", {"g": 2e4}, supply=False)
    lines = [line.split()[0] for line in without if line.strip() and not line.startswith("*")]
    assert "vvin" not in lines and ".include" in lines
    assert {"vbg0", "rbg", "iibias", "vchen0", "rchen", "ceoc", "ctrk"} <= set(lines)


# LiCoO2/graphite table

def test_lco_table_in_the_model_is_the_generated_one():
    assert subprocess.run([sys.executable, str(ROOT / "model/lco_ocv.py"), "--check"]).returncode == 0


def test_lco_open_circuit_voltage_runs_from_empty_to_full():
    # both electrodes at their published limits: 2.70 V empty and 4.17 V full, rising all the way
    assert lco_ocv.ocv(0.0) == pytest.approx(2.7010, abs=1e-4)
    assert lco_ocv.ocv(1.0) == pytest.approx(4.1715, abs=1e-4)
    values = [lco_ocv.ocv(s) for s in lco_ocv.POINTS]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert lco_ocv.positive(0.5) - lco_ocv.negative(0.5) > 3.5


def test_lco_table_check_catches_a_stale_table(tmp_path, monkeypatch):
    model = tmp_path / "kinchg.va"
    model.write_text((ROOT / "model/kinchg.va").read_text().replace("3.8229", "3.8230"))
    monkeypatch.setattr(lco_ocv, "MODEL", model)
    monkeypatch.setattr(sys, "argv", ["lco_ocv.py", "--check"])
    assert lco_ocv.main() == 1
    model.write_text("module kinchg_lco;\nendmodule\n")
    with pytest.raises(SystemExit):
        lco_ocv.main()


def test_efficiency_of_the_known_charge():
    result = energy.energies(record())
    into_cell, from_vin = result["total"]
    assert energy.efficiency_pct(result) == pytest.approx(100 * into_cell / from_vin)
    assert 60 < energy.efficiency_pct(result) < 80


@pytest.mark.parametrize("model, transistors", [(4.2014, 4.2028), (4.2028, 4.2014)])
def test_float_difference_in_either_order(model, transistors):
    assert agree.difference_mv(model, transistors) == pytest.approx(1.4)


@pytest.mark.parametrize("model, transistors", [(4.2e-3, 4.2028), (4.2014, 0.0)])
def test_float_difference_refuses_readings_not_in_volts(model, transistors):
    with pytest.raises(simrun.SimulationError):
        agree.difference_mv(model, transistors)


def test_model_wakes_on_the_float_stimulus_30_mv_below_float():
    circuit, _ = simrun.bench_parts("float.sp")
    woken = agree.wake_near_float(simrun.as_model(circuit))
    assert "vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)" in woken
    assert any(line.startswith("vocv ocv 0 pwl(0 4.17 0.3m 4.17 1.05m 4.23 ") for line in woken)
    assert not any(line.startswith(".ic ") for line in woken)
    with pytest.raises(simrun.SimulationError):
        agree.wake_near_float(["rs bat cell 2"])
