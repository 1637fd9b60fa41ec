"""Trim search replayed in the chip's sequence."""

import math
import re

import numpy as np
import pytest

from kustra import search, trim
from kustra.ngspice import print_figures

VRAIL = 1.32

# Logarithmic law: n UT = 30 mV, 21 base units, 1 unit per code, code 6 at 7.1 mV
N_UT_MV = 30.0
BASE_UNITS = 21


def law(code):
    return N_UT_MV * math.log((BASE_UNITS + code) / (BASE_UNITS + 15 - code))


OFFSETS = [7.1 + law(code) - law(6) for code in range(16)]


def nearest(offsets, target):
    return min(range(16), key=lambda code: abs(offsets[code] - target))


def fake_log(offsets, shift_mv, dec_high=VRAIL, pg=VRAIL, ready=VRAIL, code=None, extra="",
             pg_fall=96.72765e-6, moved=None):
    """What the deck prints when DEC is high exactly where the offset exceeds the shift."""
    chosen, visited = search.trials(lambda trial: offsets[trial] > shift_mv)
    lines = ["Circuit: * KUSTRA trim search replayed in the chip's sequence", "",
             f"pg_fall             =  {pg_fall:.6e}",
             f"ready_probe         =  {VRAIL:e}",
             f"cal_rise = {pg_fall + 3 * 4.9975e-6:.8g}"]
    for trial, high in visited:
        fall = moved if moved is not None and trial == visited[-1][0] else pg_fall
        lines += [f"dec_c{trial}  =  {dec_high if high else 0.001:e}",
                  f"pg_c{trial}  =  {pg:e}",
                  f"ready_c{trial}  =  {ready:e}",
                  f"vnvc_c{trial}  =  {VRAIL + 0.1:e}",
                  f"pgcal_c{trial}  =  {VRAIL:e}",
                  f"pgfall_c{trial}  =  {fall:.6e}"]
    lines.append(f"search_code = {chosen if code is None else code}")
    lines += [f"trip  =  {VRAIL + offsets[chosen] / 1e3:.9e}",
              "pg_start  =  1.000000e-03",
              f"ready_start  =  {VRAIL:e}", extra]
    return "\n".join(lines) + "\n"


def ramp(trip_mv, delay_us=1.0, swing_mv=search.TRIP_SWING_MV, start_high=None):
    """VCAL down and up about the rail and a DEC that is high below the trip, late by delay."""
    start, turn, stop = search.trip_times()
    time = np.linspace(0, stop, 20001) * 1e-6
    top, bottom = VRAIL + swing_mv / 1e3, VRAIL - swing_mv / 1e3
    vcal = np.interp(time, [0, start * 1e-6, turn * 1e-6, stop * 1e-6], [top, top, bottom, top])
    late = np.interp(time - delay_us * 1e-6, time, vcal)
    dec = np.where(late < VRAIL + trip_mv / 1e3, VRAIL, 0.0)
    if start_high is not None:
        dec[time <= start * 1e-6] = VRAIL if start_high else 0.0
    return time, vcal, dec, np.full_like(time, VRAIL)


# Contract

def test_contract_edges():
    assert [search.trial_edges(index) for index in range(4)] == [(0, 8), (10, 12), (14, 16),
                                                                 (18, 20)]
    assert search.done_edge() == 22
    assert search.code_edges() == [0, 10, 14, 18, 22]
    with pytest.raises(ValueError):
        search.trial_edges(4)


def test_clock_period_takes_the_faster_rail_end():
    # tt and sf_hot run fastest on 0.9 V, ss_cold on 0.9 V, ff_hot on 1.8 V
    assert search.clock_period_us("tt") == pytest.approx(4.9975, abs=1e-4)
    assert search.clock_period_us("ss_cold") == pytest.approx(5.5249, abs=1e-4)
    assert search.clock_period_us("ff_hot") == pytest.approx(3.9825, abs=1e-4)
    assert search.clock_period_us("sf_hot") == pytest.approx(3.8640, abs=1e-4)
    with pytest.raises(search.SearchError, match="no oscillator"):
        search.clock_period_us("ss_hot")
    with pytest.raises(search.SearchError, match="no resolved overdrive"):
        search.resolved_overdrive_mv("fs_cold")


def test_frequency_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FREQ", raising=False)
    assert search.frequency_hz() == 12.8e3
    monkeypatch.setenv("SIGNOFF_FREQ", "800")
    assert search.frequency_hz() == 800
    monkeypatch.setenv("SIGNOFF_FREQ", "12.8k")
    assert search.frequency_hz() == pytest.approx(12.8e3)
    for text in ("fast", "0", "8OO"):
        monkeypatch.setenv("SIGNOFF_FREQ", text)
        with pytest.raises(search.SearchError):
            search.frequency_hz()


# Search rule

def test_search_keeps_a_bit_while_dec_is_low():
    # DEC high above code 9: trials 8 low, 12 high, 10 high, 9 low
    code, visited = search.trials(lambda trial: trial > 9)
    assert code == 9
    assert visited == [(8, False), (12, True), (10, True), (9, False)]


def test_search_lands_on_largest_code_not_above_shift():
    for shift in (-3.0, 2.2, 7.0, 8.4, 12.9):
        code = search.landing(OFFSETS, shift)
        below = [c for c in range(16) if OFFSETS[c] <= shift]
        assert code == (max(below) if below else 0)


def test_shift_half_a_step_above_target_lands_on_nearest_code():
    for target in (5.3, 6.1, 7.5, 8.8):
        code = nearest(OFFSETS, target)
        step = OFFSETS[code + 1] - OFFSETS[code]
        assert search.landing(OFFSETS, target + step / 2) == code


def test_search_tries_the_chosen_code_and_the_next_one():
    for shift in np.linspace(OFFSETS[0] + 0.1, OFFSETS[15] - 0.1, 40):
        code, visited = search.trials(lambda trial: OFFSETS[trial] > shift)
        tried = dict(visited)
        for checked, side in search.checked_trips(code):
            assert tried[checked] == (side > 0)


# Agreement

def test_agreement_when_trips_straddle_the_rail():
    assert search.disagreement(7, {7: -0.4, 8: 1.2}, 0.3) == 0


def test_disagreement_when_the_chosen_code_lies_above():
    assert search.disagreement(8, {8: 0.8, 9: 2.5}, 0.3) == 1
    assert search.disagreement(8, {8: math.inf, 9: math.inf}, 0.3) == 1


def test_disagreement_when_the_next_code_lies_below():
    assert search.disagreement(6, {6: -2.0, 7: -0.5}, 0.3) == 1
    assert search.disagreement(6, {6: -math.inf, 7: -math.inf}, 0.3) == 1


def test_trips_within_the_resolved_overdrive_are_excused():
    assert search.disagreement(8, {8: 0.29, 9: 2.0}, 0.3) == 0
    assert search.disagreement(8, {8: 0.31, 9: 2.0}, 0.3) == 1
    assert search.disagreement(6, {6: -2.0, 7: -0.29}, 0.3) == 0
    assert search.disagreement(6, {6: -2.0, 7: -0.31}, 0.3) == 1


def test_end_codes_check_one_trip():
    assert search.checked_trips(0) == [(1, 1)]
    assert search.checked_trips(15) == [(15, -1)]
    assert search.checked_trips(7) == [(7, -1), (8, 1)]
    assert search.disagreement(0, {1: 0.6}, 0.3) == 0
    assert search.disagreement(0, {1: -0.6}, 0.3) == 1
    assert search.disagreement(15, {15: -0.6}, 0.3) == 0
    assert search.disagreement(15, {15: 0.6}, 0.3) == 1


def test_missing_or_garbled_trip_fails():
    with pytest.raises(search.SearchError, match="code 8"):
        search.disagreement(7, {7: -0.4}, 0.3)
    with pytest.raises(search.SearchError, match="not a number"):
        search.disagreement(7, {7: -0.4, 8: math.nan}, 0.3)


def test_static_trip_cancels_the_delay_both_ways():
    for trip in (-1.7, 0.25, 2.1):
        time, vcal, dec, pg = ramp(trip, delay_us=2.0)
        assert search.static_trip_mv(time, vcal, dec, pg, VRAIL) == pytest.approx(trip, abs=0.01)


def test_static_trip_beyond_the_ramp():
    time, vcal, dec, pg = ramp(search.TRIP_SWING_MV + 1)
    assert search.static_trip_mv(time, vcal, dec, pg, VRAIL) == math.inf
    time, vcal, dec, pg = ramp(-search.TRIP_SWING_MV - 1)
    assert search.static_trip_mv(time, vcal, dec, pg, VRAIL) == -math.inf


def test_static_trip_rejects_a_dec_that_does_not_follow():
    time, vcal, dec, pg = ramp(0.5)
    with pytest.raises(search.SearchError, match="PG"):
        search.static_trip_mv(time, vcal, dec, pg * 0.1, VRAIL)
    _, turn, _ = search.trip_times()
    stuck = np.where(time > turn * 1e-6, VRAIL, dec)
    with pytest.raises(search.SearchError, match="did not follow"):
        search.static_trip_mv(time, vcal, stuck, pg, VRAIL)
    time, vcal, dec, pg = ramp(0.5, start_high=True)
    with pytest.raises(search.SearchError, match="did not stay high"):
        search.static_trip_mv(time, vcal, dec, pg, VRAIL)


def test_read_trips_from_files(tmp_path):
    for code, trip in ((7, -0.4), (8, 1.1)):
        time, vcal, dec, pg = ramp(trip)
        rows = ["time v(csrc) v(dec) v(pg)"]
        rows += [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, vcal, dec, pg)]
        (tmp_path / search.trip_file(code)).write_text("\n".join(rows) + "\n")
    trips = search.read_trips(tmp_path, 7, VRAIL)
    assert trips == {7: pytest.approx(-0.4, abs=0.01), 8: pytest.approx(1.1, abs=0.01)}
    (tmp_path / search.trip_file(8)).unlink()
    with pytest.raises(Exception, match="cannot read"):
        search.read_trips(tmp_path, 7, VRAIL)


# Deck

def deck(corner="tt", frequency=12.8e3):
    text, vrail = search.build_deck("/header.spice", "/netlist.spice", 1.5, corner, frequency)
    return text, vrail


def control(text):
    return text.split(".control", 1)[1]


def test_deck_has_one_transient_for_each_trial_and_landing():
    text, vrail = deck()
    assert vrail == pytest.approx(1.32)
    # probe, 15 trials, 16 operating ramps, 30 static trips (one each at codes 0 and 15)
    assert len(re.findall(r"^tran ", text, re.MULTILINE)) == 1 + 15 + 16 + 30
    landed = sorted(int(code) for code in re.findall(r"^echo search_code = (\d+)$", text,
                                                     re.MULTILINE))
    assert landed == list(range(16))
    measured = re.findall(r"^meas tran dec_c(\d+) ", text, re.MULTILINE)
    assert sorted(int(code) for code in measured) == list(range(1, 16))


def test_deck_raises_cal_at_the_latency_after_a_turn_on():
    text, _ = deck()
    body = control(text)
    assert "meas tran pg_fall when v(pg)=0.660000 fall=1 from=88.125u" in body
    assert "let cal_time = pg_fall + 3 * 4.9975e-6" in body
    assert body.index("meas tran pg_fall") < body.index("alterparam tcal = $tcal")


def test_deck_reads_dec_where_the_first_flop_samples():
    text, _ = deck("ff_hot")
    body = control(text)
    for trial, sample in ((8, 8), (4, 12), (12, 12), (6, 16), (14, 16), (7, 20), (1, 20)):
        pattern = rf"let read_time = \$tcal \+ {sample} \* 3\.98248e-6\nmeas tran dec_c{trial} "
        assert re.search(pattern, body), (trial, sample)


def trial_block(text, trial):
    body = control(text)
    start = body.index(f"code {trial}\n")
    return body[start:body.index("tran ", start)]


def segment_codes(block, vrail):
    gains = dict(re.findall(r"^alterparam (code\d_\d) = (\S+)$", block, re.MULTILINE))
    return [sum(round(float(gains[f"code{bit}_{segment}"]) / vrail) << bit for bit in range(4))
            for segment in range(6)]


def test_deck_replays_the_decided_trials():
    text, vrail = deck()
    assert segment_codes(trial_block(text, 8), vrail) == [7, 8, 8, 8, 8, 8]
    assert segment_codes(trial_block(text, 4), vrail) == [7, 8, 4, 4, 4, 4]
    assert segment_codes(trial_block(text, 14), vrail) == [7, 8, 12, 14, 14, 14]
    assert segment_codes(trial_block(text, 5), vrail) == [7, 8, 4, 6, 5, 5]


def test_deck_puts_code_eight_and_cal_on_the_same_edge():
    text, _ = deck()
    cal = re.search(r"^vcal_driver .*$", text, re.MULTILINE).group(0)
    assert "{tcal} 0 {tcal+2e-09} 1.320000" in cal
    code3 = re.search(r"^vcode3_driver .*$", text, re.MULTILINE).group(0)
    assert "{tcal+0*period} {code3_0} {tcal+0*period+2e-09} {code3_1}" in code3
    assert "{tcal+10*period} {code3_1} {tcal+10*period+2e-09} {code3_2}" in code3
    assert "{tcal+22*period} {code3_4} {tcal+22*period+2e-09} {code3_5}" in code3
    assert "rcode3 code3_driver code3 1000" in text


def test_deck_opens_the_bench_switches_during_the_search():
    text, _ = deck()
    block = trial_block(text, 8)
    assert f"alterparam rforce = {search.OPEN_OHMS:.9g}" in block
    assert f"alterparam rtie = {search.CLOSED_OHMS:.9g}" in block
    assert "alterparam hamp = 1.5" in block
    static = control(text).split("* Static trip, code 8", 1)[1].split("tran ", 1)[0]
    assert f"alterparam rtie = {search.OPEN_OHMS:.9g}" in static
    assert "alterparam rvcal = 100" in static
    assert "alterparam hamp = 0" in static


def test_deck_takes_the_frequency():
    text, _ = deck(frequency=800)
    assert "vsrc src inn sin({hoff} {hamp} 800)" in text
    assert "from=1260u" in text


# Log

def test_read_log_replays_decisions_and_takes_offset():
    shift = 8.5
    code, details, offset, (pg_fall, cal_rise) = search.read_log(fake_log(OFFSETS, shift), VRAIL)
    assert code == search.landing(OFFSETS, shift)
    assert [(trial, high) for trial, high, *_ in details] == search.trials(
        lambda trial: OFFSETS[trial] > shift)[1]
    assert details[0][3] == pytest.approx(0.1)
    assert offset == pytest.approx(OFFSETS[code], abs=1e-6)
    assert cal_rise - pg_fall == pytest.approx(3 * 4.9975e-6, rel=1e-5)


def test_read_log_rejects_a_moved_turn_on():
    with pytest.raises(search.SearchError, match="turn-on before CAL moved"):
        search.read_log(fake_log(OFFSETS, 8.5, moved=96.75e-6), VRAIL)


def test_read_log_rejects_code_that_decisions_do_not_give():
    text = fake_log(OFFSETS, 8.5, code=search.landing(OFFSETS, 8.5) + 1)
    with pytest.raises(search.SearchError, match="decisions give"):
        search.read_log(text, VRAIL)


def test_read_log_rejects_pass_device_not_held_off_and_ready_low():
    with pytest.raises(search.SearchError, match="PG was not held high"):
        search.read_log(fake_log(OFFSETS, 8.5, pg=0.3), VRAIL)
    with pytest.raises(search.SearchError, match="READY was low"):
        search.read_log(fake_log(OFFSETS, 8.5, ready=0.2), VRAIL)


def test_read_log_rejects_extra_decision():
    _, visited = search.trials(lambda trial: OFFSETS[trial] > 8.5)
    spare = min(set(range(1, 16)) - {trial for trial, _ in visited})
    extra = "\n".join(f"{kind}_c{spare} = 1.3" for kind in
                      ("dec", "pg", "ready", "vnvc", "pgcal", "pgfall"))
    with pytest.raises(search.SearchError, match="did not make"):
        search.read_log(fake_log(OFFSETS, 8.5, extra=extra), VRAIL)


def test_read_log_rejects_missing_and_garbled_lines():
    text = fake_log(OFFSETS, 8.5)
    with pytest.raises(search.SearchError, match="search_code"):
        search.read_log(text.replace("search_code", "search_cod"), VRAIL)
    with pytest.raises(search.SearchError, match="trip"):
        search.read_log(re.sub(r"^trip .*$", "", text, flags=re.MULTILINE), VRAIL)
    with pytest.raises(search.SearchError, match="pg_fall"):
        search.read_log(re.sub(r"^pg_fall .*$", "", text, flags=re.MULTILINE), VRAIL)
    with pytest.raises(search.SearchError, match="cal_rise"):
        search.read_log(text.replace("cal_rise = ", "cal_rise = $"), VRAIL)
    with pytest.raises(search.SearchError, match="not a number"):
        search.read_log(re.sub(r"^(dec_c8\s*=\s*)\S+", r"\1nan!", text, flags=re.MULTILINE),
                        VRAIL)
    with pytest.raises(search.SearchError, match="not finite"):
        search.read_log(re.sub(r"^(dec_c8\s*=\s*)\S+", r"\1nan", text, flags=re.MULTILINE),
                        VRAIL)
    with pytest.raises(search.SearchError, match="no pgfall reading"):
        search.read_log(re.sub(r"^pgfall_c8 .*$", "", text, flags=re.MULTILINE), VRAIL)
    with pytest.raises(search.SearchError, match="one search_code"):
        search.read_log(text + "search_code = 3\n", VRAIL)
    with pytest.raises(search.SearchError, match="printed twice"):
        search.read_log(text + "dec_c8 = 0.001\n", VRAIL)


# Figures

def test_landing_error_sign_is_dropped_both_ways():
    trips = {3: -0.5, 4: 0.5}
    assert search.figures(3, 6.0, trips, 0.3, target=7.5)["landing_error_mv"] == pytest.approx(1.5)
    assert search.figures(3, 9.0, trips, 0.3, target=7.5)["landing_error_mv"] == pytest.approx(1.5)


def test_figures_name_the_trips_and_leave_out_those_beyond_the_ramp():
    results = search.figures(7, 7.8, {7: -0.2, 8: 1.4}, 0.3)
    assert results["disagreement"] == 0
    assert results["trip_chosen_mv"] == pytest.approx(-0.2)
    assert results["trip_next_mv"] == pytest.approx(1.4)
    results = search.figures(7, 7.8, {7: math.inf, 8: math.inf}, 0.3)
    assert results["disagreement"] == 1
    assert "trip_chosen_mv" not in results and "trip_next_mv" not in results
    results = search.figures(0, 2.0, {1: 0.9}, 0.3)
    assert results["trip_next_mv"] == pytest.approx(0.9)
    assert "trip_chosen_mv" not in results


def test_figures_print_whole_numbers_as_such(capsys):
    print_figures({"search_code": 9, "disagreement": 0, "landing_error_mv": 1.23456})
    assert capsys.readouterr().out == "search_code = 9\ndisagreement = 0\nlanding_error_mv = 1.2346\n"
