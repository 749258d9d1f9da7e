"""Comparison of the CRAWL cells with the kit's"""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from charz import cells, characterise, corners, liberty, measure, spice
from charz.cells import CellError
from charz.corners import CornerError
from charz.liberty import LibertyError
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = Path(__file__).resolve().parent / "reference.toml"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CRAWL_PREFIX = "crawl_"
KIT_PREFIX = "sg13g2_"

# Kit Liberty of each of the kit's corners, and the CRAWL corner beside it
KIT_LIBERTY = {"typical": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
BESIDE = {"tt": "typical", "ss": "slow"}


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    crawl: str
    kit: tuple

    def kit_label(self):
        return " and ".join(f"``{name}``" for name in self.kit)


def stdcell_folder():
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell"


def load_description(path=DESCRIPTION):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ComparisonError(f"there is no description file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ComparisonError(f"{path} is not TOML: {error}") from None


def pairs(description, source=DESCRIPTION):
    """The [[pair]] entries of a description, with their names checked"""
    entries = description.get("pair", [])
    if not entries:
        raise ComparisonError(f"{Path(source).name} has no [[pair]]")
    found = []
    for entry in entries:
        unknown = set(entry) - {"crawl", "kit"}
        if unknown:
            raise ComparisonError(f"a [[pair]] in {Path(source).name} has unknown keys {sorted(unknown)}")
        crawl, kit = entry.get("crawl"), entry.get("kit")
        if isinstance(kit, str):
            kit = [kit]
        if not isinstance(crawl, str) or not isinstance(kit, list) or not kit \
                or not all(isinstance(name, str) for name in kit):
            raise ComparisonError(f"a [[pair]] in {Path(source).name} needs a crawl cell and a list of kit cells")

        # Refuse names that no Liberty file could hold, and pairs given the wrong way round
        for name, prefix in [(crawl, CRAWL_PREFIX)] + [(name, KIT_PREFIX) for name in kit]:
            side = "CRAWL" if prefix == CRAWL_PREFIX else "kit"
            if not NAME.fullmatch(name):
                raise ComparisonError(f"a [[pair]] in {Path(source).name} gives {name!r} as a {side} cell, "
                                      "which is no cell name")
            if not name.startswith(prefix):
                raise ComparisonError(f"a [[pair]] in {Path(source).name} gives {name} as a {side} cell, "
                                      f"but {side} cells begin with {prefix}")
        if len(set(kit)) != len(kit):
            raise ComparisonError(f"the pair of {crawl} names a kit cell twice")
        if crawl in [pair.crawl for pair in found]:
            raise ComparisonError(f"{crawl} is in two pairs")
        found.append(Pair(crawl, tuple(kit)))
    return found


def kit_names(chosen):
    """Every kit cell of the pairs, once each, in order"""
    return list(dict.fromkeys(name for pair in chosen for name in pair.kit))


def kit_cell(name, extracted="build/extracted", description=DESCRIPTION):
    return cells.describe(name, load_description(description), Path(extracted) / f"{name}.spice",
                          stdcell_folder() / "lef" / "sg13g2_stdcell.lef", description)


def kit_corners(description=DESCRIPTION):
    return corners.load(description)


def check_kit_liberty(names, path):
    """Each named cell must be in the kit's own Liberty file"""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ComparisonError(f"there is no Liberty file {path}") from None
    for name in names:
        if not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.M):
            raise ComparisonError(f"the kit's {Path(path).name} has no cell {name}")


def liberty_cell(library, name, source="the Liberty file"):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise ComparisonError(f"{source} has no cell {name}")


def liberty_inputs(cell):
    return [pin for pin in cell.get_groups("pin") if str(pin["direction"]).strip('"') == "input"]


def check_kinds(pair, crawl_cell, described):
    """A pair joins cells that all have inputs, or cells that have none"""
    timed = bool(liberty_inputs(crawl_cell))
    for cell in described:
        if bool(cell.inputs) != timed:
            raise ComparisonError(f"{pair.crawl} {'has' if timed else 'has no'} inputs and {cell.name} "
                                  f"{'has' if cell.inputs else 'has no'} inputs, so they cannot be compared")
    if timed and len(described) > 1:
        raise ComparisonError(f"{pair.crawl} is compared with {len(described)} kit cells, which is done "
                              "only for cells without inputs")


def grid_position(index, value, label):
    for position, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(1.0, abs(value)):
            return position
    raise ComparisonError(f"{label} index {list(index)} does not hold {value}")


def figures(library, name, slew, load, source="the Liberty file"):
    """Area and leakage of a cell, with delays, slews and capacitance at a grid point if it has an input,
    in um2, pW, ns and pF"""
    cell = liberty_cell(library, name, source)
    found = {"area": float(cell["area"]), "leakage": float(cell["cell_leakage_power"])}

    # Take the single state of a cell without inputs from its cell_leakage_power
    states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    found["leakage_worst"] = max(states) if states else found["leakage"]

    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    inputs = liberty_inputs(cell)
    timings = [timing for pin in pins.values() for timing in pin.get_groups("timing")]
    if not inputs and not timings:
        return found

    # Read the one arc of a timed cell
    if not states:
        raise ComparisonError(f"{name} has no leakage_power states")
    if len(inputs) != 1:
        raise ComparisonError(f"{name} has {len(inputs)} inputs, and the comparison takes one")
    found["capacitance"] = float(inputs[0]["capacitance"])
    if len(timings) != 1:
        raise ComparisonError(f"{name} has {len(timings)} timing arcs, and the comparison takes one")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timings[0].get_group(table)
        row = grid_position(group.get_array("index_1")[0], slew, f"{name} {table} slew")
        column = grid_position(group.get_array("index_2")[0], load, f"{name} {table} load")
        found[table] = float(group.get_array("values")[row][column])
    return found


def together(parts):
    """Area and leakage of several cells without inputs, summed"""
    return {key: sum(part[key] for part in parts) for key in ("area", "leakage", "leakage_worst")}


TIMED_ROWS = [
    ("Delay, output rising (ps)", "cell_rise", 1000, "{:.0f}"),
    ("Delay, output falling (ps)", "cell_fall", 1000, "{:.0f}"),
    ("Transition, output rising (ps)", "rise_transition", 1000, "{:.0f}"),
    ("Transition, output falling (ps)", "fall_transition", 1000, "{:.0f}"),
    ("Input capacitance (fF)", "capacitance", 1000, "{:.2f}"),
    ("Leakage, mean of states (pW)", "leakage", 1, "{:.3g}"),
    ("Leakage, worst state (pW)", "leakage_worst", 1, "{:.3g}"),
    ("Area (um2)", "area", 1, "{:.2f}"),
]

# A cell without inputs has one state, so its mean and worst leakage are the same
UNTIMED_ROWS = [
    ("Leakage (pW)", "leakage", 1, "{:.3g}"),
    ("Area (um2)", "area", 1, "{:.2f}"),
]


def table(title, columns):
    """An RST list table with one column for each cell and corner"""
    rows = TIMED_ROWS if all("cell_rise" in values for _, values in columns) else UNTIMED_ROWS
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {heading}" for heading, _ in columns]
    for label, key, scale, form in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(values[key] * scale)}" for _, values in columns]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's comparison of each CRAWL logic cell "
                                                 "with the kit's nearest cells.")
    parser.add_argument("--out", default="doc/kit_comparison.rst")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--description", default=str(DESCRIPTION))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/reference")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m charz.reference", *argv])

    try:
        # Check the pairs against both libraries before any simulation
        description = load_description(args.description)
        chosen = pairs(description, args.description)
        known = kit_corners(args.description)
        missing = [name for name in BESIDE.values() if name not in known]
        if missing:
            raise ComparisonError(f"{Path(args.description).name} has no corner {', '.join(missing)}")
        crawl_libraries = {}
        for name in BESIDE:
            path = Path(args.lib) / f"crawl_{name}.lib"
            crawl_libraries[name] = liberty.read(path), path
        for kit_name in BESIDE.values():
            check_kit_liberty(kit_names(chosen), stdcell_folder() / "lib" / KIT_LIBERTY[kit_name])
        described = {name: kit_cell(name, args.extracted, args.description) for name in kit_names(chosen)}
        for pair in chosen:
            found = [liberty_cell(library, pair.crawl, path) for library, path in crawl_libraries.values()]
            check_kinds(pair, found[0], [described[name] for name in pair.kit])

        # Characterise the kit's cells on the library's own grid at the kit's corners
        print(f"comparing {len(chosen)} CRAWL cells with {len(described)} kit cells")
        results = characterise.characterise(list(described.values()), list(known.values()), args.runs,
                                            args.workers)
        kit_lib = Path(args.runs) / "lib"
        for corner in known.values():
            path = kit_lib / f"sg13g2_reference_{corner.name}.lib"
            liberty.write(path, f"sg13g2_reference_{corner.name}", corner,
                          [results[corner.name, name] for name in described], "python3 -m charz.reference")
            print(f"wrote {path}")

        # Read each pair's figures at one point of their tables
        slew, load = measure.NOMINAL_SLEW_NS, measure.NOMINAL_LOAD_PF
        crawl_corners = corners.load()
        kit_libraries = {name: liberty.read(kit_lib / f"sg13g2_reference_{name}.lib") for name in BESIDE.values()}
        tables = []
        for pair in chosen:
            columns = []
            for name, kit_name in BESIDE.items():
                library, path = crawl_libraries[name]
                ours = figures(library, pair.crawl, slew, load, path)
                parts = [figures(kit_libraries[kit_name], part, slew, load) for part in pair.kit]
                theirs = parts[0] if len(parts) == 1 else together(parts)
                corner, kit_corner = crawl_corners[name], known[kit_name]
                columns.append((f"``{pair.crawl}`` {name}, {corner.vdd:g} V, {corner.temp:g} C", ours))
                columns.append((f"{pair.kit_label()} {kit_name}, {kit_corner.vdd:g} V, {kit_corner.temp:g} C",
                                theirs))
            tables.append((f"``{pair.crawl}`` beside {pair.kit_label()}", columns))
    except (CellError, CornerError, LibertyError, SimulationError, ComparisonError) as error:
        print(f"charz.reference: {error}", file=sys.stderr)
        return 1

    # Write the tables, with a word on any leakage below the characteriser's floor
    lines = [f".. Written by {command}, from {args.lib}/ and a characterisation of the kit's cells; do not edit", ""]
    for title, columns in tables:
        lines += [*table(title, columns), ""]
    if any(values["leakage"] == 0 for _, columns in tables for _, values in columns):
        floor = measure.CURRENT_FLOOR * 1e15
        lines += [f"A leakage of 0 means that every supply current of the cell was under {floor:g} fA, "
                  "the smallest current that the characteriser reports.", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
