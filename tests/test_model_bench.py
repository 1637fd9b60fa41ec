"""Model bench measurement tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kustra import model, model_bench

ROOT = Path(__file__).resolve().parents[1]
RAIL = 1.32
EDGE = 5e-9


def step_gate(time, edges, start_high=True):
    """PG that toggles at each edge time with a 5 ns linear edge."""
    gate = np.full_like(time, RAIL if start_high else 0.0)
    level = start_high
    for edge in edges:
        fraction = np.clip((time - edge) / EDGE, 0.0, 1.0)
        gate = np.where(time >= edge, (1 - fraction) * RAIL if level else fraction * RAIL, gate)
        level = not level
    return gate


def fine_axis(stop, step=1e-9, dense=()):
    """Time axis with 1 ns points around each dense instant and 10 ns elsewhere."""
    coarse = np.arange(0.0, stop + 10e-9, 10e-9)
    extra = [np.arange(instant - 50e-9, instant + 50e-9, step) for instant in dense]
    return np.unique(np.concatenate([coarse] + extra))


# Comparator runs

def ramp_table(threshold_mv, delay_us, rising):
    """Input ramping at 10 mV/us from 160 us, PG switching delay_us after threshold."""
    start = 160e-6
    rate = 10.0 * 1e3
    first = -0.05 if rising else 0.06
    slope = rate if rising else -rate
    crossing = start + (threshold_mv * 1e-3 - first) / slope
    edge = crossing + delay_us * 1e-6
    time = fine_axis(200e-6, dense=(edge,))
    difference = np.where(time < start, first, first + slope * (time - start))
    return {"time": time, "v(VNVC)": RAIL + difference, "v(RAIL)": np.full_like(time, RAIL),
            "v(PG)": step_gate(time, [edge], start_high=rising),
            "i(VSENSE_VDDC)": np.full_like(time, 1e-6)}, start, edge


def test_crossing_in_both_directions():
    time = np.linspace(0.0, 1.0, 11)
    signal = np.concatenate([np.linspace(0.0, 1.0, 6), np.linspace(0.8, 0.0, 5)])
    assert model_bench.crossing(time, signal, 0.5, rising=True) == pytest.approx(0.25)
    assert model_bench.crossing(time, signal, 0.5, rising=False) == pytest.approx(0.75)
    assert model_bench.crossing(time, signal, 2.0, rising=True) is None


def test_turn_on_trip_and_delay():
    print("turn-on at 110 mV after 2 us on a 10 mV/us ramp")
    table, start, edge = ramp_table(110.0, 2.0, rising=True)
    level, found = model_bench.trip(table, start, rising_input=True)
    assert found == pytest.approx(edge + 0.5 * EDGE, abs=1e-9)
    assert 1e3 * level == pytest.approx(130.0, abs=0.05)
    delay, _ = model_bench.delay(table, start, 0.110, rising_input=True)
    assert delay == pytest.approx(2e-6 + 0.5 * EDGE, abs=2e-9)
    assert model_bench.input_slope(table, 0.110, start, rising=True) == pytest.approx(10.0)


def test_turn_off_trip_and_delay():
    print("turn-off at 7.5 mV after 0.5 us on a -10 mV/us ramp")
    table, start, edge = ramp_table(7.5, 0.5, rising=False)
    level, _ = model_bench.trip(table, start, rising_input=False)
    assert 1e3 * level == pytest.approx(2.5, abs=0.05)
    delay, _ = model_bench.delay(table, start, 0.0075, rising_input=False)
    assert delay == pytest.approx(0.5e-6 + 0.5 * EDGE, abs=2e-9)


def test_wrong_starting_state_fails():
    table, start, _ = ramp_table(110.0, 2.0, rising=True)
    with pytest.raises(model_bench.BenchError, match="not low"):
        model_bench.trip(table, start, rising_input=False)


def test_edge_before_threshold_fails():
    table, start, _ = ramp_table(110.0, 2.0, rising=True)
    with pytest.raises(model_bench.BenchError, match="before the input reached"):
        model_bench.delay(table, start, 0.150, rising_input=True)


def test_edge_charge_above_unequal_baselines():
    print("2 pC at an edge, 1 uA before and 3 uA after")
    edge = 100e-6
    time = np.arange(0.0, 200e-6, 1e-9)
    current = np.where(time < edge, 1e-6, 3e-6)
    pulse = (time >= edge) & (time < edge + 20e-9)
    current = current + np.where(pulse, 2e-12 / 20e-9, 0.0)
    table = {"time": time, "i(VSENSE_VDDC)": current}
    assert model_bench.edge_charge(table, edge) == pytest.approx(2e-12, rel=0.01)


# Whole-circuit figures

def rectifier_table(frequency, lag_us, on_us, pin_ma, static_ua, cycles=30):
    """Rail at 1.3 V, PG low from lag_us after |source| reaches it, for on_us."""
    amplitude, rail = 1.5, 1.3
    half = 0.5 / frequency
    reach = math.asin(rail / amplitude) / (2 * math.pi * frequency)
    falls = [index * half + reach + lag_us * 1e-6 for index in range(2 * cycles)]
    rises = [fall + on_us * 1e-6 for fall in falls]
    edges = sorted(falls + rises)
    time = fine_axis(cycles / frequency, dense=edges)
    gate = step_gate(time, edges, start_high=True) * rail / RAIL
    low = gate < 0.5 * rail
    current = np.where(low, pin_ma * 1e-3, -static_ua * 1e-6)
    return {"time": time, "v(RAIL)": np.full_like(time, rail), "v(xdut.PG)": gate,
            "i(VSENSE)": current}, amplitude


def test_transistor_turnon_lag():
    print("PG falls 9 us after the source reaches the rail, 3.2 kHz")
    table, amplitude = rectifier_table(3.2e3, 9.0, 30.0, 1.0, 0.3)
    lag, pulses = model_bench.transistor_turnon_lag(table, amplitude, 3.2e3)
    assert pulses == 20
    assert lag == pytest.approx(9.0, abs=0.01)


def test_transistor_turnoff_current_and_reverse_split():
    print("0.3 mA at the rail pin while PG is low, 0.4 uA out of it while PG is high")
    frequency = 12.8e3
    table, _ = rectifier_table(frequency, 4.0, 8.0, 0.3, 0.4)
    current, static, timing = model_bench.transistor_turnoff(table, frequency, 2e-6, 0.4e-6)
    assert current == pytest.approx(0.3004, abs=1e-6)
    off_share = 1 - 8e-6 * 2 * frequency
    expected = 100 * 0.4e-6 * off_share / (0.3e-3 * (1 - off_share))
    assert static == pytest.approx(expected, rel=0.01)
    assert timing == pytest.approx(0.0, abs=1e-9)


def test_window_without_pulses_fails():
    table, amplitude = rectifier_table(3.2e3, 9.0, 30.0, 1.0, 0.3, cycles=30)
    table["v(xdut.PG)"] = np.full_like(table["time"], 1.3)
    with pytest.raises(model_bench.BenchError, match="no pass-gate pulses"):
        model_bench.transistor_turnon_lag(table, amplitude, 3.2e3)


# Arithmetic and decks

def test_resistances_from_two_currents():
    values = {"pass_low_0": 1.3072, "pass_high_0": 1.3216, "pass_low_1": 1.5, "pass_high_1": 1.5}
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.resistances(values, "pass", 2)
    assert model_bench.resistances(values, "pass", 1) == [pytest.approx(14.4)]


def test_error_in_percent_of_the_transistor_figure():
    assert model_bench.error_pct(0.28, 0.35) == pytest.approx(20.0)
    assert model_bench.error_pct(0.35, 0.28) == pytest.approx(25.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(0.3, 0.0)


def test_operating_waveform_follows_source_and_drop():
    flat = model.Table((1.0,), (0.0,))
    parameters = model.Parameters(
        r_nvc=model.Table((1.0,), (6.0,)), i_leak=flat, r_pass=model.Table((1.0,), (14.0,)),
        v_on=0.11, v_off=0.0075, t_on=flat, t_off=flat, iq_vrec=0.0, iq_vddc=0.0, q_gate=0.0)
    open_circuit, conducting, second = model_bench.operating(parameters, 1.5, 12.8e3, samples=200)
    times = [time for time, _ in open_circuit]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert second == pytest.approx(model_bench.SETTLE_US + 1e6 / 25.6e3)
    for (_, source), (_, drop) in zip(open_circuit[1:], conducting[1:]):
        assert drop == pytest.approx(source * 14.0 / 120.0)
    peak = max(level for _, level in open_circuit)
    rail = 1.5 - 1e-3 * peak
    assert open_circuit[0][1] == pytest.approx(-1e3 * rail, abs=1.0)


def test_bench_deck_includes_header_and_absolute_paths():
    deck = model_bench.bench_deck("pce", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("KUSTRA")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert f".include {ROOT / 'netlist' / 'kustra.spice'}" in lines


def test_command_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "kustra.model_bench"], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "SIGNOFF_DIR is not set" in result.stderr
