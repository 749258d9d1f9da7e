"""Cell edge tests"""

import pytest

from layout import generator, template
from layout.generator import Cell, EdgeError
from layout.template import RULES

TOP = template.HEIGHT
RAIL_TOP = template.RAIL_WIDTH / 2
BSINV_PLACEMENT = generator.ROOT / "cells" / "crawl_bsinv_1" / "crawl_bsinv_1.place"


def bare(sites=2):
    """A cell with rails and wells and no pSD."""
    return Cell("crawl_probe", sites, implant=False)


@pytest.mark.parametrize("name", ["crawl_inv_1", "crawl_buf_1", "crawl_tie_1", "crawl_dly4_1", "crawl_dff_1", "crawl_tap_1", "crawl_fill_1",
                                  "crawl_bsinv_1"])
def test_library_cells_cover_top_edge(name, tmp_path):
    print(f"drawing {name}")
    cell = generator.build(name)
    assert cell.top_edge_gaps().is_empty()
    cell.write(tmp_path / f"{name}.gds")


def test_bare_cell_refused(tmp_path):
    with pytest.raises(EdgeError, match="top edge open"):
        bare().write(tmp_path / "probe.gds")


def test_band_of_exact_width_passes(tmp_path):
    cell = bare()
    cell.box("pSD", 0, TOP - RULES["pSD.a"], cell.width, TOP)
    cell.write(tmp_path / "probe.gds")


def test_band_just_short_refused(tmp_path):
    cell = bare()
    cell.box("pSD", 0, TOP - RULES["pSD.a"] + template.GRID, cell.width, TOP)
    with pytest.raises(EdgeError):
        cell.write(tmp_path / "probe.gds")


@pytest.mark.parametrize("side", ["left", "right"])
def test_band_short_of_either_side_refused(side, tmp_path):
    cell = bare()
    x0, x1 = (template.GRID, cell.width) if side == "left" else (0, cell.width - template.GRID)
    cell.box("pSD", x0, TOP - RULES["pSD.a"], x1, TOP)
    with pytest.raises(EdgeError):
        cell.write(tmp_path / "probe.gds")


# Gate straps

def long_stage():
    """A cell with the first long stage of crawl_dly4_1 placed, and its two fingers"""
    cell = generator.build("crawl_dly4_1")
    return cell, cell.gate("MN1"), cell.gate("MP1")


@pytest.mark.parametrize("side", ["left", "right"])
def test_strap_at_gate_end_passes(side):
    cell, nmos, pmos = long_stage()
    pad = generator.POLY_PAD
    x = round(nmos.x + pad if side == "left" else nmos.x_right - pad, 3)
    print(f"strapping {nmos.device} at its {side} end, x = {x}")
    cell.gate_strap(nmos, pmos, x, 2.1)


@pytest.mark.parametrize("side", ["left", "right"])
def test_strap_past_gate_end_refused(side):
    cell, nmos, pmos = long_stage()
    pad = generator.POLY_PAD
    x = round(nmos.x + pad - template.GRID if side == "left" else nmos.x_right - pad + template.GRID, 3)
    print(f"strapping {nmos.device} 5 nm past its {side} end, x = {x}")
    with pytest.raises(generator.placement.PlacementError, match="leaves the gate"):
        cell.gate_strap(nmos, pmos, x, 2.1)


def test_strap_spans_between_rows():
    cell, nmos, pmos = long_stage()
    pad = generator.POLY_PAD
    x = round(nmos.x + 1.0, 3)
    bottom, top = template.NMOS_BOTTOM + nmos.width, template.PMOS_TOP - pmos.width
    span = generator.db.Region(generator.db.Box(generator.nm(x - pad), generator.nm(bottom),
                                                generator.nm(x + pad), generator.nm(top)))
    assert not (span - poly(cell)).is_empty()
    cell.gate_strap(nmos, pmos, x)
    print(f"strap poly covers x = {x - pad:.3f} to {x + pad:.3f} from y = {bottom:.3f} to {top:.3f}")
    assert (span - poly(cell)).is_empty()


def poly(cell):
    return generator.db.Region(cell.top.begin_shapes_rec(cell.layers["GatPoly"])).merged()


# Split gates, wires and widened columns

def placed_flip_flop():
    """A cell with the placement of crawl_dff_1 and no wiring"""
    cell = Cell("crawl_dff_1", 28)
    cell.place(generator.ROOT / "cells" / "crawl_dff_1" / "crawl_dff_1.place")
    return cell


def region(cell, layer):
    return generator.db.Region(cell.top.begin_shapes_rec(cell.layers[layer])).merged()


def area(x0, y0, x1, y1):
    return generator.db.Region(generator.db.Box(*(generator.nm(value) for value in (x0, y0, x1, y1))))


def channel(cell, finger):
    """The transistor channel of a finger, where its gate crosses its diffusion"""
    y0, y1 = cell.active_span(finger.row, finger.width)
    return area(finger.x, y0, finger.x_right, y1)


def test_split_gate_contacts_stay_apart():
    cell = placed_flip_flop()
    nmos, pmos = cell.gate("MN10"), cell.gate("MP10")
    low, high = 4 * template.TRACK_PITCH, 6 * template.TRACK_PITCH
    x = cell.gate_contact(nmos, low)
    assert x == cell.gate_contact(pmos, high) == round(nmos.x + nmos.length / 2, 3)
    poly = region(cell, "GatPoly")
    lower, upper = poly.interacting(channel(cell, nmos)), poly.interacting(channel(cell, pmos))
    gap = (upper.bbox().bottom - lower.bbox().top) / 1000
    print(f"{nmos.device} contacted at y = {low:.2f}, {pmos.device} at y = {high:.2f}, poly gap {gap:.3f} um")
    assert lower.count() == upper.count() == 1 and not lower.interacting(upper).count()
    assert gap >= RULES["Gat.b"]
    contacts = region(cell, "Cont")
    assert contacts.inside(lower).count() == contacts.inside(upper).count() == 1


def test_wire_is_narrowest_metal():
    cell = bare()
    cell.wire(0.5, 1.5, 2.1)
    piece = region(cell, "Metal1").interacting(area(0.999, 2.099, 1.001, 2.101))
    box = piece.bbox()
    print(f"wire from x = {box.left / 1000} to {box.right / 1000}, {box.height() / 1000} um wide")
    assert (box.left, box.right, box.height()) == (500, 1500, generator.nm(RULES["M1.a"]))


@pytest.mark.parametrize("net", ["g", "h", "e", "f", "a", "b"])
def test_widened_column_holds_area(net):
    cell = placed_flip_flop()
    column = cell.columns_of(net)[0]
    spot = area(column.x0, column.y0, column.x1, column.y1)
    before = region(cell, "Metal1").interacting(spot)
    cell.widen(column)
    after = region(cell, "Metal1").interacting(spot)
    print(f"{net}: Metal1 of {before.area() / 1e6:.4f} um2 widened to {after.area() / 1e6:.4f} um2")
    assert before.area() / 1e6 < RULES["M1.d"] <= after.area() / 1e6
    assert (after.bbox().bottom, after.bbox().top) == (generator.nm(column.y0), generator.nm(column.y1))
    assert after.bbox().center().x == generator.nm(column.x)


# Narrow diffusions

@pytest.mark.parametrize("row", ["n", "p"])
def test_narrow_diffusion_takes_one_contact(row):
    cell = bare(4)
    cell.column(row, "X", 1.0, 0.30)
    column = cell.columns[-1]
    gap = round(column.y0 - RAIL_TOP, 3) if row == "n" else round(TOP - RAIL_TOP - column.y1, 3)
    print(f"{row} row: one contact, Metal1 from {column.y0} to {column.y1}, {gap} um from the rail")
    assert region(cell, "Cont").count() == 1
    assert RULES["M1.b"] <= gap < RULES["M1.e"]
    y0, y1 = cell.active_span(row, 0.30)
    contact = region(cell, "Cont").bbox()
    assert contact.bottom >= generator.nm(y0 + RULES["Cnt.c"]) and contact.top <= generator.nm(y1 - RULES["Cnt.c"])


def test_wider_diffusion_keeps_wide_line_space():
    cell = bare(4)
    cell.column("n", "X", 1.0, 0.32)
    column = cell.columns[-1]
    print(f"Metal1 from {column.y0}, {column.y0 - RAIL_TOP:.3f} um from the rail")
    assert column.y0 - RAIL_TOP >= RULES["M1.e"] - 1e-6


# Ties

@pytest.mark.parametrize("net", ["VSS", "VDD"])
def test_upright_tie_stacks_its_contacts(net):
    cell = bare(4)
    x0, y0, x1, y1 = cell.tie(net, 0.5)
    contacts = sorted(one.bbox().bottom for one in region(cell, "Cont").each())
    print(f"{net} tie from x = {x0} to {x1}, y = {y0} to {y1}, contacts at y = {contacts}")
    assert round(y1 - y0, 4) == template.TIE_HEIGHT
    assert contacts[1] - contacts[0] == generator.nm(RULES["Cnt.a"] + RULES["Cnt.b"])


@pytest.mark.parametrize("net", ["VSS", "VDD"])
def test_flat_tie_clears_pin_tracks(net):
    cell = bare(4)
    x0, y0, x1, y1 = cell.tie(net, 0.5, flat=True)
    contacts = [one.bbox() for one in region(cell, "Cont").each()]
    strap = region(cell, "Metal1").interacting(area(x0, y0, x1, y1)).bbox()
    low, high = template.PIN_TRACKS[0] - generator.LANDING, template.PIN_TRACKS[-1] + generator.LANDING
    gap = low - strap.top / 1000 if net == "VSS" else strap.bottom / 1000 - high
    print(f"{net} flat tie from x = {x0} to {x1}, its Metal1 {gap:.3f} um from a pin on the nearest pin track")
    assert len(contacts) == 2 and contacts[0].bottom == contacts[1].bottom
    assert (region(cell, "Cont").sized(generator.nm(RULES["Cnt.c"])) - region(cell, "Activ")).is_empty()
    assert gap >= RULES["M1.b"] - 1e-6


# Via stacks, MIMs and upper metal at the edges


def test_stack_to_top_metal():
    cell = bare(8)
    cell.stack(1.9, 2.52, "Metal1", "TopMetal1")
    for cut in generator.CUTS:
        assert region(cell, cut).count() == 1, cut
    areas = {metal: region(cell, metal).area() / 1e6 for metal in generator.METALS}
    print("pad areas in um2: " + ", ".join(f"{metal} {area:.4f}" for metal, area in areas.items()))
    assert areas["Metal1"] >= RULES["M1.d"]
    assert all(areas[metal] >= RULES["Mn.d"] for metal in ("Metal2", "Metal3", "Metal4", "Metal5"))
    via = region(cell, "TopVia1").bbox()
    assert (region(cell, "TopVia1").sized(generator.nm(RULES["TV1.c"])) - region(cell, "Metal5")).is_empty()
    assert (region(cell, "TopVia1").sized(generator.nm(RULES["TV1.d"])) - region(cell, "TopMetal1")).is_empty()
    assert via.width() == generator.nm(RULES["TV1.a"])


def test_stack_without_cut_refused():
    with pytest.raises(ValueError, match="has no cut"):
        bare().stack(0.5, 2.0, "Metal3", "Metal3")


def test_capacitor_encloses_vmim():
    cell = bare(20)
    keep = 0.52
    box = cell.capacitor(1.0, 0.82, 8.0, 4.22, keep_right=keep)
    mim, vmim = region(cell, "MIM"), region(cell, "Vmim")
    print(f"{vmim.count()} Vmim, TopMetal1 box {box}")
    assert vmim.count() == 10
    assert (vmim.sized(generator.nm(RULES["MIM.d"])) - mim).is_empty()
    top = area(*box)
    assert (vmim.sized(generator.nm(RULES["TV1.d"])) - top).is_empty()
    assert box[2] <= 8.0 - keep and min(box[2] - box[0], box[3] - box[1]) >= RULES["TM1.a"]


@pytest.mark.parametrize("x1, y1, message", [(2.135, 4.22, "narrower than MIM.a"), (1.0 + 5625.0 / 3.4 + 0.01, 4.22, "outside MIM.f and MIM.g")])
def test_capacitor_outside_rules_refused(x1, y1, message):
    with pytest.raises(generator.placement.PlacementError, match=message):
        bare(4000).capacitor(1.0, 0.82, x1, y1)


@pytest.mark.parametrize("layer, inset, refused", [("TopMetal1", 0.82, False), ("TopMetal1", 0.815, True),
                                                   ("Metal5", 0.12, False), ("Metal5", 0.115, True),
                                                   ("MIM", 0.30, False), ("MIM", 0.295, True)])
def test_upper_layers_keep_from_edges(layer, inset, refused, tmp_path):
    cell = bare(10)
    cell.box("pSD", 0, TOP - RULES["pSD.a"], cell.width, TOP)
    cell.box(layer, inset, 1.5, 3.0, 3.5)
    print(f"{layer} {inset} um from the left side: {'refused' if refused else 'passes'}")
    if refused:
        with pytest.raises(EdgeError, match=f"{layer} at"):
            cell.write(tmp_path / "probe.gds")
    else:
        cell.write(tmp_path / "probe.gds")


# Placements split around spare sites

def test_split_moves_output_stage_right():
    placed = generator.placement.read(BSINV_PLACEMENT)
    cell = generator.build("crawl_bsinv_1")
    cut = next(one.x for one in placed.fingers if one.device == "MNH")
    shift = round(cell.gate("MNH").x - cut, 4)
    sites = shift / template.SITE_WIDTH
    print(f"crawl_bsinv_1 in {cell.sites} sites, output stage from x = {cut} moved by {shift} um")
    assert 0 < round(sites) <= cell.sites - placed.sites and sites == pytest.approx(round(sites))
    for finger in placed.fingers:
        expected = finger.x + shift if finger.x >= cut else finger.x
        assert cell.gate(finger.device, finger.index).x == pytest.approx(expected), finger.device


@pytest.mark.parametrize("before", [0, 1, 3])
def test_split_takes_the_given_spare_sites(before):
    placed = generator.placement.read(BSINV_PLACEMENT)
    cell = Cell("crawl_bsinv_1", placed.sites + 3)
    cell.place(BSINV_PLACEMENT, spare=3, split="MNH", before=before)
    cut = next(one.x for one in placed.fingers if one.device == "MNH")
    shift = round(before * template.SITE_WIDTH, 4)
    print(f"{before} of 3 spare sites before MNH move it by {shift} um")
    for finger in placed.fingers:
        expected = finger.x + shift if finger.x >= cut else finger.x
        assert cell.gate(finger.device, finger.index).x == pytest.approx(expected), finger.device


@pytest.mark.parametrize("before, split", [(4, "MNH"), (-1, "MNH"), (1, None)])
def test_split_refuses_spare_sites_it_cannot_take(before, split):
    cell = Cell("crawl_bsinv_1", generator.placement.read(BSINV_PLACEMENT).sites + 3)
    with pytest.raises(generator.placement.PlacementError, match="spare sites cannot go before"):
        cell.place(BSINV_PLACEMENT, spare=3, split=split, before=before)


def test_split_inside_diffusion_refused():
    cell = Cell("crawl_bsinv_1", generator.placement.read(BSINV_PLACEMENT).sites + 1)
    with pytest.raises(generator.placement.PlacementError, match="cuts the diffusion"):
        cell.place(BSINV_PLACEMENT, spare=1, split="MND_PRE")
