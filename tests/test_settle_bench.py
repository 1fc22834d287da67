"""Tests of the settling benches' own measurement (the .control block that
scripts/gen_benches.py writes into benches/settle_trim.sp, and with other times into
settle_ramp.sp) on stand-in decks with known answers (tests/cases/settle_*.sp), run in ngspice."""
import pytest

import deck_control


def run(case, tmp_path):
    return deck_control.run("settle_trim", case, tmp_path)


def test_settling_known_answer(tmp_path):
    f = run("settle_known.sp", tmp_path)
    # the excursion ends at 100.2 us, 74.45 us after the load edge (not 100.2: a swapped
    # reference time), and 0.35 step above the code
    assert f["t_sel_us_dn"] == pytest.approx(74.45, abs=0.05)
    assert f["sel_over_steps_dn"] == pytest.approx(0.35, abs=0.01)
    assert f["t_sel_us_up"] == pytest.approx(0.0, abs=1e-9)
    # below the code reads negative, not |0.1|
    assert f["sel_over_steps_up"] == pytest.approx(-0.1, abs=0.01)
    assert f["sel_entry_steps_dn"] == pytest.approx(0.15, abs=0.01)
    assert f["rail_err_steps_dn"] == pytest.approx(0.3, abs=0.01)
    assert f["rail_err_steps_up"] == pytest.approx(0.6, abs=0.01)
    assert f["floor_mv_dn"] == pytest.approx(240, abs=0.01)
    # the worst of both cases
    assert f["t_sel_us"] == pytest.approx(74.45, abs=0.05)
    assert f["sel_over_steps"] == pytest.approx(0.35, abs=0.01)
    assert f["rail_err_steps"] == pytest.approx(0.6, abs=0.01)


def test_settling_worst_in_the_other_order(tmp_path):
    f = run("settle_known_rev.sp", tmp_path)
    assert f["t_sel_us_up"] == pytest.approx(74.45, abs=0.05)
    assert f["t_sel_us_dn"] == pytest.approx(0.0, abs=1e-9)
    assert f["t_sel_us"] == pytest.approx(74.45, abs=0.05)
    assert f["sel_over_steps"] == pytest.approx(0.35, abs=0.01)
    assert f["rail_err_steps"] == pytest.approx(0.6, abs=0.01)
    assert f["rail_err_steps_dn"] == pytest.approx(0.6, abs=0.01)


def test_missing_tap_prints_nothing(tmp_path):
    f = run("settle_no_sel.sp", tmp_path)
    assert "t_sel_us" not in f and "rail_err_steps" not in f


def test_missing_rail_prints_nothing(tmp_path):
    f = run("settle_no_rail.sp", tmp_path)
    assert "t_sel_us" not in f and "rail_err_steps" not in f


def test_tap_outside_at_the_end_reads_not_settled(tmp_path):
    # a record that ends with the tap 0.35 step off must fail any time limit, not read as the
    # last point's time
    f = run("settle_unsettled.sp", tmp_path)
    assert f["t_sel_us_dn"] == pytest.approx(1e6, rel=1e-6)
    assert f["t_sel_us_up"] == pytest.approx(0.0, abs=1e-9)
    assert f["t_sel_us"] == pytest.approx(1e6, rel=1e-6)
