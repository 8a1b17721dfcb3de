#!/usr/bin/env python3
"""Plots the charge current near float, model against transistors, from the agree bench (writes doc/transfer.png)."""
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

COLUMNS = ("time", "v(bat)", "i(vsns)", "v(eoc)", "v(vin)")
# the float bench's first ramp, 4.17 to 4.23 V
RAMP = (0.3e-3, 1.05e-3)
# EOC's edge cuts the chain before EOC reaches VIN/2, so the curve stops where the bench reads ieoc_ma
BEFORE_EDGE = 2e-6




def first_ramp(path):
    """V(BAT) and charge current from the ramp's start to just before the first rise of EOC."""
    data = energy.read_record(path, COLUMNS)
    time = data["time"]
    share = [eoc / vin if vin > 0 else 1.0 for eoc, vin in zip(data["v(eoc)"], data["v(vin)"])]
    end = energy.crossing(time, share, 0.5, rising=True, start=RAMP[0])
    if end is None or end > RAMP[1]:
        raise energy.RecordError(f"{path}: EOC does not rise on the first ramp (0.3 to 1.05 ms)")
    span = [n for n, t in enumerate(time) if RAMP[0] <= t <= end - BEFORE_EDGE]
    if len(span) < 10:
        raise energy.RecordError(f"{path}: only {len(span)} points on the first ramp")
    return [data["v(bat)"][n] for n in span], [data["i(vsns)"][n] * 1e3 for n in span]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="model_float.dat from the agree bench's run folder")
    parser.add_argument("transistors", help="transistor_float.dat from the same folder")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner for the caption, if no deck beside the records names it")
    args = parser.parse_args(argv)

    try:
        curves = {name: first_ramp(path) for name, path in (("model", args.model), ("transistors", args.transistors))}
        where = plotting.corner(args.transistors, args.corner)
    except (OSError, energy.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    styles = {"model": dict(color="tab:orange", linewidth=2.5, alpha=0.7),
              "transistors": dict(color="tab:blue", linewidth=1.2)}
    labels = {"model": "model", "transistors": "transistors, kc_core extracted, other blocks schematic"}
    for name, (bat, current) in curves.items():
        axis.plot(bat, current, label=labels[name], **styles[name])
        axis.plot(bat[-1], current[-1], marker="o", color=styles[name]["color"])
        axis.annotate(f"EOC at {bat[-1]:.4f} V", (bat[-1], current[-1]), xytext=(-12, 75 if name == "model" else 55),
                      textcoords="offset points", ha="right", fontsize=8, color=styles[name]["color"],
                      arrowprops=dict(arrowstyle="-", color=styles[name]["color"], linewidth=0.6))
    axis.set_xlabel("V(BAT) (V)")
    axis.set_ylabel("charge current (mA)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"kinchg agree bench, float ramp up to end of charge, {where}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
