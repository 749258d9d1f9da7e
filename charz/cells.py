"""Cell descriptions for characterisation"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from charz import logic
from charz.logic import Function, FunctionError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTIONS = Path(__file__).resolve().parent / "cells.toml"
SUPPLIES = ("VDD", "VSS")
WINDOW_RAILS = ("VBH", "VBL")
DEVICE = re.compile(r"^\s*[xmdq]", re.IGNORECASE)


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Register:
    """A flip-flop that stores its data pin on the rising edge of its clock, named as in a Liberty
    ff group"""
    clock: str
    data: str
    output: str
    state: str = "IQ"
    inverse: str = "IQN"


@dataclass(frozen=True)
class Window:
    """The supply window VBL to VBH of a bootstrapped cell, and the tolerance of each rail, all as
    shares of VDD"""
    low: float
    high: float
    tolerance: float

    def rails(self, vdd):
        """VBL and VBH at a VDD"""
        return self.low * vdd, self.high * vdd


@dataclass
class Cell:
    name: str
    ports: list
    area: float
    netlist: Path
    outputs: dict = field(default_factory=dict)
    physical: str = ""
    register: Register = None
    window: Window = None
    nodes: dict = field(default_factory=dict)
    edge_window_ns: float = 0.0

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.supplies and port not in self.outputs]

    @property
    def supplies(self):
        return SUPPLIES + (WINDOW_RAILS if self.window else ())

    def output_rails(self, vdd):
        """Levels of an output's 0 and 1: the window rails of a bootstrapped cell, else VSS and VDD"""
        return self.window.rails(vdd) if self.window else (0.0, vdd)

    def sources(self, vdd):
        """Each supply port with its level at a VDD"""
        found = [("VDD", vdd), ("VSS", 0.0)]
        if self.window:
            low, high = self.window.rails(vdd)
            found += [("VBH", high), ("VBL", low)]
        return found

    def states(self):
        """Every state of the inputs, and of the stored level after them in a flip-flop"""
        return logic.states(self.inputs + ([self.register.state] if self.register else []))


def subckt_ports(netlist, name):
    """Port order of the cell's .subckt line"""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CellError(f"there is no netlist {netlist}; run signoff extract first") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:], text
    raise CellError(f"{netlist} has no .subckt {name}")


def lef_area(lef, name):
    """Area in um2 from the SIZE of the cell's LEF macro"""
    try:
        text = Path(lef).read_text()
    except FileNotFoundError:
        raise CellError(f"there is no LEF {lef}") from None
    macro = re.search(rf"^MACRO {re.escape(name)}\b(.*?)^END {re.escape(name)}\b", text, re.M | re.S)
    if not macro:
        raise CellError(f"{lef} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CellError(f"macro {name} in {lef} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def describe(name, descriptions, netlist, lef, source=DESCRIPTIONS):
    """A cell from its description, its extracted netlist and its LEF"""
    if name not in descriptions:
        raise CellError(f"{name} has no entry in {Path(source).name}")
    entry = descriptions[name]
    unknown = set(entry) - {"outputs", "physical", "ff", "window", "nodes", "edge_window_ns"}
    if unknown:
        raise CellError(f"{name} has unknown keys {sorted(unknown)}")
    ports, text = subckt_ports(netlist, name)
    cell = Cell(name=name, ports=ports, area=lef_area(lef, name), netlist=Path(netlist),
                outputs=dict(entry.get("outputs", {})), physical=entry.get("physical", ""))

    # Read the first edge window of a slow cell
    if "edge_window_ns" in entry:
        value = entry["edge_window_ns"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CellError(f"{name} edge_window_ns is {value!r}, which is no positive number")
        cell.edge_window_ns = float(value)

    # Read the window of a bootstrapped cell
    if "window" in entry:
        cell.window = window_of(name, entry["window"])
    rails = [rail for rail in WINDOW_RAILS if rail in ports]
    if cell.window and len(rails) != len(WINDOW_RAILS):
        raise CellError(f"{name} has a window but no port {', '.join(r for r in WINDOW_RAILS if r not in ports)}")
    if rails and not cell.window:
        raise CellError(f"{name} has port {rails[0]} but no window entry, so its level is unknown")
    if "nodes" in entry:
        if not cell.window:
            raise CellError(f"{name} gives inner nodes at window levels but has no window")
        cell.nodes = nodes_of(name, entry["nodes"], cell)

    # Check the supplies and the physical cells
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CellError(f"{name} has no port {', '.join(missing)}")
    if cell.physical:
        if "ff" in entry:
            raise CellError(f"{name} is a {cell.physical} cell but has an ff entry")
        if cell.physical not in ("tap", "fill"):
            raise CellError(f"{name} is physical '{cell.physical}', neither tap nor fill")
        if cell.outputs or cell.inputs:
            raise CellError(f"{name} is a {cell.physical} cell but has signal pins")
        devices = [line.split()[0] for line in text.splitlines() if DEVICE.match(line)]
        if devices:
            raise CellError(f"{name} is a {cell.physical} cell but its netlist holds {devices[0]}, "
                            "so its leakage would need simulating")
        return cell

    # Check the functions against the ports
    if not cell.outputs:
        raise CellError(f"{name} has no outputs and is not a tap or fill cell")
    if "ff" in entry:
        cell.register = register(name, entry["ff"], cell)
    variables = cell.inputs + ([cell.register.state, cell.register.inverse] if cell.register else [])
    for pin, text in cell.outputs.items():
        if pin not in ports:
            raise CellError(f"{name} has no port {pin}")
        try:
            function = Function(text)
        except FunctionError as error:
            raise CellError(f"{name} pin {pin}: {error}") from None
        strangers = [used for used in function.pins() if used not in variables]
        if strangers:
            raise CellError(f"{name} pin {pin} uses {', '.join(strangers)}, which is no input")
        if cell.register and function.tree != ("pin", cell.register.state):
            raise CellError(f"{name} pin {pin} is '{text}', but the characteriser takes a flip-flop "
                            f"whose one output is {cell.register.state}")
    return cell


def window_of(name, entry):
    """The window of a window entry, which must lie inside VDD / 3 to 2 VDD / 3 with its tolerance"""
    keys = {"low", "high", "tolerance"}
    if not isinstance(entry, dict) or set(entry) != keys:
        raise CellError(f"{name} has a window entry that is not {{ low = SHARE, high = SHARE, tolerance = SHARE }}")
    values = {}
    for key in sorted(keys):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CellError(f"{name} window {key} is {value!r}, which is no number")
        values[key] = float(value)
    window = Window(**values)
    if not 0 < window.tolerance:
        raise CellError(f"{name} window tolerance is {window.tolerance}, which is not positive")
    if window.low - window.tolerance < 1 / 3 or window.high + window.tolerance > 2 / 3:
        raise CellError(f"{name} window {window.low} to {window.high} of VDD, with a tolerance of "
                        f"{window.tolerance}, leaves the bounds VDD / 3 to 2 VDD / 3")
    return window


def nodes_of(name, entry, cell):
    """Inner node levels as functions of the inputs; a node may not be a port"""
    if not isinstance(entry, dict) or not entry:
        raise CellError(f"{name} has a nodes entry that is not a table of node = FUNCTION")
    found = {}
    for node, text in entry.items():
        if node in cell.ports:
            raise CellError(f"{name} node {node} is a port, whose level its source sets")
        try:
            function = Function(str(text))
        except FunctionError as error:
            raise CellError(f"{name} node {node}: {error}") from None
        strangers = [used for used in function.pins() if used not in cell.inputs]
        if strangers:
            raise CellError(f"{name} node {node} uses {', '.join(strangers)}, which is no input")
        found[node] = function
    return found


def window(name, path=DESCRIPTIONS):
    """The supply window of a bootstrapped cell from the description file"""
    entry = read(path).get(name, {})
    if "window" not in entry:
        raise CellError(f"{name} has no window entry in {Path(path).name}")
    return window_of(name, entry["window"])


def register(name, entry, cell):
    """The flip-flop of an ff entry, which must clock one input into the other"""
    if not isinstance(entry, dict) or set(entry) != {"clocked_on", "next_state"}:
        raise CellError(f"{name} has an ff entry that is not {{ clocked_on = PIN, next_state = PIN }}")
    clock, data = entry["clocked_on"], entry["next_state"]
    for key, pin in (("clocked_on", clock), ("next_state", data)):
        if not isinstance(pin, str) or pin not in cell.inputs:
            raise CellError(f"{name} ff {key} is {pin!r}, which is no input; the characteriser takes "
                            "one pin there")
    if clock == data:
        raise CellError(f"{name} ff clocks {clock} into itself")
    others = [pin for pin in cell.inputs if pin not in (clock, data)]
    if others:
        raise CellError(f"{name} has inputs {', '.join(others)} besides its clock and data, "
                        "which the characteriser does not handle in a flip-flop")
    if len(cell.outputs) != 1:
        raise CellError(f"{name} has {len(cell.outputs)} outputs, where the characteriser takes a "
                        "flip-flop with one")
    return Register(clock=clock, data=data, output=next(iter(cell.outputs)))


def read(path=DESCRIPTIONS):
    """Every cell description of a description file"""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CellError(f"there is no description file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path} is not TOML: {error}") from None


def load(names, extracted="build/extracted", lef="build/lef", path=DESCRIPTIONS):
    descriptions = read(path)
    return [describe(name, descriptions, Path(extracted) / f"{name}.spice", Path(lef) / f"{name}.lef", path)
            for name in names]
