"""Short tests of the charge bench's phase count on waveforms with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phases  # noqa: E402

HEADER = " ".join(phases.COLUMNS)


def charge(trickle=0.2e-3, constant=2.0e-3, fired=0.2e-3, off=0.0, pulse_at=None, tail=1.0, dt=2e-6):
    """A clean charge of 1 uF: trickle to 3.04 V, constant current to 4.2 V, a taper, then end of charge."""
    rows, t, v, eoc_high = [], 0.0, 2.8, False
    capacitance, step_time, end_time = 1e-6, None, None
    while True:
        if end_time is not None:
            current = off
        elif v < 3.04 and step_time is None:
            current = trickle
        elif v < 4.19:
            current = constant
            step_time = step_time or t
        else:
            current = max(fired * 0.98, current * 0.97)
            if current <= fired:
                end_time = t
        eoc = 5.0 if (end_time is not None or (pulse_at and pulse_at <= t < pulse_at + 4e-6)) else 0.0
        trk = v if step_time is None else 0.0
        rows.append((t, v + 2 * current, current, eoc, trk, 5.0))
        v += current * dt / capacitance
        t += dt
        if end_time is not None and t > end_time + tail * (end_time - step_time):
            return rows


def write(tmp_path, rows, name="charge.dat"):
    path = tmp_path / name
    path.write_text(HEADER + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows) + "\n")
    return path


def count(tmp_path, rows):
    return phases.phases(phases.read(write(tmp_path, rows)))


def test_clean_charge_holds_four_phases(tmp_path):
    number, figures = count(tmp_path, charge())
    assert number == 4
    assert figures["ieoc_ma"] == pytest.approx(0.2, rel=0.05)
    assert figures["itrickle_ma"] == pytest.approx(0.2, rel=0.01)


def test_trickle_at_twice_the_current_fails_one_phase(tmp_path):
    number, figures = count(tmp_path, charge(trickle=0.4e-3))
    assert number == 3 and figures["trickle_ok"] == 0


def test_constant_current_at_half_fails(tmp_path):
    number, figures = count(tmp_path, charge(constant=1.0e-3))
    assert figures["cc_ok"] == 0 and number == 3


def test_eoc_pulse_in_constant_current_fails(tmp_path):
    number, figures = count(tmp_path, charge(pulse_at=1.5e-3))
    assert figures["cc_ok"] == 0


def test_leak_after_end_of_charge_fails(tmp_path):
    number, figures = count(tmp_path, charge(off=5e-6))
    assert figures["eoc_ok"] == 0 and figures["icell_after_ua"] == pytest.approx(5, rel=0.01)


def test_run_too_short_after_end_of_charge_fails(tmp_path):
    number, figures = count(tmp_path, charge(tail=0.2))
    assert figures["eoc_ok"] == 0


def test_swapped_eoc_edge_fails(tmp_path):
    rows = [(t, v, i, 5.0 - eoc, trk, vin) for t, v, i, eoc, trk, vin in charge()]
    number, figures = count(tmp_path, rows)
    assert figures["eoc_ok"] == 0 and figures["cc_ok"] == 0


def test_garbled_and_missing_inputs_fail(tmp_path):
    script = ROOT / "benches" / "phases.py"
    for path in (ROOT / "tests/cases/charge_garbled.dat", ROOT / "tests/cases/charge_columns.dat", tmp_path / "absent.dat"):
        result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
        assert result.returncode != 0 and "phases =" not in result.stdout
