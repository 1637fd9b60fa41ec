"""Standard-cell loads from the kit's transistor netlists."""

import os
import re
from pathlib import Path

LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
SUFFIXES = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
DEVICE = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)\s*$",
                    re.IGNORECASE)


class CellError(Exception):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise CellError(f"missing standard-cell netlist {path}")
    return path


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise CellError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def subckt(text, name):
    """Lines of one subcircuit of a netlist, from .subckt to .ends."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            break
    else:
        raise CellError(f"{name} is not in the netlist")
    for stop in range(start + 1, len(lines)):
        if lines[stop].split()[:1] == [".ends"]:
            return lines[start:stop + 1]
    raise CellError(f"{name} has no .ends")


def with_junctions(line):
    """A device line with the drain and source areas that the project's cells use."""
    match = DEVICE.match(line)
    if not match:
        return line
    width = number(match.group(2))
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{line.rstrip()} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def load_inverter(path=None):
    """Subcircuit load_inverter A Y VPWR VGND: the kit's inv_1, its wells on its rails."""
    text = Path(path or library_path()).read_text()
    cell = [with_junctions(line) for line in subckt(text, LOAD_CELL)]
    if not any("ad=" in line for line in cell):
        raise CellError(f"{LOAD_CELL} holds no device that could be read")
    wrapper = [".subckt load_inverter A Y VPWR VGND",
               f"X1 A VGND VGND VPWR VPWR Y {LOAD_CELL}",
               ".ends load_inverter"]
    return "\n".join(["* Standard-cell load, from the kit's transistor netlist"] + wrapper + cell) + "\n"
