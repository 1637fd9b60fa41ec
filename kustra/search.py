"""Trim search in calibration mode."""

import re
import sys
from pathlib import Path

from kustra import dec_step, trim
from kustra.ngspice import SimulationError, command_setup, print_figures, run
from kustra.stdcell import CellError, load_inverter

BITS = (8, 4, 2, 1)
NOMINAL_CODE = trim.NOMINAL_CODE

# DEC is read this long after each code change: the settling time that the dec_step
# bench holds at every corner
READ_US = dec_step.SETTLE_LIMIT_US

# CAL rises at the nominal code this long before the first trial. Entered during conduction,
# the comparator's decision node starts far on the "on" side and needs about 2.6 us at tt to
# come back to the trip, longer than a settling time within calibration mode.
ENTRY_US = 3 * READ_US

# Logic inputs: standard-cell edges through a driver's resistance
EDGE_NS = 2.0
PIN_OHMS = 1000
PINS = ("cal", "code0", "code1", "code2", "code3")

# Finer steps around the code change, so that the read time is resolved
TRIAL_STEP_US = 0.1

# DEC load: a standard-cell input and its wire
DEC_LOAD = ("xload dec nload vrail 0 load_inverter", "cdec dec 0 20f")

SearchError = SimulationError

SEARCH_CODE_LINE = re.compile(r"^\s*search_code\s*=\s*(\d+)\s*$", re.MULTILINE)
DECISION_LINE = re.compile(r"^\s*(dec|pg|ready)_c(\d+)\s*=\s*(\S+)", re.MULTILINE)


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


def levels(code, cal):
    return {"cal": int(cal), **{f"code{bit}": (code >> bit) & 1 for bit in range(4)}}


# Deck

def code_change_us():
    return trim.RAIL_RISE_US + trim.SETTLE_US


def read_us():
    return code_change_us() + READ_US


def cal_rise_us():
    return code_change_us() - ENTRY_US


def drive_lines(before, after):
    """Alter each logic input to step from one level to another (CAL ahead of the code)."""
    lines = []
    for pin in PINS:
        lines.append(f"alter e{pin}_before gain = {before[pin]}")
        lines.append(f"alter e{pin}_step gain = {after[pin] - before[pin]}")
    return lines


def trial_lines(trial, previous, half, depth=0, kept=0):
    """Nested ngspice blocks: one transient a trial, the branch taken on DEC."""
    before = levels(previous, cal=True) if depth else levels(NOMINAL_CODE, cal=False)
    lines = drive_lines(before, levels(trial, cal=True))
    lines += [
        f"tran 0.1u {read_us() + 1:g}u 0 {TRIAL_STEP_US:g}u",
        f"meas tran dec_c{trial} find v(dec) at={read_us():g}u",
        f"meas tran pg_c{trial} find v(pg) at={read_us():g}u",
        f"meas tran ready_c{trial} find v(ready) at={code_change_us():g}u",
        f"if dec_c{trial} < {half:.6f}",
        "destroy all",
    ]
    lines += branch_lines(trial, trial, half, depth)
    lines += ["else", "destroy all"]
    lines += branch_lines(kept, trial, half, depth)
    lines.append("end")
    return lines


def branch_lines(kept, trial, half, depth):
    if depth + 1 == len(BITS):
        return operation_lines(kept, half)
    return trial_lines(kept | BITS[depth + 1], trial, half, depth + 1, kept)


def operation_lines(code, half):
    """Offset at the chosen code, CAL low, as the trim bench ramps it."""
    start_us, stop_us = trim.ramp_times()
    chosen = levels(code, cal=False)
    lines = [f"echo search_code = {code}"]
    lines += drive_lines(chosen, chosen)
    lines += [
        f"tran 1u {stop_us:g}u 0 {trim.MAX_STEP_US:g}u",
        f"meas tran trip find v(vnvc) when v(pg)={half:.6f} rise=1 from={start_us:g}u",
        f"meas tran pg_start find v(pg) at={start_us:g}u",
        f"meas tran ready_start find v(ready) at={start_us:g}u",
    ]
    return lines


def build_deck(header, netlist, vdd):
    vrail = trim.RAIL_FRACTION * vdd
    half = vrail / 2
    start_us, stop_us = trim.ramp_times()
    conduct = vrail + trim.CONDUCT_MV / 1e3
    vnvc = [(0, 0), (trim.RAIL_RISE_US, conduct), (code_change_us(), conduct),
            (start_us, vrail + trim.RAMP_START_MV / 1e3), (stop_us, vrail + trim.RAMP_STOP_MV / 1e3)]
    pwl = " ".join(f"{t:g}u {v:.6f}" for t, v in vnvc)
    change = code_change_us()

    lines = [
        "* KUSTRA trim search in calibration mode",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Rail (VREC, VDDC and VCAL) and sensed node",
        f"vrail vrail 0 pwl(0 0 {trim.RAIL_RISE_US:g}u {vrail:.6f})",
        f"vnvc vnvc 0 pwl({pwl})",
        "",
        "* Logic inputs: level before the code change plus the step at it",
        f"vstep step 0 pwl(0 0 {change:g}u 0 {change + EDGE_NS / 1e3:g}u {vrail:.6f})",
        f"vcalstep calstep 0 pwl(0 0 {cal_rise_us():g}u 0 {cal_rise_us() + EDGE_NS / 1e3:g}u "
        f"{vrail:.6f})",
    ]
    for pin in PINS:
        step = "calstep" if pin == "cal" else "step"
        lines += [
            f"e{pin}_before {pin}_before 0 vrail 0 0",
            f"e{pin}_step {pin}_driver {pin}_before {step} 0 0",
            f"r{pin} {pin}_driver {pin} {PIN_OHMS}",
        ]
    lines += [
        "",
        "* Trim from CODE (AUTO high), calibration path on VREC",
        "xbias vrail nbias ready 0 kustra_bias",
        "xtrim vrail nbias 0 0 0 0 ita itb 0 vrail cal code0 code1 code2 code3 kustra_trim",
        "xcomp vnvc vrail vrail nbias ready ita itb pg 0 cal vrail dec kustra_comparator",
        "xpass vnvc vrail pg vrail kustra_active_diode",
        *DEC_LOAD,
        "",
        ".save v(pg) v(vnvc) v(ready) v(dec)",
        "",
        ".control",
        "set num_threads=1",
    ]
    lines += trial_lines(BITS[0], NOMINAL_CODE, half)
    lines += [".endc", "", load_inverter(), ".end", ""]
    return "\n".join(lines), vrail


# Log

def read_log(text, vrail):
    """Chosen code, the decisions and the offset at the chosen code from an ngspice log."""
    found = [int(match) for match in SEARCH_CODE_LINE.findall(text)]
    if len(found) != 1:
        raise SearchError(f"expected one search_code line, found {len(found)}")

    readings = {}
    for kind, code, value in DECISION_LINE.findall(text):
        try:
            readings[(kind, int(code))] = float(value)
        except ValueError:
            raise SearchError(f"{kind}_c{code} is not a number: {value!r}") from None

    # Replay the search on the printed decisions
    def decide(trial):
        for kind in ("dec", "pg", "ready"):
            if (kind, trial) not in readings:
                raise SearchError(f"no {kind} reading for trial code {trial}")
        if readings[("ready", trial)] < 0.5 * vrail:
            raise SearchError(f"trial code {trial}: READY was low at the code change")
        if readings[("pg", trial)] < 0.8 * vrail:
            raise SearchError(f"trial code {trial}: PG was not held high in calibration mode")
        return readings[("dec", trial)] >= 0.5 * vrail

    code, visited = trials(decide)
    if code != found[0]:
        raise SearchError(f"the deck chose code {found[0]}, its decisions give {code}")
    if len([key for key in readings if key[0] == "dec"]) != len(BITS):
        raise SearchError("the log holds decisions of trials that the search did not make")

    values = {}
    for name in ("trip", "pg_start", "ready_start"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise SearchError(f"missing measure {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SearchError(f"{name} is not a number: {match.group(1)!r}") from None
    if values["pg_start"] > 0.2 * vrail:
        raise SearchError("PG was not low when the operating ramp started")
    if values["ready_start"] < 0.5 * vrail:
        raise SearchError("READY was low when the operating ramp started")
    offset = 1e3 * (values["trip"] - vrail)
    return code, visited, offset


def figures(code, offset_mv, target=trim.TARGET_MV):
    return {"search_code": code, "landing_offset_mv": offset_mv,
            "landing_error_mv": abs(offset_mv - target)}


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()
        work_dir.mkdir(parents=True, exist_ok=True)
        deck, vrail = build_deck(header, netlist, vdd)
        deck_path = work_dir / "search.sp"
        deck_path.write_text(deck)

        print(f"trim search: {len(BITS)} trials in calibration mode, DEC read {READ_US:g} us "
              f"after each code change, rail {vrail:.3f} V", flush=True)
        text, cpu = run(deck_path, work_dir / "search.log")
        print(f"ngspice cpu time {cpu:.1f} s", flush=True)
        code, visited, offset = read_log(text, vrail)
    except (SearchError, CellError) as error:
        print(f"trim search failed: {error}".replace("=", " "), file=sys.stderr)
        return 1

    for trial, high in visited:
        print(f"trial code {trial}: DEC {'high' if high else 'low'}")
    print_figures(figures(code, offset))
    return 0


if __name__ == "__main__":
    sys.exit(main())
