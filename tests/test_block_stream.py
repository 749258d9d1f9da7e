"""Block stream tests"""

from pathlib import Path

import klayout.db as db
import pytest

from block import stream
from layout import generator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
TECH_LEF = Path(stream.KIT_TECHNOLOGY).parents[3] / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LEFS = [TECH_LEF, ROOT / "lef" / "crawl_site.lef", ROOT / "lef" / "crawl_inv_1.lef", ROOT / "lef" / "crawl_tap_1.lef"]


@pytest.fixture
def cells(tmp_path):
    paths = []
    for name in ("crawl_inv_1", "crawl_tap_1"):
        print(f"drawing {name}")
        path = tmp_path / f"{name}.gds"
        generator.build(name).write(path)
        paths.append(path)
    return paths


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return [] if index is None else list(cell.begin_shapes_rec(index).each())


def test_cells_come_from_their_gds(cells, tmp_path):
    out = tmp_path / "probe.gds"
    assert stream.stream(CASES / "two_cells.def", LEFS, cells, out) == "probe_block"
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("probe_block")
    assert len(shapes(layout, layout.cell("crawl_inv_1"), (1, 0))) == 2
    labels = [item.shape().text.string for item in shapes(layout, top, (10, 25))]
    assert labels == ["in"]


def test_cell_without_gds_refused(cells, tmp_path):
    with pytest.raises(stream.StreamError, match="crawl_tap_1 has no GDS"):
        stream.stream(CASES / "two_cells.def", LEFS, cells[:1], tmp_path / "probe.gds")


def test_gds_without_its_cell_refused(cells, tmp_path):
    renamed = tmp_path / "crawl_fill_1.gds"
    renamed.write_bytes(cells[0].read_bytes())
    with pytest.raises(stream.StreamError, match="has no cell crawl_fill_1"):
        stream.stream(CASES / "two_cells.def", LEFS, [*cells, renamed], tmp_path / "probe.gds")


def test_missing_inputs_refused(cells, tmp_path):
    with pytest.raises(stream.StreamError, match="missing"):
        stream.stream(CASES / "absent.def", LEFS, cells, tmp_path / "probe.gds")
    with pytest.raises(stream.StreamError, match="missing cell GDS"):
        stream.stream(CASES / "two_cells.def", LEFS, [tmp_path / "absent.gds"], tmp_path / "probe.gds")
    with pytest.raises(stream.StreamError, match="missing technology"):
        stream.stream(CASES / "two_cells.def", LEFS, cells, tmp_path / "probe.gds", technology=tmp_path / "nokit.lyt")


def test_garbled_def_refused(cells, tmp_path):
    with pytest.raises(stream.StreamError):
        stream.stream(CASES / "garbled.def", LEFS, cells, tmp_path / "probe.gds")
