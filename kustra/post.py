"""Bench post-processing."""

import argparse
import os
import sys

import numpy as np

from kustra import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return folder


def read(name, conditions, folder=None):
    folder = folder or run_folder()
    table = measure.load_table(os.path.join(folder, name))
    values = measure.load_conditions(os.path.join(folder, "conditions.txt"), conditions)
    return table, values


def pce(folder=None):
    table, values = read("pce.dat", ["frequency", "capacitance", "resistance", "amplitude"],
                         folder)
    time = measure.column(table, "time")
    v_input = measure.column(table, "v(INP)") - measure.column(table, "v(INN)")

    # Source current flows out of its positive node into the 100 ohm
    i_input = -measure.column(table, "i(VSRC)")
    v_rail = measure.column(table, "v(RAIL)")
    frequency = values["frequency"]
    pce_pct, mean_rail = measure.efficiency(time, v_input, i_input, v_rail, frequency,
                                            values["resistance"], values["capacitance"])
    pulses = measure.gate_pulses(time, measure.column(table, "v(xdut.PG)"), v_rail,
                                 20 / frequency, 30 / frequency)
    return {"pce_pct": pce_pct,
            "output_ratio_pct": 100.0 * mean_rail / values["amplitude"],
            "gate_pulses": len(pulses)}


def reverse(folder=None):
    table, values = read("reverse.dat", ["frequency", "capacitance"], folder)
    time = measure.column(table, "time")
    v_rail = measure.column(table, "v(RAIL)")
    frequency = values["frequency"]
    percent = measure.reverse_charge(time, measure.column(table, "i(VSENSE)"), v_rail,
                                     values["capacitance"], frequency)
    pulses = measure.gate_pulses(time, measure.column(table, "v(xdut.PG)"), v_rail,
                                 20 / frequency, 30 / frequency)
    return {"reverse_charge_pct": percent, "gate_pulses": len(pulses)}


def check_balance(balance, width, conductance, spacing, cycles, capacitance,
                  tolerance=1e-4):
    """The deck's precharges against the balance that its own measures give."""
    points = [(balance[f"mean_{run}"], balance[f"charge_{run}"]) for run in (1, 2, 3)]
    target = measure.spaced_target(measure.balance_rail(points[0], points[1]), points[1][0],
                                   spacing)
    settled = measure.balance_rail(points[1], points[2])

    # Add the last run's first-cycle drop beyond its mean net charge a cycle
    offsets = {run: measure.first_cycle_drop(balance[f"precharge_{run}"], balance[f"start_{run}"],
                                             balance[f"charge_{run}"], capacitance, cycles - 1)
               for run in (2, 3)}
    expected = {"precharge_2": measure.balance_step(*points[0], width, conductance),
                "precharge_3": target + offsets[2],
                "settled": settled,
                "precharge_4": settled + offsets[3]}
    for name, value in expected.items():
        if abs(balance[name] - value) > tolerance:
            raise measure.MeasurementError(
                f"the deck's {name} of {balance[name]:.5f} V differs from the balance's "
                f"{value:.5f} V")
    return settled, expected["precharge_4"]


def piezo(folder=None):
    folder = folder or run_folder()
    table, values = read("piezo.dat", ["frequency", "source_capacitance", "capacitance",
                                       "resistance", "amplitude", "cycles", "balance_cycles"],
                         folder)
    balance = measure.load_conditions(
        os.path.join(folder, "balance.txt"),
        ["settled", "precharge_4", "start_2", "start_3"]
        + [f"{name}_{run}" for run in (1, 2, 3) for name in ("precharge", "mean", "charge")])
    time = measure.column(table, "time")
    v_rail = measure.column(table, "v(RAIL)")
    v_gate = measure.column(table, "v(xdut.PG)")
    v_nvc = measure.column(table, "v(xdut.VNVC)")
    frequency = values["frequency"]
    resistance = values["resistance"]
    capacitance = values["capacitance"]
    period = 1.0 / frequency

    # Check the settled rail and that the measured run starts on it
    source_conductance = 4.0 * frequency * values["source_capacitance"]
    ideal = measure.ideal_bridge_rail(frequency, values["source_capacitance"],
                                      values["amplitude"], resistance)
    settled, precharge = check_balance(balance, (values["balance_cycles"] - 1) * period,
                                       source_conductance + 1.0 / resistance, 0.01 * ideal,
                                       values["balance_cycles"], capacitance)
    if not 0 < settled <= ideal:
        raise measure.MeasurementError(
            f"the settled rail of {settled:.4f} V lies outside 0 to the ideal {ideal:.4f} V")
    if abs(v_rail[0] - precharge) > 1e-3:
        raise measure.MeasurementError(
            f"the measured run starts at {v_rail[0]:.4f} V, not at its precharge of "
            f"{precharge:.4f} V")

    # Find whole beats of the pulse count after the first cycle
    halves = int(round(2 * values["cycles"]))
    pulses = measure.gate_pulses(time, v_gate, v_rail, period, halves * period / 2)
    counts = measure.half_cycle_counts(pulses, frequency, 2, halves)
    first, last, beats = measure.beat_window(counts)
    start, stop = (first + 2) * period / 2, (last + 2) * period / 2
    inside = [pulse for pulse in pulses if start <= pulse[0] < stop]

    # Refuse a window over which the rail still moves, against the charge it carried
    # A locked count whose rail drifts is one phase of a beat longer than the run.
    forward = measure.integrate(time, np.clip(measure.column(table, "i(VSENSE)"), 0.0, None),
                                start, stop)
    drift = measure.value_at(time, v_rail, stop) - measure.value_at(time, v_rail, start)
    if forward > 0 and abs(capacitance * drift) > 0.005 * forward:
        raise measure.MeasurementError(
            f"the rail drifts {drift * 1e3:.2f} mV over the window, more than 0.5 % of the "
            f"forward charge")

    # Compare with the lossless bridge on the same source and load
    power = measure.load_power(time, v_rail, resistance, capacitance, start, stop)
    mean_rail = measure.integrate(time, v_rail, start, stop) / (stop - start)
    window = counts[first:last]
    figures = {"load_power_pct": 100.0 * power * resistance / ideal ** 2,
               "gate_pulses": len(inside),
               "rail_v": mean_rail,
               "settled_rail_v": settled,
               "ideal_rail_v": ideal,
               "load_power_uw": 1e6 * power,
               "rail_drift_mv": 1e3 * drift,
               "window_start_cycles": start / period,
               "window_cycles": (stop - start) / period,
               "beat_cycles": (stop - start) / period / beats,
               "pulses_min": int(window.min()),
               "pulses_max": int(window.max())}

    # Split the deficit into the residue left on Cp and the rest
    residue = float(np.mean(measure.residues(time, v_nvc, v_rail, frequency, start, stop)))
    figures["residue_mv"] = 1e3 * residue
    if mean_rail < ideal:
        share, drop = measure.residue_share(ideal, mean_rail, residue, source_conductance,
                                            resistance)
        figures["residue_share_pct"] = share
        figures["residue_drop_mv"] = 1e3 * drop

    # Judge the gate only where the comparator switches, since a rail below READY's trip holds PG low
    if not inside:
        print("partial figures: PG makes no full pulse in the window, so pg_low_charge_pct "
              "and overshoot_mv are not measured")
        return figures
    figures["pg_low_charge_pct"] = measure.gated_charge_pct(
        time, measure.column(table, "i(VSENSE)"), v_gate, v_rail, start, stop)
    figures["overshoot_mv"] = 1e3 * measure.overshoot(time, v_nvc, v_rail, v_gate, start, stop)
    return figures


def pulses():
    table, values = read("pulses.dat", ["frequency", "first", "last"])
    time = measure.column(table, "time")
    frequency = values["frequency"]
    found = measure.gate_pulses(time, measure.column(table, "v(xdut.PG)"),
                                measure.column(table, "v(RAIL)"),
                                values["first"] / frequency, values["last"] / frequency)
    return {"gate_pulses": len(found),
            "half_cycles": 2 * (values["last"] - values["first"])}


def startup():
    table, values = read("startup.dat", ["frequency", "cycles"])
    time = measure.column(table, "time")
    frequency = values["frequency"]

    # Settled value from the precharged twin, over its last ten cycles
    start = (values["cycles"] - 10) / frequency
    stop = values["cycles"] / frequency
    settled = measure.integrate(time, measure.column(table, "v(SETTLED)"), start, stop)
    settled /= stop - start

    cycles, active = measure.startup(time, measure.column(table, "v(RAIL)"),
                                     measure.column(table, "v(xdut.PG)"), frequency, settled,
                                     values["cycles"])
    figures = {"settled_v": settled, "active_at_80pct": active}
    if cycles is not None:
        figures["cycles_to_80pct"] = cycles
    else:
        print("the rail never stays above 80% of its settled value for a whole cycle")
    return figures


def bias_startup():
    table, values = read("bias_startup.dat", ["ramp", "nominal"])
    time = measure.column(table, "time")
    current = measure.column(table, "i_bias")
    settle, final = measure.settle_time(time, current, values["ramp"], values["nominal"])
    figures = {"bias_na": final * 1e9}
    if settle is None:
        print(f"the bias current settles at {final * 1e9:.1f} nA, outside 0.5 to 2 times "
              f"the nominal {values['nominal'] * 1e9:.1f} nA")
    else:
        figures["settle_us"] = settle * 1e6
    return figures


def mean_after(time, current, start):
    stop = time[-1]
    if start >= stop:
        raise measure.MeasurementError("the record ends before the idle window")
    return measure.integrate(time, current, start, stop) / (stop - start)


def quiescent(folder=None):
    table, values = read("quiescent.dat", ["settle"], folder)
    time = measure.column(table, "time")
    vrec = mean_after(time, measure.column(table, "i_vrec"), values["settle"])
    vddc = mean_after(time, measure.column(table, "i_vddc"), values["settle"])
    return {"iq_ua": 1e6 * (vrec + vddc), "iq_vrec_ua": 1e6 * vrec, "iq_vddc_ua": 1e6 * vddc}


def latch():
    table, values = read("latch.dat", ["frequency", "stop", "idle", "peak", "ramp"])
    time = measure.column(table, "time")
    rail = measure.column(table, "v(RAIL)")
    gate = measure.column(table, "v(xdut.PG)")

    # Entry: the pass device must conduct when the input stops, or halfway up the rail ramp
    if values["peak"]:
        entry = values["stop"]
    else:
        entry = time[np.nonzero(rail >= 0.5 * rail[-1])[0][0]]
    if measure.value_at(time, gate, entry) >= 0.2 * measure.value_at(time, rail, entry):
        raise measure.MeasurementError(f"PG was not low at the entry, t = {entry:g} s")

    period = 1.0 / values["frequency"]
    stop = values["stop"] + values["idle"] * period
    current = measure.integrate(time, measure.column(table, "i_rail"), stop - period, stop)
    return {"idle_ua": 1e6 * current / period}


def restart():
    table, values = read("restart.dat", ["frequency", "restart", "first", "count"])
    time = measure.column(table, "time")
    period = 1.0 / values["frequency"]
    start = values["restart"] + values["first"] * period
    found = measure.gate_pulses(time, measure.column(table, "v(xdut.PG)"),
                                measure.column(table, "v(RAIL)"), start,
                                start + values["count"] * period)
    return {"gate_pulses": len(found), "half_cycles": 2 * values["count"]}


BENCHES = {"pce": pce, "reverse": reverse, "startup": startup,
           "bias_startup": bias_startup, "quiescent": quiescent, "pulses": pulses,
           "latch": latch, "restart": restart, "piezo": piezo}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one KUSTRA bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    print(f"post-processing bench {arguments.bench}")
    try:
        lines = measure.figure_lines(BENCHES[arguments.bench]())
    except measure.MeasurementError as error:
        print(f"no figures: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
