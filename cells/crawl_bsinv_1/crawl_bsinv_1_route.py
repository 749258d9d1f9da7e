"""crawl_bsinv_1 wiring"""

import math

import klayout.db as db

from layout import template
from layout.generator import CONTACT_REACH, LANDING, POLY_PAD, RULES, Cell, nm, track

# The four MIMs set the cell's width, each right of the island that joins its top plate to its
# net's Metal4 track. The input inverter and the pre-driver stay at the left side under pre_np's
# island, and the output stage moves right by OUTPUT_SHIFT sites to stand under nn's island, where
# the inverted plates end. pre_nb then reaches the output stage's switches under the inverted
# plates of its own stage alone. Under the drive plates it would be coupled to the node that it
# switches the other way, and a cover on inverted there would couple inverted to drive, which
# pushes nn and nb towards their junctions. The output stage is too far from the taps beside the
# cell, so a well and substrate tie beside it holds it within LU.a and LU.b. The other spare sites
# lie on the right, under CBN and CBP. The pre-driver's keepers have 10 um gates, which push the
# pre-driver's right end beyond the reach of the tap on the left, so a second tie stands right
# of the pre-driver. The VBL and VBH pins run past that tie, so it lies flat.
#
# Nets that join across the cell run on Metal4 tracks, which the LEF blocks with every layer above
# Metal2. Each terminal rises to its track on a Metal3 stub above a stacked Via1 and Via2. NMOS
# nets take the low tracks and PMOS nets the high ones, so that stubs from the two rows never
# meet. A long boost-node run lies between two shields on the net of its own plate, or, on the
# top track, above one. The shields take the fringe that would otherwise reach the substrate, and
# part the run from every other net.
PLACED_SITES = 77
OUTPUT_SHIFT = 54
TRACKS = {"nn": 1, "pre_nb": 1, "VBL": 3, "pre_nn": 6, "np": 7, "VBH": 8, "A": 9, "inverted": 10, "pre_np": 11,
          "drive": 11}

# Far tracks of pre_nb and pre_nn, and the shields' tracks
PRE_NB_FAR = 3
PRE_NN_FAR = 7
INPUT_SHIELDS = (2, 7)
PRE_NP_SHIELD = 10
MIDDLE_SHIELDS = (1, 5, 9)
OUTPUT_SHIELDS = (5, 9)

# MIMs from the left, each with the net of its top plate and its length along the row
MIMS = [("pre_np", "CBP_PRE", 28.0), ("pre_nn", "CBN_PRE", 28.0), ("nn", "CBN", 60.0), ("np", "CBP", 60.0)]
MIM_HEIGHT = 3.4

# Half the Metal2 to Metal4 wire, how far it reaches past a via's centre, the shortest run that
# holds Mn.d, and the least step between the last via of one run and the first of the next on a track
HALF_METAL = RULES["Mn.a"] / 2
VIA_REACH = RULES["Vn.a"] / 2 + RULES["Vn.c1"]
SHORTEST_RUN = RULES["Mn.d"] / RULES["Mn.a"]
STEP = 2 * VIA_REACH + RULES["Mn.b"]

# Half the Metal5 pad that holds a TopVia1, and half the island's TopMetal1 around it
HALF_PAD = RULES["TV1.a"] / 2 + RULES["TV1.c"]
HALF_ISLAND = RULES["TV1.a"] / 2 + RULES["TV1.d"]

# Keeper gate straps, this far from the gate's middle
STRAP_OFFSET = 2.0

# Heights of the pre-driver's joins, in Metal1 tracks, and of the drive jog between the poly bar and the PMOS columns
PRE_NB_GATE_TRACK = 4
PRE_DRIVER_BAR_TRACK = 5
DRIVE_JOG = 2.6

# Height of nb's join from its gates to its drains, clear of the pre_nb and Y stacks
NB_Y = 2.31

# The output stage's tie stands this far right of its diffusion
TIE_GAP = 1.0


def pitch(n):
    return round(n * template.TRACK_PITCH, 3)


def middle(column):
    return round((column.y0 + column.y1) / 2, 3)


def centre(finger):
    return round(finger.x + finger.length / 2, 3)


class Router:
    """The Metal4 runs of each net, with the points where they meet a stub, a via or a plate."""

    def __init__(self, cell):
        self.cell = cell
        self.runs = {}

    def meet(self, net, track, x, name=""):
        self.runs.setdefault((net, track, name), []).append(x)

    def rise(self, net, x, y, track=None):
        """Take Metal1 at (x, y) up to a track, the net's own unless given."""
        cell, track = self.cell, TRACKS[net] if track is None else track
        top = pitch(track)
        cell.stack(x, y, "Metal1", "Metal3")
        cell.box("Metal3", x - HALF_METAL, min(y, top) - VIA_REACH, x + HALF_METAL, max(y, top) + VIA_REACH)
        cell.via("Via3", x, top)
        self.meet(net, track, x)

    def drop(self, net, x, track=None, name=""):
        """Join a track to the Metal5 above it at x."""
        track = TRACKS[net] if track is None else track
        self.cell.via("Via4", x, pitch(track))
        self.meet(net, track, x, name)

    def jog(self, net, x, first, second):
        """Carry a net from one track to another on a Metal3 stub at x."""
        low, high = pitch(min(first, second)) - VIA_REACH, pitch(max(first, second)) + VIA_REACH
        short = max(0.0, SHORTEST_RUN - (high - low)) / 2
        self.cell.box("Metal3", x - HALF_METAL, low - short, x + HALF_METAL, high + short)
        for track in (first, second):
            self.cell.via("Via3", x, pitch(track))
            self.meet(net, track, x)

    def shield(self, net, track, x0, x1):
        """Lay a run of a plate's net from x0 to x1, joined to the plate above at both ends."""
        for x in (x0, x1):
            self.drop(net, round(x, 3), track, f"shield {x0}")

    def tracks(self):
        spans = []
        for (net, track, _), points in self.runs.items():
            x0, x1 = min(points) - VIA_REACH, max(points) + VIA_REACH
            short = max(0.0, SHORTEST_RUN - (x1 - x0)) / 2
            spans.append((track, round(x0 - short, 3), round(x1 + short, 3), net))

        # Refuse two nets that come within Mn.b on one track
        apart = RULES["Mn.b"] - 1e-6
        for first in spans:
            for second in spans:
                if first[0] == second[0] and first[3] < second[3] and \
                        first[1] - apart < second[2] and second[1] - apart < first[2]:
                    raise ValueError(f"{first[3]} and {second[3]} meet on Metal4 track {first[0]}")
        for number, x0, x1, _ in spans:
            y = pitch(number)
            self.cell.box("Metal4", x0, y - HALF_METAL, x1, y + HALF_METAL)


def plates():
    """Lay out the islands and MIMs from the left.

    Return each island's TopVia1 x, each MIM's left end, and the right end that the last top
    plate needs. An island's TopMetal1 encloses its TopVia1 by TV1.d and keeps half of TM1.b from
    the cell's side or MIM.e from the MIM before it, and its Metal5 pad keeps Mn.e from the next
    plate. A top plate keeps TM1.b from the next MIM's island.
    """
    islands, mims = {}, {}
    x = RULES["TM1.b"] / 2
    for net, mim, length in MIMS:
        islands[net] = round(x + HALF_ISLAND, 3)
        mims[mim] = round(islands[net] + HALF_PAD + RULES["Mn.e"] + RULES["MIM.c"], 3)
        x = round(mims[mim] + length + RULES["MIM.e"], 3)
    return islands, mims, round(x - RULES["MIM.e"] + RULES["TM1.b"] / 2, 3)


def right_edge(cell, x, y):
    """The right edge of the Metal1 left of x that a pin on y must keep M1.e from."""
    reach = LANDING + RULES["M1.e"]
    window = db.Region(db.Box(0, nm(y - reach), nm(x), nm(y + reach)))
    return round((db.Region(cell.top.begin_shapes_rec(cell.layers["Metal1"])) & window).bbox().right / 1000, 3)


def strap(cell, finger, x, y):
    """Run a poly strap from a gate's diffusion to y at x and contact it there."""
    y0, y1 = cell.active_span(finger.row, finger.width)
    edge = y1 if finger.row == "n" else y0
    cell.box("GatPoly", x - POLY_PAD, min(edge, y), x + POLY_PAD, max(edge, y))
    cell.poly_contact(x, y)


def tie(cell, x0, flat=False):
    """Tie the NWell and the substrate from x0, and return the ties' span along the row."""
    for net in ("VDD", "VSS"):
        x1 = cell.tie(net, x0, flat)[2]
    return x0, x1


def draw(folder):
    islands, mims, right_end = plates()
    sites = math.ceil(round(right_end / template.SITE_WIDTH, 6))
    cell = Cell("crawl_bsinv_1", sites, implant=False)
    cell.place(folder / "crawl_bsinv_1.place", spare=sites - PLACED_SITES, split="MNH", before=OUTPUT_SHIFT)
    router = Router(cell)
    front = round(cell.gate("MNH").x - template.END_DIFFUSION, 3)

    # Tie the wells beside the output stage
    ties = [tie(cell, round(cell.gate("MN2").x_right + template.END_DIFFUSION + TIE_GAP, 3))]

    # Rise from the diffusion columns, all but the output stage's sources, which join the pins below
    for row, nets in (("n", ("VBL", "pre_nn", "nn")), ("p", ("VBH", "pre_np", "np", "drive"))):
        for net in nets:
            for column in cell.columns_of(net, row):
                if net not in ("VBL", "VBH") or column.x < front:
                    router.rise(net, column.x, middle(column))
    pre_nb = cell.columns_of("pre_nb", "n")[0]
    router.rise("pre_nb", pre_nb.x, middle(pre_nb))

    # Contact the pre-driver's keepers near their middles. The NMOS and PMOS straps stand apart,
    # since their stubs cross the same tracks.
    low, high = cell.gate("MNH_PRE"), cell.gate("MPH_PRE")
    x, y = round(centre(low) - STRAP_OFFSET, 3), round(cell.active_span("n", low.width)[1] + RULES["Cnt.e"] + RULES["Cnt.a"] / 2, 3)
    strap(cell, low, x, y)
    router.rise("VBH", x, y)
    x, y = round(centre(high) + STRAP_OFFSET, 3), round(cell.active_span("p", high.width)[0] - RULES["Cnt.e"] - RULES["Cnt.a"] / 2, 3)
    strap(cell, high, x, y)
    router.rise("VBL", x, y)

    # Take inverted up to its plate
    x0, x1 = cell.drain_strip("inverted")
    x = round((x0 + x1) / 2, 3)
    router.rise("inverted", x, pitch(TRACKS["inverted"]))
    router.drop("inverted", x)

    # Join the input gates. The first PMOS gate stands alone and joins the gate column beside it
    # under the PMOS row, across the inverted strip.
    alone, nmos, pmos = cell.gate("MPIN", 0), cell.gate("MNIN"), cell.gate("MPIN", 1)
    bottom = cell.active_span("p", pmos.width)[0] - RULES["Gat.d"]
    cell.gate_to(alone, bottom - POLY_PAD)
    cell.box("GatPoly", alone.x, bottom - 2 * POLY_PAD, pmos.x_right, bottom)
    y = pitch(6)
    left = cell.join_gates(nmos, pmos, y)
    right = cell.join_gates(cell.gate("MN2_PRE"), cell.gate("MP2_PRE"), y)
    cell.wire(left - CONTACT_REACH, right + CONTACT_REACH, y)

    # Take A to its pin under the pre-driver. The pin lies between two PMOS stubs, where no stack
    # blocks Metal2 down to the bottom edge.
    router.rise("A", centre(cell.gate("MP1_PRE")), y)
    stubs = sorted(column.x for column in cell.columns_of("drive", "p") + cell.columns_of("VBH", "p") if column.x < front)
    input_pin, y = round((stubs[-3] + stubs[-2]) / 2, 3), pitch(3)
    router.rise("A", input_pin, y)
    start = max(column.x1 for column in cell.columns_of("drive", "n")) + RULES["M1.b"]
    pin_start = round(right_edge(cell, front, pitch(9)) + RULES["M1.e"], 3)
    cell.pin("A", start, y - LANDING, pin_start - RULES["M1.b"], y + LANDING)

    # Join the pre-driver's gates to pre_nb
    strip = cell.drain_strip("pre_nb")
    switch = cell.gate("MN1_PRE")
    x, y = centre(switch), pitch(PRE_NB_GATE_TRACK)
    cell.gate_strap(switch, cell.gate("MP1_PRE"), x, y)
    cell.wire(x - CONTACT_REACH, strip[1], y)
    y = pitch(PRE_DRIVER_BAR_TRACK)
    fingers = [cell.gate("MND_PRE", n) for n in range(2)] + [cell.gate("MPD_PRE", n) for n in range(8)]
    for finger in fingers:
        cell.gate_to(finger, y + POLY_PAD if finger.row == "n" else y - POLY_PAD)
    x = round(cell.gate("MN2_PRE").x_right + RULES["Gat.b"] + POLY_PAD + template.GRID, 3)
    cell.box("GatPoly", x - POLY_PAD, y - POLY_PAD, max(one.x_right for one in fingers), y + POLY_PAD)
    cell.poly_contact(x, y)
    cell.wire(strip[0], x + CONTACT_REACH, y)

    # Join the drive drains
    for low in cell.columns_of("drive", "n"):
        high = min(cell.columns_of("drive", "p"), key=lambda column: abs(column.x - low.x))
        if high.x0 < low.x1 and low.x0 < high.x1:
            cell.box("Metal1", min(low.x0, high.x0), low.y0, max(low.x1, high.x1), high.y1)
            continue
        cell.box("Metal1", low.x0, low.y0, low.x1, DRIVE_JOG)
        cell.wire(min(low.x0, high.x0), max(low.x1, high.x1), DRIVE_JOG)
        cell.box("Metal1", high.x0, DRIVE_JOG, high.x1, high.y1)

    # Draw the VBL and VBH pins
    end = max(column.x1 for column in cell.columns_of("VBL", "n"))
    rise = round(pin_start + 2 * LANDING, 3)
    for net, y in (("VBL", pitch(3)), ("VBH", pitch(9))):
        cell.pin(net, pin_start, y - LANDING, end, y + LANDING)
        router.rise(net, rise, y)
        for column in cell.columns_of(net):
            if column.x > front:
                cell.strap(column, y)

    # Contact the output stage's keepers
    low, high = cell.gate("MNH"), cell.gate("MPH")
    for finger, x, y, pin in ((low, centre(low) - STRAP_OFFSET, pitch(8), pitch(9)),
                              (high, centre(high) + STRAP_OFFSET, pitch(4), pitch(3))):
        strap(cell, finger, round(x, 3), y)
        cell.box("Metal1", x - CONTACT_REACH, min(y, pin) - CONTACT_REACH, x + CONTACT_REACH, max(y, pin) + CONTACT_REACH)

    # Join nb's gates and drains on Metal1
    strip = cell.drain_strip("nb")
    for nmos, pmos in (("MN1", "MP1"), ("MND", "MPD")):
        cell.gate_strap(cell.gate(nmos), cell.gate(pmos), centre(cell.gate(nmos)), NB_Y)
    cell.wire(centre(cell.gate("MN1")) - CONTACT_REACH, strip[1], NB_Y)

    # Take pre_nb from the output switches
    switch = cell.gate("MN2")
    cell.gate_strap(switch, cell.gate("MP2"), centre(switch), pitch(PRE_NB_FAR))
    router.rise("pre_nb", centre(switch), pitch(PRE_NB_FAR), PRE_NB_FAR)

    # Join the Y drains over nb on Metal3
    low, high = cell.columns_of("Y", "n")[0], cell.columns_of("Y", "p")[0]
    x = round((max(low.x0, high.x0) + min(low.x1, high.x1)) / 2, 3)
    for column in (low, high):
        cell.stack(x, middle(column), "Metal1", "Metal3")
    cell.box("Metal3", x - HALF_METAL, middle(low), x + HALF_METAL, middle(high))

    # Widen the Y pin over a Via1 landing on the last Metal2 track left of the stacks whose wire
    # keeps Mn.b from their Metal2. The landing ends at the Via1 with V1.c alone, since V1.c1
    # holds above and below it, and so keeps M1.b from the end of the VBH pin.
    last = x - RULES["Vn.a"] / 2 - RULES["Vn.c"] - RULES["Mn.b"] - RULES["M2.a"] / 2
    landing, y = track(math.floor(round(last / template.SITE_WIDTH - 0.5, 6))), pitch(8)
    cell.pin("Y", high.x0, high.y0, high.x1, high.y1)
    for layer in ("Metal1", "Metal1.pin"):
        cell.box(layer, landing - RULES["V1.a"] / 2 - RULES["V1.c"], y - LANDING, high.x1, y + LANDING)
        cell.box(layer, high.x0, y - LANDING, high.x1, high.y0)

    # Move pre_nb and pre_nn to their far tracks
    jog = round(rise + STEP, 3)
    router.jog("pre_nb", jog, TRACKS["pre_nb"], PRE_NB_FAR)
    router.jog("pre_nn", round(jog + STEP, 3), TRACKS["pre_nn"], PRE_NN_FAR)

    # Tie the wells beside the pre-driver, past the jogs, so that pre_nb's jog does not stand over
    # the substrate tie's Metal1
    ties.append(tie(cell, round(jog + 2 * STEP, 3), flat=True))

    # Hold pSD back from each NWell tie
    edges = [0.0] + [x for x0, x1 in sorted(ties) for x in (x0 - RULES["pSD.d1"], x1 + RULES["pSD.d1"])] + [cell.width]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        cell.box("pSD", x0, template.WELL_EDGE, x1, template.PSD_TOP)

    # Shield the input part's runs
    pre_nn = cell.columns_of("pre_nn", "n")[0].x
    router.shield("inverted", INPUT_SHIELDS[0], pre_nb.x, rise)
    router.shield("inverted", INPUT_SHIELDS[1], pre_nn, rise)
    pre_np = cell.columns_of("pre_np", "p")[-1].x
    router.shield("inverted", PRE_NP_SHIELD, round(mims["CBP_PRE"] - RULES["MIM.c"] + VIA_REACH, 3), pre_np)

    # Draw the plates and MIMs
    low, high = round((template.HEIGHT - MIM_HEIGHT) / 2, 3), round((template.HEIGHT + MIM_HEIGHT) / 2, 3)
    spans, tops = {}, {}
    for n, (_, mim, length) in enumerate(MIMS):
        x0, x1 = mims[mim], round(mims[mim] + length, 3)
        spans[mim] = (round(x0 - RULES["MIM.c"], 3), round(x1 + RULES["MIM.c"], 3))
        cell.box("Metal5", spans[mim][0], low - RULES["MIM.c"], spans[mim][1], high + RULES["MIM.c"])
        keep = RULES["TM1.b"] - RULES["MIM.e"] if n + 1 < len(MIMS) else 0.0
        tops[mim] = cell.capacitor(x0, low, x1, high, keep_right=keep)

    # Join the islands
    for net, mim, _ in MIMS:
        x, box = islands[net], tops[mim]
        number = PRE_NN_FAR if net == "pre_nn" else TRACKS[net]
        y, level = round((box[1] + box[3]) / 2, 3), pitch(number)
        cell.box("TopMetal1", min(x - HALF_ISLAND, box[0]), box[1], max(x + HALF_ISLAND, box[2]), box[3])
        cell.via("TopVia1", x, y)
        cell.box("Metal5", x - HALF_PAD, min(y - HALF_PAD, level - VIA_REACH), x + HALF_PAD, max(y + HALF_PAD, level + VIA_REACH))
        router.drop(net, x, number)

    # Shield the middle runs up to the output stage's stubs
    output = min(column.x for column in cell.columns_of("nn") + cell.columns_of("np"))
    for number, start in zip(MIDDLE_SHIELDS, (jog + STEP, pre_nn, input_pin + STEP)):
        router.shield("inverted", number, start, round(output - STEP, 3))

    # Join the drive plates and shield np
    x0, x1 = round(spans["CBN"][0] + VIA_REACH, 3), round(spans["CBN"][1] - VIA_REACH, 3)
    router.drop("drive", x0)
    for number in OUTPUT_SHIELDS:
        router.shield("drive", number, x0, x1)
    router.drop("drive", x1, name="bridge")
    router.drop("drive", round(spans["CBP"][0] + VIA_REACH, 3), name="bridge")
    router.tracks()
    return cell
