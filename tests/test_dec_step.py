"""DEC settling measurement."""

import numpy as np
import pytest

from kustra import dec_step, measure

VDDC = 1.35


def edges(time, steps, delays, tau=20e-9):
    """DEC that moves towards each step's level with its own delay, starting low."""
    dec = np.zeros_like(time)
    level = 0.0
    for (step_time, target), delay in zip(steps, delays):
        if delay is None:
            continue
        start = step_time + delay - tau * np.log(2)
        moving = time >= start
        old = level
        dec[moving] = old + (target * VDDC - old) * (1 - np.exp(-(time[moving] - start) / tau))
        level = target * VDDC
    return dec


STEPS = [(10e-6, 1), (20e-6, 0), (30e-6, 1)]
TIME = np.linspace(0, 40e-6, 40001)


def test_crossing_is_interpolated():
    ramp = np.linspace(0.0, 1.0, 11)
    time = np.linspace(0.0, 10.0, 11)
    assert dec_step.crossing_after(time, ramp, 0.55, 0.0, 10.0) == pytest.approx(5.5)
    assert dec_step.crossing_after(time, ramp, 0.55, 6.0, 10.0) is None


def test_settle_times_known_delays_both_directions():
    dec = edges(TIME, STEPS, [0.4e-6, 1.1e-6, 0.7e-6])
    times = dec_step.settle_times(TIME, dec, VDDC, STEPS, 10e-6)
    assert times == pytest.approx([0.4e-6, 1.1e-6, 0.7e-6], abs=2e-9)


def test_step_not_followed_gives_none():
    dec = edges(TIME, STEPS, [0.4e-6, None, None])
    times = dec_step.settle_times(TIME, dec, VDDC, STEPS, 10e-6)
    assert times[0] == pytest.approx(0.4e-6, abs=2e-9)
    assert times[1] is None
    # The last step asks for high while DEC is already high
    assert times[2] is None


def test_step_that_does_not_reach_the_rail_band_gives_none():
    dec = edges(TIME, STEPS, [0.4e-6, 1.1e-6, 0.7e-6])
    dec[(TIME > 14e-6) & (TIME < 20e-6)] = 0.6 * VDDC
    times = dec_step.settle_times(TIME, dec, VDDC, STEPS, 5e-6)
    assert times[0] is None


def test_figures_take_the_worst_in_both_orders():
    first = dec_step.figures([0.4, 1.2, 0.5], [0.3, 0.1], {0.5: [0.4, 1.2, 0.5]})
    second = dec_step.figures([1.2, 0.4, 0.5], [0.1, 0.3], {0.5: [1.2, 0.4, 0.5]})
    assert first["settle_us"] == pytest.approx(1.2)
    assert second["settle_us"] == pytest.approx(1.2)
    code_worst = dec_step.figures([0.4, 0.5, 0.5], [1.7, 0.1], {0.5: [0.4, 0.5, 0.5]})
    assert code_worst["settle_us"] == pytest.approx(1.7)


def test_missed_step_leaves_no_figure():
    with pytest.raises(dec_step.CalibrationError):
        dec_step.figures([0.4, None, 0.5], [0.3, 0.1], {0.5: [0.4, None, 0.5]})
    with pytest.raises(dec_step.CalibrationError):
        dec_step.figures([0.4, 0.4, 0.5], [None, 0.1], {0.5: [0.4, 0.4, 0.5]})


def test_smallest_overdrive_within_the_limit():
    results = {0.5: [0.4, 0.5, 0.4], 0.2: [0.9, 1.1, 0.8], 0.1: [1.5, 2.5, 1.0],
               0.05: [0.9, None, 0.9]}
    printed = dec_step.figures(results[0.5], [0.2, 0.1], results, limit=2.0)
    assert printed["min_overdrive_mv"] == pytest.approx(0.2)
    printed = dec_step.figures(results[0.5], [0.2, 0.1], results, limit=0.45)
    assert "min_overdrive_mv" not in printed


def test_trip_is_mean_of_ramps_and_states_are_checked():
    good = {"trip_down": 1.3490, "trip_up": 1.3496, "dec_start": 0.0, "dec_turn": 1.35,
            "pg_turn": 1.35}
    assert dec_step.trip_from_measures(good, 1.35) == pytest.approx(1.3493)
    for name, value in (("dec_start", 1.3), ("dec_turn", 0.1), ("pg_turn", 0.1)):
        with pytest.raises(dec_step.CalibrationError):
            dec_step.trip_from_measures(dict(good, **{name: value}), 1.35)


def test_schedule_holds_each_level():
    times, points, stop = dec_step.step_schedule([1.0, 2.0, 3.0])
    assert times == [dec_step.FIRST_STEP_US, dec_step.FIRST_STEP_US + dec_step.HOLD_US]
    assert points[1] == (dec_step.FIRST_STEP_US, 1.0)
    assert points[2] == (dec_step.FIRST_STEP_US + dec_step.EDGE_US, 2.0)
    assert stop == dec_step.FIRST_STEP_US + 2 * dec_step.HOLD_US
    levels = dec_step.overdrive_levels(1.35, 0.5)
    assert levels == pytest.approx([1.3495, 1.3505, 1.3495, 1.3505])


def test_read_steps_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        dec_step.read_steps(tmp_path / "none.dat", [50.0], [1])


# Step from conduction into calibration

CAL_TIME = 60e-6
CONDUCTION_TIME = np.linspace(50e-6, 100e-6, 50001)


def after_cal(delay, level, tau=50e-9):
    """DEC low before CAL, then towards level with its half-rail crossing delay after CAL."""
    dec = np.zeros_like(CONDUCTION_TIME)
    start = CAL_TIME + delay - tau * np.log(2)
    moving = CONDUCTION_TIME >= start
    dec[moving] = level * VDDC * (1 - np.exp(-(CONDUCTION_TIME[moving] - start) / tau))
    return dec


PG_LOW = np.where(CONDUCTION_TIME < CAL_TIME + 20e-9, 0.0, VDDC)


def test_conduction_settle_known_delay():
    dec = after_cal(3.2e-6, 1)
    settled = dec_step.conduction_settle(CONDUCTION_TIME, dec, PG_LOW, VDDC, CAL_TIME, 100e-6, 1)
    assert settled == pytest.approx(3.2e-6, abs=5e-9)


def test_conduction_settle_takes_the_last_crossing():
    dec = after_cal(1.0e-6, 1)
    dec[(CONDUCTION_TIME > 62e-6) & (CONDUCTION_TIME < 66.5e-6)] = 0.0
    settled = dec_step.conduction_settle(CONDUCTION_TIME, dec, PG_LOW, VDDC, CAL_TIME, 100e-6, 1)
    assert settled == pytest.approx(6.5e-6, abs=5e-9)


def test_conduction_settle_low_side():
    quiet = np.zeros_like(CONDUCTION_TIME)
    assert dec_step.conduction_settle(CONDUCTION_TIME, quiet, PG_LOW, VDDC, CAL_TIME, 100e-6, 0) == 0.0
    glitch = quiet.copy()
    glitch[(CONDUCTION_TIME > 60.5e-6) & (CONDUCTION_TIME < 62e-6)] = VDDC
    settled = dec_step.conduction_settle(CONDUCTION_TIME, glitch, PG_LOW, VDDC, CAL_TIME, 100e-6, 0)
    assert settled == pytest.approx(2e-6, abs=5e-9)


def test_conduction_on_the_wrong_side_gives_none():
    dec = after_cal(3.2e-6, 1)
    assert dec_step.conduction_settle(CONDUCTION_TIME, dec, PG_LOW, VDDC, CAL_TIME, 100e-6, 0) is None
    quiet = np.zeros_like(CONDUCTION_TIME)
    assert dec_step.conduction_settle(CONDUCTION_TIME, quiet, PG_LOW, VDDC, CAL_TIME, 100e-6, 1) is None


def test_conduction_needs_pg_low_and_dec_low_before_cal():
    dec = after_cal(3.2e-6, 1)
    with pytest.raises(dec_step.CalibrationError, match="PG"):
        dec_step.conduction_settle(CONDUCTION_TIME, dec, np.full_like(dec, VDDC), VDDC,
                                   CAL_TIME, 100e-6, 1)
    with pytest.raises(dec_step.CalibrationError, match="DEC"):
        dec_step.conduction_settle(CONDUCTION_TIME, np.full_like(dec, VDDC), PG_LOW, VDDC,
                                   CAL_TIME, 100e-6, 1)


def test_conduction_figure_is_the_worst_in_both_orders():
    first = dec_step.conduction_figures({(200, 1): 2.5, (500, 1): 7.5, (200, 0): 0.0})
    second = dec_step.conduction_figures({(500, 1): 2.5, (200, 1): 7.5, (200, 0): 0.0})
    assert first["conduction_settle_us"] == pytest.approx(7.5)
    assert second["conduction_settle_us"] == pytest.approx(7.5)


def test_conduction_case_not_settled_leaves_no_figure():
    with pytest.raises(dec_step.CalibrationError):
        dec_step.conduction_figures({(200, 1): 2.5, (500, 1): None})
    with pytest.raises(dec_step.CalibrationError):
        dec_step.conduction_figures({})


def test_conduction_deck_raises_cal_through_a_resistor():
    deck, stop = dec_step.conduction_deck("header.spice", "netlist.spice", 1.35, 8, 1.3501, 500,
                                          "case.dat")
    assert stop == pytest.approx(dec_step.CAL_RISE_US + dec_step.CONDUCTION_HOLD_US)
    assert "ecalc" not in deck
    assert "rcalc calsrc calc 1000" in deck
    assert "rcalt calsrc calt 1000" in deck
    assert "1.850000" in deck
    assert "wrdata case.dat v(dec) v(pg) v(vrail)" in deck


def test_read_conduction_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        dec_step.read_conduction(tmp_path / "none.dat", 100.0, 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(dec) v(pg) v(vrail)\n0 0 0 1.35\n1e-6 x 0 1.35\n")
    with pytest.raises(measure.MeasurementError):
        dec_step.read_conduction(garbled, 100.0, 1)
    no_pg = tmp_path / "no_pg.dat"
    no_pg.write_text("time v(dec) v(vrail)\n0 0 1.35\n1e-4 0 1.35\n")
    with pytest.raises(measure.MeasurementError):
        dec_step.read_conduction(no_pg, 100.0, 1)
