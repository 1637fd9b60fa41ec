"""Calibration trip against the turn-off offset."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from kustra import calibration

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def values(operation=1.3574, group_off=1.3572, group_on=1.3488, pg_operation=0.0,
           pg_calibration=1.35, dec=0.0, ready=1.35):
    result = {}
    for run_name, trip in (("operation", operation), ("group_off", group_off),
                           ("group_on", group_on)):
        pg = pg_operation if run_name == "operation" else pg_calibration
        result.update({f"trip_{run_name}": trip, f"pg_{run_name}": pg,
                       f"dec_{run_name}": dec, f"ready_{run_name}": ready})
    return result


def test_trips_are_millivolts_above_rail():
    trips = calibration.trips_from_measures(values(), 1.35)
    assert trips["operation"] == pytest.approx(7.4)
    assert trips["group_off"] == pytest.approx(7.2)
    assert trips["group_on"] == pytest.approx(-1.2)


def test_error_is_magnitude_in_both_orders_and_shift_has_sign():
    below = calibration.figures(calibration.trips_from_measures(values(), 1.35))
    assert below["cal_error_mv"] == pytest.approx(0.2)
    assert below["shift_mv"] == pytest.approx(8.4)
    above = calibration.figures(calibration.trips_from_measures(
        values(operation=1.3572, group_off=1.3574), 1.35))
    assert above["cal_error_mv"] == pytest.approx(0.2)
    reversed_shift = calibration.figures(calibration.trips_from_measures(
        values(group_on=1.3656), 1.35))
    assert reversed_shift["shift_mv"] == pytest.approx(-8.4)


@pytest.mark.parametrize("changes, message", [
    ({"pg_operation": 1.3}, "operation: PG"),
    ({"pg_calibration": 0.1}, "held high"),
    ({"dec": 1.3}, "DEC"),
    ({"ready": 0.2}, "READY"),
])
def test_wrong_state_at_ramp_start_fails(changes, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.trips_from_measures(values(**changes), 1.35)


@pytest.mark.parametrize("text, code", [("6.0", 6), ("0", 0), ("15", 15)])
def test_code_from_environment(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert calibration.environment_code() == code


@pytest.mark.parametrize("text", ["16", "-1", "6.5", "six"])
def test_bad_code_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(calibration.CalibrationError):
        calibration.environment_code()


def test_deck_reads_source_side_and_switches_cal_inputs():
    deck, vrail = calibration.build_deck("header.spice", "netlist.spice", 1.5, 5)
    assert vrail == pytest.approx(1.35)
    assert deck.count("\ntran ") == 3
    assert "meas tran trip_operation find v(src) when v(pg)" in deck
    assert "meas tran trip_group_off find v(csrc) when v(dec)" in deck
    calc = [line.split()[-1] for line in deck.splitlines() if line.startswith("alter ecalc")]
    calt = [line.split()[-1] for line in deck.splitlines() if line.startswith("alter ecalt")]
    assert calc == ["0", "1", "1"]
    assert calt == ["0", "0", "1"]
    gains = [line.split()[-1] for line in deck.splitlines() if line.startswith("etrim")]
    assert gains == ["1", "0", "1", "0"]


def run_command(tmp_path, log_name):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat '{CASES / log_name}'\n")
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    env = dict(os.environ)
    env.update({
        "PATH": f"{fake.parent}{os.pathsep}{env.get('PATH', '')}",
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
        "SIGNOFF_VDD": "1.5",
        "SIGNOFF_CODE": "6",
    })
    return subprocess.run([sys.executable, "-m", "kustra.calibration"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_error_and_shift(tmp_path):
    result = run_command(tmp_path, "calibration_log.log")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["cal_error_mv"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["shift_mv"]) == pytest.approx(8.4, abs=1e-3)


@pytest.mark.parametrize("log_name", ["calibration_log_garbled.log", "calibration_log_missing.log"])
def test_command_fails_without_figures(tmp_path, log_name):
    result = run_command(tmp_path, log_name)
    assert result.returncode != 0
    assert " = " not in result.stdout
