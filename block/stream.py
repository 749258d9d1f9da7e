"""crawl_waitline GDS from its DEF"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_TECHNOLOGY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt"


class StreamError(Exception):
    pass


def read(layout, path, options=None):
    try:
        layout.read(str(path), *([options] if options else []))
    except RuntimeError as error:
        raise StreamError(f"{path}: {error}") from None


def read_cells(gds_files):
    """One layout for each cell's GDS, each holding a cell of its file's name."""
    layouts = []
    for path in gds_files:
        path = Path(path)
        if not path.is_file():
            raise StreamError(f"missing cell GDS {path}")
        layout = db.Layout()
        read(layout, path)
        if not layout.has_cell(path.stem):
            raise StreamError(f"{path} has no cell {path.stem}")
        layouts.append(layout)
    return layouts


def stream(def_path, lef_files, gds_files, out, technology=KIT_TECHNOLOGY):
    if not Path(technology).is_file():
        raise StreamError(f"missing technology {technology}")
    for path in [def_path, *lef_files]:
        if not Path(path).is_file():
            raise StreamError(f"missing {path}")

    # Take the kit's LEF and DEF settings and layer map
    kit = db.Technology()
    kit.load(str(technology))
    options = kit.load_layout_options
    config = options.lefdef_config
    config.map_file = str(Path(technology).parent / config.map_file)
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.read_lef_with_def = False

    # Draw every cell from its GDS and none from its LEF
    cells = read_cells(gds_files)
    config.macro_layouts = cells
    config.macro_resolution_mode = 2
    options.lefdef_config = config

    layout = db.Layout()
    read(layout, def_path, options)
    top = layout.top_cells()
    if len(top) != 1:
        raise StreamError(f"{def_path} gives {len(top)} top cells")

    # Refuse a cell that came from anything but its GDS
    drawn = {cell.name for source in cells for cell in source.each_cell()}
    for index in top[0].called_cells():
        name = layout.cell(index).name
        if not name.startswith("VIA_") and name not in drawn:
            raise StreamError(f"cell {name} has no GDS")
    layout.write(str(out))
    return top[0].name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        name = stream(arguments.def_path, arguments.lef, arguments.gds, arguments.out)
    except StreamError as error:
        sys.exit(f"stream: {error}")
    print(f"stream: wrote {name} to {arguments.out}")


if __name__ == "__main__":
    main()
