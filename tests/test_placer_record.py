"""Placer's enumeration record and scaling study"""

import re
import subprocess
from pathlib import Path

import pytest

from layout import template
from study import placer as study
from study.placer import Row, StaleRecord, StudyError

ROOT = Path(__file__).resolve().parent.parent
PLACER = ROOT / "build" / "placer" / "crawl-place"
CASES = ROOT / "tests" / "cases" / "placer"
SCHEMATIC = CASES / f"{study.RECORDED}.spice"

# Stop the enumerator one candidate past six_fingers, the largest case that these tests enumerate,
# so that a runaway count fails at once instead of running on to the default bound
ENUMERATOR_BOUND = 552961

HASHED_INPUTS = [("schematic:", "schematic"), ("limits:", "limits file")]
HASHED_INPUTS += [(f"source: {name} ", f"rule source {name}") for name in study.RULE_SOURCES]


@pytest.fixture(scope="module")
def placer():
    if not PLACER.is_file():
        pytest.fail(f"{PLACER} is missing; run make placer first")
    return PLACER


@pytest.fixture(scope="module")
def limits(tmp_path_factory):
    path = tmp_path_factory.mktemp("record") / "template.limits"
    path.write_text(template.placer_limits())
    return path


@pytest.fixture(scope="module")
def placed(placer, limits, tmp_path_factory):
    """The recorded case placed by the solver with its default options"""
    out = tmp_path_factory.mktemp("placed") / f"{study.RECORDED}.place"
    print(f"placing {study.RECORDED} with the solver's default options")
    done = subprocess.run([str(placer), "place", "--limits", str(limits), "--schematic", str(SCHEMATIC),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr, sep="", end="")
    assert done.returncode == 0, done.stderr
    return out


def record_copy(tmp_path, limits, change=lambda lines: lines):
    """Copy the committed record into tmp_path with its lines passed through change. The copy carries
    the hashes of today's inputs, so that only the change can make it stale."""
    schematic, limits_hash, sources = study.input_hashes(SCHEMATIC, limits)
    today = {"schematic": schematic[1], "limits": limits_hash[1]}
    today.update((f"source {name}", digest) for name, digest in sources)
    lines = []
    for line in study.RECORD.read_text().splitlines():
        hashed = re.fullmatch(r"(schematic|limits|source): (\S+) sha256 [0-9a-f]{64}", line)
        if hashed:
            key = f"source {hashed[2]}" if hashed[1] == "source" else hashed[1]
            line = f"{hashed[1]}: {hashed[2]} sha256 {today[key]}"
        lines.append(line)
    path = tmp_path / study.RECORD.name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# Committed record

def test_record_fresh(limits):
    print(f"checking {study.RECORD.name} against its inputs")
    record = study.check_fresh(study.RECORD, SCHEMATIC, limits)
    print(f"{record.candidates:,} candidates, {record.cost}")


def test_solver_matches_record(placed, limits):
    print(f"comparing the solver's {study.RECORDED} with the enumerator's record")
    assert study.matches_record(placed, study.RECORD, SCHEMATIC, limits)


# Stale and garbled records

@pytest.mark.parametrize("prefix, named", HASHED_INPUTS)
def test_changed_hash_stale(placed, limits, tmp_path, prefix, named):
    print(f"changing the hash of the {named}")

    def change(lines):
        found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        assert len(found) == 1, f"expected one line beginning '{prefix}'"
        line = lines[found[0]]
        flipped = "0" if line[-1] != "0" else "1"
        return lines[:found[0]] + [line[:-1] + flipped] + lines[found[0] + 1:]

    with pytest.raises(StaleRecord, match=f"is stale: the {re.escape(named)} "):
        study.matches_record(placed, record_copy(tmp_path, limits, change), SCHEMATIC, limits)


def test_changed_schematic_stale(placed, limits, tmp_path):
    text = SCHEMATIC.read_text()
    changed = text.replace("w=0.5u", "w=0.6u", 1)
    assert sum(old != new for old, new in zip(text, changed)) == 1
    copy = tmp_path / SCHEMATIC.name
    copy.write_text(changed)
    print(f"checking the record against {copy}, one character changed")
    with pytest.raises(StaleRecord, match=f"the schematic {re.escape(str(copy))} differs"):
        study.matches_record(placed, record_copy(tmp_path, limits), copy, limits)


def test_missing_record(placed, limits, tmp_path):
    print("checking against a record that is not there")
    with pytest.raises(StudyError, match="there is no record"):
        study.matches_record(placed, tmp_path / "absent.enumerated", SCHEMATIC, limits)


GARBLED = [
    ("a cost line cut short", lambda lines: [re.sub(r" span .*", "", line) if line.startswith("cost:") else line
                                             for line in lines], r":4: expected 'cost: "),
    ("a hash cut short", lambda lines: [line[:-1] if line.startswith("limits:") else line for line in lines],
     r":6: expected a name, 'sha256' and 64 hex digits"),
    ("an unknown key", lambda lines: lines[:3] + ["remark: placed by hand"] + lines[3:], r":4: cannot read"),
    ("a blank line", lambda lines: lines[:3] + [""] + lines[3:], r":4: cannot read"),
    ("a candidate count in words", lambda lines: [("candidates: many" if line.startswith("candidates:") else line)
                                                  for line in lines], r":3: expected a candidate count"),
    ("a missing header", lambda lines: lines[1:], r":1: expected the header line"),
    ("a missing rule source", lambda lines: [line for line in lines if not line.startswith("source: layout/")],
     r"the 'source:' lines must hash"),
    ("no placement", lambda lines: [line for line in lines if not line.startswith("placement:")],
     r"there are no 'placement:' lines"),
]


@pytest.mark.parametrize("what, change, message", GARBLED, ids=[entry[0] for entry in GARBLED])
def test_garbled_record_fails(placed, limits, tmp_path, what, change, message):
    print(f"reading a record with {what}")
    with pytest.raises(StudyError, match=message) as error:
        study.matches_record(placed, record_copy(tmp_path, limits, change), SCHEMATIC, limits)
    assert not isinstance(error.value, StaleRecord)


# Study on small cases

def test_study_writes_record_and_table(placer, limits, tmp_path):
    record = tmp_path / "aoi21.enumerated"
    print(f"running the study on small cases, the enumerator bounded at {ENUMERATOR_BOUND:,} candidates")
    rows, version, bound = study.study(placer, limits, tmp_path / "runs", record,
                                       cases=("seven_fingers", "aoi21", "six_fingers"), recorded="aoi21",
                                       bound=ENUMERATOR_BOUND)

    # Sort by fingers a row, and skip the enumerator past six
    assert [row.name for row in rows] == ["aoi21", "six_fingers", "seven_fingers"]
    assert [row.candidates is None for row in rows] == [False, False, True]
    assert bound == ENUMERATOR_BOUND
    assert re.fullmatch(r"\d+\.\d+\.\d+", version)

    # Compare the solver's placement with the record of the enumerator's
    written = study.check_fresh(record, CASES / "aoi21.spice", limits)
    assert written.candidates == rows[0].candidates
    assert study.matches_record(tmp_path / "runs" / "aoi21.place", record, CASES / "aoi21.spice", limits)

    text = study.report(rows, version, bound, 1)
    print(text)
    assert text.startswith(study.REPORT_HEADER + "\n")
    assert "   * - ``seven_fingers``\n     - 7, 1\n" in text
    assert "     - not run, over six fingers a row\n     - not run\n" in text


def test_undecided_solve_kept(placer, limits, tmp_path):
    print("placing crawl_buf_1 within rlimit 1000")
    row = study.solve(placer, limits, ROOT / "cells/crawl_buf_1/crawl_buf_1.spice", tmp_path / "buffer.place", 1000)
    assert (row.nmos, row.pmos, row.sites, row.effort, row.rlimit, row.outcome) == (2, 2, None, None, 1000, "undecided")
    assert row.solve_time > 0

    text = study.report([row], "4.13.3", 64, 1)
    assert "     - undecided within rlimit 1,000\n" in text


def test_past_half_kept(placer, limits, tmp_path):
    # State an rlimit just under twice the effort, so that the solve passes its half
    effort = study.solve(placer, limits, CASES / "aoi21.spice", tmp_path / "free.place").effort
    source = (CASES / "aoi21.spice").read_text().splitlines()
    stated = tmp_path / "aoi21.spice"
    stated.write_text("\n".join(source[:1] + [f"* crawl-place: rlimit {2 * effort - 1}"] + source[1:]) + "\n")
    print(f"placing aoi21 with a stated rlimit of {2 * effort - 1}")
    row = study.solve(placer, limits, stated, tmp_path / "stated.place")
    assert (row.effort, row.rlimit, row.outcome) == (effort, 2 * effort - 1, "past half")
    assert f"{effort:,}, more than half of the rlimit" in study.report([row], "4.13.3", 64, 1)


def test_lever_study(placer, limits, tmp_path):
    rows = study.lever_study(placer, limits, tmp_path, cases=("aoi21",), sets=("ranges,search", "none"))
    assert [levers for levers, _ in rows] == ["ranges,search", "none"]
    assert rows[0][1].sites == rows[1][1].sites == 9
    text = study.report([rows[0][1]], "4.13.3", 64, 1, rows)
    assert "     - ``none``\n     - 9\n" in text


def test_failed_solve_stops_study(placer, limits, tmp_path):
    print("placing a schematic whose NMOS gate is under the least length")
    with pytest.raises(StudyError, match="exited with 1"):
        study.solve(placer, limits, CASES / "short_gate.spice", tmp_path / "short_gate.place", study.RLIMIT)


def test_missing_placer_fails(limits, tmp_path):
    print("running the study without a placer")
    assert study.main(["--placer", str(tmp_path / "absent"), "--limits", str(limits), "--runs", str(tmp_path),
                       "--record", str(tmp_path / "record"), "--report", str(tmp_path / "report.rst")]) == 1
    assert not (tmp_path / "record").exists() and not (tmp_path / "report.rst").exists()
