import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cost  # noqa: E402


def run_folder(root, relative, start, stop):
    folder = root / relative
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))
    return folder


def test_known_durations_add_up_by_bench(tmp_path):
    run_folder(tmp_path, "spec/float/tt", 1000.0, 1010.0)
    run_folder(tmp_path, "spec/float/tt_sample_1", 2000.0, 2030.0)
    run_folder(tmp_path, "spec/drain/ss", 3000.0, 3002.0)
    found = cost.runs(tmp_path)
    totals = {}
    for group, bench, seconds in found:
        totals[group, bench] = totals.get((group, bench), 0) + seconds
    assert totals == {("rows", "float"): pytest.approx(40.0), ("rows", "drain"): pytest.approx(2.0)}


def test_fault_runs_form_their_own_group(tmp_path):
    run_folder(tmp_path, "spec/detector/tt", 0.0, 5.0)
    run_folder(tmp_path, "faults/kc_det_divider_unit/spec/detector/tt", 10.0, 17.0)
    groups = sorted((group, bench, seconds) for group, bench, seconds in cost.runs(tmp_path))
    assert groups == [("fault kc_det_divider_unit", "detector", pytest.approx(7.0)),
                      ("rows", "detector", pytest.approx(5.0))]


@pytest.mark.parametrize("first, second", [(("a", 50.0), ("b", 5.0)), (("a", 5.0), ("b", 50.0))])
def test_table_puts_the_costliest_bench_first_in_either_order(tmp_path, first, second):
    for bench, seconds in (first, second):
        run_folder(tmp_path, f"spec/{bench}/tt", 100.0, 100.0 + seconds)
    lines = cost.table(cost.runs(tmp_path))
    costliest = max((first, second), key=lambda pair: pair[1])[0]
    assert lines[2].startswith(f"| rows | {costliest} | 1 |")
    assert lines[-1] == "| all | | 2 | 55 |"


def test_no_run_folders_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cost.NoRuns):
        cost.runs(tmp_path)


def test_run_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "float" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(cost.NoRuns):
        cost.runs(tmp_path)
