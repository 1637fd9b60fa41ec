"""Bench measurement tests."""

import math

import numpy as np
import pytest

from kustra import measure, post


FREQUENCY = 3.2e3
PERIOD = 1 / FREQUENCY


def time_axis(cycles=30, points_per_cycle=2000):
    return np.linspace(0.0, cycles * PERIOD, cycles * points_per_cycle + 1)


# Efficiency

def test_efficiency_of_known_powers_with_a_charging_rail():
    time = time_axis()
    amplitude, current = 1.5, 2e-3
    v_input = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    i_input = current * np.sin(2 * np.pi * FREQUENCY * time)
    resistance, capacitance = 5.5e3, 2e-6

    # Rail rises 10 mV over the window, so the stored energy counts
    v_rail = 1.30 + 0.010 * (time - 20 * PERIOD) / (10 * PERIOD)
    pce, mean_rail = measure.efficiency(time, v_input, i_input, v_rail, FREQUENCY,
                                        resistance, capacitance)

    window = 10 * PERIOD
    energy_in = amplitude * current / 2 * window
    rail_start, rail_stop = 1.30, 1.31
    energy_load = (rail_stop ** 3 - rail_start ** 3) / (3 * 0.010) * window / resistance
    energy_stored = 0.5 * capacitance * (rail_stop ** 2 - rail_start ** 2)
    expected = 100 * (energy_load + energy_stored) / energy_in
    assert pce == pytest.approx(expected, rel=1e-4)
    assert mean_rail == pytest.approx(1.305, abs=1e-6)


def test_efficiency_without_input_energy_fails():
    time = time_axis()
    zero = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.efficiency(time, zero, zero, zero + 1.3, FREQUENCY, 5.5e3, 2e-6)


def test_efficiency_window_past_the_record_fails():
    time = time_axis(cycles=25)
    ones = np.ones_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.efficiency(time, ones, ones, ones, FREQUENCY, 5.5e3, 2e-6)


# Gate pulses

def pulse_train(time, edges, rail=1.3):
    """PG high at the rail, low between each (fall, rise) pair."""
    gate = np.full_like(time, rail)
    for fall, rise, depth in edges:
        gate[(time >= fall) & (time < rise)] = depth
    return gate, np.full_like(time, rail)


def test_gate_pulses_counts_only_full_pulses_in_the_window():
    time = np.linspace(0, 10e-3, 100001)
    edges = [(0.5e-3, 0.6e-3, 0.0),     # before the window
             (2.0e-3, 2.1e-3, 0.0),     # full
             (3.0e-3, 3.1e-3, 0.5),     # only to 0.5 V, never below 0.2 x 1.3 V
             (4.0e-3, 4.2e-3, 0.1),     # full
             (9.95e-3, 10.1e-3, 0.0)]   # still low at the end of the record
    gate, rail = pulse_train(time, edges)
    pulses = measure.gate_pulses(time, gate, rail, 1e-3, 10e-3)
    assert [round(fall * 1e3, 2) for fall, _ in pulses] == [2.0, 4.0]


def test_gate_pulses_counts_chatter_as_several_pulses():
    time = np.linspace(0, 1e-3, 10001)
    edges = [(0.10e-3, 0.12e-3, 0.0), (0.14e-3, 0.16e-3, 0.0), (0.18e-3, 0.20e-3, 0.0)]
    gate, rail = pulse_train(time, edges)
    assert len(measure.gate_pulses(time, gate, rail, 0.0, 1e-3)) == 3


# Reverse charge

def reverse_waveform(drift):
    """Forward half-sine pulses of 10 nC and reverse blips of 0.2 nC each half-cycle."""
    frequency = 12.8e3
    half = 0.5 / frequency
    time = np.linspace(0, 30 / frequency, 30 * 4000 + 1)
    phase = np.mod(time, half)
    forward_width = 0.3 * half
    forward_peak = 10e-9 * np.pi / (2 * forward_width)
    current = np.where(phase < forward_width,
                       forward_peak * np.sin(np.pi * phase / forward_width), 0.0)
    blip = (phase >= forward_width) & (phase < forward_width + 0.05 * half)
    current = np.where(blip, -0.2e-9 / (0.05 * half), current)
    rail = 1.35 + drift * (time - 20 / frequency) / (10 / frequency)
    return time, current, rail, frequency


def test_reverse_charge_with_a_drifting_rail_has_the_known_answer():
    capacitance = 2e-6
    time, current, rail, frequency = reverse_waveform(drift=0.005)
    percent = measure.reverse_charge(time, current, rail, capacitance, frequency)

    # 20 half-cycles in the window, and C x dV taken from the forward charge
    forward = 20 * 10e-9 - capacitance * 0.005
    reverse = 20 * 0.2e-9
    assert percent == pytest.approx(100 * reverse / forward, rel=2e-3)
    assert percent == pytest.approx(2.105, abs=0.01)


def test_reverse_charge_sign_matters():
    time, current, rail, frequency = reverse_waveform(drift=0.0)
    forward = measure.reverse_charge(time, current, rail, 2e-6, frequency)
    swapped = measure.reverse_charge(time, -current, rail, 2e-6, frequency)
    assert forward == pytest.approx(2.0, rel=2e-3)
    assert swapped > 1000


def test_reverse_charge_refuses_a_rail_that_drifts_more_than_10_mV():
    time, current, rail, frequency = reverse_waveform(drift=0.020)
    with pytest.raises(measure.MeasurementError, match="drifts"):
        measure.reverse_charge(time, current, rail, 2e-6, frequency)
    time, current, rail, frequency = reverse_waveform(drift=-0.020)
    with pytest.raises(measure.MeasurementError, match="drifts"):
        measure.reverse_charge(time, current, rail, 2e-6, frequency)


# Start-up

def startup_waveforms(rail_of_time, pulses_from_cycle, skip_second_half=None):
    time = np.linspace(0, 30 * PERIOD, 30 * 2000 + 1)
    rail = rail_of_time(time)
    gate = rail.copy()
    for cycle in range(pulses_from_cycle, 30):
        for half in (0, 1):
            if cycle == skip_second_half and half == 1:
                continue
            start = (cycle + 0.5 * half + 0.15) * PERIOD
            gate[(time >= start) & (time < start + 0.2 * PERIOD)] = 0.0
    return time, rail, gate


def test_startup_finds_the_cycle_that_passes_80_percent():
    tau = 5 * PERIOD
    time, rail, gate = startup_waveforms(lambda t: 1.1 * (1 - np.exp(-t / tau)), 3)

    # 0.8 x 1.1 V is passed at 5 ln 5 = 8.05 cycles, in the ninth cycle
    cycles, active = measure.startup(time, rail, gate, FREQUENCY, 1.1, 30)
    assert cycles == 9
    assert active == 1


def test_startup_ignores_an_early_peak_that_falls_back():
    def rail_of_time(t):
        peak = np.where(t < PERIOD, 1.0 * np.sin(np.pi * t / PERIOD), 0.0)
        return np.maximum(peak, 0.6 + 0.5 * (1 - np.exp(-t / (6 * PERIOD))))
    time, rail, gate = startup_waveforms(rail_of_time, 2)
    cycles, active = measure.startup(time, rail, gate, FREQUENCY, 1.1, 30)

    # 0.6 + 0.5 (1 - exp(-t / 6T)) reaches 0.88 V at 6 ln(0.5 / 0.22) = 4.93 cycles
    assert cycles == 5
    assert active == 1


def test_startup_needs_a_pulse_in_both_halves():
    tau = 5 * PERIOD
    time, rail, gate = startup_waveforms(lambda t: 1.1 * (1 - np.exp(-t / tau)), 3,
                                         skip_second_half=8)
    assert measure.startup(time, rail, gate, FREQUENCY, 1.1, 30) == (9, 0)


def test_startup_pulses_that_begin_after_the_crossing_do_not_count():
    tau = 5 * PERIOD
    time, rail, gate = startup_waveforms(lambda t: 1.1 * (1 - np.exp(-t / tau)), 9)
    assert measure.startup(time, rail, gate, FREQUENCY, 1.1, 30) == (9, 0)


def test_startup_crossing_after_the_limit_gives_no_cycle():
    tau = 20 * PERIOD
    time, rail, gate = startup_waveforms(lambda t: 1.1 * (1 - np.exp(-t / tau)), 0)

    # 20 ln 5 = 32 cycles, past the 30-cycle record
    assert measure.startup(time, rail, gate, FREQUENCY, 1.1, 30) == (None, 0)


def test_startup_without_a_crossing_gives_no_cycle():
    time, rail, gate = startup_waveforms(lambda t: 0.5 + 0 * t, 0)
    assert measure.startup(time, rail, gate, FREQUENCY, 1.1, 30) == (None, 0)


# Bias settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 500e-6, 50001)
    tau = 20e-6
    current = 100e-9 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    settle, final = measure.settle_time(time, current, 10e-6, 100e-9)
    assert final == pytest.approx(100e-9, rel=1e-3)
    assert settle == pytest.approx(tau * math.log(10), rel=0.01)


def test_settle_time_of_a_stuck_bias_gives_no_figure():
    time = np.linspace(0, 500e-6, 5001)
    settle, final = measure.settle_time(time, np.full_like(time, 1e-12), 10e-6, 100e-9)
    assert settle is None


def test_settle_time_of_a_bias_latched_high_gives_no_figure():
    time = np.linspace(0, 500e-6, 5001)
    settle, final = measure.settle_time(time, np.full_like(time, 4e-6), 10e-6, 100e-9)
    assert settle is None
    assert final == pytest.approx(4e-6)


def test_settle_time_limits_are_half_and_twice_nominal():
    time = np.linspace(0, 500e-6, 5001)
    for level, settles in ((0.45e-7, False), (0.55e-7, True), (1.9e-7, True), (2.1e-7, False)):
        settle, _ = measure.settle_time(time, np.full_like(time, level), 10e-6, 100e-9)
        assert (settle is not None) == settles


# Inputs

def test_load_table_reads_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(RAIL) \n 0 1.0 \n 1e-6 1.1 \n")
    table = measure.load_table(path)
    assert list(table) == ["time", "v(RAIL)"]
    assert table["v(RAIL)"][1] == pytest.approx(1.1)


@pytest.mark.parametrize("text", [
    "",
    "0 1.0\n1e-6 1.1\n",
    " time v(RAIL) \n 0 1.0 \n",
    " time v(RAIL) \n 0 1.0 \n 1e-6 nan \n",
    " time v(RAIL) \n 0 1.0 \n 1e-6 1.1x \n",
    " time v(RAIL) \n 0 1.0 \n 1e-6 \n",
    " time v(RAIL) \n 1e-6 1.0 \n 0 1.1 \n",
])
def test_load_table_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.load_table(path)


def test_load_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.load_table(tmp_path / "absent.dat")


def test_post_fails_without_its_outputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main([bench]) == 1
    assert " = " not in capsys.readouterr().out


def test_post_fails_on_missing_conditions(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "reverse.dat").write_text(" time v(RAIL) v(xdut.PG) i(VSENSE) \n"
                                          " 0 1.3 1.3 0 \n 1e-3 1.3 1.3 0 \n")
    (tmp_path / "conditions.txt").write_text("frequency 12800\n")
    assert post.main(["reverse"]) == 1


# Figure lines

def test_figure_lines_keep_order_and_format():
    lines = measure.figure_lines({"pce_pct": 97.68701, "gate_pulses": 20.0})
    assert lines == ["pce_pct = 97.687", "gate_pulses = 20"]


def test_a_figure_that_is_not_finite_gives_no_lines():
    with pytest.raises(measure.MeasurementError, match="output_ratio_pct"):
        measure.figure_lines({"pce_pct": 97.7, "output_ratio_pct": float("nan")})
