"""crawl_dff_1 wiring"""

import math

from layout import template
from layout.generator import CONTACT_REACH, HALF_WIRE, LANDING, RULES, Cell, track

# Every net crosses the channel between the rows on Metal1 runs at eight levels, and on the poly
# of its own gates. A drain that other runs must pass meets the channel in two stubs, one from
# each row, which run to two contacts on one gate of its own net, so the gate's poly joins them.


def draw(folder):
    cell = Cell("crawl_dff_1", 28)
    cell.place(folder / "crawl_dff_1.place")

    # Set the channel levels, bottom to top. The two lowest keep M1.b from the NMOS contact
    # columns and from each other, which puts them off the Metal1 tracks.
    n_outer = round(cell.columns_of("g", "n")[0].y1 + RULES["M1.b"] + HALF_WIRE, 3)
    n_inner = round(n_outer + RULES["M1.b"] + RULES["M1.a"], 3)
    cn_low, c_low, c_high, cn_high, p_inner, p_outer = (n * template.TRACK_PITCH for n in range(4, 10))

    # Tie sources to the rails
    cell.sources_to_rails()

    # Widen the stacks' inner diffusions
    for net in ("g", "h", "e", "f", "a", "b"):
        cell.widen(cell.columns_of(net)[0])

    # Draw the Q pin on Metal2 track 0
    x0, x1 = cell.drain_strip("Q")
    low, high = cell.columns_of("Q", "n")[0], cell.columns_of("Q", "p")[0]
    cell.pin("Q", x0, low.y0, x1, high.y1)
    y = 4 * template.TRACK_PITCH
    cell.box("Metal1", track(0) - LANDING, y - LANDING, x0, y + LANDING)
    cell.box("Metal1.pin", track(0) - LANDING, y - LANDING, x0, y + LANDING)

    # Draw the CLK pin on Metal2 track 3
    y = 3 * template.TRACK_PITCH
    x = cell.join_gates(cell.gate("MN0"), cell.gate("MP0"), y)
    cell.pin("CLK", track(3) - LANDING, y - LANDING, x + CONTACT_REACH, y + LANDING)

    # Draw the D pin on Metal2 track 23, on the CLK pin's Metal1 track. The landing nearly covers
    # the poly contact, so run the pin right until it holds M1.d.
    x = cell.join_gates(cell.gate("MN2"), cell.gate("MP2"), y)
    left = x - CONTACT_REACH
    right = max(track(23) + LANDING, left + math.ceil(RULES["M1.d"] / (2 * LANDING) / template.GRID) * template.GRID)
    cell.pin("D", left, y - LANDING, right, y + LANDING)

    # Run cn low and high. NMOS gates take it from the low run and PMOS gates from the high one,
    # and the gates of MN1 and MP1 join the two runs.
    low, high = cell.columns_of("cn", "n")[0], cell.columns_of("cn", "p")[0]
    cell.strap(low, cn_low + HALF_WIRE)
    cell.strap(high, cn_high - HALF_WIRE)
    end = cell.join_gates(cell.gate("MN1"), cell.gate("MP1"), cn_low)
    cell.poly_contact(end, cn_high)
    cell.wire(low.x0, end + CONTACT_REACH, cn_low)
    cell.wire(high.x0, end + CONTACT_REACH, cn_high)
    for device in ("MN10", "MN3"):
        cell.gate_contact(cell.gate(device), cn_low)
    for device in ("MP7", "MP6"):
        cell.gate_contact(cell.gate(device), cn_high)

    # Run c low and high from its drain strip
    _, x1 = cell.drain_strip("c")
    lows = [cell.gate_contact(cell.gate(device), c_low) for device in ("MN7", "MN6")]
    highs = [cell.gate_contact(cell.gate(device), c_high) for device in ("MP10", "MP3")]
    cell.wire(min(lows) - CONTACT_REACH, x1, c_low)
    cell.wire(min(highs) - CONTACT_REACH, x1, c_high)

    # Join sf at the slave's feedback gates. Its run to the output stage passes between the cn stubs on
    # the level that c takes only further right.
    x = cell.join_gates(cell.gate("MN9"), cell.gate("MP9"), n_outer)
    for y in (c_low, p_outer):
        cell.poly_contact(x, y)
    bridge(cell, "sf", x, n_outer, p_outer)
    output = cell.join_gates(cell.gate("MN11"), cell.gate("MP11"), c_low)
    cell.wire(output - CONTACT_REACH, x + CONTACT_REACH, c_low)

    # Join s at the slave's inverter gates
    x = cell.join_gates(cell.gate("MN8"), cell.gate("MP8"), n_inner)
    cell.poly_contact(x, p_inner)
    bridge(cell, "s", x, n_inner, p_inner)

    # Join mf at the master's feedback gates
    x = cell.join_gates(cell.gate("MN5"), cell.gate("MP5"), n_inner)
    cell.poly_contact(x, p_inner)
    bridge(cell, "mf", x, n_inner, p_inner)

    # Join m at the master's inverter gates
    x = cell.join_gates(cell.gate("MN4"), cell.gate("MP4"), n_outer)
    cell.poly_contact(x, p_outer)
    bridge(cell, "m", x, n_outer, p_outer)
    return cell


def bridge(cell, net, x, low, high):
    """Run a net's NMOS drain to its gate contact at x on the low level, and its PMOS drain on the high one."""
    for row, y in (("n", low), ("p", high)):
        column = cell.columns_of(net, row)[0]
        cell.strap(column, y + HALF_WIRE if row == "n" else y - HALF_WIRE)
        if column.x < x:
            cell.wire(column.x0, x + CONTACT_REACH, y)
        else:
            cell.wire(x - CONTACT_REACH, column.x1, y)
