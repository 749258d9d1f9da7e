"""crawl_tie_1 wiring"""

from layout import template
from layout.generator import CONTACT_REACH, HALF_WIRE, LANDING, Cell, track


def draw(folder):
    cell = Cell("crawl_tie_1", 4)
    cell.place(folder / "crawl_tie_1.place")
    nmos, pmos = cell.gate("MN"), cell.gate("MP")
    hi, lo = cell.columns_of("HI", "p")[0], cell.columns_of("LO", "n")[0]

    # Tie the sources to the rails
    cell.sources_to_rails()

    # Bring the PMOS drain down the right side to the NMOS gate on Metal1 track 4
    y = 4 * template.TRACK_PITCH
    cell.gate_to(nmos, y)
    x = round(nmos.x + nmos.length / 2, 3)
    cell.poly_contact(x, y)
    cell.strap(hi, y)

    # Widen that run into the HI pin, over a Via1 landing on Metal2 track 3
    left, right = min(x - CONTACT_REACH, track(3) - LANDING), max(hi.x1, track(3) + LANDING)
    cell.pin("HI", left, y - LANDING, right, y + LANDING)

    # Run the NMOS drain left along Metal1 track 3
    bottom = 3 * template.TRACK_PITCH
    cell.strap(lo, bottom + HALF_WIRE)
    cell.box("Metal1", track(0), bottom - HALF_WIRE, lo.x1, bottom + HALF_WIRE)

    # Contact the PMOS gate on Metal1 track 8
    top = 8 * template.TRACK_PITCH
    cell.gate_to(pmos, top)
    x = round(pmos.x + pmos.length / 2, 3)
    cell.poly_contact(x, top)
    cell.box("Metal1", track(0), top - HALF_WIRE, x + CONTACT_REACH, top + HALF_WIRE)

    # Join both runs with the LO strip, which lands a Via1 anywhere along Metal2 track 0
    cell.pin("LO", track(0) - LANDING, bottom - HALF_WIRE, track(0) + LANDING, top + HALF_WIRE)
    return cell
