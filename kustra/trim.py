"""Comparator trim search."""

import sys
from pathlib import Path

from kustra.ngspice import SimulationError, command_setup, parse_measures, print_figures, run
from kustra.stdcell import load_inverter

TARGET_MV = 7.5
CODES = range(16)
UNTRIMMED_CODE = 8
NOMINAL_CODE = 7

# Turn-off ramp, relative to VREC
CONDUCT_MV = 200.0
RAMP_START_MV = 60.0
RAMP_STOP_MV = -50.0
RAMP_RATE_MV_PER_US = 0.2
RAIL_RISE_US = 10.0
SETTLE_US = 150.0
STEP_US = 1.0
MAX_STEP_US = 0.5

RAIL_FRACTION = 0.9

TrimError = SimulationError


# Arithmetic

def measure_names(code):
    return (f"trip_c{code}", f"pg_start_c{code}", f"ready_c{code}")


def calibration_names(group):
    return (f"cal_trip_{group}", f"cal_pg_{group}", f"cal_dec_{group}")


CALIBRATION_GROUPS = ("off", "on")


def shift_from_measures(values, vrec, vddc):
    """Calibration shift in mV: trip with the group off less trip with the group on."""
    trips = {}
    for group in CALIBRATION_GROUPS:
        trip, pg_start, dec_start = (values[name] for name in calibration_names(group))
        if pg_start < 0.8 * vddc:
            raise TrimError(f"calibration, group {group}: PG was not held high")
        if dec_start > 0.2 * vddc:
            raise TrimError(f"calibration, group {group}: DEC was not low when the ramp started")
        trips[group] = trip
    return 1e3 * (trips["off"] - trips["on"])


def offsets_from_measures(values, vrec, vddc, codes=CODES):
    offsets = []
    for code in codes:
        trip, pg_start, ready = (values[name] for name in measure_names(code))
        if pg_start > 0.2 * vddc:
            raise TrimError(f"code {code}: PG was not low when the ramp started")
        if ready < 0.5 * vddc:
            raise TrimError(f"code {code}: READY was low when the ramp started")
        offsets.append(1e3 * (trip - vrec))
    return offsets


def best_code(offsets, target=TARGET_MV):
    errors = [abs(offset - target) for offset in offsets]
    code = min(range(len(offsets)), key=errors.__getitem__)
    return code, errors[code]


def step_max(offsets):
    if len(offsets) < 2:
        raise TrimError("need two codes for a step")
    return max(abs(high - low) for low, high in zip(offsets, offsets[1:]))


def trim_window(offsets, target=TARGET_MV, untrimmed_code=UNTRIMMED_CODE):
    shifts = [offset - offsets[untrimmed_code] for offset in offsets]
    low = target - max(shifts)
    high = target - min(shifts)
    return (low + high) / 2, (high - low) / 2


def coverage(offsets, target=TARGET_MV, untrimmed_code=UNTRIMMED_CODE):
    centre, half = trim_window(offsets, target, untrimmed_code)
    if half <= 0:
        raise TrimError("the trim does not move the offset")
    return (offsets[untrimmed_code] - centre) / half


def figures(offsets, target=TARGET_MV, untrimmed_code=UNTRIMMED_CODE):
    if len(offsets) != len(CODES):
        raise TrimError(f"expected {len(CODES)} offsets, got {len(offsets)}")
    code, residual = best_code(offsets, target)
    return {
        "residual_mv": residual,
        "step_max_mv": step_max(offsets),
        "untrimmed_mv": offsets[untrimmed_code],
        "coverage": coverage(offsets, target, untrimmed_code),
        "best_code": code,
    }


# Deck

def ramp_times():
    start = RAIL_RISE_US + SETTLE_US + STEP_US
    stop = start + (RAMP_START_MV - RAMP_STOP_MV) / RAMP_RATE_MV_PER_US
    return start, stop


def code_gains(code):
    return [(code >> bit) & 1 for bit in range(4)]


def build_deck(header, netlist, vdd, codes=CODES):
    vrail = RAIL_FRACTION * vdd
    start_us, stop_us = ramp_times()
    settle_us = RAIL_RISE_US + SETTLE_US
    vnvc = [(0, 0), (RAIL_RISE_US, vrail + CONDUCT_MV / 1e3), (settle_us, vrail + CONDUCT_MV / 1e3),
            (start_us, vrail + RAMP_START_MV / 1e3), (stop_us, vrail + RAMP_STOP_MV / 1e3)]
    pwl = " ".join(f"{t:g}u {v:.6f}" for t, v in vnvc)
    half = vrail / 2

    lines = [
        "* KUSTRA comparator trim search",
        f".include {header}",
        f".include {netlist}",
        "",
        "* rail (VREC and VDDC), sensed node and calibration input",
        f"vrail vrail 0 pwl(0 0 {RAIL_RISE_US:g}u {vrail:.6f})",
        f"vnvc vnvc 0 pwl({pwl})",
        f"vcal vcal 0 pwl({pwl})",
        "",
        "* trim pins and the two CAL inputs follow the rail, gain 0 or 1",
    ]
    lines += [f"etrim{bit} trim{bit} 0 vrail 0 0" for bit in range(4)]
    lines += [
        "ecalc calc 0 vrail 0 0",
        "ecalt calt 0 vrail 0 0",
        "",
        "xbias vrail nbias ready 0 kustra_bias",
        "xtrim vrail nbias trim0 trim1 trim2 trim3 ita itb 0 0 calt 0 0 0 0 kustra_trim",
        "xcomp vnvc vrail vrail nbias ready ita itb pg 0 calc vcal dec kustra_comparator",
        "xpass vnvc vrail pg vrail kustra_active_diode",
        "",
        "* DEC into a standard-cell input and its wire",
        "xload dec nload vrail 0 load_inverter",
        "cdec dec 0 20f",
        "",
        ".save v(pg) v(vnvc) v(vcal) v(dec) v(ready)",
        "",
        ".control",
        "set num_threads=1",
    ]
    # Rerun per code with altered pins, so that every code sees the same mismatch draw
    for code in codes:
        trip, pg_start, ready = measure_names(code)
        lines += [f"alter etrim{bit} gain = {(code >> bit) & 1}" for bit in range(4)]
        lines += [
            f"tran 1u {stop_us:g}u 0 {MAX_STEP_US:g}u",
            f"meas tran {trip} find v(vnvc) when v(pg)={half:.6f} rise=1 from={start_us:g}u",
            f"meas tran {pg_start} find v(pg) at={start_us:g}u",
            f"meas tran {ready} find v(ready) at={start_us:g}u",
            "destroy all",
        ]

    # Calibration mode at the nominal code, the group off and on
    lines += [f"alter etrim{bit} gain = {gain}" for bit, gain in enumerate(code_gains(NOMINAL_CODE))]
    lines.append("alter ecalc gain = 1")
    for group in CALIBRATION_GROUPS:
        trip, pg_start, dec_start = calibration_names(group)
        lines += [
            f"alter ecalt gain = {int(group == 'on')}",
            f"tran 1u {stop_us:g}u 0 {MAX_STEP_US:g}u",
            f"meas tran {trip} find v(vcal) when v(dec)={half:.6f} rise=1 from={start_us:g}u",
            f"meas tran {pg_start} find v(pg) at={start_us:g}u",
            f"meas tran {dec_start} find v(dec) at={start_us:g}u",
            "destroy all",
        ]
    lines += [".endc", "", load_inverter(), ".end", ""]
    return "\n".join(lines), vrail


def search(work_dir, header, netlist, vdd):
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    deck, vrail = build_deck(header, netlist, vdd)
    deck_path = work_dir / "trim_search.sp"
    deck_path.write_text(deck)

    print(f"trim search: 16 codes, rail {vrail:.3f} V, ramp {RAMP_RATE_MV_PER_US:g} mV/us", flush=True)
    text, cpu = run(deck_path, work_dir / "trim_search.log")
    print(f"ngspice cpu time {cpu:.1f} s", flush=True)

    names = [name for code in CODES for name in measure_names(code)]
    names += [name for group in CALIBRATION_GROUPS for name in calibration_names(group)]
    values = parse_measures(text, names)
    return offsets_from_measures(values, vrail, vrail), shift_from_measures(values, vrail, vrail)


def write_offsets(path, offsets):
    rows = ["code,offset_mv"] + [f"{code},{offset:.4f}" for code, offset in zip(CODES, offsets)]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()

        offsets, shift = search(work_dir, header, netlist, vdd)
        write_offsets(work_dir / "trim_offsets.csv", offsets)
        results = figures(offsets)
        results["shift_mv"] = shift
    except TrimError as error:
        print(f"trim search failed: {error}".replace("=", " "), file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
