"""Tests of scripts/measure.py on signals with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, cols, rows):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + cols) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


def test_charge_of_a_known_pulse():
    # 1 uA for 10 ns inside a 100 ns window: 10 fC, not 20 or 5
    t = np.linspace(0, 100e-9, 1001)
    i = np.where((t >= 40e-9) & (t < 50e-9), 1e-6, 0.0)
    assert measure.charge(t, i, 0, 100e-9) == pytest.approx(10e-15, rel=0.02)
    # a window that ends inside the pulse takes only its part
    assert measure.charge(t, i, 0, 45e-9) == pytest.approx(5e-15, rel=0.05)


def test_charge_outside_the_data_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.charge(t, np.ones_like(t), 0, 2e-6)


def test_crossing_direction_and_time():
    t = np.linspace(0, 10e-9, 101)
    y = np.where(t < 4e-9, 0.0, np.minimum((t - 4e-9) / 1e-9, 1.0))  # rises 4 to 5 ns
    assert measure.crossing(t, y, 0.5, 0, 10e-9, True) == pytest.approx(4.5e-9, abs=1e-11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, y, 0.5, 0, 10e-9, False)


def test_rail_error_in_steps_both_signs():
    t = np.linspace(0, 20e-6, 201)
    vdd = np.full_like(t, 1.2)
    code = np.full_like(t, 4.0)
    step = 1.2 / 30
    for sign in (+1, -1):
        vret = (4 + 4) * step + sign * np.where(t > 15e-6, 0.75 * step, 0.25 * step)
        d = {"time": t, "vdd": vdd, "vret": vret, "code": code}
        assert measure.rail_err_steps(d, [[10e-6, 20e-6]]) == pytest.approx(0.75, rel=1e-6)
        # the same rail judged only before the excursion
        assert measure.rail_err_steps(d, [[10e-6, 14e-6]]) == pytest.approx(0.25, rel=1e-6)


def test_rail_error_takes_the_worse_window_in_either_order():
    t = np.linspace(0, 20e-6, 201)
    step = 1.2 / 30
    vret = 8 * step + np.where(t < 10e-6, 0.3 * step, 1.6 * step)
    d = {"time": t, "vdd": np.full_like(t, 1.2), "vret": vret, "code": np.full_like(t, 4.0)}
    a = measure.rail_err_steps(d, [[1e-6, 9e-6], [11e-6, 19e-6]])
    b = measure.rail_err_steps(d, [[11e-6, 19e-6], [1e-6, 9e-6]])
    assert a == b == pytest.approx(1.6)


def test_bit_errors_counts_wrong_and_undecided_bits():
    t = np.array([0.0, 1e-6])
    qn = ["q0", "q1", "q2"]
    d = {"time": t, "vdd": np.full(2, 1.2), "q0": np.full(2, 1.2), "q1": np.full(2, 0.0),
         "q2": np.full(2, 0.6)}
    assert measure.bit_errors(d, [{"t": 0.5e-6, "word": [1, 0, 0]}], qn) == 1   # q2 undecided
    assert measure.bit_errors(d, [{"t": 0.5e-6, "word": [0, 1, 1]}], qn) == 3
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(d, [{"t": 2e-6, "word": [1, 0, 0]}], qn)


def test_active_average_current(tmp_path):
    # idle 50 nA; a write of 2 pC and a read of 1 pC; at 100 kHz: 50 nA + 1e5 * 1.5 pC = 0.2 uA
    t = np.arange(0, 6e-6, 1e-9)
    i = np.full_like(t, 50e-9)
    i[(t >= 3.0e-6) & (t < 3.1e-6)] += 2e-12 / 100e-9
    i[(t >= 4.0e-6) & (t < 4.1e-6)] += 1e-12 / 100e-9
    path = tmp_path / "active.data"
    write(path, ["v(vdd)", "i(vdd)"], np.column_stack([t, np.full_like(t, 1.2), -i]))
    out = run(measure.active, path, ACTIVE_PLAN)
    assert out["q_write_pc"] == pytest.approx(2.0, rel=0.02)
    assert out["q_read_pc"] == pytest.approx(1.0, rel=0.03)
    assert out["i_idle_na"] == pytest.approx(50, rel=0.01)
    assert out["i_idle_prev_na"] == pytest.approx(50, rel=0.01)
    assert out["i_avg_ua"] == pytest.approx(0.2, rel=0.02)


ACTIVE_PLAN = {"idle": [[0.5e-6, 1.5e-6], [1.5e-6, 2.5e-6]], "f_access": 100e3,
               "windows": [{"kind": "write", "t0": 2.99e-6, "t1": 3.99e-6},
                           {"kind": "read", "t0": 3.99e-6, "t1": 4.99e-6}]}


def test_active_idle_that_rings_or_drifts_fails(tmp_path):
    t = np.arange(0, 6e-6, 5e-9)
    path = tmp_path / "active.data"
    # trapezoidal ringing: +-200 nA at every point around 10 nA
    ring = 10e-9 + 200e-9 * (-1.0) ** np.arange(t.size)
    write(path, ["v(vdd)", "i(vdd)"], np.column_stack([t, np.full_like(t, 1.2), -ring]))
    with pytest.raises(measure.MeasureError, match="alternates"):
        run(measure.active, path, ACTIVE_PLAN)
    # still falling: 20 nA in the first idle window, 10 nA in the second
    drift = np.where(t < 1.5e-6, 20e-9, 10e-9)
    write(path, ["v(vdd)", "i(vdd)"], np.column_stack([t, np.full_like(t, 1.2), -drift]))
    with pytest.raises(measure.MeasureError, match="not settled"):
        run(measure.active, path, ACTIVE_PLAN)


def run(func, path, plan, capsys=None):
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        func(str(path), plan)
    out = {}
    for line in buf.getvalue().splitlines():
        k, v = line.split(" = ")
        out[k] = float(v)
    return out


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_data(os.path.join(CASES, "no_such.data"), ["v(vdd)", "i(vdd)"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_data(os.path.join(CASES, "garbled.data"), ["v(vdd)", "i(vdd)"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "x.data"
    write(path, ["a"], [[0, 1], [1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.read_data(str(path), ["a", "b"])


def test_command_line_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as e:
        measure.main(["measure.py", "active", str(tmp_path / "none.data"),
                      os.path.join(os.path.dirname(__file__), "..", "benches", "active.plan.json")])
    assert e.value.code not in (0, None)


def test_trim_register_code_and_moves():
    # TQ holds 5 (0101) through the first window and moves to 13 in the second: one move,
    # found in either order of the windows; a half-level bit is undecided, never a code
    t = np.linspace(0, 20e-6, 2001)
    vdd = np.full_like(t, 1.2)
    bits = [np.full_like(t, 1.2), np.zeros_like(t), np.full_like(t, 1.2), np.zeros_like(t)]
    bits[3] = np.where(t > 15e-6, 1.2, 0.0)
    d = {"time": t, "vdd": vdd, "code": np.full_like(t, 5.0)}
    d.update({f"tq{i}": b for i, b in enumerate(bits)})
    names = [f"tq{i}" for i in range(4)]
    code = measure.register_code(d, names)
    assert code[0] == 5 and code[-1] == 13
    assert measure.trim_moves(d, [[1e-6, 9e-6]], names) == 0
    assert measure.trim_moves(d, [[1e-6, 9e-6], [11e-6, 19e-6]], names) == 1
    assert measure.trim_moves(d, [[11e-6, 19e-6], [1e-6, 9e-6]], names) == 1
    d["tq1"] = np.full_like(t, 0.6)
    assert measure.register_code(d, names)[0] == -1
    assert measure.trim_moves(d, [[1e-6, 9e-6]], names) == 1
    with pytest.raises(measure.MeasureError):
        measure.trim_moves(d, [[19e-6, 25e-6]], names)


STANDBY_PARTS = ["seq", "pgate", "retgen"]
STANDBY_COLS = ["vdd", "vret", "code", "i_vdd", "i_arr"] + [f"i_{x}" for x in STANDBY_PARTS]
# the clock-stopped records below serve the clocked windows as well (the same windows)
STANDBY_PLAN = {"parts": STANDBY_PARTS, "windows": [[1.6e-3, 1.8e-3], [1.8e-3, 2.0e-3]],
                "clk_windows": [[1.6e-3, 1.8e-3], [1.8e-3, 2.0e-3]]}


def standby_rows(t, total=100e-9, arr=8e-9, seq=50e-9, pgate=2e-9, gen=30e-9):
    """Rows of a standby record: ngspice's i(vdd) is minus the current that VDD delivers."""
    one = np.ones_like(t)
    return np.column_stack([t, 1.3 * one, 0.4 * one, 4 * one, -total * one, arr * one,
                            seq * one, pgate * one, gen * one])


def test_standby_parts_signs_and_generator_share(tmp_path, capsys):
    # the VDD source delivers 100 nA (ngspice: i(vdd) = -100n); the generator's ammeter passes
    # 30 nA, of which 8 nA go on to the array, so the generator's own share is 22 nA; the seq
    # draws 50 nA and the header 2 nA
    path = tmp_path / "standby.data"
    write(path, STANDBY_COLS, standby_rows(np.linspace(0, 2e-3, 2001)))
    out = run(measure.standby, path, STANDBY_PLAN)
    assert out["i_standby_na"] == pytest.approx(100, rel=1e-3)
    assert out["i_standby_prev_na"] == pytest.approx(100, rel=1e-3)
    assert out["i_array_na"] == pytest.approx(8, rel=1e-3)
    assert out["i_seq_na"] == pytest.approx(50, rel=1e-3)
    assert out["i_pgate_na"] == pytest.approx(2, rel=1e-3)
    assert out["i_gen_na"] == pytest.approx(22, rel=1e-3)
    assert out["vret_mv"] == pytest.approx(400, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.standby(str(path), dict(STANDBY_PLAN,
                                        windows=[[1.8e-3, 2.0e-3], [2.0e-3, 2.2e-3]]))


def test_standby_part_returning_charge_fails(tmp_path):
    # the header's ammeter reads -2 nA (charge flowing back into VDD): the part is still
    # settling and the figure is refused
    path = tmp_path / "standby.data"
    write(path, STANDBY_COLS, standby_rows(np.linspace(0, 2e-3, 2001), pgate=-2e-9))
    with pytest.raises(measure.MeasureError, match="i_pgate_na not positive"):
        run(measure.standby, path, STANDBY_PLAN)


def test_standby_ringing_record_fails(tmp_path):
    # the RV-1 record: i(vdd) +-5.2 uA at every point around a 4 nA residue, 1 us steps
    t = np.arange(0, 2e-3 + 1e-9, 1e-6)
    rows = standby_rows(t, total=4e-9)
    rows[:, 4] = -4e-9 + 5.2e-6 * (-1.0) ** np.arange(t.size)
    path = tmp_path / "standby.data"
    write(path, STANDBY_COLS, rows)
    with pytest.raises(measure.MeasureError, match="alternates"):
        run(measure.standby, path, STANDBY_PLAN)
    # one part ringing is enough: the sequencer's +-2.1 uA around 0.8 nA
    rows = standby_rows(t)
    rows[:, 6] = 0.8e-9 + 2.1e-6 * (-1.0) ** np.arange(t.size)
    write(path, STANDBY_COLS, rows)
    with pytest.raises(measure.MeasureError, match="vm_seq"):
        run(measure.standby, path, STANDBY_PLAN)


def test_standby_windows_that_disagree_fail_in_either_order(tmp_path):
    # 10 nA against 11 nA (10% apart) in either order fails; 10 against 10.3 (3%) passes
    t = np.linspace(0, 2e-3, 2001)
    path = tmp_path / "standby.data"
    for first, second, ok in [(10e-9, 11e-9, False), (11e-9, 10e-9, False),
                              (10e-9, 10.3e-9, True), (10.3e-9, 10e-9, True)]:
        rows = standby_rows(t, total=second)
        rows[t < 1.8e-3, 4] = -first
        write(path, STANDBY_COLS, rows)
        if ok:
            out = run(measure.standby, path, STANDBY_PLAN)
            assert out["i_standby_prev_na"] == pytest.approx(1e9 * first, rel=0.01)
            assert out["i_standby_na"] == pytest.approx(1e9 * second, rel=0.01)
        else:
            with pytest.raises(measure.MeasureError, match="not settled"):
                run(measure.standby, path, STANDBY_PLAN)


def test_settled_rule_both_orders():
    assert measure.settled(10.0, 10.4) and measure.settled(10.4, 10.0)
    assert not measure.settled(10.0, 11.0) and not measure.settled(11.0, 10.0)
    assert not measure.settled(10.0, -10.0)


def test_ringing_against_a_clean_and_a_noisy_record():
    t = np.arange(0, 200e-6, 1e-6)
    # settled gear record: 9.46 nA with a small smooth tail, never refused, mean exact
    clean = 9.46e-9 + 0.2e-9 * np.exp(-t / 50e-6)
    turns, swing, mean = measure.ringing(t, clean, t[0], t[-1])
    assert turns == 0 and not measure.rings(t, clean, t[0], t[-1])
    assert measure.steady_mean(t, clean, t[0], t[-1], "x") == pytest.approx(9.5e-9, rel=0.01)
    # numerical noise far below the mean turns at many points but passes by its swing
    rng = np.random.default_rng(1)
    noisy = 9.46e-9 + 0.05e-9 * rng.standard_normal(t.size)
    assert measure.ringing(t, noisy, t[0], t[-1])[0] > 0.5
    assert not measure.rings(t, noisy, t[0], t[-1])
    # alternation by more than the mean, either sign of the mean, is refused
    for sign in (+1, -1):
        alt = sign * 4e-9 + 5.2e-6 * (-1.0) ** np.arange(t.size)
        turns, swing, mean = measure.ringing(t, alt, t[0], t[-1])
        assert turns == 1 and swing == pytest.approx(5.2e-6, rel=1e-6)
        assert measure.rings(t, alt, t[0], t[-1])
    # an alternation smaller than the mean is a ripple, not a residue
    ripple = 100e-9 + 20e-9 * (-1.0) ** np.arange(t.size)
    assert not measure.rings(t, ripple, t[0], t[-1])
    with pytest.raises(measure.MeasureError):
        measure.ringing(t, clean, 10.5e-6, 11.5e-6)   # two points: cannot be judged


def test_standby_garbled_case_fails():
    with pytest.raises(measure.MeasureError):
        measure.standby(os.path.join(CASES, "standby_garbled.data"), STANDBY_PLAN)


def test_longret_rail_extremes_and_errors(tmp_path):
    # two sleeps at code 4, VDD 1.2 V: target 320 mV, floor 280 mV, ceiling 360 mV; the rail
    # dips to 250 mV in the first sleep and peaks at 390 mV in the second, or the other way
    step = 1.2 / 30
    t = np.linspace(0, 5e-3, 5001)
    plan = {"sleeps": [[0.2e-3, 2.2e-3], [2.6e-3, 4.6e-3]],
            "entries": [[0.19e-3, 2.21e-3], [2.59e-3, 4.61e-3]],
            "reads": [{"t": 2.4e-3, "word": [1, 0] * 8}, {"t": 4.8e-3, "word": [0, 1] * 8}]}
    for dip_first in (True, False):
        vret = np.full_like(t, 1.2)
        for t0, t1 in plan["entries"]:
            vret[(t >= t0) & (t <= t1)] = 8 * step
        dip, peak = (1.0e-3, 3.4e-3) if dip_first else (3.4e-3, 1.0e-3)
        vret[np.argmin(abs(t - dip))] = 0.250
        vret[np.argmin(abs(t - peak))] = 0.390
        q = [np.where(t < 3e-3, 1.2 * b1, 1.2 * b2) for b1, b2 in zip([1, 0] * 8, [0, 1] * 8)]
        q[3] = np.where(t < 3e-3, 1.2, 1.2)             # column 3 reads 1 in both: one error
        one = np.ones_like(t)
        rows = np.column_stack([t, 1.2 * one, vret, 4 * one, 1.2 * one] + q)
        path = tmp_path / "longret.data"
        write(path, ["vdd", "vret", "code", "rdy"] + [f"v(q{i})" for i in range(16)], rows)
        out = run(measure.longret, path, plan)
        assert out["errors"] == 1
        assert out["vret_min_mv"] == pytest.approx(250, abs=0.01)
        assert out["vret_max_mv"] == pytest.approx(390, abs=0.01)
        assert out["floor_mv"] == pytest.approx(280, abs=0.01)
        assert out["ceil_mv"] == pytest.approx(360, abs=0.01)
        assert out["rail_err_steps"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        run(measure.longret, path, dict(plan, sleeps=[[4e-3, 6e-3]]))


def test_standby_case_from_gear_gives_its_known_parts():
    # a settled record (tests/cases/standby_gear.data): 9.46 nA from VDD, array 0.67 nA, the
    # generator's ammeter 8.25 nA of which 7.58 nA are its own, sequencer 0.84, header 0.28
    out = run(measure.standby, os.path.join(CASES, "standby_gear.data"), STANDBY_PLAN)
    assert out["i_standby_na"] == pytest.approx(9.46, rel=0.01)
    assert out["i_standby_prev_na"] == pytest.approx(9.46, rel=0.01)
    assert out["i_array_na"] == pytest.approx(0.67, rel=0.01)
    assert out["i_gen_na"] == pytest.approx(7.58, rel=0.01)
    assert out["i_seq_na"] == pytest.approx(0.84, rel=0.01)
    assert out["i_pgate_na"] == pytest.approx(0.28, rel=0.01)
    assert out["vret_mv"] == pytest.approx(303, rel=0.001)


def test_standby_case_from_trapezoidal_ringing_is_refused():
    # the same parts under trapezoidal integration (tests/cases/standby_trap.data): i(vdd)
    # +-5.15 uA at every point around a 4 nA residue; no figure may come of it
    with pytest.raises(measure.MeasureError, match="alternates"):
        run(measure.standby, os.path.join(CASES, "standby_trap.data"), STANDBY_PLAN)


# tests/cases/standby_clocked.data: 0 to 20 us clock stopped (a point a microsecond), then
# 30 periods of a 10 MHz clock, CLK rising at 20.05 us + k 100 ns. VDD delivers 13.98 nA with
# the clock stopped: sequencer 0.8, header 0.28, the generator's ammeter 12.9 nA of which
# 0.66 nA go on to the array. With the clock running the sequencer also draws a triangle of
# 4 fC 0.4 ns wide at each rising edge and returns 1 fC at each falling edge: 3 fC at 10 MHz,
# +30 nA, so 30.8 nA for the sequencer and 43.98 nA in all. The windows start in the middle
# of a low phase and hold ten whole periods each.
CLK_PLAN = {"parts": STANDBY_PARTS, "windows": [[10e-6, 15e-6], [15e-6, 20e-6]],
            "clk_windows": [[20.625e-6, 21.625e-6], [21.625e-6, 22.625e-6]]}


def test_standby_clocked_case_gives_its_known_parts():
    out = run(measure.standby_clk, os.path.join(CASES, "standby_clocked.data"), CLK_PLAN)
    assert out["i_standby_na"] == pytest.approx(13.98, rel=1e-3)
    assert out["i_seq_na"] == pytest.approx(0.8, rel=1e-3)
    assert out["i_standby_clk_prev_na"] == pytest.approx(43.98, rel=1e-3)
    assert out["i_standby_clk_na"] == pytest.approx(43.98, rel=1e-3)
    assert out["i_seq_clk_na"] == pytest.approx(30.8, rel=1e-3)
    assert out["i_pgate_clk_na"] == pytest.approx(0.28, rel=1e-3)
    assert out["i_array_clk_na"] == pytest.approx(0.66, rel=1e-3)
    assert out["i_gen_clk_na"] == pytest.approx(12.24, rel=1e-3)
    assert out["vret_clk_mv"] == pytest.approx(303, rel=1e-3)


def test_standby_clocked_windows_that_disagree_fail_in_either_order(tmp_path):
    # the second clocked window with twice the edge charge (the sequencer at 60.8 nA) after
    # the first, or before it: 43.98 against 73.98 nA either way is refused
    d = np.loadtxt(os.path.join(CASES, "standby_clocked.data"), skiprows=1)
    t = d[:, 0]
    base = 0.8e-9 + 0.28e-9 + 12.9e-9
    pulse = d[:, 6] - 0.8e-9
    cols = ["vdd", "vret", "code", "i_vdd", "i_arr"] + [f"i_{x}" for x in STANDBY_PARTS]
    path = tmp_path / "standby.data"
    for late_doubled in (True, False):
        rows = d.copy()
        two = (t >= 21.625e-6) if late_doubled else (t < 21.625e-6)
        rows[:, 6] = 0.8e-9 + pulse * np.where(two & (t > 20e-6), 2.0, 1.0)
        rows[:, 4] = -(rows[:, 6] - 0.8e-9 + base)
        write(path, cols, rows)
        with pytest.raises(measure.MeasureError, match=r"not settled \(clk\)"):
            run(measure.standby_clk, path, CLK_PLAN)


def test_standby_clocked_part_returning_charge_or_ringing_fails(tmp_path):
    d = np.loadtxt(os.path.join(CASES, "standby_clocked.data"), skiprows=1)
    t = d[:, 0]
    cols = ["vdd", "vret", "code", "i_vdd", "i_arr"] + [f"i_{x}" for x in STANDBY_PARTS]
    path = tmp_path / "standby.data"
    # edge charges swapped (1 fC drawn at rising, 4 fC returned at falling): the sequencer
    # returns 30 nA to VDD net, -29.2 nA, and is refused
    rows = d.copy()
    pulse = d[:, 6] - 0.8e-9
    rows[:, 6] = 0.8e-9 - pulse
    rows[:, 4] = -(rows[:, 6] + 0.28e-9 + 12.9e-9)
    write(path, cols, rows)
    with pytest.raises(measure.MeasureError, match="i_seq_clk_na not positive"):
        run(measure.standby_clk, path, CLK_PLAN)
    # i(vdd) alternating by 5 uA at every point of the clocked part: refused
    rows = d.copy()
    clk = t > 20e-6
    rows[clk, 4] += 5e-6 * (-1.0) ** np.arange(np.count_nonzero(clk))
    write(path, cols, rows)
    with pytest.raises(measure.MeasureError, match="alternates"):
        run(measure.standby_clk, path, CLK_PLAN)


def test_standby_clocked_garbled_or_missing_input_fails():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.standby_clk(os.path.join(CASES, "standby_clocked_garbled.data"), CLK_PLAN)
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.standby_clk(os.path.join(CASES, "standby_clocked_missing.data"), CLK_PLAN)
    # clocked windows past the end of the record, one window only, or no clocked windows
    with pytest.raises(measure.MeasureError, match="not covered"):
        measure.standby_clk(os.path.join(CASES, "standby_clocked.data"),
                        dict(CLK_PLAN, clk_windows=[[22.6e-6, 23.6e-6], [23.6e-6, 24.6e-6]]))
    with pytest.raises(measure.MeasureError, match="expected two"):
        measure.standby_clk(os.path.join(CASES, "standby_clocked.data"),
                        dict(CLK_PLAN, clk_windows=[[20.625e-6, 21.625e-6]]))
    with pytest.raises(KeyError):
        measure.standby_clk(os.path.join(CASES, "standby_clocked.data"),
                        {k: v for k, v in CLK_PLAN.items() if k != "clk_windows"})


def test_standby_reads_the_stopped_windows_alone():
    # the clock-stopped bench: the same record gives the stopped figures and no clocked one
    out = run(measure.standby, os.path.join(CASES, "standby_clocked.data"),
              {k: v for k, v in CLK_PLAN.items() if k != "clk_windows"})
    assert out["i_standby_na"] == pytest.approx(13.98, rel=1e-3)
    assert "i_standby_clk_na" not in out


def test_standby_plan_without_windows_or_part_column_fails(tmp_path):
    with pytest.raises(KeyError):
        measure.standby(os.path.join(CASES, "standby_gear.data"), {"parts": STANDBY_PARTS})
    with pytest.raises(measure.MeasureError, match="header"):
        measure.standby(os.path.join(CASES, "standby_gear.data"),
                        dict(STANDBY_PLAN, parts=STANDBY_PARTS + ["decoder"]))


def read_record(path, wrong_bit=None, late=None):
    """Row 15 reads all 0s at 100 ns, row 0 all 1s at 200 ns: CLK crosses VDD/2 at 200 ns, FEN,
    RDEN, RWL0 and SAE rise at 201 to 204 ns and every Q at 205 ns, so access is 5 ns. With
    wrong_bit, that Q also rises although the plan's second word holds 0 there."""
    t = np.round(np.arange(0, 300e-9, 0.1e-9), 13)
    vdd = 1.1
    step = lambda t0: vdd * np.clip((t - t0) / 0.1e-9 + 0.5, 0, 1)  # crosses vdd/2 at t0
    clk = step(100e-9) - step(150e-9) + step(200e-9) - step(250e-9)
    cols = [np.full_like(t, vdd), clk, step(201e-9), step(202e-9), step(203e-9),
            np.zeros_like(t), step(204e-9), np.full_like(t, 0.85), np.full_like(t, vdd),
            np.full_like(t, vdd)] + [step(205e-9) for _ in range(16)]
    if late is not None:
        cols[10 + late] = step(207e-9)             # that Q comes 2 ns after the others
    write(path, [f"c{k}" for k in range(len(cols))], np.column_stack([t] + cols))
    word = [1] * 16
    if wrong_bit is not None:
        word[wrong_bit] = 0
    return {"accesses": [{"kind": "read", "t_rise": 100e-9, "row": 15},
                         {"kind": "read", "t_rise": 200e-9, "row": 0}],
            "reads": [{"t": 140e-9, "row": 15, "word": [0] * 16},
                      {"t": 240e-9, "row": 0, "word": word}]}


def test_read_access_known_answer(tmp_path):
    path = tmp_path / "read.data"
    out = run(measure.read, path, read_record(path))
    assert out["t_access_ns"] == pytest.approx(5.0, abs=0.05)
    assert out["t_fen_ns"] == pytest.approx(1.0, abs=0.05)
    assert out["t_sae_ns"] == pytest.approx(4.0, abs=0.05)


def test_read_with_a_wrong_unchanged_bit_fails(tmp_path):
    # Q7 rises with the others, but the plan's second word holds 0 at bit 7, as in the first
    # word: no crossing is asked of it, and only the word check sees the wrong bit
    path = tmp_path / "read.data"
    plan = read_record(path, wrong_bit=7)
    with pytest.raises(measure.MeasureError, match="wrong bits"):
        run(measure.read, path, plan)


def test_read_access_takes_the_latest_bit_wherever_it_is():
    import tempfile
    for late in (0, 15):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "read.data")
            out = run(measure.read, path, read_record(path, late=late))
            assert out["t_access_ns"] == pytest.approx(7.0, abs=0.05)


# seq_standby_clk: two sequencers (plain, rc) in retention with a 10 MHz clock from 20 us; level
# set "held" from 20 to 24.225 us, "complement" after it. Each draws a leakage and, at every
# rising edge, a triangle of charge 0.4 ns wide: the plain one 10 nA and 4 fC (40 nA more at
# 10 MHz), the extracted one 20 nA and 10 fC (100 nA more). The windows start in the middle of a
# low phase and hold twenty whole periods.
SEQ_PLAN = {"levels": {"held": [[20.225e-6, 22.225e-6], [22.225e-6, 24.225e-6]],
                       "complement": [[26.225e-6, 28.225e-6], [28.225e-6, 30.225e-6]]}}
SEQ_COLS = ["vdd", "i_p", "i_r"] + [f"{n}_{k}" for k in ("p", "r")
                                   for n in ("pg", "sleep", "rdy", "gclk")]


def seq_rows(leak_p, q_p, leak_r, q_r):
    """leak_* and q_* are (held, complement) pairs; returns the data rows."""
    edges = 20e-6 + 0.1e-6 * np.arange(110)
    t = np.unique(np.concatenate([np.linspace(0, 31e-6, 3101), edges, edges + 0.2e-9,
                                  edges + 0.4e-9]))
    rows = [t, np.full_like(t, 1.3)]
    for leak, q in ((leak_p, q_p), (leak_r, q_r)):
        second = t >= 24.225e-6
        i = np.where(second, leak[1], leak[0])
        peak = np.where(second, q[1], q[0]) / 0.2e-9   # triangle 0.4 ns wide holds q
        for e in edges:
            rise = (t >= e) & (t <= e + 0.4e-9)
            i = i + np.where(rise, peak * (1 - np.abs(t - e - 0.2e-9) / 0.2e-9), 0.0)
        rows.append(i)
    for _ in range(2):
        rows += [np.full_like(t, 1.3), np.full_like(t, 1.3), np.zeros_like(t), np.zeros_like(t)]
    return np.column_stack(rows)


def test_seq_standby_clk_known_currents_either_order(tmp_path):
    path = tmp_path / "seq.data"
    # complement worse than held (plain 50 then 60 nA, extracted 120 then 150 nA), then held
    # worse than complement (60 then 50, 150 then 120): the worst is 60 and 150 either way, and
    # the difference is taken from the plain figure at the first set (50 or 60)
    for leak_p, leak_r, d in (((10e-9, 20e-9), (20e-9, 50e-9), 100),
                              ((20e-9, 10e-9), (50e-9, 20e-9), 90)):
        write(path, SEQ_COLS, seq_rows(leak_p, (4e-15, 4e-15), leak_r, (10e-15, 10e-15)))
        out = run(measure.seq_standby_clk, path, SEQ_PLAN)
        assert out["i_seq_plain_held_na"] == pytest.approx(1e9 * leak_p[0] + 40, rel=2e-3)
        assert out["i_seq_rc_complement_na"] == pytest.approx(1e9 * leak_r[1] + 100, rel=2e-3)
        assert out["i_seq_clk_plain_na"] == pytest.approx(60, rel=2e-3)
        assert out["i_seq_clk_rc_na"] == pytest.approx(150, rel=2e-3)
        assert out["d_seq_clk_rc_na"] == pytest.approx(d, rel=2e-3)


def test_seq_standby_clk_refuses_unsettled_awake_or_returning(tmp_path):
    path = tmp_path / "seq.data"
    base = seq_rows((10e-9, 10e-9), (4e-15, 4e-15), (20e-9, 20e-9), (10e-15, 10e-15))
    t = base[:, 0]
    # the extracted sequencer's edge charge doubled in the second window of the first set, or
    # in its first window: refused either way
    for doubled in ((t >= 22.225e-6) & (t < 24.225e-6), (t >= 20.225e-6) & (t < 22.225e-6)):
        rows = base.copy()
        rows[:, 3] = np.where(doubled, 2 * (rows[:, 3] - 20e-9) + 20e-9, rows[:, 3])
        write(path, SEQ_COLS, rows)
        with pytest.raises(measure.MeasureError, match="not settled: the rc sequencer"):
            run(measure.seq_standby_clk, path, SEQ_PLAN)
    # the plain sequencer's RDY high in the second set: not in retention
    rows = base.copy()
    rows[t > 27e-6, 6] = 1.3
    write(path, SEQ_COLS, rows)
    with pytest.raises(measure.MeasureError, match="plain sequencer is not in retention"):
        run(measure.seq_standby_clk, path, SEQ_PLAN)
    # the extracted sequencer returning its charge (signs swapped): refused
    rows = base.copy()
    rows[:, 3] = -rows[:, 3]
    write(path, SEQ_COLS, rows)
    with pytest.raises(measure.MeasureError, match="not positive"):
        run(measure.seq_standby_clk, path, SEQ_PLAN)


def test_seq_standby_clk_garbled_missing_or_bad_plan_fails(tmp_path):
    path = tmp_path / "seq.data"
    write(path, SEQ_COLS, seq_rows((10e-9, 10e-9), (4e-15, 4e-15), (20e-9, 20e-9),
                                   (10e-15, 10e-15)))
    lines = open(path).read().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " oops"
    bad = tmp_path / "garbled.data"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.seq_standby_clk(str(bad), SEQ_PLAN)
    bad.write_text("\n".join(lines[:1] + [x.rsplit(" ", 1)[0] for x in lines[1:]]) + "\n")
    with pytest.raises(measure.MeasureError, match="values, expected rows"):
        measure.seq_standby_clk(str(bad), SEQ_PLAN)
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.seq_standby_clk(str(tmp_path / "none.data"), SEQ_PLAN)
    with pytest.raises(measure.MeasureError, match="expected two"):
        measure.seq_standby_clk(str(path), {"levels": {"held": [[20.225e-6, 22.225e-6]]}})
    with pytest.raises(measure.MeasureError, match="not covered"):
        measure.seq_standby_clk(str(path), {"levels": {"held": [[30.225e-6, 32.225e-6],
                                                                [32.225e-6, 34.225e-6]]}})
    with pytest.raises(measure.MeasureError, match="no level set"):
        measure.seq_standby_clk(str(path), {"levels": {}})
