"""Leakage-per-delay study tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from charz import cells, corners, spice
from charz.spice import SimulationError
from study import bench, leakage, report
from study.leakage import Figures, Period, StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "study"
EXTRACTED = ROOT / "build" / "extracted"

# The switched-capacitor case, as its netlist gives it
CASE_RESISTANCE = 1e12
CASE_ON_RESISTANCE = 1e5
CASE_CAPACITANCE = 10e-15


def case_cell():
    netlist = CASES / "case_switched.spice"
    ports, _ = cells.subckt_ports(netlist, "case_switched")
    return cells.Cell(name="case_switched", ports=ports, area=0.0, netlist=netlist, outputs={"X": "A"})


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def figures(corner, dc, two_period, cell="case"):
    """Figures with the given leakages and plain values elsewhere"""
    return Figures(cell=cell, corner=corner, vdd=3.3, temp=25, delay_rise=1e-10, delay_fall=3e-10,
                   dc_states=[dc, dc], dc=dc, switching_energy=1e-13, long_period=1.0, short_period=0.1,
                   long_energy=1e-13 + two_period, short_energy=1e-13 + two_period / 10,
                   two_period=two_period, tight_two_period=two_period)


# A second calculation at one point

@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    print("measuring the switched-capacitor case at tt")
    return leakage.measure_cell(case_cell(), corners.load()["tt"], tmp_path_factory.mktemp("switched"))


def test_switched_capacitor_leakage_is_v_squared_over_r(switched):
    expected = 3.3 ** 2 / CASE_RESISTANCE
    print(f"V^2/R {expected:.5g} W, DC {switched.dc:.5g} W, two-period {switched.two_period:.5g} W")
    assert switched.dc == pytest.approx(expected, rel=0.01, abs=0)
    assert switched.two_period == pytest.approx(expected, rel=0.01, abs=0)


def test_switched_capacitor_delay_and_energy_by_hand(switched):
    # The switch charges its own capacitor and the study's load through its on resistance
    capacitance = CASE_CAPACITANCE + leakage.LOAD_PF * 1e-12
    delay = CASE_ON_RESISTANCE * capacitance * math.log(2)
    print(f"delay by hand {delay:.5g} s, measured {switched.delay:.5g} s; energy by hand "
          f"{capacitance * 3.3 ** 2:.5g} J, measured {switched.switching_energy:.5g} J")
    assert switched.delay == pytest.approx(delay, rel=0.01, abs=0)
    assert switched.switching_energy == pytest.approx(capacitance * 3.3 ** 2, rel=0.01, abs=0)


def test_switched_capacitor_periods(switched):
    # Four times C V^2 over V^2/R is 0.08 s, which rounds up to 0.1 s
    assert (switched.long_period, switched.short_period) == (0.1, 0.01)
    assert switched.leakage_share >= leakage.LEAKAGE_SHARE_MIN


# DC leakage of one inverter state against its off transistor

OFF_DRAIN = re.compile(r"^@n\.x_0\.(\w+)\.nsg13_hv_nmos\[ide\] = (\S+)$", re.M)

# A lone sg13_hv_nmos with gate, source and body at 0 V draws 3.3 fA more into its drain at 3.3 V
# than the ide that it reports, and 2.0 fA more at 2 V. The kit's PSP103 puts a fixed GMIN of
# 1e-15 S from drain to source (PSP103_module.include), which ide leaves out.
HIDDEN_CONDUCTANCE = 1e-15


@pytest.fixture(scope="module")
def inverter_state(tmp_path_factory):
    """Supply current of crawl_inv_1 with A low by the study, and its NMOS's ide by ngspice"""
    folder = tmp_path_factory.mktemp("inverter")
    inverter = leakage.crawl_cell("crawl_inv_1", extracted("crawl_inv_1"))
    tt = corners.load()["tt"]
    print("measuring crawl_inv_1 at tt by the study's DC method")
    powers = leakage.dc_leakage(inverter, tt, folder / "study")

    # Print the off NMOS's drain current at the operating point with A low
    nmos = [line.split()[0] for line in extracted("crawl_inv_1").read_text().splitlines()
            if "sg13_hv_nmos" in line.split()[5:6]]
    assert len(nmos) == 1
    deck = "\n".join([
        "* crawl_inv_1 at tt with A low: drain current of the off NMOS",
        *tt.preamble(inverter.netlist),
        f".option abstol={leakage.ABSTOL:g}",
        "v_vdd p_vdd 0 {vdd}",
        "v_vss p_vss 0 0",
        "v_a p_a 0 0",
        "x_0 p_a p_y p_vdd p_vss crawl_inv_1",
        ".control",
        "set numdgt=12",
        "op",
        f"print @n.x_0.{nmos[0].lower()}.nsg13_hv_nmos[ide]",
        ".endc",
        ".end",
        "",
    ])
    print("printing the off NMOS's ide at the same point")
    log = spice.run(folder / "op", deck)
    ((_, value),) = OFF_DRAIN.findall(log)
    return powers[0] / tt.vdd, float(value), tt.vdd


@pytest.mark.xfail(strict=True, reason="the supply current with A low is 19.0 fA and the off NMOS reports an ide "
                                       "of 15.7 fA, since ide leaves out the model's 1e-15 S drain conductance")
def test_inverter_leakage_is_the_reported_off_drain_current(inverter_state):
    supply, drain, _ = inverter_state
    print(f"supply {supply:.5g} A, off NMOS ide {drain:.5g} A")
    assert supply == pytest.approx(drain, rel=0.01, abs=0)


def test_inverter_leakage_is_the_off_drain_current_with_its_conductance(inverter_state):
    supply, drain, vdd = inverter_state
    print(f"supply {supply:.5g} A, off NMOS ide {drain:.5g} A and {HIDDEN_CONDUCTANCE * vdd:.3g} A more")
    assert supply == pytest.approx(drain + HIDDEN_CONDUCTANCE * vdd, rel=0.001, abs=0)


# Limits, each just inside and just past

@pytest.fixture(scope="module")
def limit():
    return leakage.agreement_limit()


def test_limit_comes_from_the_locked_rows(limit):
    assert limit == 10


@pytest.mark.parametrize("percent, passes", [(10.0, True), (10.1, False)])
def test_agreement_limit(limit, percent, passes):
    assert leakage.within(percent, limit) is passes


@pytest.mark.parametrize("two_period, passes", [(1.1e-12, True), (1.101e-12, False), (0.9e-12, True),
                                                (0.899e-12, False)])
def test_agreement_of_figures(limit, two_period, passes):
    # A two-period figure 10 % off comes to 10.000000000000009 % in floating point, which passes as printed
    found = leakage.agreement(two_period, 1e-12)
    print(f"two-period {two_period:g} W against DC 1e-12 W: {found!r} %")
    assert leakage.within(found, limit) is passes


def test_leakage_at_half_of_the_long_period_passes():
    leakage.check_share(1e-12, 1.0, 2e-12, "case")


def test_leakage_under_half_of_the_long_period_is_refused():
    with pytest.raises(SimulationError, match="case: leakage of 9.99e-13 W gives 9.99e-13 J over the 1 s period, "
                                              "under 50% of its 2e-12 J"):
        leakage.check_share(0.999e-12, 1.0, 2e-12, "case")


def test_pair_under_half_is_refused_by_its_energies():
    # A switching energy of 3 pJ with 1 pW of leakage leaves leakage 25 % of a 1 s period's energy
    long = Period(period=1.0, energy=3e-12 + 1e-12, charges={})
    short = Period(period=0.1, energy=3e-12 + 1e-13, charges={})
    found = leakage.two_period(long, short)
    assert found == pytest.approx(1e-12, rel=1e-12, abs=0)
    with pytest.raises(SimulationError, match="under 50%"):
        leakage.check_share(found, long.period, long.energy, "case")


@pytest.mark.parametrize("move, passes", [(0.00099, True), (0.00101, False)])
@pytest.mark.parametrize("larger_first", [True, False])
def test_tighter_move_limit(move, passes, larger_first):
    first, second = (1e-12 * (1 + move), 1e-12) if larger_first else (1e-12, 1e-12 * (1 + move))
    if passes:
        leakage.check_tighter(first, second, "case")
    else:
        with pytest.raises(SimulationError, match="case: the two-period leakage moved"):
            leakage.check_tighter(first, second, "case")


@pytest.mark.parametrize("share, passes", [(0.00099, True), (0.00101, False)])
def test_charge_sum_limit(share, passes):
    charges = {"VDD": 4e-13, "VSS": -4e-13 + share * 4e-13, "A": 0.0, "X": 0.0}
    if passes:
        leakage.check_charges(charges, "case")
    else:
        with pytest.raises(SimulationError, match="case: the charges into the cell sum to"):
            leakage.check_charges(charges, "case")


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_state_limit(share, passes):
    values = {"v_start": 0.0, "v_end": 0.0, "i_start": -2e-13, "i_end": -2e-13 * (1 + share)}
    if passes:
        leakage.check_state(values, 0, 3.3, "case")
    else:
        with pytest.raises(SimulationError, match="case: the supply current is"):
            leakage.check_state(values, 0, 3.3, "case")


def test_state_refuses_an_unsettled_output():
    values = {"v_start": 0.0, "v_end": 0.01, "i_start": -2e-13, "i_end": -2e-13}
    with pytest.raises(SimulationError, match="output sits at 0.01 V at the end"):
        leakage.check_state(values, 0, 3.3, "case")


@pytest.mark.parametrize("value, rounded", [(0.08, 0.1), (0.1, 0.1), (0.11, 0.2), (0.3, 0.5), (6e-5, 1e-4),
                                            (3e-5, 5e-5)])
def test_round_up(value, rounded):
    assert leakage.round_up(value) == rounded


def test_periods_refuse_no_leakage():
    with pytest.raises(SimulationError, match="cannot choose periods"):
        leakage.choose_periods(1e-13, 0.0)


# Worst picks

@pytest.mark.parametrize("order", ["tt first", "ss first"])
def test_worst_agreement_over_corners(order):
    rows = [figures("tt", 1e-12, 1.02e-12), figures("ss", 1e-12, 1.05e-12)]
    if order == "ss first":
        rows.reverse()
    assert leakage.worst(rows).corner == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no figures"):
        leakage.worst([])


# Logs

NAMES = ["q_vdd", "q_vss", "q_a", "q_x", "i_start", "i_end", "v_start", "v_end"]


def logged(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def period_log():
    return (CASES / "logs" / "period.log").read_text()


def edited(text, old, new):
    assert text.count(old) == 1, f"'{old}' is not in the log once"
    return text.replace(old, new)


def test_period_log_reads(tmp_path):
    values = leakage.read_log(logged(tmp_path, period_log()), NAMES)
    assert values["q_vdd"] == -3.96016e-13 and values["i_end"] == -3.300033e-12


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"run.log is missing"):
        leakage.read_log(tmp_path, NAMES)


def test_log_missing_a_result_fails(tmp_path):
    text = edited(period_log(), "q_x                 =   -1.39641e-17 from=  0.00000e+00 to=  1.00000e-01\n", "")
    with pytest.raises(SimulationError, match="1 results are missing from the log: q_x"):
        leakage.read_log(logged(tmp_path, text), NAMES)


def test_log_with_a_garbled_result_fails(tmp_path):
    text = edited(period_log(), "=   -3.96016e-13 from", "=   -3.96.016e-13 from")
    with pytest.raises(SimulationError, match="missing from the log: q_vdd"):
        leakage.read_log(logged(tmp_path, text), NAMES)


def test_log_with_the_transient_fallback_fails(tmp_path):
    text = edited(period_log(), "Initial Transient Solution\n",
                  "Note: Transient op started\nNote: Transient op finished successfully\nInitial Transient Solution\n")
    with pytest.raises(SimulationError, match="fell back to a transient"):
        leakage.read_log(logged(tmp_path, text), NAMES)


def test_log_with_a_failed_measure_fails(tmp_path):
    text = edited(period_log(), "i_end               =  -3.300033e-12", "i_end               =  failed")
    with pytest.raises(SimulationError, match="measure i_end failed"):
        leakage.read_log(logged(tmp_path, text), NAMES)


# Cells the study refuses

def test_cell_with_two_inputs_is_refused():
    cell = cells.Cell(name="case_and", ports=["A", "B", "X", "VDD", "VSS"], area=0.0, netlist=Path("none"),
                      outputs={"X": "A&B"})
    with pytest.raises(StudyError, match="one input and one output"):
        leakage.moving_pin(cell)


# Bench

def signoff_environment(folder, netlist=None):
    """The variables that signoff sets for a command bench at tt, with a header written from the tt corner"""
    tt = corners.load()["tt"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", tt.models(), f".temp {tt.temp:g}", f".param vdd={tt.vdd:g}", ""]))
    cells_file = folder / "cells.spice"
    shutil.copy(netlist or extracted("crawl_buf_1"), cells_file)
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": f"{tt.vdd:g}",
            "SIGNOFF_TEMP": f"{tt.temp:g}", "SIGNOFF_CAP": "typ", "SIGNOFF_DIR": str(run),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells_file)}


def figure_lines(text):
    return re.findall(r"^\w+ = \S+$", text, re.M)


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_without_a_variable_fails(tmp_path, capsys, unset):
    environment = signoff_environment(tmp_path)
    del environment[unset]
    assert bench.main(["crawl_buf_1=dly4"], environment) == 1
    out, err = capsys.readouterr()
    assert f"{unset} not set" in err and not figure_lines(out)


@pytest.mark.parametrize("name", ["header.spice", "cells.spice"])
def test_bench_with_a_missing_file_fails(tmp_path, capsys, name):
    environment = signoff_environment(tmp_path)
    (tmp_path / name).unlink()
    assert bench.main(["crawl_buf_1=dly4"], environment) == 1
    assert not figure_lines(capsys.readouterr().out)


@pytest.mark.parametrize("arguments, message", [
    ([], "usage"),
    (["crawl_buf_1"], "is not CELL=PREFIX"),
    (["crawl_buf_1=Dly4"], "is not CELL=PREFIX"),
    (["crawl_buf_1=dly4", "crawl_buf_1=hold"], "a cell is given twice"),
    (["crawl_buf_1=dly4", "crawl_inv_1=dly4"], "a prefix is given twice"),
    (["nokit_buf_1=dly4"], "nokit_buf_1 has no entry in cells.toml"),
])
def test_bench_with_a_bad_argument_fails(tmp_path, capsys, arguments, message):
    assert bench.main(arguments, signoff_environment(tmp_path)) == 1
    out, err = capsys.readouterr()
    assert message in err and not figure_lines(out)


def test_bench_with_a_header_at_another_vdd_fails(tmp_path, capsys):
    environment = signoff_environment(tmp_path)
    environment["SIGNOFF_VDD"] = "3.0"
    assert bench.main(["crawl_buf_1=dly4"], environment) == 1
    assert "sets the vdd to ['3.3'], where the bench was given 3" in capsys.readouterr().err


def test_bench_command_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, "-m", "study.bench", "crawl_buf_1=dly4"], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    print(completed.stderr.strip())
    assert completed.returncode != 0 and not figure_lines(completed.stdout)


def test_bench_on_the_buffer(tmp_path, capsys, limit):
    print("running the bench on crawl_buf_1 at tt")
    assert bench.main(["crawl_buf_1=dly4"], signoff_environment(tmp_path)) == 0
    out = capsys.readouterr().out
    print(out)
    (line,) = figure_lines(out)
    name, value = line.split(" = ")
    assert name == "dly4_agree_pct" and leakage.within(float(value), limit)
    assert (tmp_path / "run" / "leakage" / "crawl_buf_1" / "tighter_long" / "run.log").is_file()


def test_bench_refuses_a_failing_simulation(tmp_path, capsys):
    # Wire the buffer's input to a node that nothing drives, so that its matrix is singular
    broken = tmp_path / "broken.spice"
    broken.write_text(extracted("crawl_buf_1").read_text().replace(" A mid ", " floating mid "))
    print("running the bench on a buffer whose input drives nothing")
    assert bench.main(["crawl_buf_1=dly4"], signoff_environment(tmp_path, broken)) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert not figure_lines(out)


# Report

def report_rows():
    rows = [figures("tt", 1e-12, 1.02e-12, "crawl_dly4_1"), figures("ss", 1e-10, 1.2e-10, "crawl_dly4_1")]
    rows += [figures(corner, dc, dc, report.KIT_REFERENCE) for corner, dc in (("typical", 4e-10), ("slow", 2e-9))]
    return rows


def test_report_page():
    rows = report_rows()
    settings = {"tt": corners.load()["tt"], "ss": corners.load()["ss"]}
    settings.update(report.reference.kit_corners())
    areas = {"crawl_dly4_1": 8.16 * 5.04, report.KIT_REFERENCE: 16.3296}
    text = report.page(rows, areas, settings, {"tt": "typical", "ss": "slow"}, ["crawl_dly4_1"], 10,
                       "leakage.svg", "python3 -m study")
    print(text)
    assert text.splitlines()[0] == ".. Written by python3 -m study; do not edit"
    assert "``crawl_dly4_1`` agrees within 20.0000 % at its worst corner, ss, which misses the limit of 10 %." in text

    # Check one row's ratio by hand, the CRAWL cell at tt over the kit's cell at typical
    table = text[text.index(".. list-table:: Leakage per picosecond of delay"):]
    first = table[table.index("   * - ``crawl_dly4_1``"):].split("   * - ")[1]
    values = [value.strip() for value in first.split("\n     - ")]
    assert values[8:11] == ["2.0000", "0.0025", "0.00255"]


def test_report_plot():
    drawing = report.svg(report_rows(), "python3 -m study --runs build/study")
    assert drawing.splitlines()[0].endswith("<desc>Written by python3 -m study --runs build/study; do not edit</desc>")
    root = ElementTree.fromstring(drawing)
    shapes = [element.tag.split("}")[1] for element in root]
    assert shapes.count("circle") == 4 + 1 and shapes.count("rect") == 1 + 1 + 4 + 1
