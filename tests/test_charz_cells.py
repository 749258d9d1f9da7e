"""Characteriser cell and corner input tests"""

from pathlib import Path

import pytest

from charz import cells, corners
from charz.cells import CellError
from charz.corners import CornerError

CASES = Path(__file__).resolve().parent / "cases" / "charz"
CELLS = CASES / "cells"
DESCRIPTIONS = CELLS / "descriptions.toml"


def load(name):
    return cells.load([name], extracted=CELLS, lef=CELLS, path=DESCRIPTIONS)[0]


# Cell descriptions

def test_inverter():
    cell = load("case_inv")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.inputs == ["A"]
    assert cell.outputs == {"Y": "!A"}
    assert cell.area == pytest.approx(1.92 * 5.04)
    assert cell.netlist == CELLS / "case_inv.spice"


def test_tap_without_devices():
    cell = load("case_tap")
    assert (cell.physical, cell.ports, cell.inputs, cell.outputs) == ("tap", ["VDD", "VSS"], [], {})


@pytest.mark.parametrize("name, message", [
    ("case_absent", "there is no netlist .*case_absent.spice; run signoff extract first"),
    ("case_no_subckt", "case_no_subckt.spice has no .subckt case_no_subckt"),
    ("case_no_macro", "case_no_macro.lef has no macro case_no_macro"),
    ("case_no_size", "macro case_no_size in .*case_no_size.lef has no SIZE"),
    ("case_stranger", "case_stranger pin Y uses B, which is no input"),
    ("case_garbled_function", "case_garbled_function pin Y: .*ends early"),
    ("case_tap_device", "case_tap_device is a tap cell but its netlist holds X0"),
    ("case_unknown_key", r"case_unknown_key has unknown keys \['drive'\]"),
])
def test_refused(name, message):
    with pytest.raises(CellError, match=message):
        load(name)


def test_garbled_descriptions(tmp_path):
    path = tmp_path / "descriptions.toml"
    path.write_text("[case_inv\noutputs = { Y = \"!A\" }\n")
    with pytest.raises(CellError, match="is not TOML"):
        cells.load(["case_inv"], CELLS, CELLS, path=path)


def test_cell_without_entry_names_its_file():
    with pytest.raises(CellError, match="case_nand2 has no entry in descriptions.toml"):
        load("case_nand2")


# Corners

def test_two_corners():
    found = corners.load(CASES / "corners" / "two_corners.toml")
    assert sorted(found) == ["ss_cold", "tt"]
    assert found["tt"] == corners.Corner("tt", "tt", 3.3, 25.0, "typ", "typ")
    assert found["ss_cold"].cap == "wcs"
    assert found["ss_cold"].label() == "ss_cold_3p00V_m40C"
    assert ".lib cornerMOShv.lib mos_ss" in found["ss_cold"].models().splitlines()


def test_locked_limits_hold_tt():
    tt = corners.load()["tt"]
    assert (tt.process, tt.vdd) == ("tt", 3.3)


@pytest.mark.parametrize("name, message", [
    ("no_corner", r"has no \[\[corner\]\]"),
    ("over_voltage", "corner tt_high runs at 3.6 V, outside 0 to 3.3 V"),
    ("unknown_process", "corner tt_mismatch has an unknown process tt_mismatch"),
    ("missing_vdd", "corner tt has no 'vdd'"),
    ("garbled", "garbled.toml is not TOML"),
    ("absent", "there is no limits file"),
])
def test_corners_refused(name, message):
    with pytest.raises(CornerError, match=message):
        corners.load(CASES / "corners" / f"{name}.toml")


def test_repeated_corner_name_fails():
    with pytest.raises(CornerError, match="tt"):
        corners.load(CASES / "corners" / "repeated_name.toml")
