"""Trim search replayed in the chip's sequence."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kustra import measure, trim
from kustra.dec_step import crossing_after
from kustra.ngspice import SimulationError, command_setup, print_figures, run
from kustra.stdcell import CellError, load_inverter

BITS = (8, 4, 2, 1)
NOMINAL_CODE = trim.NOMINAL_CODE

# Code contract, in CLK periods from the edge on which CAL rises with code 8
FIRST_SAMPLE_PERIODS = 8
TRIAL_PERIODS = 4
SYNCHRONISER_PERIODS = 2
START_LATENCY_PERIODS = 3

# Oscillator frequencies on a 0.9 V and a 1.8 V rail (kHz), from the osc bench run
# signoff sim signoff/kustra.toml osc --corner tt,ss_cold,ff_hot,sf_hot --at rail=0.9,1.8
# The search runs at the higher of the two, its fastest clock. Replace with the next oscillator.
OSC_FREQUENCIES_KHZ = {
    "tt": (200.1, 188.4),
    "ss_cold": (181.0, 153.5),
    "ff_hot": (229.3, 251.1),
    "sf_hot": (258.8, 222.7),
}

# Overdrive that DEC resolves by the contract's read time, two periods (at least 7.7 us) after a
# code change: 0.05 mV steps, the smallest that the bench tries, settle within 3.4 us at every
# corner and code in signoff sim signoff/kustra.toml dec_step --corner tt,ss_cold,ff_hot,sf_hot
RESOLVED_OVERDRIVE_MV = {"tt": 0.05, "ss_cold": 0.05, "ff_hot": 0.05, "sf_hot": 0.05}

# Harvester and rail
FREQUENCY_HZ = 12.8e3

# Rail held below the calibration bench's 0.9 x vdd: at tt with no mismatch a 1.35 V rail leaves
# the NVC 140 mV above it at 12.8 kHz, short of the turn-on threshold, so the pass device never
# turns on and no search could start. 0.88 x vdd is the headline bench's rail.
RAIL_FRACTION = 0.88
SOURCE_OHMS = 100
LEAK_OHMS = 1e9
OPERATION_CYCLES = 1
RAIL_RISE_US = 10.0
TRIAL_STEP_US = 0.1

# Logic inputs: standard-cell edges through a driver's resistance
EDGE_NS = 2.0
PIN_OHMS = 1000

# Bench switches: VNVC forced and VCAL driven only outside the search
OPEN_OHMS = 1e12
CLOSED_OHMS = 1e-3
VCAL_OHMS = 100

# Static trips: VCAL down and up about the rail, group on
TRIP_SWING_MV = 3.0
TRIP_RATE_MV_PER_US = 0.02
TRIP_RAMP_START_US = 60.0
TRIP_STEP_US = 0.5

# Wire loads of the top cell on the nodes that the bench builds outside it
WIRE_LOADS = ("cinp inp 0 150f", "cinn inn 0 150f", "cvnvc vnvc 0 200f", "cpg pg 0 30f",
              "cvmax vmax 0 20f")

DEC_LOAD = ("xload dec nload vrail 0 load_inverter", "cdec dec 0 20f")

SearchError = SimulationError

SEARCH_CODE_LINE = re.compile(r"^\s*search_code\s*=\s*(\d+)\s*$", re.MULTILINE)
TRIAL_LINE = re.compile(r"^\s*(dec|pg|ready|vnvc|pgcal|pgfall)_c(\d+)\s*=\s*(\S+)", re.MULTILINE)
SUFFIXES = {"k": 1e3, "meg": 1e6, "": 1.0}


# Contract

def trial_edges(index):
    """CLK edges, counted from CAL's rise, at which trial index puts its code and samples DEC."""
    if not 0 <= index < len(BITS):
        raise ValueError(f"no trial {index}")
    if index == 0:
        return 0, FIRST_SAMPLE_PERIODS
    code = FIRST_SAMPLE_PERIODS + SYNCHRONISER_PERIODS + (index - 1) * TRIAL_PERIODS
    return code, code + TRIAL_PERIODS - SYNCHRONISER_PERIODS


def done_edge():
    return trial_edges(len(BITS) - 1)[1] + SYNCHRONISER_PERIODS


def clock_period_us(corner):
    if corner not in OSC_FREQUENCIES_KHZ:
        raise SearchError(f"no oscillator frequency for corner {corner}")
    return 1e3 / max(OSC_FREQUENCIES_KHZ[corner])


def resolved_overdrive_mv(corner):
    if corner not in RESOLVED_OVERDRIVE_MV:
        raise SearchError(f"no resolved overdrive for corner {corner}")
    return RESOLVED_OVERDRIVE_MV[corner]


# Search rule

def trials(decide):
    """Successive approximation, MSB first: a trial bit stays while DEC reads low."""
    code = 0
    visited = []
    for bit in BITS:
        trial = code | bit
        high = decide(trial)
        visited.append((trial, high))
        if not high:
            code = trial
    return code, visited


def landing(offsets, shift_mv):
    """Code that the search lands on when DEC is high exactly where the offset exceeds the shift."""
    code, _ = trials(lambda trial: offsets[trial] > shift_mv)
    return code


def checked_trips(code):
    """Codes whose static trip must lie below the rail (-1) or above it (+1) for this landing.

    Code 0 is the floor of the search and is never tried, so only code 1 must lie above.
    Code 15 has no code above it, so only code 15 must lie below.
    """
    checks = []
    if code > 0:
        checks.append((code, -1))
    if code < 15:
        checks.append((code + 1, 1))
    return checks


def disagreement(code, trips, overdrive_mv):
    """1 where a static trip lies beyond the resolved overdrive on the wrong side of the rail.

    trips maps a code to its trip in mV above the rail, with the group on, or to +inf or
    -inf where DEC stayed high or low over the whole ramp.
    """
    for checked, side in checked_trips(code):
        if checked not in trips:
            raise SearchError(f"no static trip for code {checked}")
        trip = trips[checked]
        if math.isnan(trip):
            raise SearchError(f"static trip of code {checked} is not a number")
        if side * trip < -overdrive_mv:
            return 1
    return 0


def levels(code):
    return [(code >> bit) & 1 for bit in range(4)]


# Deck

def frequency_hz():
    text = os.environ.get("SIGNOFF_FREQ")
    if text is None:
        return FREQUENCY_HZ
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*(k|meg|)\s*(hz)?\s*", text.lower())
    if not match:
        raise SearchError(f"frequency {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if not value > 0:
        raise SearchError(f"frequency {text!r} is not positive")
    return value


def operation_start_us(frequency):
    return RAIL_RISE_US + OPERATION_CYCLES * 1e6 / frequency


def trip_times():
    leg = 2 * TRIP_SWING_MV / TRIP_RATE_MV_PER_US
    turn = TRIP_RAMP_START_US + leg
    return TRIP_RAMP_START_US, turn, turn + leg


def segment_count():
    return len(BITS) + 2


def code_edges():
    """Edges at which CODE changes: the first trial with CAL, each later trial, and DONE."""
    return [trial_edges(index)[0] for index in range(len(BITS))] + [done_edge()]


def pin_sources(vrail):
    """CAL and CODE drivers: PWL levels from parameters, 2 ns edges at the contract's edges."""
    edge = EDGE_NS * 1e-9
    lines = [f"vcal_driver cal_driver 0 pwl(0 0 {{tcal}} 0 {{tcal+{edge:g}}} {vrail:.6f} "
             f"{{calfall}} {vrail:.6f} {{calfall+{edge:g}}} 0)",
             f"rcal_pin cal_driver cal {PIN_OHMS}"]
    for bit in range(4):
        points = [f"0 {{code{bit}_0}}"]
        for segment, clock in enumerate(code_edges(), start=1):
            at = f"tcal+{clock}*period"
            points.append(f"{{{at}}} {{code{bit}_{segment - 1}}}")
            points.append(f"{{{at}+{edge:g}}} {{code{bit}_{segment}}}")
        lines += [f"vcode{bit}_driver code{bit}_driver 0 pwl({' '.join(points)})",
                  f"rcode{bit} code{bit}_driver code{bit} {PIN_OHMS}"]
    return lines


def code_parameters(codes, vrail):
    """Pin levels of each segment: nominal code, the four trials and the result."""
    return {f"code{bit}_{segment}": vrail * levels(code)[bit]
            for segment, code in enumerate(codes) for bit in range(4)}


def search_parameters(vdd, vrail, codes):
    parameters = {"hamp": vdd, "hoff": 0.0, "rforce": OPEN_OHMS, "rtie": CLOSED_OHMS,
                  "rvcal": OPEN_OHMS, "calfall": 2.0}
    for name in ("force_high", "force_start", "force_stop", "vcal_high", "vcal_low"):
        parameters[name] = vrail
    parameters.update(code_parameters(codes, vrail))
    return parameters


def operation_parameters(vdd, vrail, code):
    """VNVC forced on the trim bench's ramp, CAL low, harvester parked on the rail."""
    parameters = search_parameters(vdd, vrail, [code] * segment_count())
    parameters.update({"hamp": 0.0, "hoff": vrail, "rforce": CLOSED_OHMS, "tcal": 1.0,
                       "force_high": vrail + trim.CONDUCT_MV / 1e3,
                       "force_start": vrail + trim.RAMP_START_MV / 1e3,
                       "force_stop": vrail + trim.RAMP_STOP_MV / 1e3})
    return parameters


def trip_parameters(vdd, vrail, code):
    """CAL high from the rail's rise, VNVC on the rail, VCAL ramped through 100 ohm."""
    parameters = search_parameters(vdd, vrail, [code] * segment_count())
    parameters.update({"hamp": 0.0, "hoff": vrail, "rforce": CLOSED_OHMS, "rtie": OPEN_OHMS,
                       "rvcal": VCAL_OHMS, "tcal": RAIL_RISE_US * 1e-6,
                       "vcal_high": vrail + TRIP_SWING_MV / 1e3,
                       "vcal_low": vrail - TRIP_SWING_MV / 1e3})
    return parameters


def alter_lines(parameters, tcal=None):
    lines = [f"alterparam {name} = {value:.9g}" for name, value in parameters.items()]
    if tcal is not None:
        lines.append(f"alterparam tcal = {tcal}")
    return lines + ["reset"]


def decided_codes(history, trial):
    """Segment codes for a trial's transient: nominal, the trials so far, then held."""
    codes = [NOMINAL_CODE] + list(history) + [trial]
    return codes + [trial] * (segment_count() - len(codes))


def trial_lines(context, history, kept, depth):
    """Nested ngspice blocks: one transient a trial from t = 0, the branch taken on DEC."""
    vdd, vrail, period, operation, half = context
    trial = kept | BITS[depth]
    _, sample = trial_edges(depth)
    parameters = search_parameters(vdd, vrail, decided_codes(history, trial))
    lines = [f"* Trial {depth + 1}, code {trial}"]
    lines += alter_lines(parameters, tcal="$tcal")
    lines += [
        f"let stop_time = $tcal + {sample + 0.5} * {period:g}e-6",
        f"tran {TRIAL_STEP_US:g}u $&stop_time 0 {TRIAL_STEP_US:g}u",
        f"let read_time = $tcal + {sample} * {period:g}e-6",
        f"meas tran dec_c{trial} find v(dec) at=$&read_time",
        f"meas tran pg_c{trial} find v(pg) at=$&read_time",
        f"meas tran ready_c{trial} find v(ready) at=$tcal",
        f"meas tran vnvc_c{trial} find v(vnvc) at=$&read_time",
        f"meas tran pgcal_c{trial} find v(pg) at=$tcal",
        f"meas tran pgfall_c{trial} when v(pg)={half:.6f} fall=1 from={operation:g}u",
        f"if dec_c{trial} < {half:.6f}",
        "destroy all",
    ]
    lines += branch_lines(context, history + [trial], trial, depth)
    lines += ["else", "destroy all"]
    lines += branch_lines(context, history + [trial], kept, depth)
    lines.append("end")
    return lines


def branch_lines(context, history, kept, depth):
    if depth + 1 == len(BITS):
        return landing_lines(context, kept)
    return trial_lines(context, history, kept, depth + 1)


def landing_lines(context, code):
    """Offset in operation at the chosen code, then the static trips that judge the landing."""
    vdd, vrail, _, _, half = context
    start_us, stop_us = trim.ramp_times()
    lines = [f"echo search_code = {code}", "* Offset in operation"]
    lines += alter_lines(operation_parameters(vdd, vrail, code))
    lines += [
        f"tran 1u {stop_us:g}u 0 {trim.MAX_STEP_US:g}u",
        f"meas tran trip find v(vnvc) when v(pg)={half:.6f} rise=1 from={start_us:g}u",
        f"meas tran pg_start find v(pg) at={start_us:g}u",
        f"meas tran ready_start find v(ready) at={start_us:g}u",
        "destroy all",
    ]
    _, _, trip_stop = trip_times()
    for checked, _ in checked_trips(code):
        lines.append(f"* Static trip, code {checked}")
        lines += alter_lines(trip_parameters(vdd, vrail, checked))
        lines += [f"tran {TRIP_STEP_US:g}u {trip_stop:g}u 0 {TRIP_STEP_US:g}u",
                  f"wrdata {trip_file(checked)} v(csrc) v(dec) v(pg)",
                  "destroy all"]
    return lines


def trip_file(code):
    return f"static_trip_c{code}.dat"


def build_deck(header, netlist, vdd, corner, frequency=FREQUENCY_HZ):
    vrail = RAIL_FRACTION * vdd
    half = vrail / 2
    period = clock_period_us(corner)
    operation = operation_start_us(frequency)
    probe_stop = operation + 0.6e6 / frequency
    force_rise, force_hold = RAIL_RISE_US, RAIL_RISE_US + trim.SETTLE_US
    start_us, stop_us = trim.ramp_times()
    ramp_start, turn, trip_stop = trip_times()

    defaults = search_parameters(vdd, vrail, [NOMINAL_CODE] * segment_count())
    defaults.update({"tcal": 1.0, "period": period * 1e-6})

    lines = [
        "* KUSTRA trim search replayed in the chip's sequence",
        f".include {header}",
        f".include {netlist}",
        "",
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in defaults.items()),
        "",
        "* Rail (VREC and VDDC) held as in the calibration bench",
        f"vrail vrail 0 pwl(0 0 {RAIL_RISE_US:g}u {vrail:.6f})",
        "",
        "* Floating harvester through 100 ohm",
        f"vsrc src inn sin({{hoff}} {{hamp}} {frequency:g})",
        f"rsrc src inp {SOURCE_OHMS}",
        f"rleak inn 0 {LEAK_OHMS:g}",
        "",
        "* VNVC forced for the operating ramp and the static trips, open during the search",
        f"vforce force 0 pwl(0 0 {force_rise:g}u {{force_high}} {force_hold:g}u {{force_high}} "
        f"{start_us:g}u {{force_start}} {stop_us:g}u {{force_stop}})",
        "rforce force vnvc {rforce}",
        "",
        "* VCAL tied to the rail during the search, ramped through 100 ohm for the static trips",
        "rtie vrail vcal {rtie}",
        f"vcsrc csrc 0 pwl(0 0 {RAIL_RISE_US:g}u {{vcal_high}} {ramp_start:g}u {{vcal_high}} "
        f"{turn:g}u {{vcal_low}} {trip_stop:g}u {{vcal_high}})",
        "rvcal csrc vcal {rvcal}",
        "",
        "* CAL and CODE as standard-cell outputs",
        *pin_sources(vrail),
        "",
        "* Blocks as on chip, trim from CODE (AUTO high)",
        "xnvc inp inn vnvc 0 kustra_nvc",
        "xpass vnvc vrail pg vmax kustra_active_diode",
        "xsub_bias vnvc vrail vmax kustra_sub_bias",
        "xbias vrail nbias ready 0 kustra_bias",
        "xtrim vrail nbias 0 0 0 0 ita itb 0 vrail cal code0 code1 code2 code3 kustra_trim",
        "xcomp vnvc vrail vrail nbias ready ita itb pg 0 cal vcal dec kustra_comparator",
        *WIRE_LOADS,
        *DEC_LOAD,
        "",
        ".save v(pg) v(vnvc) v(ready) v(dec) v(csrc)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* Operation until the first turn-on after one harvester cycle",
        f"tran {TRIAL_STEP_US:g}u {probe_stop:g}u 0 {TRIAL_STEP_US:g}u",
        f"meas tran pg_fall when v(pg)={half:.6f} fall=1 from={operation:g}u",
        f"meas tran ready_probe find v(ready) at={operation:g}u",
        f"let cal_time = pg_fall + {START_LATENCY_PERIODS} * {period:g}e-6",
        "* Pass CAL's time on as a variable, which keeps six digits (10 ns at 800 Hz)",
        'set tcal = "$&cal_time"',
        "echo cal_rise = $tcal",
        "destroy all",
    ]
    lines += trial_lines((vdd, vrail, period, operation, half), [], 0, 0)
    lines += [".endc", "", load_inverter(), ".end", ""]
    return "\n".join(lines), vrail


# Log

def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SearchError(f"{name} is not finite")
    return value


def single_value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise SearchError(f"expected one {name} line, found {len(found)}")
    return number(found[0], name)


def read_log(text, vrail):
    """Chosen code, trials and offset at the chosen code from an ngspice log.

    Each trial comes back as (code, DEC high, DEC in V, VNVC over the rail in V, PG low at
    CAL's rise).
    """
    found = [int(match) for match in SEARCH_CODE_LINE.findall(text)]
    if len(found) != 1:
        raise SearchError(f"expected one search_code line, found {len(found)}")
    pg_fall = single_value(text, "pg_fall")
    if single_value(text, "ready_probe") < 0.5 * vrail:
        raise SearchError("READY was low after the first harvester cycle")
    cal_rise = single_value(text, "cal_rise")

    readings = {}
    for kind, code, value in TRIAL_LINE.findall(text):
        if (kind, int(code)) in readings:
            raise SearchError(f"{kind}_c{code} printed twice")
        readings[(kind, int(code))] = number(value, f"{kind}_c{code}")

    # Replay the search on the printed decisions
    def decide(trial):
        for kind in ("dec", "pg", "ready", "vnvc", "pgcal", "pgfall"):
            if (kind, trial) not in readings:
                raise SearchError(f"no {kind} reading for trial code {trial}")
        if readings[("ready", trial)] < 0.5 * vrail:
            raise SearchError(f"trial code {trial}: READY was low when CAL rose")
        if readings[("pg", trial)] < 0.8 * vrail:
            raise SearchError(f"trial code {trial}: PG was not held high in calibration mode")
        if abs(readings[("pgfall", trial)] - pg_fall) > 1e-8:
            raise SearchError(f"trial code {trial}: the turn-on before CAL moved from "
                              f"{pg_fall:.6e} to {readings[('pgfall', trial)]:.6e} s")
        return readings[("dec", trial)] >= 0.5 * vrail

    code, visited = trials(decide)
    if code != found[0]:
        raise SearchError(f"the deck chose code {found[0]}, its decisions give {code}")
    if len([key for key in readings if key[0] == "dec"]) != len(BITS):
        raise SearchError("the log holds decisions of trials that the search did not make")
    details = [(trial, high, readings[("dec", trial)], readings[("vnvc", trial)] - vrail,
                readings[("pgcal", trial)] < 0.5 * vrail) for trial, high in visited]

    trip = single_value(text, "trip")
    if single_value(text, "pg_start") > 0.2 * vrail:
        raise SearchError("PG was not low when the operating ramp started")
    if single_value(text, "ready_start") < 0.5 * vrail:
        raise SearchError("READY was low when the operating ramp started")
    offset = 1e3 * (trip - vrail)
    return code, details, offset, (pg_fall, cal_rise)


def static_trip_mv(time, vcal, dec, pg, vrail):
    """Trip in mV above the rail from VCAL down and up, or +inf / -inf where DEC never moved.

    DEC is high while VCAL lies below the trip, so DEC high over the whole ramp puts the
    trip above its top, and DEC low over the whole ramp puts it below its bottom.
    """
    half = 0.5 * vrail
    start, turn, stop = (1e-6 * value for value in trip_times())
    if measure.value_at(time, pg, start) < 0.8 * vrail:
        raise SearchError("PG was not held high during the static trip")
    inside = (time >= start) & (time <= stop)
    if np.all(dec[inside] > half):
        return math.inf
    if np.all(dec[inside] < half):
        return -math.inf
    if measure.value_at(time, dec, start) > half:
        raise SearchError("DEC was high at the top of the static ramp but did not stay high")
    down = crossing_after(time, dec, half, start, turn)
    up = crossing_after(time, dec, half, turn, stop)
    if down is None or up is None or measure.value_at(time, dec, turn) < half:
        raise SearchError("DEC did not follow the static ramp down and up")
    trips = [measure.value_at(time, vcal, instant) for instant in (down, up)]
    return 1e3 * (0.5 * (trips[0] + trips[1]) - vrail)


def read_trips(work_dir, code, vrail):
    trips = {}
    for checked, _ in checked_trips(code):
        table = measure.load_table(Path(work_dir) / trip_file(checked))
        trips[checked] = static_trip_mv(measure.column(table, "time"),
                                        measure.column(table, "v(csrc)"),
                                        measure.column(table, "v(dec)"),
                                        measure.column(table, "v(pg)"), vrail)
    return trips


def figures(code, offset_mv, trips, overdrive_mv, target=trim.TARGET_MV):
    results = {"search_code": code, "landing_offset_mv": offset_mv,
               "landing_error_mv": abs(offset_mv - target),
               "disagreement": disagreement(code, trips, overdrive_mv)}
    names = {code: "trip_chosen_mv", code + 1: "trip_next_mv"}
    for checked, trip in sorted(trips.items()):
        if math.isfinite(trip):
            results[names[checked]] = trip
    return results


def trip_text(trip):
    if trip == math.inf:
        return f"above +{TRIP_SWING_MV:g} mV (DEC high over the whole ramp)"
    if trip == -math.inf:
        return f"below -{TRIP_SWING_MV:g} mV (DEC low over the whole ramp)"
    return f"{trip:+.3f} mV"


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        frequency = frequency_hz()
        period = clock_period_us(corner)
        overdrive = resolved_overdrive_mv(corner)
        work_dir.mkdir(parents=True, exist_ok=True)
        for old in work_dir.glob("static_trip_c*.dat"):
            old.unlink()
        deck, vrail = build_deck(header, netlist, vdd, corner, frequency)
        deck_path = work_dir / "search.sp"
        deck_path.write_text(deck)

        print(f"trim search at {corner}: harvester {vdd:g} V at {frequency:g} Hz, rail "
              f"{vrail:.3f} V, CLK period {period:.3f} us, CAL {START_LATENCY_PERIODS} periods "
              f"after a turn-on, first DEC sample at edge {FIRST_SAMPLE_PERIODS}, "
              f"{TRIAL_PERIODS} periods a later trial", flush=True)
        text, cpu = run(deck_path, work_dir / "search.log")
        print(f"ngspice cpu time {cpu:.1f} s", flush=True)
        code, details, offset, (pg_fall, cal_rise) = read_log(text, vrail)
        trips = read_trips(work_dir, code, vrail)
        results = figures(code, offset, trips, overdrive)
    except (SearchError, CellError, measure.MeasurementError) as error:
        print(f"trim search failed: {error}".replace("=", " "), file=sys.stderr)
        return 1

    print(f"turn-on at {1e6 * pg_fall:.3f} us, CAL rises at {1e6 * cal_rise:.3f} us, pass "
          f"device {'on' if details[0][4] else 'off'} then")
    for index, (trial, high, dec, vnvc, _) in enumerate(details):
        _, sample = trial_edges(index)
        print(f"trial {index + 1}, code {trial}: DEC {dec:.3f} V at edge {sample}, "
              f"{'high, bit dropped' if high else 'low, bit kept'}, VNVC {1e3 * vnvc:+.1f} mV "
              f"from the rail")
    for checked, trip in sorted(trips.items()):
        print(f"static trip, code {checked}: {trip_text(trip)} from the rail, "
              f"resolved overdrive {overdrive:g} mV")
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
