"""Model sweeps and spot checks."""

import argparse
import sys
from dataclasses import fields
from pathlib import Path

from kustra import measure, model, sweep
from kustra.model_bench import PARAMETER_FILE

CONFIG = "signoff/kustra.toml"
CORNERS = "tt,ss_cold,ff_hot"
OUT = Path("build/sweep")
RECORDS = Path("doc/records")
GENERATOR = "python3 -m kustra.model_sweep (make sweep)"

# Model grid over the amplitude and frequency range, then over loads
AMPLITUDES_V = (1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
FREQUENCIES_HZ = (800.0, 1.6e3, 3.2e3, 6.4e3, 12.8e3)
LOADS_OHM = (500.0, 1e3, 2e3, 5.5e3, 15.5e3)
LOAD_AMPLITUDES_V = (1.5, 1.2)
LOAD_FREQUENCY_HZ = 3.2e3
RLOAD_OHM = 5.5e3
CLOAD_F = 2e-6

# Transistor spot checks at tt, each one signoff sim of the pce bench
SPOTS = (
    ("model_spot_800", ["vdd=1.2,1.8", "freq=800"]),
    # Run 12.8 kHz at the reverse bench's 0.2 us step. The deck's 0.5 us reads PCE about 0.3
    # points low there, and 0.1 us moves it by less than 0.1 point (step check of make sweep).
    ("model_spot_12k8", ["vdd=1.2,1.8", "freq=12.8k", "maxstep=0.2u"]),
    ("model_spot_3k2", []),
)

CONDITIONS = ["amplitude_v", "frequency_hz", "rload_ohm", "cload_f"]
RESULT_FIELDS = [field.name for field in fields(model.Result)
                 if field.name not in ("amplitude", "frequency")]
SWEEP_COLUMNS = ["corner"] + CONDITIONS + RESULT_FIELDS + ["status"]
SPOT_COLUMNS = (["run"] + CONDITIONS
                + ["transistor_pce_pct", "transistor_output_ratio_pct", "gate_pulses",
                   "model_pce_pct", "model_output_ratio_pct",
                   "pce_difference_pts", "output_ratio_difference_pts", "status"])
TRANSISTOR_FIGURES = ("pce_pct", "output_ratio_pct", "gate_pulses")


# Model bench runs

def corner_parameters(root, corner):
    """Parameter text and parameters of one corner's model bench run."""
    folder = Path(root) / "spec" / "model" / corner
    if not folder.is_dir():
        raise sweep.SweepError(f"no run of the model bench at {corner}")
    log = folder / "command.log"
    if not log.is_file():
        raise sweep.SweepError(f"the model bench at {corner} left no log")
    text = log.read_text(errors="replace")
    failure = [line for line in text.splitlines() if line.startswith("model bench failed")]
    if failure:
        raise sweep.SweepError(failure[0])
    if "pce_error_pts" not in sweep.read_figures(text):
        raise sweep.SweepError(f"the model bench at {corner} printed no figures")

    path = folder / PARAMETER_FILE
    try:
        text = path.read_text()
    except OSError:
        raise sweep.SweepError(f"the model bench at {corner} wrote no {PARAMETER_FILE}") from None
    try:
        parameters = model.parse_parameters(text)
    except model.ModelError as error:
        raise sweep.SweepError(f"{PARAMETER_FILE} at {corner}: {error}") from None
    return text, parameters


def extracted_cells(folder):
    """Cells that a run simulated from their extracted layouts, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    cells = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("* ") and line.endswith(", extracted by Magic"):
            cells.append(line[2:].split(",")[0])
    return cells


def netlist_note(signoff_note, folders):
    for folder in folders:
        cells = extracted_cells(folder)
        if cells is not None:
            extracted = ", ".join(cells) if cells else "no cell"
            return f"{signoff_note}; {extracted} extracted by Magic"
    return f"{signoff_note}; extracted cells unknown, no cells.spice in the runs"


# Model arithmetic

def grid():
    points = [(amplitude, frequency, RLOAD_OHM, CLOAD_F)
              for amplitude in AMPLITUDES_V for frequency in FREQUENCIES_HZ]
    for amplitude in LOAD_AMPLITUDES_V:
        for load in LOADS_OHM:
            point = (amplitude, LOAD_FREQUENCY_HZ, load, CLOAD_F)
            if point not in points:
                points.append(point)
    return points


def model_row(corner, parameters, point):
    amplitude, frequency, rload, cload = point
    row = {"corner": corner, "amplitude_v": amplitude, "frequency_hz": frequency,
           "rload_ohm": rload, "cload_f": cload}
    try:
        result = model.solve(parameters, amplitude, frequency, rload, cload)
    except model.ModelError as error:
        row["status"] = f"model failed: {error}"
        return row
    row.update({name: getattr(result, name) for name in RESULT_FIELDS})
    row["status"] = "ok"
    return row


def spot_row(run, folder, figures, status, parameters):
    """Transistor figures of one pce run beside the model's at the same conditions.

    parameters is the tt Parameters, or the reason why there are none.
    """
    row = {"run": run}
    names = ["amplitude", "frequency", "resistance", "capacitance"]
    try:
        conditions = measure.load_conditions(Path(folder) / "conditions.txt", names)
    except measure.MeasurementError as error:
        row["status"] = status if status != "ok" else f"no conditions: {error}"
        return row
    row.update(amplitude_v=conditions["amplitude"], frequency_hz=conditions["frequency"],
               rload_ohm=conditions["resistance"], cload_f=conditions["capacitance"])
    if status != "ok":
        row["status"] = status
        return row
    missing = [name for name in TRANSISTOR_FIGURES if name not in figures]
    if missing:
        row["status"] = "missing transistor figures: " + " ".join(missing)
        return row
    row.update(transistor_pce_pct=figures["pce_pct"],
               transistor_output_ratio_pct=figures["output_ratio_pct"],
               gate_pulses=figures["gate_pulses"])

    # Model at the run's own conditions
    if isinstance(parameters, str):
        row["status"] = f"no tt parameters: {parameters}"
        return row
    try:
        result = model.solve(parameters, conditions["amplitude"], conditions["frequency"],
                             conditions["resistance"], conditions["capacitance"])
    except model.ModelError as error:
        row["status"] = f"model failed: {error}"
        return row
    row.update(model_pce_pct=result.pce_pct, model_output_ratio_pct=result.output_ratio_pct,
               pce_difference_pts=result.pce_pct - figures["pce_pct"],
               output_ratio_difference_pts=result.output_ratio_pct - figures["output_ratio_pct"])
    row["status"] = "ok"
    return row


def spot_rows(root, group, parameters):
    """One row for each pce run under root, named GROUP/RUN."""
    try:
        runs = sweep.collect(root, "pce")
    except sweep.SweepError as error:
        return [{"run": group, "status": str(error)}]
    return [spot_row(f"{group}/{run}", Path(root) / "spec" / "pce" / run, figures, status,
                     parameters)
            for run, figures, status in runs]


def csv_text(header, columns, rows):
    def cell(value):
        if isinstance(value, float):
            return f"{value:.6g}"
        return str(value).replace(",", ";")

    lines = [f"# {header}", ",".join(columns)]
    for row in rows:
        lines.append(",".join(cell(row[name]) if name in row else "none" for name in columns))
    return "\n".join(lines) + "\n"


def describe(row, columns):
    shown = [f"{name} {row[name]:.4g}" if isinstance(row[name], (int, float)) else str(row[name])
             for name in columns if name in row]
    return ", ".join(shown)


# Runs and records

def model_part(corners, cores, records):
    """Model bench at each corner, its parameter records and the model grid.

    Returns the rows, the tt parameters (or why there are none) and the command.
    """
    root = OUT / "model"
    names = corners.split(",")
    command = f"signoff sim {CONFIG} model --corner {corners}"
    failure = None
    try:
        command, note = sweep.simulate(CONFIG, "model", corners, [], root, cores, False)
        note = netlist_note(note, [root / "spec" / "model" / name for name in names])
    except sweep.SweepError as error:
        note = "no netlist"
        failure = str(error).splitlines()[0]

    rows = []
    tt = "the model bench did not run at tt"
    for corner in names:
        record = records / f"model_parameters_{corner}.toml"
        source = f"Generated by {GENERATOR} from the model bench at {corner}: {command}. {note}."
        try:
            if failure:
                raise sweep.SweepError(failure)
            text, parameters = corner_parameters(root, corner)
        except sweep.SweepError as error:
            print(f"{corner}: {error}", flush=True)
            record.write_text(f"# {source}\n# The run failed, so this file holds no "
                              f"parameters: {error}\n")
            rows.append({"corner": corner, "status": str(error)})
            if corner == "tt":
                tt = f"the model bench at tt failed: {error}"
            continue
        record.write_text(f"# {source}\n{text}")
        print(f"wrote {record}", flush=True)
        if corner == "tt":
            tt = parameters

        # Solve the grid
        shown = ["corner"] + CONDITIONS + ["pce_pct", "output_ratio_pct", "pulses", "status"]
        for point in grid():
            row = model_row(corner, parameters, point)
            rows.append(row)
            print(f"model {describe(row, shown)}", flush=True)

    header = (f"Model figures, generated by {GENERATOR} with kustra.model at each corner's "
              f"parameters from: {command}. {note}.")
    path = records / "model_sweep.csv"
    path.write_text(csv_text(header, SWEEP_COLUMNS, rows))
    print(f"wrote {path} ({len(rows)} rows)", flush=True)
    return rows, tt, command


def spot_part(parameters, model_command, cores, records):
    rows = []
    commands = []
    notes = []
    for group, settings in SPOTS:
        root = OUT / group
        try:
            command, note = sweep.simulate(CONFIG, "pce", "tt", settings, root, cores, False)
        except sweep.SweepError as error:
            failure = str(error).splitlines()[0]
            print(f"{group} failed: {failure}", flush=True)
            rows.append({"run": group, "status": failure})
            commands.append(f"{group} failed")
            continue
        commands.append(f"{command} ({group})")
        notes.append(netlist_note(note, sorted((root / "spec" / "pce").glob("*"))))
        for row in spot_rows(root, group, parameters):
            rows.append(row)
            print(f"spot {describe(row, SPOT_COLUMNS)}", flush=True)

    note = notes[0] if notes and len(set(notes)) == 1 else " / ".join(notes) or "no netlist"
    header = (f"Generated by {GENERATOR}. Transistor figures from: "
              f"{'; '.join(commands)}. {note}. Model figures from kustra.model at the tt "
              f"parameters of: {model_command}. Differences are model minus transistors.")
    path = records / "model_spot_tt.csv"
    path.write_text(csv_text(header, SPOT_COLUMNS, rows))
    print(f"wrote {path} ({len(rows)} rows)", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the model over the amplitude, "
                                                 "frequency and load range at each corner, "
                                                 "and spot checks against the transistors.")
    parser.add_argument("--corner", default=CORNERS)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--no-spots", action="store_true", help="model part only")
    arguments = parser.parse_args(argv)
    arguments.records.mkdir(parents=True, exist_ok=True)

    rows, parameters, command = model_part(arguments.corner, arguments.cores, arguments.records)
    if not arguments.no_spots:
        rows += spot_part(parameters, command, arguments.cores, arguments.records)

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"recorded a failure: {row.get('corner', row.get('run'))}: {row['status']}")
    if failed:
        print(f"model sweep: {len(failed)} of {len(rows)} rows failed")
        return 1
    print(f"model sweep: all {len(rows)} rows ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
