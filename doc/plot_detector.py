#!/usr/bin/env python3
"""Plots the 3 V detector's hysteresis from the detector bench's record (writes doc/detector.png)."""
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

COLUMNS = ("time", "v(bat)", "v(trk)")
# the bench's cell ramp: 3.1 V down to 2.9 V and back
RAMP_DOWN = (0.2e-3, 1.2e-3)
RAMP_UP = (1.2e-3, 2.2e-3)




def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="detector.dat from the detector bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner for the caption, if the run folder has no run.sp")
    args = parser.parse_args(argv)

    try:
        data = energy.read_record(args.record, COLUMNS)
        where = plotting.corner(args.record, args.corner)
        time, bat = data["time"], data["v(bat)"]
        if time[-1] < RAMP_UP[1] * (1 - 1e-6):
            raise energy.RecordError(f"{args.record}: ends at {time[-1] * 1e3:.3f} ms, before the ramp's end")
        share = [trk / cell for trk, cell in zip(data["v(trk)"], bat)]
        state = [1.0 if value > 0.5 else 0.0 for value in share]

        # trips as the bench reads them: TRK rising on the way down, falling on the way up
        falling_trip = energy.crossing(time, share, 0.5, rising=True, start=RAMP_DOWN[0])
        rising_trip = energy.crossing(time, share, 0.5, rising=False, start=RAMP_UP[0])
        if falling_trip is None or falling_trip > RAMP_DOWN[1] or rising_trip is None:
            raise energy.RecordError(f"{args.record}: TRK does not trip once each way on the ramp")
    except (OSError, energy.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def at(moment):
        index = next(n for n, t in enumerate(time) if t >= moment)
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return bat[index - 1] + fraction * (bat[index] - bat[index - 1])

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # the two ramps share both ends of the loop, so the falling one is drawn wide beneath the other
    for (start, stop), colour, width, label in ((RAMP_DOWN, "tab:blue", 4, "cell falling"),
                                                (RAMP_UP, "tab:red", 1.5, "cell rising")):
        span = [n for n, t in enumerate(time) if start <= t <= stop]
        axis.plot([bat[n] for n in span], [state[n] for n in span], color=colour, linewidth=width, label=label,
                  alpha=0.6 if width > 2 else 1.0)
    for moment, colour, text in ((falling_trip, "tab:blue", "falling trip"), (rising_trip, "tab:red", "rising trip")):
        level = at(moment)
        axis.axvline(level, color=colour, linestyle=":", linewidth=1)
        axis.annotate(f"{text}\n{level:.3f} V", (level, 0.5), xytext=(6 if colour == "tab:red" else -6, 0),
                      textcoords="offset points", ha="left" if colour == "tab:red" else "right", va="center",
                      fontsize=8, color=colour)
    axis.set_xlabel("V(BAT) (V)")
    axis.set_ylabel("TRK (TRK/BAT > 0.5)")
    axis.set_yticks([0, 1])
    axis.set_ylim(-0.15, 1.15)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"kinchg detector bench, {where}, transistors, kc_core extracted, other blocks schematic",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
