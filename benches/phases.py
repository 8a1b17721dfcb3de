#!/usr/bin/env python3
"""Counts the phases of a full charge that hold, from the charge bench's waveform."""
import math
import os
import sys
from pathlib import Path

# the specification's limits, in A and V
TRICKLE = (0.15e-3, 0.25e-3)
CONSTANT = (1.7e-3, 2.3e-3)
END = (0.14e-3, 0.26e-3)
OFF = 1e-6
TRICKLE_BELOW = 2.94
CONSTANT_SPAN = (3.1, 4.0)
FLOAT = (4.175, 4.225)
SETTLE = 20e-6
COLUMNS = ("time", "v(bat)", "i(vsns)", "v(eoc)", "v(trk)", "v(vin)")


class BadWaveform(Exception):
    pass


def read(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise BadWaveform(f"{path}: columns {names}, expected {list(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadWaveform(f"{path}:{number}: not a row of numbers")
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise BadWaveform(f"{path}:{number}: expected {len(COLUMNS)} finite numbers")
        rows.append(dict(zip(("t", "v", "i", "eoc", "trk", "vin"), values)))
    if len(rows) < 10:
        raise BadWaveform(f"{path}: only {len(rows)} rows")
    return rows


def edges(rows, key, rising):
    """Times where a logic signal, judged at half of its own supply, changes."""
    supply = "v" if key == "trk" else "vin"
    high = [row[key] > 0.5 * row[supply] for row in rows]
    return [rows[n]["t"] for n in range(1, len(rows)) if high[n] != high[n - 1] and high[n] == rising]


def within(value, limits):
    return limits[0] <= value <= limits[1]


def phases(rows):
    """Returns (count, figures): each phase as the charge bench defines it, and the figures read on the way."""
    figures = {}
    trk_falls = edges(rows, "trk", False)
    eoc_rises = edges(rows, "eoc", True)
    step = trk_falls[-1] if trk_falls else None

    # trickle: from the first sample in band, every sample below 2.94 V
    low = [row for row in rows if row["v"] < TRICKLE_BELOW]
    start = next((n for n, row in enumerate(low) if within(row["i"], TRICKLE)), None)
    trickle = start is not None and all(within(row["i"], TRICKLE) for row in low[start:])
    if low:
        figures["itrickle_ma"] = sum(row["i"] for row in low[start or 0:]) / len(low[start or 0:]) * 1e3

    # end of charge: the first EOC rise after the trickle step
    end = next((t for t in eoc_rises if step is not None and t > step), None)

    # constant current: 3.1 to 4.0 V in band, and no EOC pulse from the step to the end of charge
    span = [row for row in rows if within(row["v"], CONSTANT_SPAN) and (end is None or row["t"] < end)]
    pulses = [t for t in eoc_rises if step is not None and t > step and t != end]
    pulses += [t for t in edges(rows, "eoc", False) if end is not None and t > end]
    quiet = all(row["eoc"] < 0.5 * row["vin"] for row in span)
    constant = bool(span) and step is not None and not pulses and quiet and all(within(row["i"], CONSTANT) for row in span)
    if span:
        figures["icc_min_ma"] = min(row["i"] for row in span) * 1e3
        figures["icc_max_ma"] = max(row["i"] for row in span) * 1e3

    # constant voltage: in the float band before the end of charge, the current falls
    band = [row for row in rows if within(row["v"], FLOAT) and (end is None or row["t"] < end)]
    tolerance = 0.02 * CONSTANT[0]
    falling = all(later["i"] <= earlier["i"] + tolerance for earlier, later in zip(band, band[1:]))
    voltage = len(band) >= 2 and falling and band[-1]["i"] < band[0]["i"] - tolerance

    # end of charge: fires in its limits, then off for at least half the constant-current time
    finished = False
    if end is not None:
        before = [row for row in rows if end - 2 * SETTLE <= row["t"] < end - 1e-6]
        after = [row for row in rows if row["t"] > end + SETTLE]
        fired = before[-1]["i"] if before else float("nan")
        figures["ieoc_ma"] = fired * 1e3
        figures["icell_after_ua"] = max((row["i"] for row in after), default=float("nan")) * 1e6
        lasted = rows[-1]["t"] - end >= 0.5 * (end - step)
        finished = within(fired, END) and bool(after) and figures["icell_after_ua"] < OFF * 1e6 and lasted
        figures["t_cc_ms"] = (end - step) * 1e3
        figures["t_after_ms"] = (rows[-1]["t"] - end) * 1e3

    count = sum((trickle, constant, voltage, finished))
    figures["trickle_ok"], figures["cc_ok"], figures["cv_ok"], figures["eoc_ok"] = map(int, (trickle, constant, voltage, finished))
    return count, figures


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "charge.dat"
    try:
        count, figures = phases(read(path))
    except (OSError, BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"phases = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
