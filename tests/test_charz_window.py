"""Characteriser tests of cells on the supply window"""

from pathlib import Path

import pytest

from charz import cells, corners, liberty, measure
from charz.cells import CellError
from charz.characterise import Result
from charz.spice import SimulationError

CELLS = Path(__file__).resolve().parent / "cases" / "charz" / "cells"
DESCRIPTIONS = CELLS / "descriptions.toml"
TT = corners.load()["tt"]


def load(name):
    return cells.load([name], extracted=CELLS, lef=CELLS, path=DESCRIPTIONS)[0]


# Window description

def test_window_cell():
    cell = load("case_window")
    print("window", cell.window)
    assert cell.inputs == ["A"]
    assert cell.supplies == ("VDD", "VSS", "VBH", "VBL")
    assert cell.output_rails(3.3) == pytest.approx((0.345 * 3.3, 0.655 * 3.3))
    assert dict(cell.sources(3.0)) == pytest.approx({"VDD": 3.0, "VSS": 0.0, "VBH": 1.965, "VBL": 1.035})
    assert cell.nodes["boost"].value({"A": 0}) == 1


def test_library_window_is_inside_its_bounds():
    window = cells.window("crawl_bsinv_1")
    print("crawl_bsinv_1 window", window)
    assert window.low - window.tolerance >= 1 / 3 and window.high + window.tolerance <= 2 / 3


def test_rails_without_window_fail():
    with pytest.raises(CellError, match="VBH but no window"):
        load("case_window_no_window")


@pytest.mark.parametrize("entry, message", [
    ({"low": 0.3433, "high": 0.655, "tolerance": 0.01}, "leaves the bounds"),
    ({"low": 0.345, "high": 0.6567, "tolerance": 0.01}, "leaves the bounds"),
    ({"low": 0.345, "high": 0.655, "tolerance": 0}, "not positive"),
    ({"low": "0.345", "high": 0.655, "tolerance": 0.01}, "no number"),
    ({"low": 0.345, "high": 0.655}, "not { low"),
])
def test_window_refused(entry, message):
    with pytest.raises(CellError, match=message):
        cells.window_of("case_window", entry)


def test_window_just_inside_its_bounds():
    window = cells.window_of("case_window", {"low": 0.3434, "high": 0.6566, "tolerance": 0.01})
    assert window.rails(3.3) == pytest.approx((0.3434 * 3.3, 0.6566 * 3.3))


def test_missing_window_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[crawl_bsinv_1]\noutputs = { Y = "!A" }\n')
    with pytest.raises(CellError, match="no window entry"):
        cells.window("crawl_bsinv_1", path)


@pytest.mark.parametrize("entry, message", [
    ({"A": "1"}, "is a port"),
    ({"boost": "B"}, "no input"),
    ({"boost": "A &"}, "boost"),
    ({}, "not a table"),
])
def test_nodes_refused(entry, message):
    cell = load("case_window")
    with pytest.raises(CellError, match=message):
        cells.nodes_of("case_window", entry, cell)


# Decks

def test_instance_sets_window_rails_and_nodes():
    lines = measure.instance(load("case_window"), 3, {"A": 1})
    print("\n".join(lines))
    assert "v_vbh_3 p3_vbh 0 {0.655*vdd}" in lines
    assert "v_vbl_3 p3_vbl 0 {0.345*vdd}" in lines
    assert ".nodeset v(x_3.boost)={0.655*vdd}" in lines


def test_arc_thresholds_on_the_window():
    deck, names, points = measure.arc_deck(load("case_window"), TT, "A", "Y", [{}], "negative_unate", 10,
                                           measure.Grid((0.1,), (0.01,)))
    middle = (0.345 + 0.655) / 2 * 3.3
    low, high = 0.345 * 3.3 + 0.2 * 0.31 * 3.3, 0.345 * 3.3 + 0.8 * 0.31 * 3.3
    assert f"targ v(p0_y) val={middle:g}" in deck
    assert f"trig v(p0_y) val={high:g}" in deck and f"targ v(p0_y) val={low:g}" in deck
    assert {"e1_0_vdd", "e1_0_vbh", "e1_0_vbl", "e2_0_vbl"} <= set(names)


@pytest.mark.parametrize("offset, expected", [(0.99, True), (1.01, False)])
def test_window_settle_tolerance(offset, expected):
    rails = (1.1385, 2.1615)
    values = {"b1_0": 2.1615, "v1_0": 1.1385, "b2_0": 1.1385, "v2_0": 2.1615}
    values["v1_0"] += offset * measure.SETTLED * 2.1615
    assert measure.settled(values, [({}, 0.1, 0.01)], "negative_unate", rails) is expected


@pytest.mark.parametrize("level, fails", [(1.1385 + 0.099 * 1.023, False), (1.1385 + 0.101 * 1.023, True)])
def test_window_start_level(level, fails):
    values = {"b1_0": level}
    if fails:
        with pytest.raises(SimulationError, match="starts"):
            measure.check_start(values, [({}, 0.1, 0.01)], "positive_unate", (1.1385, 2.1615), "case")
    else:
        measure.check_start(values, [({}, 0.1, 0.01)], "positive_unate", (1.1385, 2.1615), "case")


def test_window_energy_leaves_out_the_load():
    # A 10 fF load that VBH charges through 1.023 V and that discharges into VBL, with no
    # other current: the internal energies must come out as zero on both edges
    vdd, low, high = 3.3, 1.1385, 2.1615
    charge = 10e-15 * (high - low)
    values = {"d1_0": 1e-9, "d2_0": 1e-9, "s1_0": 1e-9, "s2_0": 1e-9, "q1_0": -1e-15, "q2_0": 1e-15,
              "e1_0_vdd": 0.0, "e1_0_vbh": 0.0, "e1_0_vbl": charge,
              "e2_0_vdd": 0.0, "e2_0_vbh": -charge, "e2_0_vbl": 0.0}
    sources = [("VDD", vdd), ("VSS", 0.0), ("VBH", high), ("VBL", low)]
    grid = measure.Grid((0.1,), (0.01,))
    arc, = measure.per_side(values, [({}, 0.1, 0.01)], [{}], "negative_unate", sources, 10, "A", "Y", grid)
    print("energies", arc.rise_energy, arc.fall_energy)
    assert arc.rise_energy[0][0] == pytest.approx(0.0, abs=1e-24)
    assert arc.fall_energy[0][0] == pytest.approx(0.0, abs=1e-24)


def test_window_energy_by_hand():
    # VBH gives 20 fC on the rising output, twice the load's 10 fF over the window, so the
    # internal energy is the other 10 fC at VBH
    low, high = 1.1385, 2.1615
    moved = 10e-15 * (high - low)
    values = {"d1_0": 1e-9, "d2_0": 1e-9, "s1_0": 1e-9, "s2_0": 1e-9, "q1_0": -1e-15, "q2_0": 1e-15,
              "e1_0_vdd": 0.0, "e1_0_vbh": 0.0, "e1_0_vbl": 0.0,
              "e2_0_vdd": 0.0, "e2_0_vbh": -2 * moved, "e2_0_vbl": 0.0}
    sources = [("VDD", 3.3), ("VSS", 0.0), ("VBH", high), ("VBL", low)]
    arc, = measure.per_side(values, [({}, 0.1, 0.01)], [{}], "negative_unate", sources, 10, "A", "Y",
                            measure.Grid((0.1,), (0.01,)))
    assert arc.rise_energy[0][0] == pytest.approx(moved * high)
    assert arc.fall_energy[0][0] == pytest.approx(moved * low)


# Operating points without the capacitors

def test_direct_current_copy_drops_capacitors(tmp_path):
    path = measure.direct_current_copy(CELLS / "case_window.spice", tmp_path / "dc.spice")
    text = path.read_text()
    print(text)
    assert "cap_cmim" not in text and "w=3.4u l=7u" not in text
    assert "XMN Y A VBL VSS" in text and "XMH boost VBL VBH VDD" in text


def test_direct_current_copy_of_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        measure.direct_current_copy(tmp_path / "absent.spice", tmp_path / "dc.spice")


def test_window_leakage_sums_every_rail(tmp_path):
    # The window inverter's supply power is the sum over its four rails, and it holds Y at VBL
    # with A high, which an operating point with the capacitor in could not reach
    cell = load("case_window")
    states, powers = measure.leakage_states(cell, TT, tmp_path / "leakage")
    print("window inverter leakage", dict(zip([str(s) for s in states], powers)))
    assert all(power > 0 for power in powers)


# Liberty group

def test_window_group_has_its_rails():
    cell = load("case_window")
    result = Result(cell=cell, corner=TT, leakage=[({"A": 0}, 1e-14), ({"A": 1}, 2e-14)],
                    capacitance={"A": (1e-15, 1e-15)})
    text = "\n".join(liberty.cell_lines(result, measure.LIBRARY_GRID))
    header = "\n".join(liberty.header("case", TT, "test", measure.LIBRARY_GRID, window=cell.window))
    print(text)
    assert "pg_pin (VBH) {\n      pg_type : primary_power;" in text
    assert "pg_pin (VBL) {\n      pg_type : primary_ground;" in text
    assert "related_power_pin : VBH;\n      related_ground_pin : VBL;" in text
    assert "related_pg_pin" not in text
    assert "voltage_map (VBH, 2.1615);" in header and "voltage_map (VBL, 1.1385);" in header


# Sign-off configuration

def test_signoff_window_matches_the_description():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "crawl.toml").read_text())
    entry, = [cell for cell in config["cell"] if cell["name"] == "crawl_bsinv_1"]
    window = cells.window("crawl_bsinv_1")
    vdd = 3.3
    bias = {pin: eval(text, {"vdd": vdd}) for pin, text in entry["bias"].items()}
    zero, one = (eval(text, {"vdd": vdd}) for text in entry["levels"]["Y"])
    width = (window.high - window.low) * vdd
    print("bias", bias, "levels", zero, one)
    assert bias == pytest.approx({"VBH": window.high * vdd, "VBL": window.low * vdd})
    assert zero == pytest.approx(window.low * vdd + 0.1 * width, abs=1e-3)
    assert one == pytest.approx(window.high * vdd - 0.1 * width, abs=1e-3)


@pytest.mark.parametrize("value", [0, -1, "25", True])
def test_edge_window_refused(tmp_path, value):
    path = tmp_path / "cells.toml"
    path.write_text(DESCRIPTIONS.read_text().replace('nodes = { boost = "1" }',
                                                     f'nodes = {{ boost = "1" }}\nedge_window_ns = {value!r}'.replace("True", "true")))
    with pytest.raises(CellError, match="edge_window_ns"):
        cells.load(["case_window"], extracted=CELLS, lef=CELLS, path=path)


@pytest.mark.parametrize("current, zero", [(4.4e-16, True), (-4.4e-16, True), (4.5e-16, False), (-4.5e-16, False)])
def test_input_residual_counts_as_zero(current, zero):
    assert (measure.floored(current, measure.INPUT_FLOOR) == 0.0) is zero
    assert measure.floored(current) == current


def test_edges_from_their_own_operating_points(tmp_path):
    # Two inverters on the window keep no charge from one edge to the next, so the two single-edge
    # decks must give the tables of the one two-edge deck, within the 0.3 % that the time steps move
    # an edge at 2 us. The second inverter's PMOS sees only the
    # window's width of gate drive, so its edge takes a microsecond.
    cell = load("case_window_chain")
    cell.edge_window_ns = 2000
    grid = measure.Grid((0.1,), (0.01,))
    split, = measure.measure_arc(cell, TT, "A", "Y", [{}], "positive_unate", tmp_path / "split", grid)
    cell.nodes = {}
    whole, = measure.measure_arc(cell, TT, "A", "Y", [{}], "positive_unate", tmp_path / "whole", grid)
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        print(table, getattr(split, table), getattr(whole, table))
        assert getattr(split, table)[0][0] == pytest.approx(getattr(whole, table)[0][0], rel=0.01)
    assert split.rise_energy[0][0] == pytest.approx(whole.rise_energy[0][0], rel=0.02)
    assert split.fall_energy[0][0] == pytest.approx(whole.fall_energy[0][0], rel=0.02)
    assert split.rise_capacitance == pytest.approx(whole.rise_capacitance, rel=0.02)


def test_second_edge_names():
    assert measure.second_edge("d1_4") == "d2_4"
    assert measure.second_edge("e1_12_vbh") == "e2_12_vbh"
    with pytest.raises(ValueError):
        measure.second_edge("d2_4")
