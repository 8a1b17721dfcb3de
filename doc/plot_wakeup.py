#!/usr/bin/env python3
"""Plots a wake-up from PD falling, cell at 3.7 V, from the wake-up bench's record (writes doc/wakeup.png)."""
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

COLUMNS = ("time", "i(vsns)", "v(eoc)", "v(trk)")
PD_FALLS = 10e-6
RUN_END = 200e-6
# the 3.7 V wake-up settles in about 50 us, so the rest of the run is left off the plot
SHOWN = 120e-6




def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wakeup.dat from the wake-up bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner for the caption, if the run folder has no run.sp")
    args = parser.parse_args(argv)

    try:
        data = energy.read_record(args.record, COLUMNS)
        where = plotting.corner(args.record, args.corner)
        time = data["time"]
        if time[-1] < RUN_END * (1 - 1e-6):
            raise energy.RecordError(f"{args.record}: ends at {time[-1] * 1e6:.1f} us, "
                                     f"before the run's {RUN_END * 1e6:.0f} us")
    except (OSError, energy.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    microseconds = [t * 1e6 for t in time]
    figure, current = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    current.plot(microseconds, [i * 1e3 for i in data["i(vsns)"]], color="tab:red", label="charge current")
    current.axvline(PD_FALLS * 1e6, color="grey", linestyle=":", linewidth=1)
    current.annotate("PD falls", (PD_FALLS * 1e6, 1.0), xytext=(-4, 0), textcoords="offset points", fontsize=8,
                     color="grey", ha="right", rotation=90)
    current.set_xlabel("time (us)")
    current.set_ylabel("charge current (mA)", color="tab:red")
    current.set_xlim(0, SHOWN * 1e6)

    logic = current.twinx()
    logic.plot(microseconds, data["v(eoc)"], color="tab:green", linewidth=1, label="EOC")
    logic.plot(microseconds, data["v(trk)"], color="tab:blue", linewidth=1, linestyle="--", label="TRK")
    logic.set_ylabel("EOC, TRK (V)")
    logic.set_ylim(-0.3, 6)

    lines = current.get_lines()[:1] + logic.get_lines()
    current.legend(lines, [line.get_label() for line in lines], loc="center right", fontsize=8)
    current.set_title(f"kinchg wake-up bench, cell at 3.7 V, {where}\n"
                      "transistors, kc_core extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
