"""CRAWL cell generator"""

import importlib.util
import math
from pathlib import Path

import klayout.db as db

from layout import placement, template

ROOT = Path(__file__).resolve().parent.parent
RULES = template.RULES

# Half the side of the Metal1 square that holds a Via1 with a V1.c1 end cap on every side
LANDING = RULES["V1.a"] / 2 + RULES["V1.c1"]

# Half the Metal1 over a contact with its M1.c1 end cap, and half the narrowest Metal1 wire
CONTACT_REACH = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
HALF_WIRE = RULES["M1.a"] / 2

# Half the side of the poly pad under a poly contact
POLY_PAD = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]

# Metals of a via stack, bottom up, and the cut between each metal and the next
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


class EdgeError(Exception):
    pass


def nm(microns):
    return int(round(microns * 1000))


def down(microns):
    """Round down to the manufacturing grid."""
    return math.floor(round(microns / template.GRID, 6)) * template.GRID


def track(n):
    """The x of vertical Metal2 track n, over the middle of site n."""
    return round((n + 0.5) * template.SITE_WIDTH, 4)


class Column:
    """A column of diffusion contacts and the Metal1 over them."""

    def __init__(self, row, net, x0, x1, y0, y1):
        self.row, self.net = row, net
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1

    @property
    def x(self):
        return round((self.x0 + self.x1) / 2, 4)


class Cell:
    """One row cell: frame, devices from its placement, and the helpers that its wiring script calls."""

    def __init__(self, name, sites, implant=True):
        self.name, self.sites, self.implant = name, sites, implant
        self.width = round(sites * template.SITE_WIDTH, 4)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in template.LAYERS.items()}
        self.columns, self.gates = [], {}
        self.frame()

    # Drawing primitives

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def label(self, text, x, y):
        self.top.shapes(self.layers["Metal1.text"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # Frame

    def frame(self):
        width, height, half = self.width, template.HEIGHT, template.RAIL_WIDTH / 2
        self.box("prBoundary", 0, 0, width, height)

        # Draw the rails
        for net, y in (("VSS", 0.0), ("VDD", height)):
            self.pin(net, 0, y - half, width, y + half)

        # Draw the wells and implants
        self.box("NWell", -template.NWELL_SIDE, template.WELL_EDGE, width + template.NWELL_SIDE, template.NWELL_TOP)
        if self.implant:
            self.box("pSD", 0, template.WELL_EDGE, width, template.PSD_TOP)
        margin = template.TGO_MARGIN
        self.box("ThickGateOx", -margin, -margin, width + margin, height + margin)

    # Devices

    def place(self, path, spare=0, split=None, before=None):
        """Draw every finger of a placement file, with its Activ, gate and diffusion contacts.

        A cell whose capacitors need more room than its transistors is wider than its placement by
        the given number of spare sites. They go on the right, or, when split names a device,
        before that device's first finger, which moves with every finger to its right. With
        before given, only that many of them go there and the rest stay on the right.
        """
        placed = placement.read(path)
        if placed.cell != self.name or placed.sites + spare != self.sites:
            raise placement.PlacementError(f"{path} places {placed.cell} in {placed.sites} sites, "
                                           f"not {self.name} in {self.sites - spare}")
        moved = spare if before is None else before
        if not 0 <= moved <= spare or (before is not None and split is None):
            raise placement.PlacementError(f"{self.name}: {before} of {spare} spare sites cannot go before {split}")
        if split is not None:
            cut = min((one.x for one in placed.fingers if one.device == split), default=None)
            if cut is None:
                raise placement.PlacementError(f"{path} has no device {split} to split {self.name} at")
            for row in ("n", "p"):
                for run in placement.islands(placed.row(row)):
                    if run[0].x < cut - 1e-6 <= run[-1].x:
                        raise placement.PlacementError(f"{path}: a split at {split} cuts the diffusion of {run[0].device}")
            shift = round(moved * template.SITE_WIDTH, 4)
            for one in placed.fingers:
                if one.x >= cut - 1e-6:
                    one.x = round(one.x + shift, 4)
        placed.sites = self.sites
        for row in ("n", "p"):
            for run in placement.islands(placed.row(row)):
                self.island(row, run)
        return placed

    def active_span(self, row, width):
        if row == "n":
            return template.NMOS_BOTTOM, round(template.NMOS_BOTTOM + width, 4)
        return round(template.PMOS_TOP - width, 4), template.PMOS_TOP

    def island(self, row, run):
        """Draw one diffusion island: its fingers, the Activ between them and the contact columns."""
        edges = [run[0].x - template.END_DIFFUSION]
        edges += [self.step(left, right) for left, right in zip(run, run[1:])]
        edges += [run[-1].x_right + template.END_DIFFUSION]

        # Draw each finger's Activ and gate
        for n, finger in enumerate(run):
            y0, y1 = self.active_span(row, finger.width)
            self.box("Activ", edges[n], y0, edges[n + 1], y1)
            self.box("GatPoly", finger.x, y0 - RULES["Gat.c"], finger.x_right, y1 + RULES["Gat.c"])
            self.gates[finger.device, finger.index] = finger

        # Contact the island's ends and each shared diffusion wide enough for it
        self.column(row, run[0].left, run[0].x - RULES["Cnt.f"] - RULES["Cnt.a"], run[0].width)
        for left, right in zip(run, run[1:]):
            if placement.contacted(left, right):
                middle = round((left.x_right + right.x) / 2, 4)
                self.column(row, left.right, down(middle - RULES["Cnt.a"] / 2), min(left.width, right.width))
        self.column(row, run[-1].right, run[-1].x_right + RULES["Cnt.f"], run[-1].width)

    @staticmethod
    def step(left, right):
        """Where the Activ of two neighbouring fingers meets, halfway unless their widths differ.

        Move a step in width towards the narrower finger, so that the wider one keeps Act.c of
        diffusion beyond its gate across its whole width.
        """
        middle = down((left.x_right + right.x) / 2)
        if left.width > right.width:
            return max(middle, round(left.x_right + RULES["Act.c"], 4))
        if right.width > left.width:
            return min(middle, round(right.x - RULES["Act.c"], 4))
        return middle

    def column(self, row, net, x0, width):
        """Draw a column of contacts from x0 over a diffusion of the given width, under Metal1."""
        y0, y1 = self.active_span(row, width)
        pitch, size = RULES["Cnt.a"] + RULES["Cnt.b"], RULES["Cnt.a"]
        low, high = max(y0 + RULES["Cnt.c"], template.CONTACT_LOW), min(y1 - RULES["Cnt.c"], template.CONTACT_HIGH)

        # Move a single contact on a narrow diffusion towards the rail
        if high - low < size - 1e-6:
            low = max(y0 + RULES["Cnt.c"], template.NARROW_CONTACT_LOW)
            high = min(y1 - RULES["Cnt.c"], template.NARROW_CONTACT_HIGH)
        count = int(math.floor(round((high - low - size) / pitch, 6))) + 1
        if count < 1:
            raise placement.PlacementError(f"{self.name}: a diffusion of {width} um on {net} has no room for a contact")
        start = low + down((high - low - size - (count - 1) * pitch) / 2)
        for n in range(count):
            y = round(start + n * pitch, 4)
            self.box("Cont", x0, y, x0 + size, y + size)
        top = round(start + (count - 1) * pitch + size, 4)
        found = Column(row, net, x0, round(x0 + size, 4), round(start - RULES["M1.c1"], 4), round(top + RULES["M1.c1"], 4))
        self.box("Metal1", found.x0, found.y0, found.x1, found.y1)
        self.columns.append(found)

    # Helpers for the wiring scripts

    def columns_of(self, net, row=None):
        return sorted((one for one in self.columns if one.net == net and row in (None, one.row)), key=lambda one: one.x)

    def gate(self, device, index=0):
        return self.gates[device, index]

    def sources_to_rails(self):
        """Join every VSS and VDD contact column to its rail."""
        for net in ("VSS", "VDD"):
            for column in self.columns_of(net):
                self.to_rail(column)

    def to_rail(self, column):
        """Join a contact column to its row's rail with Metal1."""
        if column.row == "n":
            self.box("Metal1", column.x0, 0, column.x1, column.y1)
        else:
            self.box("Metal1", column.x0, column.y0, column.x1, template.HEIGHT)

    def drain_strip(self, net):
        """Join the NMOS and PMOS drain columns of a net with one vertical Metal1 strip, returning its x span"""
        low, high = self.columns_of(net, "n")[0], self.columns_of(net, "p")[0]
        x0, x1 = min(low.x0, high.x0), max(low.x1, high.x1)
        self.box("Metal1", x0, low.y0, x1, high.y1)
        return x0, x1

    def strap(self, column, y):
        """Extend a contact column's Metal1 up or down to y."""
        self.box("Metal1", column.x0, min(y, column.y0), column.x1, max(y, column.y1))

    def gate_to(self, finger, y):
        """Extend a gate's poly from its diffusion to y."""
        y0, y1 = self.active_span(finger.row, finger.width)
        self.box("GatPoly", finger.x, min(y, y0), finger.x_right, max(y, y1))

    def join_gates(self, nmos, pmos, y):
        """Run the gates of one column to y and contact them there, returning the contact's x."""
        self.gate_to(nmos, y)
        self.gate_to(pmos, y)
        x = round(nmos.x + nmos.length / 2, 3)
        self.poly_contact(x, y)
        return x

    def gate_strap(self, nmos, pmos, x, y=None):
        """Join the gates of one column with a poly strap one contact pad wide, centred on x, and contact it at y if given.

        A long gate joined across its whole length would carry its poly over the field between the
        rows, where it adds wiring capacitance and couples to every Metal1 run that crosses it.
        """
        pad = POLY_PAD
        for finger in (nmos, pmos):
            if x - pad < finger.x - 1e-6 or x + pad > finger.x_right + 1e-6:
                raise placement.PlacementError(f"{self.name}: a strap at x = {x} leaves the gate of {finger.device}")
        bottom = self.active_span("n", nmos.width)[1]
        top = self.active_span("p", pmos.width)[0]
        self.box("GatPoly", x - pad, bottom, x + pad, top)
        if y is not None:
            self.poly_contact(x, y)

    def gate_contact(self, finger, y):
        """Run one gate's poly to y and contact it there, returning the contact's x.

        Use it where the NMOS and PMOS gates of a column are on different nets, and keep the two
        contacts far enough apart that their poly pads hold Gat.b.
        """
        self.gate_to(finger, y)
        x = round(finger.x + finger.length / 2, 3)
        self.poly_contact(x, y)
        return x

    def wire(self, x0, x1, y):
        """Draw a horizontal Metal1 wire of the narrowest width from x0 to x1, centred on y."""
        self.box("Metal1", x0, y - HALF_WIRE, x1, y + HALF_WIRE)

    def widen(self, column):
        """Widen the Metal1 of a contact column that no wire joins, about its middle, until it holds M1.d.

        A one-contact column between two gates of a stack carries too little Metal1 on its own.
        It widens sideways over the gates, since a taller piece would reach into the wiring channel.
        """
        height = column.y1 - column.y0
        half = math.ceil(round(RULES["M1.d"] / height / 2 / template.GRID, 6)) * template.GRID
        self.box("Metal1", column.x - half, column.y0, column.x + half, column.y1)

    def poly_contact(self, x, y):
        """Draw a poly contact centred on (x, y), with its poly pad and Metal1 cover."""
        half = RULES["Cnt.a"] / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        self.box("Metal1", x - half, y - half, x + half, y + half)

    def via(self, cut, x, y):
        """Draw one square cut of its fixed width centred on (x, y)."""
        half = (RULES["TV1.a"] if cut in ("TopVia1", "Vmim") else RULES["Vn.a"]) / 2
        self.box(cut, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        """Draw a via stack centred on (x, y) from metal low up to metal high, with a pad on every metal.

        Metal1 holds Via1 with V1.c1 above and below, and reaches sideways until it holds M1.d on
        its own, so that a one-contact column under it needs no widening. Metals 2 to 5 take a pad
        of the least width, tall enough for Mn.d. Metal5 under TopVia1 encloses it by TV1.c,
        and TopMetal1 takes a square of TM1.a, which encloses TopVia1 by more than TV1.d.
        """
        first, last = METALS.index(low), METALS.index(high)
        if first >= last:
            raise ValueError(f"a stack from {low} to {high} has no cut")
        for n in range(first, last):
            self.via(CUTS[n], x, y)
        for n in range(first, last + 1):
            metal = METALS[n]
            if metal == "Metal1":
                half_y = RULES["V1.a"] / 2 + RULES["V1.c1"]
                half_x = max(RULES["V1.a"] / 2 + RULES["V1.c"], RULES["M1.d"] / half_y / 4)
                half_x = math.ceil(round(half_x / template.GRID, 6)) * template.GRID
            elif metal == "TopMetal1":
                half_x = half_y = RULES["TM1.a"] / 2
            elif metal == "Metal5" and last == len(METALS) - 1:
                half_x = half_y = RULES["TV1.a"] / 2 + RULES["TV1.c"]
            else:
                half_x = RULES["Vn.a"] / 2 + RULES["Vn.c"]
                half_y = max(RULES["Vn.a"] / 2 + RULES["Vn.c1"], RULES["Mn.d"] / RULES["Mn.a"] / 2)
                half_y = math.ceil(round(half_y / template.GRID, 6)) * template.GRID
            self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def capacitor(self, x0, y0, x1, y1, keep_left=0.0, keep_right=0.0):
        """Draw a MIM from (x0, y0) to (x1, y1) and fill it with Vmim, returning the TopMetal1 box over them.

        The Vmim keep MIM.d inside the MIM, and the returned box encloses them by TV1.d. keep_left
        and keep_right hold that box back from the MIM's sides, where another top plate stands
        beside it and TM1.b applies.
        """
        width, height = round(x1 - x0, 4), round(y1 - y0, 4)
        if min(width, height) < RULES["MIM.a"] - 1e-6:
            raise placement.PlacementError(f"{self.name}: a MIM of {width} um by {height} um is narrower than MIM.a")
        if not RULES["MIM.f"] - 1e-6 <= width * height <= RULES["MIM.g"] + 1e-6:
            raise placement.PlacementError(f"{self.name}: a MIM of {width * height:.2f} um2 is outside MIM.f and MIM.g")
        self.box("MIM", x0, y0, x1, y1)

        # Fill the room left by MIM.d and the kept sides with a centred Vmim array
        size, pitch, enclosure = RULES["TV1.a"], RULES["TV1.a"] + template.VMIM_SPACE, RULES["MIM.d"]
        left = x0 + max(enclosure, keep_left + RULES["TV1.d"])
        right = x1 - max(enclosure, keep_right + RULES["TV1.d"])
        low, high = y0 + enclosure, y1 - enclosure
        columns = int(math.floor(round((right - left - size) / pitch, 6))) + 1
        rows = int(math.floor(round((high - low - size) / pitch, 6))) + 1
        if columns < 1 or rows < 1:
            raise placement.PlacementError(f"{self.name}: a MIM of {width} um by {height} um has no room for a Vmim")
        start_x = left + down((right - left - size - (columns - 1) * pitch) / 2)
        start_y = low + down((high - low - size - (rows - 1) * pitch) / 2)
        for row in range(rows):
            for column in range(columns):
                x, y = round(start_x + column * pitch, 4), round(start_y + row * pitch, 4)
                self.box("Vmim", x, y, x + size, y + size)
        reach = RULES["TV1.d"]
        return (round(start_x - reach, 4), round(start_y - reach, 4),
                round(start_x + (columns - 1) * pitch + size + reach, 4), round(start_y + (rows - 1) * pitch + size + reach, 4))

    def tie(self, net, x0, flat=False):
        """Draw a well or substrate tie from x0 where the row of net's transistors sits, join it to the rail, and return its Activ box.

        The tie's two contacts stand one above the other, or side by side along the row when flat
        is set. A flat tie keeps its Metal1 M1.b from a pin on tracks 3 to 9, so that the pin can
        run past it.
        An NWell tie also covers the top edge above it with pSD, since a cell with ties draws no pSD band.
        """
        size, pitch = RULES["Cnt.a"], RULES["Cnt.a"] + RULES["Cnt.b"]
        height = size + 2 * RULES["Cnt.c"] if flat else template.TIE_HEIGHT
        x1 = round(x0 + size + 2 * RULES["Cnt.c"] + (pitch if flat else 0), 4)
        y0 = template.NMOS_BOTTOM if net == "VSS" else round(template.PMOS_TOP - height, 4)
        y1 = round(y0 + height, 4)
        self.box("Activ", x0, y0, x1, y1)
        for n in range(2):
            x = x0 + RULES["Cnt.c"] + (n * pitch if flat else 0)
            y = y0 + RULES["Cnt.c"] + (0 if flat else n * pitch)
            self.box("Cont", x, y, x + size, y + size)
        strap = (0, y1 - RULES["Cnt.c"] + RULES["M1.c1"]) if net == "VSS" else (y0 + RULES["Cnt.c"] - RULES["M1.c1"], template.HEIGHT)
        self.box("Metal1", x0 + RULES["Cnt.c"], strap[0], x1 - RULES["Cnt.c"], strap[1])
        if net == "VSS":
            cover = RULES["pSD.c1"]
            self.box("pSD", x0 - cover, y0 - cover, x1 + cover, y1 + cover)
            return x0, y0, x1, y1

        # Cover the top edge with pSD above an NWell tie, as every other cell does. Without it, the
        # cell beside a cell of the flipped row leaves two pSD corners touching across the VDD rail.
        bottom = y1 + RULES["pSD.d1"]
        if template.PSD_TOP - bottom < RULES["pSD.a"]:
            raise EdgeError(f"{self.name}: no room for pSD between the NWell tie and the top edge")
        self.box("pSD", 0, bottom, self.width, template.PSD_TOP)
        return x0, y0, x1, y1

    def pin(self, net, x0, y0, x1, y1):
        """Draw a pin shape on Metal1 with its label in the middle."""
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.label(net, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))

    def top_edge_gaps(self):
        """The parts of the pSD.a band along the top edge that pSD leaves open."""
        band = db.Region(db.Box(0, nm(template.HEIGHT - RULES["pSD.a"]), nm(self.width), nm(template.HEIGHT)))
        return band - db.Region(self.top.begin_shapes_rec(self.layers["pSD"])).merged()

    def edge_intrusions(self):
        """The layers of EDGE_CLEARANCE that come closer to an edge of the cell than they may, with their boxes."""
        found = {}
        for layer, clearance in template.EDGE_CLEARANCE.items():
            shapes = db.Region(self.top.begin_shapes_rec(self.layers[layer])).merged()
            if shapes.is_empty():
                continue
            inner = db.Box(0, 0, nm(self.width), nm(template.HEIGHT)).enlarged(-nm(clearance), -nm(clearance))
            outside = shapes - db.Region(inner)
            if not outside.is_empty():
                found[layer] = outside.bbox()
        return found

    def write(self, path):
        # Refuse a cell whose pSD leaves the top edge open. Flipped rows meet there, and an open
        # piece next to a covered one in the other row breaks pSD.a and pSD.b at their corners.
        gaps = self.top_edge_gaps()
        if not gaps.is_empty():
            raise EdgeError(f"{self.name}: pSD leaves the top edge open at {gaps.bbox()}")

        # Refuse upper metal or MIM that a neighbour could come too close to
        for layer, box in self.edge_intrusions().items():
            raise EdgeError(f"{self.name}: {layer} at {box} comes within {template.EDGE_CLEARANCE[layer]} um of an edge")
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def build(name):
    """Run a cell's wiring script, which makes and returns its Cell."""
    script = ROOT / "cells" / name / f"{name}_route.py"
    spec = importlib.util.spec_from_file_location(f"{name}_route", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw(ROOT / "cells" / name)
