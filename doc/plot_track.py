#!/usr/bin/env python3
"""Plots VIN, VSET and the charge current over the tracking bench's wake-ups and end of charge (writes doc/track.png)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import energy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402

COLUMNS = ("time", "v(vinp)", "v(vset)", "i(vsns)", "v(bat)")
RUN_END = 29.5e-3


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="track.dat from the tracking bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner for the caption, if the run folder has no run.sp")
    args = parser.parse_args(argv)

    try:
        data = energy.read_record(args.record, COLUMNS)
        where = plotting.corner(args.record, args.corner)
        time = data["time"]
        if time[-1] < RUN_END * (1 - 1e-6):
            raise energy.RecordError(f"{args.record}: ends at {time[-1] * 1e3:.2f} ms, "
                                     f"before the run's {RUN_END * 1e3:.1f} ms")
    except (OSError, energy.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    milliseconds = [t * 1e3 for t in time]
    figure, volts = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    volts.plot(milliseconds, data["v(vinp)"], color="tab:blue", label="VIN")
    volts.plot(milliseconds, [2 * v for v in data["v(vset)"]], color="tab:orange", linestyle="--", label="2 VSET")
    volts.plot(milliseconds, data["v(bat)"], color="tab:green", linewidth=1, label="BAT")
    volts.set_xlabel("time (ms)")
    volts.set_ylabel("VIN, 2 VSET, BAT (V)")
    volts.set_ylim(0, 5.5)

    current = volts.twinx()
    current.plot(milliseconds, [i * 1e3 for i in data["i(vsns)"]], color="tab:red", linewidth=1,
                 label="charge current")
    current.set_ylabel("charge current (mA)", color="tab:red")
    current.set_ylim(-0.2, 2.5)

    lines = volts.get_lines() + current.get_lines()
    volts.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=8)
    volts.set_title(f"kinchg tracking bench, cells 2.5, 2.8, 3.7, 4.18 V then end of charge, {where}\n"
                    "transistors, kc_core extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
