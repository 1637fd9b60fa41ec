"""ngspice runs for command benches."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE_LINE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"meas\w*\s+\w+\s+\S+.*failed!", re.IGNORECASE)


class SimulationError(Exception):
    pass


def parse_measures(text, names):
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise SimulationError(f"measure {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"measure {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("missing measures: " + " ".join(missing))
    return values


def check_log(text):
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise SimulationError(f"ngspice reported a failure: {line.strip()}")


def run(deck_path, log_path):
    """Run one deck in batch mode in its own folder; return the log and the CPU seconds."""
    deck_path = Path(deck_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=deck_path.parent)
        except OSError as error:
            raise SimulationError(f"ngspice did not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode}, see {log_path}")
    check_log(text)
    return text, cpu


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def command_setup():
    """Run folder, header, netlist and supply of a command bench, from signoff's environment."""
    work_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise SimulationError("SIGNOFF_VDD is not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    return work_dir, header, netlist, vdd


def print_figures(results):
    """Print each figure as name = value, whole numbers as such."""
    for name, value in results.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
