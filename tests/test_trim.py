"""Trim search arithmetic."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kustra import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Logarithmic trim law: n UT = 30 mV, 17 base units, 1 unit per code, untrimmed offset 2 mV
N_UT_MV = 30.0
BASE_UNITS = 17
UNTRIMMED_MV = 2.0


def law(code):
    return N_UT_MV * math.log((BASE_UNITS + code) / (BASE_UNITS + 15 - code))


LAW_OFFSETS = [UNTRIMMED_MV + law(code) - law(8) for code in range(16)]

# Hand results for the law at the 7.5 mV target
TARGET_MV = 7.5
LAW_BEST_CODE = 10
LAW_RESIDUAL_MV = 0.58083
LAW_STEP_MAX_MV = 2.66721
LAW_WINDOW_LOW_MV = -10.25102
LAW_WINDOW_HIGH_MV = 27.70034
LAW_COVERAGE = -0.354383


def test_law_best_code_and_residual_at_off_centre_target():
    assert trim.TARGET_MV == TARGET_MV
    code, residual = trim.best_code(LAW_OFFSETS)
    assert code == LAW_BEST_CODE
    assert residual == pytest.approx(LAW_RESIDUAL_MV, abs=1e-4)


def test_law_step_max_is_end_step():
    assert trim.step_max(LAW_OFFSETS) == pytest.approx(LAW_STEP_MAX_MV, abs=1e-4)


def test_law_window_edges_are_target_minus_shifts():
    centre, half = trim.trim_window(LAW_OFFSETS)
    assert centre - half == pytest.approx(LAW_WINDOW_LOW_MV, abs=1e-4)
    assert centre + half == pytest.approx(LAW_WINDOW_HIGH_MV, abs=1e-4)


def test_law_coverage_sign_and_scale():
    assert trim.coverage(LAW_OFFSETS) == pytest.approx(LAW_COVERAGE, abs=1e-5)


def test_coverage_is_zero_at_window_centre_and_one_at_edge():
    centre, half = trim.trim_window(LAW_OFFSETS)
    shifted = [offset - UNTRIMMED_MV + centre for offset in LAW_OFFSETS]
    assert trim.coverage(shifted) == pytest.approx(0.0, abs=1e-9)
    shifted = [offset - UNTRIMMED_MV + centre + half for offset in LAW_OFFSETS]
    assert trim.coverage(shifted) == pytest.approx(1.0, abs=1e-9)


def test_figures_of_law():
    results = trim.figures(LAW_OFFSETS)
    assert results["best_code"] == LAW_BEST_CODE
    assert results["residual_mv"] == pytest.approx(LAW_RESIDUAL_MV, abs=1e-4)
    assert results["step_max_mv"] == pytest.approx(LAW_STEP_MAX_MV, abs=1e-4)
    assert results["untrimmed_mv"] == pytest.approx(UNTRIMMED_MV, abs=1e-9)
    assert results["coverage"] == pytest.approx(LAW_COVERAGE, abs=1e-5)


def test_figures_reject_wrong_code_count():
    with pytest.raises(trim.TrimError):
        trim.figures(LAW_OFFSETS[:15])


def test_step_max_found_at_low_end():
    offsets = [0.0, 4.0] + [4.0 + 3.0 * k for k in range(1, 15)]
    assert trim.step_max(offsets) == pytest.approx(4.0)


def test_step_max_found_at_high_end():
    offsets = [3.0 * k for k in range(15)] + [42.0 + 4.0]
    assert trim.step_max(offsets) == pytest.approx(4.0)


def test_step_max_counts_falling_steps():
    offsets = [-3.0 * k for k in range(15)] + [-42.0 - 5.0]
    assert trim.step_max(offsets) == pytest.approx(5.0)


def test_best_code_picks_lower_error_in_both_orders():
    below = [TARGET_MV - 0.3 if code == 3 else 50.0 for code in range(16)]
    below[12] = TARGET_MV + 0.4
    assert trim.best_code(below) == (3, pytest.approx(0.3))
    above = [TARGET_MV - 0.4 if code == 3 else 50.0 for code in range(16)]
    above[12] = TARGET_MV + 0.3
    assert trim.best_code(above) == (12, pytest.approx(0.3))


def test_parse_reads_every_code():
    names = [name for code in trim.CODES for name in trim.measure_names(code)]
    values = trim.parse_measures((CASES / "trim_log_law.log").read_text(), names)
    offsets = trim.offsets_from_measures(values, 1.35, 1.35)
    assert offsets == pytest.approx(LAW_OFFSETS, abs=1e-5)


def test_parse_missing_code_raises():
    names = [name for code in trim.CODES for name in trim.measure_names(code)]
    with pytest.raises(trim.TrimError, match="trip_c11"):
        trim.parse_measures((CASES / "trim_log_missing.log").read_text(), names)


def test_parse_garbled_value_raises():
    names = [name for code in trim.CODES for name in trim.measure_names(code)]
    with pytest.raises(trim.TrimError, match="trip_c4"):
        trim.parse_measures((CASES / "trim_log_garbled.log").read_text(), names)


def test_parse_duplicate_and_nan_raise():
    with pytest.raises(trim.TrimError):
        trim.parse_measures("trip_c0 = 1.0\ntrip_c0 = 1.1\n", ["trip_c0"])
    with pytest.raises(trim.TrimError):
        trim.parse_measures("trip_c0 = nan\n", ["trip_c0"])


def test_offsets_reject_pg_high_or_ready_low_at_ramp_start():
    values = {"trip_c0": 1.36, "pg_start_c0": 1.2, "ready_c0": 1.35}
    with pytest.raises(trim.TrimError, match="PG"):
        trim.offsets_from_measures(values, 1.35, 1.35, codes=[0])
    values = {"trip_c0": 1.36, "pg_start_c0": 0.0, "ready_c0": 0.1}
    with pytest.raises(trim.TrimError, match="READY"):
        trim.offsets_from_measures(values, 1.35, 1.35, codes=[0])


def test_deck_sets_trim_bits_for_each_code():
    deck, vrail = trim.build_deck("header.spice", "netlist.spice", 1.5)
    assert vrail == pytest.approx(1.35)
    assert deck.count("\ntran ") == 18
    block = deck.split("meas tran trip_c4 ")[0].rsplit("destroy all", 1)[1]
    gains = [line.split()[-1] for line in block.splitlines() if line.startswith("alter etrim")]
    assert gains == ["0", "0", "1", "0"]


def calibration_values(trip_off=1.3574, trip_on=1.349, pg=1.35, dec=0.001):
    return {"cal_trip_off": trip_off, "cal_pg_off": pg, "cal_dec_off": dec,
            "cal_trip_on": trip_on, "cal_pg_on": pg, "cal_dec_on": dec}


def test_shift_is_trip_off_less_trip_on():
    assert trim.shift_from_measures(calibration_values(), 1.35, 1.35) == pytest.approx(8.4)
    swapped = calibration_values(trip_off=1.349, trip_on=1.3574)
    assert trim.shift_from_measures(swapped, 1.35, 1.35) == pytest.approx(-8.4)


def test_shift_rejects_pg_low_or_dec_high_at_ramp_start():
    with pytest.raises(trim.TrimError, match="PG"):
        trim.shift_from_measures(calibration_values(pg=0.2), 1.35, 1.35)
    with pytest.raises(trim.TrimError, match="DEC"):
        trim.shift_from_measures(calibration_values(dec=1.3), 1.35, 1.35)


def test_deck_runs_calibration_at_nominal_code_group_off_then_on():
    deck, _ = trim.build_deck("header.spice", "netlist.spice", 1.5)
    tail = deck.split("meas tran trip_c15 ")[1]
    gains = [line.split()[-1] for line in tail.splitlines() if line.startswith("alter etrim")]
    assert gains == ["1", "1", "1", "0"]
    assert tail.index("alter ecalt gain = 0") < tail.index("meas tran cal_trip_off")
    assert tail.index("alter ecalt gain = 1") < tail.index("meas tran cal_trip_on")
    assert "sky130_fd_sc_hd__inv_1" in deck


# Command runs against a stand-in ngspice that replays a stored log

def run_command(tmp_path, log_name, status=0):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat '{CASES / log_name}'\nexit {status}\n")
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    env = dict(os.environ)
    env.update({
        "PATH": f"{fake.parent}{os.pathsep}{env.get('PATH', '')}",
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "1.5",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    })
    return subprocess.run([sys.executable, "-m", "kustra.trim"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed_figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if "=" in line)


def test_command_prints_figures_of_law(tmp_path):
    result = run_command(tmp_path, "trim_log_law.log")
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert set(printed) == {"residual_mv", "step_max_mv", "untrimmed_mv", "coverage", "best_code",
                            "shift_mv"}
    assert float(printed["shift_mv"]) == pytest.approx(8.4, abs=1e-3)
    assert float(printed["residual_mv"]) == pytest.approx(LAW_RESIDUAL_MV, abs=1e-3)
    assert float(printed["coverage"]) == pytest.approx(LAW_COVERAGE, abs=1e-4)
    assert printed["best_code"] == str(LAW_BEST_CODE)
    assert (tmp_path / "work" / "trim_offsets.csv").read_text().count("\n") == 17


@pytest.mark.parametrize("log_name", ["trim_log_missing.log", "trim_log_garbled.log",
                                      "trim_log_failed_measure.log"])
def test_command_fails_without_figures_on_bad_log(tmp_path, log_name):
    result = run_command(tmp_path, log_name)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_failed_measure_line_raises():
    with pytest.raises(trim.TrimError, match="trip_c3"):
        ngspice.check_log((CASES / "trim_log_failed_measure.log").read_text())


def test_clean_log_passes_check():
    ngspice.check_log((CASES / "trim_log_law.log").read_text())


def test_command_fails_when_ngspice_fails(tmp_path):
    result = run_command(tmp_path, "trim_log_law.log", status=1)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "kustra.trim"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
