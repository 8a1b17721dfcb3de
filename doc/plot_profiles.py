#!/usr/bin/env python3
"""Plots the model's whole charge of the 25 mAh LiCoO2 cell beside the transistor charge bench (writes doc/profiles.png)."""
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
import phases  # noqa: E402




def panel(axis, time, voltage, current, unit):
    axis.plot(time, voltage, color="tab:blue")
    axis.set_xlabel(f"time ({unit})")
    axis.set_ylabel("V(BAT) (V)", color="tab:blue")
    twin = axis.twinx()
    twin.plot(time, current, color="tab:red")
    twin.set_ylabel("charge current (mA)", color="tab:red")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="charge_lco.dat from the efficiency bench's run folder")
    parser.add_argument("transistors", help="charge.dat from the charge bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--model-corner", help="corner for the model caption, if no deck beside the record names it")
    parser.add_argument("--corner", help="corner for the transistor caption, if no run.sp beside the record names it")
    args = parser.parse_args(argv)

    try:
        model = energy.read_record(args.model)
        model_phases = energy.phases(model)
        model_where = plotting.corner(args.model, args.model_corner, "--model-corner")

        rows = phases.read(args.transistors)
        step = phases.edges(rows, "trk", False)
        if not step or not [t for t in phases.edges(rows, "eoc", True) if t > step[-1]]:
            raise energy.RecordError(f"{args.transistors}: no end of charge after the trickle step")
        transistor_where = plotting.corner(args.transistors, args.corner)

    except (OSError, energy.RecordError, phases.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100)

    # model: hours, with the phase boundaries that the efficiency bench integrates over
    hours = [t / 3600 for t in model["time"]]
    panel(left, hours, model["v(bat)"], [i * 1e3 for i in model["i(vsns)"]], "h")
    for start, stop in model_phases.values():
        left.axvline(stop / 3600, color="grey", linestyle=":", linewidth=1)
    left.set_title(f"kinchg efficiency bench, 25 mAh LiCoO2 cell, {model_where}, model", fontsize=9)

    milliseconds = [row["t"] * 1e3 for row in rows]
    panel(right, milliseconds, [row["v"] for row in rows], [row["i"] * 1e3 for row in rows], "ms")
    right.set_title(f"kinchg charge bench, 1 uF cell, {transistor_where}\n"
                    "transistors, kc_core extracted, other blocks schematic", fontsize=9)

    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
