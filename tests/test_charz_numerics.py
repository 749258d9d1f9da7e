"""Characteriser numerics tests"""

import dataclasses
import re
from pathlib import Path

import pytest

from charz import cells, characterise, corners, liberty, logic, measure, spice
from charz.measure import LOADS_PF, SLEWS_NS, Arc
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LOGS = Path(__file__).resolve().parent / "cases" / "charz" / "logs"
CELLS = Path(__file__).resolve().parent / "cases" / "charz" / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"


def log(name):
    return (LOGS / f"{name}.log").read_text()


def edited(text, old, new):
    """The text with one line changed, refusing a line that is not there"""
    assert text.count(old) == 1, f"'{old}' is not in the log once"
    return text.replace(old, new)


# Log checks

def test_clean_leakage_log_passes():
    spice.check_log(log("clean"))


def test_clean_measure_log_passes():
    spice.check_log(log("measure"))


def test_transient_fallback_fails():
    with pytest.raises(SimulationError, match=r"fell back to a transient \(log line \d+: Note: Transient op started"):
        spice.check_log(log("fallback"))


@pytest.mark.parametrize("name, line", [
    ("gmin_dynamic", "Warning: Dynamic gmin stepping failed"),
    ("gmin_true", "Warning: True gmin stepping failed"),
    ("gmin_spice3", "Warning: spice3 gmin stepping failed"),
])
def test_failed_gmin_stepping_fails(name, line):
    with pytest.raises(SimulationError, match=rf"gmin or source stepping.*log line \d+: {line}\)"):
        spice.check_log(log(name))


def test_failed_source_stepping_fails():
    with pytest.raises(SimulationError, match=r"log line \d+: Warning: source stepping failed\)"):
        spice.check_log(log("source"))


def test_error_line_fails():
    with pytest.raises(SimulationError, match=r"reported an error \(log line \d+: Error: no such device"):
        spice.check_log(log("error"))


def test_failed_measure_is_left_to_results():
    text = log("measure")
    assert "Error: measure  d2_0" in text and "d2_0 trig v(p0_a)" in text
    spice.check_log(text)
    with pytest.raises(SimulationError, match="measure d2_0 failed"):
        spice.results(text, ["d1_0", "d2_0"])


# Reading results

def test_results_read_prints_and_measures():
    printed = spice.results(log("clean"), ["i(v_vdd_0)", "v(p1_y)"])
    assert printed == {"i(v_vdd_0)": -1.90117019350e-14, "v(p1_y)": 8.513877186289e-10}
    measured = spice.results(log("measure"), ["d1_0", "s1_0"])
    assert measured == {"d1_0": 8.973861e-11, "s1_0": 7.629940e-11}


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="run.log: 1 results are missing from the log: d3_0"):
        spice.results(log("measure"), ["d1_0", "d3_0"], "run.log: ")


def test_result_printed_twice_fails():
    line = "i(v_vdd_1) = -3.39267798099e-13"
    text = edited(log("clean"), line, f"{line}\n{line}")
    with pytest.raises(SimulationError, match=r"i\(v_vdd_1\) is printed twice"):
        spice.results(text, ["i(v_vdd_1)"])


@pytest.mark.parametrize("value", ["1.2.3e-9", "nan", "-nan", "inf", "8.97e-11x", ""])
def test_garbled_value_fails(value):
    text = edited(log("measure"), "=  8.973861e-11 targ", f"=  {value} targ")
    with pytest.raises(SimulationError, match="missing from the log: d1_0"):
        spice.results(text, ["d1_0", "s1_0"])


def test_failed_line_fails():
    text = edited(log("measure"), "d1_0                =  8.973861e-11", "d1_0                =  failed")
    with pytest.raises(SimulationError, match="measure d1_0 failed"):
        spice.results(text, ["d1_0"])


# Current sums and repeated points

LARGEST = 2.0e-13


@pytest.mark.parametrize("share", [0.0099, 0.0101])
@pytest.mark.parametrize("largest_port", ["VDD", "VSS"])
def test_current_sum_limit(share, largest_port):
    surplus = share * LARGEST
    if largest_port == "VDD":
        currents = {"VDD": LARGEST, "VSS": -(LARGEST - surplus), "A": 0.0}
    else:
        currents = {"VDD": LARGEST - surplus, "VSS": -LARGEST, "A": 0.0}
    if share < measure.CURRENT_SUM_SHARE:
        measure.check_currents(currents, "case")
    else:
        with pytest.raises(SimulationError, match="case: the currents into the cell sum to"):
            measure.check_currents(currents, "case")


@pytest.mark.parametrize("move", [0.0098, 0.0102])
@pytest.mark.parametrize("larger_first", [True, False])
def test_repeat_limit(move, larger_first):
    larger = 5.0e-13
    smaller = larger * (1 - move)
    first, second = (larger, smaller) if larger_first else (smaller, larger)
    if move < measure.REPEAT_SHARE:
        measure.check_repeat(first, second, "case")
    else:
        with pytest.raises(SimulationError, match="case: leakage moved"):
            measure.check_repeat(first, second, "case")


def test_current_under_the_floor_counts_as_zero():
    assert measure.floored(0.99 * measure.CURRENT_FLOOR) == 0.0
    assert measure.floored(-1.01 * measure.CURRENT_FLOOR) == -1.01 * measure.CURRENT_FLOOR


def test_no_current_passes_only_without_inputs():
    measure.check_currents({"VDD": 0.0, "VSS": 0.0}, "case", may_be_zero=True)
    with pytest.raises(SimulationError, match="case: every current into the cell is below 1e-16 A"):
        measure.check_currents({"VDD": 0.0, "VSS": 0.0, "A": 0.0}, "case")


def test_current_sum_holds_without_inputs():
    with pytest.raises(SimulationError, match="case: the currents into the cell sum to"):
        measure.check_currents({"VDD": LARGEST, "VSS": -0.98 * LARGEST}, "case", may_be_zero=True)


@pytest.mark.parametrize("share", [0.99, 1.01])
@pytest.mark.parametrize("positive_port", ["VDD", "VBL"])
def test_current_sum_noise_floor(share, positive_port):
    # Four ports of about 10 fA, where one percent is under the noise of four floors
    noise = 4 * measure.CURRENT_FLOOR
    surplus = share * noise
    currents = {"VDD": -1.0e-14, "VSS": 0.6e-14, "VBH": -0.8e-14, "VBL": 1.2e-14}
    currents[positive_port] += surplus
    assert measure.CURRENT_SUM_SHARE * max(abs(value) for value in currents.values()) < noise
    if share < 1:
        measure.check_currents(currents, "case")
    else:
        with pytest.raises(SimulationError, match="more than 4e-16 A of solver noise on its 4 ports"):
            measure.check_currents(currents, "case")


def test_repeat_sign_change_fails():
    with pytest.raises(SimulationError, match="leakage moved"):
        measure.check_repeat(2.4e-13, -2.4e-13, "case")


# Choosing the slower side state

def arc(when, fill, capacitance, window):
    """An arc whose every table entry is fill(table, row, column)"""
    made = Arc(pin="A", output="Y", sense="positive_unate", when=when, window_ns=window,
               rise_capacitance=capacitance[0], fall_capacitance=capacitance[1])
    for table in measure.TABLES:
        setattr(made, table, [[fill(table, row, column) for column in range(len(LOADS_PF))]
                              for row in range(len(SLEWS_NS))])
    return made


def checkered(low, high):
    """Low on even entries and high on odd ones"""
    return lambda row, column: high if (row + column) % 2 else low


def side_b0(table, row, column):
    # Slower rising delay on odd entries, with the faster rising slew there
    values = {
        "cell_rise": checkered(1.0, 3.0),
        "rise_transition": checkered(9.0, 4.0),
        "cell_fall": checkered(5.0, 5.0),
        "fall_transition": checkered(1.0, 1.0),
        "rise_energy": checkered(7.0, 7.0),
        "fall_energy": checkered(1.0, 1.0),
    }
    return values[table](row, column)


def side_b1(table, row, column):
    # Slower rising delay on even entries, slower falling delay everywhere
    values = {
        "cell_rise": checkered(2.0, 2.0),
        "rise_transition": checkered(6.0, 8.0),
        "cell_fall": checkered(6.0, 6.0),
        "fall_transition": checkered(0.5, 0.5),
        "rise_energy": checkered(8.0, 6.0),
        "fall_energy": checkered(2.0, 0.5),
    }
    return values[table](row, column)


@pytest.mark.parametrize("order", ["b0 first", "b1 first"])
def test_slowest_takes_each_entry_from_its_slower_side(order):
    sides = [arc({"B": 0}, side_b0, (3e-15, 1e-15), 10.0), arc({"B": 1}, side_b1, (2e-15, 4e-15), 20.0)]
    if order == "b1 first":
        sides.reverse()
    merged = measure.slowest(sides)

    # Check each entry against the side chosen by hand
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            odd = (row + column) % 2
            assert merged.cell_rise[row][column] == (3.0 if odd else 2.0)
            assert merged.rise_transition[row][column] == (4.0 if odd else 6.0)
            assert merged.cell_fall[row][column] == 6.0
            assert merged.fall_transition[row][column] == 0.5
            assert merged.rise_energy[row][column] == (7.0 if odd else 8.0)
            assert merged.fall_energy[row][column] == (1.0 if odd else 2.0)

    # Check the scalars, each the larger of its own
    assert (merged.rise_capacitance, merged.fall_capacitance) == (3e-15, 4e-15)
    assert merged.window_ns == 20.0
    assert (merged.pin, merged.output, merged.sense, merged.when) == ("A", "Y", "positive_unate", None)


# Settled outputs

TOLERANCE = measure.SETTLED * 3.3


@pytest.mark.parametrize("probe", ["b1_0", "v1_0", "b2_0", "v2_0"])
@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
@pytest.mark.parametrize("offset, expected", [(0.99, True), (1.01, False)])
def test_settle_tolerance(probe, sense, offset, expected):
    low, high = (0.0, 3.3) if sense == "positive_unate" else (3.3, 0.0)
    values = {"b1_0": low, "v1_0": high, "b2_0": high, "v2_0": low}

    # Move the probe off its rail towards the other one
    values[probe] += offset * TOLERANCE if values[probe] == 0.0 else -offset * TOLERANCE
    assert measure.settled(values, [({}, 0.1, 0.01)], sense, (0.0, 3.3)) is expected


# Leakage of the extracted inverter

@pytest.fixture(scope="module")
def inverter():
    for path in (EXTRACTED / "crawl_inv_1.spice", LEF / "crawl_inv_1.lef"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return cells.load(["crawl_inv_1"], EXTRACTED, LEF)[0]


def test_inverter_leakage(inverter, tmp_path):
    corner = corners.load()["tt"]
    folder = tmp_path / "leakage"
    states, powers = measure.leakage_states(inverter, corner, folder)
    print(f"crawl_inv_1 at tt: {powers[0]:.4g} W with A low, {powers[1]:.4g} W with A high")
    assert states == [{"A": 0}, {"A": 1}]
    assert 0 < powers[0] < powers[1]

    # Read the currents back from the run's own log
    text = (folder / "run.log").read_text()
    currents = {name: float(value) for name, value in
                re.findall(r"^(i\(v_\w+_\d\)) = (\S+)$", text, re.M)}
    assert len(currents) == 6
    for index in (0, 1):
        flows = [currents[f"i(v_{port}_{index})"] for port in ("vdd", "vss", "a")]
        assert abs(sum(flows)) < 1e-3 * max(abs(flow) for flow in flows)

    # Check one figure by hand
    assert powers[1] == pytest.approx(-3.3 * currents["i(v_vdd_1)"], rel=1e-12)


# Runs that must refuse a wrong description

def test_leakage_refuses_a_wrong_function(inverter, tmp_path):
    print("running the inverter's leakage with Y = A")
    buffer = dataclasses.replace(inverter, outputs={"Y": "A"})
    with pytest.raises(SimulationError, match="Y sits at 3.3 V, not at 0 V"):
        measure.leakage_states(buffer, corners.load()["tt"], tmp_path / "leakage")


def test_arc_refuses_a_wrong_sense(inverter, tmp_path):
    print("running the inverter's arc as positive unate")
    sides, _ = logic.sensitising(logic.Function("!A"), "A", inverter.inputs)
    with pytest.raises(SimulationError, match="starts at 3.3 V, where a positive unate arc starts at 0 V"):
        measure.measure_arc(inverter, corners.load()["tt"], "A", "Y", sides, "positive_unate",
                            tmp_path / "arc")


# Leakage of a tie

def case(name):
    return cells.load([name], CELLS, CELLS, path=CELLS / "descriptions.toml")[0]


def test_tie_leakage(tmp_path):
    # The tie holds no transistor that is off between its rails, so its current lies under the floor
    tie = case("case_tie")
    chosen = list(corners.load().values())
    results = characterise.characterise([tie], chosen, tmp_path, workers=2)
    for corner in chosen:
        result = results[corner.name, "case_tie"]
        print(f"case_tie at {corner.name}: {result.mean_leakage:.4g} W")
        assert (result.leakage, result.arcs, result.capacitance) == ([({}, 0.0)], [], {})

        # Read the levels and currents of both runs from their logs
        for run in ("leakage", "repeat"):
            text = (tmp_path / corner.name / "case_tie" / run / "run.log").read_text()
            values = spice.results(text, ["i(v_vdd_0)", "i(v_vss_0)", "v(p0_hi)", "v(p0_lo)"])
            print(f"  {run}: {values}")
            assert values["v(p0_hi)"] == pytest.approx(corner.vdd, abs=0.01)
            assert abs(values["v(p0_lo)"]) < 0.01
            assert max(abs(values["i(v_vdd_0)"]), abs(values["i(v_vss_0)"])) < measure.CURRENT_FLOOR


def test_tie_leakage_refuses_swapped_outputs(tmp_path):
    print("running the tie's leakage with HI = 0 and LO = 1")
    swapped = dataclasses.replace(case("case_tie"), outputs={"HI": "0", "LO": "1"})
    with pytest.raises(SimulationError, match="case_tie at tt with no input: HI sits at 3.3 V, not at 0 V"):
        measure.leakage_states(swapped, corners.load()["tt"], tmp_path / "leakage")


def test_tie_leakage_refuses_a_lost_device(tmp_path):
    print("running the leakage of a tie netlist that lost its PMOS")
    with pytest.raises(SimulationError, match="the matrix is singular"):
        measure.leakage_states(case("case_tie_no_pmos"), corners.load()["tt"], tmp_path / "leakage")


# Two-stage buffer

SMALL_GRID = measure.Grid((0.05, 0.1), (0.005, 0.01))


def test_buffer(tmp_path):
    print("characterising the two-stage buffer at tt on a 2 by 2 grid")
    tt = corners.load()["tt"]
    result = characterise.characterise([case("case_buf")], [tt], tmp_path, workers=2, grid=SMALL_GRID)["tt", "case_buf"]

    # Check the one arc, whose delays and slews grow with the load
    (arc,) = result.arcs
    assert (arc.pin, arc.output, arc.sense) == ("A", "X", "positive_unate")
    print(f"A to X at 0.1 ns and 0.01 pF: rise {arc.cell_rise[1][1]:.4g} s, fall {arc.cell_fall[1][1]:.4g} s")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert all(0 < light < heavy for light, heavy in getattr(arc, table)), table

    # Check leakage and capacitance
    assert [levels for levels, _ in result.leakage] == [{"A": 0}, {"A": 1}]
    assert all(power > 0 for _, power in result.leakage)
    assert all(1e-15 < farads < 1e-14 for farads in result.capacitance["A"])

    # Keep the internal node out of the Liberty group
    text = "\n".join(liberty.cell_lines(result, SMALL_GRID))
    assert "timing_sense : positive_unate;" in text
    assert "mid" not in text
    assert text.count("    pin (") == 2


def test_buffer_arc_refuses_a_wrong_sense(tmp_path):
    print("running the buffer's arc as negative unate")
    buffer = case("case_buf")
    with pytest.raises(SimulationError, match=r"starts at [-0-9.e]+ V, where a negative unate arc starts at 3.3 V"):
        measure.measure_arc(buffer, corners.load()["tt"], "A", "X", [{}], "negative_unate", tmp_path / "arc", SMALL_GRID)


# Log check on the command line

def test_command_line_log_check(capsys):
    print("checking a clean and a fallback log from the command line")
    assert spice.main([str(LOGS / "clean.log")]) == 0
    assert spice.main([str(LOGS / "clean.log"), str(LOGS / "fallback.log")]) == 1
    assert "fell back to a transient" in capsys.readouterr().err
    assert spice.main([str(LOGS / "absent.log")]) == 1
    assert spice.main([]) == 2


def test_slowest_keeps_the_first_side_of_a_tie():
    first = arc({"B": 0}, lambda table, row, column: 5.0 if table == "cell_rise" else 1.0, (1e-15, 1e-15), 10.0)
    second = arc({"B": 1}, lambda table, row, column: 5.0 if table == "cell_rise" else 2.0, (1e-15, 1e-15), 10.0)
    assert measure.slowest([first, second]).rise_transition[0][0] == 1.0
    assert measure.slowest([second, first]).rise_transition[0][0] == 2.0
