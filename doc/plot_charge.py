#!/usr/bin/env python3
"""Plots a charge bench waveform: cell voltage and charge current against time (writes doc/charge.png)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "benches")
import phases  # noqa: E402

source, target = sys.argv[1], sys.argv[2]
rows = phases.read(source)
time = [row["t"] * 1e3 for row in rows]

figure, voltage = plt.subplots(figsize=(6.4, 3.4), dpi=100)
voltage.plot(time, [row["v"] for row in rows], color="tab:blue")
voltage.set_xlabel("time (ms)")
voltage.set_ylabel("V(BAT) (V)", color="tab:blue")
current = voltage.twinx()
current.plot(time, [row["i"] * 1e3 for row in rows], color="tab:red")
current.set_ylabel("charge current (mA)", color="tab:red")
voltage.set_title("kinchg charge bench, 1 uF cell, tt, kc_core extracted, other blocks schematic", fontsize=10)
figure.tight_layout()
figure.savefig(target)
