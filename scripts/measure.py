#!/usr/bin/env python3
"""Measurements of the whole-macro benches and of the sequencer's clocked standby, from the data
that each deck writes.

usage: measure.py pattern|read|standby|standby_clk|seq_standby_clk|active|longret|powerup_fast|
                  powerup_slow
                  [DATA [PLAN]]
(the power-up benches are measured as longret is)
DATA defaults to $SIGNOFF_DIR/<bench>.data (ngspice wrdata with one time column and a header
of vector names), PLAN to benches/<bench>.plan.json (written by scripts/gen_benches.py). Each
prints its figures as "name = number". Anything missing, garbled or outside the data stops it
with an error and a non-zero exit: a figure is never made up.
"""
import json
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_data(path, columns):
    """Read a wrdata file whose header names `columns` after the time; return a dict of arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as f:
        head = f.readline().split()
        if len(head) != len(columns) + 1:
            raise MeasureError(f"{path}: header has {len(head)} columns, expected {len(columns) + 1}")
        try:
            rows = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{path}: unparsed line: {e}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: {rows.shape} values, expected rows of {len(columns) + 1}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    t = rows[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    data = {"time": t}
    for k, name in enumerate(columns):
        data[name] = rows[:, k + 1]
    return data


def at(t, y, ts):
    """y at the times ts, linearly interpolated; every ts must lie inside the data."""
    ts = np.atleast_1d(np.asarray(ts, dtype=float))
    if ts.min() < t[0] or ts.max() > t[-1]:
        raise MeasureError(f"sample time outside the data ({t[0]:.3g} to {t[-1]:.3g} s)")
    return np.interp(ts, t, y)


def window(t, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0 or np.count_nonzero(sel) < 2:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is not covered by the data")
    return sel


def bit_errors(data, reads, qnames, vdd_name="vdd"):
    """Wrong bits over all reads; a level between 10% and 90% of VDD counts as wrong."""
    errors = 0
    for r in reads:
        vdd = at(data["time"], data[vdd_name], r["t"])[0]
        for q, want in zip(qnames, r["word"]):
            v = at(data["time"], data[q], r["t"])[0]
            got = 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None
            errors += int(got != want)
    return errors


def rail_err_steps(data, windows, vret="vret", vdd="vdd", code="code"):
    """Largest |VRET - (code + 4) VDD / 30| in steps of VDD / 30 over the windows."""
    worst = 0.0
    for t0, t1 in windows:
        sel = window(data["time"], t0, t1)
        step = data[vdd][sel] / 30.0
        target = (np.round(data[code][sel]) + 4.0) * step
        worst = max(worst, float(np.max(np.abs(data[vret][sel] - target) / step)))
    return worst


def register_code(data, names, vdd="vdd"):
    """The code held by a register whose bits (LSB first) are the columns `names`, at each
    time point; a bit between 10% and 90% of VDD gives -1 there (undecided)."""
    code = np.zeros_like(data["time"])
    undecided = np.zeros(data["time"].shape, dtype=bool)
    for k, n in enumerate(names):
        v = data[n] / data[vdd]
        undecided |= (v > 0.1) & (v < 0.9)
        code += (v >= 0.9) * (1 << k)
    code[undecided] = -1
    return code


def trim_moves(data, windows, names, code="code"):
    """Windows in which the trim register left the bench's code at any time point [LM-5]."""
    held = register_code(data, names)
    bad = 0
    for t0, t1 in windows:
        sel = window(data["time"], t0, t1)
        bad += int(np.any(held[sel] != np.round(data[code][sel])))
    return bad


def rail_min(data, windows, vret="vret"):
    return min(float(np.min(data[vret][window(data["time"], t0, t1)])) for t0, t1 in windows)


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] by the trapezoid rule, the ends interpolated."""
    sel = window(t, t0, t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    ii = np.concatenate((at(t, i, t0), i[sel], at(t, i, t1)))
    return float(np.trapezoid(ii, tt) if hasattr(np, "trapezoid") else np.trapz(ii, tt))


def mean_over(t, y, t0, t1):
    return charge(t, y, t0, t1) / (t1 - t0)


def ringing(t, i, t0, t1):
    """How a current record alternates over the window [t0, t1], from its points alone.

    With the steps between successive points d_k = i[k+1] - i[k], the record turns at point k
    when d_(k-1) and d_k have opposite signs. Returns (turns, swing, mean): the fraction of the
    window's inner points at which it turns, its swing, half the median |d_k| (the amplitude of
    a point-to-point alternation), and its time mean. A settled record turns at few points, or
    only by a swing far below its mean; trapezoidal ringing turns at every point by microamps
    around nanoamps."""
    sel = window(t, t0, t1)
    y = i[sel]
    if y.size < 3:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s holds {y.size} points: too few to "
                           "judge its alternation")
    d = np.diff(y)
    turns = float(np.mean(d[1:] * d[:-1] < 0))
    swing = 0.5 * float(np.median(np.abs(d)))
    return turns, swing, mean_over(t, i, t0, t1)


def rings(t, i, t0, t1):
    """A record rings when it turns at more than half its inner points with a swing larger
    than the magnitude of its mean: its mean is then the residue of the alternation."""
    turns, swing, mean = ringing(t, i, t0, t1)
    return turns > 0.5 and swing > abs(mean)


def steady_mean(t, i, t0, t1, name):
    """The time mean of a current over [t0, t1]; refused when the record rings there."""
    turns, swing, mean = ringing(t, i, t0, t1)
    if turns > 0.5 and swing > abs(mean):
        raise MeasureError(f"{name} alternates from point to point between {t0:.4g} and "
                           f"{t1:.4g} s (turns at {100 * turns:.0f}% of its points, swing "
                           f"{swing:.3g} A against a mean of {mean:.3g} A): not a measurement")
    return mean


def settled(earlier, later, tol=0.05):
    """Two successive windows' means agree within tol of the later one."""
    return abs(later - earlier) <= tol * abs(later)


def crossing(t, y, level, after, before, rising):
    """First time in (after, before) at which y crosses level in the given direction."""
    sel = np.nonzero((t > after) & (t < before))[0]
    if sel.size < 2:
        raise MeasureError(f"no data between {after:.4g} and {before:.4g} s")
    for k in sel[:-1]:
        a, b = y[k] - level, y[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k] + (t[k + 1] - t[k]) * a / (a - b)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} "
                       f"between {after:.4g} and {before:.4g} s")


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}")


QN = [f"v(q{i})" for i in range(16)]


TQ = [f"tq{i}" for i in range(4)]


def pattern(data_path, plan):
    cols = ["vdd", "vret", "code", "rdy"] + QN + TQ
    d = read_data(data_path, cols)
    emit("errors", bit_errors(d, plan["reads"], QN))
    # TRIM swings through the first sleep: the register must hold the code while RDY = 0
    emit("trim_moves", trim_moves(d, plan["sleeps"], TQ))
    emit("rail_err_steps", rail_err_steps(d, [[t1 - 10e-6, t1] for _, t1 in plan["sleeps"]]))
    vmin = rail_min(d, plan["entries"])
    t0 = plan["entries"][0][0]
    vdd = at(d["time"], d["vdd"], t0)[0]
    code = round(at(d["time"], d["code"], t0)[0])
    emit("vret_min_mv", 1e3 * vmin)
    emit("floor_mv", 1e3 * (code + 3) * vdd / 30)


READ_COLS = ["vdd", "clk", "fen", "rden", "rwl0", "rwl15", "sae", "vref", "rbl0", "rbl15"] + QN


def read(data_path, plan):
    d = read_data(data_path, READ_COLS)
    t = d["time"]
    reads = [a for a in plan["accesses"] if a["kind"] == "read"]
    words = {r["t"]: r["word"] for r in plan["reads"]}
    period = 100e-9
    worst, stages = -1.0, None
    prev = None
    for a, r in zip(reads, plan["reads"]):
        word = r["word"]
        if prev is not None:
            tr = a["t_rise"]
            vh = at(t, d["vdd"], tr)[0] / 2
            tc = crossing(t, d["clk"], vh, tr - 2e-9, tr + period / 2, True)
            for q, old, new in zip(QN, prev, word):
                if old == new:
                    continue
                tq = crossing(t, d[q], vh, tc, tr + period / 2, new == 1) - tc
                if tq > worst:
                    worst, stages = tq, (a, tc, new)
        prev = word
    if stages is None:
        raise MeasureError("no read changed Q: the plan measures nothing")
    # a wrong word is no access time: every bit of every read, changed or not, must be right
    errors = bit_errors(d, plan["reads"], QN)
    if errors:
        raise MeasureError(f"{errors} wrong bits over the reads: no access time")
    a, tc, new = stages
    tr, row = a["t_rise"], a["row"]
    vh = at(t, d["vdd"], tr)[0] / 2
    end = tr + period / 2
    emit("t_access_ns", 1e9 * worst)
    emit("t_fen_ns", 1e9 * (crossing(t, d["fen"], vh, tc - 1e-9, end, True) - tc))
    emit("t_rden_ns", 1e9 * (crossing(t, d["rden"], vh, tc - 1e-9, end, True) - tc))
    emit("t_rwl_ns", 1e9 * (crossing(t, d[f"rwl{row}"], vh, tc - 1e-9, end, True) - tc))
    emit("t_sae_ns", 1e9 * (crossing(t, d["sae"], vh, tc - 1e-9, end, True) - tc))
    if new == 0:
        sel = window(t, tc, end)
        vref = float(np.mean(d["vref"][sel]))
        emit("t_rbl_ns", 1e9 * (crossing(t, d["rbl0"], vref, tc, end, False) - tc))
    del words


def standby_parts(d, parts, windows, tag=""):
    """Supply current and each part's share from the last of two successive windows; the two
    totals are printed and must agree within 5%, no record may ring, and every part must draw
    (a part that returns charge to VDD is still settling). tag goes into every figure's name
    after "i_standby", "i_<part>" or "vret" (clk: the windows with the clock running)."""
    what = f" ({tag})" if tag else ""
    if len(windows) != 2:
        raise MeasureError(f"the plan holds {len(windows)} standby windows{what}, expected two "
                           "in succession")
    (a0, a1), (b0, b1) = windows
    if not a1 <= b0:
        raise MeasureError("the plan's standby windows are not in succession")
    sfx = f"_{tag}" if tag else ""
    t = d["time"]
    total_prev = -steady_mean(t, d["i_vdd"], a0, a1, "i(vdd)")
    total = -steady_mean(t, d["i_vdd"], b0, b1, "i(vdd)")
    emit(f"i_standby{sfx}_prev_na", 1e9 * total_prev)
    emit(f"i_standby{sfx}_na", 1e9 * total)
    # each part's ammeter runs from VDD into the part (positive: the part draws); the array's
    # from the generator's output into the array (positive: the array draws from VRET)
    arr = steady_mean(t, d["i_arr"], b0, b1, "i(vm_arr)")
    shares = {f"i_array{sfx}_na": arr}
    emit(f"i_array{sfx}_na", 1e9 * arr)
    for x in parts:
        i = steady_mean(t, d[f"i_{x}"], b0, b1, f"i(vm_{x})")
        # the generator's own current: what it takes from VDD less what it passes to the array
        name, value = (f"i_gen{sfx}_na", i - arr) if x == "retgen" else (f"i_{x}{sfx}_na", i)
        shares[name] = value
        emit(name, 1e9 * value)
    emit(f"vret{sfx}_mv", 1e3 * mean_over(t, d["vret"], b0, b1))
    if not settled(total_prev, total):
        raise MeasureError(f"not settled{what}: {1e9 * total_prev:.4g} nA then "
                           f"{1e9 * total:.4g} nA in two successive windows (more than 5% apart)")
    negative = [k for k, v in shares.items() if not v > 0]
    if negative:
        raise MeasureError("not settled: " + ", ".join(negative) + " not positive")


def standby(data_path, plan):
    """Supply current in retention with the clock stopped and each part's share (the plan's
    windows): figures named i_standby_na, i_seq_na, ..."""
    parts = plan["parts"]
    cols = ["vdd", "vret", "code", "i_vdd", "i_arr"] + [f"i_{x}" for x in parts]
    d = read_data(data_path, cols)
    standby_parts(d, parts, plan["windows"])


def standby_clk(data_path, plan):
    """As standby, then with the clock running and RET held 1 (the plan's clk_windows):
    figures named i_standby_na, ... and i_standby_clk_na, i_seq_clk_na, ..."""
    parts = plan["parts"]
    cols = ["vdd", "vret", "code", "i_vdd", "i_arr"] + [f"i_{x}" for x in parts]
    d = read_data(data_path, cols)
    clk_windows = plan["clk_windows"]
    standby_parts(d, parts, plan["windows"])
    standby_parts(d, parts, clk_windows, "clk")


SEQ_NETLISTS = {"plain": "p", "rc": "r"}


def seq_standby_clk(data_path, plan):
    """The sequencer alone in retention with the clock running, on the kit's plain cell netlists
    and on the extracted cells side by side (benches/seq_standby_clk.sp). For each level set of
    the held inputs (the plan's "levels", in order; the first is standby_clk's) and each netlist,
    the supply current over the last of two successive windows, which must agree within 5%:
    i_seq_<netlist>_<set>_na (and _prev_na). Then, per netlist, the worst over the level sets,
    i_seq_clk_<netlist>_na, and d_seq_clk_rc_na: the extracted cells' worst less the plain
    figure at the first set, what the junction areas and the other held levels add to the
    sequencer's share of standby_clk. Through every window each sequencer must be in retention
    (PG_N and SLEEP high, RDY low, its gated clock low)."""
    cols = ["vdd", "i_p", "i_r"] + [f"{n}_{k}" for k in SEQ_NETLISTS.values()
                                    for n in ("pg", "sleep", "rdy", "gclk")]
    d = read_data(data_path, cols)
    t = d["time"]
    levels = plan["levels"]
    if not levels:
        raise MeasureError("the plan holds no level set")
    worst, plain_first = {}, None
    for name, windows in levels.items():
        if len(windows) != 2:
            raise MeasureError(f"level set {name}: {len(windows)} windows, expected two in "
                               "succession")
        (a0, a1), (b0, b1) = windows
        if not (a0 < a1 <= b0 < b1):
            raise MeasureError(f"level set {name}: the windows are not in succession")
        vh = mean_over(t, d["vdd"], a0, b1) / 2
        for net, k in SEQ_NETLISTS.items():
            sel = window(t, a0, b1)
            lo = {n: float(np.min(d[f"{n}_{k}"][sel])) for n in ("pg", "sleep")}
            hi = {n: float(np.max(d[f"{n}_{k}"][sel])) for n in ("rdy", "gclk")}
            if min(lo.values()) < vh or max(hi.values()) > vh:
                raise MeasureError(f"level set {name}: the {net} sequencer is not in retention "
                                   f"(PG_N min {lo['pg']:.3g} V, SLEEP min {lo['sleep']:.3g} V, "
                                   f"RDY max {hi['rdy']:.3g} V, gated clock max "
                                   f"{hi['gclk']:.3g} V)")
            prev = steady_mean(t, d[f"i_{k}"], a0, a1, f"i(vm_{k})")
            last = steady_mean(t, d[f"i_{k}"], b0, b1, f"i(vm_{k})")
            emit(f"i_seq_{net}_{name}_prev_na", 1e9 * prev)
            emit(f"i_seq_{net}_{name}_na", 1e9 * last)
            if not settled(prev, last):
                raise MeasureError(f"not settled: the {net} sequencer at level set {name} "
                                   f"{1e9 * prev:.4g} nA then {1e9 * last:.4g} nA")
            if not last > 0:
                raise MeasureError(f"the {net} sequencer at level set {name} draws "
                                   f"{1e9 * last:.4g} nA: not positive")
            if net == "plain" and plain_first is None:
                plain_first = last
            worst[net] = max(worst.get(net, last), last)
    for net in SEQ_NETLISTS:
        emit(f"i_seq_clk_{net}_na", 1e9 * worst[net])
    emit("d_seq_clk_rc_na", 1e9 * (worst["rc"] - plain_first))


def active(data_path, plan):
    d = read_data(data_path, ["vdd", "i_vdd"])
    t, i = d["time"], -d["i_vdd"]
    (a0, a1), (b0, b1) = plan["idle"]
    if not a1 <= b0:
        raise MeasureError("the plan's idle windows are not in succession")
    idle_prev = steady_mean(t, i, a0, a1, "i(vdd) idle")
    idle = steady_mean(t, i, b0, b1, "i(vdd) idle")
    q = {"write": [], "read": []}
    for w in plan["windows"]:
        steady_mean(t, i, w["t0"], w["t1"], f"i(vdd) in the {w['kind']} at {w['t0']:.4g} s")
        q[w["kind"]].append(charge(t, i, w["t0"], w["t1"]) - idle * (w["t1"] - w["t0"]))
    if not q["write"] or not q["read"]:
        raise MeasureError("the plan holds no write or no read window")
    qw, qr = float(np.mean(q["write"])), float(np.mean(q["read"]))
    emit("i_idle_prev_na", 1e9 * idle_prev)
    emit("i_idle_na", 1e9 * idle)
    emit("q_write_pc", 1e12 * qw)
    emit("q_read_pc", 1e12 * qr)
    emit("i_avg_ua", 1e6 * (plan["f_access"] * (qw + qr) / 2 + idle))
    if not settled(idle_prev, idle):
        raise MeasureError(f"idle not settled: {1e9 * idle_prev:.4g} nA then {1e9 * idle:.4g} "
                           "nA in two successive windows (more than 5% apart)")
    if not idle > 0:
        raise MeasureError("idle current not positive")


def longret(data_path, plan):
    """Errors after each 2 ms sleep and the rail's extremes: its minimum from the bypass
    opening to the wake (the entry's undershoot counts), its maximum over the sleep after the
    counted entry, beside code less one step (floor) and code plus one step (ceiling)."""
    cols = ["vdd", "vret", "code", "rdy"] + QN
    d = read_data(data_path, cols)
    emit("errors", bit_errors(d, plan["reads"], QN))
    emit("rail_err_steps", rail_err_steps(d, [[t1 - 10e-6, t1] for _, t1 in plan["sleeps"]]))
    vmin = rail_min(d, plan["entries"])
    vmax = max(float(np.max(d["vret"][window(d["time"], t0, t1)])) for t0, t1 in plan["sleeps"])
    t0 = plan["entries"][0][0]
    vdd = at(d["time"], d["vdd"], t0)[0]
    code = round(at(d["time"], d["code"], t0)[0])
    emit("code", code)
    emit("vret_min_mv", 1e3 * vmin)
    emit("vret_max_mv", 1e3 * vmax)
    emit("floor_mv", 1e3 * (code + 3) * vdd / 30)
    emit("ceil_mv", 1e3 * (code + 5) * vdd / 30)


BENCHES = {"pattern": pattern, "read": read, "standby": standby, "standby_clk": standby_clk,
           "seq_standby_clk": seq_standby_clk, "active": active,
           "longret": longret, "powerup_fast": longret, "powerup_slow": longret}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        sys.exit(__doc__)
    name = argv[1]
    data_path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                           f"{name}.data")
    plan_path = argv[3] if len(argv) > 3 else os.path.join("benches", f"{name}.plan.json")
    try:
        with open(plan_path) as f:
            plan = json.load(f)
        BENCHES[name](data_path, plan)
    except (MeasureError, OSError, ValueError, KeyError) as e:
        sys.exit(f"measure {name}: {e}")


if __name__ == "__main__":
    main(sys.argv)
