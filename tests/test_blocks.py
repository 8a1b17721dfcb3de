"""Short tests of the helpers that read the block runs for the behavioural model."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

KEY_NAMES = blocks.KEYS + blocks.PASS_KEYS + blocks.UVLO_KEYS + blocks.TRACK_KEYS
CORE_COLUMNS = ["time", "v(ref)", "v(bats)", "i(vrep)", "v(eoc)", "v(vin)"]
TRIANGLE = ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0])


def table_text(rows, names=("time", "v(x)")):
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"


# tables

def test_core_edge_table_reads_every_column():
    wave = blocks.read_table((CASES / "blocks_core_edge.dat").read_text(), CORE_COLUMNS)
    assert list(wave) == CORE_COLUMNS
    assert len(wave["time"]) == 61
    assert wave["time"][0] == pytest.approx(1.5096250242e-02, rel=1e-12)
    assert wave["v(bats)"][0] == pytest.approx(4.2009621732, rel=1e-9)
    assert wave["v(vin)"][-1] == 5.0


def test_core_edge_reads_the_end_of_charge_ratio():
    wave = blocks.read_table((CASES / "blocks_core_edge.dat").read_text(), CORE_COLUMNS)
    level = [eoc / vin for eoc, vin in zip(wave["v(eoc)"], wave["v(vin)"])]
    rises = blocks.crossings(wave["time"], level, 0.5, True)
    assert blocks.crossings(wave["time"], level, 0.5, False) == []
    assert len(rises) == 1
    assert 1.5096250441e-02 < rises[0] < 1.5096250448e-02
    # I_OUT at the edge itself, over the saturated output current of the tt run that wrote the excerpt
    ratio = blocks.interpolate(wave["time"], wave["i(vrep)"], rises[0]) / 1.01797e-07
    assert ratio == pytest.approx(0.0952, abs=0.0005)
    assert blocks.interpolate(wave["time"], wave["v(bats)"], rises[0]) == pytest.approx(4.20096, abs=1e-5)


def test_cut_off_table_fails():
    with pytest.raises(blocks.BlockError, match="fields"):
        blocks.read_table((CASES / "blocks_core_garbled.dat").read_text(), CORE_COLUMNS)


@pytest.mark.parametrize("text", [
    "",
    "time v(y)\n0 1\n1 2\n",
    "time v(x)\n0 1\n",
    "time v(x)\n0 1\n1 two\n",
    "time v(x)\n0 1\n1 nan\n",
    "time v(x)\n0 1\n2 2\n1 3\n",
])
def test_bad_tables_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(text, ["time", "v(x)"])


# name = value lists

def test_values_list_reads_every_key():
    values = blocks.read_values((CASES / "blocks_values.txt").read_text(), blocks.KEYS)
    assert set(values) == set(blocks.KEYS)
    assert values["kref"] == 3.50074
    assert values["it_a"] == 9.89481e-08
    assert values["vdet_fall"] < values["vdet_rise"]


def test_values_list_with_a_key_missing_fails():
    with pytest.raises(blocks.BlockError, match="iq_a"):
        blocks.read_values((CASES / "blocks_values_missing.txt").read_text(), blocks.KEYS)


def test_garbled_values_list_fails():
    with pytest.raises(blocks.BlockError, match="keoc"):
        blocks.read_values((CASES / "blocks_values_garbled.txt").read_text(), blocks.KEYS)


@pytest.mark.parametrize("text", ["kref = 1\nkref = 2\n", "kref = 1\ng = 2\n", "kref = inf\n", "kref 1\n"])
def test_bad_values_lists_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_values(text, ["kref"])


# crossings and averages

def test_crossings_tell_rising_from_falling():
    assert blocks.crossings(*TRIANGLE, 0.25, True) == [pytest.approx(0.25)]
    assert blocks.crossings(*TRIANGLE, 0.25, False) == [pytest.approx(1.75)]
    assert blocks.crossings(*TRIANGLE, 1.5, True) == []


def test_crossings_of_a_sine_come_in_order():
    times = [n * 1e-3 for n in range(2001)]
    values = [math.sin(2 * math.pi * t) for t in times]
    assert blocks.crossings(times, values, 0.5, True) == [pytest.approx(1 / 12, abs=1e-6),
                                                         pytest.approx(13 / 12, abs=1e-6)]
    assert blocks.crossings(times, values, 0.5, False) == [pytest.approx(5 / 12, abs=1e-6),
                                                          pytest.approx(17 / 12, abs=1e-6)]


def test_interpolate_inside_and_outside():
    assert blocks.interpolate(*TRIANGLE, 0.5) == pytest.approx(0.5)
    assert blocks.interpolate(*TRIANGLE, 1.25) == pytest.approx(0.75)
    assert blocks.interpolate(*TRIANGLE, 2.0) == 0.0
    with pytest.raises(blocks.BlockError):
        blocks.interpolate(*TRIANGLE, 2.1)
    with pytest.raises(blocks.BlockError):
        blocks.interpolate(*TRIANGLE, -0.1)


def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 0.3, 1.1, 2.0]
    assert blocks.mean(times, times, 0.5, 1.5) == pytest.approx(1.0)
    assert blocks.mean(times, [3.0] * 4, 0.2, 1.9) == pytest.approx(3.0)
    with pytest.raises(blocks.BlockError):
        blocks.mean(times, times, 1.5, 1.5)


@pytest.mark.parametrize("ripple", [(1.0, 1.0005), (1.0005, 1.0)])
def test_settled_mean_passes_a_small_ripple_either_way(ripple):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, ripple[0], ripple[1], 1.0]
    assert blocks.settled_mean(times, values, 0.5, 2.5, 1e-3, "x") == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("swing", [(1.0, 1.01), (1.01, 1.0), (0.99, 1.0)])
def test_settled_mean_fails_a_moving_waveform_either_way(swing):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, swing[0], swing[1], 1.0]
    with pytest.raises(blocks.BlockError, match="not settled"):
        blocks.settled_mean(times, values, 0.5, 2.5, 1e-3, "x")


# the tanh fit

def tanh_curve(kappa, lnr, thermal_voltage, differences):
    return [max(0.0, math.tanh((kappa * d / thermal_voltage + lnr) / 2)) for d in differences]


def test_fit_recovers_kappa_and_ln_r():
    thermal_voltage = 0.025865
    differences = [-0.02 + n * 1e-4 for n in range(1601)]
    ratios = tanh_curve(0.54, math.log(11 / 9), thermal_voltage, differences)
    kappa, lnr = blocks.fit_atanh(differences, ratios, thermal_voltage)
    assert kappa == pytest.approx(0.54, rel=1e-9)
    assert lnr == pytest.approx(math.log(11 / 9), rel=1e-9)


def test_fit_sign_follows_the_input_difference():
    thermal_voltage = 0.025865
    differences = [-0.02 + n * 1e-4 for n in range(1601)]
    ratios = tanh_curve(0.54, 0.2, thermal_voltage, differences)
    kappa, lnr = blocks.fit_atanh([-d for d in differences], ratios, thermal_voltage)
    assert kappa == pytest.approx(-0.54, rel=1e-9)
    assert lnr == pytest.approx(0.2, rel=1e-9)


def test_fit_ignores_points_outside_its_range():
    thermal_voltage = 0.029572
    differences = [n * 1e-3 for n in range(-5, 120)]
    ratios = tanh_curve(0.6, 0.25, thermal_voltage, differences)
    # saturated and cut-off points that follow no tanh must not move the fit
    differences += [0.0, 0.001, 0.2, 0.21]
    ratios += [0.01, 0.03, 0.9, 1.2]
    kappa, lnr = blocks.fit_atanh(differences, ratios, thermal_voltage)
    assert kappa == pytest.approx(0.6, rel=1e-9)
    assert lnr == pytest.approx(0.25, rel=1e-9)


def test_fit_with_too_few_points_fails():
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.fit_atanh([0.01, 0.02, 0.03], [0.2, 0.3, 0.4], 0.025865)
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.fit_atanh([0.01 * n for n in range(20)], [0.9] * 20, 0.025865)


def test_resample_spans_both_ends():
    assert blocks.resample(*TRIANGLE, 0.0, 2.0, 5) == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0])


# pass device at low VSD

def pass_curve(kpass, vpass, levels=blocks.PASS_LEVELS):
    return [1 - kpass * math.exp(-v / vpass) for v in levels]


@pytest.mark.parametrize("kpass, vpass", [(0.8, 0.07), (1.5, 0.088), (0.05, 0.3)])
def test_pass_fit_recovers_the_law(kpass, vpass):
    fitted, decay, error = blocks.fit_pass(list(blocks.PASS_LEVELS), pass_curve(kpass, vpass))
    assert fitted == pytest.approx(kpass, rel=1e-6)
    assert decay == pytest.approx(vpass, rel=1e-6)
    assert error < 1e-8


def test_pass_fit_reports_its_worst_error():
    shares = pass_curve(0.8, 0.07)
    shares[-1] += 0.01
    *_, error = blocks.fit_pass(list(blocks.PASS_LEVELS), shares)
    assert 0.002 < error < 0.01


def test_pass_without_loss_gives_no_law():
    kpass, _, error = blocks.fit_pass([1.0, 0.5, 0.2], [1.0, 0.9995, 1.001])
    assert kpass == 0.0
    assert error == pytest.approx(0.001)


def test_pass_loss_that_grows_with_vsd_fails():
    levels = list(blocks.PASS_LEVELS)
    with pytest.raises(blocks.BlockError):
        blocks.fit_pass(levels, list(reversed(pass_curve(0.8, 0.07))))


@pytest.mark.parametrize("vsd, shares", [
    ([1.0, 0.5], [0.99, 0.9]),
    ([1.0, 0.5, 0.2], [0.99, 0.9]),
    ([1.0, 0.5, 0.2], [0.99, 0.9, -0.1]),
    ([1.0, 0.5, 0.2], [0.99, 1.0, 0.9]),
])
def test_bad_pass_levels_fail(vsd, shares):
    with pytest.raises(blocks.BlockError):
        blocks.fit_pass(vsd, shares)


# kc_track law

def vset_law(cells, v_hr=0.45, v_floor=3.8):
    return [max(cell + v_hr, v_floor) / 2 for cell in cells]


def test_track_law_reads_head_room_and_floor():
    cells = list(blocks.TRACK_LOW + blocks.TRACK_HIGH)
    v_hr, v_floor = blocks.read_track(cells, vset_law(cells, 0.39, 3.81))
    assert v_hr == pytest.approx(0.39, abs=1e-12)
    assert v_floor == pytest.approx(3.81, abs=1e-12)


@pytest.mark.parametrize("drift", [0.04, -0.04])
def test_track_law_with_a_moving_floor_fails_either_way(drift):
    cells = list(blocks.TRACK_LOW + blocks.TRACK_HIGH)
    vset = vset_law(cells)
    vset[1] += drift / 2
    with pytest.raises(blocks.BlockError, match="low cells"):
        blocks.read_track(cells, vset)


@pytest.mark.parametrize("drift", [0.04, -0.04])
def test_track_law_with_a_moving_head_room_fails_either_way(drift):
    cells = list(blocks.TRACK_LOW + blocks.TRACK_HIGH)
    vset = vset_law(cells)
    vset[-1] += drift / 2
    with pytest.raises(blocks.BlockError, match="high cells"):
        blocks.read_track(cells, vset)


def test_track_law_read_at_vin_scale_fails():
    # VSET at V_T rather than V_T/2 puts the floor at 7.6 V and the head room at a cell's voltage
    cells = list(blocks.TRACK_LOW + blocks.TRACK_HIGH)
    with pytest.raises(blocks.BlockError):
        blocks.read_track(cells, [2 * v for v in vset_law(cells)])
    with pytest.raises(blocks.BlockError, match="law"):
        blocks.read_track(cells, [1.9, 1.9] + [(cell + 2.5) / 2 for cell in blocks.TRACK_HIGH])


def test_track_levels_must_match():
    with pytest.raises(blocks.BlockError, match="levels"):
        blocks.read_track([2.6, 3.0, 4.0], [1.9, 1.9])


# UVLO trips

UVLO_COLUMNS = ["time", "v(vin)", "v(en)", "v(bat)", "v(vbg)"]


def test_floor_trips_from_a_ramp():
    wave = blocks.read_table((CASES / "uvlo_ramp.dat").read_text(), UVLO_COLUMNS)
    values = blocks.uvlo_trips("floor", wave, 0.0, 4.0, 8.0)
    assert values["kfloor_rise"] == pytest.approx(3.5 / 1.2, rel=1e-12)
    assert values["kfloor_fall"] == pytest.approx(3.3 / 1.2, rel=1e-12)


def test_cell_trips_from_a_ramp():
    wave = blocks.read_table((CASES / "uvlo_ramp.dat").read_text(), UVLO_COLUMNS)
    values = blocks.uvlo_trips("cell", wave, 0.0, 4.0, 8.0)
    assert values["vok_rise"] == pytest.approx(1.0, abs=1e-12)
    assert values["vok_fall"] == pytest.approx(0.8, abs=1e-12)


def test_chattering_enable_fails():
    wave = blocks.read_table((CASES / "uvlo_chatter.dat").read_text(), UVLO_COLUMNS)
    with pytest.raises(blocks.BlockError, match="rose 2 times"):
        blocks.uvlo_trips("floor", wave, 0.0, 4.0, 8.0)


def test_enable_high_at_the_foot_fails():
    wave = blocks.read_table((CASES / "uvlo_ramp.dat").read_text(), UVLO_COLUMNS)
    with pytest.raises(blocks.BlockError, match="foot"):
        blocks.uvlo_trips("floor", wave, 4.0, 6.0, 8.0)


def test_garbled_uvlo_table_fails():
    with pytest.raises(blocks.BlockError, match="fields"):
        blocks.read_table((CASES / "uvlo_garbled.dat").read_text(), UVLO_COLUMNS)


# instances from the netlist's port lists

def test_bias_and_uvlo_follow_the_port_lists():
    lines = blocks.bias(CASES / "bias_ports.spice", "bats", ibcore="ib")
    bias = lines.index("xbias vin 0 ibias vbg pd chen en enb chg vin ib vin vin utap kc_bias")
    assert lines[bias + 1] == "xuvlo vin 0 bats ibias pd utap kc_uvlo"


def test_instances_take_their_nodes_by_port_name():
    lines = blocks.bias(CASES / "bias_ports_swapped.spice", "cell", iboa="iboa")
    assert "xbias utap vin 0 ibias vbg pd chen en enb chg iboa vin vin vin kc_bias" in lines
    assert "xuvlo cell vin 0 ibias pd utap kc_uvlo" in lines


def test_track_takes_the_ibias_line():
    nets = {"VIN": "vin", "VSS": "0", "BAT": "bat", "VBG": "vbg", "EN": "en", "ENB": "enb", "IBIAS": "ibias",
            "VSET": "vset"}
    assert (blocks.instance(CASES / "bias_ports.spice", "kc_track", "xtrack", nets)
            == "xtrack vin 0 bat vbg en enb ibias vset kc_track")
    del nets["IBIAS"]
    nets["IB"] = "ib"
    with pytest.raises(blocks.BlockError, match="IBIAS"):
        blocks.instance(CASES / "bias_ports.spice", "kc_track", "xtrack", nets)


def test_refbuf_ports_from_its_level():
    nets = {"VIN": "vin", "VSS": "0", "VBG": "vbg", "VREF": "vref", "IB": "iboa", "ENB": "enb"}
    assert (blocks.instance(ROOT / "spice/kc_refbuf.spice", "kc_refbuf", "xref", nets)
            == "xref vin 0 vbg vref iboa enb kc_refbuf")


@pytest.mark.parametrize("name, match", [
    ("bias_ports_cell.spice", "kc_bias has ports"),
    ("bias_ports_no_uvlo.spice", "no kc_uvlo"),
    ("bias_ports_twice.spice", "twice"),
    ("blocks_values.txt", "no kc_bias"),
])
def test_bias_on_other_port_lists_fails(name, match):
    with pytest.raises(blocks.BlockError, match=match):
        blocks.bias(CASES / name, "bat")


def test_bias_copy_that_kc_bias_lacks_fails():
    with pytest.raises(blocks.BlockError, match="ibtrk"):
        blocks.bias(CASES / "bias_ports.spice", "bat", ibtrk="ib")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        blocks.bias(CASES / "no_such_netlist.spice", "bat")


# the whole extraction

def test_every_parameter_is_one_of_the_model():
    text = (ROOT / "model/kinchg.va").read_text()
    module = text[text.index("module kinchg("):text.index("endmodule")]
    names = KEY_NAMES
    assert len(set(names)) == len(names)
    for name in names:
        assert f"parameter real {name} " in module


def test_missing_circuit_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(blocks.BlockError, match="no kc_uvlo"):
        blocks.extract("header.spice", CASES / "bias_ports_no_uvlo.spice", 5.0, 27, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_bench_exits_with_the_reason(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    for name, value in (("HEADER", "header.spice"), ("NETLIST", str(CASES / "bias_ports_no_uvlo.spice")),
                        ("VDD", "5.0"), ("TEMP", "27"), ("DIR", str(tmp_path))):
        monkeypatch.setenv("SIGNOFF_" + name, value)
    assert blocks.main() == 1
    assert "error: no kc_uvlo in the netlist" in capsys.readouterr().out


def test_printed_parameters_are_the_model_card(monkeypatch, capsys):
    values = {name: float(number) for number, name in enumerate(KEY_NAMES, start=1)}
    values["pass_fit_error"] = 0.5
    monkeypatch.setattr(blocks, "extract", lambda *arguments: dict(values))
    env = {"header": "h", "netlist": "n", "vdd": 5.0, "temp": 27.0, "dir": "."}
    card = blocks.for_corner(env)
    assert list(card) == list(KEY_NAMES)
    assert card["v_floor"] == values["v_floor"]
    printed = capsys.readouterr().out.split("\n")
    assert "pass_fit_error = 0.5" in printed
    assert not any("block_runs" in line for line in printed)
