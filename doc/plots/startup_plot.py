"""Start-up plot for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("time", "v(RAIL)", "v(xdut.PG)", "v(SETTLED)")


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header[:len(COLUMNS)] != list(COLUMNS):
        sys.exit(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        sys.exit(f"{path} holds a row that is not numbers")
    if data.ndim != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        sys.exit(f"{path} holds no usable waveform")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_conditions(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    for name in ("frequency", "cycles"):
        if name not in values:
            sys.exit(f"{path} lacks {name}")
    return values


def main():
    parser = argparse.ArgumentParser(description="Plot the rail and PG of a startup run")
    parser.add_argument("folder", help="run folder of signoff sim signoff/kustra.toml startup")
    parser.add_argument("--cycles", type=float, default=6, help="cycles to show")
    parser.add_argument("--output", default="doc/plots/startup.png")
    args = parser.parse_args()

    # Check the run folder
    folder = Path(args.folder)
    waveform = folder / "startup.dat"
    conditions = folder / "conditions.txt"
    for path in (waveform, conditions):
        if not path.is_file():
            sys.exit(f"missing {path}: run signoff sim signoff/kustra.toml startup --corner tt first")
    print(f"reading {waveform}")
    table = read_table(waveform)
    values = read_conditions(conditions)
    frequency = values["frequency"]

    # Settled value from the precharged twin over its last ten cycles, as the bench takes it
    time = table["time"]
    last = (time >= (values["cycles"] - 10) / frequency)
    settled = np.trapezoid(table["v(SETTLED)"][last], time[last]) / (time[last][-1] - time[last][0])
    print(f"settled rail {settled:.4f} V from the twin")

    # Plot the first cycles
    shown = time <= args.cycles / frequency
    milliseconds = 1e3 * time[shown]
    figure, (rail_axes, gate_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                                  gridspec_kw={"height_ratios": [2, 1]})
    rail_axes.plot(milliseconds, table["v(RAIL)"][shown], color="tab:blue", label="VREC")
    rail_axes.axhline(settled, color="gray", linestyle="--", linewidth=0.8, label="settled (twin)")
    rail_axes.axhline(0.8 * settled, color="gray", linestyle=":", linewidth=0.8,
                      label="80% of settled")
    gate_axes.plot(milliseconds, table["v(xdut.PG)"][shown], color="tab:orange", linewidth=0.8)
    for axes in (rail_axes, gate_axes):
        for cycle in range(1, int(args.cycles) + 1):
            axes.axvline(1e3 * cycle / frequency, color="0.85", linewidth=0.6, zorder=0)
    rail_axes.set_ylabel("VREC (V)")
    rail_axes.set_title("Start-up at 1.2 V, 3.2 kHz, 200 nF, 55 kOhm, tt", fontsize=10)
    rail_axes.legend(loc="lower right", fontsize=8)
    gate_axes.set_ylabel("PG (V)")
    gate_axes.set_xlim(0, 1e3 * args.cycles / frequency)
    gate_axes.set_xlabel("time (ms), cycle boundaries in grey")
    figure.tight_layout()

    # Write the PNG
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output} ({Path(args.output).stat().st_size} bytes)")


if __name__ == "__main__":
    main()
