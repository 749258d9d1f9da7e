"""Flip-flop characterisation tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from charz import cells, corners, liberty, logic, measure, search, sequential, spice, verilog
from charz.cells import CellError
from charz.characterise import Result
from charz.liberty import LibertyError
from charz.search import Bracket
from charz.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "charz"
CELLS = CASES / "cells"
LOGS = CASES / "logs"
VDD = 3.3


def flip_flop():
    return cells.load(["case_dff"], CELLS, CELLS, path=CELLS / "descriptions.toml")[0]


def tt():
    return corners.load()["tt"]


# Bisection

def limit_at(limit):
    """A judge whose gaps pass from a limit up, keeping what it was asked"""
    calls = []

    def judge(asked):
        calls.append(list(asked))
        return [gap >= limit for _, gap in asked]

    return judge, calls


@pytest.mark.parametrize("steps", [1, 6, 9])
def test_bisection_stops_at_its_count(steps):
    judge, calls = limit_at(0.3)
    found = search.bisect([Bracket(2.0, -1.0)], judge, steps, "case")
    print(f"{steps} steps: {len(calls)} runs, limit {found[0]:.6f} ns")

    # One run confirms the ends and one runs each step, and the bracket halves every time
    assert [len(call) for call in calls] == [2] + [1] * steps
    assert 0.3 <= found[0] <= 0.3 + 3.0 / 2 ** steps


def test_bisection_runs_all_brackets_together():
    # Pass below 0.7 ns in the second bracket, whose passing end is its lower one
    def judge(asked):
        calls.append(list(asked))
        return [gap >= 0.3 if number == 0 else gap <= 0.7 for number, gap in asked]

    calls = []
    found = search.bisect([Bracket(2.0, -1.0), Bracket(-1.0, 2.0)], judge, 8, "case")
    print(f"limits {found}")
    assert [len(call) for call in calls] == [4] + [2] * 8
    assert 0.3 <= found[0] <= 0.3 + 3.0 / 256
    assert 0.7 - 3.0 / 256 <= found[1] <= 0.7


@pytest.mark.parametrize("bracket, case", [
    (Bracket(2.0, 1.0), "both ends pass"),
    (Bracket(0.2, -1.0), "both ends fail"),
    (Bracket(-1.0, 2.0), "the ends are swapped"),
])
def test_bracket_without_a_pass_and_a_fail_is_refused(bracket, case):
    print(f"refusing a bracket where {case}")
    judge, calls = limit_at(0.3)
    with pytest.raises(SimulationError, match="does not hold a pass and a fail"):
        search.bisect([Bracket(2.0, -1.0), bracket], judge, 4, "case")
    assert len(calls) == 1


@pytest.mark.parametrize("steps", [0, -2, 2.5, True, None])
def test_bisection_needs_a_count(steps):
    judge, calls = limit_at(0.3)
    with pytest.raises(ValueError, match="whole number of steps"):
        search.bisect([Bracket(2.0, -1.0)], judge, steps, "case")
    assert not calls


def test_bisection_refuses_a_short_answer():
    with pytest.raises(SimulationError, match="1 verdicts came back for 2 gaps"):
        search.bisect([Bracket(2.0, -1.0)], lambda asked: [True], 4, "case")


# Reading a session's log

SESSION = ["t0_delay", "t0_level", "t1_delay", "t1_level"]


def session_log():
    return (LOGS / "session.log").read_text()


def test_session_log_reads_a_failed_delay_as_none():
    values = spice.results(session_log(), SESSION, may_fail=("t0_delay", "t1_delay"))
    print(values)
    assert values == {"t0_delay": 4.44057e-10, "t0_level": 3.3, "t1_delay": None, "t1_level": 7.54188e-10}


def test_failed_measure_that_may_not_fail_fails():
    with pytest.raises(SimulationError, match="measure t1_delay failed"):
        spice.results(session_log(), SESSION, may_fail=("t0_delay",))


@pytest.mark.parametrize("old, new", [
    ("t0_level            =  3.300000e+00", "t0_level            =  3.3.0e+00"),
    ("t0_level            =  3.300000e+00", "t0_level            =  nan"),
    ("t1_level            =  7.541880e-10", "t1_level            =  7.541880e-10x"),
    ("t0_delay            =  4.440570e-10", "t0_delay            =  "),
])
def test_garbled_session_log_fails(old, new):
    text = session_log()
    assert text.count(old) == 1
    with pytest.raises(SimulationError, match="1 results are missing from the log"):
        spice.results(text.replace(old, new), SESSION, may_fail=("t0_delay", "t1_delay"))


def test_cut_session_log_fails():
    # Cut the log where the second trial starts, as a crashed run leaves it
    text = session_log()
    cut = text[:text.index("No. of Data Rows : 200")]
    with pytest.raises(SimulationError, match="2 results are missing from the log: t1_delay, t1_level"):
        spice.results(cut, SESSION, may_fail=("t0_delay", "t1_delay"))
    with pytest.raises(SimulationError, match="4 results are missing"):
        spice.results("", SESSION, may_fail=("t0_delay", "t1_delay"))


def test_failure_printed_beside_a_value_fails():
    text = session_log() + "Error: measure  t0_delay  trig(TARG) : out of interval\n"
    with pytest.raises(SimulationError, match="result t0_delay is printed twice"):
        spice.results(text, SESSION, may_fail=("t0_delay", "t1_delay"))


NODES = """\
* Intermediate Transient Solution
.ic v(p0_vdd) = 3.3
.ic v(p0_clk) = 0
.ic v(x_0.m) = 5.96713e-05
.ic v(x_0.sf) = 3.29999
.ic v(p0_q) = 1.2e-08
.ic v(x_1.m) = 3.3
.ic v(p1_q) = 3.3
"""


def test_nodesets_keep_inner_nodes_and_outputs():
    found = sequential.nodesets(NODES, flip_flop(), 2)
    print("\n".join(found))
    assert found == [".nodeset v(x_0.m)=5.96713e-05", ".nodeset v(x_0.sf)=3.29999", ".nodeset v(p0_q)=1.2e-08",
                     ".nodeset v(x_1.m)=3.3", ".nodeset v(p1_q)=3.3"]


@pytest.mark.parametrize("text", ["", "* Intermediate Transient Solution\n.ic v(p0_vdd) = 3.3\n"])
def test_missing_node_voltages_fail(text):
    with pytest.raises(SimulationError, match="wrote no inner node voltages"):
        sequential.nodesets(text, flip_flop(), 1)


@pytest.mark.parametrize("line", [".ic v(x_0.m) 5.9", ".ic x_0.m = 5.9", ".ic v(x_0.m) = 5.9.1", ".ic v(x_0.m) = nan",
                                  "v(x_0.m) = 5.9"])
def test_garbled_node_voltages_fail(line):
    with pytest.raises(SimulationError, match="cannot read line 4 of the node voltages"):
        sequential.nodesets(NODES.replace(".ic v(x_0.m) = 5.96713e-05", line), flip_flop(), 2)


def test_leakage_without_node_voltages_fails(tmp_path, monkeypatch):
    print("walking into the leakage states with a run that writes no nodes.txt")
    monkeypatch.setattr(sequential, "run", lambda folder, deck: "")
    with pytest.raises(SimulationError, match="ngspice wrote no nodes.txt"):
        sequential.leakage(flip_flop(), tt(), tmp_path)


# Picking the worst state

@pytest.mark.parametrize("values", [(1.5e-15, 2.5e-15), (2.5e-15, 1.5e-15)])
def test_worst_of_two_states(values):
    assert sequential.worst(list(values)) == 2.5e-15


SMALL_GRID = measure.Grid((0.1,), (0.01,))


def runs(clock_levels, data_charges):
    """Outcomes of the clock-to-output and pin runs at one grid point, with the clock's energy
    and charges of each level of D given as (rise energy, fall energy, rise charge, fall charge)"""
    delays = {(0.1, 0.01): {"d1": 5.8e-10, "d2": 6.2e-10, "s1": 1.8e-10, "s2": 1.4e-10,
                            "e1": -60e-15, "e2": -40e-15, "c1": -7.2e-15, "c2": -7.4e-15}}
    clock = {(0.1, level): {"er": -rise / VDD, "ef": -fall / VDD, "cr": -rise_charge, "cf": fall_charge}
             for level, (rise, fall, rise_charge, fall_charge) in enumerate(clock_levels)}
    data = dict(zip(("q1", "q4", "q2", "q5"), data_charges))
    return delays, {"clock": clock, "data": data}


@pytest.mark.parametrize("order", ["D low first", "D high first"])
def test_tables_take_the_worse_state_of_each_figure(order):
    # D low draws more on the rising clock and D high more on the falling one
    levels = [(50e-15, 60e-15, 7.0e-15, 7.1e-15), (40e-15, 70e-15, 7.3e-15, 6.9e-15)]
    data = [-7.0e-15, -7.6e-15, 7.5e-15, 7.1e-15]
    if order == "D high first":
        levels.reverse()
        data = [data[1], data[0], data[3], data[2]]
    delays, pins = runs(levels, data)
    corner = corners.Corner("tt", "tt", VDD, 25.0)
    arc, energy, capacitance = sequential.tables(flip_flop(), corner, delays, pins, SMALL_GRID)
    print(f"{order}: clock energy {energy}, capacitance {capacitance}")

    assert energy[1] == [pytest.approx(50e-15)]
    assert energy[0] == [pytest.approx(70e-15)]
    assert capacitance["CLK"] == (pytest.approx(7.4e-15 / VDD), pytest.approx(7.1e-15 / VDD))
    assert capacitance["D"] == (pytest.approx(7.6e-15 / VDD), pytest.approx(7.5e-15 / VDD))

    # Leave the rising clock's own energy to the CLK pin
    assert arc.rise_energy[0][0] == pytest.approx(VDD * 60e-15 - 0.01e-12 * VDD ** 2 - 50e-15)
    assert arc.fall_energy[0][0] == pytest.approx(VDD * 40e-15 - 50e-15)
    assert (arc.cell_rise[0][0], arc.cell_fall[0][0]) == (5.8e-10, 6.2e-10)
    assert (arc.pin, arc.output, arc.timing_type, arc.sense) == ("CLK", "Q", "rising_edge", "non_unate")


def test_charge_of_the_wrong_sign_fails():
    delays, pins = runs([(50e-15, 60e-15, 7.0e-15, 7.1e-15)] * 2, [-7.0e-15, 7.6e-15, 7.5e-15, 7.1e-15])
    with pytest.raises(SimulationError, match="D took a charge of the wrong sign"):
        sequential.tables(flip_flop(), corners.Corner("tt", "tt", VDD, 25.0), delays, pins, SMALL_GRID)


@pytest.mark.parametrize("widths", [
    {(0.02, 0): 0.36, (0.02, 1): 0.24, (0.2, 0): 0.30, (0.2, 1): 0.41},
    {(0.02, 0): 0.24, (0.02, 1): 0.36, (0.2, 0): 0.41, (0.2, 1): 0.30},
])
def test_pulse_width_takes_the_wider_stored_level(widths, monkeypatch, tmp_path):
    def searched(cell, corner, name, points, brackets, build, folder, steps):
        return [widths[point] for point in points]

    monkeypatch.setattr(sequential, "limits", searched)
    found = sequential.pulse_width(flip_flop(), tt(), 1, tmp_path, slews=(0.02, 0.2))
    print(f"{widths}: {found}")
    assert found == pytest.approx([0.36e-9, 0.41e-9])


# Limits

REFERENCE = 5e-10


@pytest.mark.parametrize("share, expected", [(0.0999, True), (0.1001, False)])
def test_push_out_limit(share, expected):
    assert sequential.PUSH_OUT == 0.1
    delay = REFERENCE * (1 + share)
    assert sequential.stored(delay, VDD, 1, REFERENCE, VDD) is expected
    assert sequential.stored(delay, 0.0, 0, REFERENCE, VDD) is expected


@pytest.mark.parametrize("share, expected", [(0.0999, True), (0.1001, False)])
def test_stored_level_limit(share, expected):
    assert sequential.LEVEL_SHARE == 0.1
    assert sequential.stored(REFERENCE, VDD * (1 - share), 1, REFERENCE, VDD) is expected
    assert sequential.stored(REFERENCE, VDD * share, 0, REFERENCE, VDD) is expected


def test_no_crossing_fails():
    assert sequential.stored(None, VDD, 1, REFERENCE, VDD) is False


SETTLED = {"b1": 0.0, "v1": VDD, "b2": VDD, "v2": 0.0}


@pytest.mark.parametrize("name", sorted(SETTLED))
@pytest.mark.parametrize("offset, expected", [(0.99, True), (1.01, False)])
def test_output_settle_limit(name, offset, expected):
    values = dict(SETTLED)
    values[name] += offset * measure.SETTLED * VDD * (1 if values[name] == 0 else -1)
    assert sequential.output_levels(values, VDD, "case") is expected


@pytest.mark.parametrize("name", sorted(SETTLED))
def test_output_on_the_wrong_level_fails(name):
    values = dict(SETTLED)
    values[name] += 0.1001 * VDD * (1 if values[name] == 0 else -1)
    with pytest.raises(SimulationError, match=f"case: Q sits at .* V at {name}"):
        sequential.output_levels(values, VDD, "case")
    values[name] = SETTLED[name] + 0.0999 * VDD * (1 if SETTLED[name] == 0 else -1)
    assert sequential.output_levels(values, VDD, "case") is False


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("name", ["b", "low", "high"])
def test_held_level_limit(level, name):
    rail = level * VDD
    away = -1 if level else 1
    values = {"b": rail, "low": rail, "high": rail}
    values[name] = rail + away * 0.0999 * VDD
    sequential.holds(values, level, VDD, "case")
    values[name] = rail + away * 0.1001 * VDD
    with pytest.raises(SimulationError, match=f"case: Q should hold {level}"):
        sequential.holds(values, level, VDD, "case")


# Waveforms and brackets

def flat(points):
    return [value for point in points for value in point]


def test_waveform_of_edges():
    points = sequential.waveform(0, [(1.0, 0.6), (3.0, 0.06)])
    print(points)
    assert flat(points) == pytest.approx(flat([(0.0, 0.0), (0.5, 0.0), (1.5, 1.0), (2.95, 1.0), (3.05, 0.0)]))
    assert sequential.waveform(1, []) == [(0.0, 1.0)]


def test_pulse_narrower_than_its_ramps():
    # Two ramps of 1 ns whose middles lie 0.2 ns apart reach a fifth of the swing
    points = sequential.waveform(0, [(1.0, 0.6), (1.2, 0.6)])
    assert flat(points) == pytest.approx(flat([(0.0, 0.0), (0.5, 0.0), (0.7, 0.2), (1.5, 0.2), (1.7, 0.0)]))


def test_edge_before_zero_is_refused():
    with pytest.raises(ValueError, match="starts before 0"):
        sequential.waveform(0, [(0.4, 0.6)])


def test_brackets_widen_with_the_ramps():
    fast, slow = sequential.race_bracket("setup", 0.02, 0.02), sequential.race_bracket("setup", 2.0, 0.02)
    assert slow.width - fast.width == pytest.approx((sequential.ramp(2.0) - sequential.ramp(0.02)) / 2)
    assert fast.passing > 0 > fast.failing
    hold = sequential.race_bracket("hold", 0.02, 0.02)
    assert hold.passing > 0 > hold.failing
    assert sequential.far_gap(fast) == fast.passing + sequential.FAR_NS
    assert sequential.width_bracket(0.2).failing == 0.0


# Flip-flop descriptions

def describe(entry):
    return cells.describe("case_dff", {"case_dff": entry}, CELLS / "case_dff.spice", CELLS / "case_dff.lef")


def test_flip_flop_description():
    cell = flip_flop()
    assert cell.register == cells.Register(clock="CLK", data="D", output="Q")
    assert cell.inputs == ["CLK", "D"]
    assert cell.states()[:2] == [{"CLK": 0, "D": 0, "IQ": 0}, {"CLK": 0, "D": 0, "IQ": 1}]
    assert len(cell.states()) == 8


@pytest.mark.parametrize("entry, message", [
    ({"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK"}}, "ff entry that is not"),
    ({"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "R"}}, "ff entry that is not"),
    ({"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CK", "next_state": "D"}}, "ff clocked_on is 'CK', which is no input"),
    ({"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "!D"}}, "ff next_state is '!D'"),
    ({"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "CLK"}}, "clocks CLK into itself"),
    ({"outputs": {"Q": "IQN"}, "ff": {"clocked_on": "CLK", "next_state": "D"}}, "pin Q is 'IQN'"),
    ({"outputs": {"Q": "D"}, "ff": {"clocked_on": "CLK", "next_state": "D"}}, "pin Q is 'D'"),
    ({"outputs": {"Q": "IQ"}}, "pin Q uses IQ, which is no input"),
    ({"physical": "fill", "ff": {"clocked_on": "CLK", "next_state": "D"}}, "is a fill cell but has an ff entry"),
])
def test_flip_flop_description_refused(entry, message):
    with pytest.raises(CellError, match=message):
        describe(entry)


def test_flip_flop_with_a_third_input_is_refused(tmp_path):
    netlist = tmp_path / "case_dff.spice"
    netlist.write_text((CELLS / "case_dff.spice").read_text().replace(".subckt case_dff CLK D Q", ".subckt case_dff CLK D E Q"))
    with pytest.raises(CellError, match="inputs E besides its clock and data"):
        cells.describe("case_dff", {"case_dff": {"outputs": {"Q": "IQ"}, "ff": {"clocked_on": "CLK", "next_state": "D"}}},
                       netlist, CELLS / "case_dff.lef")


# Liberty and Verilog views

SLEWS = (0.02, 0.2)


def figures(scale):
    """A flip-flop's result with made-up figures, each multiplied by scale"""
    cell = flip_flop()
    grid = measure.LIBRARY_GRID
    arc = measure.Arc(pin="CLK", output="Q", sense="non_unate", timing_type="rising_edge", grid=grid)
    for table in measure.TABLES:
        base = {"cell_rise": 5.8e-10, "cell_fall": 6.2e-10, "rise_transition": 1.8e-10, "fall_transition": 1.4e-10,
                "rise_energy": 6.9e-14, "fall_energy": 8.1e-14}[table]
        setattr(arc, table, [[base * scale * (1 + 0.1 * row + 0.2 * column) for column in range(len(grid.loads_pf))]
                             for row in range(len(grid.slews_ns))])
    checks = sequential.Figures(
        slews=SLEWS,
        setup={1: [[1.5e-10 * scale, 1.1e-10 * scale], [1.8e-10 * scale, 1.4e-10 * scale]],
               0: [[1.6e-10 * scale, 1.0e-10 * scale], [1.9e-10 * scale, 1.3e-10 * scale]]},
        hold={1: [[-0.9e-10 * scale, -0.6e-10 * scale], [-1.1e-10 * scale, -0.8e-10 * scale]],
              0: [[-0.2e-10 * scale, 0.4e-10 * scale], [-0.5e-10 * scale, 0.1e-10 * scale]]},
        width={1: [2.4e-10 * scale, 2.7e-10 * scale], 0: [3.6e-10 * scale, 3.7e-10 * scale]},
        clock_energy={1: [4.3e-14 * scale] * 7, 0: [7.0e-14 * scale] * 7})
    leakage = [(levels, (1.4e-12 + 0.1e-12 * number) * scale) for number, levels in enumerate(cell.states())]
    return cell, arc, checks, leakage


def flip_flop_result(corner, scale):
    cell, arc, checks, leakage = figures(scale)
    return Result(cell=cell, corner=corner, leakage=leakage, arcs=[arc], register=checks,
                  capacitance={"CLK": (2.27e-15, 2.26e-15), "D": (2.21e-15, 2.20e-15)})


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    paths = {}
    for name, scale in (("tt", 1.0), ("ss", 1.6)):
        corner = corners.load()[name]
        paths[name] = folder / f"crawl_{name}.lib"
        liberty.write(paths[name], f"crawl_{name}", corner, [flip_flop_result(corner, scale)], "test")
        print(f"wrote {paths[name]}")
    return paths


def cell_group(path):
    text = path.read_text()
    return text[text.index("  cell (case_dff) {"):]


def test_liberty_group(libraries):
    text = libraries["tt"].read_text()
    group = cell_group(libraries["tt"])
    print(group[:1200])

    # Check the templates, the register and the clock
    for template in ("lu_table_template (constraint_2x2)", "lu_table_template (width_2)", "power_lut_template (energy_7)"):
        assert template in text
    assert '    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }' in group
    assert 'function : "IQ";' in group
    assert "    pin (CLK) {\n      direction : input;\n      clock : true;" in group
    assert group.count("leakage_power () {") == 8
    assert 'when : "!CLK&!D&!IQ";' in group and 'when : "CLK&D&IQ";' in group

    # Check the timing groups of each pin
    for kind in ("setup_rising", "hold_rising", "min_pulse_width", "rising_edge"):
        assert group.count(f"timing_type : {kind};") == 1
    assert group.count("rise_constraint (constraint_2x2)") == 2
    assert group.count("rise_constraint (width_2)") == 1
    assert '"0.15, 0.11", \\\n            "0.18, 0.14"' in group
    assert "rise_power (energy_7)" in group and "fall_power (energy_7)" in group


def test_liberty_read_by_the_tools(libraries, tmp_path):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} must be on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {libraries['tt']}\nread_liberty {libraries['ss']}\n"
                      'puts "CELLS [llength [get_lib_cells */*]]"\n')
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    print(f"OpenSTA: {run.stdout.strip()}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "CELLS 2" in run.stdout.splitlines()
    assert "warning" not in (run.stdout + run.stderr).lower()
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {libraries['tt']}"], capture_output=True,
                         text=True, timeout=60)
    print(f"Yosys: exit {run.returncode}")
    assert run.returncode == 0 and "warning" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr


def test_verilog_model_captures_on_the_rising_edge(libraries, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    view = tmp_path / "crawl_cells.v"
    assert verilog.main(["--typical", str(libraries["tt"]), "--slow", str(libraries["ss"]), "--out", str(view)]) == 0
    text = view.read_text()
    print(text)
    assert "  always @(posedge CLK)\n    IQ <= D;" in text

    # Read each figure at 0.1 ns, four ninths of the way from 0.02 to 0.2 ns on every slew axis
    share = (0.1 - 0.02) / (0.2 - 0.02)
    weights = [(1 - share) ** 2, (1 - share) * share, share * (1 - share), share ** 2]
    _, _, checks, _ = figures(1.0)

    def between(table, scale):
        return 1e9 * scale * sum(weight * value for weight, value in zip(weights, table[0] + table[1]))

    def triplet(typical, slow):
        return f"{typical:.3f}:{typical:.3f}:{slow:.3f}"

    setup = triplet(between(checks.setup[1], 1.0), between(checks.setup[1], 1.6))
    hold = triplet(between(checks.hold[0], 1.0), between(checks.hold[0], 1.6))
    width = [1e9 * ((1 - share) * checks.width[0][0] + share * checks.width[0][1]) * scale for scale in (1.0, 1.6)]
    for line in (f"$setup(posedge D, posedge CLK, {setup});", f"$hold(posedge CLK, negedge D, {hold});",
                 f"$width(negedge CLK, {triplet(*width)});", "(posedge CLK => (Q +: D)) = (1.044:1.044:1.670, "
                 "1.116:1.116:1.786);"):
        print(f"expecting {line}")
        assert f"    {line}\n" in text

    # Run the testbench plainly and with the specify block
    for flags in (["-g2012"], ["-g2012", "-gspecify"]):
        binary = tmp_path / "case_dff_tb.vvp"
        compiled = subprocess.run(["iverilog", *flags, "-o", str(binary), str(view), str(CASES / "case_dff_tb.v")],
                                  capture_output=True, text=True, timeout=60)
        assert compiled.returncode == 0, compiled.stderr
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
        print(" ".join(flags), run.stdout)
        assert run.returncode == 0, run.stderr
        assert "FAIL" not in run.stdout
        assert "PASS" in run.stdout.splitlines()
        delays = "rise 1.044 fall 1.116" if "-gspecify" in flags else "rise 0.000 fall 0.000"
        assert f"clock to output {delays}" in run.stdout


def test_flip_flop_without_its_checks_is_refused():
    result = flip_flop_result(tt(), 1.0)
    result.register.hold = {1: result.register.hold[1]}
    with pytest.raises(LibertyError, match="case_dff at tt is a flip-flop without its hold"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)
    result.register = None
    with pytest.raises(LibertyError, match="without its setup, hold, pulse width, clock energy"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)


def test_flip_flop_without_a_stored_state_is_refused():
    result = flip_flop_result(tt(), 1.0)
    result.leakage = [(levels, power) for levels, power in result.leakage if levels["IQ"] == 0]
    with pytest.raises(LibertyError, match="has leakage for 4 of its 8 states"):
        liberty.cell_lines(result, measure.LIBRARY_GRID)


# Leakage of the stored states

def test_leakage_of_each_stored_state(tmp_path):
    print("running the flip-flop's leakage in its eight states at tt")
    cell = flip_flop()
    states, powers = sequential.leakage(cell, tt(), tmp_path)
    for levels, power in zip(states, powers):
        print(f"  {logic.condition(levels)}: {power * 1e12:.4g} pW")
    assert states == cell.states()
    assert all(0.5e-12 < power < 5e-12 for power in powers)

    # Check that the operating points started from the walk's nodes
    deck = (tmp_path / "op" / "run.sp").read_text()
    assert deck.count(".nodeset v(x_7.") > 5
    assert len(set(powers)) > 4


# Second calculations

def plain_sweep(folder, corner, gaps, clock_ramp, data_ramp):
    """CLK to Q delays of case_dff with D rising gap ns before a clock edge at 6 ns, each gap a
    transient of its own after alterparam, with the arc runs' tolerances"""
    rise = 4.0 - clock_ramp / 2
    lines = [f"* setup sweep of case_dff at {corner.name}", *corner.preamble(CELLS / "case_dff.spice"),
             f".option {measure.TRANSIENT_OPTIONS}", ".param gap=2",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vclk clk 0 pwl(0 0 0.1n 0 0.1333n {{vdd}} 2n {{vdd}} 2.0333n 0 {rise + 2}n 0 {rise + 2 + clock_ramp}n {{vdd}})",
             f"vd d 0 pwl(0 0 {{(6 - gap - {data_ramp / 2})*1e-9}} 0 {{(6 - gap + {data_ramp / 2})*1e-9}} {{vdd}})",
             "x clk d q vdd vss case_dff", "cq q 0 1f", ".control"]
    for number, gap in enumerate(gaps):
        lines += [f"alterparam gap={gap}", "reset", "tran 0.01n 12n 0 0.05n",
                  f"meas tran g{number} trig v(clk) val={corner.vdd / 2} rise=2 targ v(q) val={corner.vdd / 2} cross=last",
                  f"meas tran v{number} find v(q) at=11.9n"]
    lines += [".endc", ".end", ""]
    log = spice.run(folder, "\n".join(lines))
    names = [f"{kind}{number}" for number in range(len(gaps)) for kind in "gv"]
    return spice.results(log, names, may_fail=[f"g{number}" for number in range(len(gaps))])


def test_setup_against_a_plain_sweep(tmp_path):
    # At a slow clock and a fast D, setup of D rising and D falling lie 190 ps apart
    corner = tt()
    cell = flip_flop()
    print("bisecting setup of D rising at D 0.02 ns and CLK 2 ns")
    (found,), = sequential.constraint(cell, corner, "setup", 1, tmp_path / "bisect", (0.02,), (2.0,))
    print(f"bisection: {found * 1e12:.1f} ps")

    # Sweep the D edge in 10 ps steps, with a far gap last
    gaps = [round(0.09 + 0.01 * step, 3) for step in range(12)] + [3.0]
    values = plain_sweep(tmp_path / "sweep", corner, gaps, sequential.ramp(2.0), sequential.ramp(0.02))
    far = values[f"g{len(gaps) - 1}"]
    ratios = []
    for number, gap in enumerate(gaps[:-1]):
        delay, level = values[f"g{number}"], values[f"v{number}"]
        ratio = delay / far if delay is not None and level > 0.9 * corner.vdd else float("inf")
        ratios.append(ratio)
        print(f"  {gap * 1000:5.0f} ps: {'no capture' if ratio == float('inf') else f'{ratio:.4f} of the far delay'}")

    # The bisection's passing end lies past the last failing gap of the sweep, and within one
    # last bracket of the first passing gap
    limit = 1 + sequential.PUSH_OUT
    failing = [gap for gap, ratio in zip(gaps, ratios) if ratio > limit]
    passing = [gap for gap, ratio in zip(gaps, ratios) if ratio <= limit]
    assert failing and passing and max(failing) < min(passing)
    last = sequential.race_bracket("setup", 0.02, 2.0).width / 2 ** sequential.SEARCH_STEPS
    print(f"sweep: fails at {max(failing) * 1000:.0f} ps and passes at {min(passing) * 1000:.0f} ps; "
          f"the last bracket is {last * 1000:.1f} ps")
    assert max(failing) < found * 1e9 <= min(passing) + last


def test_clock_to_output_against_a_plain_transient(tmp_path):
    corner = tt()
    cell = flip_flop()
    print("running CLK to Q at 0.1 ns and 0.01 pF")
    found = sequential.clock_to_output(cell, corner, tmp_path / "table", SMALL_GRID)[0.1, 0.01]

    # Store 0, then capture a rising and a falling D on edges whose middles lie at 10 and 20 ns
    ramp = sequential.ramp(0.1)
    lines = [f"* clock to output of case_dff at {corner.name}", *corner.preamble(CELLS / "case_dff.spice"),
             f".option {measure.TRANSIENT_OPTIONS}", "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vclk clk 0 pwl(0 0 0.1n 0 0.1333n {{vdd}} 5n {{vdd}} 5.0333n 0 {10 - ramp / 2}n 0 {10 + ramp / 2}n {{vdd}} "
             f"15n {{vdd}} 15.0333n 0 {20 - ramp / 2}n 0 {20 + ramp / 2}n {{vdd}})",
             "vd d 0 pwl(0 0 7n 0 7.0333n {vdd} 17n {vdd} 17.0333n 0)",
             "x clk d q vdd vss case_dff", "cq q 0 0.01p",
             f".meas tran rise trig v(clk) val={corner.vdd / 2} td=9n rise=1 targ v(q) val={corner.vdd / 2} td=9n rise=1",
             f".meas tran fall trig v(clk) val={corner.vdd / 2} td=19n rise=1 targ v(q) val={corner.vdd / 2} td=19n fall=1",
             ".tran 0.01n 25n 0 0.05n", ".end", ""]
    plain = spice.results(spice.run(tmp_path / "plain", "\n".join(lines)), ["rise", "fall"])
    print(f"table: rise {found['d1'] * 1e12:.1f} ps, fall {found['d2'] * 1e12:.1f} ps; "
          f"plain: rise {plain['rise'] * 1e12:.1f} ps, fall {plain['fall'] * 1e12:.1f} ps")
    assert found["d1"] == pytest.approx(plain["rise"], rel=0.01)
    assert found["d2"] == pytest.approx(plain["fall"], rel=0.01)
