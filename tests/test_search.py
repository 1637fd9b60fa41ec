"""Trim search in calibration mode."""

import math
import re

import pytest

from kustra import search, trim
from kustra.ngspice import print_figures

VRAIL = 1.35

# Logarithmic law: n UT = 30 mV, 21 base units, 1 unit per code, code 6 at 7.1 mV
N_UT_MV = 30.0
BASE_UNITS = 21


def law(code):
    return N_UT_MV * math.log((BASE_UNITS + code) / (BASE_UNITS + 15 - code))


OFFSETS = [7.1 + law(code) - law(6) for code in range(16)]


def nearest(offsets, target):
    return min(range(16), key=lambda code: abs(offsets[code] - target))


def fake_log(offsets, shift_mv, dec_high=VRAIL, pg=VRAIL, ready=VRAIL, code=None, extra=""):
    """What the deck prints when DEC is high exactly where the offset exceeds the shift."""
    chosen, visited = search.trials(lambda trial: offsets[trial] > shift_mv)
    lines = ["Circuit: * KUSTRA trim search in calibration mode", ""]
    for trial, high in visited:
        lines += [f"dec_c{trial}  =  {dec_high if high else 0.001:e}",
                  f"pg_c{trial}  =  {pg:e}",
                  f"ready_c{trial}  =  {ready:e}"]
    lines.append(f"search_code = {chosen if code is None else code}")
    lines += [f"trip  =  {VRAIL + offsets[chosen] / 1e3:.9e}",
              "pg_start  =  1.000000e-03",
              f"ready_start  =  {VRAIL:e}", extra]
    return "\n".join(lines) + "\n"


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


def test_search_ends_at_code_zero_and_fifteen():
    assert search.landing(OFFSETS, OFFSETS[0] - 1.0) == 0
    assert search.landing(OFFSETS, OFFSETS[15] + 1.0) == 15


def test_shift_half_a_step_above_target_lands_on_nearest_code():
    for target in (5.3, 6.1, 7.5, 8.8):
        code = nearest(OFFSETS, target)
        step = OFFSETS[code + 1] - OFFSETS[code]
        assert search.landing(OFFSETS, target + step / 2) == code


def test_shift_half_a_step_below_target_lands_one_code_low():
    code = nearest(OFFSETS, 7.5)
    step = OFFSETS[code] - OFFSETS[code - 1]
    assert search.landing(OFFSETS, 7.5 - step / 2) == code - 1


def test_deck_has_one_transient_for_each_trial_and_each_landing():
    deck, vrail = search.build_deck("/header.spice", "/netlist.spice", 1.5)
    assert vrail == pytest.approx(1.35)
    assert len(re.findall(r"^tran ", deck, re.MULTILINE)) == 15 + 16
    landed = sorted(int(code) for code in re.findall(r"^echo search_code = (\d+)$", deck,
                                                     re.MULTILINE))
    assert landed == list(range(16))
    measured = re.findall(r"^meas tran dec_c(\d+) ", deck, re.MULTILINE)
    assert sorted(int(code) for code in measured) == list(range(1, 16))


def test_deck_first_trial_raises_cal_and_steps_from_nominal_code_to_eight():
    deck, _ = search.build_deck("/header.spice", "/netlist.spice", 1.5)
    control = deck.split(".control", 1)[1]
    first = control.split("tran ", 1)[0]
    gains = dict(re.findall(r"^alter (\w+) gain = (-?\d+)$", first, re.MULTILINE))
    assert gains["ecal_before"] == "0" and gains["ecal_step"] == "1"
    before = sum(int(gains[f"ecode{bit}_before"]) << bit for bit in range(4))
    after = sum((int(gains[f"ecode{bit}_before"]) + int(gains[f"ecode{bit}_step"])) << bit
                for bit in range(4))
    assert (before, after) == (search.NOMINAL_CODE, 8)


def test_deck_reads_dec_after_the_settling_time():
    deck, _ = search.build_deck("/header.spice", "/netlist.spice", 1.5)
    change = trim.RAIL_RISE_US + trim.SETTLE_US
    assert f"vstep step 0 pwl(0 0 {change:g}u 0 " in deck
    assert f"find v(dec) at={change + search.READ_US:g}u" in deck


def test_deck_raises_cal_ahead_of_the_first_code():
    deck, _ = search.build_deck("/header.spice", "/netlist.spice", 1.5)
    change = trim.RAIL_RISE_US + trim.SETTLE_US
    assert search.ENTRY_US > search.READ_US
    assert f"vcalstep calstep 0 pwl(0 0 {change - search.ENTRY_US:g}u 0 " in deck
    assert "ecal_step cal_driver cal_before calstep 0 0" in deck
    for bit in range(4):
        assert f"ecode{bit}_step code{bit}_driver code{bit}_before step 0 0" in deck


def test_read_log_replays_decisions_and_takes_offset():
    shift = 8.5
    text = fake_log(OFFSETS, shift)
    code, visited, offset = search.read_log(text, VRAIL)
    assert code == search.landing(OFFSETS, shift)
    assert len(visited) == 4
    assert offset == pytest.approx(OFFSETS[code], abs=1e-6)
    results = search.figures(code, offset)
    assert results["landing_error_mv"] == pytest.approx(abs(OFFSETS[code] - trim.TARGET_MV))


def test_landing_error_sign_is_dropped_both_ways():
    assert search.figures(3, 6.0, target=7.5)["landing_error_mv"] == pytest.approx(1.5)
    assert search.figures(3, 9.0, target=7.5)["landing_error_mv"] == pytest.approx(1.5)


def test_read_log_rejects_code_that_decisions_do_not_give():
    text = fake_log(OFFSETS, 8.5, code=search.landing(OFFSETS, 8.5) + 1)
    with pytest.raises(search.SearchError, match="decisions give"):
        search.read_log(text, VRAIL)


def test_read_log_rejects_pass_device_not_held_off():
    with pytest.raises(search.SearchError, match="PG was not held high"):
        search.read_log(fake_log(OFFSETS, 8.5, pg=0.3), VRAIL)


def test_read_log_rejects_ready_low():
    with pytest.raises(search.SearchError, match="READY was low"):
        search.read_log(fake_log(OFFSETS, 8.5, ready=0.2), VRAIL)


def test_read_log_rejects_extra_decision():
    _, visited = search.trials(lambda trial: OFFSETS[trial] > 8.5)
    spare = min(set(range(1, 16)) - {trial for trial, _ in visited})
    text = fake_log(OFFSETS, 8.5,
                    extra=f"dec_c{spare} = 1.35\npg_c{spare} = 1.35\nready_c{spare} = 1.35")
    with pytest.raises(search.SearchError, match="did not make"):
        search.read_log(text, VRAIL)


def test_read_log_rejects_missing_and_garbled_lines():
    text = fake_log(OFFSETS, 8.5)
    with pytest.raises(search.SearchError, match="search_code"):
        search.read_log(text.replace("search_code", "search_cod"), VRAIL)
    with pytest.raises(search.SearchError, match="trip"):
        search.read_log(re.sub(r"^trip .*$", "", text, flags=re.MULTILINE), VRAIL)
    with pytest.raises(search.SearchError, match="not a number"):
        search.read_log(re.sub(r"^(dec_c8\s*=\s*)\S+", r"\1nan!", text, flags=re.MULTILINE),
                        VRAIL)
    with pytest.raises(search.SearchError, match="no dec reading"):
        search.read_log(re.sub(r"^dec_c8 .*$", "", text, flags=re.MULTILINE), VRAIL)
    with pytest.raises(search.SearchError, match="one search_code"):
        search.read_log(text + "search_code = 3\n", VRAIL)


def test_figures_print_whole_numbers_as_such(capsys):
    print_figures({"search_code": 9, "landing_error_mv": 1.23456})
    assert capsys.readouterr().out == "search_code = 9\nlanding_error_mv = 1.2346\n"
