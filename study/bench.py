"""Sign-off bench of the leakage study"""

import math
import os
import re
import sys
from pathlib import Path

from charz.cells import CellError
from charz.logic import FunctionError
from charz.spice import SimulationError
from study import leakage
from study.leakage import Setting, StudyError

PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([a-z][a-z0-9_]*)")
NEEDED = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
USAGE = "usage: python3 -m study.bench CELL=PREFIX ..., run by signoff with its SIGNOFF_ variables set"


def pairs(arguments):
    """Cell and figure prefix of each argument CELL=PREFIX"""
    if not arguments:
        raise StudyError(USAGE)
    found = []
    for argument in arguments:
        match = PAIR.fullmatch(argument)
        if not match:
            raise StudyError(f"{argument!r} is not CELL=PREFIX with a lower-case prefix; {USAGE}")
        found.append(match.groups())
    for position, label in ((0, "cell"), (1, "prefix")):
        names = [pair[position] for pair in found]
        if len(set(names)) != len(names):
            raise StudyError(f"a {label} is given twice in {' '.join(arguments)}")
    return found


def number(environment, name):
    try:
        value = float(environment[name])
    except ValueError:
        raise StudyError(f"{name} is {environment[name]!r}, which is no number") from None
    if not math.isfinite(value):
        raise StudyError(f"{name} is {environment[name]!r}, which is no finite number")
    return value


def check_header(path, vdd, temp):
    """The header must set the vdd and temperature that the bench computes with, once each"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read SIGNOFF_HEADER: {error}") from None
    for label, pattern, expected in (("vdd", r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", vdd),
                                     ("temperature", r"^\s*\.temp\s+(\S+)\s*$", temp)):
        found = re.findall(pattern, text, re.M | re.I)
        try:
            values = [float(value) for value in found]
        except ValueError:
            raise StudyError(f"{path} sets the {label} to {found}, which is not a number") from None
        if values != [expected]:
            raise StudyError(f"{path} sets the {label} to {found or 'nothing'}, where the bench was given {expected:g}")


def setting(environment):
    """The corner, the netlist and the run folder that signoff hands to the bench"""
    missing = [name for name in NEEDED if not environment.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set; {USAGE}")
    vdd = number(environment, "SIGNOFF_VDD")
    temp = number(environment, "SIGNOFF_TEMP")
    header = Path(environment["SIGNOFF_HEADER"])
    check_header(header, vdd, temp)
    netlist = Path(environment["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise StudyError(f"SIGNOFF_NETLIST names {netlist}, which is no file")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise StudyError(f"SIGNOFF_DIR names {folder}, which is no folder")
    return Setting(name=environment["SIGNOFF_CORNER"], vdd=vdd, temp=temp, header=header), netlist, folder


def main(argv=None, environment=None):
    argv = sys.argv[1:] if argv is None else argv
    environment = os.environ if environment is None else environment

    # Measure every pair before printing any figure, so that a failure prints none
    found = []
    try:
        chosen = pairs(argv)
        corner, netlist, folder = setting(environment)
        for name, prefix in chosen:
            print(f"leakage bench: {name} at {corner.name}, {corner.vdd:g} V and {corner.temp:g} C", flush=True)
            cell = leakage.crawl_cell(name, netlist)
            figures = leakage.measure_cell(cell, corner, folder / "leakage" / name,
                                           report=lambda line: print(line, flush=True))
            found.append((prefix, figures))
    except (CellError, FunctionError, SimulationError, StudyError) as error:
        print(f"study.bench: {error}", file=sys.stderr)
        return 1

    for prefix, figures in found:
        print(f"{prefix}_agree_pct = {leakage.printed(figures.agreement_pct)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
