"""LEF writer tests"""

from pathlib import Path

import klayout.db as db
import pytest

from layout import generator, lef, template

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "crawl_inv_1" / "crawl_inv_1.spice"


@pytest.fixture
def inverter(tmp_path):
    path = tmp_path / "crawl_inv_1.gds"
    generator.build("crawl_inv_1").write(path)
    return path


def edit(path, change):
    """Apply change to the inverter's top cell and write it back."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell("crawl_inv_1"))
    layout.write(str(path))
    return path


def test_inverter_pins(inverter):
    text = lef.abstract("crawl_inv_1", inverter, SCHEMATIC)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.92 BY 5.04 ;" in text
    assert "ANTENNAGATEAREA 1.2800 ;" in text


def test_matches_committed(inverter):
    committed = (ROOT / "lef" / "crawl_inv_1.lef").read_text()
    assert lef.header() + "\n" + lef.abstract("crawl_inv_1", inverter, SCHEMATIC) + "\nEND LIBRARY\n" == committed


def test_label_that_is_no_port(inverter):
    edit(inverter, lambda layout, cell: cell.shapes(layout.layer(*template.LAYERS["Metal1.text"])).insert(db.Text("B", 960, 0)))
    with pytest.raises(lef.LefError, match="label B is no port"):
        lef.abstract("crawl_inv_1", inverter, SCHEMATIC)


def test_label_off_metal(inverter):
    edit(inverter, lambda layout, cell: cell.shapes(layout.layer(*template.LAYERS["Metal1.text"])).insert(db.Text("A", 100, 3000)))
    with pytest.raises(lef.LefError, match="label A lies on no Metal1"):
        lef.abstract("crawl_inv_1", inverter, SCHEMATIC)


def test_port_without_label(inverter):
    def drop_y(layout, cell):
        shapes = cell.shapes(layout.layer(*template.LAYERS["Metal1.text"]))
        for shape in [shape for shape in shapes.each() if shape.text.string == "Y"]:
            shapes.erase(shape)

    edit(inverter, drop_y)
    with pytest.raises(lef.LefError, match="port Y has no label"):
        lef.abstract("crawl_inv_1", inverter, SCHEMATIC)


def test_missing_boundary(inverter):
    edit(inverter, lambda layout, cell: cell.clear(layout.layer(*template.LAYERS["prBoundary"])))
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.abstract("crawl_inv_1", inverter, SCHEMATIC)


def test_missing_cell(inverter):
    with pytest.raises(lef.LefError, match="has no cell crawl_buf_1"):
        lef.abstract("crawl_buf_1", inverter, SCHEMATIC)


def test_schematic_without_subckt(tmp_path, inverter):
    schematic = tmp_path / "broken.spice"
    schematic.write_text("* no subcircuit\n")
    with pytest.raises(lef.LefError, match="no .subckt"):
        lef.abstract("crawl_inv_1", inverter, schematic)


def test_schematic_with_short_gate(inverter):
    schematic = ROOT / "tests" / "cases" / "schematic_rules" / "nmos_short.spice"
    with pytest.raises(lef.LefError, match="below the rated 0.6 um"):
        lef.abstract("crawl_inv_1", inverter, schematic)


# The bootstrapped inverter's window pins and its blocked upper layers

BSINV = ROOT / "cells" / "crawl_bsinv_1" / "crawl_bsinv_1.spice"


@pytest.fixture(scope="module")
def bootstrapped(tmp_path_factory):
    path = tmp_path_factory.mktemp("bsinv") / "crawl_bsinv_1.gds"
    generator.build("crawl_bsinv_1").write(path)
    return lef.abstract("crawl_bsinv_1", path, BSINV)


def pin(text, name):
    return text.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]


def test_bsinv_blocks_every_upper_layer(bootstrapped):
    obstruction = bootstrapped.split("  OBS\n", 1)[1]
    size = bootstrapped.split("SIZE ", 1)[1].split(" ;", 1)[0].split(" BY ")
    for layer in lef.UPPER:
        print(f"OBS on {layer} over {size[0]} by {size[1]} um")
        assert f"    LAYER {layer} ;\n      RECT 0 0 {size[0]} {size[1]} ;\n" in obstruction


def test_bsinv_window_pins(bootstrapped):
    for name, use in (("VBH", "POWER"), ("VBL", "GROUND")):
        text = pin(bootstrapped, name)
        print(f"{name}: {use}, {text.count('RECT')} rectangles")
        assert f"USE {use} ;" in text and "DIRECTION INOUT ;" in text
        assert "ANTENNAGATEAREA" not in text and "SHAPE ABUTMENT" not in text
    assert "ANTENNAGATEAREA 1.9300 ;" in pin(bootstrapped, "A")


def test_bsinv_matches_committed(bootstrapped):
    committed = (ROOT / "lef" / "crawl_bsinv_1.lef").read_text()
    assert lef.header() + "\n" + bootstrapped + "\nEND LIBRARY\n" == committed


def reaching_tracks(cell, name):
    """The Metal2 tracks on which a Via1 lands inside a pin and a wire runs clear to the top or bottom edge."""
    nm = generator.nm
    metal1 = db.Region(cell.top.begin_shapes_rec(cell.layers["Metal1"])).merged()
    metal2 = db.Region(cell.top.begin_shapes_rec(cell.layers["Metal2"])).merged()
    label = next(one.text.trans.disp for one in cell.top.shapes(cell.layers["Metal1.text"]).each() if one.text.string == name)
    pin = metal1.interacting(db.Region(db.Box(label, label).enlarged(1, 1)))
    half_x, half_y = template.RULES["V1.a"] / 2 + template.RULES["V1.c"], template.RULES["V1.a"] / 2 + template.RULES["V1.c1"]
    found = []
    for n in range(cell.sites):
        x = generator.track(n)
        for step in range(int(template.HEIGHT / template.GRID)):
            y = step * template.GRID
            if not (db.Region(db.Box(nm(x - half_x), nm(y - half_y), nm(x + half_x), nm(y + half_y))) - pin).is_empty():
                continue
            wires = [db.Box(nm(x - 0.1), nm(y), nm(x + 0.1), nm(template.HEIGHT)), db.Box(nm(x - 0.1), 0, nm(x + 0.1), nm(y))]
            if any(metal2.interacting(db.Region(wire).sized(nm(template.RULES["Mn.b"]) - 1)).is_empty() for wire in wires):
                found.append(n)
                break
    return found


def test_bsinv_pins_reached_on_metal2():
    cell = generator.build("crawl_bsinv_1")
    for name, least in (("A", 1), ("Y", 1), ("VBH", 40), ("VBL", 40)):
        tracks = reaching_tracks(cell, name)
        print(f"{name}: reached on {len(tracks)} Metal2 tracks from {tracks[:1]} to {tracks[-1:]}")
        assert len(tracks) >= least


def test_inverter_blocks_no_upper_layer(inverter):
    text = lef.abstract("crawl_inv_1", inverter, SCHEMATIC)
    assert not any(f"LAYER {layer} ;" in text for layer in lef.UPPER)


def test_site():
    assert "SIZE 0.48 BY 5.04 ;" in lef.site()
