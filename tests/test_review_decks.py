"""Review deck tests"""

from pathlib import Path

import pytest

from charz import cells, corners, liberty, spice
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "crawl_bsinv_1.spice"
TYPICAL = ROOT / "build" / "lib" / "crawl_tt.lib"
DECK = ROOT / "study" / "review" / "bsinv_delay_tt.sp"
ENERGY_DECK = ROOT / "study" / "review" / "bsinv_energy.sp"

# The deck's 0.2 ns ramp from 0 % to 100 % is 0.12 ns between the Liberty's 20 % and 80 % marks
DECK_SLEW_NS = 0.12
DECK_LOAD_PF = 0.2
NAMES = {"fall": "cell_fall", "rise": "cell_rise"}

# The energy deck's edges of A at the Liberty's first slew and load, each with the table of Y's
# opposite edge, and the energy's agreement in the test
ENERGY_SLEW_NS = 0.02
ENERGY_LOAD_PF = 0.001
ENERGY_NAMES = {"rise_50n": "fall_power", "fall_50n": "rise_power"}
ENERGY_SHARE = 0.02
ENERGY_RUN = "tran 0.01n 10.1u 0 0.5n"


def deck_text(deck=DECK):
    return deck.read_text().replace("../extracted/crawl_bsinv_1.spice", str(EXTRACTED))


def run_deck(folder, text, names=NAMES, deck=DECK):
    return spice.results(spice.run(folder, text), list(names), f"{deck.name}: ")


def bsinv_cell():
    library = liberty.read(TYPICAL)
    (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "crawl_bsinv_1"]
    return cell


def between(points, value):
    """Straight-line value at a point from the two nearest grid points, beyond the grid too"""
    (low, low_value), (high, high_value) = points
    return low_value + (value - low) * (high_value - low_value) / (high - low)


def table_arrays(table):
    """A table's slews, loads and values"""
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    return slews, loads, values


def liberty_delay(table):
    """The Liberty's delay at the deck's slew and load: along the slew between its two grid points,
    then along the load beyond the table from its two largest loads"""
    slews, loads, values = table_arrays(table)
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
    (timing,) = bsinv_cell().get_group("pin", "Y").get_groups("timing")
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


def table_value(table, slew, load):
    """A table's value at one of its grid points"""
    slews, loads, values = table_arrays(table)
    return values[slews.index(slew)][loads.index(load)]


def deck_energy_as_liberty(found, name, rails):
    """The deck's energy of one edge of A less the load's charge, which the Liberty takes out at
    VBH where Y rises and gives back at VBL where Y falls"""
    vbl, vbh = rails
    charge = ENERGY_LOAD_PF * 1e-12 * (vbh - vbl)
    if name == "fall_50n":
        return found[name] - charge * vbh
    return found[name] + charge * vbl


def test_energy_deck_against_the_liberty(tmp_path):
    # Compares the energy of each edge of A over the Liberty's 50 ns with the typical Liberty's
    # rise_power and fall_power at its first slew and load, each on the extracted cell
    for path in (EXTRACTED, TYPICAL):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    print(f"running {ENERGY_DECK.name} on {EXTRACTED.relative_to(ROOT)}")
    found = run_deck(tmp_path / "deck", deck_text(ENERGY_DECK), ENERGY_NAMES, ENERGY_DECK)
    (power,) = bsinv_cell().get_group("pin", "Y").get_groups("internal_power")
    rails = cells.window("crawl_bsinv_1").rails(corners.load()["tt"].vdd)
    for name, table in ENERGY_NAMES.items():
        expected = table_value(power.get_group(table), ENERGY_SLEW_NS, ENERGY_LOAD_PF) * 1e-12
        measured = deck_energy_as_liberty(found, name, rails)
        print(f"{name}: {measured * 1e15:.1f} fJ by the deck, {expected * 1e15:.1f} fJ by the Liberty's {table}")
        assert measured == pytest.approx(expected, rel=ENERGY_SHARE)


def test_energy_deck_without_a_measure_fails(tmp_path):
    # Drop the measure of the falling edge's energy, which must then be missed rather than read as
    # zero, and end the run after 60 ns, since only the 50 ns figures are read
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    text = deck_text(ENERGY_DECK)
    assert ENERGY_RUN in text
    text = "\n".join(line for line in text.replace(ENERGY_RUN, "tran 0.01n 60n 0 0.5n").splitlines()
                     if not line.startswith("meas tran fall_50n"))
    with pytest.raises(SimulationError, match="fall_50n"):
        run_deck(tmp_path / "deck", text, ENERGY_NAMES, ENERGY_DECK)


def test_load_charge_taken_out_at_the_window_rails():
    found = {"fall_50n": 1e-12, "rise_50n": 1e-12}
    assert deck_energy_as_liberty(found, "fall_50n", (1.0, 2.0)) == pytest.approx(1e-12 - 1e-15 * 2.0)
    assert deck_energy_as_liberty(found, "rise_50n", (1.0, 2.0)) == pytest.approx(1e-12 + 1e-15 * 1.0)
