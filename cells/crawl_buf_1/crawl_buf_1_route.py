"""crawl_buf_1 wiring"""

from layout import template
from layout.generator import CONTACT_REACH, HALF_WIRE, LANDING, Cell, track


def draw(folder):
    cell = Cell("crawl_buf_1", 6)
    cell.place(folder / "crawl_buf_1.place")

    # Tie the shared sources to the rails
    cell.sources_to_rails()

    # Join the first stage's gates on Metal1 track 5
    y = 5 * template.TRACK_PITCH
    x = cell.join_gates(cell.gate("MN0"), cell.gate("MP0"), y)

    # Run the A pin right to a Via1 landing on Metal2 track 2
    cell.pin("A", x - CONTACT_REACH, y - LANDING, track(2) + LANDING, y + LANDING)

    # Join the second stage's gates on Metal1 track 6
    y = 6 * template.TRACK_PITCH
    x = cell.join_gates(cell.gate("MN1"), cell.gate("MP1"), y)

    # Bring the first stage's drains over to the second stage's gates
    low, high = cell.columns_of("mid", "n")[0], cell.columns_of("mid", "p")[0]
    cell.strap(low, y + HALF_WIRE)
    cell.strap(high, y - HALF_WIRE)
    cell.box("Metal1", low.x0, y - HALF_WIRE, x + CONTACT_REACH, y + HALF_WIRE)

    # Join the output drains
    low, high = cell.columns_of("X", "n")[0], cell.columns_of("X", "p")[0]
    strip = min(low.x0, high.x0)
    cell.pin("X", strip, low.y0, max(low.x1, high.x1), high.y1)

    # Reach left from the X strip to a Via1 landing on Metal2 track 4
    y = 4 * template.TRACK_PITCH
    cell.box("Metal1", track(4) - LANDING, y - LANDING, strip, y + LANDING)
    cell.box("Metal1.pin", track(4) - LANDING, y - LANDING, strip, y + LANDING)
    return cell
