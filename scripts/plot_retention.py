#!/usr/bin/env python3
"""Plot the retention rail through the generator's 2 ms sleep after a boosted entry, one trace
per code, each against its code's target and its one-step window. Writes the PNG that the
datasheet shows (doc/img/retention_<corner>.png).

usage: plot_retention.py OUT.png TITLE DATA [DATA ...]
Each DATA is an ngspice wrdata file (wr_singlescale, wr_vecnames) with the columns time, v(vdd),
v(vret) and v(code), written from a run of the retention bench's deck.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
        d = np.loadtxt(f, ndmin=2)
    if d.shape[0] < 2:
        raise ValueError(f"{path}: no data")
    need = ("time", "v(vdd)", "v(vret)", "v(code)")
    missing = [h for h in need if h not in head]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return {h: d[:, head.index(h)] for h in need}


def main(out, title, paths):
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    for p in paths:
        c = load(p)
        t = c["time"] * 1e3
        code = int(round(c["v(code)"][0]))
        step = c["v(vdd)"] / 30
        target = (code + 4) * step
        line, = ax.plot(t, c["v(vret)"], lw=1.2, label=f"VRET, code {code}")
        ax.plot(t, target, "--", color=line.get_color(), lw=0.7)
        ax.fill_between(t, target - step, target + step, color=line.get_color(), alpha=0.12)
    ax.set_xscale("symlog", linthresh=0.02)
    ax.set_xlabel("time (ms; linear to 20 us, then log)")
    ax.set_ylabel("V")
    ax.set_ylim(0, 1.3)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
