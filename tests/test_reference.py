"""Characteriser against the kit's own Liberty"""

import statistics
from pathlib import Path

import pytest

from charz import characterise, measure, reference

ROOT = Path(__file__).resolve().parent.parent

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


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / f"{reference.KIT_CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")

    # Read the kit's tables and grid
    print(f"reading the kit's {reference.KIT_LIBERTY[CORNER]}")
    library = reference.read_liberty(reference.stdcell_folder() / "lib" / reference.KIT_LIBERTY[CORNER])
    kit = reference.liberty_cell(library, reference.KIT_CELL)
    timing = kit.get_group("pin", "Y").get_groups("timing")[0]
    power = kit.get_group("pin", "Y").get_groups("internal_power")[0]
    index = timing.get_group("cell_rise")
    slews = tuple(float(value) for value in index.get_array("index_1")[0])
    loads = tuple(float(value) for value in index.get_array("index_2")[0])
    grid = measure.Grid(slews, loads, (slews[1], loads[1]))

    # Characterise the kit's cell on the same grid
    print(f"characterising {reference.KIT_CELL} at {CORNER} on the kit's grid")
    corner = reference.kit_corners()[CORNER]
    results = characterise.characterise([reference.kit_cell(ROOT / "build" / "extracted")], [corner],
                                        tmp_path_factory.mktemp("reference"), workers=2, grid=grid)
    return kit, timing, power, results[CORNER, reference.KIT_CELL]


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
    _, timing, _, result = compared
    ours = getattr(result.arcs[0], table)
    theirs = timing.get_group(table).get_array("values")
    swapped = timing.get_group(other).get_array("values")
    mean = statistics.mean(abs(error) for error in errors(ours, theirs, 1e9))
    same_point = point_error(ours, theirs, 1e9)
    swapped_point = point_error(ours, swapped, 1e9)
    print(f"{table}: mean error {mean:.1%} over the table; at the fastest input and largest load "
          f"{same_point:+.1%} against the kit's {table} and {swapped_point:+.1%} against its {other}")
    assert mean <= TABLE_SHARE
    assert abs(same_point) <= POINT_SHARE
    assert abs(swapped_point) > POINT_SHARE


# Where the load's CV2 is over 15 times the internal energy, the internal energy is a difference
# of two large figures in both characterisations, and the kit's falls by a third at 0.3 pF.
ENERGY_LOAD_RATIO = 15


def test_energy_sum(compared):
    _, _, power, result = compared
    vdd = reference.kit_corners()[CORNER].vdd
    arc = result.arcs[0]
    ours = [[rise + fall for rise, fall in zip(rises, falls)]
            for rises, falls in zip(arc.rise_energy, arc.fall_energy)]
    theirs = [[rise + fall for rise, fall in zip(rises, falls)]
              for rises, falls in zip(power.get_group("rise_power").get_array("values"),
                                      power.get_group("fall_power").get_array("values"))]
    loads = result.arcs[0].grid.loads_pf
    kept = [(ours_value * 1e12 / their_value - 1)
            for ours_row, their_row in zip(ours, theirs)
            for ours_value, their_value, load in zip(ours_row, their_row, loads)
            if load * vdd ** 2 < ENERGY_LOAD_RATIO * their_value]
    mean = statistics.mean(kept)
    print(f"rise plus fall energy: {mean:+.1%} against the kit, mean over {len(kept)} points")
    assert len(kept) >= 14
    assert abs(mean) <= TABLE_SHARE


def test_capacitance(compared):
    kit, _, _, result = compared
    ours = sum(result.capacitance["A"]) / 2 * 1e12
    theirs = float(kit.get_group("pin", "A")["capacitance"])
    print(f"capacitance of A: {ours:.5f} pF here, {theirs:.5f} pF in the kit")
    assert abs(ours / theirs - 1) <= CAPACITANCE_SHARE


def test_leakage_states(compared):
    kit, _, _, result = compared
    theirs = {str(group["when"]).strip('"'): float(group["value"]) for group in kit.get_groups("leakage_power")}
    ours = {levels["A"]: power * 1e12 for levels, power in result.leakage}
    print(f"leakage with A low {ours[0]:.4g} pW and high {ours[1]:.4g} pW here; the kit gives {theirs}")
    assert abs(ours[1] / theirs["A&!Y"] - 1) <= LEAKAGE_SHARE
    assert abs(ours[0] / theirs["!A&Y"] - 1) <= LEAKAGE_SHARE
    assert ours[1] > ours[0]
