"""Review deck tests"""

from pathlib import Path

import pytest

from charz import liberty, spice
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "crawl_bsinv_1.spice"
TYPICAL = ROOT / "build" / "lib" / "crawl_tt.lib"
DECK = ROOT / "study" / "review" / "bsinv_delay_tt.sp"

# The deck's 0.2 ns ramp from 0 % to 100 % is 0.12 ns between the Liberty's 20 % and 80 % marks
DECK_SLEW_NS = 0.12
DECK_LOAD_PF = 0.2
NAMES = {"fall": "cell_fall", "rise": "cell_rise"}


def deck_text():
    return DECK.read_text().replace("../extracted/crawl_bsinv_1.spice", str(EXTRACTED))


def run_deck(folder, text):
    return spice.results(spice.run(folder, text), list(NAMES), f"{DECK.name}: ")


def between(points, value):
    """Straight-line value at a point from the two nearest grid points, beyond the grid too"""
    (low, low_value), (high, high_value) = points
    return low_value + (value - low) * (high_value - low_value) / (high - low)


def liberty_delay(table):
    """The Liberty's delay at the deck's slew and load: along the slew between its two grid points,
    then along the load beyond the table from its two largest loads"""
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    row = max(index for index, slew in enumerate(slews) if slew <= DECK_SLEW_NS)
    at_slew = [between([(slews[row], values[row][column]), (slews[row + 1], values[row + 1][column])], DECK_SLEW_NS)
               for column in range(len(loads))]
    return between([(loads[-2], at_slew[-2]), (loads[-1], at_slew[-1])], DECK_LOAD_PF)


def test_delay_deck_against_the_liberty(tmp_path):
    # Extends the typical Liberty's table of crawl_bsinv_1 from 50 fF and 100 fF to the deck's
    # 200 fF in a straight line, and compares both edges with the deck on the extracted cell
    for path in (EXTRACTED, TYPICAL):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    print(f"running {DECK.name} on {EXTRACTED.relative_to(ROOT)}")
    found = run_deck(tmp_path / "deck", deck_text())
    library = liberty.read(TYPICAL)
    (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "crawl_bsinv_1"]
    (timing,) = cell.get_group("pin", "Y").get_groups("timing")
    for edge, table in NAMES.items():
        expected = liberty_delay(timing.get_group(table))
        print(f"Y {edge}s after {found[edge] * 1e9:.3f} ns by the deck, {expected:.3f} ns by the Liberty's table")
        assert found[edge] * 1e9 == pytest.approx(expected, rel=0.05)


def test_straight_line_beyond_the_table():
    assert between([(0.05, 3.0), (0.1, 4.0)], 0.2) == pytest.approx(6.0)
    assert between([(0.1, 2.0), (0.2, 4.0)], 0.12) == pytest.approx(2.4)


def test_delay_deck_without_a_measure_fails(tmp_path):
    # Drop the measure of Y's rising edge, whose figure must then be missed rather than read as zero
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    text = "\n".join(line for line in deck_text().splitlines() if not line.startswith("meas tran rise"))
    with pytest.raises(SimulationError, match="rise"):
        run_deck(tmp_path / "deck", text)
