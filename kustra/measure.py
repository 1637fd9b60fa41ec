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


def balance_step(mean_rail, charge, width, conductance):
    """Rail at which a window's net charge into the storage capacitor would vanish.

    The step follows the given conductance, the slope of the source's current against the
    rail plus the load's.
    """
    if width <= 0 or conductance <= 0:
        raise MeasurementError("the balance window and the conductance must be positive")
    return mean_rail + charge / (width * conductance)


def balance_rail(first, second):
    """Rail of zero net charge, interpolated between two (mean rail, net charge) points.

    A higher rail must take more from the capacitor than the source gives, so the charge
    has to fall as the rail rises; a flat or rising pair gives no figure.
    """
    (rail_1, charge_1), (rail_2, charge_2) = first, second
    if rail_1 == rail_2:
        raise MeasurementError("the two balance runs sit at the same rail")
    slope = (charge_2 - charge_1) / (rail_2 - rail_1)
    if not slope < 0:
        raise MeasurementError(f"the net charge rises with the rail ({slope:.3g} C/V)")
    return rail_2 - charge_2 / slope


def first_cycle_drop(precharge, start, charge, capacitance, cycles):
    """Fall of the rail over the first cycle beyond a window's mean net charge a cycle."""
    if capacitance <= 0 or cycles <= 0:
        raise MeasurementError("the capacitance and the window's cycle count must be positive")
    return precharge - start + charge / (capacitance * cycles)


def spaced_target(prediction, previous, spacing):
    """Move a predicted rail by spacing away from the previous run's rail."""
    if spacing <= 0:
        raise MeasurementError("the spacing between balance runs must be positive")
    if prediction == previous:
        raise MeasurementError("the prediction sits on the previous run's rail")
    return prediction + math.copysign(spacing, prediction - previous)


def half_cycle_counts(pulses, frequency, first, last):
    """Pulses that begin in each half-cycle first to last - 1, half-cycles from t = 0."""
    if last <= first:
        raise MeasurementError("the pulse count needs at least one half-cycle")
    half = 0.5 / frequency
    counts = np.zeros(last - first, dtype=int)
    for start, _ in pulses:
        index = int(math.floor(start / half + 1e-9)) - first
        if 0 <= index < counts.size:
            counts[index] += 1
    return counts


def beat_window(counts):
    """Half-cycles (start, stop, beats) that hold whole beats of the pulse count.

    A beat ends where the count steps up. The window runs from the first step up to the
    last, so that both ends sit at the same point of the pattern. A count that never
    changes has a beat of one cycle and keeps every whole cycle. A count that steps up once
    or not at all but changes is a run shorter than its beat, and gives no window.
    """
    counts = np.asarray(counts)
    if counts.size < 2:
        raise MeasurementError("the pulse count needs at least two half-cycles")
    if np.all(counts == counts[0]):
        whole = counts.size - counts.size % 2
        return 0, whole, whole // 2
    rises = np.nonzero(np.diff(counts) > 0)[0] + 1
    if rises.size < 2:
        raise MeasurementError("the pulse count changes but the run holds no whole beat")
    return int(rises[0]), int(rises[-1]), int(rises.size - 1)


def residues(time, v_nvc, v_rail, frequency, start, stop):
    """VNVC - VREC at every reversal of the source current in [start, stop].

    The current leads the open-circuit voltage by 90 degrees, so it reverses at the
    voltage's peaks, a quarter and three quarters into each cycle.
    """
    quarter = 0.25 / frequency
    first = math.ceil(start / quarter - 1e-9)
    instants = [quarter * index for index in range(first, int(stop / quarter + 1e-9) + 1)
                if index % 2 == 1]
    if not instants:
        raise MeasurementError("no reversal of the source current in the window")
    return np.array([value_at(time, v_nvc, instant) - value_at(time, v_rail, instant)
                     for instant in instants])


def residue_share(ideal_rail, mean_rail, residue, source_conductance, resistance):
    """Share of the rail's deficit from the ideal bridge that the residue on Cp explains.

    Each half-cycle loses Cp times the residues at its start and at its end, so a mean
    residue r costs the rail 4 f Cp r of current, and the rail r g / (g + 1/RL).
    """
    deficit = ideal_rail - mean_rail
    if deficit <= 0:
        raise MeasurementError("the rail is not below the ideal bridge's")
    drop = residue * source_conductance / (source_conductance + 1.0 / resistance)
    return 100.0 * drop / deficit, drop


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
