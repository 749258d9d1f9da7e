"""Comparison with the kit's cells"""

import json
import statistics
import tomllib
from pathlib import Path

import pytest

from charz import characterise, liberty, logic, measure, reference

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# The kit's slow Liberty is compared, where its leakage agrees with the kit's models to 2 %.
# Its typical Liberty gives 1.5 times the leakage that the models give with A high.
CORNER = "slow"
TABLE_SHARE = 0.10
CAPACITANCE_SHARE = 0.15
LEAKAGE_SHARE = 0.10

# The kit's tables were not made with a straight ramp, so its slow-input rows differ by up to
# 20 %. At its fastest input and largest load the driver hardly matters, and rise and fall
# differ by 15 % or more, so that point is held to 5 %.
POINT = (0, -1)
POINT_SHARE = 0.05

# Kit cells with one arc, characterised here on the kit's own grid
TIMED_CELLS = ["sg13g2_inv_1", "sg13g2_buf_1"]


@pytest.fixture(scope="module")
def kit_library():
    print(f"reading the kit's {reference.KIT_LIBERTY[CORNER]}")
    return liberty.read(reference.stdcell_folder() / "lib" / reference.KIT_LIBERTY[CORNER])


@pytest.fixture(scope="module", params=TIMED_CELLS)
def compared(request, kit_library, tmp_path_factory):
    name = request.param
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    cell = reference.kit_cell(name, EXTRACTED)
    (output, function), = cell.outputs.items()
    pin, = cell.inputs

    # Read the kit's tables and grid
    kit = reference.liberty_cell(kit_library, name)
    timing = kit.get_group("pin", output).get_groups("timing")[0]
    power = kit.get_group("pin", output).get_groups("internal_power")[0]
    index = timing.get_group("cell_rise")
    slews = tuple(float(value) for value in index.get_array("index_1")[0])
    loads = tuple(float(value) for value in index.get_array("index_2")[0])
    grid = measure.Grid(slews, loads, (slews[1], loads[1]))

    # Characterise the kit's cell on the same grid
    print(f"characterising {name} at {CORNER} on the kit's grid")
    corner = reference.kit_corners()[CORNER]
    results = characterise.characterise([cell], [corner], tmp_path_factory.mktemp(name), workers=2, grid=grid)
    return {"name": name, "pin": pin, "output": output, "function": logic.Function(function), "kit": kit,
            "timing": timing, "power": power, "result": results[CORNER, name]}


def errors(ours, theirs, scale):
    return [ours_value * scale / their_value - 1
            for ours_row, their_row in zip(ours, theirs)
            for ours_value, their_value in zip(ours_row, their_row)]


def point_error(ours, theirs, scale):
    row, column = POINT
    return ours[row][column] * scale / theirs[row][column] - 1


@pytest.mark.parametrize("table, other", [
    ("cell_rise", "cell_fall"),
    ("cell_fall", "cell_rise"),
    ("rise_transition", "fall_transition"),
    ("fall_transition", "rise_transition"),
])
def test_timing_tables(compared, table, other):
    timing, result = compared["timing"], compared["result"]
    ours = getattr(result.arcs[0], table)
    theirs = timing.get_group(table).get_array("values")
    swapped = timing.get_group(other).get_array("values")
    mean = statistics.mean(abs(error) for error in errors(ours, theirs, 1e9))
    same_point = point_error(ours, theirs, 1e9)
    swapped_point = point_error(ours, swapped, 1e9)
    print(f"{compared['name']} {table}: mean error {mean:.1%} over the table; at the fastest input and "
          f"largest load {same_point:+.1%} against the kit's {table} and {swapped_point:+.1%} against its {other}")
    assert mean <= TABLE_SHARE
    assert abs(same_point) <= POINT_SHARE
    assert abs(swapped_point) > POINT_SHARE


# Where the load's CV2 is over 15 times the internal energy, the internal energy is a difference
# of two large figures in both characterisations, and the kit's falls by a third at 0.3 pF.
ENERGY_LOAD_RATIO = 15


def test_energy_sum(compared):
    power, result = compared["power"], compared["result"]
    vdd = reference.kit_corners()[CORNER].vdd
    arc = result.arcs[0]
    ours = [[rise + fall for rise, fall in zip(rises, falls)]
            for rises, falls in zip(arc.rise_energy, arc.fall_energy)]
    theirs = [[rise + fall for rise, fall in zip(rises, falls)]
              for rises, falls in zip(power.get_group("rise_power").get_array("values"),
                                      power.get_group("fall_power").get_array("values"))]
    loads = arc.grid.loads_pf
    kept = [(ours_value * 1e12 / their_value - 1)
            for ours_row, their_row in zip(ours, theirs)
            for ours_value, their_value, load in zip(ours_row, their_row, loads)
            if load * vdd ** 2 < ENERGY_LOAD_RATIO * their_value]
    mean = statistics.mean(kept)
    print(f"{compared['name']} rise plus fall energy: {mean:+.1%} against the kit, mean over {len(kept)} points")
    assert len(kept) >= 14
    assert abs(mean) <= TABLE_SHARE


# Expect this one to fail until the buffer's input capacitance is understood
BUFFER_CAPACITANCE = ("sg13g2_buf_1's A takes 2.55 fF here and 2.12 fF in the kit's slow Liberty, "
                      "21 % more, where 15 % is allowed")


def test_capacitance(compared, request):
    if compared["name"] == "sg13g2_buf_1":
        request.applymarker(pytest.mark.xfail(strict=True, reason=BUFFER_CAPACITANCE))
    pin, result = compared["pin"], compared["result"]
    ours = sum(result.capacitance[pin]) / 2 * 1e12
    theirs = float(compared["kit"].get_group("pin", pin)["capacitance"])
    print(f"{compared['name']} capacitance of {pin}: {ours:.5f} pF here, {theirs:.5f} pF in the kit")
    assert abs(ours / theirs - 1) <= CAPACITANCE_SHARE


def test_leakage_states(compared):
    pin, output, function = compared["pin"], compared["output"], compared["function"]
    theirs = {str(group["when"]).strip('"'): float(group["value"])
              for group in compared["kit"].get_groups("leakage_power")}

    # Name each state as the kit does, with the output's level after the input's
    ours = {}
    for levels, power in compared["result"].leakage:
        ours[logic.condition({**levels, output: function.value(levels)})] = power * 1e12
    print(f"{compared['name']} leakage here {ours}; the kit gives {theirs}")
    assert sorted(ours) == sorted(theirs)
    for state, value in ours.items():
        assert abs(value / theirs[state] - 1) <= LEAKAGE_SHARE, state
    assert max(ours, key=ours.get) == max(theirs, key=theirs.get), f"{pin} leaks most in another state"


def test_ties_summed(kit_library):
    parts = [reference.figures(kit_library, name, measure.NOMINAL_SLEW_NS, measure.NOMINAL_LOAD_PF)
             for name in ("sg13g2_tiehi", "sg13g2_tielo")]
    summed = reference.together(parts)
    print(f"sg13g2_tiehi and sg13g2_tielo together: {summed}")
    assert summed["area"] == pytest.approx(2 * 7.2576)
    assert summed["leakage"] == pytest.approx(14.3388 + 12.6011)
    assert summed["leakage_worst"] == summed["leakage"]
    assert "cell_rise" not in summed


# Refusals, which come before any simulation

def description(tmp_path, pairs, kit_cells):
    """A description with the kit's corners and the given pairs and kit cells"""
    corners = tomllib.loads(reference.DESCRIPTION.read_text())["corner"]
    lines = []
    for corner in corners:
        lines += ["[[corner]]", *[f"{key} = {json.dumps(value)}" for key, value in corner.items()], ""]
    for crawl, kit in pairs:
        lines += ["[[pair]]", f"crawl = {json.dumps(crawl)}", f"kit = {json.dumps(kit)}", ""]
    for name, outputs in kit_cells.items():
        pins = ", ".join(f"{pin} = {json.dumps(text)}" for pin, text in outputs.items())
        lines += [f"[{name}]", f"outputs = {{ {pins} }}", ""]
    path = tmp_path / "reference.toml"
    path.write_text("\n".join(lines))
    return path


def refusal(tmp_path, capsys, pairs, kit_cells):
    path = description(tmp_path, pairs, kit_cells)
    out = tmp_path / "comparison.rst"
    status = reference.main(["--description", str(path), "--lib", str(ROOT / "lib"), "--extracted", str(EXTRACTED),
                             "--runs", str(tmp_path / "runs"), "--out", str(out), "--workers", "2"])
    message = capsys.readouterr().err
    print(f"refused with: {message.strip()}")
    assert status == 1
    assert not out.exists()
    assert not (tmp_path / "runs").exists()
    return message


def test_refuses_kit_cell_missing_from_liberty(tmp_path, capsys):
    message = refusal(tmp_path, capsys, [("crawl_inv_1", ["sg13g2_inv_3"])], {"sg13g2_inv_3": {"Y": "!A"}})
    assert f"{reference.KIT_LIBERTY['typical']} has no cell sg13g2_inv_3" in message


def test_refuses_undescribed_kit_cell(tmp_path, capsys):
    message = refusal(tmp_path, capsys, [("crawl_inv_1", ["sg13g2_inv_2"])], {"sg13g2_inv_1": {"Y": "!A"}})
    assert "sg13g2_inv_2 has no entry in reference.toml" in message


@pytest.mark.parametrize("crawl, kit, expected", [
    ("crawl_inv 1", ["sg13g2_inv_1"], "'crawl_inv 1' as a CRAWL cell, which is no cell name"),
    ("crawl_inv_1", ["sg13g2-inv-1"], "'sg13g2-inv-1' as a kit cell, which is no cell name"),
    ("sg13g2_inv_1", ["crawl_inv_1"], "CRAWL cells begin with crawl_"),
    ("crawl_inv_2", ["sg13g2_inv_1"], "crawl_tt.lib has no cell crawl_inv_2"),
])
def test_refuses_garbled_pair(tmp_path, capsys, crawl, kit, expected):
    message = refusal(tmp_path, capsys, [(crawl, kit)], {"sg13g2_inv_1": {"Y": "!A"}})
    assert expected in message


def test_refuses_tie_beside_inverter(tmp_path, capsys):
    message = refusal(tmp_path, capsys, [("crawl_tie_1", ["sg13g2_inv_1"])], {"sg13g2_inv_1": {"Y": "!A"}})
    assert "crawl_tie_1 has no inputs and sg13g2_inv_1 has inputs" in message


def test_refuses_summed_timed_cells(tmp_path, capsys):
    message = refusal(tmp_path, capsys, [("crawl_buf_1", ["sg13g2_inv_1", "sg13g2_buf_1"])],
                      {"sg13g2_inv_1": {"Y": "!A"}, "sg13g2_buf_1": {"X": "A"}})
    assert "crawl_buf_1 is compared with 2 kit cells" in message


def test_refuses_garbled_crawl_liberty(tmp_path, capsys):
    library = tmp_path / "lib"
    library.mkdir()
    for name in ("tt", "ss"):
        (library / f"crawl_{name}.lib").write_text((ROOT / "tests" / "cases" / "verilog" / "garbled.lib").read_text())
    path = description(tmp_path, [("crawl_inv_1", ["sg13g2_inv_1"])], {"sg13g2_inv_1": {"Y": "!A"}})
    status = reference.main(["--description", str(path), "--lib", str(library), "--extracted", str(EXTRACTED),
                             "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "comparison.rst")])
    message = capsys.readouterr().err
    print(f"refused with: {message.strip()}")
    assert status == 1
    assert "crawl_tt.lib: not valid Liberty near line" in message
    assert not (tmp_path / "runs").exists()
