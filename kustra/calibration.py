"""Comparator calibration trip against its turn-off offset."""

import os
import sys

from kustra.ngspice import SimulationError, command_setup, parse_measures, print_figures, run
from kustra.stdcell import CellError, load_inverter
from kustra.trim import NOMINAL_CODE, TARGET_MV

RAIL_FRACTION = 0.9
RAIL_RISE_US = 10.0
SETTLE_US = 150.0
STEP_US = 1.0
CONDUCT_MV = 200.0
RAMP_START_MV = 60.0
RAMP_STOP_MV = -50.0
RAMP_RATE_MV_PER_US = 0.2
MAX_STEP_US = 0.5
SOURCE_OHM = 100
CODE_OHM = 1000

# Design value of the shift: half a centre step above the target
CENTRE_STEP_MV = 1.68
SHIFT_DESIGN_MV = TARGET_MV + CENTRE_STEP_MV / 2

RUNS = ("operation", "group_off", "group_on")

CalibrationError = SimulationError


def environment_code():
    text = os.environ.get("SIGNOFF_CODE", str(NOMINAL_CODE))
    try:
        code = int(float(text))
    except ValueError:
        raise CalibrationError(f"code {text!r} is not a number") from None
    if not 0 <= code <= 15 or code != float(text):
        raise CalibrationError(f"code {text!r} is not one of 0 to 15")
    return code


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def pwl(points):
    return " ".join(f"{time:g}u {value:.6f}" for time, value in points)


def circuit(header, netlist, vrail, vnvc, vcal, code, auto_code=None, max_step=None, cal=None):
    """Bias, trim and comparator on a held rail, VNVC and VCAL through 100 ohm.

    The trim pins hold the code. auto_code, a list of PWL point lists, drives CODE0..3
    through 1 kOhm with AUTO high instead. cal, a PWL point list, drives both CAL inputs
    through 1 kOhm instead of the two sources that a control block alters.
    """
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* Rail (VREC and VDDC)",
        f"vrail vrail 0 pwl(0 0 {RAIL_RISE_US:g}u {vrail:.6f})",
        "",
        "* VNVC and VCAL sources through their source resistance",
        f"vsrc src 0 pwl({pwl(vnvc)})",
        f"rsrc src vnvc {SOURCE_OHM}",
        f"vcsrc csrc 0 pwl({pwl(vcal)})",
        f"rcsrc csrc vcal {SOURCE_OHM}",
        "",
        "* Trim pins and the two CAL inputs follow the rail, gain 0 or 1",
    ]
    lines += [f"etrim{bit} trim{bit} 0 vrail 0 {gain}" for bit, gain in enumerate(bits(code))]
    if cal is None:
        lines += ["ecalc calc 0 vrail 0 0", "ecalt calt 0 vrail 0 0"]
    else:
        lines += ["* CAL as a standard-cell output through 1 kOhm",
                  f"vcalsrc calsrc 0 pwl({pwl(cal)})",
                  f"rcalc calsrc calc {CODE_OHM}", f"rcalt calsrc calt {CODE_OHM}"]
    if auto_code is None:
        lines += ["eauto auto 0 vrail 0 0"] + [f"vcode{bit} code{bit} 0 0" for bit in range(4)]
    else:
        lines += ["* CODE inputs as standard-cell outputs, 1 ns edges through 1 kOhm",
                  "eauto auto 0 vrail 0 1"]
        for bit, points in enumerate(auto_code):
            lines += [f"vcodesrc{bit} codesrc{bit} 0 pwl({pwl(points)})",
                      f"rcode{bit} codesrc{bit} code{bit} {CODE_OHM}"]
    lines += [
        "",
        "xbias vrail nbias ready 0 kustra_bias",
        "xtrim vrail nbias trim0 trim1 trim2 trim3 ita itb 0 auto calt code0 code1 code2 code3 kustra_trim",
        "xcomp vnvc vrail vrail nbias ready ita itb pg 0 calc vcal dec kustra_comparator",
        "",
        "* Pass device's gate, 480 um x 0.18 um of thin oxide",
        "xcpg pg 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1",
        "",
        "* DEC into a standard-cell input and its wire",
        "xload dec nload vrail 0 load_inverter",
        "cdec dec 0 20f",
        "",
    ]
    return lines


# Calibration bench

def measure_names(run_name):
    return (f"trip_{run_name}", f"pg_{run_name}", f"dec_{run_name}", f"ready_{run_name}")


def ramp_times():
    start = RAIL_RISE_US + SETTLE_US + STEP_US
    stop = start + (RAMP_START_MV - RAMP_STOP_MV) / RAMP_RATE_MV_PER_US
    return start, stop


def build_deck(header, netlist, vdd, code):
    vrail = RAIL_FRACTION * vdd
    start, stop = ramp_times()
    settle = RAIL_RISE_US + SETTLE_US
    high = vrail + CONDUCT_MV / 1e3
    ramp = [(start, vrail + RAMP_START_MV / 1e3), (stop, vrail + RAMP_STOP_MV / 1e3)]
    vnvc = [(0, 0), (RAIL_RISE_US, high), (settle, high)] + ramp
    vcal = [(0, 0), (RAIL_RISE_US, ramp[0][1]), (settle, ramp[0][1])] + ramp
    half = vrail / 2
    lines = ["* KUSTRA calibration trip against turn-off offset"]
    lines += circuit(header, netlist, vrail, vnvc, vcal, code)
    lines += [".save v(src) v(csrc) v(pg) v(dec) v(ready)", "", ".control", "set num_threads=1"]
    for run_name in RUNS:
        trip, pg_start, dec_start, ready = measure_names(run_name)
        calibrating = run_name != "operation"
        lines += [f"alter ecalc gain = {int(calibrating)}",
                  f"alter ecalt gain = {int(run_name == 'group_on')}",
                  f"tran 1u {stop:g}u 0 {MAX_STEP_US:g}u"]
        # Read the trip at the source, ahead of the 100 ohm, so switching kicks at VNVC stay out
        if calibrating:
            lines.append(f"meas tran {trip} find v(csrc) when v(dec)={half:.6f} rise=1 from={start:g}u")
        else:
            lines.append(f"meas tran {trip} find v(src) when v(pg)={half:.6f} rise=1 from={start:g}u")
        lines += [f"meas tran {pg_start} find v(pg) at={start:g}u",
                  f"meas tran {dec_start} find v(dec) at={start:g}u",
                  f"meas tran {ready} find v(ready) at={start:g}u",
                  "destroy all"]
    lines += [".endc", "", load_inverter(), ".end", ""]
    return "\n".join(lines), vrail


def trips_from_measures(values, vrail):
    """Trip of each run in mV above the rail, after checking the state at the ramp start."""
    trips = {}
    for run_name in RUNS:
        trip, pg_start, dec_start, ready = (values[name] for name in measure_names(run_name))
        if ready < 0.5 * vrail:
            raise CalibrationError(f"{run_name}: READY was low when the ramp started")
        if run_name == "operation":
            if pg_start > 0.2 * vrail:
                raise CalibrationError("operation: PG was not low when the ramp started")
        else:
            if pg_start < 0.8 * vrail:
                raise CalibrationError(f"{run_name}: PG was not held high")
            if dec_start > 0.2 * vrail:
                raise CalibrationError(f"{run_name}: DEC was not low when the ramp started")
        trips[run_name] = 1e3 * (trip - vrail)
    return trips


def figures(trips):
    return {
        "offset_mv": trips["operation"],
        "cal_trip_mv": trips["group_off"],
        "cal_error_mv": abs(trips["group_off"] - trips["operation"]),
        "shift_mv": trips["group_off"] - trips["group_on"],
        "shift_design_mv": SHIFT_DESIGN_MV,
    }


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()
        code = environment_code()
        work_dir.mkdir(parents=True, exist_ok=True)
        deck, vrail = build_deck(header, netlist, vdd, code)
        deck_path = work_dir / "calibration.sp"
        deck_path.write_text(deck)
        print(f"calibration: code {code}, rail {vrail:.3f} V, ramps at {RAMP_RATE_MV_PER_US:g} mV/us",
              flush=True)
        text, cpu = run(deck_path, work_dir / "calibration.log")
        print(f"ngspice cpu time {cpu:.1f} s", flush=True)
        names = [name for run_name in RUNS for name in measure_names(run_name)]
        results = figures(trips_from_measures(parse_measures(text, names), vrail))
    except (CalibrationError, CellError) as error:
        print(f"calibration failed: {error}".replace("=", " "), file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
