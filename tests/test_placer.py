"""Placer against its enumerator"""

import re
import subprocess
from pathlib import Path

import pytest

from layout import placement, template

ROOT = Path(__file__).resolve().parent.parent
PLACER = ROOT / "build" / "placer" / "crawl-place"
CASES = ROOT / "tests" / "cases" / "placer"
REPORT = ROOT / "build" / "placer" / "placer.rst"

ENUMERATOR_MOST_FINGERS = 6

# Cells of the library, and test cells that no library cell is yet
LIBRARY = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.spice")
                 if re.search(r"^\s*X", path.read_text(), re.M | re.I))
CASE_CELLS = ["long_gates", "nand2", "aoi21", "folded", "delay_pair", "six_fingers", "seven_fingers"]

COST = re.compile(r"^cost: sites (\d+) unaligned (\d+) span (\d+\.\d+) um$", re.M)
EFFORT = re.compile(r"^effort: rlimit count (\d+)$", re.M)
CANDIDATES = re.compile(r"^candidates: (\d+)$", re.M)
FINGERS = re.compile(r"^crawl-place: \S+ has (\d+) NMOS and (\d+) PMOS fingers$", re.M)

results = {}


def schematic(name):
    path = ROOT / "cells" / name / f"{name}.spice"
    return path if path.is_file() else CASES / f"{name}.spice"


def placed_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


def only(pattern, text, what):
    found = pattern.findall(text)
    assert len(found) == 1, f"expected one {what} line in:\n{text}"
    return found[0]


def cost_of(text):
    sites, unaligned, span = only(COST, text, "cost")
    return int(sites), int(unaligned), float(span)


def run(*arguments, fails=False):
    if not PLACER.is_file():
        pytest.fail(f"{PLACER} is missing; run make placer first")
    done = subprocess.run([str(PLACER), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr, sep="", end="")
    if fails:
        assert done.returncode == 1, f"expected a failure, got exit {done.returncode}"
        return done.stderr
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def limits(tmp_path_factory):
    path = tmp_path_factory.mktemp("placer") / "template.limits"
    path.write_text(template.placer_limits())
    return path


def place(name, limits, out):
    text = run("place", "--limits", limits, "--schematic", schematic(name), "--out", out)
    return cost_of(text), int(only(EFFORT, text, "effort")), tuple(map(int, only(FINGERS, text, "fingers")))


def enumerate_cell(name, limits, *extra):
    text = run("enumerate", "--limits", limits, "--schematic", schematic(name), *extra)
    return cost_of(text), int(only(CANDIDATES, text, "candidates"))


# Library cells and cases

def test_every_library_cell_found():
    assert {"crawl_inv_1", "crawl_buf_1", "crawl_tie_1"} <= set(LIBRARY)


@pytest.mark.parametrize("name", LIBRARY + CASE_CELLS)
def test_solver_against_enumerator(name, limits, tmp_path):
    print(f"placing {name}")
    out = tmp_path / f"{name}.place"
    cost, effort, (nmos, pmos) = place(name, limits, out)
    assert out.read_text().startswith("# Written by the CRAWL placer: crawl-place place ")

    # Check the solver's placement by the enumerator's rules and by the layout's reader
    assert cost_of(run("check", "--limits", limits, "--schematic", schematic(name), "--placement", out)) == cost
    read = placement.read(out)
    assert read.sites == cost[0]

    row = {"fingers": (nmos, pmos), "sites": cost[0], "effort": effort, "candidates": None}
    if max(nmos, pmos) <= ENUMERATOR_MOST_FINGERS:
        print(f"enumerating {name}")
        enumerated = tmp_path / f"{name}.enumerated.place"
        best, candidates = enumerate_cell(name, limits, "--out", enumerated)
        assert best == cost

        # Both break ties the same way, so their placements agree finger for finger
        assert placed_lines(enumerated) == placed_lines(out)
        row["candidates"] = candidates
    results[name] = row


@pytest.mark.parametrize("name", LIBRARY)
def test_committed_placement_rebuilt(name, limits, tmp_path):
    out = tmp_path / f"{name}.place"
    place(name, limits, out)
    committed = (ROOT / "cells" / name / f"{name}.place").read_text().splitlines()
    rebuilt = out.read_text().splitlines()

    # Compare all but the command line, whose paths differ here
    assert committed[0].startswith("# Written by the CRAWL placer: ")
    assert committed[1:] == rebuilt[1:]


def test_widths_by_hand(limits, tmp_path):
    # The inverter's column centre is 0.31 + 0.34 + 0.60 / 2 = 0.95 um and its right edge
    # 0.95 + 0.30 + 0.34 + 0.31 = 1.90 um, so 4 sites. Its drain contacts sit 0.19 um past the
    # gates, at 1.44 um and 1.39 um, and span 0.05 um.
    assert place("crawl_inv_1", limits, tmp_path / "inverter.place")[0] == (4, 0, 0.05)

    # The buffer's second column is 0.95 + 0.30 + 0.38 + 0.30 = 1.93 um, its edge 2.88 um, 6 sites.
    assert place("crawl_buf_1", limits, tmp_path / "buffer.place")[0][0] == 6

    # The long stacks share a plain gap, 0.65 + 2.00 + 0.25 + 2.00 + 0.65 = 5.55 um, 12 sites.
    assert place("long_gates", limits, tmp_path / "long.place")[0][0] == 12
    read = placement.read(tmp_path / "long.place")
    for row in ("n", "p"):
        first, second = read.row(row)
        assert round(second.x - first.x_right, 4) == template.PLAIN_GAP


def test_candidate_counts_by_hand(limits):
    # A row of n fingers over m columns has m! / (m - n)! orders and 2^n sides, and the two
    # rows multiply: (3! x 2^3)^2 = 2304 for aoi21, and (2 x 2) x (2! x 2^2) = 32 for widest.
    assert enumerate_cell("aoi21", limits)[1] == 2304
    assert enumerate_cell("widest", limits)[1] == 32

    # Six fingers in a row are the most that the enumerator takes: 6! x 2^6 x 6 x 2 = 552960.
    assert enumerate_cell("six_fingers", limits)[1] == 552960


# Limits and refusals

def test_enumerator_refuses_seven_fingers(limits):
    error = run("enumerate", "--limits", limits, "--schematic", CASES / "seven_fingers.spice", fails=True)
    assert "7 fingers in the n row, and the enumerator takes at most 6" in error


def test_candidate_limit(limits):
    assert enumerate_cell("crawl_buf_1", limits, "--candidates", 64)[1] == 64
    error = run("enumerate", "--limits", limits, "--schematic", schematic("crawl_buf_1"), "--candidates", 63, fails=True)
    assert "passed the limit of 63 candidates" in error


def test_undecided_solve_fails(limits, tmp_path):
    out = tmp_path / "buffer.place"
    error = run("place", "--limits", limits, "--schematic", schematic("crawl_buf_1"), "--out", out, "--rlimit", 1000,
                fails=True)
    assert "z3 did not decide within rlimit 1000" in error
    assert not out.exists()


def test_rlimit_edge(limits, tmp_path):
    effort = place("crawl_buf_1", limits, tmp_path / "free.place")[1]

    # Pass with one unit to spare, and fail when the count reaches the limit
    text = run("place", "--limits", limits, "--schematic", schematic("crawl_buf_1"), "--out", tmp_path / "spare.place",
               "--rlimit", effort + 1)
    assert int(only(EFFORT, text, "effort")) == effort
    error = run("place", "--limits", limits, "--schematic", schematic("crawl_buf_1"), "--out", tmp_path / "tight.place",
                "--rlimit", effort, fails=True)
    assert f"z3 did not decide within rlimit {effort}" in error


@pytest.mark.parametrize("schematic_path, limits_path, message", [
    (CASES / "garbled.spice", None, "garbled.spice:3: cannot read: XMN Y A VSS"),
    (CASES / "absent.spice", None, "no such schematic"),
    (CASES / "nand2.spice", CASES / "short.limits", "no contact_offset"),
    (CASES / "nand2.spice", CASES / "absent.limits", "no such limits file"),
])
def test_bad_input_fails(limits, tmp_path, schematic_path, limits_path, message):
    out = tmp_path / "out.place"
    error = run("place", "--limits", limits_path or limits, "--schematic", schematic_path, "--out", out, fails=True)
    assert message in error
    assert not out.exists()


def test_folding_at_the_row_width(limits, tmp_path):
    out = tmp_path / "widest.place"
    place("widest", limits, out)
    widths = {(finger.device, finger.index): finger.width for finger in placement.read(out).fingers}
    assert widths == {("MN", 0): 1.08, ("MP", 0): 0.965, ("MP", 1): 0.965}


@pytest.mark.parametrize("name, message", [
    ("short_gate", "l is under the n row's least gate length"),
    ("odd_length", "l must be an even number of grid steps"),
])
def test_gate_length_refused(limits, tmp_path, name, message):
    error = run("place", "--limits", limits, "--schematic", CASES / f"{name}.spice", "--out", tmp_path / "out.place",
                fails=True)
    assert message in error


@pytest.mark.parametrize("command, extra", [
    ("place", ["--rlimit", "ten"]),
    ("place", ["--colour", "red"]),
    ("enumerate", ["--candidates", "0"]),
    ("arrange", []),
])
def test_garbled_command_line(limits, tmp_path, command, extra):
    out = tmp_path / "out.place"
    arguments = [PLACER, command, "--limits", limits, "--schematic", schematic("crawl_inv_1"), *extra]
    if command == "place":
        arguments += ["--out", out]
    done = subprocess.run(list(map(str, arguments)), capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode == 2
    assert not out.exists()


def test_moved_column_refused(limits):
    error = run("check", "--limits", limits, "--schematic", schematic("crawl_buf_1"),
                "--placement", CASES / "buffer_moved.place", fails=True)
    assert "column 1 stands at 1.935 um, and the rules put it at 1.930 um" in error


@pytest.mark.parametrize("cell, cheaper, dearer", [
    ("crawl_buf_1", "buffer_cheap", "buffer_dear"),
    ("crawl_buf_1", "buffer_cheap", "buffer_unaligned"),
    ("crawl_inv_1", "inverter_straight", "inverter_crossed"),
    ("crawl_buf_1", "buffer_cheap", "buffer_mirrored"),
])
@pytest.mark.parametrize("cheaper_first", [True, False])
def test_cheaper_placement_kept(limits, cell, cheaper, dearer, cheaper_first):
    order = [cheaper, dearer] if cheaper_first else [dearer, cheaper]
    text = run("choose", "--limits", limits, "--schematic", schematic(cell), *(CASES / f"{name}.place" for name in order))
    assert f"kept: {CASES / cheaper}.place" in text


# Report

def test_write_report():
    missing = [name for name in LIBRARY + CASE_CELLS if name not in results]
    assert not missing, f"no result for {missing}; run the whole file"
    version = re.search(r"z3 (\S+),", (ROOT / "cells" / LIBRARY[0] / f"{LIBRARY[0]}.place").read_text()).group(1)

    def table(names):
        lines = [".. list-table::", "   :header-rows: 1", "",
                 "   * - Cell", "     - Fingers (NMOS, PMOS)", "     - Width in sites",
                 "     - Solver effort (rlimit count)", "     - Enumerator candidates", "     - Candidates per unit of effort"]
        for name in names:
            row = results[name]
            candidates, ratio = "not run, over six fingers a row", "none"
            if row["candidates"] is not None:
                candidates = f"{row['candidates']:,}"
                ratio = f"{row['candidates'] / row['effort']:.2g}"
            lines += [f"   * - ``{name}``", f"     - {row['fingers'][0]}, {row['fingers'][1]}", f"     - {row['sites']}",
                      f"     - {row['effort']:,}", f"     - {candidates}", f"     - {ratio}"]
        return "\n".join(lines)

    text = (REPORT_TEMPLATE.replace("@VERSION@", version).replace("@LIBRARY@", table(LIBRARY))
            .replace("@CASES@", table(CASE_CELLS)))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(f"wrote {REPORT}")


REPORT_TEMPLATE = """\
.. Generated by tests/test_placer.py, which make doc runs and copies here. Do not edit.

Transistor placer
=================

Design
------

The placer ``build/placer/crawl-place`` puts the transistors of a cell into a row of PMOS over a
row of NMOS. You find its source in ``placer/``. It folds each device into fingers that fit their
row and gives each finger a column and a side. Column k of the NMOS row shares its gate centre
line with column k of the PMOS row, so a gate that meets its partner needs only a straight poly.
Each column stands as far left as the gaps to its two left neighbours allow. A gap follows the
gate lengths and the diffusion between the gates, which is a plain 0.25 um gap, a contacted
0.38 um gap, or a diffusion break. Neighbours in a row share their diffusion whenever their
touching terminals are on one net. They stand at the plain gap only where that net joins nothing
else and both fingers have one width, since a step in the Activ needs Act.c from the wider gate.

The placer minimises three costs in order. The first is the cell's width in sites. The second is
the number of gates whose input drives the other row but not in the same column. The third is the
summed horizontal span of the signal nets, measured at the contacts and gates. Among placements
of equal cost, the placer compares the fingers in schematic order. It keeps the placement whose
first differing finger stands further left, or, where every finger stands alike, whose first
differing finger is not turned. A cell therefore places the same way whatever path a search
takes.

z3 decides each cell within a resource limit given as a count, its rlimit, so a cell places the
same way on every machine. A solve that z3 leaves undecided fails. The enumerator in the same tool
tries every order and side of both rows together under the same rules. It takes at most six
fingers a row and fails past 10^10 candidates. The placer's checks price every placement that
they read by the enumerator's rules, so a placement file that does not stand where the rules put
it is refused.

Commands
--------

``make place`` builds the placer and places every cell into ``build/place/``, and ``make views``
copies the placements into ``cells/NAME/NAME.place``, which the layout generator reads. Each
placement file says in its first line that the placer wrote it, with its command line.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``crawl-place place --limits FILE --schematic FILE --out FILE [--rlimit COUNT]``
     - places a cell with z3 and writes its placement file
   * - ``crawl-place enumerate --limits FILE --schematic FILE [--candidates COUNT] [--out FILE]``
     - tries every candidate and prints the best cost and the candidate count
   * - ``crawl-place check --limits FILE --schematic FILE --placement FILE``
     - prices a placement file and refuses it unless every column stands where the rules put it
   * - ``crawl-place choose --limits FILE --schematic FILE [--out FILE] PLACEMENT...``
     - keeps the cheapest of several placement files, and of equals the one that the tie break puts first

``python3 -m layout.template`` writes the limits file from the row template. The default rlimit is
200,000,000. The placer exits with 1 when it fails and with 2 when its command line is wrong.

Results
-------

The figures come from a run of ``python3 -m pytest tests/test_placer.py``, the step of
``make doc`` that writes this file, with z3 @VERSION@. The rlimit count is z3's count of the work
that it did, not a time. In every row that has a candidate count, the solver's placement equals
the enumerator's, finger for finger.

Library cells
~~~~~~~~~~~~~

@LIBRARY@

Test cells
~~~~~~~~~~

@CASES@
"""
