"""Characteriser cell, corner and Liberty group tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from charz import cells, corners, liberty, measure, verilog
from charz.cells import CellError
from charz.characterise import Result
from charz.corners import CornerError
from charz.liberty import LibertyError
from charz.measure import Arc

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


def test_tie_without_inputs():
    cell = load("case_tie")
    assert cell.ports == ["HI", "LO", "VDD", "VSS"]
    assert (cell.inputs, cell.outputs, cell.physical) == ([], {"HI": "1", "LO": "0"}, "")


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
    ("case_tie_garbled", "case_tie_garbled pin LO uses O, which is no input"),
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


# Liberty groups

TIE_GROUP = """\
  cell (case_tie) {
    area : 9.6768;
    cell_leakage_power : 0.25;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }"""


def tie_result():
    """The tie's result at tt as the characteriser assembles it, leaking 0.25 pW"""
    return Result(cell=load("case_tie"), corner=corners.load()["tt"], leakage=[({}, 2.5e-13)])


def test_tie_group():
    # Write leakage once, with no state group, no input pin and no load limit
    text = "\n".join(liberty.cell_lines(tie_result(), measure.LIBRARY_GRID))
    print(text)
    assert text == TIE_GROUP


def test_tie_library_is_read(tmp_path):
    path = tmp_path / "crawl_tt.lib"
    liberty.write(path, "crawl_tt", corners.load()["tt"], [tie_result()], "test")

    # Read it back as the Verilog writer does
    print(f"reading {path} with the Verilog writer")
    tie = verilog.read_library(path)["case_tie"]
    assert tie.pins == [("HI", "output"), ("LO", "output")]
    assert tie.functions == {"HI": ("const", 1), "LO": ("const", 0)}
    assert (tie.arcs, tie.register) == ({}, None)

    # Read it with OpenSTA and Yosys, which must not complain
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} must be on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    print(f"OpenSTA: {run.stdout.strip()}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "CELLS 1" in run.stdout.splitlines()
    assert "warning" not in (run.stdout + run.stderr).lower()
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    print(f"Yosys: exit {run.returncode}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "warning" not in (run.stdout + run.stderr).lower()


def test_group_without_leakage_fails():
    result = tie_result()
    result.leakage = []
    with pytest.raises(LibertyError, match="case_tie at tt has leakage for 0 of its 1 input states"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)


def test_group_with_a_stranger_arc_fails():
    result = tie_result()
    result.arcs = [Arc(pin="A", output="HI", sense="positive_unate")]
    with pytest.raises(LibertyError, match="case_tie has an arc A to HI, which joins no input to an output"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)


def test_group_without_capacitance_fails():
    result = Result(cell=load("case_inv"), corner=corners.load()["tt"],
                    leakage=[({"A": 0}, 1e-13), ({"A": 1}, 2e-13)])
    with pytest.raises(LibertyError, match="case_inv at tt has no capacitance of A"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)
