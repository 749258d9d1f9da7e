"""crawl_bsinv_1 wiring"""

import math

from layout import template
from layout.generator import CONTACT_REACH, LANDING, POLY_PAD, RULES, Cell, track

# The MIM plates set the cell's width, and the placement's 67 sites of transistors lie under them
# in its two parts. The input inverter and pre-driver stay at the left side and the output stage
# moves to the right side, so that the taps beside the cell hold every device within LU.a and
# LU.b. The gap between the parts carries the VBL and VBH pins.
#
# Nets that join across the cell run on Metal4 tracks, which the LEF blocks with every layer above
# Metal2. Each terminal rises to its track on a Metal3 stub above a stacked Via1 and Via2. NMOS
# nets take the low tracks and PMOS nets the high ones, so that stubs from the two rows never meet.
# np shares the top track with pre_np, which ends before np begins, and so keeps a free track
# between itself and VBH.
PLACED_SITES = 67
TRACKS = {"pre_nn": 1, "VBL": 2, "nn": 3, "drive": 5, "inverted": 6, "A": 7, "VBH": 9, "np": 11, "pre_np": 11}

# MIMs and their plates
MIM_LENGTH = {"CBP_PRE": 7.0, "CBN_PRE": 7.0, "CBP": 23.5, "CBN": 23.5}
MIM_HEIGHT = 3.4
ISLAND = RULES["TM1.a"]
PLATE_GAP = RULES["Mn.e"]
SHARED_KEEP = (RULES["TM1.b"] - RULES["MIM.b"]) / 2

# Straps on the long gates stand this far either side of the gate's middle, well apart from every other stub
STRAP_OFFSET = 2.0

# Half the Metal2 to Metal4 wire, and how far it reaches past a via's centre
HALF_METAL = RULES["Mn.a"] / 2
VIA_REACH = RULES["Vn.a"] / 2 + RULES["Vn.c1"]


def level(net):
    return round(TRACKS[net] * template.TRACK_PITCH, 3)


class Router:
    """The Metal4 track of each net, with the points where it meets a stub or a plate."""

    def __init__(self, cell):
        self.cell = cell
        self.points = {net: [] for net in TRACKS}

    def rise(self, net, x, y):
        """Take a terminal's Metal1 at (x, y) up to its net's track."""
        cell, top = self.cell, level(net)
        cell.stack(x, y, "Metal1", "Metal3")
        cell.box("Metal3", x - HALF_METAL, min(y, top) - VIA_REACH, x + HALF_METAL, max(y, top) + VIA_REACH)
        cell.via("Via3", x, top)
        self.points[net].append(x)

    def drop(self, net, x):
        """Join a net's track to the Metal5 above it at x."""
        self.cell.via("Via4", x, level(net))
        self.points[net].append(x)

    def tracks(self):
        spans = {}
        for net, points in self.points.items():
            spans.setdefault(TRACKS[net], []).append((min(points), max(points), net))
        for shared in spans.values():
            for (_, end, first), (start, _, second) in zip(sorted(shared), sorted(shared)[1:]):
                if start - end < 2 * VIA_REACH + RULES["Mn.b"]:
                    raise ValueError(f"{first} and {second} overlap on Metal4 track {TRACKS[first]}")
        for net, points in self.points.items():
            y = level(net)
            self.cell.box("Metal4", min(points) - VIA_REACH, y - HALF_METAL, max(points) + VIA_REACH, y + HALF_METAL)


def middle(column):
    return round((column.y0 + column.y1) / 2, 3)


def plates():
    """Lay out the plates from the left: an island, a plate of two MIMs and an island, twice over.

    Return the islands and plates as x spans, and each MIM's left end. Top plates on TopMetal1
    keep TM1.b from each other and half of it from the cell's sides.
    """
    x = RULES["TM1.b"] / 2
    islands, spans, mims = {}, {}, {}
    for left_net, (left, right), right_net in (("pre_np", ("CBP_PRE", "CBN_PRE"), "pre_nn"), ("np", ("CBP", "CBN"), "nn")):
        islands[left_net] = (x, round(x + ISLAND, 3))
        x = round(x + ISLAND + PLATE_GAP, 3)
        start = x
        mims[left] = round(x + RULES["MIM.c"], 3)
        mims[right] = round(mims[left] + MIM_LENGTH[left] + RULES["MIM.b"], 3)
        x = round(mims[right] + MIM_LENGTH[right] + RULES["MIM.c"], 3)
        spans[left, right] = (start, x)
        x = round(x + PLATE_GAP, 3)
        islands[right_net] = (x, round(x + ISLAND, 3))
        x = round(x + ISLAND + RULES["TM1.b"], 3)
    return islands, spans, mims, round(x - RULES["TM1.b"] / 2, 3)


def draw(folder):
    islands, spans, mims, right_end = plates()
    sites = math.ceil(round(right_end / template.SITE_WIDTH, 6))
    cell = Cell("crawl_bsinv_1", sites)
    placed = cell.place(folder / "crawl_bsinv_1.place", spare=sites - PLACED_SITES, split="MND")
    router = Router(cell)

    # Rise from the source and boost-node columns
    for net in ("VBL", "pre_nn", "nn"):
        for column in cell.columns_of(net, "n"):
            router.rise(net, column.x, middle(column))
    for net in ("VBH", "pre_np", "np"):
        for column in cell.columns_of(net, "p"):
            router.rise(net, column.x, middle(column))

    # Contact the long gates of the static paths on short poly straps near their middles. The
    # NMOS and PMOS straps of one column stand apart, since their stubs cross the same tracks.
    for nmos, pmos in (("MNH_PRE", "MPH_PRE"), ("MNH", "MPH")):
        low, high = cell.gate(nmos), cell.gate(pmos)
        centre = round(low.x + low.length / 2, 3)
        x = round(centre - STRAP_OFFSET, 3)
        top = cell.active_span("n", low.width)[1]
        y = round(top + RULES["Cnt.e"] + RULES["Cnt.a"] / 2, 3)
        cell.box("GatPoly", x - POLY_PAD, top, x + POLY_PAD, y)
        cell.poly_contact(x, y)
        router.rise("VBH", x, y)
        x = round(centre + STRAP_OFFSET, 3)
        bottom = cell.active_span("p", high.width)[0]
        y = round(bottom - RULES["Cnt.e"] - RULES["Cnt.a"] / 2, 3)
        cell.box("GatPoly", x - POLY_PAD, y, x + POLY_PAD, bottom)
        cell.poly_contact(x, y)
        router.rise("VBL", x, y)

    # Join the input inverter's drains and take inverted to its track
    x0, x1 = cell.drain_strip("inverted")
    router.rise("inverted", round((x0 + x1) / 2, 3), level("inverted"))

    # Contact A on the input gates. The first PMOS gate stands alone and joins the gate column
    # beside it under the PMOS row, across the inverted strip.
    first, nmos, pmos = cell.gate("MPIN", 0), cell.gate("MNIN"), cell.gate("MPIN", 1)
    x = round(first.x + POLY_PAD, 3)
    cell.gate_to(first, level("A"))
    cell.poly_contact(x, level("A"))
    router.rise("A", x, level("A"))
    bottom = cell.active_span("p", pmos.width)[0] - RULES["Gat.d"]
    cell.box("GatPoly", first.x, bottom - 2 * POLY_PAD, pmos.x_right, bottom)
    y = 6 * template.TRACK_PITCH
    x = cell.join_gates(nmos, pmos, y)
    cell.pin("A", x - RULES["Cnt.a"] / 2, y - LANDING, nmos.x_right, y + LANDING)
    x = cell.join_gates(cell.gate("MN2_PRE"), cell.gate("MP2_PRE"), level("A"))
    router.rise("A", x, level("A"))

    # Join the pre-driver's gates on one poly bar under the drive strip, and run it to the pre_nb drains
    y = 5 * template.TRACK_PITCH
    pairs = [(cell.gate("MND_PRE", n), cell.gate("MPD_PRE", n)) for n in range(2)] + [(cell.gate("MN1_PRE"), cell.gate("MP1_PRE"))]
    for low, high in pairs:
        cell.gate_to(low, y + POLY_PAD)
        cell.gate_to(high, y - POLY_PAD)
    cell.box("GatPoly", pairs[0][0].x, y - POLY_PAD, pairs[-1][0].x_right, y + POLY_PAD)
    x = round(pairs[-1][0].x + pairs[-1][0].length / 2, 3)
    cell.poly_contact(x, y)
    strip = cell.drain_strip("pre_nb")
    cell.wire(x - CONTACT_REACH, strip[1], y)

    # Join the drive drains and take them to the track
    x0, x1 = cell.drain_strip("drive")
    router.rise("drive", round((x0 + x1) / 2, 3), level("drive"))

    # Join nb's gates to its drains in the channel
    strip = cell.drain_strip("nb")
    left = cell.join_gates(cell.gate("MND"), cell.gate("MPD"), y)
    cell.join_gates(cell.gate("MN1"), cell.gate("MP1"), y)
    cell.wire(left - CONTACT_REACH, strip[1], y)

    # Take inverted from the output stage's switch gates
    x = cell.join_gates(cell.gate("MN2"), cell.gate("MP2"), level("inverted"))
    router.rise("inverted", x, level("inverted"))

    # Join the output drains into the Y pin, widened over a Via1 landing on the Metal2 track at its left side
    x0, x1 = cell.drain_strip("Y")
    low, high = cell.columns_of("Y", "n")[0], cell.columns_of("Y", "p")[0]
    cell.pin("Y", x0, low.y0, x1, high.y1)
    y = 8 * template.TRACK_PITCH
    x = track(round(x0 / template.SITE_WIDTH - 0.5))
    cell.box("Metal1", x - LANDING, y - LANDING, x1, y + LANDING)
    cell.box("Metal1.pin", x - LANDING, y - LANDING, x1, y + LANDING)

    # Draw VBL and VBH as long Metal1 pins in the gap between the parts, free to every Metal2 track
    front = max(one.x_right for one in placed.fingers if one.x < cell.gate("MND").x)
    x0 = track(math.ceil(round((front + template.END_DIFFUSION) / template.SITE_WIDTH, 6)) + 1)
    x1 = track(math.floor(round((cell.gate("MND").x - template.END_DIFFUSION) / template.SITE_WIDTH, 6)) - 2)
    for net, y in (("VBL", 3 * template.TRACK_PITCH), ("VBH", 9 * template.TRACK_PITCH)):
        cell.pin(net, x0 - LANDING, y - LANDING, x1 + LANDING, y + LANDING)
        router.rise(net, x0, y)

    # Draw the bottom plates on Metal5, the MIMs and their top plates on TopMetal1
    low, high = round((template.HEIGHT - MIM_HEIGHT) / 2, 3), round((template.HEIGHT + MIM_HEIGHT) / 2, 3)
    tops = {}
    for (left, right), (x0, x1) in spans.items():
        cell.box("Metal5", x0, low - RULES["MIM.c"], x1, high + RULES["MIM.c"])
        tops[left] = cell.capacitor(mims[left], low, mims[left] + MIM_LENGTH[left], high, keep_right=SHARED_KEEP)
        tops[right] = cell.capacitor(mims[right], low, mims[right] + MIM_LENGTH[right], high, keep_left=SHARED_KEEP)

    # Join each top plate to its island, and the island down to the net's track
    for net, mim in (("pre_np", "CBP_PRE"), ("pre_nn", "CBN_PRE"), ("np", "CBP"), ("nn", "CBN")):
        x0, x1 = islands[net]
        box = tops[mim]
        centre = round((x0 + x1) / 2, 3)
        cell.box("Metal5", x0, low - RULES["MIM.c"], x1, high + RULES["MIM.c"])
        cell.box("TopMetal1", min(x0, box[0]), box[1], max(x1, box[2]), box[3])
        cell.via("TopVia1", centre, round((box[1] + box[3]) / 2, 3))
        router.drop(net, centre)

    # Drop inverted and drive onto their bottom plates beside the MIMs
    router.drop("inverted", round(mims["CBN_PRE"] + MIM_LENGTH["CBN_PRE"] + RULES["MIM.c"] / 2, 3))
    router.drop("drive", round(mims["CBP"] - RULES["MIM.c"] / 2, 3))
    router.tracks()
    return cell
