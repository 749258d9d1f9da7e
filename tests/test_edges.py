"""Cell edge tests"""

import pytest

from layout import generator, template
from layout.generator import Cell, EdgeError
from layout.template import RULES

TOP = template.HEIGHT


def bare(sites=2):
    """A cell with rails and wells and no pSD."""
    return Cell("crawl_probe", sites, implant=False)


@pytest.mark.parametrize("name", ["crawl_inv_1", "crawl_buf_1", "crawl_tie_1", "crawl_dly4_1", "crawl_tap_1", "crawl_fill_1"])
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
