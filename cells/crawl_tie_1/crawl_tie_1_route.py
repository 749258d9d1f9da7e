"""crawl_tie_1 wiring"""

from layout import template
from layout.generator import LANDING, RULES, Cell, track


def draw(folder):
    cell = Cell("crawl_tie_1", 4)
    cell.place(folder / "crawl_tie_1.place")
    nmos, pmos = cell.gate("MN"), cell.gate("MP")
    hi, lo = cell.columns_of("HI", "p")[0], cell.columns_of("LO", "n")[0]
    cap = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    half = RULES["M1.a"] / 2

    # Tie the sources to the rails
    for net in ("VSS", "VDD"):
        for column in cell.columns_of(net):
            cell.to_rail(column)

    # Bring the PMOS drain down the right side to the NMOS gate on Metal1 track 4
    y = 4 * template.TRACK_PITCH
    cell.gate_to(nmos, y)
    x = round(nmos.x + nmos.length / 2, 3)
    cell.poly_contact(x, y)
    cell.strap(hi, y)

    # Widen that run into the HI pin, over a Via1 landing on Metal2 track 3
    left, right = min(x - cap, track(3) - LANDING), max(hi.x1, track(3) + LANDING)
    cell.pin("HI", left, y - LANDING, right, y + LANDING)

    # Run the NMOS drain left along Metal1 track 3
    bottom = 3 * template.TRACK_PITCH
    cell.strap(lo, bottom + half)
    cell.box("Metal1", track(0), bottom - half, lo.x1, bottom + half)

    # Contact the PMOS gate on Metal1 track 8
    top = 8 * template.TRACK_PITCH
    cell.gate_to(pmos, top)
    x = round(pmos.x + pmos.length / 2, 3)
    cell.poly_contact(x, top)
    cell.box("Metal1", track(0), top - half, x + cap, top + half)

    # Join both runs with the LO strip, which lands a Via1 anywhere along Metal2 track 0
    cell.pin("LO", track(0) - LANDING, bottom - half, track(0) + LANDING, top + half)
    return cell
