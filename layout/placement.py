"""Placement file reader"""

# A placement file lists each transistor finger of a cell, one line each:
#
#   finger ROW DEVICE INDEX X LENGTH WIDTH LEFT GATE RIGHT
#
# ROW is p or n, X is the left edge of the gate in um, and LEFT and RIGHT are the nets of the
# diffusion on either side, so they give the finger's orientation. One "cell NAME sites N" line
# comes first. Lines that start with # are comments.

import dataclasses
from pathlib import Path

from layout import template


class PlacementError(Exception):
    pass


@dataclasses.dataclass
class Finger:
    row: str
    device: str
    index: int
    x: float
    length: float
    width: float
    left: str
    gate: str
    right: str

    @property
    def x_right(self):
        return round(self.x + self.length, 4)


@dataclasses.dataclass
class Placement:
    cell: str
    sites: int
    fingers: list

    @property
    def width(self):
        return round(self.sites * template.SITE_WIDTH, 4)

    def row(self, row):
        return sorted((one for one in self.fingers if one.row == row), key=lambda one: one.x)


def on_grid(value):
    steps = value / template.GRID
    return abs(steps - round(steps)) < 1e-6


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such placement file")
    cell, sites, fingers = None, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "cell" and len(words) == 4 and words[2] == "sites" and words[3].isdigit():
            cell, sites = words[1], int(words[3])
        elif words[0] == "finger" and len(words) == 10 and words[1] in ("p", "n") and words[3].isdigit():
            try:
                x, length, width = (float(word) for word in words[4:7])
            except ValueError:
                raise PlacementError(f"{where}: X, LENGTH and WIDTH must be numbers: {line.strip()}") from None
            if not all(map(on_grid, (x, length, width))):
                raise PlacementError(f"{where}: off the {template.GRID} um grid: {line.strip()}")
            fingers.append(Finger(words[1], words[2], int(words[3]), x, length, width, *words[7:10]))
        else:
            raise PlacementError(f"{where}: cannot read: {line.strip()}")
    if cell is None:
        raise PlacementError(f"{path}: no 'cell NAME sites N' line")
    if not fingers:
        raise PlacementError(f"{path}: no finger")
    return check(Placement(cell, sites, fingers), path)


def islands(fingers):
    """Split one row's fingers, left to right, into runs that share diffusion.

    Neighbours share one diffusion whenever their touching terminals are on one net, however far
    apart they stand, because the placer prices them so.
    """
    runs = []
    for finger in fingers:
        if runs and runs[-1][-1].right == finger.left:
            runs[-1].append(finger)
        else:
            runs.append([finger])
    return runs


def check(placement, path):
    """Refuse a placement that breaks the template's spacing."""
    for row in ("n", "p"):
        fingers = placement.row(row)
        least = template.NMOS_LENGTH_MIN if row == "n" else template.PMOS_LENGTH_MIN
        widest = (template.NMOS_TOP_MAX - template.NMOS_BOTTOM if row == "n"
                  else template.PMOS_TOP - template.PMOS_BOTTOM_MIN)
        for finger in fingers:
            if finger.length < least - 1e-6:
                raise PlacementError(f"{path}: {finger.device} has L = {finger.length} um, under {least} um")
            if finger.width > widest + 1e-6:
                raise PlacementError(f"{path}: {finger.device} has W = {finger.width} um, over the row's {widest:.2f} um")
        for run in islands(fingers):
            if run[0].x - template.END_DIFFUSION < template.SIDE_MARGIN - 1e-6:
                raise PlacementError(f"{path}: {run[0].device} leaves too little diffusion at the cell's left side")
            if run[-1].x_right + template.END_DIFFUSION > placement.width - template.SIDE_MARGIN + 1e-6:
                raise PlacementError(f"{path}: {run[-1].device} leaves too little diffusion at the cell's right side")
            for left, right in zip(run, run[1:]):
                gap = round(right.x - left.x_right, 4)
                if gap < template.PLAIN_GAP - 1e-6:
                    raise PlacementError(f"{path}: {left.device} and {right.device} are {gap} um apart, under Gat.b1")
                if template.PLAIN_GAP + 1e-6 < gap < template.CONTACTED_GAP - 1e-6:
                    raise PlacementError(f"{path}: {left.device} and {right.device} are {gap} um apart, too close for a contact")
                if gap < template.CONTACTED_GAP - 1e-6 and abs(left.width - right.width) > 1e-6:
                    raise PlacementError(f"{path}: {left.device} and {right.device} differ in width and leave no room "
                                         f"for Act.c at the plain gap")
        for left, right in zip(islands(fingers), islands(fingers)[1:]):
            gap = round(right[0].x - left[-1].x_right, 4)
            if gap < 2 * template.END_DIFFUSION + template.BREAK_GAP - 1e-6:
                raise PlacementError(f"{path}: {left[-1].device} and {right[0].device} have other nets and no diffusion break")
    return placement


def contacted(left, right):
    """Whether the diffusion between two fingers of one island gets a contact column."""
    return round(right.x - left.x_right, 4) >= template.CONTACTED_GAP - 1e-6
