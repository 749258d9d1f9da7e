"""Schematic rule check"""

import argparse
import os
import re
import sys
from pathlib import Path

from layout import template

ROOT = Path(__file__).resolve().parent.parent

RATED_LENGTH = {
    "sg13_hv_nmos": template.NMOS_LENGTH_MIN,
    "sg13_hv_pmos": template.PMOS_LENGTH_MIN,
}

# MIM capacitors, allowed in the bootstrapped inverter alone, within the kit's MIM rules
CAPACITOR = "cap_cmim"
CAPACITOR_CELLS = {"crawl_bsinv_1"}
MIM_SIDE_MIN = template.RULES["MIM.a"]        # MIM.a, MIM width
MIM_AREA_MIN = template.RULES["MIM.f"]        # MIM.f, MIM area of one device, um2
MIM_AREA_MAX = template.RULES["MIM.g"]        # MIM.g, MIM area of one device, um2

# Range of the kit's hv models, in um
MODEL_LENGTH_MAX = template.MODEL_LENGTH_MAX
MODEL_FINGER_WIDTH_MIN = template.MODEL_FINGER_WIDTH_MIN
MODEL_FINGER_WIDTH_MAX = template.MODEL_FINGER_WIDTH_MAX

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}

# A number, an optional SPICE scale and an optional metre unit, as in 0.6u, 0.6um, 600n or 6e-7
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?m?")

# Reject sizes of a millimetre or more. SPICE reads a bare 0.6 as 0.6 m, which would pass the
# length rule although the scale suffix was simply forgotten.
LARGEST_SIZE = 1e-3


class RuleError(Exception):
    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


def metres(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def grid_steps(length, bound):
    """A length in metres and a bound in um, both in 5 nm grid steps"""
    return length * 1e6 / template.GRID, round(bound / template.GRID)


def at_least(length, rated):
    # Compare in grid steps, with half a nanometre of slack for float rounding
    steps, limit = grid_steps(length, rated)
    return steps >= limit - 0.1


def at_most(length, bound):
    steps, limit = grid_steps(length, bound)
    return steps <= limit + 0.1


def statements(lines):
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.strip()

        # Skip blanks and comments
        if not text or text.startswith("*"):
            continue

        # Join continuation lines
        if text.startswith("+"):
            if not joined:
                raise RuleError(number, "continuation line with nothing to continue")
            joined[-1][1] += " " + text[1:]
            continue

        joined.append([number, text])
    return joined


def check_device(number, text, cell=None):
    """Check one device line of a cell and return its name, nets, model, w and l in metres."""
    fields = re.sub(r"\s*=\s*", "=", text).split()

    # Check the element letter
    if not fields[0].lower().startswith("x"):
        raise RuleError(number, f"{fields[0]} is not an X device of sg13_hv_nmos or sg13_hv_pmos")

    # Split nets and model from parameters, a capacitor having two nets and a transistor four
    count = next((n for n, field in enumerate(fields) if "=" in field), len(fields))
    positional, parameters = fields[:count], fields[count:]
    named = all("=" in field for field in parameters)
    capacitor = len(positional) == 4 and positional[3].lower() == CAPACITOR
    if capacitor and named:
        return check_capacitor(number, fields[0], positional, parameters, cell)
    if len(positional) != 6 or not named:
        raise RuleError(number, f"{fields[0]} is not 4 nets, a model and key=value parameters")

    # Check the model
    model = positional[5].lower()
    if model not in RATED_LENGTH:
        raise RuleError(number, f"{fields[0]} uses {positional[5]}, not sg13_hv_nmos or sg13_hv_pmos")

    # Check the rated length
    sizes, values = read_sizes(number, fields[0], parameters)
    rated = RATED_LENGTH[model]
    if not at_least(sizes["l"], rated):
        raise RuleError(number, f"{fields[0]} has l={values['l']}, below the rated {rated} um of {model}")

    # Check the models' own range
    if not at_most(sizes["l"], MODEL_LENGTH_MAX):
        raise RuleError(number, f"{fields[0]} has l={values['l']}, above the {MODEL_LENGTH_MAX:g} um that the "
                                f"{model} model covers; draw a longer gate as a series stack")
    fingers = read_fingers(number, fields[0], values)
    finger = sizes["w"] / fingers
    if not at_least(finger, MODEL_FINGER_WIDTH_MIN) or not at_most(finger, MODEL_FINGER_WIDTH_MAX):
        raise RuleError(number, f"{fields[0]} has fingers {finger * 1e6:.6g} um wide, outside the "
                                f"{MODEL_FINGER_WIDTH_MIN:g} to {MODEL_FINGER_WIDTH_MAX:g} um that the {model} model covers")
    return fields[0], positional[1:5], model, sizes["w"], sizes["l"]


def read_fingers(number, name, values):
    """Read ng of a transistor, one finger where it is not given."""
    text = values.get("ng", "1")
    if not re.fullmatch(r"[1-9]\d*", text):
        raise RuleError(number, f"{name} has ng={text}, which is not a whole number of fingers")
    return int(text)


def check_capacitor(number, name, positional, parameters, cell):
    """Check a cap_cmim line against the cells that may hold one and the kit's MIM rules."""
    if cell not in CAPACITOR_CELLS:
        raise RuleError(number, f"{name} is a {CAPACITOR}, which only {', '.join(sorted(CAPACITOR_CELLS))} may hold")
    sizes, values = read_sizes(number, name, parameters)
    for key in ("w", "l"):
        if not at_least(sizes[key], MIM_SIDE_MIN):
            raise RuleError(number, f"{name} has {key}={values[key]}, below the {MIM_SIDE_MIN} um of MIM.a")
    area = sizes["w"] * sizes["l"] * 1e12
    if area < MIM_AREA_MIN - 1e-6:
        raise RuleError(number, f"{name} has an area of {area:.4f} um2, below the {MIM_AREA_MIN} um2 of MIM.f")
    if area > MIM_AREA_MAX + 1e-6:
        raise RuleError(number, f"{name} has an area of {area:.4f} um2, above the {MIM_AREA_MAX} um2 of MIM.g")
    return name, positional[1:3], CAPACITOR, sizes["w"], sizes["l"]


def read_sizes(number, name, parameters):
    """Read w and l of a device line in metres, with the text that gave them."""
    values = {key.lower(): value for key, value in (field.split("=", 1) for field in parameters)}
    sizes = {}
    for key in ("w", "l"):
        if key not in values:
            raise RuleError(number, f"{name} has no {key}=")
        size = metres(values[key])
        if size is None:
            raise RuleError(number, f"{name} has {key}={values[key]}, which is not a number")
        if not 0 < size < LARGEST_SIZE:
            raise RuleError(number, f"{name} has {key}={values[key]}, which is not a plausible size")
        sizes[key] = size
    return sizes, values


def check_file(path):
    """Check a schematic and return its ports and devices."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(None, f"cannot read: {error}")

    subckts = 0
    ports, devices = [], []
    current = None
    number = None
    for number, text in statements(lines):
        fields = text.split()
        keyword = fields[0].lower()

        # Open a subckt
        if keyword == ".subckt":
            if current:
                raise RuleError(number, f".subckt inside {current}")
            if len(fields) < 2:
                raise RuleError(number, ".subckt without a name")
            current, ports = fields[1], fields[2:]
            subckts += 1

        # Close the subckt
        elif keyword == ".ends":
            if not current:
                raise RuleError(number, ".ends without a .subckt")
            if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != current.lower()):
                raise RuleError(number, f"{text} does not close {current}")
            current = None

        # Refuse other control lines
        elif keyword.startswith("."):
            raise RuleError(number, f"{fields[0]} is not allowed in a cell schematic")

        # Check a device
        else:
            if not current:
                raise RuleError(number, "device outside a .subckt")
            devices.append(check_device(number, text, current))

    if current:
        raise RuleError(number, f".subckt {current} has no .ends")
    if not subckts:
        raise RuleError(None, "no .subckt")
    return ports, devices


def cell_schematics():
    if not (ROOT / "cells").is_dir():
        return []
    cells = sorted(folder for folder in (ROOT / "cells").iterdir() if folder.is_dir())
    return [os.path.relpath(folder / f"{folder.name}.spice") for folder in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the devices and gate lengths of cell schematics.")
    parser.add_argument("files", nargs="*", help="schematics; every cells/NAME/NAME.spice by default")
    args = parser.parse_args(argv)
    paths = args.files or cell_schematics()
    if not paths:
        print("FAIL no cell schematics under cells/")
        return 1

    failed = 0
    for path in paths:
        try:
            devices = len(check_file(path)[1])
        except RuleError as error:
            where = path if error.line is None else f"{path}:{error.line}"
            print(f"FAIL {where}: {error}", flush=True)
            failed += 1
            continue
        print(f"checked {path}: {devices} device{'' if devices == 1 else 's'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
