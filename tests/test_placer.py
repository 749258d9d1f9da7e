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

# Give the enumerator a bound just above the largest case here, xor2 with 14,745,600
CANDIDATE_BOUND = 15000000

# Cells of the library, and test cells that no library cell is yet. The larger cases (mux2,
# latch, flip_flop, mux4 and select_delay) are solved only by make placer-study, and the tests
# compare mux2 with that target's committed enumeration.
LIBRARY = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.spice")
                 if re.search(r"^\s*X", path.read_text(), re.M | re.I))
CASE_CELLS = ["long_gates", "nand2", "aoi21", "xor2", "folded", "delay_pair", "six_fingers", "seven_fingers", "capacitor"]
BUILT = ROOT / "build" / "place"

COST = re.compile(r"^cost: sites (\d+) unaligned (\d+) span (\d+\.\d+) um$", re.M)
EFFORT = re.compile(r"^effort: rlimit count (\d+)$", re.M)
CALL = re.compile(r"^call (\d+): .*: (?:sat|unsat), rlimit count (\d+)$", re.M)
STATED = re.compile(r"^# z3 \S+, rlimit count (\d+) of the stated (\d+)$", re.M)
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
    bound = [] if "--candidates" in extra else ["--candidates", CANDIDATE_BOUND]
    text = run("enumerate", "--limits", limits, "--schematic", schematic(name), *bound, *extra)
    return cost_of(text), int(only(CANDIDATES, text, "candidates"))


def fingers_of(name):
    rows = [finger.row for finger in placement.read(ROOT / "cells" / name / f"{name}.place").fingers]
    return rows.count("n"), rows.count("p")


# Solve only the library cells that the enumerator can check, and check the others as committed
SMALL_LIBRARY = [name for name in LIBRARY if max(fingers_of(name)) <= ENUMERATOR_MOST_FINGERS]


# Library cells and cases

def test_every_library_cell_found():
    assert {"crawl_inv_1", "crawl_buf_1", "crawl_tie_1"} <= set(LIBRARY)


@pytest.mark.parametrize("name", SMALL_LIBRARY + CASE_CELLS)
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
def test_committed_placement_checked(name, limits):
    # Price the committed placement by the rules rather than solving the cell again
    committed = ROOT / "cells" / name / f"{name}.place"
    print(f"checking {committed.relative_to(ROOT)}")
    cost = cost_of(run("check", "--limits", limits, "--schematic", schematic(name), "--placement", committed))

    # Compare with make place's rebuild, all but the command line, whose paths may differ
    rebuilt = BUILT / f"{name}.place"
    assert rebuilt.is_file(), f"{rebuilt} is missing; run make place first"
    lines, again = committed.read_text().splitlines(), rebuilt.read_text().splitlines()
    assert lines[0].startswith("# Written by the CRAWL placer: ") and again[0].startswith("# Written by the CRAWL placer: ")
    assert lines[1:] == again[1:]
    assert f"cell {name} sites {cost[0]}" in lines


@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_within_half_its_rlimit(name):
    header = (ROOT / "cells" / name / f"{name}.place").read_text()
    effort, stated = map(int, only(STATED, header, "stated rlimit"))
    print(f"{name}: rlimit count {effort:,} of the stated {stated:,}")
    assert 2 * effort <= stated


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


def test_effort_counted_once(limits, tmp_path):
    text = run("place", "--limits", limits, "--schematic", schematic("aoi21"), "--out", tmp_path / "aoi21.place",
               "--levers", "ranges,search,trace")
    counts = [int(count) for _, count in CALL.findall(text)]
    effort = int(only(EFFORT, text, "effort"))
    print(f"counts after each call: {counts}")

    # Read one running count, which only grows, and whose last value is the effort
    assert len(counts) >= 3
    assert all(later > earlier for earlier, later in zip(counts, counts[1:]))
    assert counts[-1] == effort
    assert sum(counts) > effort

    # Place with the cost's proofs taking over half the rlimit, and fail one unit short
    assert counts[-2] > (effort + 1) / 2
    place_text = run("place", "--limits", limits, "--schematic", schematic("aoi21"), "--out", tmp_path / "tight.place",
                     "--rlimit", effort + 1)
    assert cost_of(place_text) == cost_of(text)
    error = run("place", "--limits", limits, "--schematic", schematic("aoi21"), "--out", tmp_path / "short.place",
                "--rlimit", effort, fails=True)
    assert f"z3 did not decide within rlimit {effort}" in error


def with_lines(tmp_path, name, *lines):
    source = schematic(name).read_text().splitlines()
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(source[:1] + list(lines) + source[1:]) + "\n")
    return path


def test_stated_rlimit_half_kept(limits, tmp_path):
    effort = place("aoi21", limits, tmp_path / "free.place")[1]

    # Pass at exactly half the stated count, and fail one unit under it
    kept = with_lines(tmp_path, "aoi21", f"* crawl-place: rlimit {2 * effort}")
    text = run("place", "--limits", limits, "--schematic", kept, "--out", tmp_path / "kept.place")
    assert f"rlimit {2 * effort}," in text
    assert f"rlimit count {effort} of the stated {2 * effort}" in (tmp_path / "kept.place").read_text()
    short = with_lines(tmp_path, "aoi21", f"* crawl-place: rlimit {2 * effort - 1}")
    error = run("place", "--limits", limits, "--schematic", short, "--out", tmp_path / "short.place", fails=True)
    assert f"more than half of its stated rlimit {2 * effort - 1}" in error
    assert not (tmp_path / "short.place").exists()


def test_every_library_cell_states_its_rlimit():
    for name in LIBRARY:
        text = schematic(name).read_text()
        assert len(re.findall(r"^\* crawl-place: rlimit \d+$", text, re.M)) == 1, name


@pytest.mark.parametrize("lines, message", [
    (["* crawl-place: rlimit ten"], "rlimit takes a whole number above zero, not ten"),
    (["* crawl-place: rlimit 0"], "rlimit takes a whole number above zero, not 0"),
    (["* crawl-place: rlimit 1000", "* crawl-place: rlimit 2000"], "rlimit given twice"),
    (["* crawl-place: rlimits 1000"], "cannot read the placer's line"),
])
def test_garbled_stated_rlimit(limits, tmp_path, lines, message):
    error = run("place", "--limits", limits, "--schematic", with_lines(tmp_path, "aoi21", *lines),
                "--out", tmp_path / "out.place", fails=True)
    assert message in error


def test_other_devices_left_to_wiring(limits, tmp_path):
    out = tmp_path / "capacitor.place"
    text = run("place", "--limits", limits, "--schematic", schematic("capacitor"), "--out", out)
    assert "crawl-place: capacitor has 1 NMOS and 1 PMOS fingers" in text
    assert "crawl-place: leaves XCB (cap_cmim on Y VDD) to the wiring script" in text
    assert "# left to the wiring script: XCB cap_cmim" in out.read_text()

    # Place the transistors as the inverter's
    assert cost_of(text) == place("crawl_inv_1", limits, tmp_path / "inverter.place")[0]
    assert [finger.device for finger in placement.read(out).fingers] == ["MN", "MP"]


def test_thin_oxide_refused(limits, tmp_path):
    error = run("place", "--limits", limits, "--schematic", schematic("thin_oxide"), "--out", tmp_path / "out.place",
                fails=True)
    assert "the placer takes only sg13_hv_nmos and sg13_hv_pmos, not sg13_lv_nmos" in error


def test_placed_in_parts(limits, tmp_path):
    out = tmp_path / "parts.place"
    text = run("place", "--limits", limits, "--schematic", schematic("buffer_parts"), "--out", out)
    header = out.read_text()
    assert "# placed in parts, each part's optimum proven alone and the whole not proven" in header
    assert re.search(r"^part input: rlimit count \d+, sites 4 unaligned 0 span 0\.0500 um$", text, re.M)
    assert re.search(r"^part output: rlimit count \d+, sites 4 unaligned 0 span 0\.0500 um$", text, re.M)

    # Keep each part's columns together, input first, and count the effort of both parts
    read = placement.read(out)
    assert [finger.device for finger in read.row("n")] == ["MN1", "MN2"]
    efforts = [int(count) for count in re.findall(r"^part \w+: rlimit count (\d+),", text, re.M)]
    assert sum(efforts) == int(only(EFFORT, text, "effort"))
    assert cost_of(run("check", "--limits", limits, "--schematic", schematic("buffer_parts"), "--placement", out)) == \
        cost_of(text)

    # The whole buffer, decided at once, is narrower than its parts set side by side
    assert cost_of(text)[0] == 8
    assert place("crawl_buf_1", limits, tmp_path / "whole.place")[0][0] == 6


@pytest.mark.parametrize("lines, message", [
    (["* crawl-place: part input MN0 MP0"], "MN1 is in no part"),
    (["* crawl-place: part input MN0 MP0 MN1", "* crawl-place: part output MN1 MP1"], "MN1 is in two parts"),
    (["* crawl-place: part input MN0 MP0 MN9", "* crawl-place: part output MN1 MP1"], "names MN9, which is no transistor"),
    (["* crawl-place: part input MN0 MP0 MN1", "* crawl-place: part output MP1"], "its parts need 3 columns, and the cell has 2"),
    (["* crawl-place: part input MN0 MP0", "* crawl-place: part input MN1 MP1"], "part input named twice"),
])
def test_bad_parts_refused(limits, tmp_path, lines, message):
    path = with_lines(tmp_path, "crawl_buf_1", *lines)
    error = run("place", "--limits", limits, "--schematic", path, "--out", tmp_path / "out.place", fails=True)
    assert message in error


def test_levers_keep_the_optimum(limits, tmp_path):
    # Every lever, on or off, gives the enumerator's placement
    enumerated = tmp_path / "aoi21.enumerated.place"
    enumerate_cell("aoi21", limits, "--out", enumerated)
    for levers in ["none", "ranges", "search", "sums", "pairing", "mirror", "ranges,sums,search,pairing,mirror"]:
        print(f"levers {levers}")
        out = tmp_path / f"{levers}.place"
        run("place", "--limits", limits, "--schematic", schematic("aoi21"), "--out", out, "--levers", levers)
        assert placed_lines(out) == placed_lines(enumerated)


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
    ("place", ["--levers", "ranges,luck"]),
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
    missing = [name for name in SMALL_LIBRARY + CASE_CELLS if name not in results]
    assert not missing, f"no result for {missing}; run the whole file"
    version = re.search(r"z3 (\S+),", (ROOT / "cells" / LIBRARY[0] / f"{LIBRARY[0]}.place").read_text()).group(1)

    # Take each library cell's effort from its committed placement, which make place wrote
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Fingers (NMOS, PMOS)", "     - Width in sites", "     - Stated rlimit",
             "     - Solver effort (rlimit count)", "     - Share of the rlimit", "     - Enumerator candidates",
             "     - Optimum proven for"]
    for name in LIBRARY:
        header = (ROOT / "cells" / name / f"{name}.place").read_text()
        effort, stated = map(int, only(STATED, header, "stated rlimit"))
        sites = int(re.search(r"^cell \S+ sites (\d+)$", header, re.M).group(1))
        nmos, pmos = fingers_of(name)
        candidates = results[name]["candidates"] if name in results else None
        parts = re.findall(r"^# part (\w+): rlimit count", header, re.M)
        scope = f"each of its parts {', '.join(parts)} alone" if parts else "the whole cell"
        lines += [f"   * - ``{name}``", f"     - {nmos}, {pmos}", f"     - {sites}", f"     - {stated:,}",
                  f"     - {effort:,}", f"     - {effort / stated:.1%}",
                  f"     - {candidates:,}" if candidates is not None else "     - not run, over six fingers a row",
                  f"     - {scope}"]
    library = "\n".join(lines)

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Fingers (NMOS, PMOS)", "     - Width in sites",
             "     - Solver effort (rlimit count)", "     - Enumerator candidates"]
    for name in CASE_CELLS:
        row = results[name]
        candidates = f"{row['candidates']:,}" if row["candidates"] is not None else "not run, over six fingers a row"
        lines += [f"   * - ``{name}``", f"     - {row['fingers'][0]}, {row['fingers'][1]}", f"     - {row['sites']}",
                  f"     - {row['effort']:,}", f"     - {candidates}"]
    cases = "\n".join(lines)

    text = REPORT_TEMPLATE.replace("@VERSION@", version).replace("@LIBRARY@", library).replace("@CASES@", cases)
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

The placer reads only the kit's thick-oxide transistors ``sg13_hv_nmos`` and ``sg13_hv_pmos``.
It lists each capacitor, resistor or other device that is not a transistor, such as a
``cap_cmim``, prints it, names it in the placement file's header and leaves it to the cell's
wiring script. It refuses a thin-oxide transistor.

How the solver decides a cell
-----------------------------

The solver writes the whole placement as one set of z3 constraints and asks plain satisfiability
questions of it, in this order.

#. A local search finds a first placement. It swaps, turns, reverses and moves fingers in one row
   or in both rows together, in four rounds of a threshold walk with a fixed seed and a fixed
   count of 200,000 moves, and prices every step by the rules. It gives the same placement on
   every machine.
#. z3 is asked for a placement one site narrower. Each answer that it finds becomes the new
   bound, and the width is proven when one site less is unsatisfiable.
#. With the width held, the unaligned gates are lowered and proven the same way, and then the span.
#. With all three costs held, one question asks for any placement that the tie break puts earlier.
   When there is none, the placement is the one that the enumerator would keep.

z3 keeps one running rlimit count for each context, so a placement's effort is the count after its
last call, and each call may use only what is left of the rlimit. A call that z3 leaves undecided,
or that reaches the limit, fails the cell. Each library cell states its rlimit in its schematic, in
a comment line such as ``* crawl-place: rlimit 2000000``, and the placer fails a cell that needs
more than half of its stated count, so that another build of z3 keeps a margin. The command line's
``--rlimit`` replaces the stated count and drops the half rule, for experiments. Without either,
the rlimit is 200,000,000.

The local search and the bounded ranges of the column centres are on by default. Three further
levers can be switched on with ``--levers``. The sums give z3 each row's width as one sum of its
gaps. Pairing puts each NMOS finger in a column with a PMOS finger of the same gate, and mirror
breaking keeps the first finger in the left half of the cell. Pairing and mirror breaking can lose
the optimum, because columns pack to the left and a row and its mirror image can differ in span.
They therefore only guide the search for a bound, and every proof runs without them.

``make placer-study`` measures what each lever pays, in the lever table at the end of this page.
The local search pays most, since it finds the optimum of every case there and leaves z3 only the
proofs. It halves the count on the latch. The ranges save about a tenth on the latch and cost a
little on ``mux2``. The sums, pairing and mirror breaking each cost more than they save, so they
are off. Every lever runs in the same mode on every cell, so the small cases that the enumerator
checks are placed just as the large ones are.

Cells beyond reach
~~~~~~~~~~~~~~~~~~

When a cell cannot be decided whole within a count that ``make place`` can afford, you split it in
its schematic with comment lines such as ``* crawl-place: part chain MC1N MC1P``. Each transistor
must be in exactly one part, and the parts together may need no more columns than the cell. The
placer decides each part alone, in the order given, within one rlimit for all parts, and sets
them side by side from left to right. Each part's optimum is then proven for that part alone, and
the whole placement is not proven optimal. The placement file's header says so and gives each
part's effort and cost.

The enumerator
~~~~~~~~~~~~~~

The enumerator in the same tool tries every order and side of both rows together under the same
rules. It takes at most six fingers a row and fails past 10^10 candidates, or past the bound that
you give it. The tests give it a bound of 15,000,000 candidates, just above their largest case. The
full six-by-six case, the 2:1 multiplexer ``mux2``, takes about fifteen minutes, so
``make placer-study`` runs it and commits its result with hashes of its inputs beside the case,
and the tests compare the solver with that result. The placer's checks price every placement that
they read by the enumerator's rules, so a placement file that does not stand where the rules put
it is refused.

Commands
--------

``make place`` builds the placer and places every cell into ``build/place/``, and ``make views``
copies the placements into ``cells/NAME/NAME.place``, which the layout generator reads. Each
placement file says in its first line that the placer wrote it, with its command line, and in its
second line the rlimit count that it took.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``crawl-place place --limits FILE --schematic FILE --out FILE [--rlimit COUNT] [--levers LIST]``
     - places a cell with z3 and writes its placement file
   * - ``crawl-place enumerate --limits FILE --schematic FILE [--candidates COUNT] [--out FILE]``
     - tries every candidate and prints the best cost and the candidate count
   * - ``crawl-place check --limits FILE --schematic FILE --placement FILE``
     - prices a placement file and refuses it unless every column stands where the rules put it
   * - ``crawl-place choose --limits FILE --schematic FILE [--out FILE] PLACEMENT...``
     - keeps the cheapest of several placement files, and of equals the one that the tie break puts first

``--levers`` takes a comma-separated list of ``ranges``, ``search``, ``sums``, ``pairing`` and
``mirror``, or ``none``, and ``trace`` prints every call with its answer and the count after it.
``python3 -m layout.template`` writes the limits file from the row template. The placer exits
with 1 when it fails and with 2 when its command line is wrong.

Results
-------

The figures come from a run of ``python3 -m pytest tests/test_placer.py``, the step of
``make doc`` that writes this file, with z3 @VERSION@. The rlimit count is z3's count of the work
that it did, not a time. The library's figures are read from the committed placements, which
``make place`` writes. The tests check those placements by the rules and compare them with the
rebuilt ones rather than solving the cells again. In every row that has a candidate count, the
solver's placement equals the enumerator's, finger for finger.

Library cells
~~~~~~~~~~~~~

@LIBRARY@

Test cells
~~~~~~~~~~

@CASES@

.. include:: placer_scaling.rst
"""
