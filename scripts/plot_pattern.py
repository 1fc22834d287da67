#!/usr/bin/env python3
"""Plot the retention rail of a pattern run: VRET, its code's target, the floor one step under,
and RDY, against time. Writes the PNG that the datasheet shows (doc/img/pattern_<corner>.png).

usage: plot_pattern.py DATA PLAN OUT.png TITLE
DATA is the pattern bench's data file from a signoff run folder, PLAN benches/pattern.plan.json.
"""
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(data, plan_path, out, title):
    with open(data) as f:
        head = [h.lower() for h in f.readline().split()]
        d = np.loadtxt(f, ndmin=2)
    col = {h: d[:, k] for k, h in enumerate(head)}
    t = col["time"] * 1e6
    vdd, vret, code, rdy = col["v(vdd)"], col["v(xdut.vret)"], col["v(code)"], col["v(rdy)"]
    target = (np.round(code) + 4) * vdd / 30
    with open(plan_path) as f:
        plan = json.load(f)
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(t, vret, lw=1.2, label="VRET")
    ax.plot(t, target, "k--", lw=0.8, label="(code + 4) VDD / 30")
    ax.plot(t, target - vdd / 30, "r:", lw=0.8, label="one step under")
    ax.plot(t, rdy, color="0.6", lw=0.8, label="RDY")
    for t0, t1 in plan["sleeps"]:
        ax.axvspan((t1 - 10e-6) * 1e6, t1 * 1e6, color="0.9", zorder=0)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
