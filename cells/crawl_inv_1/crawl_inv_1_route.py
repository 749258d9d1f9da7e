"""crawl_inv_1 wiring"""

from layout import template
from layout.generator import LANDING, RULES, Cell, track


def draw(folder):
    cell = Cell("crawl_inv_1", 4)
    cell.place(folder / "crawl_inv_1.place")
    low, high = cell.columns_of("Y", "n")[0], cell.columns_of("Y", "p")[0]
    strip = min(low.x0, high.x0), max(low.x1, high.x1)

    # Tie the sources to the rails
    cell.sources_to_rails()

    # Join both gates at a poly contact on the well edge
    y = template.WELL_EDGE
    cell.join_gates(cell.gate("MN"), cell.gate("MP"), y)

    # Run the A pin from the left side up to M1.b short of the Y strip, over Metal2 track 1
    cell.pin("A", 0.30, y - LANDING, round(strip[0] - RULES["M1.b"], 3), y + LANDING)

    # Join both drains, and reach right to a Via1 landing on Metal2 track 3
    cell.pin("Y", strip[0], low.y0, strip[1], high.y1)
    y = 4 * template.TRACK_PITCH
    cell.box("Metal1", strip[1], y - LANDING, track(3) + LANDING, y + LANDING)
    cell.box("Metal1.pin", strip[1], y - LANDING, track(3) + LANDING, y + LANDING)
    return cell
