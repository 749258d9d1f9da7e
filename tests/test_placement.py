"""Placement reader tests"""

from pathlib import Path

import pytest

from layout import placement

CASES = Path(__file__).parent / "cases" / "placement"
LEGAL = ["legal", "nmos_widest", "left_side_ok", "stack_plain", "stack_contacted", "break_ok", "shared_far"]
REFUSED = {
    "nmos_short": "under 0.6",
    "pmos_short": "under 0.5",
    "nmos_wide": "over the row",
    "off_grid": "off the",
    "garbled": "cannot read",
    "not_number": "must be numbers",
    "left_side": "left side",
    "stack_tight": "under Gat.b1",
    "stack_between": "too close for a contact",
    "stack_unequal": "no room for Act.c",
    "no_break": "no diffusion break",
    "break_tight": "no diffusion break",
    "no_cell": "no 'cell",
}


@pytest.mark.parametrize("name", LEGAL)
def test_legal(name):
    assert placement.read(CASES / f"{name}.place").fingers


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(name):
    with pytest.raises(placement.PlacementError, match=REFUSED[name]):
        placement.read(CASES / f"{name}.place")


def test_missing_file():
    with pytest.raises(placement.PlacementError, match="no such placement file"):
        placement.read(CASES / "absent.place")


def test_islands_and_contacts():
    fingers = placement.read(CASES / "stack_plain.place").row("n")
    assert len(placement.islands(fingers)) == 1
    assert not placement.contacted(*fingers)
    fingers = placement.read(CASES / "stack_contacted.place").row("n")
    assert placement.contacted(*fingers)
    assert len(placement.islands(placement.read(CASES / "break_ok.place").row("n"))) == 2
    far = placement.read(CASES / "shared_far.place").row("n")
    assert len(placement.islands(far)) == 1
    assert placement.contacted(*far)
