"""Rectifier bench measurements."""

import math

import numpy as np


class MeasurementError(Exception):
    """A bench output that cannot give a figure."""


def figure_lines(figures):
    """'name = value' lines of a bench's figures; a value that is not finite gives none."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or header[0] != "time":
        raise MeasurementError(f"{path} has no wrdata header")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has time points out of order")
    return {name: data[:, column] for column, name in enumerate(header)}


def load_conditions(path, names):
    """Read 'name value' lines that a deck echoed, and check that each name is there."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 2:
                    values[fields[0]] = float(fields[1])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def column(table, name):
    if name not in table:
        raise MeasurementError(f"the bench output lacks {name}")
    return table[name]


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"t = {instant:g} s lies outside the simulated time")
    return float(np.interp(instant, time, signal))


def integrate(time, signal, start, stop):
    """Trapezoidal integral of signal over [start, stop], with the ends interpolated."""
    if stop <= start:
        raise MeasurementError("an integration window must have positive length")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the simulated time")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, points))


def efficiency(time, v_input, i_input, v_rail, frequency, resistance, capacitance,
               first_cycle=20, last_cycle=30):
    """PCE and output ratio over whole cycles.

    Input power is taken at the rectifier's terminals. Output energy is the load's plus the
    change of energy stored in the rail capacitor over the window.
    """
    start = first_cycle / frequency
    stop = last_cycle / frequency
    energy_in = integrate(time, v_input * i_input, start, stop)
    if energy_in <= 0:
        raise MeasurementError("no input energy in the window")
    energy_load = integrate(time, v_rail ** 2, start, stop) / resistance
    v_start = value_at(time, v_rail, start)
    v_stop = value_at(time, v_rail, stop)
    energy_stored = 0.5 * capacitance * (v_stop ** 2 - v_start ** 2)
    pce = (energy_load + energy_stored) / energy_in
    mean_rail = integrate(time, v_rail, start, stop) / (stop - start)
    return 100.0 * pce, mean_rail


def gate_pulses(time, v_gate, v_rail, start, stop, low=0.2, high=0.8):
    """Count full pass-gate pulses that begin in [start, stop).

    A pulse is PG falling below low x VREC and then rising above high x VREC again.
    """
    pulses = []
    state = "high" if v_gate[0] > high * v_rail[0] else "unknown"
    fall_time = None
    for instant, gate, rail in zip(time, v_gate, v_rail):
        if state != "low" and gate < low * rail:
            if state == "high":
                fall_time = instant
            state = "low"
        elif state == "low" and gate > high * rail:
            if fall_time is not None:
                pulses.append((fall_time, instant))
            fall_time = None
            state = "high"
        elif state == "unknown" and gate > high * rail:
            state = "high"
    return [pulse for pulse in pulses if start <= pulse[0] < stop]


def reverse_charge(time, i_output, v_rail, capacitance, frequency,
                   first_cycle=20, last_cycle=30, drift_limit=0.010):
    """Reverse over forward charge at the rail pin, in percent.

    The forward charge is corrected by C x dV of the window, so that a rail that still
    charges does not dilute the reverse charge. A drift above drift_limit gives no figure.
    """
    start = first_cycle / frequency
    stop = last_cycle / frequency
    drift = value_at(time, v_rail, stop) - value_at(time, v_rail, start)
    if abs(drift) > drift_limit:
        raise MeasurementError(f"the rail drifts {drift * 1e3:.1f} mV over the window")
    forward = integrate(time, np.clip(i_output, 0.0, None), start, stop)
    reverse = integrate(time, np.clip(-i_output, 0.0, None), start, stop)
    forward -= capacitance * drift
    if forward <= 0:
        raise MeasurementError("no forward charge in the window")
    return 100.0 * reverse / forward


def ideal_bridge_rail(frequency, source_capacitance, amplitude, resistance):
    """Rail of a lossless full-wave bridge on a sine current source with its capacitance.

    Each half-cycle the source moves 2 Cp Voc, of which 2 Cp V reverses the capacitance, so
    the load sees 4 f Cp (Voc - V) on average.
    """
    if min(frequency, source_capacitance, amplitude, resistance) <= 0:
        raise MeasurementError("the source and load values must be positive")
    conductance = 4.0 * frequency * source_capacitance
    return amplitude * conductance / (1.0 / resistance + conductance)


def load_power(time, v_rail, resistance, capacitance, start, stop):
    """Mean power into the load plus the storage capacitor's change of energy."""
    energy_load = integrate(time, v_rail ** 2, start, stop) / resistance
    v_start = value_at(time, v_rail, start)
    v_stop = value_at(time, v_rail, stop)
    energy_stored = 0.5 * capacitance * (v_stop ** 2 - v_start ** 2)
    return (energy_load + energy_stored) / (stop - start)


def gated_charge_pct(time, i_output, v_gate, v_rail, start, stop, low=0.2):
    """Share of the forward charge into the rail carried while PG is below low x VREC."""
    forward = np.clip(i_output, 0.0, None)
    total = integrate(time, forward, start, stop)
    if total <= 0:
        raise MeasurementError("no forward charge in the window")
    active = integrate(time, np.where(v_gate < low * v_rail, forward, 0.0), start, stop)
    return 100.0 * active / total


def overshoot(time, v_nvc, v_rail, v_gate, start, stop, high=0.8):
    """Largest VNVC - VREC while PG is above high x VREC."""
    window = (time >= start) & (time <= stop) & (v_gate > high * v_rail)
    if not np.any(window):
        raise MeasurementError("PG is never high in the window")
    return float(np.max(v_nvc[window] - v_rail[window]))


def startup(time, v_rail, v_gate, frequency, settled, cycles, fraction=0.8,
            low=0.2, high=0.8):
    """Cycle in which the rail passes fraction x settled for good.

    The crossing is the last upward crossing of the level, after which the rail stays above
    it to the end of the record, so that an early peak that falls back does not count.
    Returns (cycles_to_crossing, active): the end of the crossing cycle counted in cycles
    from the start, or None if the rail ends below the level or crosses after the last whole
    cycle, and 1 if PG makes a full pulse in each half of that cycle, else 0.
    """
    if settled <= 0:
        raise MeasurementError("the settled rail value must be positive")
    level = fraction * settled
    if v_rail[-1] < level:
        return None, 0
    below = np.nonzero(v_rail < level)[0]
    if below.size == 0:
        raise MeasurementError("the rail starts above the start-up level")
    crossing = time[below[-1] + 1]
    period = 1.0 / frequency
    cycle = int(crossing // period)
    if cycle + 1 > cycles or (cycle + 1) * period > time[-1] * (1 + 1e-9):
        return None, 0
    active = 1
    for half in (0, 1):
        first = (cycle + 0.5 * half) * period
        last = first + 0.5 * period
        window = (time >= first) & (time <= last)
        if not full_pulse(time[window], v_gate[window], v_rail[window], low, high):
            active = 0
    return cycle + 1, active


def full_pulse(time, v_gate, v_rail, low=0.2, high=0.8):
    """True if PG falls below low x VREC and rises above high x VREC after it."""
    fell = False
    for gate, rail in zip(v_gate, v_rail):
        if not fell and gate < low * rail:
            fell = True
        elif fell and gate > high * rail:
            return True
    return False


def settle_time(time, current, ramp_end, nominal, band=0.10, floor=0.5, ceiling=2.0):
    """Time after ramp_end until current stays within band of its final value.

    The final value is the mean of the last tenth of the record. Returns None if it is
    below floor x nominal or above ceiling x nominal, so that a bias stuck at zero or
    latched high gives no figure.
    """
    if nominal <= 0:
        raise MeasurementError("the nominal bias current must be positive")
    tail = time >= time[-1] - 0.1 * (time[-1] - ramp_end)
    final = float(np.mean(current[tail]))
    if not floor * nominal <= final <= ceiling * nominal:
        return None, final
    outside = np.abs(current - final) > band * abs(final)
    outside &= time >= ramp_end
    if not np.any(outside):
        return 0.0, final
    last = time[np.nonzero(outside)[0][-1]]
    later = time[time > last]
    if later.size == 0:
        raise MeasurementError("the bias current never settles within the record")
    return float(later[0] - ramp_end), final
