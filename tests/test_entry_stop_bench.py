"""Tests of the entry_stop bench's own measurement (the .control block of benches/entry_stop.sp)
on stand-in decks with known answers (tests/cases/entry_stop_*.sp), run in ngspice."""
import pytest

import deck_control


def run(case, tmp_path):
    return deck_control.run("entry_stop", case, tmp_path)


def test_known_answer(tmp_path):
    f = run("entry_stop_known.sp", tmp_path)
    # the odd cell's margin is QB - Q: 0.25 V at its dip, 1 V again at the end
    assert f["bit_margin_mv"] == pytest.approx(250, abs=1)
    assert f["bit_margin_end_mv"] == pytest.approx(1000, abs=1)
    # 1 uA drawn, 2 nA delivered: 998, not 1002 (a swapped sign)
    assert f["i_stop_na"] == pytest.approx(998, abs=0.5)
    assert f["i_stop_flips"] == pytest.approx(0.0, abs=1e-9)
    assert f["t_boost_us"] == pytest.approx(212.0, abs=0.01)
    # the rail: the entry's dip, the extremes while stopped, the error after the boost
    assert f["vret_entry_min_mv"] == pytest.approx(230, abs=0.5)
    assert f["vret_stop_min_mv"] == pytest.approx(270, abs=0.5)
    assert f["vret_stop_max_mv"] == pytest.approx(300, abs=0.5)
    assert f["rail_err_steps"] == pytest.approx(0.4, abs=0.01)


def test_lost_bit_reads_negative(tmp_path):
    f = run("entry_stop_lost.sp", tmp_path)
    # an even cell (Q high) that flips: Q - QB = -0.05 V
    assert f["bit_margin_mv"] == pytest.approx(-50, abs=1)
    assert f["bit_margin_end_mv"] == pytest.approx(-50, abs=1)


def test_missing_cells_give_no_margin(tmp_path):
    f = run("entry_stop_no_cells.sp", tmp_path)
    assert "bit_margin_mv" not in f
