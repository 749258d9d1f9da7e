"""Schematic rule check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import schematic_rules
from layout.schematic_rules import RuleError, check_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "schematic_rules"


@pytest.mark.parametrize("name, devices", [
    ("nmos_rated", 1),
    ("pmos_rated", 1),
    ("continuation", 2),
    ("length_spellings", 5),
    ("cmim_limits", 3),
    ("model_range_edges", 4),
])
def test_passes(name, devices):
    assert len(check_file(CASES / f"{name}.spice")[1]) == devices


@pytest.mark.parametrize("name, line, message", [
    ("nmos_short", 3, "below the rated 0.6 um of sg13_hv_nmos"),
    ("pmos_short", 3, "below the rated 0.5 um of sg13_hv_pmos"),
    ("continuation_short", 3, "l=0.495u, below the rated"),
    ("wrong_model", 3, "uses sg13_lv_nmos"),
    ("garbled_device", 4, "is not 4 nets, a model"),
    ("missing_length", 3, "has no l="),
    ("bad_number", 3, "not a number"),
    ("no_scale", 3, "not a plausible size"),
    ("other_element", 4, "C1 is not an X device"),
    ("no_subckt", 2, "device outside a .subckt"),
    ("cmim_narrow", 3, "w=1.135u, below the 1.14 um of MIM.a"),
    ("cmim_short", 3, "l=1.135u, below the 1.14 um of MIM.a"),
    ("cmim_small", 3, "1.2996 um2, below the 1.3 um2 of MIM.f"),
    ("cmim_large", 3, "5625.7500 um2, above the 5625.0 um2 of MIM.g"),
    ("cmim_other_cell", 4, "XCB is a cap_cmim, which only crawl_bsinv_1 may hold"),
    ("cmim_garbled", 3, "is not 4 nets, a model"),
    ("cmim_stray_word", 3, "is not 4 nets, a model"),
    ("nmos_too_long", 3, "l=10.005u, above the 10 um that the sg13_hv_nmos model covers"),
    ("pmos_too_long", 3, "l=10.005u, above the 10 um that the sg13_hv_pmos model covers"),
    ("finger_narrow", 3, "fingers 0.295 um wide, outside the 0.3 to 10 um"),
    ("finger_wide", 3, "fingers 10.005 um wide, outside the 0.3 to 10 um"),
    ("bad_fingers", 3, "ng=1.5, which is not a whole number"),
])
def test_fails(name, line, message):
    with pytest.raises(RuleError, match=message) as caught:
        check_file(CASES / f"{name}.spice")
    assert caught.value.line == line


def test_capacitor_nets_and_sizes():
    devices = check_file(CASES / "cmim_limits.spice")[1]
    name, nets, model, w, l = devices[2]
    print(f"{name}: {model} from {nets[0]} to {nets[1]}, {w * 1e6:g} um by {l * 1e6:g} um")
    assert (name, nets, model) == ("XCLARGE", ["Y", "A"], "cap_cmim")
    assert w * l * 1e12 == pytest.approx(schematic_rules.MIM_AREA_MAX)


def test_missing_file_fails():
    with pytest.raises(RuleError, match="cannot read"):
        check_file(CASES / "absent.spice")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing but a comment\n")
    with pytest.raises(RuleError, match="no .subckt"):
        check_file(empty)


def test_command_reports_each_file_and_fails(capsys):
    paths = [str(CASES / "nmos_rated.spice"), str(CASES / "nmos_short.spice"), str(CASES / "absent.spice")]
    assert schematic_rules.main(paths) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0] == f"checked {paths[0]}: 1 device"
    assert lines[1].startswith(f"FAIL {paths[1]}:3: ")
    assert lines[2].startswith(f"FAIL {paths[2]}: cannot read")


def test_repository_cells_pass():
    schematics = sorted(str(path.relative_to(ROOT)) for path in ROOT.glob("cells/*/*.spice"))
    assert schematics
    run = subprocess.run([sys.executable, "-m", "layout.schematic_rules", *schematics],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    checked = [line for line in run.stdout.splitlines() if line.startswith("checked ")]
    assert len(checked) == len(schematics)
