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


# Settled rail

def test_balance_step_follows_the_conductance():
    # 4 cycles at 800 Hz, 20 nC short through 88.6 uS lands 45 mV lower
    rail = measure.balance_step(0.950, -20e-9, 4 * PERIOD, 88.6e-6)
    assert rail == pytest.approx(0.950 - 20e-9 / (4 * PERIOD * 88.6e-6), rel=1e-9)
    assert rail == pytest.approx(0.9049, abs=1e-4)
    assert measure.balance_step(0.850, 20e-9, 4 * PERIOD, 88.6e-6) > 0.850


@pytest.mark.parametrize("values", [(0.9, 1e-9, 0.0, 88.6e-6), (0.9, 1e-9, 5e-3, -1e-6)])
def test_balance_step_refuses_a_window_or_conductance_that_is_not_positive(values):
    with pytest.raises(measure.MeasurementError):
        measure.balance_step(*values)


def net_charge(rail, settled=0.9118, resistance=55e3, width=4 * PERIOD):
    """Net charge of a source whose current is fixed, into its load and 2 uF."""
    return (settled - rail) / resistance * width


@pytest.mark.parametrize("rails", [(0.898, 0.9007), (0.9007, 0.898), (0.95, 0.88)])
def test_balance_rail_of_a_fixed_source_current(rails):
    points = [(rail, net_charge(rail)) for rail in rails]
    assert measure.balance_rail(*points) == pytest.approx(0.9118, abs=1e-6)


def test_balance_rail_extrapolates_beyond_both_points():
    points = [(rail, net_charge(rail)) for rail in (0.95, 0.94)]
    assert measure.balance_rail(*points) == pytest.approx(0.9118, abs=1e-6)


def test_balance_rail_refuses_charge_that_rises_with_the_rail():
    points = [(rail, -net_charge(rail)) for rail in (0.90, 0.92)]
    with pytest.raises(measure.MeasurementError):
        measure.balance_rail(*points)


@pytest.mark.parametrize("points", [[(0.90, 1e-9), (0.90, -1e-9)], [(0.90, 1e-9), (0.92, 1e-9)]])
def test_balance_rail_refuses_a_degenerate_pair(points):
    with pytest.raises(measure.MeasurementError):
        measure.balance_rail(*points)


@pytest.mark.parametrize("charge, expected", [(4e-9, 0.0025), (-4e-9, 0.0015)])
def test_first_cycle_drop_leaves_out_the_rail_s_own_drift(charge, expected):
    # 4 nC over 4 cycles on 2 uF moves the rail 0.5 mV a cycle
    drop = measure.first_cycle_drop(0.900, 0.898, charge, 2e-6, 4)
    assert drop == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [(0.9, 0.898, 1e-9, 0.0, 4), (0.9, 0.898, 1e-9, 2e-6, 0)])
def test_first_cycle_drop_refuses_values_that_are_not_positive(values):
    with pytest.raises(measure.MeasurementError):
        measure.first_cycle_drop(*values)


@pytest.mark.parametrize("previous, expected", [(0.88, 0.9095), (0.93, 0.8905)])
def test_spaced_target_steps_away_from_the_previous_run(previous, expected):
    assert measure.spaced_target(0.90, previous, 0.0095) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [(0.90, 0.90, 0.0095), (0.90, 0.88, 0.0)])
def test_spaced_target_refuses_a_degenerate_step(values):
    with pytest.raises(measure.MeasurementError):
        measure.spaced_target(*values)


# Beat window

def test_counts_fall_into_their_half_cycles():
    half = 0.5 * PERIOD
    pulses = [(0.3 * half, 0), (0.6 * half, 0), (1.5 * half, 0), (3.2 * half, 0),
              (3.7 * half, 0), (3.9 * half, 0), (9.5 * half, 0)]
    counts = measure.half_cycle_counts(pulses, FREQUENCY, 1, 5)
    assert list(counts) == [1, 0, 3, 0]


def test_counts_without_half_cycles_fail():
    with pytest.raises(measure.MeasurementError):
        measure.half_cycle_counts([], FREQUENCY, 4, 4)


def test_locked_count_keeps_every_whole_cycle():
    assert measure.beat_window([4] * 39) == (0, 38, 19)


def test_window_runs_from_the_first_step_up_to_the_last():
    pattern = [4, 4, 5, 5, 4, 4, 4, 5, 5, 4, 4, 4, 5, 4]
    assert measure.beat_window(pattern) == (2, 12, 2)


@pytest.mark.parametrize("pattern, window", [([5, 4, 4, 5, 4, 4, 5], (3, 6, 1)),
                                             ([4, 5, 5, 4, 5, 5], (1, 4, 1))])
def test_window_holds_one_beat_between_two_steps(pattern, window):
    assert measure.beat_window(pattern) == window


@pytest.mark.parametrize("pattern", [[3] * 10 + [4] * 10, [4] * 10 + [3] * 10, [5, 4, 4, 4]])
def test_count_that_changes_without_a_whole_beat_fails(pattern):
    with pytest.raises(measure.MeasurementError):
        measure.beat_window(pattern)


def test_window_of_one_half_cycle_fails():
    with pytest.raises(measure.MeasurementError):
        measure.beat_window([4])


# Residue on Cp

def test_residue_is_read_at_the_open_circuit_peaks():
    time = time_axis(cycles=4)
    rail = np.full_like(time, 0.9)
    phase = np.mod(time, 0.5 * PERIOD) / (0.5 * PERIOD)
    nvc = rail - 0.3 + 0.35 * np.sin(np.pi * phase)
    found = measure.residues(time, nvc, rail, FREQUENCY, PERIOD, 4 * PERIOD)
    assert found.size == 6
    assert found == pytest.approx(0.05, abs=1e-6)


def test_residue_without_a_reversal_fails():
    time = time_axis(cycles=1)
    rail = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasurementError):
        measure.residues(time, rail, rail, FREQUENCY, 0.3 * PERIOD, 0.7 * PERIOD)


def test_residue_share_of_the_rail_deficit():
    # 50 mV of residue through 70.4 uS against 88.6 uS explains 39.7 of 50 mV
    share, drop = measure.residue_share(0.9537, 0.9037, 0.050, 70.4e-6, 55e3)
    assert drop == pytest.approx(0.050 * 70.4e-6 / (70.4e-6 + 1 / 55e3), rel=1e-9)
    assert share == pytest.approx(100 * drop / 0.050, rel=1e-9)
    assert share == pytest.approx(79.4, abs=0.1)


def test_residue_share_above_the_ideal_rail_fails():
    with pytest.raises(measure.MeasurementError):
        measure.residue_share(0.9537, 0.96, 0.050, 70.4e-6, 55e3)


# Whole bench

SETTLED = 0.9118


def write_bench(folder, rail, conditions, settled=SETTLED, residue=0.05):
    """A rail with one active pulse a half-cycle, written as the deck writes it."""
    time = time_axis(cycles=int(conditions["cycles"]), points_per_cycle=2000)
    time[0] = 2e-9
    rails = np.full_like(time, rail)
    rails[0] = settled + 0.002
    phase = np.mod(time, 0.5 * PERIOD) / (0.5 * PERIOD)
    on = (phase > 0.40) & (phase < 0.45)
    gate = np.where(on, 0.0, rails)
    nvc = np.where(on, rails + 0.01, rails - 0.2)
    nvc = np.where((phase > 0.38) & (phase <= 0.40), rails + 0.07, nvc)
    nvc = np.where((phase > 0.45) & (phase < 0.55), rails + residue, nvc)
    current = np.where(on, 1e-4, 0.0)
    lines = [" time v(RAIL) v(xdut.VNVC) v(xdut.PG) i(VSENSE)"]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(time, rails, nvc, gate, current)]
    (folder / "piezo.dat").write_text("\n".join(lines) + "\n")
    (folder / "conditions.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in conditions.items()))
    write_balance(folder, conditions, settled)


def write_balance(folder, conditions, settled, slip=0.0, offset=0.002):
    """Three balance runs of a source whose current is fixed, as the deck echoes them."""
    width = (conditions["balance_cycles"] - 1) / conditions["frequency"]
    conductance = 4 * conditions["frequency"] * conditions["source_capacitance"]
    conductance += 1 / conditions["resistance"]
    ideal = measure.ideal_bridge_rail(conditions["frequency"], conditions["source_capacitance"],
                                      conditions["amplitude"], conditions["resistance"])
    precharge = [ideal]
    points = []
    for run in range(3):
        rail = precharge[-1] - offset
        points.append((rail, net_charge(rail, settled, conditions["resistance"], width)))
        if run == 0:
            precharge.append(measure.balance_step(*points[0], width, conductance))
        elif run == 1:
            target = measure.spaced_target(measure.balance_rail(*points), rail, 0.01 * ideal)
            precharge.append(target + offset)
    lines = []
    for run in range(3):
        lines += [f"precharge_{run + 1} {precharge[run]:.10g}",
                  f"mean_{run + 1} {points[run][0]:.10g}",
                  f"charge_{run + 1} {points[run][1]:.10g}"]
        start = precharge[run] - offset + points[run][1] / (2e-6 * (conditions["balance_cycles"] - 1))
        lines.append(f"start_{run + 1} {start:.10g}")
    lines.append(f"settled {settled + slip:.10g}")
    lines.append(f"precharge_4 {settled + slip + offset:.10g}")
    (folder / "balance.txt").write_text("\n".join(lines) + "\n")


CONDITIONS = {"frequency": FREQUENCY, "source_capacitance": 22e-9, "capacitance": 2e-6,
              "resistance": 55e3, "amplitude": 1.2, "cycles": 20, "balance_cycles": 5}


def test_bench_figures_of_a_settled_rail(tmp_path, capsys):
    ideal = measure.ideal_bridge_rail(FREQUENCY, 22e-9, 1.2, 55e3)
    write_bench(tmp_path, SETTLED, CONDITIONS)
    figures = post.piezo(tmp_path)
    assert figures["load_power_pct"] == pytest.approx(100 * (SETTLED / ideal) ** 2, abs=1e-3)
    assert figures["settled_rail_v"] == pytest.approx(SETTLED, abs=1e-6)
    assert figures["rail_v"] == pytest.approx(SETTLED)
    assert figures["pg_low_charge_pct"] == pytest.approx(100.0)
    assert figures["overshoot_mv"] == pytest.approx(70.0, abs=1e-6)

    # Locked at one pulse a half-cycle, so the window keeps cycles 1 to 20
    assert figures["window_start_cycles"] == pytest.approx(1.0)
    assert figures["window_cycles"] == pytest.approx(19.0)
    assert figures["beat_cycles"] == pytest.approx(1.0)
    assert figures["gate_pulses"] == 38
    assert figures["pulses_min"] == figures["pulses_max"] == 1
    assert figures["residue_mv"] == pytest.approx(50.0, abs=1e-3)
    drop = 0.05 * 70.4e-6 / (70.4e-6 + 1 / 55e3)
    assert figures["residue_share_pct"] == pytest.approx(100 * drop / (ideal - SETTLED),
                                                         rel=1e-4)


def test_bench_window_of_whole_beats(tmp_path):
    write_bench(tmp_path, SETTLED, CONDITIONS)

    # Add a second pulse in every third half-cycle from half-cycle 4 on
    table = (tmp_path / "piezo.dat").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    for row in rows:
        time = float(row[0])
        half = int(time / (0.5 * PERIOD))
        phase = time / (0.5 * PERIOD) - half
        if half >= 4 and (half - 4) % 3 == 0 and 0.2 < phase < 0.25:
            row[3] = "0"
    (tmp_path / "piezo.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]))
    figures = post.piezo(tmp_path)

    # Steps up at half-cycles 4, 7, ... 37 give 11 beats of 1.5 cycles from cycle 2
    assert figures["window_start_cycles"] == pytest.approx(2.0)
    assert figures["window_cycles"] == pytest.approx(16.5)
    assert figures["beat_cycles"] == pytest.approx(1.5)
    assert figures["pulses_min"] == 1 and figures["pulses_max"] == 2
    assert figures["gate_pulses"] == 33 + 11


def test_bench_with_a_drifting_rail_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, SETTLED, CONDITIONS)
    table = (tmp_path / "piezo.dat").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    for row in rows[1:]:
        row[1] = f"{SETTLED - 0.2 * float(row[0]) * FREQUENCY / 20:.9e}"
    (tmp_path / "piezo.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1
    assert "drifts" in capsys.readouterr().out


def test_bench_whose_deck_slipped_its_settled_rail_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, SETTLED, CONDITIONS)
    write_balance(tmp_path, CONDITIONS, SETTLED, slip=0.002)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1
    assert "settled" in capsys.readouterr().out


def test_bench_that_starts_off_the_settled_rail_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, SETTLED, CONDITIONS, settled=SETTLED + 0.01)
    table = (tmp_path / "piezo.dat").read_text().splitlines()
    first = table[1].split()
    first[1] = f"{SETTLED + 0.002:.9e}"
    (tmp_path / "piezo.dat").write_text("\n".join([table[0], " ".join(first)] + table[2:]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1
    assert "starts at" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["cycles", "balance_cycles"])
def test_bench_without_its_cycle_count_fails(tmp_path, monkeypatch, name):
    write_bench(tmp_path, SETTLED, CONDITIONS)
    conditions = dict(CONDITIONS)
    del conditions[name]
    (tmp_path / "conditions.txt").write_text(
        "".join(f"{key} {value}\n" for key, value in conditions.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1


def test_bench_with_a_garbled_balance_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, SETTLED, CONDITIONS)
    lines = (tmp_path / "balance.txt").read_text().splitlines()
    (tmp_path / "balance.txt").write_text("\n".join(line for line in lines
                                                    if not line.startswith("charge_3")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["piezo"]) == 1
    (tmp_path / "balance.txt").unlink()
    assert post.main(["piezo"]) == 1


def test_bench_with_pg_held_low_gives_only_the_power(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, SETTLED, CONDITIONS)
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
