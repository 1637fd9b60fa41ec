"""DEC settling after small input steps, code steps and the step from conduction."""

import sys

import numpy as np

from kustra import measure
from kustra.calibration import (RAIL_FRACTION, RAIL_RISE_US, CalibrationError, circuit,
                                environment_code)
from kustra.ngspice import command_setup, parse_measures, print_figures, run
from kustra.stdcell import CellError, load_inverter

# Settling that a search may rely on, the design value of the dec_settling row
SETTLE_LIMIT_US = 1.5

OVERDRIVES_MV = (0.5, 0.3, 0.2, 0.1, 0.05)
ROW_OVERDRIVE_MV = 0.5

# Trip search, VCAL down and up again, first about the rail, then slowly about the first trip
SWING_MV = 35.0
RAMP_RATE_MV_PER_US = 0.2
FINE_SWING_MV = 2.0
FINE_RATE_MV_PER_US = 0.02
RAMP_START_US = 60.0
RAMP_STEP_US = 0.5

# Steps
FIRST_STEP_US = 50.0
HOLD_US = 10.0
EDGE_US = 0.1
STEP_MAX_US = 0.05
END_BAND = 0.2


# Measurements

def crossing_after(time, signal, level, start, stop):
    """First time in [start, stop] at which signal crosses level, interpolated; None if none."""
    inside = (time >= start) & (time <= stop)
    index = np.flatnonzero(inside)
    if len(index) < 2:
        raise measure.MeasurementError(f"no samples between {start:g} and {stop:g} s")
    above = signal[index] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        return None
    first, second = index[changes[0]], index[changes[0] + 1]
    fraction = (level - signal[first]) / (signal[second] - signal[first])
    return float(time[first] + fraction * (time[second] - time[first]))


def settle_times(time, dec, vddc, steps, hold):
    """Settling of DEC after each step, in seconds, or None where DEC did not follow.

    steps lists (time of the step, level DEC must reach: 1 high or 0 low). DEC must stand on
    the expected side of half the rail before the step and cross it after, and must lie in the
    outer fifth of the rail at the end of the hold.
    """
    half = 0.5 * vddc
    results = []
    for step_time, level in steps:
        before = measure.value_at(time, dec, step_time)
        end = measure.value_at(time, dec, step_time + hold)
        crossing = crossing_after(time, dec, half, step_time, step_time + hold)
        started_opposite = (before < half) if level else (before > half)
        settled = (end > (1 - END_BAND) * vddc) if level else (end < END_BAND * vddc)
        if crossing is None or not started_opposite or not settled:
            results.append(None)
        else:
            results.append(crossing - step_time)
    return results


def trip_from_measures(values, vrail):
    """Static trip in V: the mean of the trips on the falling and the rising ramp."""
    if values["dec_start"] > 0.2 * vrail:
        raise CalibrationError("DEC was not low at the start of the falling ramp")
    if values["dec_turn"] < 0.8 * vrail:
        raise CalibrationError("DEC was not high at the turn of the ramp")
    if values["pg_turn"] < 0.8 * vrail:
        raise CalibrationError("PG was not held high")
    return 0.5 * (values["trip_down"] + values["trip_up"])


def figures(step_results, code_results, overdrive_results, limit=SETTLE_LIMIT_US):
    """settle_us over the row's steps and the code steps, and the smallest overdrive in time.

    overdrive_results maps each overdrive in mV to its settling times in us (None where DEC
    did not follow). A step that DEC did not follow leaves no figure.
    """
    row = list(step_results) + list(code_results)
    if not row or any(value is None for value in row):
        raise CalibrationError("DEC did not follow every step")
    in_time = [overdrive for overdrive, times in overdrive_results.items()
               if all(value is not None and value <= limit for value in times)]
    results = {"settle_us": max(row)}
    if in_time:
        results["min_overdrive_mv"] = min(in_time)
    return results


# Decks

def ramp_deck(header, netlist, vrail, code, centre, swing_mv, rate):
    """VCAL from centre + swing down to centre - swing and back, in calibration with the group on."""
    swing = swing_mv / 1e3
    duration = 2 * swing_mv / rate
    turn = RAMP_START_US + duration
    stop = turn + duration
    vcal = [(0, 0), (RAIL_RISE_US, centre + swing), (RAMP_START_US, centre + swing),
            (turn, centre - swing), (stop, centre + swing)]
    vnvc = [(0, 0), (RAIL_RISE_US, vrail)]
    half = vrail / 2
    lines = ["* KUSTRA DEC trip, VCAL down and up"]
    lines += circuit(header, netlist, vrail, vnvc, vcal, code)
    lines += [
        ".save v(csrc) v(dec) v(pg)",
        "",
        ".control",
        "set num_threads=1",
        "alter ecalc gain = 1",
        "alter ecalt gain = 1",
        f"tran 1u {stop:g}u 0 {RAMP_STEP_US:g}u",
        f"meas tran trip_down find v(csrc) when v(dec)={half:.6f} rise=1 from={RAMP_START_US:g}u",
        f"meas tran trip_up find v(csrc) when v(dec)={half:.6f} fall=1 from={turn:g}u",
        f"meas tran dec_start find v(dec) at={RAMP_START_US:g}u",
        f"meas tran dec_turn find v(dec) at={turn:g}u",
        f"meas tran pg_turn find v(pg) at={turn:g}u",
        ".endc",
        "",
        load_inverter(),
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_schedule(levels):
    """Times of the steps and the PWL points of a source that holds each level for HOLD_US."""
    points = [(0, levels[0])]
    times = []
    for index, level in enumerate(levels[1:]):
        step = FIRST_STEP_US + index * HOLD_US
        points += [(step, levels[index]), (step + EDGE_US, level)]
        times.append(step)
    stop = FIRST_STEP_US + (len(levels) - 1) * HOLD_US
    points.append((stop, levels[-1]))
    return times, points, stop


def overdrive_levels(trip, overdrive_mv):
    delta = overdrive_mv / 1e3
    # DEC high below the trip, so -, +, -, + gives low, high, low
    return [trip - delta, trip + delta, trip - delta, trip + delta]


# Step from conduction into calibration
# Conduction at 0.2 V overdrive, the slowest start: at 20 mV DEC settles 40 % sooner at tt
CONDUCT_MV = 200.0
CAL_RISE_US = 60.0
CAL_EDGE_US = 0.005
CLIMB_DELAY_US = 0.1
CLIMB_US = 1.0
CLAMP_MV = (200.0, 500.0)
CONDUCTION_HOLD_US = 40.0


def conduction_settle(time, dec, pg, vddc, start, stop, level):
    """Time from start to the last crossing of DEC through half the rail before stop, in s.

    PG must be low (pass device on) and DEC low just before start, and DEC must lie in the
    outer fifth of the rail on the side of level (1 high, 0 low) at stop. DEC that stays low
    for level 0 settles at once.
    """
    half = 0.5 * vddc
    before = start - 0.5e-6
    if measure.value_at(time, pg, before) > END_BAND * vddc:
        raise CalibrationError("PG was not low before CAL rose")
    if measure.value_at(time, dec, before) > END_BAND * vddc:
        raise CalibrationError("DEC was not low before CAL rose")
    end = measure.value_at(time, dec, stop)
    settled = (end > (1 - END_BAND) * vddc) if level else (end < END_BAND * vddc)
    if not settled:
        return None
    inside = (time >= start) & (time <= stop)
    above = dec[inside] > half
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        return None if level else 0.0
    index = np.flatnonzero(inside)
    first, second = index[changes[-1]], index[changes[-1] + 1]
    fraction = (half - dec[first]) / (dec[second] - dec[first])
    return float(time[first] + fraction * (time[second] - time[first]) - start)


def conduction_figures(results):
    """conduction_settle_us, the worst of (clamp, level) cases; every case must settle."""
    if not results or any(value is None for value in results.values()):
        raise CalibrationError("DEC did not settle after CAL rose from conduction")
    return {"conduction_settle_us": max(results.values())}


def conduction_deck(header, netlist, vrail, code, vcal_level, clamp_mv, data_name):
    """Comparator conducting (PG low), then CAL rises and VNVC climbs to clamp_mv above the rail."""
    conduct = vrail + CONDUCT_MV / 1e3
    climb = CAL_RISE_US + CLIMB_DELAY_US
    stop = CAL_RISE_US + CONDUCTION_HOLD_US
    vnvc = [(0, 0), (RAIL_RISE_US, conduct), (climb, conduct), (climb + CLIMB_US, vrail + clamp_mv / 1e3)]
    vcal = [(0, 0), (RAIL_RISE_US, vcal_level)]
    cal = [(0, 0), (CAL_RISE_US, 0), (CAL_RISE_US + CAL_EDGE_US, vrail)]
    lines = ["* KUSTRA DEC settling after CAL rises from conduction"]
    lines += circuit(header, netlist, vrail, vnvc, vcal, code, cal=cal)
    lines += [".save v(dec) v(pg) v(vrail)", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"tran 0.01u {stop:g}u 0 {STEP_MAX_US:g}u",
              f"wrdata {data_name} v(dec) v(pg) v(vrail)",
              ".endc", "", load_inverter(), ".end", ""]
    return "\n".join(lines), stop


def read_conduction(path, stop_us, level):
    table = measure.load_table(path)
    time = measure.column(table, "time")
    dec = measure.column(table, "v(dec)")
    pg = measure.column(table, "v(pg)")
    vddc = float(np.median(measure.column(table, "v(vrail)")))
    return conduction_settle(time, dec, pg, vddc, CAL_RISE_US * 1e-6, stop_us * 1e-6, level)


STEP_DEC = (0, 1, 0)
CODE_SEQUENCE = (0, 15, 0)
CODE_DEC = (1, 0)


def step_control(stop, data_name):
    """Calibration with the group on, DEC and the rail written for the settling times."""
    return [".save v(dec) v(vrail)", "", ".control", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", "alter ecalc gain = 1",
            "alter ecalt gain = 1",
            f"tran 0.01u {stop:g}u 0 {STEP_MAX_US:g}u",
            f"wrdata {data_name} v(dec) v(vrail)",
            ".endc", "", load_inverter(), ".end", ""]


def step_deck(header, netlist, vrail, code, levels, data_name):
    """VCAL held at each of levels in turn, calibration mode with the group on."""
    _, points, stop = step_schedule(levels)
    vnvc = [(0, 0), (RAIL_RISE_US, vrail)]
    vcal = [(0, 0), (RAIL_RISE_US, levels[0])] + points[1:]
    lines = ["* KUSTRA DEC settling after VCAL steps"]
    lines += circuit(header, netlist, vrail, vnvc, vcal, code)
    lines += step_control(stop, data_name)
    return "\n".join(lines)


def code_deck(header, netlist, vrail, data_name):
    """Code steps 0, 15, 0 through the CODE inputs with AUTO high and VCAL on the rail."""
    times, _, stop = step_schedule(list(CODE_SEQUENCE))
    code_points = []
    for bit in range(4):
        levels = [vrail * ((value >> bit) & 1) for value in CODE_SEQUENCE]
        _, bit_points, _ = step_schedule(levels)
        code_points.append([(0, 0), (RAIL_RISE_US, levels[0])] + bit_points[1:])
    vnvc = [(0, 0), (RAIL_RISE_US, vrail)]
    vcal = [(0, 0), (RAIL_RISE_US, vrail)]
    lines = ["* KUSTRA DEC settling after code steps"]
    lines += circuit(header, netlist, vrail, vnvc, vcal, 0, auto_code=code_points)
    lines += step_control(stop, data_name)
    return "\n".join(lines), times


def read_steps(path, times, levels):
    table = measure.load_table(path)
    time = measure.column(table, "time")
    dec = measure.column(table, "v(dec)")
    vddc = float(np.median(measure.column(table, "v(vrail)")))
    return settle_times(time, dec, vddc, list(zip([t * 1e-6 for t in times], levels)),
                        HOLD_US * 1e-6)


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()
        code = environment_code()
        work_dir.mkdir(parents=True, exist_ok=True)
        vrail = RAIL_FRACTION * vdd

        trip = vrail
        names = ["trip_down", "trip_up", "dec_start", "dec_turn", "pg_turn"]
        for name, swing, rate in (("dec_trip", SWING_MV, RAMP_RATE_MV_PER_US),
                                  ("dec_trip_fine", FINE_SWING_MV, FINE_RATE_MV_PER_US)):
            path = work_dir / f"{name}.sp"
            path.write_text(ramp_deck(header, netlist, vrail, code, trip, swing, rate))
            text, cpu = run(path, work_dir / f"{name}.log")
            trip = trip_from_measures(parse_measures(text, names), vrail)
            print(f"code {code}: VCAL ramps of {swing:g} mV at {rate:g} mV/us put the trip at "
                  f"{1e3 * (trip - vrail):.3f} mV above the rail, ngspice cpu {cpu:.1f} s", flush=True)

        overdrive_results = {}
        for index, overdrive in enumerate(OVERDRIVES_MV):
            levels = overdrive_levels(trip, overdrive)
            times, _, _ = step_schedule(levels)
            name = f"dec_step_{index}"
            path = work_dir / f"{name}.sp"
            path.write_text(step_deck(header, netlist, vrail, code, levels, f"{name}.dat"))
            _, cpu = run(path, work_dir / f"{name}.log")
            settled = read_steps(work_dir / f"{name}.dat", times, STEP_DEC)
            overdrive_results[overdrive] = [None if value is None else 1e6 * value for value in settled]
            shown = ", ".join("none" if value is None else f"{value:.3f}"
                              for value in overdrive_results[overdrive])
            print(f"VCAL steps of {overdrive:g} mV about the trip: settling {shown} us, "
                  f"ngspice cpu {cpu:.1f} s", flush=True)

        deck, code_times = code_deck(header, netlist, vrail, "dec_code.dat")
        path = work_dir / "dec_code.sp"
        path.write_text(deck)
        _, cpu = run(path, work_dir / "dec_code.log")
        code_results = [None if value is None else 1e6 * value
                        for value in read_steps(work_dir / "dec_code.dat", code_times, CODE_DEC)]
        shown = ", ".join("none" if value is None else f"{value:.3f}" for value in code_results)
        print(f"code steps 0, 15, 0: settling {shown} us, ngspice cpu {cpu:.1f} s", flush=True)

        results = figures(overdrive_results[ROW_OVERDRIVE_MV], code_results, overdrive_results)

        # Step from conduction at the resolved overdrive, DEC high below the trip
        if "min_overdrive_mv" not in results:
            raise CalibrationError("no overdrive settles in time, so the step from conduction has no level")
        overdrive = results["min_overdrive_mv"] / 1e3
        conduction = {}
        for clamp in CLAMP_MV:
            for level, vcal_level in ((1, trip - overdrive), (0, trip + overdrive)):
                name = f"dec_conduction_{clamp:g}_{'high' if level else 'low'}"
                deck, stop = conduction_deck(header, netlist, vrail, code, vcal_level, clamp,
                                             f"{name}.dat")
                path = work_dir / f"{name}.sp"
                path.write_text(deck)
                _, cpu = run(path, work_dir / f"{name}.log")
                settled = read_conduction(work_dir / f"{name}.dat", stop, level)
                conduction[(clamp, level)] = None if settled is None else 1e6 * settled
                shown = "none" if settled is None else f"{1e6 * settled:.3f} us"
                print(f"CAL from conduction, VNVC {clamp:g} mV above the rail, VCAL "
                      f"{1e3 * (vcal_level - trip):+.3f} mV from the trip: DEC settles in {shown}, "
                      f"ngspice cpu {cpu:.1f} s", flush=True)
        results.update(conduction_figures(conduction))
    except (CalibrationError, CellError, measure.MeasurementError) as error:
        print(f"dec_step failed: {error}".replace("=", " "), file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
