"""LEF abstracts from the cells' GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from layout import schematic_rules, template

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
WINDOW = {"VBH": "POWER", "VBL": "GROUND"}
CLASSES = {"crawl_tap_1": "CORE WELLTAP", "crawl_fill_1": "CORE SPACER"}
METALS = {"Metal1": ("Metal1", "Metal1.text"), "Metal2": ("Metal2", "Metal2.text")}

# Layers above Metal2 by their names in the kit's technology LEF, bottom up. A cell that draws on
# any of them is blocked on it over its whole area, so that no route crosses a via stack.
UPPER = ["Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


class LefError(Exception):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_schematic(path):
    """The ports of a cell's schematic and its transistors as (nets, w, l) in um, after the rule check."""
    try:
        ports, devices = schematic_rules.check_file(path)
    except schematic_rules.RuleError as error:
        raise LefError(f"{path}: {error}") from None
    return ports, [(nets, w * 1e6, l * 1e6) for _, nets, model, w, l in devices if model in schematic_rules.RATED_LENGTH]


def direction(port, devices):
    on_gate = any(nets[1] == port for nets, _, _ in devices)
    on_diffusion = any(port in (nets[0], nets[2]) for nets, _, _ in devices)
    if port in SUPPLIES or port in WINDOW:
        return "INOUT"
    if on_diffusion:
        return "OUTPUT"
    if on_gate:
        return "INPUT"
    raise LefError(f"port {port} reaches no device")


def rectangles(region):
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        if piece.num_points() != 4 or not db.Polygon(box) == piece:
            raise LefError(f"a non-rectangular piece at {box}")
        yield box


def abstract(name, gds, schematic):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise LefError(f"{gds} has no cell {name}")
    cell = layout.cell(name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise LefError(f"{gds}: {name} has no prBoundary")
    frame = boundary.bbox()
    ports, devices = read_schematic(schematic)

    # Split each metal into the pieces that carry a port's label and the rest
    pins, obstructions = {port: {} for port in ports}, {}
    for metal, (drawing, text) in METALS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS[drawing]))).merged()
        labelled = db.Region()
        for label in cell.shapes(layout.layer(*template.LAYERS[text])).each():
            word = label.text.string
            if word not in pins:
                raise LefError(f"{gds}: label {word} is no port of {schematic}")
            point = label.text.trans.disp
            pieces = region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if pieces.is_empty():
                raise LefError(f"{gds}: label {word} lies on no {metal}")
            pins[word][metal] = pins[word].get(metal, db.Region()) + pieces
            labelled += pieces
        rest = region - labelled
        if not rest.is_empty():
            obstructions[metal] = rest
    for layer in UPPER:
        if not cell.bbox_per_layer(layout.layer(*template.LAYERS[layer])).empty():
            obstructions[layer] = db.Region(frame)

    lines = [f"MACRO {name}", f"  CLASS {CLASSES.get(name, 'CORE')} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(frame.width())} BY {um(frame.height())} ;", "  SYMMETRY X Y ;", f"  SITE {template.SITE_NAME} ;"]
    for port in ports:
        if not pins[port]:
            raise LefError(f"{gds}: port {port} has no label on metal")
        use = SUPPLIES.get(port, WINDOW.get(port, "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction(port, devices)} ;", f"    USE {use} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        gate_area = sum(w * l for nets, w, l in devices if nets[1] == port)
        if gate_area and port not in WINDOW:
            lines.append(f"    ANTENNAGATEAREA {gate_area:.4f} ;")
        lines.append("    PORT")
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in rectangles(region)]
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in rectangles(region)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def header():
    return "# Written by layout/lef.py from the cells' GDS\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"


def site():
    return (header() + f"\nSITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {template.SITE_WIDTH:g} BY {template.HEIGHT:g} ;\nEND {template.SITE_NAME}\n\nEND LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's LEF abstract from its GDS.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--to", default="build/lef")
    args = parser.parse_args(argv)
    target = Path(args.to)
    target.mkdir(parents=True, exist_ok=True)

    # Write the site alone when no cell is named
    if not args.cells:
        (target / "crawl_site.lef").write_text(site())
        print(f"wrote {target / 'crawl_site.lef'}")
    for name in args.cells:
        text = abstract(name, Path(args.gds) / f"{name}.gds", ROOT / "cells" / name / f"{name}.spice")
        (target / f"{name}.lef").write_text(header() + "\n" + text + "\nEND LIBRARY\n")
        print(f"wrote {target / name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
