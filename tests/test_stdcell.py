"""Standard-cell load."""

from pathlib import Path

import pytest

from kustra import stdcell

CASES = Path(__file__).resolve().parent / "cases"


def test_inverter_gets_junctions_from_its_width():
    text = stdcell.load_inverter(CASES / "stdcell_inv.spice")
    assert ".subckt load_inverter A Y VPWR VGND" in text
    assert "X1 A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1" in text
    assert "w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    assert "buf_1" not in text


def test_number_reads_suffixes_and_rejects_garble():
    assert stdcell.number("650000u") == pytest.approx(0.65)
    assert stdcell.number("1e+06u") == pytest.approx(1.0)
    with pytest.raises(stdcell.CellError):
        stdcell.number("0.65um")


def test_missing_cell_or_end_fails(tmp_path):
    with pytest.raises(stdcell.CellError, match="no .ends"):
        stdcell.load_inverter(CASES / "stdcell_no_ends.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n")
    with pytest.raises(stdcell.CellError, match="not in the netlist"):
        stdcell.load_inverter(other)


def test_library_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stdcell.CellError, match="PDK_ROOT"):
        stdcell.library_path()
