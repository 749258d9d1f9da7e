"""Cell edge tests"""

import pytest

from layout import generator, template
from layout.generator import Cell, EdgeError
from layout.template import RULES

TOP = template.HEIGHT


def bare(sites=2):
    """A cell with rails and wells and no pSD."""
    return Cell("crawl_probe", sites, implant=False)


@pytest.mark.parametrize("name", ["crawl_inv_1", "crawl_buf_1", "crawl_tie_1", "crawl_tap_1", "crawl_fill_1"])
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
