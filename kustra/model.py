"""Rectifier steady-state model."""

import argparse
import bisect
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SOURCE_OHM = 100.0
STEPS_PER_HALF_CYCLE = 6000
RAIL_TOLERANCE_V = 1e-7

# Parameter file: name, unit, and the axis of a table (None for a single value)
PARAMETERS = {
    "r_nvc": ("ohm", "drive_v"),
    "i_leak": ("uA", "drive_v"),
    "r_pass": ("ohm", "drive_v"),
    "v_on": ("mV", None),
    "v_off": ("mV", None),
    "t_on": ("us", "slope_mv_per_us"),
    "t_off": ("us", "slope_mv_per_us"),
    "iq_vrec": ("uA", None),
    "iq_vddc": ("uA", None),
    "q_gate": ("pC", None),
}
SCALE = {"ohm": 1.0, "mV": 1e-3, "us": 1e-6, "uA": 1e-6, "pC": 1e-12}


class ModelError(Exception):
    pass


@dataclass
class Table:
    """A value against a drive voltage or an input slope, linear between points, held beyond."""
    at: tuple
    value: tuple

    def __call__(self, point):
        index = bisect.bisect_right(self.at, point)
        if index == 0:
            return self.value[0]
        if index == len(self.at):
            return self.value[-1]
        low, high = self.at[index - 1], self.at[index]
        fraction = (point - low) / (high - low)
        return self.value[index - 1] + fraction * (self.value[index] - self.value[index - 1])


@dataclass
class Parameters:
    r_nvc: Table
    i_leak: Table
    r_pass: Table
    v_on: float
    v_off: float
    t_on: float
    t_off: float
    iq_vrec: float
    iq_vddc: float
    q_gate: float


@dataclass
class Result:
    amplitude: float
    frequency: float
    rail_v: float
    ripple_v: float
    pce_pct: float
    output_ratio_pct: float
    reverse_charge_pct: float
    reverse_static_pct: float
    reverse_timing_pct: float
    on_deg: float
    off_deg: float
    turnon_lag_us: float
    turnoff_current_ma: float
    peak_current_ma: float
    pulses: int


# Parameter file

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name}: value is not finite")
    return float(value)


def _entry(name, entry):
    unit, axis = PARAMETERS[name]
    if not isinstance(entry, dict):
        raise ModelError(f"{name} is not a table")
    if entry.get("unit") != unit:
        raise ModelError(f"{name}: unit must be {unit}, found {entry.get('unit')!r}")
    if not isinstance(entry.get("bench"), str) or not entry["bench"].strip():
        raise ModelError(f"{name}: no bench named")
    scale = SCALE[unit]
    if axis is None:
        value = _number(name, entry.get("value")) * scale
        if value < 0 and unit != "mV":
            raise ModelError(f"{name} must not be negative")
        return value

    points = entry.get(axis)
    values = entry.get("value")
    if not isinstance(points, list) or not isinstance(values, list):
        raise ModelError(f"{name}: {axis} and value must be lists")
    if len(points) != len(values) or not points:
        raise ModelError(f"{name}: {axis} and value differ in length")
    points = [_number(name, point) for point in points]
    values = [_number(name, value) * scale for value in values]
    if any(high <= low for low, high in zip(points, points[1:])):
        raise ModelError(f"{name}: {axis} must rise")
    if any(value < 0 for value in values) or (unit == "ohm" and 0 in values):
        raise ModelError(f"{name}: values must be positive")
    return Table(tuple(points), tuple(values))


def parse_parameters(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"parameter file is not TOML: {error}") from None
    missing = [name for name in PARAMETERS if name not in data]
    if missing:
        raise ModelError("missing parameters: " + " ".join(missing))
    unknown = [name for name in data if name not in PARAMETERS and name != "corner"]
    if unknown:
        raise ModelError("unknown parameters: " + " ".join(unknown))
    return Parameters(**{name: _entry(name, data[name]) for name in PARAMETERS})


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    return parse_parameters(text)


def format_parameters(entries, corner=None):
    """TOML text of {name: (value or (points, values), bench)} in the file's units."""
    lines = []
    if corner:
        lines += [f'corner = "{corner}"', ""]
    for name, (unit, axis) in PARAMETERS.items():
        value, bench = entries[name]
        lines.append(f"[{name}]")
        lines.append(f'unit = "{unit}"')
        lines.append(f'bench = "{bench}"')
        if axis:
            points, values = value
            lines.append(f"{axis} = [" + ", ".join(f"{point:.6g}" for point in points) + "]")
            lines.append("value = [" + ", ".join(f"{item:.6g}" for item in values) + "]")
        else:
            lines.append(f"value = {value:.6g}")
        lines.append("")
    return "\n".join(lines)


# One half-cycle

def half_cycle(parameters, amplitude, frequency, rload, cload, rail_start, steps):
    """March the rail over one half-cycle of the source, from its zero crossing.

    The source e = A sin(wt) sees 100 ohm, the NVC and the pass device in series while PG is
    low. The comparator asks for turn-on once e - VREC reaches v_on with PG high, and for
    turn-off once the pass device's drop i r_pass falls back through v_off, each acted on
    after a delay that depends on how fast the comparator's input moves. The bias, trim and
    comparator draw their quiescent current from the rail, and each pulse takes q_gate from
    it. The NVC's leakage loads the source alone.
    """
    period = 0.5 / frequency
    dt = period / steps
    omega = 2 * math.pi * frequency
    r_pass = parameters.r_pass(rail_start)
    r_series = SOURCE_OHM + parameters.r_nvc(rail_start) + r_pass
    iq = parameters.iq_vrec + parameters.iq_vddc

    def source_slope(time):
        return 1e-3 * amplitude * omega * abs(math.cos(omega * time))

    rail = rail_start
    terminal = 0.0
    on = False
    armed = False
    pending = None
    crossed = None
    record = {"lag": None, "on": None, "off": None, "turnoff_current": None, "pulses": 0}
    energy_in = energy_load = 0.0
    forward = reverse_static = reverse_timing = 0.0
    rail_sum = 0.0
    rail_min = rail_max = rail
    peak = 0.0

    for step in range(steps):
        time = (step + 0.5) * dt
        source = amplitude * math.sin(omega * time)

        # Comparator decisions
        overdrive = source - rail
        if crossed is None and overdrive >= 0:
            crossed = time
        if pending is not None and time >= pending[1]:
            on = pending[0]
            pending = None
            if on:
                armed = False
                record["pulses"] += 1
                if record["on"] is None:
                    record["on"] = time
                    record["lag"] = time - crossed if crossed is not None else None
            else:
                record["off"] = time
                record["turnoff_current"] = (source - rail) / r_series
                rail -= parameters.q_gate / cload

        # NVC resistance at the terminal voltage of the step before, which drives its gates
        if on:
            r_series = SOURCE_OHM + parameters.r_nvc(terminal) + r_pass
            current = (source - rail) / r_series
        else:
            current = 0.0
        terminal = source - current * SOURCE_OHM
        drop = current * r_pass
        if pending is None:
            if not on and overdrive >= parameters.v_on:
                pending = (True, time + parameters.t_on(source_slope(time)))
            elif on:
                if drop > parameters.v_off:
                    armed = True
                elif armed or current < 0:
                    slope = source_slope(time) * r_pass / r_series
                    pending = (False, time + parameters.t_off(slope))

        # Rail charge and energy
        pin = current - parameters.iq_vrec
        if pin >= 0:
            forward += pin * dt
        elif on:
            reverse_timing -= pin * dt
        else:
            reverse_static -= pin * dt

        # NVC leakage loads the source alone
        supplied = current + parameters.i_leak(source)
        energy_in += (source - supplied * SOURCE_OHM) * supplied * dt
        peak = max(peak, current)
        charging = (current - rail / rload - iq) / cload
        rail_next = rail + charging * dt
        energy_load += 0.5 * (rail * rail + rail_next * rail_next) / rload * dt
        rail_sum += 0.5 * (rail + rail_next) * dt
        rail = rail_next
        rail_min = min(rail_min, rail)
        rail_max = max(rail_max, rail)

    if on or pending is not None:
        raise ModelError("the pass device still conducts at the end of the half-cycle")
    return rail, {
        "period": period, "energy_in": energy_in, "energy_load": energy_load,
        "forward": forward, "reverse_static": reverse_static,
        "reverse_timing": reverse_timing, "rail_mean": rail_sum / period,
        "ripple": rail_max - rail_min, "peak": peak, **record}


# Periodic steady state

def solve(parameters, amplitude, frequency, rload, cload, steps=STEPS_PER_HALF_CYCLE):
    """Rail at which a half-cycle returns to its start, by bisection with secant steps."""
    if min(amplitude, frequency, rload, cload) <= 0:
        raise ModelError("amplitude, frequency, load and capacitor must be positive")

    def gap(rail):
        return half_cycle(parameters, amplitude, frequency, rload, cload, rail, steps)[0] - rail

    # Search above a tenth of the amplitude, where every half-cycle ends with the device off
    low, high = 0.1 * amplitude, amplitude
    gap_low, gap_high = gap(low), gap(high)
    if gap_low < 0 or gap_high > 0:
        raise ModelError("no steady state between a tenth of the amplitude and the amplitude")
    for _ in range(100):
        if high - low < RAIL_TOLERANCE_V:
            break
        guess = high - gap_high * (high - low) / (gap_high - gap_low)
        if not low + 0.05 * (high - low) < guess < high - 0.05 * (high - low):
            guess = 0.5 * (low + high)
        value = gap(guess)
        if value > 0:
            low, gap_low = guess, value
        else:
            high, gap_high = guess, value
    rail = 0.5 * (low + high)

    # Refuse a rail below the on-resistance tables, where the comparator may not run at all
    lowest = max(parameters.r_nvc.at[0], parameters.r_pass.at[0])
    if rail < lowest:
        raise ModelError(f"the rail settles at {rail:.3f} V, below the on-resistance tables, "
                         f"which start at {lowest:g} V")
    _, cycle = half_cycle(parameters, amplitude, frequency, rload, cload, rail, steps)
    return result_of(cycle, amplitude, frequency, rail)


def result_of(cycle, amplitude, frequency, rail):
    energy_in = cycle["energy_in"]
    if energy_in <= 0:
        raise ModelError("no input energy in the steady state")
    forward = cycle["forward"]
    if forward <= 0:
        raise ModelError("no forward charge in the steady state")
    reverse = cycle["reverse_static"] + cycle["reverse_timing"]
    half_period = cycle["period"]
    degrees = 180.0 / half_period

    def angle(time):
        return time * degrees if time is not None else float("nan")

    return Result(
        amplitude=amplitude, frequency=frequency, rail_v=rail, ripple_v=cycle["ripple"],
        pce_pct=100.0 * cycle["energy_load"] / energy_in,
        output_ratio_pct=100.0 * cycle["rail_mean"] / amplitude,
        reverse_charge_pct=100.0 * reverse / forward,
        reverse_static_pct=100.0 * cycle["reverse_static"] / forward,
        reverse_timing_pct=100.0 * cycle["reverse_timing"] / forward,
        on_deg=angle(cycle["on"]), off_deg=angle(cycle["off"]),
        turnoff_current_ma=(1e3 * cycle["turnoff_current"]
                            if cycle["turnoff_current"] is not None else float("nan")),
        turnon_lag_us=1e6 * cycle["lag"] if cycle["lag"] is not None else float("nan"),
        peak_current_ma=1e3 * cycle["peak"], pulses=cycle["pulses"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steady state of the KUSTRA model.")
    parser.add_argument("parameters", help="parameter file that the model bench wrote")
    parser.add_argument("--amplitude", type=float, default=1.5)
    parser.add_argument("--frequency", type=float, default=3.2e3)
    parser.add_argument("--rload", type=float, default=5.5e3)
    parser.add_argument("--cload", type=float, default=2e-6)
    arguments = parser.parse_args(argv)
    try:
        parameters = load_parameters(arguments.parameters)
        result = solve(parameters, arguments.amplitude, arguments.frequency,
                       arguments.rload, arguments.cload)
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in vars(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
