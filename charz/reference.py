"""Comparison of crawl_inv_1 with the kit's inverter"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from charz import cells, characterise, corners, liberty, measure, spice
from charz.cells import CellError
from charz.corners import CornerError
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = Path(__file__).resolve().parent / "reference.toml"
KIT_CELL = "sg13g2_inv_1"
CRAWL_CELL = "crawl_inv_1"

# Kit Liberty of each of the kit's corners, and the CRAWL corner beside it
KIT_LIBERTY = {"typical": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
BESIDE = {"tt": "typical", "ss": "slow"}


class ComparisonError(Exception):
    pass


def stdcell_folder():
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell"


def kit_cell(extracted="build/extracted"):
    descriptions = tomllib.loads(DESCRIPTION.read_text())
    return cells.describe(KIT_CELL, descriptions, Path(extracted) / f"{KIT_CELL}.spice",
                          stdcell_folder() / "lef" / "sg13g2_stdcell.lef")


def kit_corners():
    return corners.load(DESCRIPTION)


def read_liberty(path):
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise ComparisonError(f"there is no Liberty file {path}") from None


def liberty_cell(library, name):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise ComparisonError(f"the Liberty file has no cell {name}")


def grid_position(index, value, label):
    for position, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(1.0, abs(value)):
            return position
    raise ComparisonError(f"{label} index {list(index)} does not hold {value}")


def figures(library, name, slew, load):
    """Delays, slews, capacitance, leakage and area of a one-input cell at a grid point, in ns, pF and pW"""
    cell = liberty_cell(library, name)
    found = {"area": float(cell["area"]), "leakage": float(cell["cell_leakage_power"])}
    states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    if not states:
        raise ComparisonError(f"{name} has no leakage_power states")
    found["leakage_worst"] = max(states)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    inputs = [pin for pin in pins.values() if str(pin["direction"]).strip('"') == "input"]
    if len(inputs) != 1:
        raise ComparisonError(f"{name} has {len(inputs)} inputs, and the comparison takes one")
    found["capacitance"] = float(inputs[0]["capacitance"])
    timings = [timing for pin in pins.values() for timing in pin.get_groups("timing")]
    if len(timings) != 1:
        raise ComparisonError(f"{name} has {len(timings)} timing arcs, and the comparison takes one")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timings[0].get_group(table)
        row = grid_position(group.get_array("index_1")[0], slew, f"{name} {table} slew")
        column = grid_position(group.get_array("index_2")[0], load, f"{name} {table} load")
        found[table] = float(group.get_array("values")[row][column])
    return found


ROWS = [
    ("Delay, output rising (ps)", "cell_rise", 1000, "{:.0f}"),
    ("Delay, output falling (ps)", "cell_fall", 1000, "{:.0f}"),
    ("Transition, output rising (ps)", "rise_transition", 1000, "{:.0f}"),
    ("Transition, output falling (ps)", "fall_transition", 1000, "{:.0f}"),
    ("Input capacitance (fF)", "capacitance", 1000, "{:.2f}"),
    ("Leakage, mean of states (pW)", "leakage", 1, "{:.3g}"),
    ("Leakage, worst state (pW)", "leakage_worst", 1, "{:.3g}"),
    ("Area (um2)", "area", 1, "{:.2f}"),
]


def table(columns):
    """An RST list table with one column for each cell and corner"""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {heading}" for heading, _ in columns]
    for label, key, scale, form in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(values[key] * scale)}" for _, values in columns]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's comparison of crawl_inv_1 "
                                                 "with the kit's sg13g2_inv_1.")
    parser.add_argument("--out", default="doc/inverter_comparison.rst")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--runs", default="build/reference")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        # Characterise the kit's inverter on the library's own grid at the kit's corners
        cell = kit_cell()
        known = kit_corners()
        results = characterise.characterise([cell], list(known.values()), args.runs, args.workers)
        kit_lib = Path(args.runs) / "lib"
        for corner in known.values():
            liberty.write(kit_lib / f"{KIT_CELL}_{corner.name}.lib", f"{KIT_CELL}_{corner.name}", corner,
                          [results[corner.name, KIT_CELL]], "python3 -m charz.reference")

        # Read both cells' figures at one point of their tables
        slew, load = measure.NOMINAL_SLEW_NS, measure.NOMINAL_LOAD_PF
        crawl = corners.load()
        columns = []
        for name, kit_name in BESIDE.items():
            ours = figures(read_liberty(Path(args.lib) / f"crawl_{name}.lib"), CRAWL_CELL, slew, load)
            theirs = figures(read_liberty(kit_lib / f"{KIT_CELL}_{kit_name}.lib"), KIT_CELL, slew, load)
            corner, kit_corner = crawl[name], known[kit_name]
            columns.append((f"``{CRAWL_CELL}`` {name}, {corner.vdd:g} V, {corner.temp:g} C", ours))
            columns.append((f"``{KIT_CELL}`` {kit_name}, {kit_corner.vdd:g} V, {kit_corner.temp:g} C", theirs))
    except (CellError, CornerError, SimulationError, ComparisonError) as error:
        print(f"charz.reference: {error}", file=sys.stderr)
        return 1

    lines = [f".. Written by python3 -m charz.reference from lib/ and a characterisation of {KIT_CELL}; do not edit",
             "", *table(columns), ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
