#!/usr/bin/env python3
"""Block runs that give the kinchg behavioural model its parameters at one corner."""
import bisect
import math
import os
import re
import sys
from pathlib import Path

import simrun

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
KEYS = ("kref", "it_a", "ktrk", "kappa", "lnr", "keoc", "krearm", "g", "g_low", "vdet_fall", "vdet_rise",
        "idet_a", "iq_a")
PASS_KEYS = ("kpass", "vpass")
UVLO_KEYS = ("kfloor_rise", "kfloor_fall", "vok_rise", "vok_fall")
TRACK_KEYS = ("v_hr", "v_floor")
FIT_RANGE = (0.05, 0.8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# kc_core ramp: BATS from REF - 140 mV to REF + 20 mV and back, after the saturated phases. The comparator
# decides about 25 us late, which lowers keoc by about 0.003 for every 10 mV/ms of ramp, so the ramp is slow.
CORE_PHASES = {"wake": 0.4e-3, "trickle": 0.8e-3, "ramp": 1.0e-3}
RAMP_LOW, RAMP_HIGH, RAMP_RATE = -0.14, 0.02, 10.0
# each EOC edge kicks CG within a few nanoseconds, so I_OUT is read this far ahead of the edge
EDGE_LEAD = 1e-6
V_REF_DRIVE = 4.2

# pass device: VIN - BAT levels at the chain's full drive, the first at the corner's VIN for reference
PASS_CELL = 3.7
PASS_LEVELS = (1.0, 0.8, 0.6, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.12)
PASS_FIRST, PASS_HOLD, PASS_READ = 300e-6, 100e-6, 30e-6
# the loss must exceed this share of full current at a level for that level to enter the fit
PASS_LOSS_MIN = 3e-3

# kc_track: cells held above and below the knee of max(BAT + V_HR, V_FLOOR)
TRACK_LOW, TRACK_HIGH = (2.6, 3.0), (3.8, 4.0, 4.2)
TRACK_FIRST, TRACK_HOLD, TRACK_READ = 400e-6, 200e-6, 50e-6
# 2*VSET still rises about 17 mV from 2.6 to 3.0 V at tt as the cell nears the knee
TRACK_SPREAD = 0.03

# UVLO: VIN ramps at 0.2 V/ms from its foot to its top and back, against a low cell for the floor and a
# 3.7 V cell for V_OK, whose foot lies above the floor
UVLO_RATE = 200.0
UVLO_FLOOR = (2.5, 3.3, 3.9)
UVLO_CELL = (3.7, 3.75, 4.3)

# kc_bias's mirror copies, each tied to VIN unless a run feeds a block from it
BIAS_COPIES = ("IBOA", "IBCORE", "IBDET", "IBCHAIN")
CHAIN_NETS = {"VIN": "vin", "VSS": "0", "BAT": "bat", "CG": "cg", "EOC": "eoc", "CHG": "chg", "EN": "en", "IB": "ib",
              "WELL": "well"}

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


class BlockError(Exception):
    pass


# text parsing

def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, which must be exactly names."""
    try:
        table = simrun.parse_table(text)
    except simrun.TableError as error:
        raise BlockError(f"table: {error}") from None
    if list(table) != list(names):
        raise BlockError(f"table columns {list(table)}, expected {list(names)}")
    return table


def read_values(text, names):
    """A `name = value` list holding exactly the given names."""
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise BlockError(f"line {number} is not `name = value`: {line.strip()}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise BlockError(f"{name} is given twice")
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"missing {', '.join(missing)}")
    extra = [name for name in values if name not in names]
    if extra:
        raise BlockError(f"unexpected {', '.join(extra)}")
    return values


# waveform measurements

def crossings(times, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    found = []
    for n in range(1, len(times)):
        before, after = values[n - 1] - level, values[n] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            found.append(times[n - 1] + (times[n] - times[n - 1]) * before / (before - after))
    return found


def interpolate(times, values, at):
    # a time that misses an end by rounding alone is read at that end
    slack = 1e-9 * (times[-1] - times[0])
    if not times[0] - slack <= at <= times[-1] + slack:
        raise BlockError(f"{at:.6g} lies outside {times[0]:.6g} to {times[-1]:.6g}")
    n = min(max(bisect.bisect_left(times, at), 1), len(times) - 1)
    share = (at - times[n - 1]) / (times[n] - times[n - 1])
    return values[n - 1] + min(max(share, 0.0), 1.0) * (values[n] - values[n - 1])


def window(times, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    if not start < stop:
        raise BlockError(f"window {start:.6g} to {stop:.6g} is empty")
    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, interpolate(times, values, start))] + inner + [(stop, interpolate(times, values, stop))]
    return [t for t, _ in points], [v for _, v in points]


def mean(times, values, start, stop):
    """Time average over a window, by the trapezoid rule."""
    span_times, span_values = window(times, values, start, stop)
    area = sum((span_times[n] - span_times[n - 1]) * (span_values[n] + span_values[n - 1]) / 2
               for n in range(1, len(span_times)))
    return area / (stop - start)


def settled_mean(times, values, start, stop, tolerance, what):
    """Window average that fails when the waveform still moves by more than tolerance of it."""
    average = mean(times, values, start, stop)
    _, span = window(times, values, start, stop)
    swing = max(span) - min(span)
    if swing > tolerance * abs(average):
        raise BlockError(f"{what} not settled: moves {swing:.4g} about {average:.4g} from {start:.6g} to {stop:.6g}")
    return average


def fit_atanh(differences, ratios, thermal_voltage, low=FIT_RANGE[0], high=FIT_RANGE[1]):
    """Least-squares kappa and ln r of 2*atanh(ratio) = kappa*difference/U_T + ln r over low < ratio < high."""
    points = [(difference / thermal_voltage, 2 * math.atanh(ratio))
              for difference, ratio in zip(differences, ratios) if low < ratio < high]
    if len(points) < 10:
        raise BlockError(f"{len(points)} points between {low} and {high} of full current, need 10")
    xs, ys = [x for x, _ in points], [y for _, y in points]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread <= 0:
        raise BlockError("fit points have no spread in input difference")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in points) / spread
    return slope, y_mean - slope * x_mean


def fit_pass(vsd, shares, loss_min=PASS_LOSS_MIN):
    """Least-squares kpass and vpass of share = 1 - kpass*exp(-vsd/vpass), with the worst error of the law over
    every point. A pass device that loses no current gives kpass = 0."""
    if len(vsd) != len(shares) or len(vsd) < 3:
        raise BlockError(f"{len(vsd)} pass levels and {len(shares)} shares, need 3 of each")
    if any(not 0 < share < 1.05 for share in shares):
        raise BlockError(f"pass current shares {', '.join(f'{s:.4g}' for s in shares)} lie outside 0 to 1.05")
    losses = [1 - share for share in shares]
    if max(losses) <= loss_min:
        return 0.0, 0.1, max(abs(loss) for loss in losses)
    if sum(1 for loss in losses if loss > loss_min) < 3:
        raise BlockError(f"fewer than 3 pass levels lose more than {loss_min:g} of full current")

    # for each vpass the best kpass is linear, so only vpass is searched: a log grid, then golden sections
    def fit(vpass):
        terms = [math.exp(-v / vpass) for v in vsd]
        kpass = sum(loss * term for loss, term in zip(losses, terms)) / sum(term * term for term in terms)
        return sum((loss - kpass * term) ** 2 for loss, term in zip(losses, terms)), kpass

    grid = [0.005 * 1.01 ** n for n in range(700)]
    best = min(range(len(grid)), key=lambda n: fit(grid[n])[0])
    if best in (0, len(grid) - 1):
        raise BlockError(f"the pass law's vpass runs to the end of its search at {grid[best]:.4g} V")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(left)[0] < fit(right)[0]:
            high = right
        else:
            low = left
    vpass = (low + high) / 2
    kpass = fit(vpass)[1]
    if not kpass > 0:
        raise BlockError(f"the pass loss grows with VSD (kpass {kpass:.4g})")
    error = max(abs(1 - kpass * math.exp(-v / vpass) - share) for v, share in zip(vsd, shares))
    return kpass, vpass, error


def read_track(bat_levels, vset_levels, low=len(TRACK_LOW), spread=TRACK_SPREAD):
    """V_FLOOR from 2*VSET at the first low levels and V_HR from 2*VSET - BAT at the rest."""
    if len(bat_levels) != len(vset_levels) or not 0 < low < len(bat_levels):
        raise BlockError(f"{len(bat_levels)} cell levels and {len(vset_levels)} VSET levels for {low} low ones")
    floors = [2 * vset for vset in vset_levels[:low]]
    rooms = [2 * vset - bat for bat, vset in zip(bat_levels[low:], vset_levels[low:])]
    for name, values in (("2*VSET at low cells", floors), ("2*VSET - BAT at high cells", rooms)):
        if max(values) - min(values) > spread:
            raise BlockError(f"{name} moves from {min(values):.4g} to {max(values):.4g} V, more than {spread:g} V")
    v_floor, v_hr = sum(floors) / len(floors), sum(rooms) / len(rooms)
    if not 0 < v_hr < 2 or not 2 < v_floor < 5:
        raise BlockError(f"VSET law reads V_HR {v_hr:.4g} V and V_FLOOR {v_floor:.4g} V")
    return v_hr, v_floor


def read_trips(times, vin, en, start, top, stop, what):
    """VIN where EN (at VIN's level) rises on the way up from start to top and falls on the way back to stop."""
    level = [e / v if v > 0 else 0.0 for e, v in zip(en, vin)]
    if interpolate(times, level, start) > 0.5:
        raise BlockError(f"EN is high at the foot of the {what} ramp")
    rises = [t for t in crossings(times, level, 0.5, True) if start < t <= top]
    falls = [t for t in crossings(times, level, 0.5, False) if top < t <= stop]
    if len(rises) != 1 or len(falls) != 1:
        raise BlockError(f"EN rose {len(rises)} times on the {what} ramp up and fell {len(falls)} times on the way "
                         "down, expected once each")
    return rises[0], falls[0]


def resample(times, values, start, stop, count):
    step = (stop - start) / (count - 1)
    return [interpolate(times, values, start + n * step) for n in range(count)]


# ngspice runs

def run_deck(name, lines):
    try:
        return simrun.run("\n".join(lines) + "\n", name)
    except simrun.SimulationError as error:
        raise BlockError(str(error)) from None


def simulate(name, title, header, netlist, vdd, levels, circuit, save, analysis):
    """One transient deck; returns its saved vectors against time."""
    top = [f"* kinchg blocks: {title}", f".include {header}", f".param vdd={vdd}", f".include {netlist}"]
    top += [f".include {ROOT / level}" for level in levels]
    control = [".options method=gear", ".control", "set num_threads=1", f"save {' '.join(save)}", analysis,
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(save)}", "quit 0",
               ".endc", ".end"]
    run_deck(name, top + circuit + control)
    path = Path(name + ".dat")
    if not path.exists():
        raise BlockError(f"{name}.sp wrote no {path}")
    return read_table(path.read_text(), ["time"] + list(save))


def nfet(name, drain, gate, source, width, length):
    """A single-finger g5v0d10v5 NFET with the junctions that the kit's symbols and Magic give it."""
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} 0 {NFET} L={length:g} W={width:g} nf=1 ad={area:.6g} as={area:.6g} "
            f"pd={perimeter:.6g} ps={perimeter:.6g}")


def unit_diode(prefix, drain, gate):
    """The core's output diode: two W = 0.42 um, L = 20 um devices in series."""
    middle = prefix + "x"
    return [nfet(prefix + "a", drain, gate, middle, 0.42, 20), nfet(prefix + "b", middle, gate, "0", 0.42, 20)]


def subckt_ports(netlist, cell):
    """Port names of a subcircuit in a netlist file, or None where the file does not define it."""
    lines = Path(netlist).read_text().split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports = words[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port.upper() for port in ports if "=" not in port]
    return None


def instance(netlist, cell, name, nets):
    """An instance line of a cell in the netlist, its nodes taken by port name from nets, which must name
    exactly the cell's ports."""
    ports = subckt_ports(netlist, cell)
    if ports is None:
        raise BlockError(f"no {cell} in the netlist")
    if len(set(ports)) != len(ports):
        raise BlockError(f"{cell} names a port twice: {' '.join(ports)}")
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise BlockError(f"{cell} has ports {' '.join(ports)}, the block runs drive {' '.join(nets)}")
    return " ".join([name] + [nets[port] for port in ports] + [cell])


def bias(netlist, cell, vin="{vdd}", **copies):
    """kc_bias and kc_uvlo with their pins driven as on the chip, the UVLO against the given cell node.
    Copies that feed no block in a run are tied to VIN."""
    nets = {"VIN": "vin", "VSS": "0", "IBIAS": "ibias", "VBG": "vbg", "PD": "pd", "CHEN": "chen", "EN": "en",
            "ENB": "enb", "CHG": "chg", "UTAP": "utap"}
    nets.update({port: "vin" for port in BIAS_COPIES})
    for copy, net in copies.items():
        if copy.upper() not in BIAS_COPIES:
            raise BlockError(f"kc_bias has no copy {copy}")
        nets[copy.upper()] = net
    uvlo_nets = {"VIN": "vin", "VSS": "0", "BAT": cell, "IBIAS": "ibias", "PD": "pd", "UTAP": "utap"}
    return [
        f"vvin vin 0 {vin}",
        "vbg0 vbg0 0 1.2", "rbg vbg0 vbg 10k", "cbg vbg 0 1p",
        "iibias 0 ibias 100n", "ribias ibias 0 1g", "cibias ibias 0 1p",
        "vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)", "rpd pd0 pd 1k",
        "vchen0 chen0 0 {vdd}", "rchen chen0 chen 1k",
        instance(netlist, "kc_bias", "xbias", nets),
        instance(netlist, "kc_uvlo", "xuvlo", uvlo_nets),
        "cen en 0 50f",
    ]


# blocks

def reference(header, netlist, vdd):
    circuit = bias(netlist, "cell", iboa="iboa") + [
        "vcell cell 0 3.7",
        instance(ROOT / "spice/kc_refbuf.spice", "kc_refbuf", "xref",
                 {"VIN": "vin", "VSS": "0", "VBG": "vbg", "VREF": "vref", "IB": "iboa", "ENB": "enb"}),
        "cvref vref 0 30f",
    ]
    wave = simulate("reference", "kc_bias and kc_refbuf", header, netlist, vdd, ["spice/kc_refbuf.spice"], circuit,
                    ["v(vref)", "v(vbg)"], "tran 0.5u 400u 0 1u")
    vref = settled_mean(wave["time"], wave["v(vref)"], 350e-6, 400e-6, 1e-5, "V_REF")
    vbg = settled_mean(wave["time"], wave["v(vbg)"], 350e-6, 400e-6, 1e-5, "VBG")
    return {"kref": vref / vbg}


def core(header, netlist, vdd, temp):
    wake, trickle, ramp = CORE_PHASES["wake"], CORE_PHASES["trickle"], CORE_PHASES["ramp"]
    low, high = V_REF_DRIVE + RAMP_LOW, V_REF_DRIVE + RAMP_HIGH
    sweep = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    top, stop = ramp + sweep, ramp + 2 * sweep
    # saturated at 3.55 V, then trickle with BATS and TRK at 2.8 V, then the ramp
    bats = (f"pwl(0 3.55 {wake:.6g} 3.55 {wake + 1e-6:.6g} 2.8 {trickle:.6g} 2.8 {trickle + 1e-6:.6g} {low:.6g} "
            f"{ramp:.6g} {low:.6g} {top:.6g} {high:.6g} {stop:.6g} {low:.6g})")
    trk = f"pwl(0 0 {wake:.6g} 0 {wake + 1e-6:.6g} 2.8 {trickle:.6g} 2.8 {trickle + 1e-6:.6g} 0)"
    # I_T follows kc_bias's copy of IBIAS, which runs about 3 % below an ideal 100 nA in parallel with 1 Gohm
    circuit = bias(netlist, "bats", ibcore="ib") + [
        f"vref0 ref0 0 {V_REF_DRIVE}", "rref ref0 ref 1k",
        f"vbats0 bats0 0 {bats}", "rbats bats0 bats 2",
        f"vtrk trk 0 {trk}",
        instance(netlist, "kc_core", "xcore", {"VIN": "vin", "VSS": "0", "REF": "ref", "BATS": "bats", "TRK": "trk",
                                               "IB": "ib", "EN": "en", "EOC": "eoc", "CG": "cg"}),
        "xcg cg 0 sky130_fd_pr__cap_mim_m3_1 W=74 L=74 MF=1",
        "xeoc eoc 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1",
        # I_OUT is read by a copy of the core's own output diode, gated by CG with its drain held at the
        # diode's drain O, so it carries the diode's current at every VIN and corner
        "erep repd 0 xcore.o 0 1",
        "vrep repd repi 0",
        *unit_diode("rep", "repi", "cg"),
    ]
    save = ["v(ref)", "v(bats)", "i(vrep)", "v(eoc)", "v(vin)"]
    wave = simulate("core", "kc_core", header, netlist, vdd, [], circuit, save, f"tran 1u {stop:.6g} 0 2u")
    times, current = wave["time"], wave["i(vrep)"]

    it_a = settled_mean(times, current, wake - 100e-6, wake, 2e-3, "saturated I_OUT")
    trickle_current = settled_mean(times, current, trickle - 100e-6, trickle, 5e-3, "trickle I_OUT")

    # EOC edges on each ramp, read at half of VIN; EOC must be low (ARM set) before the ramp starts
    level = [eoc / vin for eoc, vin in zip(wave["v(eoc)"], wave["v(vin)"])]
    if interpolate(times, level, ramp) > 0.5:
        raise BlockError("EOC is high before the ramp, so the wake-up never set ARM")
    rises = [t for t in crossings(times, level, 0.5, True) if ramp < t <= top]
    falls = [t for t in crossings(times, level, 0.5, False) if top < t <= stop]
    if len(rises) != 1 or len(falls) != 1:
        raise BlockError(f"EOC rose {len(rises)} times on the ramp up and fell {len(falls)} times on the way "
                         "down, expected once each")
    keoc = interpolate(times, current, rises[0] - EDGE_LEAD) / it_a
    krearm = interpolate(times, current, falls[0] - EDGE_LEAD) / it_a

    # tanh fit on both ramps, so that the output's lag behind BATS cancels
    thermal_voltage = BOLTZMANN * (temp + 273.15) / ELEMENTARY_CHARGE
    count = int(round(sweep / 2e-6))
    differences, ratios = [], []
    for start, end in ((ramp, top), (top, stop)):
        ref = resample(times, wave["v(ref)"], start, end, count)
        bats_points = resample(times, wave["v(bats)"], start, end, count)
        differences += [r - b for r, b in zip(ref, bats_points)]
        ratios += [i / it_a for i in resample(times, current, start, end, count)]
    if not ratios[0] > FIT_RANGE[1] or not min(ratios) < FIT_RANGE[0]:
        raise BlockError(f"the ramp spans {min(ratios):.3g} to {ratios[0]:.3g} of full current, short of the fit range")
    kappa, lnr = fit_atanh(differences, ratios, thermal_voltage)
    return {"it_a": it_a, "ktrk": trickle_current / it_a, "kappa": kappa, "lnr": lnr, "keoc": keoc,
            "krearm": krearm}


def chain(header, netlist, vdd, it_a):
    # I_OUT = I_T with the cell at 3.7 V, then I_T/10 at 4.2 V
    step, stop = 300e-6, 600e-6
    circuit = bias(netlist, "bat", ibchain="ib") + [
        f"iout vin o pwl(0 {it_a:.6g} {step:.6g} {it_a:.6g} {step + 1e-6:.6g} {it_a / 10:.6g})",
        *unit_diode("mo", "o", "cg"),
        nfet("mf", "vin", "o", "cg", 4, 1),
        # the follower's pull-down, about 1 uA from the core's NB mirror
        "ifol cg 0 1u",
        "xco o 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1",
        "ccg cg 0 50f",
        "veoc eoc 0 0",
        f"vocv ocv 0 pwl(0 3.7 {step:.6g} 3.7 {step + 1e-6:.6g} 4.2)",
        "vsns cell ocv 0", "rs bat cell 2",
        instance(netlist, "kc_chain", "xchain", CHAIN_NETS),
    ]
    wave = simulate("chain", "kc_chain", header, netlist, vdd, [], circuit, ["i(vsns)"], "tran 0.5u 600u 0 1u")
    full = settled_mean(wave["time"], wave["i(vsns)"], step - 50e-6, step, 2e-3, "chain current at I_T")
    low = settled_mean(wave["time"], wave["i(vsns)"], stop - 50e-6, stop, 2e-3, "chain current at I_T/10")
    return {"g": full / it_a, "g_low": low / (it_a / 10)}


def pass_loss(header, netlist, vdd, it_a):
    # EN, CHG and IB are driven directly, because kc_uvlo would switch EN off near 0.15 V of VSD, below the
    # levels the law needs
    starts = [0.0] + [PASS_FIRST + n * PASS_HOLD for n in range(len(PASS_LEVELS))]
    stop = starts[-1] + PASS_HOLD
    points = [f"0 {vdd:.6g}"]
    for start, level in zip(starts[1:], PASS_LEVELS):
        points += [f"{start:.6g} {points[-1].split()[1]}", f"{start + 1e-6:.6g} {PASS_CELL + level:.6g}"]
    circuit = [
        f"vvin vin 0 pwl({' '.join(points)})",
        "een en 0 vin 0 1", "echg chg 0 vin 0 1",
        "iib ib 0 100n", "rib ib 0 1g",
        f"iout vin o {it_a:.6g}",
        *unit_diode("mo", "o", "cg"),
        nfet("mf", "vin", "o", "cg", 4, 1),
        "ifol cg 0 1u",
        "xco o 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1",
        "ccg cg 0 50f",
        "veoc eoc 0 0",
        f"vocv ocv 0 {PASS_CELL}",
        "vsns cell ocv 0", "rs bat cell 2",
        instance(netlist, "kc_chain", "xchain", CHAIN_NETS),
    ]
    wave = simulate("pass", "kc_chain at low VSD", header, netlist, vdd, [], circuit,
                    ["i(vsns)", "v(vin)", "v(bat)"], f"tran 0.5u {stop:.6g} 0 1u")
    times = wave["time"]
    holds = [PASS_FIRST] + [PASS_HOLD] * len(PASS_LEVELS)
    current = [settled_mean(times, wave["i(vsns)"], start + hold - PASS_READ, start + hold, 2e-3,
                            f"pass current at level {n + 1}") for n, (start, hold) in enumerate(zip(starts, holds))]
    vsd = [mean(times, [v - b for v, b in zip(wave["v(vin)"], wave["v(bat)"])], start + hold - PASS_READ,
                start + hold) for start, hold in zip(starts, holds)]
    if not current[0] > 0:
        raise BlockError(f"the chain delivers {current[0]:.4g} A at full VSD")
    shares = [i / current[0] for i in current[1:]]
    for v, share in zip(vsd[1:], shares):
        print(f"pass at {v:.3f} V: {share:.4f} of full current")
    kpass, vpass, error = fit_pass(vsd[1:], shares)
    return {"kpass": kpass, "vpass": vpass, "pass_fit_error": error}


def track(header, netlist, vdd):
    levels = TRACK_LOW + TRACK_HIGH
    starts = [TRACK_FIRST + n * TRACK_HOLD for n in range(len(levels) - 1)]
    points = [f"0 {levels[0]}"]
    for start, level in zip(starts, levels[1:]):
        points += [f"{start:.6g} {points[-1].split()[1]}", f"{start + 1e-6:.6g} {level}"]
    stop = starts[-1] + TRACK_HOLD
    # kc_track mirrors its own 100 nA from the IBIAS line of kc_bias's diode, and the UVLO sets EN and ENB
    circuit = bias(netlist, "bat") + [
        f"vocv ocv 0 pwl({' '.join(points)})",
        "vsns cell ocv 0", "rs bat cell 2",
        instance(netlist, "kc_track", "xtrack", {"VIN": "vin", "VSS": "0", "BAT": "bat", "VBG": "vbg", "EN": "en",
                                                 "ENB": "enb", "IBIAS": "ibias", "VSET": "vset"}),
        "rvset vset 0 1meg", "cvset vset 0 10p",
    ]
    wave = simulate("track", "kc_track", header, netlist, vdd, [], circuit, ["v(bat)", "v(vset)"],
                    f"tran 0.5u {stop:.6g} 0 2u")
    times = wave["time"]
    ends = [TRACK_FIRST] + [start + TRACK_HOLD for start in starts]
    bat = [settled_mean(times, wave["v(bat)"], end - TRACK_READ, end, 2e-3, "cell") for end in ends]
    vset = [settled_mean(times, wave["v(vset)"], end - TRACK_READ, end, 2e-3, f"VSET at {b:.2f} V")
            for end, b in zip(ends, bat)]
    for b, v in zip(bat, vset):
        print(f"VSET at {b:.3f} V: {v:.4f} V")
    v_hr, v_floor = read_track(bat, vset)
    return {"v_hr": v_hr, "v_floor": v_floor}


def uvlo(header, netlist, vdd):
    values = {}
    for name, (cell, low, high) in (("floor", UVLO_FLOOR), ("cell", UVLO_CELL)):
        start = 300e-6
        top = start + (high - low) / UVLO_RATE
        stop = top + (high - low) / UVLO_RATE
        vin = f"pwl(0 {low} {start:.6g} {low} {top:.6g} {high} {stop:.6g} {low})"
        circuit = bias(netlist, "bat", vin=vin) + [f"vbat bat 0 {cell}"]
        wave = simulate(f"uvlo_{name}", f"kc_bias and kc_uvlo against a {cell} V cell", header, netlist, vdd, [],
                        circuit, ["v(vin)", "v(en)", "v(bat)", "v(vbg)"], f"tran 1u {stop:.6g} 0 2u")
        values.update(uvlo_trips(name, wave, start, top, stop))
    return values


def uvlo_trips(name, wave, start, top, stop):
    """The floor trips as ratios to VBG, or the V_OK trips as VIN above the cell, from one UVLO ramp."""
    times = wave["time"]
    rise, fall = read_trips(times, wave["v(vin)"], wave["v(en)"], start, top, stop, name)
    rise_vin, fall_vin = (interpolate(times, wave["v(vin)"], at) for at in (rise, fall))
    if name == "floor":
        vbg = settled_mean(times, wave["v(vbg)"], start, stop, 1e-3, "VBG")
        return {"kfloor_rise": rise_vin / vbg, "kfloor_fall": fall_vin / vbg}
    return {"vok_rise": rise_vin - interpolate(times, wave["v(bat)"], rise),
            "vok_fall": fall_vin - interpolate(times, wave["v(bat)"], fall)}


def detector(header, netlist, vdd):
    # 3.7 V for the supply current, then 3.2 -> 2.8 -> 3.2 V at 0.2 V/ms as the detector bench ramps
    circuit = bias(netlist, "bat", ibdet="ib") + [
        "vocv ocv 0 pwl(0 3.7 0.3m 3.7 0.4m 3.2 0.6m 3.2 2.6m 2.8 4.6m 3.2)",
        "vsns cell ocv 0", "rs bat cell 2",
        instance(netlist, "kc_det", "xdet", {"BAT": "bat", "VSS": "0", "VBG": "vbg", "EN": "en", "IB": "ib",
                                             "TRK": "trk"}),
        # TRK pin and wire
        "ctrk trk 0 0.13p",
    ]
    wave = simulate("detector", "kc_det", header, netlist, vdd, [], circuit, ["v(bat)", "v(trk)", "i(vsns)"],
                    "tran 0.5u 4.6m 0 2u")
    times = wave["time"]
    # the cell source sees the detector's draw as a negative current into the cell
    idet = -settled_mean(times, wave["i(vsns)"], 0.2e-3, 0.3e-3, 1e-2, "detector current")
    level = [trk / bat for trk, bat in zip(wave["v(trk)"], wave["v(bat)"])]
    if interpolate(times, level, 0.6e-3) > 0.5:
        raise BlockError("TRK is high at 3.2 V before the ramp")
    rises = [t for t in crossings(times, level, 0.5, True) if 0.6e-3 < t <= 2.6e-3]
    falls = [t for t in crossings(times, level, 0.5, False) if 2.6e-3 < t <= 4.6e-3]
    if len(rises) != 1 or len(falls) != 1:
        raise BlockError(f"TRK rose {len(rises)} times on the way down and fell {len(falls)} times on the way up, "
                         "expected once each")
    return {"vdet_fall": interpolate(times, wave["v(bat)"], rises[0]),
            "vdet_rise": interpolate(times, wave["v(bat)"], falls[0]), "idet_a": idet}


def quiescent(header, netlist, vdd, idet_a):
    source = (ROOT / "benches/quiescent.sp").read_text().split("\n")
    starts = [n for n, line in enumerate(source) if line.startswith(".include drive.inc")]
    ends = [n for n, line in enumerate(source) if line.startswith(".control")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BlockError("the quiescent bench has no single drive include ahead of its control block")
    start, end = starts[0] + 1, ends[0]
    # the bench's own .options (its tolerance) come along; simulate adds method=gear again, which is harmless
    circuit = [f".include {ROOT / 'benches/drive.inc'}"] + source[start:end]
    levels = ["spice/kc_refbuf.spice", "spice/kc_charger.spice", "spice/kinchg.spice"]
    wave = simulate("quiescent", "kinchg in constant current at 3.7 V", header, netlist, vdd, levels, circuit,
                    ["i(vvin)", "i(vsns)"], "tran 0.2u 400u 0 1u")
    vin_current = -settled_mean(wave["time"], wave["i(vvin)"], 350e-6, 400e-6, 2e-3, "VIN current")
    cell_current = settled_mean(wave["time"], wave["i(vsns)"], 350e-6, 400e-6, 2e-3, "cell current")
    return {"iq_a": vin_current - (cell_current + idet_a)}


def extract(header, netlist, vdd, temp, workdir):
    try:
        temp = float(temp)
    except ValueError:
        raise BlockError(f"temperature {temp!r} is not a number")
    os.chdir(workdir)
    values = reference(header, netlist, vdd)
    values.update(core(header, netlist, vdd, temp))
    values.update(chain(header, netlist, vdd, values["it_a"]))
    values.update(detector(header, netlist, vdd))
    values.update(quiescent(header, netlist, vdd, values["idet_a"]))
    values.update(pass_loss(header, netlist, vdd, values["it_a"]))
    values.update(uvlo(header, netlist, vdd))
    values.update(track(header, netlist, vdd))

    names = KEYS + PASS_KEYS + UVLO_KEYS + TRACK_KEYS
    missing = [key for key in names if not math.isfinite(values.get(key, math.nan))]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    return values


def for_corner(env):
    """The model's parameters at the corner that signoff hands a command bench, printed as its figures with
    the fit error of the pass law."""
    values = extract(env["header"], env["netlist"], env["vdd"], env["temp"], env["dir"])
    for key in KEYS + PASS_KEYS + ("pass_fit_error",) + UVLO_KEYS + TRACK_KEYS:
        print(f"{key} = {values[key]:.6g}")
    return {key: values[key] for key in KEYS + PASS_KEYS + UVLO_KEYS + TRACK_KEYS}


def main():
    try:
        for_corner(simrun.environment())
    except (simrun.SimulationError, BlockError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
