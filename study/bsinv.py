"""Sign-off bench of the bootstrapped inverter"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from charz import cells
from charz.cells import CellError
from charz.logic import Function, FunctionError
from charz.measure import CURRENT_FLOOR, INPUT_FLOOR, LEAKAGE_ABSTOL, LIBRARY_GRID, check_currents, floored, ramp
from charz.spice import SimulationError, read_checked, run
from study.bench import setting
from study.leakage import StudyError

BSINV = "crawl_bsinv_1"
DRIVER = "crawl_buf_1"
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
CAPACITOR = "cap_cmim"

# Load of the first cell besides the second
LOAD_FF = 200

# Junctions are judged for margin at and above this VDD, and for forward current below it
FLOOR_V = 1.0

# Rating of the thick gate oxide
OXIDE_RATING_MV = 3300

# Switching runs, their periods and the buffer's input ramp
FREQUENCIES_HZ = (10e6, 10e3)
PERIODS = 3
INPUT_RAMP_S = 1e-9
FIRST_EDGE_S = 20e-9

# Library cells ahead of the buffer, each chain fed by an ideal edge of its 20 % to 80 % slew in
# ns. The buffer's output stage kicks A past VDD and VSS through its gate-drain capacitance, and
# the kick grows with the speed of the buffer's input edge, so these runs read the oxides on A
# behind the edges that library cells give and behind the fastest slew of the Liberty tables.
CHAINS = (("dly4", ("crawl_dly4_1",), 0.1),
          ("inv_pair", ("crawl_inv_1", "crawl_inv_1"), 0.1),
          ("fastest_slew", (), min(LIBRARY_GRID.slews_ns)))
CHAIN_CELLS = tuple(sorted({name for _, chain, _ in CHAINS for name in chain}))

# Each driven run rises 5 ns after its operating point and falls 20 ns later, which leaves the
# chain and the buffer time to settle and keeps the run short at its fine step
DRIVEN_FIRST_EDGE_S = 5e-9
DRIVEN_FREQUENCY_HZ = 25e6

# Largest time step, as a share of a switching period or of an idle or ramp
STEPS_PER_PERIOD = 100
STEPS_PER_SPAN = 200

# The long idle holds A for IDLE_S after each edge. At ss and -40 C the static path of the first
# cell takes about 100 ms to bring np within SETTLED_V of its operating point, since its keeper
# sees 1 V of reverse body bias and CBP is 60 um long, so the idle lasts twice that. The bench
# refuses an idle that ends before the boost nodes settle.
IDLE_S = 200e-3
SETTLED_V = 1e-3
BOOST_NETS = ("np", "nn", "pre_np", "pre_nn")

# Supply ramps, at the fastest rise and fall that the datasheet allows, with VDD held between them.
# VDD falls ten times slower than it rises, since at ss and -40 C the window-level PMOS, whose NWell
# sits at VDD, let the load cell's inverted node lag a falling VBH.
RAMP_UP_S = 1e-3
RAMP_DOWN_S = 10e-3
RAMP_HOLD_S = 1e-3
RAMP_TAIL_S = 0.1e-3

# The transients keep the kit's cap_cmim, whose 55 mOhm series resistor stops the operating point
# of two cells in series from converging at the characteriser's abstol of 1e-16, or at 1e-15. It
# converged at 1e-14, and at 1e-16 with a plain capacitor in place of each cap_cmim, so the
# transients run at 1e-14. The operating points leave the capacitors out, since they carry no
# current at DC, and keep the characteriser's abstol. They solve with KLU. With ngspice's default
# solver the operating point with A at VDD failed at tt and 3.25 V, even from nodesets at the
# solution of a looser abstol, and KLU solves it directly.
TRANSIENT_OPTIONS = "method=gear trtol=1 reltol=1e-4 abstol=1e-14"
OPERATING_OPTIONS = f"abstol={LEAKAGE_ABSTOL:g} klu"

# The driven runs take steps of at most 2 ps, since A's overshoot lasts tens of picoseconds, and
# converge currents to ngspice's default abstol of 1e-12. At 1e-14 a source's current did not
# settle at such steps, and a run on a cell with CBN joined to drive stopped within its first
# nanosecond with a time step too small, with the default solver or KLU, with gear or trap, and
# with steps of 1, 2 or 5 ps. At tt, 3.26 V and 25 C, where both tolerances ran, every junction
# and oxide reading of the three runs agreed within 0.1 mV. They print every 0.1 ns, and ngspice
# still writes each step. With a print step of 2 ps, ngspice began with steps of 0.02 ps, and two
# runs at tt and -40 C stopped there, at abstol 1e-14.
DRIVEN_STEP_S = 2e-12
DRIVEN_PRINT_S = 0.1e-9
DRIVEN_OPTIONS = "method=gear trtol=1 reltol=1e-4 abstol=1e-12"

# Runs at once; each ngspice run has one thread
WORKERS = 2

FIGURES = ("junction_margin_mv", "ramp_forward_pa", "oxide_margin_mv", "driven_oxide_margin_mv", "boost_pct",
           "hold_pct", "window_input_ratio")


class BenchError(Exception):
    pass


# Netlists

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str

    def model(self):
        return "sg13_hv_nmos" if self.kind == "n" else "sg13_hv_pmos"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple
    nets: frozenset


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped"""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """Ports, transistors and MIM capacitors of one flat subcircuit"""
    lines = cards(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines {name} {len(starts)} times, where the bench needs it once")
    fields = lines[starts[0]].split()
    ports = tuple(fields[2:])
    devices, capacitors, nets = [], [], set(ports)
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and nodes and nodes[-1] in MODELS:
            if len(nodes) != 5:
                raise BenchError(f"{name}: {words[0]} has {len(nodes) - 1} terminals, not drain, gate, source and body")
            devices.append(Device(words[0].lower(), MODELS[nodes[-1]], *nodes[:4]))
            nets.update(nodes[:4])
        elif words[0][0] in "xX" and nodes and nodes[-1] == CAPACITOR:
            capacitors.append((words[0].lower(), *nodes[:2]))
            nets.update(nodes[:2])
        elif words[0][0] in "xXmM":
            raise BenchError(f"{name}: {words[0]} is a {nodes[-1] if nodes else 'device'}, which the bench does not "
                             "know; it takes a flat netlist of hv transistors and cap_cmim")
        elif words[0][0] in "cCrR":
            nets.update(nodes[:2])
    else:
        raise BenchError(f"the netlist never ends {name}")
    if not devices:
        raise BenchError(f"{name} holds no transistor")
    return Subcircuit(name, ports, tuple(devices), tuple(capacitors), frozenset(nets))


def without_capacitors(text, names=(CAPACITOR,)):
    """The netlist with every MIM capacitor left out, for operating points"""
    kept = []
    dropping = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = [word for word in stripped.split() if "=" not in word]
        dropping = bool(words) and words[0][0] in "xX" and words[-1] in names
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


# The bench circuit

@dataclass(frozen=True)
class Instance:
    """One placed cell: its name in the deck and the deck's node on each of its ports"""
    name: str
    cell: Subcircuit
    ports: dict

    def node(self, net):
        """The deck's name for a net of the cell"""
        if net in self.ports:
            return self.ports[net].lower()
        return f"{self.name}.{net}".lower()

    def card(self):
        return f"{self.name} {' '.join(self.ports[port] for port in self.cell.ports)} {self.cell.name}"

    def body_current(self, device):
        return f"@n.{self.name}.{device.name}.n{device.model()}[ibe]"


def instances(bsinv, driver, buffered=True):
    """The buffer, the first cell and the load cell, each on its own supplies"""
    found = []
    if buffered:
        found.append(Instance("x0", driver, ports_of(driver, {"A": "in", "X": "a", "VDD": "vdd0", "VSS": "vss0"})))
    for index, (a, y) in enumerate((("a", "y1"), ("load", "y2")), 1):
        found.append(Instance(f"x{index}", bsinv, ports_of(bsinv, {
            "A": a, "Y": y, "VDD": f"vdd{index}", "VSS": f"vss{index}", "VBH": f"vbh{index}", "VBL": f"vbl{index}"})))
    return found


def chain_cards(run, chain_cells):
    """The library cells ahead of the buffer, from the source's node to the buffer's input, on the
    buffer's supplies"""
    cards_found = []
    for index, name in enumerate(run.chain, 1):
        cell = chain_cells.get(name)
        if cell is None:
            raise BenchError(f"{run.name} needs {name} ahead of the buffer, and the bench was given no such cell")
        outputs = [port for port in cell.ports if port not in ("A", "VDD", "VSS")]
        if len(outputs) != 1:
            raise BenchError(f"{name} has ports {' '.join(cell.ports)}, where the bench expects A, one output, "
                             "VDD and VSS")
        nodes = ports_of(cell, {"A": "source" if index == 1 else f"chain{index - 1}",
                                outputs[0]: "in" if index == len(run.chain) else f"chain{index}",
                                "VDD": "vdd0", "VSS": "vss0"})
        cards_found.append(f"xc{index} {' '.join(nodes[port] for port in cell.ports)} {name}")
    return cards_found


def bench_cells(text, planned):
    """crawl_bsinv_1, its driver and each library cell that the planned runs put ahead of the
    driver, read from the netlist's text"""
    bsinv, driver = subcircuit(text, BSINV), subcircuit(text, DRIVER)
    return bsinv, driver, {name: subcircuit(text, name) for item in planned for name in item.chain}


def ports_of(cell, wanted):
    if set(cell.ports) != set(wanted):
        raise BenchError(f"{cell.name} has ports {' '.join(cell.ports)}, where the bench expects {' '.join(wanted)}")
    return dict(wanted)


def state_levels(a_high, vbl, vbh):
    """Level of each inner net of crawl_bsinv_1 and of Y with A high or low, from the cell's
    description for the characteriser"""
    try:
        entry = cells.read()[BSINV]
        functions = {net: Function(str(text)) for net, text in entry["nodes"].items()}
        functions["Y"] = Function(entry["outputs"]["Y"])
    except (KeyError, FunctionError) as error:
        raise BenchError(f"the description of {BSINV} gives no level of {error}") from None
    return {net: vbh if function.value({"A": int(a_high)}) else vbl for net, function in functions.items()}


def nodesets(parts, a_high, vdd, vbl, vbh):
    """Nodesets of every inner net of all cells from the logic state, so that the operating point
    of two cells in series converges"""
    values = {}
    for part in parts:
        if part.cell.name == DRIVER:
            if "mid" not in part.cell.nets:
                raise BenchError(f"{DRIVER} has no net mid, so the bench can't set its state")
            values[part.node("mid")] = 0 if a_high else vdd
            continue
        high = a_high if part.name == "x1" else not a_high
        for net, level in state_levels(high, vbl, vbh).items():
            if net != "Y" and net not in part.cell.nets:
                raise BenchError(f"{part.cell.name} has no net {net}, so the bench can't set its state")
            values[part.node(net)] = level
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def probes(parts):
    """Vectors that the bench reads from every run: each net of the two bootstrapped cells, each
    supply, and each transistor's body current"""
    voltages, currents = {"a", "y1", "y2"}, []
    for part in parts:
        if part.cell.name != BSINV:
            continue
        for device in part.cell.devices:
            voltages.update(part.node(net) for net in (device.drain, device.gate, device.source, device.body))
            currents.append(part.body_current(device))
    return sorted(voltages), currents


def check_covered(parts, voltages):
    """Every diffusion of the two bootstrapped cells must be on the node list"""
    listed = set(voltages)
    for part in parts:
        if part.cell.name != BSINV:
            continue
        for device in part.cell.devices:
            for role, net in (("drain", device.drain), ("source", device.source), ("body", device.body)):
                if part.node(net) not in listed:
                    raise BenchError(f"the node list leaves out the {role} {net} of {device.name} in {part.name}")


# Decks

@dataclass(frozen=True)
class Run:
    """One ngspice run of the bench"""
    name: str
    kind: str
    a_high: bool = False
    level: str = ""
    frequency: float = 0.0
    skew: tuple = (0.0, 0.0)
    ramps: tuple = (RAMP_UP_S, RAMP_DOWN_S)
    hold: float = RAMP_HOLD_S
    chain: tuple = ()
    first_edge: float = FIRST_EDGE_S
    edge: float = INPUT_RAMP_S
    periods: int = PERIODS

    @property
    def buffered(self):
        return self.kind != "op"


def runs(window, ramps=(RAMP_UP_S, RAMP_DOWN_S), hold=RAMP_HOLD_S):
    found = [Run(f"switch_{label}", "switch", frequency=frequency)
             for frequency, label in zip(FREQUENCIES_HZ, ("10MHz", "10kHz"))]
    found += [Run(f"driven_{label}", "driven", frequency=DRIVEN_FREQUENCY_HZ, chain=chain,
                  first_edge=DRIVEN_FIRST_EDGE_S, edge=ramp(slew) * 1e-9, periods=1)
              for label, chain, slew in CHAINS]
    found.append(Run("idle", "idle"))
    found += [Run(f"op_{level.lower()}", "op", a_high=level in ("VBH", "VDD"), level=level)
              for level in ("VSS", "VBL", "VBH", "VDD")]
    skews = {"": (0.0, 0.0), "_vbl_up": (window.tolerance, 0.0), "_vbl_down": (-window.tolerance, 0.0),
             "_vbh_up": (0.0, window.tolerance), "_vbh_down": (0.0, -window.tolerance)}
    for state, a_high in (("a_low", False), ("a_high", True)):
        found += [Run(f"ramp_{state}{label}", "ramp", a_high=a_high, skew=skew, ramps=ramps, hold=hold)
                  for label, skew in skews.items()]
    return found


def ramp_shares(window, skew):
    """VBL and VBH as shares of VDD, which must keep VSS <= VBL <= VBH <= VDD"""
    low, high = window.low + skew[0], window.high + skew[1]
    if not 0 <= low <= high <= 1:
        raise BenchError(f"a window of {low:g} to {high:g} of VDD breaks VSS <= VBL <= VBH <= VDD")
    return low, high


def ramp_moments(ramps, hold):
    """Start and end of the rise, the hold, the fall and the tail of a supply ramp"""
    up, down = ramps
    if not (up > 0 and down > 0 and hold >= 0):
        raise BenchError(f"a supply ramp of {up:g} s up, {hold:g} s held and {down:g} s down is no ramp")
    return (0, up, up + hold, up + hold + down, up + hold + down + RAMP_TAIL_S)


def ramp_points(vdd, share, run):
    """A ramp from 0 to the share of VDD, a hold and a ramp back"""
    moments = ramp_moments(run.ramps, run.hold)
    levels = (0, share * vdd, share * vdd, 0, 0)
    return "pwl(" + " ".join(f"{moment:.9g} {level:.9g}" for moment, level in zip(moments, levels)) + ")"


def input_source(run, vdd, vbl, vbh):
    """The ideal source at the buffer's input, or at A where an operating point has no buffer"""
    if run.kind == "op":
        return f"{ {'VSS': 0, 'VBL': vbl, 'VBH': vbh, 'VDD': vdd}[run.level]:.9g}"
    if run.kind == "ramp":
        return ramp_points(vdd, 1.0, run) if run.a_high else "0"
    if run.kind == "idle":
        up, down = FIRST_EDGE_S, FIRST_EDGE_S + IDLE_S
        return (f"pwl(0 0 {up:.9g} 0 {up + INPUT_RAMP_S:.9g} {vdd:.9g} {down:.9g} {vdd:.9g} "
                f"{down + INPUT_RAMP_S:.9g} 0)")
    period = 1 / run.frequency
    return (f"pulse(0 {vdd:.9g} {run.first_edge:.9g} {run.edge:.9g} {run.edge:.9g} "
            f"{period / 2 - run.edge:.9g} {period:.9g})")


def steps(run):
    """Print step and largest step of a transient, which ngspice would otherwise cap at its print step"""
    if run.kind == "switch":
        largest = 1 / run.frequency / STEPS_PER_PERIOD
    elif run.kind == "driven":
        return DRIVEN_PRINT_S, DRIVEN_STEP_S
    else:
        largest = (IDLE_S if run.kind == "idle" else min(run.ramps)) / STEPS_PER_SPAN
    return largest, largest


def stop_time(run):
    if run.kind in ("switch", "driven"):
        return run.first_edge + run.periods / run.frequency
    if run.kind == "idle":
        return FIRST_EDGE_S + 2 * IDLE_S
    return ramp_moments(run.ramps, run.hold)[-1]


def deck(run, corner, netlist, bsinv, driver, window, chain_cells=None):
    """The deck of one run, and the vectors that it writes. chain_cells maps the name of each
    library cell that a driven run puts ahead of the buffer to its subcircuit."""
    vdd = corner.vdd
    vbl, vbh = window.rails(vdd)
    parts = instances(bsinv, driver, run.buffered)
    voltages, currents = probes(parts)
    check_covered(parts, voltages)
    lines = [f"* {BSINV} bench at {corner.name}, {corner.temp:g} C: {run.name}", *corner.preamble(netlist)]
    options = {"op": OPERATING_OPTIONS, "driven": DRIVEN_OPTIONS}.get(run.kind, TRANSIENT_OPTIONS)
    lines.append(f".option {options}")

    # Feed each cell from its own supplies
    low, high = ramp_shares(window, run.skew)
    for index in range(0 if run.buffered else 1, 3):
        if run.kind == "ramp":
            lines.append(f"v_vdd{index} vdd{index} 0 {ramp_points(vdd, 1.0, run)}")
        else:
            lines.append(f"v_vdd{index} vdd{index} 0 {vdd:.9g}")
        lines.append(f"v_vss{index} vss{index} 0 0")
        if index:
            for rail, share, level in (("vbl", low, vbl), ("vbh", high, vbh)):
                value = ramp_points(vdd, share, run) if run.kind == "ramp" else f"{level:.9g}"
                lines.append(f"v_{rail}{index} {rail}{index} 0 {value}")

    # Place the cells, with the load behind a zero-volt source that reads Y's current
    source = "source" if run.chain else "in" if run.buffered else "a"
    lines.append(f"v_{'in' if run.buffered else 'a'} {source} 0 {input_source(run, vdd, vbl, vbh)}")
    lines += chain_cards(run, chain_cells or {})
    lines += [part.card() for part in parts]
    lines += ["v_y1 y1 load 0", f"c_load load 0 {LOAD_FF}f"]
    if run.kind != "ramp":
        lines.append(nodesets(parts, run.a_high, vdd, vbl, vbh))

    # Save the probes and the supply currents, then write them
    sources = [f"i(v_{name}{index})" for index in range(0 if run.buffered else 1, 3)
               for name in ("vdd", "vss", "vbh", "vbl") if index or name in ("vdd", "vss")]
    sources += ["i(v_y1)"] + ([] if run.buffered else ["i(v_a)"])
    saved = [f"v({node})" for node in voltages] + sources + currents
    written = [f"v({node})" for node in voltages] + sources + [f"i({name})" for name in currents]
    analysis = "op" if run.kind == "op" else "tran {1:.6g} {0:.9g} 0 {2:.6g}".format(stop_time(run), *steps(run))
    lines += [".control", "set filetype=binary", *(f"save {name}" for name in saved), analysis,
              "write run.raw", ".endc", ".end", ""]
    return "\n".join(lines), written


# Waveforms

def read_raw(path, names):
    """The named vectors of an ngspice binary raw file, each as an array"""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise BenchError(f"{path}: garbled variable line {line.strip()!r}")
            variables.append(parts[1].lower())
            continue
        listing = line.startswith("Variables:")
        if ":" in line and not listing:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: the header gives no variable or point count") from None
    if fields.get("Flags") != "real" or count != len(variables) or points < 1:
        raise BenchError(f"{path}: the header lists {len(variables)} of {count} variables over {points} points, "
                         f"flags {fields.get('Flags')!r}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes of values, where {count} variables over {points} points "
                         f"take {8 * count * points}")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not a finite number")
    columns = {name: table[:, index] for index, name in enumerate(variables)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise BenchError(f"{path} lacks {len(missing)} vectors, among them {', '.join(missing[:3])}")
    found = {name.lower(): columns[name.lower()] for name in names}
    if "time" in columns:
        found["time"] = columns["time"]
        if numpy.any(numpy.diff(found["time"]) <= 0):
            raise BenchError(f"{path}: time does not rise from point to point")
    return found


def read_log(folder):
    """A run's log, refused where it shows a failed or fallback solve"""
    path = Path(folder) / "run.log"
    try:
        text = read_checked(folder)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    if "no. of data rows" not in text.lower() and "binary raw file" not in text.lower():
        raise BenchError(f"{path} shows no finished analysis")
    return text


# Figures of one run

@dataclass(frozen=True)
class Reading:
    """A value and where the bench found it"""
    value: float
    where: str


def least(readings, value=lambda reading: reading.value):
    """The least reading, the first of them on a tie"""
    readings = list(readings)
    if not readings:
        raise BenchError("there is nothing to take the least of")
    return min(readings, key=value)


def greatest(readings, value=lambda reading: reading.value):
    """The greatest reading, the first of them on a tie"""
    readings = list(readings)
    if not readings:
        raise BenchError("there is nothing to take the greatest of")
    return max(readings, key=value)


def printed(value):
    """A figure as the bench prints it for signoff"""
    return f"{value:.6g}"


def moment(waves, index):
    return f" at {waves['time'][index] * 1e6:.6g} us" if "time" in waves else ""


def junction_margins(waves, parts, label):
    """Least reverse bias in V of each diffusion of the cells while VDD is at or above the floor"""
    found = []
    for part in parts:
        alive = waves[f"v({part.node('VDD')})"] >= FLOOR_V
        if not numpy.any(alive):
            continue
        for device in part.cell.devices:
            body = waves[f"v({part.node(device.body)})"]
            for net in (device.drain, device.source):
                level = waves[f"v({part.node(net)})"]
                margin = numpy.where(alive, level - body if device.kind == "n" else body - level, numpy.inf)
                index = int(numpy.argmin(margin))
                found.append(Reading(float(margin[index]), f"{net} of {device.name} in {part.name}, {label}"
                                                           f"{moment(waves, index)}"))
    return found


def oxide_peaks(waves, parts, label):
    """Largest voltage in V across each gate oxide of the cells, to source, drain and body"""
    found = []
    for part in parts:
        for device in part.cell.devices:
            gate = waves[f"v({part.node(device.gate)})"]
            for role, net in (("source", device.source), ("drain", device.drain), ("body", device.body)):
                across = numpy.abs(gate - waves[f"v({part.node(net)})"])
                index = int(numpy.argmax(across))
                found.append(Reading(float(across[index]), f"gate to {role} of {device.name} in {part.name}, "
                                                            f"{label}{moment(waves, index)}"))
    return found


def forward_currents(waves, parts, label):
    """Largest forward junction current in A of each transistor of the cells while VDD is below
    the floor. The kit's PSP gives a PMOS's body current ibe with the sign of an NMOS's, so ibe is
    positive for a forward junction of either kind."""
    found = []
    for part in parts:
        dead = waves[f"v({part.node('VDD')})"] < FLOOR_V
        if not numpy.any(dead):
            continue
        for device in part.cell.devices:
            forward = numpy.where(dead, waves[f"i({part.body_current(device)})"], -numpy.inf)
            index = int(numpy.argmax(forward))
            found.append(Reading(float(forward[index]), f"{device.name} in {part.name}, {label}{moment(waves, index)}"))
    return found


def crossings(times, values, level):
    """Moments where the values cross the level, each with its direction, +1 rising"""
    found = []
    above = values >= level
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        first, second = values[index], values[index + 1]
        share = (level - first) / (second - first)
        found.append((float(times[index] + share * (times[index + 1] - times[index])), 1 if second > first else -1))
    return found


def at(times, values, moment_s):
    return float(numpy.interp(moment_s, times, values))


def boosts(waves, part, vbl, vbh, vdd, label):
    """Excursion of each boost node beyond the window, as a share of it in %, where the first
    cell's Y crosses the window's middle after each edge of A: NP above VBH where A rises and Y
    falls, NN below VBL where A falls and Y rises. An edge after which Y does not cross before
    A's next edge, or before the run ends, counts as no boost, since the cell did not switch."""
    times, output, driven = waves["time"], waves[f"v({part.node('Y')})"], waves[f"v({part.node('A')})"]
    width = vbh - vbl
    inputs = crossings(times, driven, vdd / 2)
    if not inputs:
        raise BenchError(f"{label}: A of {part.name} never crosses half of VDD, so no edge can be read")
    outputs = crossings(times, output, (vbl + vbh) / 2)
    ends = [moment_s for moment_s, _ in inputs[1:]] + [float(times[-1])]
    found = []
    for (start, sense), end in zip(inputs, ends):
        net, excursion = ("np", lambda level: level - vbh) if sense > 0 else ("nn", lambda level: vbl - level)
        verb = "falls" if sense > 0 else "rises"
        moments = [moment_s for moment_s, direction in outputs if direction == -sense and start < moment_s <= end]
        if not moments:
            found.append(Reading(0.0, f"{net} of {part.name}, {label}: Y never {verb} "
                                      f"through the window's middle between {start * 1e6:.6g} and {end * 1e6:.6g} us, "
                                      "so no boost counts"))
            continue
        level = at(times, waves[f"v({part.node(net)})"], moments[0])
        found.append(Reading(excursion(level) / width * 100,
                             f"{net} of {part.name} where Y {verb}, {label} at {moments[0] * 1e6:.6g} us"))
    return found


def hold_shares(levels, vbl, vbh):
    """Distance of each Y from the window's middle, toward its expected rail, as a share of half
    the window in %. levels maps a label to Y's level and whether Y should be high."""
    middle, half = (vbl + vbh) / 2, (vbh - vbl) / 2
    return [Reading(((level - middle) if high else (middle - level)) / half * 100, label)
            for label, (level, high) in levels.items()]


def supply_power(values, index, rails):
    """Power in W that a cell's supplies deliver, from the currents of its sources"""
    return -sum(rails[name] * values[f"i(v_{name}{index})"] for name in rails)


def window_ratios(powers):
    """Supply power with A at each window level over that with A at the rail beside it"""
    found = []
    for window_level, rail_level in (("VBL", "VSS"), ("VBH", "VDD")):
        rail = powers[rail_level]
        if not rail > 0:
            raise BenchError(f"the first cell draws {rail:.4g} W with A at {rail_level}, so no ratio can be formed")
        found.append(Reading(powers[window_level] / rail,
                             f"A at {window_level} ({powers[window_level]:.4g} W) against {rail_level} ({rail:.4g} W)"))
    return found


def check_settled(waves, parts, moments, operating, label):
    """The boost nodes must have reached their operating points by the end of each idle"""
    for moment_s, state in moments:
        for part in parts:
            for net in BOOST_NETS:
                node = f"v({part.node(net)})"
                level = at(waves["time"], waves[node], moment_s)
                settled = operating[state][node]
                if abs(level - settled) > SETTLED_V:
                    raise BenchError(f"{label}: {net} of {part.name} sits at {level:.4f} V at "
                                     f"{moment_s * 1e3:g} ms, {abs(level - settled) * 1e3:.1f} mV from its operating "
                                     f"point, so the idle of {IDLE_S * 1e3:g} ms is too short")


# One corner and temperature

@dataclass
class Outcome:
    margins: list = field(default_factory=list)
    forward: list = field(default_factory=list)
    oxide: list = field(default_factory=list)
    boost: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    ratios: list = field(default_factory=list)
    driven_oxide: list = field(default_factory=list)


def simulate(job):
    """Run one deck in its folder and return its checked log"""
    folder, text = job
    try:
        run(folder, text)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    return read_log(folder)


def measure(corner, netlist, folder, report=print):
    """Every figure of the bench at one corner and temperature"""
    start = time.time()
    folder = Path(folder)
    try:
        window = cells.window(BSINV)
        text = Path(netlist).read_text()
    except (CellError, OSError) as error:
        raise BenchError(str(error)) from None
    planned = runs(window)
    bsinv, driver, chain_cells = bench_cells(text, planned)
    vbl, vbh = window.rails(corner.vdd)

    # Write the netlist for the operating points
    folder.mkdir(parents=True, exist_ok=True)
    dc_netlist = folder / "cells_dc.spice"
    dc_netlist.write_text(without_capacitors(text))

    # Run every deck, two at a time
    jobs, saved = [], {}
    for item in planned:
        used = dc_netlist if item.kind == "op" else netlist
        body, saved[item.name] = deck(item, corner, used, bsinv, driver, window, chain_cells)
        jobs.append((folder / item.name, body))
    report(f"bsinv bench: {len(jobs)} runs at {corner.name}, {corner.vdd:g} V and {corner.temp:g} C")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for item, _ in zip(planned, pool.map(simulate, jobs)):
            report(f"bsinv bench: {item.name} done after {time.time() - start:.1f} s")

    # Read every run's waveforms
    outcome = Outcome()
    operating = {}
    for item in planned:
        parts = instances(bsinv, driver, item.buffered)[-2:]
        waves = read_raw(folder / item.name / "run.raw", saved[item.name])
        label = item.name
        outcome.margins += junction_margins(waves, parts, label)
        oxide = oxide_peaks(waves, parts, label)
        outcome.oxide += oxide
        if item.kind == "driven":
            outcome.driven_oxide += oxide
            worst = greatest(oxide)
            report(f"bsinv bench: {item.name} oxide margin {oxide_margin_mv(worst):.6g} mV, from {worst.where}")
        if item.kind == "ramp":
            outcome.forward += forward_currents(waves, parts, label)
        if item.kind == "switch":
            outcome.boost += boosts(waves, parts[0], vbl, vbh, corner.vdd, label)
        if item.kind == "op":
            values = {name: float(vector[0]) for name, vector in waves.items()}
            operating[item.level] = values
            outcome.hold += hold_shares(op_outputs(values, item), vbl, vbh)
            check_cell_currents(values, item.name)
        if item.kind == "idle":
            idle = (item, parts, waves)

    # Check the idle against the operating points, then read Y at its ends
    item, parts, waves = idle
    ends = [(FIRST_EDGE_S + IDLE_S, "VDD"), (FIRST_EDGE_S + 2 * IDLE_S, "VSS")]
    check_settled(waves, parts, ends, operating, item.name)
    for moment_s, state in ends:
        high = state == "VSS"
        levels = {f"Y of {part.name} at the end of the idle with A at {state}":
                  (at(waves["time"], waves[f"v({part.node('Y')})"], moment_s), high if part.name == "x1" else not high)
                  for part in parts}
        outcome.hold += hold_shares(levels, vbl, vbh)

    # Compare the supply power at window and rail levels of A
    rails = {"vdd": corner.vdd, "vbh": vbh, "vbl": vbl, "vss": 0.0}
    powers = {level: supply_power(values, 1, rails) for level, values in operating.items()}
    outcome.ratios = window_ratios(powers)
    report(f"bsinv bench: {corner.name} at {corner.temp:g} C measured in {time.time() - start:.1f} s")
    return outcome


def op_outputs(values, item):
    high = item.level in ("VSS", "VBL")
    return {f"Y of x1 at the operating point with A at {item.level}": (values["v(y1)"], high),
            f"Y of x2 at the operating point with A at {item.level}": (values["v(y2)"], not high)}


def check_cell_currents(values, label):
    """The currents into the first cell at an operating point must sum to zero"""
    currents = {name: -values[f"i(v_{name}1)"] for name in ("vdd", "vss", "vbh", "vbl")}
    currents["a"] = -values["i(v_a)"]
    currents["y"] = -values["i(v_y1)"]
    floored_currents = {name: floored(value, INPUT_FLOOR if name == "a" else CURRENT_FLOOR)
                        for name, value in currents.items()}
    try:
        check_currents(floored_currents, f"{label}: first cell")
    except SimulationError as error:
        raise BenchError(str(error)) from None


def oxide_margin_mv(reading):
    """The rating less the voltage of an oxide reading, in mV"""
    return OXIDE_RATING_MV - reading.value * 1e3


def figures(outcome, report=print):
    """The seven figures, each with where it was found"""
    margin = least(outcome.margins)
    forward = greatest(outcome.forward)
    oxide = greatest(outcome.oxide)
    driven = greatest(outcome.driven_oxide)
    boost = least(outcome.boost)
    hold = least(outcome.hold)
    ratio = greatest(outcome.ratios)
    found = {
        "junction_margin_mv": (margin.value * 1e3, margin.where),
        "ramp_forward_pa": (forward.value * 1e12, forward.where),
        "oxide_margin_mv": (oxide_margin_mv(oxide), oxide.where),
        "driven_oxide_margin_mv": (oxide_margin_mv(driven), driven.where),
        "boost_pct": (boost.value, boost.where),
        "hold_pct": (hold.value, hold.where),
        "window_input_ratio": (ratio.value, ratio.where),
    }
    for name, (value, where) in found.items():
        report(f"bsinv bench: {name.replace('_', ' ')} {value:.6g}, from {where}")
    return {name: value for name, (value, _) in found.items()}


def main(environment=None):
    environment = os.environ if environment is None else environment
    start = time.time()
    try:
        corner, netlist, folder = setting(environment)
        found = figures(measure(corner, netlist, folder / "bsinv", report=lambda line: print(line, flush=True)))
    except (BenchError, StudyError, SimulationError, CellError) as error:
        print(f"study.bsinv: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = found[name]
        if not math.isfinite(value):
            print(f"study.bsinv: {name} came out as {value}", file=sys.stderr)
            return 1
        print(f"{name} = {printed(value)}")
    print(f"bsinv bench: done in {time.time() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
