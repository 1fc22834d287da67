"""Tests of the retention bench's own measurement (the .control block of benches/retention.sp)
on stand-in decks with known answers (tests/cases/retention_*.sp), run in ngspice."""
import pytest

import deck_control


def run(case, tmp_path):
    return deck_control.run("retention", case, tmp_path)


def test_rail_error_known_answer(tmp_path):
    f = run("retention_known.sp", tmp_path)
    # code 3: +6 mV at 30.5 us, -9 mV at 1 ms: 9 mV, 0.225 step
    assert f["rail_err_steps_tc"] == pytest.approx(0.225, abs=0.01)
    assert f["rail_err_steps_c0"] == pytest.approx(0.0, abs=0.01)
    assert f["rail_err_steps_c15"] == pytest.approx(1.125, abs=0.01)
    # the worst of the three, whichever code it falls at
    assert f["rail_err_steps"] == pytest.approx(1.125, abs=0.01)
    assert f["t_worst_us_c15"] == pytest.approx(1000 - 17.25, abs=1.5)
    # the spike before the judging window counts in the extremes only
    assert f["vret_max_mv_tc"] == pytest.approx(280 + 100, abs=1)
    # a negative error lowers the minimum: code 15 at -45 mV, not +45
    assert f["vret_min_mv_c15"] == pytest.approx(760 - 45, abs=1)
    assert f["target_mv_c15"] == pytest.approx(760, abs=0.01)
    assert f["floor_mv_tc"] == pytest.approx(240, abs=0.01)
    # the entry: its edge and the boost's length read from BYP_N and BOOST, the dip of -50 mV
    # (1.25 steps under the code, under the floor for about 0.14 us) inside it
    assert f["t_entry_us_tc"] == pytest.approx(5.25, abs=0.01)
    assert f["t_boost_us_tc"] == pytest.approx(12.0, abs=0.01)
    assert f["vret_entry_min_mv_tc"] == pytest.approx(280 - 50, abs=0.5)
    assert f["entry_dip_steps_tc"] == pytest.approx(1.25, abs=0.02)
    assert 100 < f["t_under_floor_ns_tc"] < 250
    assert f["sel_err_mv_tc"] == pytest.approx(0.0, abs=0.1)


def test_rail_error_worst_in_the_other_order(tmp_path):
    f = run("retention_known_rev.sp", tmp_path)
    assert f["rail_err_steps_tc"] == pytest.approx(0.9, abs=0.01)
    assert f["rail_err_steps_c0"] == pytest.approx(1.125, abs=0.01)
    assert f["rail_err_steps_c15"] == pytest.approx(0.0, abs=0.01)
    assert f["rail_err_steps"] == pytest.approx(1.125, abs=0.01)
    assert f["t_worst_us_c0"] == pytest.approx(30.5 - 17.25, abs=0.2)


def test_generator_current_known_answer(tmp_path):
    f = run("retention_known.sp", tmp_path)
    # 10 nA drawn, 2 nA delivered: 8, not 12 (a swapped sign) or 10
    assert f["i_gen_na"] == pytest.approx(8.0, abs=0.05)
    assert f["i_gen_mid_na"] == pytest.approx(8.0, abs=0.05)
    assert f["i_load_na"] == pytest.approx(2.0, abs=0.05)
    assert f["i_gen_flips"] == pytest.approx(0.0, abs=1e-9)


def test_ringing_record_is_flagged(tmp_path):
    f = run("retention_ringing.sp", tmp_path)
    # a reversal at every corner, about one increment in 4.5; a smooth record reads 0
    assert 0.15 < f["i_gen_flips"] < 0.35
    assert f["i_gen_hi_na"] - f["i_gen_lo_na"] > 5000


def test_missing_ammeter_prints_no_current(tmp_path):
    f = run("retention_no_load.sp", tmp_path)
    # the deck ran (the rail's figures are there); only the current cannot be formed
    assert "rail_err_steps" in f and "t_entry_us_tc" in f
    assert "i_gen_na" not in f
