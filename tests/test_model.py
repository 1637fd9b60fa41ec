"""Rectifier model tests."""

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from kustra import model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

AMPLITUDE, FREQUENCY, RLOAD = 1.5, 3.2e3, 5.5e3
LARGE_C = 1e-3
TOLERANCE_PCT = 25.0


def flat(value):
    return model.Table((1.0,), (value,))


def ideal(r_device=0.0, v_on=0.0, v_off=0.0):
    """Zero-delay switch with no quiescent current, all device resistance in the pass device."""
    return model.Parameters(r_nvc=flat(0.0), i_leak=flat(0.0), r_pass=flat(r_device), v_on=v_on,
                            v_off=v_off, t_on=flat(0.0), t_off=flat(0.0), iq_vrec=0.0,
                            iq_vddc=0.0, q_gate=0.0)


def closed_form(r_device, amplitude=AMPLITUDE, rload=RLOAD):
    """Full-wave rectifier behind Rs + Rd into a constant rail: (rail, PCE in %)."""
    r_total = model.SOURCE_OHM + r_device

    def sums(rail):
        alpha = math.asin(rail / amplitude)
        width = math.pi - 2 * alpha
        first = 2 * amplitude * math.cos(alpha) - rail * width
        second = (amplitude ** 2 * (width / 2 + math.sin(2 * alpha) / 2)
                  - 4 * amplitude * rail * math.cos(alpha) + rail ** 2 * width)
        return first, second

    low, high = 0.0, amplitude * (1 - 1e-12)
    for _ in range(200):
        rail = 0.5 * (low + high)
        first, _ = sums(rail)
        if first / (math.pi * r_total) > rail / rload:
            low = rail
        else:
            high = rail
    first, second = sums(rail)
    output = rail * first / r_total
    loss = r_device * second / r_total ** 2
    return rail, 100.0 * output / (output + loss)


def solve(parameters, frequency=FREQUENCY, cload=LARGE_C):
    return model.solve(parameters, AMPLITUDE, frequency, RLOAD, cload)


# Arithmetic against the closed form

def test_ideal_rectifier_matches_closed_form():
    print("ideal switch, no device resistance")
    rail, pce = closed_form(0.0)
    result = solve(ideal())
    assert result.rail_v == pytest.approx(rail, abs=1e-3)
    assert result.pce_pct == pytest.approx(pce, abs=0.01)
    assert result.output_ratio_pct == pytest.approx(100 * rail / AMPLITUDE, abs=0.1)
    alpha = math.degrees(math.asin(rail / AMPLITUDE))
    assert result.on_deg == pytest.approx(alpha, abs=0.2)
    assert result.off_deg == pytest.approx(180 - alpha, abs=0.2)
    assert result.reverse_charge_pct == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("r_device", [20.0, 40.0])
def test_device_resistance_matches_closed_form(r_device):
    print(f"ideal switch, {r_device:g} ohm in the pass device")
    rail, pce = closed_form(r_device)
    result = solve(ideal(r_device))
    assert result.rail_v == pytest.approx(rail, abs=1e-3)
    assert result.pce_pct == pytest.approx(pce, abs=0.02)


def test_doubled_resistance_doubles_the_loss():
    print("pass device at 20 and 40 ohm")
    single = 100.0 - solve(ideal(20.0)).pce_pct
    double = 100.0 - solve(ideal(40.0)).pce_pct
    expected = (100.0 - closed_form(40.0)[1]) / (100.0 - closed_form(20.0)[1])
    assert double / single == pytest.approx(expected, rel=0.01)
    assert 1.8 < double / single < 2.0


def test_offset_sign_sets_turnoff_current_and_reverse_charge():
    print("turn-off threshold of +10 mV and -10 mV across 20 ohm, turn-on at 100 mV")
    early = solve(ideal(20.0, v_on=0.100, v_off=0.010), frequency=12.8e3)
    late = solve(ideal(20.0, v_on=0.100, v_off=-0.010), frequency=12.8e3)
    assert early.turnoff_current_ma == pytest.approx(0.5, abs=0.01)
    assert late.turnoff_current_ma == pytest.approx(-0.5, abs=0.01)
    assert early.reverse_timing_pct == pytest.approx(0.0, abs=1e-9)
    assert late.reverse_timing_pct > 0

    # Charge from the reversal to -0.5 mA, over the load's charge plus that returned charge
    omega = 2 * math.pi * 12.8e3
    rail = late.rail_v
    reversal = math.pi - math.asin(rail / AMPLITUDE)
    turnoff = math.pi - math.asin((rail - 0.5e-3 * 120.0) / AMPLITUDE)
    reverse = (rail * (turnoff - reversal)
               + AMPLITUDE * (math.cos(turnoff) - math.cos(reversal))) / 120.0 / omega
    forward = rail / RLOAD / (2 * 12.8e3) + reverse
    assert late.reverse_timing_pct == pytest.approx(100 * reverse / forward, rel=0.03)
    assert late.pce_pct < early.pce_pct


def test_quiescent_current_is_static_reverse_charge():
    print("0.4 uA out of VREC")
    parameters = replace(ideal(20.0), iq_vrec=0.4e-6)
    result = solve(parameters)
    forward = result.rail_v / RLOAD / (2 * FREQUENCY)
    off_share = 1 - (result.off_deg - result.on_deg) / 180.0
    expected = 100 * 0.4e-6 * off_share / (2 * FREQUENCY) / forward
    assert result.reverse_static_pct == pytest.approx(expected, rel=0.03)
    assert result.reverse_timing_pct < 0.01 * result.reverse_static_pct


def test_turnon_threshold_and_delay_set_the_lag():
    print("turn-on at 100 mV after 2 us")
    parameters = replace(ideal(20.0), v_on=0.100, t_on=flat(2e-6))
    result = solve(parameters)
    omega = 2 * math.pi * FREQUENCY
    start = math.asin(result.rail_v / AMPLITUDE)
    reach = math.asin((result.rail_v + 0.100) / AMPLITUDE)
    expected = (reach - start) / omega * 1e6 + 2.0
    assert result.turnon_lag_us == pytest.approx(expected, abs=0.1)


def test_rail_below_the_tables_is_refused():
    print("ideal switch into 100 ohm, tables from 1 V")
    with pytest.raises(model.ModelError, match="below the on-resistance tables"):
        model.solve(ideal(20.0), AMPLITUDE, FREQUENCY, 100.0, LARGE_C)


# Comparator figures of the design review (D9)

def test_comparator_figures_need_offset_hysteresis_and_delay():
    print("tt parameters with and without the comparator's offset, hysteresis and delay")
    full = model.load_parameters(CASES / "model_parameters_tt.toml")
    bare = replace(full, v_on=0.0, v_off=0.0, t_on=flat(0.0), t_off=flat(0.0))
    lag_full = model.solve(full, 1.5, 3.2e3, 5.5e3, 2e-6).turnon_lag_us
    lag_bare = model.solve(bare, 1.5, 3.2e3, 5.5e3, 2e-6).turnon_lag_us
    current_full = model.solve(full, 1.5, 12.8e3, 5.5e3, 2e-6).turnoff_current_ma
    current_bare = model.solve(bare, 1.5, 12.8e3, 5.5e3, 2e-6).turnoff_current_ma
    print(f"lag {lag_full:.2f} and {lag_bare:.2f} us, current {current_full:.3f} and "
          f"{current_bare:.3f} mA")
    assert abs(lag_bare - lag_full) > TOLERANCE_PCT / 100 * lag_full
    assert abs(current_bare - current_full) > TOLERANCE_PCT / 100 * current_full


def test_tt_parameters_give_one_pulse_per_half_cycle():
    full = model.load_parameters(CASES / "model_parameters_tt.toml")
    for frequency in (0.8e3, 3.2e3, 12.8e3):
        result = model.solve(full, 1.5, frequency, 5.5e3, 2e-6)
        assert result.pulses == 1
        assert 0 < result.on_deg < 90 < result.off_deg < 180


# Parameter file

def test_parameter_file_round_trip():
    text = (CASES / "model_parameters_tt.toml").read_text()
    parameters = model.parse_parameters(text)
    assert parameters.v_off == pytest.approx(1e-3 * 7.49569, rel=1e-6)
    assert parameters.r_pass(1.3) == pytest.approx(14.467, rel=1e-6)
    assert parameters.r_pass(1.25) == pytest.approx(0.5 * (18.033 + 14.467), rel=1e-6)
    assert parameters.t_on(8.26631) == pytest.approx(2.72332e-6, rel=1e-6)
    assert parameters.t_on(100.0) == pytest.approx(1.89285e-6, rel=1e-6)
    assert parameters.r_nvc(0.1) == parameters.r_nvc(0.6)
    assert parameters.i_leak(1.8) == pytest.approx(0.121189e-6, rel=1e-6)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("model_parameters_garbled.toml", "not TOML"),
    ("model_parameters_missing.toml", "missing parameters: t_off"),
    ("model_parameters_unit.toml", "unit must be mV"),
    ("model_parameters_text.toml", "not a number"),
])
def test_bad_parameter_file_fails(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(CASES / case)


def test_command_fails_on_garbled_file():
    result = subprocess.run([sys.executable, "-m", "kustra.model",
                             str(CASES / "model_parameters_garbled.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_headline_figures():
    result = subprocess.run([sys.executable, "-m", "kustra.model",
                             str(CASES / "model_parameters_tt.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "pce_pct = " in result.stdout
