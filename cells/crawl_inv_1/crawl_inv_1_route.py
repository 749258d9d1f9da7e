"""crawl_inv_1 wiring"""

from layout import template
from layout.generator import Cell


def draw(folder):
    cell = Cell("crawl_inv_1", 4)
    cell.place(folder / "crawl_inv_1.place")

    # Tie the sources to the rails
    for net in ("VSS", "VDD"):
        for column in cell.columns_of(net):
            cell.to_rail(column)

    # Join both gates at a poly contact on the well edge
    nmos, pmos = cell.gate("MN"), cell.gate("MP")
    y = template.WELL_EDGE
    cell.gate_to(nmos, y)
    cell.gate_to(pmos, y)
    x = round(nmos.x + nmos.length / 2, 3)
    cell.poly_contact(x, y)
    cell.pin("A", 0.30, y - 0.145, 1.14, y + 0.145)

    # Join both drains
    low, high = cell.columns_of("Y", "n")[0], cell.columns_of("Y", "p")[0]
    cell.pin("Y", min(low.x0, high.x0), low.y0, max(low.x1, high.x1), high.y1)
    return cell
