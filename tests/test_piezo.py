"""Capacitive-source measurement tests."""

import numpy as np
import pytest

from kustra import measure, post


FREQUENCY = 800.0
PERIOD = 1 / FREQUENCY


def time_axis(cycles=30, points_per_cycle=4000):
    return np.linspace(0.0, cycles * PERIOD, cycles * points_per_cycle + 1)


# Ideal bridge

def test_ideal_rail_of_the_weak_source():
    # 4 f Cp = 70.4 uS against 1 / 55 kOhm = 18.18 uS
    rail = measure.ideal_bridge_rail(800, 22e-9, 1.2, 55e3)
    assert rail == pytest.approx(1.2 * 70.4e-6 / (70.4e-6 + 1 / 55e3), rel=1e-9)
    assert rail == pytest.approx(0.9537, abs=1e-4)


def test_ideal_rail_into_the_matched_load_is_half_the_amplitude():
    resistance = 1 / (4 * 3.2e3 * 130e-9)
    assert measure.ideal_bridge_rail(3.2e3, 130e-9, 1.8, resistance) == pytest.approx(0.9)


@pytest.mark.parametrize("values", [(0, 22e-9, 1.2, 55e3), (800, -22e-9, 1.2, 55e3),
                                    (800, 22e-9, 0, 55e3), (800, 22e-9, 1.2, 0)])
def test_ideal_rail_refuses_values_that_are_not_positive(values):
    with pytest.raises(measure.MeasurementError):
        measure.ideal_bridge_rail(*values)


# Load power

@pytest.mark.parametrize("drift", [0.010, -0.010])
def test_load_power_counts_the_stored_energy(drift):
    time = time_axis()
    start, stop = 20 * PERIOD, 30 * PERIOD
    rail = 0.90 + drift * (time - start) / (stop - start)
    resistance, capacitance = 55e3, 2e-6
    power = measure.load_power(time, rail, resistance, capacitance, start, stop)

    # Mean of V^2 over a linear ramp, and half C dV^2 spread over the window
    low, high = 0.90, 0.90 + drift
    load = (high ** 3 - low ** 3) / (3 * drift) / resistance
    stored = 0.5 * capacitance * (high ** 2 - low ** 2) / (stop - start)
    assert power == pytest.approx(load + stored, rel=1e-5)
    assert (power > load) == (drift > 0)


def test_load_power_window_past_the_record_fails():
    time = time_axis(cycles=25)
    with pytest.raises(measure.MeasurementError):
        measure.load_power(time, np.ones_like(time), 55e3, 2e-6, 20 * PERIOD, 30 * PERIOD)


# Charge with PG low

def charge_pulses(time, pulses, rail=0.9):
    """Half-sine current pulses of a given charge, each with PG at a given level."""
    current = np.zeros_like(time)
    gate = np.full_like(time, rail)
    for start, width, charge, gate_level in pulses:
        inside = (time >= start) & (time < start + width)
        peak = charge * np.pi / (2 * width)
        current[inside] = peak * np.sin(np.pi * (time[inside] - start) / width)
        gate[inside] = gate_level * rail
    return current, gate, np.full_like(time, rail)


def test_charge_share_splits_active_from_body_diode_pulses():
    time = time_axis(cycles=2, points_per_cycle=200000)
    pulses = [(0.2e-3, 20e-6, 3e-9, 0.0),      # active
              (0.8e-3, 20e-6, 1e-9, 1.0),      # body diode, PG high
              (1.4e-3, 20e-6, 2e-9, 0.3)]      # PG half-way, not low
    current, gate, rail = charge_pulses(time, pulses)
    share = measure.gated_charge_pct(time, current, gate, rail, 0.0, 2 * PERIOD)
    assert share == pytest.approx(50.0, abs=0.1)

    # PG inverted leaves only the body-diode pulse low
    inverted = measure.gated_charge_pct(time, current, rail - gate, rail, 0.0, 2 * PERIOD)
    assert inverted == pytest.approx(100 / 6, abs=0.1)


def test_charge_share_ignores_reverse_current():
    time = time_axis(cycles=2, points_per_cycle=200000)
    current, gate, rail = charge_pulses(time, [(0.2e-3, 20e-6, 3e-9, 0.0),
                                               (0.8e-3, 20e-6, 1e-9, 1.0)])
    reverse = np.where((time > 1.5e-3) & (time < 1.6e-3) & (gate > 0.8 * rail), -1e-4, 0.0)
    share = measure.gated_charge_pct(time, current + reverse, gate, rail, 0.0, 2 * PERIOD)
    assert share == pytest.approx(75.0, abs=0.1)


def test_charge_share_without_forward_charge_fails():
    time = time_axis(cycles=2)
    zero = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.gated_charge_pct(time, zero - 1e-6, zero, zero + 0.9, 0.0, 2 * PERIOD)


# Overshoot

@pytest.mark.parametrize("order", [(0.050, 0.080), (0.080, 0.050)])
def test_overshoot_takes_the_larger_peak_with_pg_high(order):
    time = time_axis(cycles=2)
    rail = np.full_like(time, 0.9)
    nvc = rail - 0.3
    gate = rail.copy()
    for centre, height in zip((0.4e-3, 1.6e-3), order):
        nvc += height * np.exp(-((time - centre) / 10e-6) ** 2)

    # A higher peak while PG is low does not count
    low = (time > 1.0e-3) & (time < 1.1e-3)
    nvc[low] = rail[low] + 0.200
    gate[low] = 0.0
    peak = measure.overshoot(time, nvc, rail, gate, 0.0, 2 * PERIOD)
    assert peak == pytest.approx(0.080 - 0.3, abs=1e-4)


def test_overshoot_measures_from_the_rail():
    time = time_axis(cycles=2)
    rail = 0.9 + 0.01 * time / time[-1]
    nvc = rail + 0.065 * np.exp(-((time - 1.0e-3) / 10e-6) ** 2)
    peak = measure.overshoot(time, nvc, rail, rail.copy(), 0.0, 2 * PERIOD)
    assert peak == pytest.approx(0.065, abs=1e-4)


def test_overshoot_without_pg_high_fails():
    time = time_axis(cycles=2)
    rail = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot(time, rail, rail, np.zeros_like(time), 0.0, 2 * PERIOD)


# Whole bench

def write_bench(folder, rail, conditions):
    """A settled rail with one active pulse a half-cycle, written as the deck writes it."""
    time = time_axis(cycles=int(conditions["cycles"]), points_per_cycle=2000)
    rails = np.full_like(time, rail)
    phase = np.mod(time, 0.5 * PERIOD) / (0.5 * PERIOD)
    on = (phase > 0.40) & (phase < 0.45)
    gate = np.where(on, 0.0, rails)
    nvc = np.where(on, rails + 0.01, rails - 0.2)
    nvc = np.where((phase > 0.38) & (phase <= 0.40), rails + 0.07, nvc)
    current = np.where(on, 1e-4, 0.0)
    lines = [" time v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE)"]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(time, rails, nvc, gate, current)]
    (folder / "piezo.dat").write_text("\n".join(lines) + "\n")
    (folder / "conditions.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in conditions.items()))


CONDITIONS = {"frequency": FREQUENCY, "source_capacitance": 22e-9, "capacitance": 2e-6,
              "resistance": 55e3, "amplitude": 1.2, "cycles": 30}


def test_bench_figures_of_a_settled_rail(tmp_path):
    ideal = measure.ideal_bridge_rail(FREQUENCY, 22e-9, 1.2, 55e3)
    write_bench(tmp_path, 0.9 * ideal, CONDITIONS)
    figures = post.piezo(tmp_path)
    assert figures["load_power_pct"] == pytest.approx(81.0, abs=1e-3)
    assert figures["pg_low_charge_pct"] == pytest.approx(100.0)
    assert figures["overshoot_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["gate_pulses"] == 20
    assert figures["rail_v"] == pytest.approx(0.9 * ideal)
    assert figures["ideal_rail_v"] == pytest.approx(ideal)


def test_bench_window_follows_the_cycle_count(tmp_path):
    ideal = measure.ideal_bridge_rail(FREQUENCY, 22e-9, 1.2, 55e3)
    write_bench(tmp_path, ideal, dict(CONDITIONS, cycles=12))
    figures = post.piezo(tmp_path)
    assert figures["load_power_pct"] == pytest.approx(100.0, abs=1e-3)
    assert figures["gate_pulses"] == 20


def test_bench_without_its_cycle_count_fails(tmp_path, monkeypatch):
    conditions = dict(CONDITIONS)
    del conditions["cycles"]
    write_bench(tmp_path, 0.9, dict(CONDITIONS))
    (tmp_path / "conditions.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in conditions.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1


def test_bench_with_pg_held_low_gives_only_the_power(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, 0.3, CONDITIONS)
    table = (tmp_path / "piezo.dat").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    for row in rows:
        row[3] = "0"
    (tmp_path / "piezo.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 0
    out = capsys.readouterr().out
    assert "partial figures" in out
    assert "load_power_pct = " in out and "gate_pulses = 0" in out
    assert "pg_low_charge_pct = " not in out
    assert "overshoot_mv = " not in out


def test_bench_of_a_longer_run_averages_from_cycle_30(tmp_path):
    ideal = measure.ideal_bridge_rail(FREQUENCY, 22e-9, 1.2, 55e3)
    write_bench(tmp_path, ideal, dict(CONDITIONS, cycles=60))

    # Rail at the ideal value until cycle 35, then 0.8 of it
    table = (tmp_path / "piezo.dat").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    for row in rows:
        if float(row[0]) > 35 * PERIOD:
            row[1] = f"{0.8 * ideal:.9e}"
    (tmp_path / "piezo.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]))
    figures = post.piezo(tmp_path)
    assert figures["load_power_pct"] == pytest.approx(64.0, abs=0.01)

    # Five cycles at the ideal rail and 25 at 0.8 of it, less the energy that left the capacitor
    stored = 0.5 * 2e-6 * (0.64 - 1) * 55e3 / (30 * PERIOD)
    expected = 100 * ((5 + 25 * 0.64) / 30 + stored)
    assert figures["load_power_long_pct"] == pytest.approx(expected, abs=0.1)
    write_bench(tmp_path, ideal, CONDITIONS)
    assert "load_power_long_pct" not in post.piezo(tmp_path)
