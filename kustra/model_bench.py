"""Model bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kustra import measure, model, post
from kustra.ngspice import SimulationError, command_setup, environment, parse_measures, run

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_FILE = "model_parameters.toml"

# On-resistance sweeps
DRIVES_V = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
LEAK_DRIVES_V = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
CURRENT_LOW_MA = 0.5
CURRENT_HIGH_MA = 1.5

# Comparator thresholds and delays, at the rail of the headline condition
RAIL_FRACTION = 0.88
SETTLE_US = 160.0
ON_SLOW_MV_PER_US = 0.5
OFF_SLOW_MV_PER_US = 0.2
OPERATING_FREQUENCIES = (3.2e3, 12.8e3)
OPERATING_STEP_US = 0.05
EDGE_SETTLE = 0.2e-6
SELECT_WIDTH_V = 0.05
ON_START_MV, ON_STOP_MV = -50.0, 250.0
OFF_START_MV, OFF_STOP_MV = 60.0, -50.0

# Headline condition and the two comparator figures
HEADLINE = {"amplitude": 1.5, "frequency": 3.2e3, "rload": 5.5e3, "cload": 2e-6}
FAST_FREQUENCY = 12.8e3
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
EDGE_LEAD = 10e-9


class BenchError(Exception):
    pass


# Decks

def block_header(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", ""]


def current_steps(source, level, current, name):
    """Set a source, step a current source over two currents and measure VNVC at each."""
    return [
        f"alter {source} dc = {level:g}",
        f"dc {current} {CURRENT_LOW_MA:g}m {CURRENT_HIGH_MA:g}m "
        f"{CURRENT_HIGH_MA - CURRENT_LOW_MA:g}m",
        f"meas dc {name.format('low')} find v(vnvc) at={CURRENT_LOW_MA:g}m",
        f"meas dc {name.format('high')} find v(vnvc) at={CURRENT_HIGH_MA:g}m",
        "destroy all",
    ]


def nvc_deck(header, netlist):
    lines = block_header("KUSTRA model bench, NVC on-resistance and leakage", header, netlist) + [
        "* Floating input at a fixed drive, output loaded by a current sink",
        "VIN INP INN dc 1",
        "RLEAK INN 0 1G",
        "xnvc INP INN VNVC 0 kustra_nvc",
        "ILOAD VNVC 0 dc 0",
        "",
        ".control",
    ]
    for index, (sign, drive) in enumerate(polarities()):
        lines += current_steps("vin", sign * drive, "iload", f"nvc_{{}}_{index}")

    # Leakage with no load, from the input
    lines.append("alter iload dc = 0")
    for sign, name in ((1, "pos"), (-1, "neg")):
        step = LEAK_DRIVES_V[1] - LEAK_DRIVES_V[0]
        lines.append(f"dc vin {sign * LEAK_DRIVES_V[0]:g} {sign * (LEAK_DRIVES_V[-1] + step):g} "
                     f"{sign * step:g}")
        lines += [f"meas dc leak_{name}_{index} find i(vin) at={sign * drive:g}"
                  for index, drive in enumerate(LEAK_DRIVES_V)]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def polarities():
    return [(sign, drive) for sign in (1, -1) for drive in DRIVES_V]


def pass_deck(header, netlist):
    lines = block_header("KUSTRA model bench, pass device on-resistance", header, netlist) + [
        "* Rail held, current forced into VNVC, gate at VSS, body from the substrate bias",
        "VRAIL VREC 0 dc 1",
        "IPASS 0 VNVC dc 0",
        "VPG PG 0 0",
        "xdiode VNVC VREC PG VMAX kustra_active_diode",
        "xsub_bias VNVC VREC VMAX kustra_sub_bias",
        "",
        ".control",
    ]
    for index, rail in enumerate(DRIVES_V):
        lines += current_steps("vrail", rail, "ipass", f"pass_{{}}_{index}")
    return "\n".join(lines + [".endc", ".end", ""])


def ramp(start_mv, stop_mv, rate):
    """Comparator input: rail rise, settling, then one ramp, in (us, mV above the rail)."""
    duration = abs(stop_mv - start_mv) / rate
    return [(10.0, start_mv), (SETTLE_US, start_mv), (SETTLE_US + duration, stop_mv)]


def operating(parameters, amplitude, frequency, samples=1500):
    """Comparator input over two half-cycles, off and conducting, in (us, mV above VREC).

    While the pass device is off the input is the source less the model's rail, and while it
    conducts it is the pass device's drop. The deck picks one or the other from PG.
    """
    result = model.solve(parameters, amplitude, frequency, HEADLINE["rload"], HEADLINE["cload"])
    rail = result.rail_v
    r_pass = parameters.r_pass(rail)
    r_series = model.SOURCE_OHM + parameters.r_nvc(rail) + r_pass
    omega = 2 * math.pi * frequency
    half = 0.5 / frequency
    times = [SETTLE_US * 1e-6 + half * index / samples for index in range(2 * samples + 1)]
    open_circuit = [(10.0, -1e3 * rail)]
    conducting = [(10.0, -1e3 * rail * r_pass / r_series)]
    for time in times:
        source = amplitude * abs(math.sin(omega * (time - SETTLE_US * 1e-6))) - rail
        open_circuit.append((1e6 * time, 1e3 * source))
        conducting.append((1e6 * time, 1e3 * source * r_pass / r_series))
    return open_circuit, conducting, SETTLE_US + 1e6 * half


def comparator_deck(header, netlist, rail, waveform, max_step, data_name):
    """Comparator with bias, trim and pass device, its input VNVC driven by one or two PWLs.

    With two waveforms VNVC follows the first while PG is high and the second while PG is
    low, as the NVC output does when the pass device switches.
    """
    def pwl(points):
        return "0 0 " + " ".join(f"{time:.4f}u {rail + level / 1e3:.6f}" for time, level in points)

    if len(waveform) == 1:
        source = [f"VNVC VNVC 0 pwl({pwl(waveform[0])})"]
    else:
        half = 0.5 * rail
        source = [f"VOPEN OPEN 0 pwl({pwl(waveform[0])})",
                  f"VCONDUCT CONDUCT 0 pwl({pwl(waveform[1])})",
                  f"BNVC VNVC 0 V = v(CONDUCT) + (v(OPEN) - v(CONDUCT)) * "
                  f"(0.5 + 0.5 * tanh((v(PG) - {half:.4f}) / {SELECT_WIDTH_V:g}))"]
    stop = max(points[-1][0] for points in waveform) + 20.0
    lines = block_header("KUSTRA model bench, comparator thresholds", header, netlist) + [
        f".include {ROOT / 'benches' / 'trim_code.spice'}",
        "",
        "* Rail, VDDC sensed apart",
        f"VRAIL RAIL 0 pwl(0 0 10u {rail:.6f})",
        "VSENSE_VDDC RAIL VDDC 0",
        "",
        "* Comparator input, driven without source resistance",
        *source,
        "",
        "* Control and pass device, with the top cell's wire load on PG",
        "xbias VDDC NBIAS READY 0 kustra_bias",
        "xtrim VDDC NBIAS TRIM0 TRIM1 TRIM2 TRIM3 ITA ITB 0 0 0 0 0 0 0 kustra_trim",
        "xcomparator VNVC RAIL VDDC NBIAS READY ITA ITB PG 0 0 RAIL DEC kustra_comparator",
        "xdiode VNVC RAIL PG VMAX kustra_active_diode",
        "xsub_bias VNVC RAIL VMAX kustra_sub_bias",
        "CPG PG 0 30f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(VNVC) v(RAIL) v(PG) i(VSENSE_VDDC)",
        f"tran 0.05u {stop:g}u 0 {max_step:g}u",
        f"wrdata {data_name} v(VNVC) v(RAIL) v(PG) i(VSENSE_VDDC)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bench_deck(name, header, netlist):
    """A bench deck of benches/, with the corner's header and netlist and absolute includes."""
    source = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines = [source[0], f".include {header}", f".include {netlist}"]
    for line in source[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Measurements

def resistances(values, prefix, count):
    span = (CURRENT_HIGH_MA - CURRENT_LOW_MA) * 1e-3
    result = [abs(values[f"{prefix}_high_{index}"] - values[f"{prefix}_low_{index}"]) / span
              for index in range(count)]
    if any(value <= 0 for value in result):
        raise BenchError(f"{prefix}: an on-resistance is not positive")
    return result


def crossing(time, signal, level, rising, start=0.0):
    """First time after start at which signal crosses level in the given direction."""
    above = signal >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits] >= start]
    if hits.size == 0:
        return None
    index = hits[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def trip(table, ramp_start, rising_input):
    """Comparator input VNVC - VREC and time at the PG edge that the ramp causes."""
    time = measure.column(table, "time")
    rail = measure.column(table, "v(RAIL)")
    gate = measure.column(table, "v(PG)")
    difference = measure.column(table, "v(VNVC)") - rail
    half = 0.5 * rail[-1]
    start_level = measure.value_at(time, gate, ramp_start)
    if rising_input and start_level < 0.8 * rail[-1]:
        raise BenchError("PG was not high when the turn-on ramp began")
    if not rising_input and start_level > 0.2 * rail[-1]:
        raise BenchError("PG was not low when the turn-off ramp began")
    edge = crossing(time, gate, half, rising=not rising_input, start=ramp_start)
    if edge is None:
        raise BenchError("PG never switched during the ramp")
    return measure.value_at(time, difference, edge), edge


def delay(table, ramp_start, threshold, rising_input):
    """Time from the input passing its slow-ramp threshold to the PG edge."""
    _, edge = trip(table, ramp_start, rising_input)
    time = measure.column(table, "time")
    difference = measure.column(table, "v(VNVC)") - measure.column(table, "v(RAIL)")
    passed = crossing(time, difference, threshold, rising=rising_input, start=ramp_start)
    if passed is None or passed > edge:
        raise BenchError("PG switched before the input reached its slow-ramp threshold")
    return edge - passed, edge


def input_slope(table, level, start, rising, span=0.1e-6):
    """Rate at which the comparator input passes level after start, in mV/us."""
    time = measure.column(table, "time")
    difference = measure.column(table, "v(VNVC)") - measure.column(table, "v(RAIL)")
    passed = crossing(time, difference, level, rising=rising, start=start)
    if passed is None:
        raise BenchError("the comparator input never passed its threshold")
    before = measure.value_at(time, difference, passed - span)
    after = measure.value_at(time, difference, passed + span)
    return abs(after - before) / (2 * span) * 1e-3


def edge_charge(table, edge, before=0.2e-6, after=0.5e-6, baseline=1e-6):
    """Charge drawn from VDDC around one PG edge, above the quiescent current on each side."""
    time = measure.column(table, "time")
    current = measure.column(table, "i(VSENSE_VDDC)")
    start, stop = edge - before, edge + after
    if stop + baseline > time[-1]:
        raise BenchError("the record ends too soon after the PG edge")
    level_before = measure.integrate(time, current, start - baseline, start) / baseline
    level_after = measure.integrate(time, current, stop, stop + baseline) / baseline
    total = measure.integrate(time, current, start, stop)
    return total - level_before * before - level_after * after


def transistor_turnon_lag(table, amplitude, frequency, first=20, last=30):
    """Mean time from |source| reaching VREC to PG starting to fall (below 90% of VREC)."""
    time = measure.column(table, "time")
    rail = measure.column(table, "v(RAIL)")
    gate = measure.column(table, "v(xdut.PG)")
    source = np.abs(amplitude * np.sin(2 * np.pi * frequency * time))
    lags = []
    for pulse_start, _ in measure.gate_pulses(time, gate, rail, first / frequency,
                                              last / frequency):
        window = time <= pulse_start
        reached = np.nonzero((source[window] < rail[window]))[0]
        if reached.size == 0:
            raise BenchError("the source was above the rail for the whole record")
        index = reached[-1]
        fall = crossing(time, gate - EDGE_HIGH * rail, 0.0, rising=False, start=time[index])
        lags.append(fall - time[index + 1])
    if not lags:
        raise BenchError("no pass-gate pulses in the window")
    return 1e6 * float(np.mean(lags)), len(lags)


def transistor_turnoff(table, frequency, capacitance, iq_vrec, first=20, last=30):
    """Mean pass current when PG starts to rise, and the reverse charge split.

    The current is read 10 ns before PG passes 10% of VREC. At half of VREC the pass device
    has mostly turned off, and within the edge the gate couples a spike into VREC. The
    current at the rail pin is the pass current less the comparator's own current out of
    VREC. Reverse charge while PG is high is static, the rest came after the current reversed.
    """
    time = measure.column(table, "time")
    rail = measure.column(table, "v(RAIL)")
    gate = measure.column(table, "v(xdut.PG)")
    current = measure.column(table, "i(VSENSE)")
    start, stop = first / frequency, last / frequency
    currents = []
    for pulse_start, _ in measure.gate_pulses(time, gate, rail, start, stop):
        rise = crossing(time, gate - EDGE_LOW * rail, 0.0, rising=True, start=pulse_start)
        if rise is None:
            raise BenchError("PG never rose after a pulse")
        currents.append(measure.value_at(time, current, rise - EDGE_LEAD) + iq_vrec)
    if not currents:
        raise BenchError("no pass-gate pulses in the window")

    high = gate > 0.5 * rail
    reverse = np.clip(-current, 0.0, None)
    static = measure.integrate(time, np.where(high, reverse, 0.0), start, stop)
    timing = measure.integrate(time, np.where(high, 0.0, reverse), start, stop)
    drift = measure.value_at(time, rail, stop) - measure.value_at(time, rail, start)
    forward = measure.integrate(time, np.clip(current, 0.0, None), start, stop)
    forward -= capacitance * drift
    if forward <= 0:
        raise BenchError("no forward charge in the window")
    return (1e3 * float(np.mean(currents)), 100.0 * static / forward,
            100.0 * timing / forward)


def error_pct(model_value, transistor_value):
    if transistor_value == 0:
        raise BenchError("a transistor figure is zero, so its error has no scale")
    return 100.0 * abs(model_value - transistor_value) / abs(transistor_value)


# Runs

class Bench:
    def __init__(self, work_dir, header, netlist, vdd, corner):
        self.work_dir = Path(work_dir)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        self.cpu = 0.0

    def simulate(self, name, deck):
        folder = self.work_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        print(f"running {name}", flush=True)
        text, cpu = run(path, folder / f"{name}.log")
        self.cpu += cpu
        print(f"{name}: ngspice cpu time {cpu:.1f} s", flush=True)
        return folder, text

    def on_resistances(self):
        _, text = self.simulate("nvc", nvc_deck(self.header, self.netlist))
        count = len(polarities())
        names = [f"nvc_{side}_{index}" for index in range(count) for side in ("low", "high")]
        both = resistances(parse_measures(text, names), "nvc", count)
        half = len(DRIVES_V)
        nvc = [0.5 * (positive + negative) for positive, negative in zip(both[:half], both[half:])]
        names = [f"leak_{side}_{index}" for side in ("pos", "neg")
                 for index in range(len(LEAK_DRIVES_V))]
        values = parse_measures(text, names)
        leak = [0.5 * (abs(values[f"leak_pos_{index}"]) + abs(values[f"leak_neg_{index}"]))
                for index in range(len(LEAK_DRIVES_V))]

        _, text = self.simulate("pass", pass_deck(self.header, self.netlist))
        names = [f"pass_{side}_{index}" for index in range(half) for side in ("low", "high")]
        pass_device = resistances(parse_measures(text, names), "pass", half)
        return nvc, leak, pass_device

    def comparator(self, known):
        rail = RAIL_FRACTION * self.vdd
        ramps = {}
        for name, start, stop, rate in (("on_slow", ON_START_MV, ON_STOP_MV, ON_SLOW_MV_PER_US),
                                        ("off_slow", OFF_START_MV, OFF_STOP_MV,
                                         OFF_SLOW_MV_PER_US)):
            ramps[name] = self.comparator_run(name, rail, [ramp(start, stop, rate)], 0.5)
        v_on, _ = trip(ramps["on_slow"], SETTLE_US * 1e-6, rising_input=True)
        v_off, _ = trip(ramps["off_slow"], SETTLE_US * 1e-6, rising_input=False)

        # Delays in operation at 3.2 and 12.8 kHz, in the second half-cycle
        partial = model.Parameters(v_on=v_on, v_off=v_off, t_on=model.Table((1.0,), (0.0,)),
                                   t_off=model.Table((1.0,), (0.0,)), q_gate=0.0, **known)
        t_on, t_off = [], []
        for frequency in OPERATING_FREQUENCIES:
            name = f"operating_{frequency / 1e3:g}k"
            *waveform, second = operating(partial, self.vdd, frequency)
            table = self.comparator_run(name, rail, waveform, OPERATING_STEP_US)
            on_delay, fall = delay(table, second * 1e-6, v_on, rising_input=True)
            off_delay, rise = delay(table, fall + EDGE_SETTLE, v_off, rising_input=False)
            t_on.append((input_slope(table, v_on, second * 1e-6, rising=True), on_delay))
            t_off.append((input_slope(table, v_off, fall + EDGE_SETTLE, rising=False), off_delay))
            print(f"{name}: turn-on {1e6 * on_delay:.3f} us, turn-off {1e6 * off_delay:.3f} us",
                  flush=True)

        # Gate charge at 12.8 kHz
        charge = edge_charge(table, fall) + edge_charge(table, rise)
        return v_on, v_off, sorted(t_on), sorted(t_off), charge

    def comparator_run(self, name, rail, waveform, max_step):
        deck = comparator_deck(self.header, self.netlist, rail, waveform, max_step, f"{name}.dat")
        folder, _ = self.simulate(f"comparator_{name}", deck)
        return measure.load_table(folder / f"{name}.dat")

    def quiescent(self):
        folder, _ = self.simulate("quiescent", bench_deck("quiescent", self.header, self.netlist))
        figures = post.quiescent(folder)
        return 1e-6 * figures["iq_vrec_ua"], 1e-6 * figures["iq_vddc_ua"]

    def parameters(self):
        nvc, leak, pass_device = self.on_resistances()
        iq_vrec, iq_vddc = self.quiescent()
        known = {"r_nvc": model.Table(DRIVES_V, tuple(nvc)),
                 "i_leak": model.Table(LEAK_DRIVES_V, tuple(leak)),
                 "r_pass": model.Table(DRIVES_V, tuple(pass_device)),
                 "iq_vrec": iq_vrec, "iq_vddc": iq_vddc}
        v_on, v_off, t_on, t_off, charge = self.comparator(known)
        source = "model bench at " + self.corner
        entries = {
            "r_nvc": ((DRIVES_V, nvc), f"{source}, DC sweep of nvc, both polarities averaged"),
            "i_leak": ((LEAK_DRIVES_V, [1e6 * value for value in leak]),
                       f"{source}, DC sweep of nvc with no load, both polarities averaged"),
            "r_pass": ((DRIVES_V, pass_device),
                       f"{source}, DC sweep of active_diode with sub_bias, PG at VSS"),
            "v_on": (1e3 * v_on, f"{source}, comparator with bias and trim, code 7, slow ramp up"),
            "v_off": (1e3 * v_off,
                      f"{source}, comparator with bias and trim, code 7, slow ramp down"),
            "t_on": (([slope for slope, _ in t_on], [1e6 * value for _, value in t_on]),
                     f"{source}, comparator in operation at 3.2 and 12.8 kHz"),
            "t_off": (([slope for slope, _ in t_off], [1e6 * value for _, value in t_off]),
                      f"{source}, comparator in operation at 3.2 and 12.8 kHz"),
            "iq_vrec": (1e6 * iq_vrec, f"{source}, quiescent deck, rail at 1.3 V"),
            "iq_vddc": (1e6 * iq_vddc, f"{source}, quiescent deck, rail at 1.3 V"),
            "q_gate": (1e12 * charge,
                       f"{source}, VDDC charge at both PG edges in operation at 12.8 kHz"),
        }
        return model.format_parameters(entries, self.corner)

    def transistors(self, iq_vrec):
        folder, _ = self.simulate("pce", bench_deck("pce", self.header, self.netlist))
        headline = post.pce(folder)
        table, values = post.read("pce.dat", ["frequency", "amplitude"], folder)
        lag, pulses = transistor_turnon_lag(table, values["amplitude"], values["frequency"])
        headline.update(turnon_lag_us=lag, lag_pulses=pulses)

        folder, _ = self.simulate("reverse", bench_deck("reverse", self.header, self.netlist))
        fast = post.reverse(folder)
        table, values = post.read("reverse.dat", ["frequency", "capacitance"], folder)
        current, static, timing = transistor_turnoff(table, values["frequency"],
                                                     values["capacitance"], iq_vrec)
        fast.update(turnoff_current_ma=current, reverse_static_pct=static,
                    reverse_timing_pct=timing)
        return headline, fast


def compare(parameters, headline, fast, vdd):
    """Model against transistors at the headline condition and at 12.8 kHz."""
    conditions = dict(HEADLINE, amplitude=vdd)
    slow_model = model.solve(parameters, **conditions)
    fast_model = model.solve(parameters, **dict(conditions, frequency=FAST_FREQUENCY))
    return {
        "pce_error_pts": abs(slow_model.pce_pct - headline["pce_pct"]),
        "model_pce_pct": slow_model.pce_pct,
        "transistor_pce_pct": headline["pce_pct"],
        "model_output_ratio_pct": slow_model.output_ratio_pct,
        "transistor_output_ratio_pct": headline["output_ratio_pct"],
        "turnon_lag_error_pct": error_pct(slow_model.turnon_lag_us, headline["turnon_lag_us"]),
        "model_turnon_lag_us": slow_model.turnon_lag_us,
        "transistor_turnon_lag_us": headline["turnon_lag_us"],
        "turnoff_current_error_pct": error_pct(fast_model.turnoff_current_ma,
                                               fast["turnoff_current_ma"]),
        "model_turnoff_current_ma": fast_model.turnoff_current_ma,
        "transistor_turnoff_current_ma": fast["turnoff_current_ma"],
        "model_reverse_charge_pct": fast_model.reverse_charge_pct,
        "transistor_reverse_charge_pct": fast["reverse_charge_pct"],
        "model_reverse_static_pct": fast_model.reverse_static_pct,
        "transistor_reverse_static_pct": fast["reverse_static_pct"],
        "model_reverse_timing_pct": fast_model.reverse_timing_pct,
        "transistor_reverse_timing_pct": fast["reverse_timing_pct"],
        "transistor_gate_pulses": headline["gate_pulses"],
        "transistor_fast_gate_pulses": fast["gate_pulses"],
    }


def main():
    try:
        work_dir, header, netlist, vdd = command_setup()
        corner = environment("SIGNOFF_CORNER")

        bench = Bench(work_dir, header, netlist, vdd, corner)
        text = bench.parameters()
        (work_dir / PARAMETER_FILE).write_text(text)
        parameters = model.parse_parameters(text)
        print(f"parameters written to {work_dir / PARAMETER_FILE}", flush=True)

        headline, fast = bench.transistors(parameters.iq_vrec)
        figures = compare(parameters, headline, fast, vdd)
        print(f"ngspice cpu time, all runs {bench.cpu:.1f} s", flush=True)
    except (BenchError, SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}".replace("=", " "), file=sys.stderr)
        return 1

    try:
        lines = measure.figure_lines(figures)
    except measure.MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
