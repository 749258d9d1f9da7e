"""crawl_dly4_1 wiring"""

from layout import template
from layout.generator import CONTACT_REACH, HALF_WIRE, LANDING, POLY_PAD, RULES, Cell, track


def draw(folder):
    cell = Cell("crawl_dly4_1", 19)
    cell.place(folder / "crawl_dly4_1.place")
    upper, middle, lower = (n * template.TRACK_PITCH for n in (6, 5, 4))

    # Tie the shared sources to the rails
    cell.sources_to_rails()

    # Contact the input stage's gates, and run the A pin right to a Via1 landing on Metal2 track 2
    x = cell.join_gates(cell.gate("MN0"), cell.gate("MP0"), lower)
    cell.pin("A", x - CONTACT_REACH, lower - LANDING, track(2) + LANDING, lower + LANDING)

    # Bring n1 from the input stage's drains over the A pin to a strap at the first long gate's left end
    x0, _ = cell.drain_strip("n1")
    first = cell.gate("MN1")
    x = round(first.x + POLY_PAD, 3)
    cell.gate_strap(first, cell.gate("MP1"), x, upper)
    cell.box("Metal1", x0, upper - HALF_WIRE, x + CONTACT_REACH, upper + HALF_WIRE)

    # Contact the second long gate's poly beside the n2 strip, Gat.b clear of the first long gate,
    # and cross under the n3 strip in poly to a strap at the second long gate's left end
    _, x1 = cell.drain_strip("n2")
    second = cell.gate("MN2")
    cell.gate_strap(second, cell.gate("MP2"), round(second.x + POLY_PAD, 3))
    x = round(first.x_right + RULES["Gat.b"] + POLY_PAD, 3)
    cell.poly_contact(x, middle)
    cell.box("GatPoly", x, middle - POLY_PAD, second.x + POLY_PAD, middle + POLY_PAD)
    cell.box("Metal1", x1 - HALF_WIRE, middle - HALF_WIRE, x, middle + HALF_WIRE)

    # Give that contact its Metal1 end caps above and below, since the n3 strip leaves no room beside it
    cell.box("Metal1", x - HALF_WIRE, middle - CONTACT_REACH, x + HALF_WIRE, middle + CONTACT_REACH)

    # Bring n3 from its strip to the output stage's gates
    x0, _ = cell.drain_strip("n3")
    x = cell.join_gates(cell.gate("MN3"), cell.gate("MP3"), upper)
    cell.box("Metal1", x0, upper - HALF_WIRE, x + CONTACT_REACH, upper + HALF_WIRE)

    # Join the output drains into the X pin, widened over a Via1 landing on Metal2 track 17
    x0, x1 = cell.drain_strip("X")
    low, high = cell.columns_of("X", "n")[0], cell.columns_of("X", "p")[0]
    cell.pin("X", x0, low.y0, x1, high.y1)
    left, right = min(x0, track(17) - LANDING), max(x1, track(17) + LANDING)
    cell.box("Metal1", left, middle - LANDING, right, middle + LANDING)
    cell.box("Metal1.pin", left, middle - LANDING, right, middle + LANDING)
    return cell
