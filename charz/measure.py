"""Decks and measurements of one cell"""

from dataclasses import dataclass, field
from pathlib import Path

from charz import logic
from charz.spice import SimulationError, results, run

# Table grid, input slew from 20 % to 80 % in ns and load in pF
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOADS_PF = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)

# Point of the pin capacitance, also the Verilog view's delay point
NOMINAL_SLEW_NS = 0.1
NOMINAL_LOAD_PF = 0.01


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple
    loads_pf: tuple
    point: tuple = (NOMINAL_SLEW_NS, NOMINAL_LOAD_PF)

    def __post_init__(self):
        for name, index in (("slew", self.slews_ns), ("load", self.loads_pf)):
            if not index or min(index) <= 0 or list(index) != sorted(set(index)):
                raise ValueError(f"the {name} index {index} is not positive and rising")
        if self.point[0] not in self.slews_ns or self.point[1] not in self.loads_pf:
            raise ValueError(f"the capacitance point {self.point} is not on the grid")


LIBRARY_GRID = Grid(SLEWS_NS, LOADS_PF)

# Slew thresholds as shares of the swing; a straight ramp crosses them in 0.6 of its length
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An edge's window ends when every output lies this close to its rail, as a share of VDD. The
# charge still missing at the end is this share of the load's, so a looser figure would take
# a few percent off the internal energy at the largest load.
SETTLED = 1e-4

# An edge's first window is twice the slowest input ramp, and it may double this many times
WINDOW_TRIES = 6

# Leakage numerics and their tolerances
LEAKAGE_ABSTOL = 1e-16
DEFAULT_GMIN = 1e-12
CURRENT_SUM_SHARE = 0.01
REPEAT_SHARE = 0.01

# A port current under the leakage run's absolute tolerance is solver noise, so it counts as
# zero. The floor stays at this value in the repeat run too, so that both runs round alike.
CURRENT_FLOOR = LEAKAGE_ABSTOL

# An input reaches only gates, yet ngspice reports up to 2.4e-16 A into the input of
# crawl_bsinv_1 held by a source, at any abstol, and no supply returns it. An input current up to
# two rounding steps of a double at 1 A therefore counts as zero.
INPUT_FLOOR = 2.0 ** -51

EDGE_START_NS = 0.1

# Transient accuracy. A tenth of the default truncation tolerance keeps every delay and slew
# within 1 ps of a run with twenty times finer steps, where the defaults missed slews by 6 ps.
TRANSIENT_OPTIONS = "method=trap reltol=1e-5 trtol=1"
STEPS_PER_WINDOW = 400


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    when: dict = None
    timing_type: str = "combinational"
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_energy: list = field(default_factory=list)
    fall_energy: list = field(default_factory=list)
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    window_ns: float = 0.0
    grid: Grid = LIBRARY_GRID


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")


def ramp(slew):
    """Length in ns of a straight ramp with this 20 % to 80 % slew"""
    return slew / (SLEW_HIGH - SLEW_LOW)


def node(index, pin):
    return f"p{index}_{pin.lower()}"


def instance(cell, index, levels, moving=None, load=None, moving_start=0):
    """One copy of the cell with its own supply, with fixed inputs on their own sources"""
    lines = [f"v_vdd_{index} {node(index, 'VDD')} 0 {{vdd}}",
             f"v_vss_{index} {node(index, 'VSS')} 0 0"]
    if cell.window:
        lines += [f"v_vbh_{index} {node(index, 'VBH')} 0 {{{cell.window.high}*vdd}}",
                  f"v_vbl_{index} {node(index, 'VBL')} 0 {{{cell.window.low}*vdd}}"]
    for pin in cell.inputs:
        if pin != moving:
            lines.append(f"v_{pin.lower()}_{index} {node(index, pin)} 0 {{{levels[pin]}*vdd}}")
    lines.append(f"x_{index} {' '.join(node(index, port) for port in cell.ports)} {cell.name}")

    # Lead the operating point of a bootstrapped cell to its state, where plain stepping fails
    if cell.nodes:
        start = {pin: (moving_start if pin == moving else levels[pin]) for pin in cell.inputs}
        for name, function in cell.nodes.items():
            share = cell.window.high if function.value(start) else cell.window.low
            lines.append(f".nodeset v(x_{index}.{name})={{{share}*vdd}}")
    if load is not None:
        lines.append(f"c_{index} {node(index, load[0])} 0 {load[1]}p")
    return lines


def header(cell, corner, title, options):
    """Title, preamble and options of a deck. The corner may be any object with a name and a
    preamble, such as the leakage study's sign-off setting."""
    return "\n".join([
        f"* {cell.name} at {corner.name}: {title}",
        *corner.preamble(cell.netlist),
        f".option {options}",
        "",
    ])


# Timing, energy and capacitance of one arc

def arc_deck(cell, corner, pin, output, sides, sense, window_ns, grid=LIBRARY_GRID, falling_first=False, edges=2):
    """Deck with one instance for each side state, slew and load, and its result names. The input
    rises and then falls, or falls and then rises, and the deck measures its first edges."""
    vdd = corner.vdd
    bottom, top = cell.output_rails(vdd)
    swing = top - bottom
    rails = [supply.lower() for supply, _ in cell.sources(vdd) if supply != "VSS"]
    first = EDGE_START_NS
    second = first + window_ns
    stop = second + window_ns if edges == 2 else second
    start_level, end_level = ("{vdd}", "0") if falling_first else ("0", "{vdd}")
    directions = ("fall", "rise") if falling_first else ("rise", "fall")
    lines = [header(cell, corner, f"arc {pin} to {output}", TRANSIENT_OPTIONS)]
    names = []
    points = []
    for side in sides:
        for slew in grid.slews_ns:
            for load in grid.loads_pf:
                index = len(points)
                points.append((side, slew, load))
                length = ramp(slew)
                moving = node(index, pin)
                out = node(index, output)
                lines += instance(cell, index, side, moving=pin, load=(output, load),
                                  moving_start=int(falling_first))
                lines.append(f"v_{pin.lower()}_{index} {moving} 0 pwl(0 {start_level} {first}n {start_level} "
                             f"{first + length:.6g}n {end_level} {second}n {end_level} {second + length:.6g}n {start_level})")

                # Measure the edges of the input
                for edge, (start, end, direction) in enumerate(
                        [(first, second, directions[0]), (second, stop, directions[1])][:edges], 1):
                    out_direction = direction if sense == "positive_unate" else \
                        ("fall" if direction == "rise" else "rise")
                    low, high = bottom + SLEW_LOW * swing, bottom + SLEW_HIGH * swing
                    trig, targ = (low, high) if out_direction == "rise" else (high, low)
                    lines += [
                        f".meas tran d{edge}_{index} trig v({moving}) val={vdd / 2:g} td={start}n "
                        f"{direction}=1 targ v({out}) val={bottom + swing / 2:g} td={start}n {out_direction}=1",
                        f".meas tran s{edge}_{index} trig v({out}) val={trig:g} td={start}n {out_direction}=1 "
                        f"targ v({out}) val={targ:g} td={start}n {out_direction}=1",
                        f".meas tran b{edge}_{index} find v({out}) at={start}n",
                        f".meas tran v{edge}_{index} find v({out}) at={end:.6g}n",
                        *[f".meas tran e{edge}_{index}_{rail} integ i(v_{rail}_{index}) from={start}n to={end:.6g}n"
                          for rail in rails],
                        f".meas tran q{edge}_{index} integ i(v_{pin.lower()}_{index}) from={start}n to={end:.6g}n",
                    ]
                    names += [f"{kind}{edge}_{index}" for kind in "dsbvq"]
                    names += [f"e{edge}_{index}_{rail}" for rail in rails]
    largest_step = window_ns / STEPS_PER_WINDOW
    # Run one step past the last measure, which ngspice refuses as out of interval when it falls
    # on the final time point after rounding
    lines += [f".tran {largest_step / 10:.6g}n {stop + largest_step:.6g}n 0 {largest_step:.6g}n", ".end", ""]
    return "\n".join(lines), names, points


def check_start(values, points, sense, rails, label):
    """Every output must start at the rail that the arc's sense gives"""
    bottom, top = rails
    rail = bottom if sense == "positive_unate" else top
    for index, (side, slew, load) in enumerate(points):
        level = values[f"b1_{index}"]
        if abs(level - rail) > 0.1 * (top - bottom):
            raise SimulationError(f"{label}: with {logic.condition(side) or 'no side input'} the output starts "
                                  f"at {level:.3g} V, where a {sense.replace('_', ' ')} arc starts at {rail:g} V")


def settled(values, points, sense, rails):
    """Whether every output starts and ends each edge at its rail"""
    bottom, top = rails
    for index in range(len(points)):
        before_rise = bottom if sense == "positive_unate" else top
        after_rise = bottom + top - before_rise
        for name, rail in ((f"b1_{index}", before_rise), (f"v1_{index}", after_rise),
                           (f"b2_{index}", after_rise), (f"v2_{index}", before_rise)):
            if abs(values[name] - rail) > SETTLED * top:
                return False
    return True


def measure_arc(cell, corner, pin, output, sides, sense, folder, grid=LIBRARY_GRID):
    """Tables of one arc for each side state, growing the edge window until outputs settle. A
    bootstrapped cell's boost nodes take microseconds to return into the window after an edge, so
    each of its input edges starts from its own operating point, in a deck of its own."""
    window = max(2 * max(grid.slews_ns) / (SLEW_HIGH - SLEW_LOW), cell.edge_window_ns)
    rails = cell.output_rails(corner.vdd)
    label = f"{cell.name} {pin} to {output}"
    for attempt in range(WINDOW_TRIES):
        if cell.nodes:
            runs = [edge_run(cell, corner, pin, output, sides, sense, window, grid, Path(folder) / name, falling)
                    for name, falling in (("rise", False), ("fall", True))]
        else:
            deck, names, points = arc_deck(cell, corner, pin, output, sides, sense, window, grid)
            runs = [(run(folder, deck), names, points, sense, Path(folder), lambda name: name)]
        levels = {}
        for log, names, points, start_sense, where, rename in runs:
            found = results(log, [name for name in names if name[0] in "bv"], f"{where}/run.log: ")
            check_start(found, points, start_sense, rails, f"{where}/run.log: {label}")
            levels.update({rename(name): value for name, value in found.items()})
        if settled(levels, points, sense, rails):
            values = {}
            for log, names, points, start_sense, where, rename in runs:
                values.update({rename(name): value for name, value in results(log, names, f"{where}/run.log: ").items()})
            return per_side(values, points, sides, sense, cell.sources(corner.vdd), window, pin, output, grid)
        window *= 2
    raise SimulationError(f"{cell.name} {pin} to {output} at {corner.name}: outputs did not settle "
                          f"within {WINDOW_TRIES} windows, the last of {window / 2:g} ns")


def edge_run(cell, corner, pin, output, sides, sense, window, grid, folder, falling_first):
    """The log of a deck that measures one input edge from its operating point, with its result
    names, its points, the sense by which its output starts, and how its names map onto the edges
    of a two-edge deck"""
    deck, names, points = arc_deck(cell, corner, pin, output, sides, sense, window, grid, falling_first, edges=1)
    start_sense = ("negative_unate" if sense == "positive_unate" else "positive_unate") if falling_first else sense
    return run(folder, deck), names, points, start_sense, Path(folder), second_edge if falling_first else (lambda name: name)


def second_edge(name):
    """The name of a first-edge result as the second edge's, as in d1_4 to d2_4"""
    if name[1] != "1":
        raise ValueError(f"{name} is not a first-edge result")
    return f"{name[0]}2{name[2:]}"


def per_side(values, points, sides, sense, sources, window, pin, output, grid=LIBRARY_GRID):
    """Split the results into one arc for each side state, in SI units. The sources are each
    supply port with its level, and the output swings between the lowest and highest of those
    that are not VDD, or between VSS and VDD where there are no others."""
    levels = dict(sources)
    vdd = levels["VDD"]
    bottom, top = (levels["VBL"], levels["VBH"]) if "VBH" in levels else (0.0, vdd)
    arcs = []
    count = len(grid.slews_ns) * len(grid.loads_pf)
    for number, side in enumerate(sides):
        arc = Arc(pin=pin, output=output, sense=sense, when=side, window_ns=window, grid=grid)
        for table in TABLES:
            setattr(arc, table, [[0.0] * len(grid.loads_pf) for _ in grid.slews_ns])
        for row, slew in enumerate(grid.slews_ns):
            for column, load in enumerate(grid.loads_pf):
                index = number * count + row * len(grid.loads_pf) + column
                supplied = [-sum(level * values[f"e{edge}_{index}_{supply.lower()}"]
                                 for supply, level in sources if supply != "VSS") for edge in (1, 2)]
                charge = [-values[f"q1_{index}"], values[f"q2_{index}"]]

                # Map input edges to output edges
                rising_edge = 1 if sense == "positive_unate" else 2
                falling_edge = 3 - rising_edge
                arc.cell_rise[row][column] = values[f"d{rising_edge}_{index}"]
                arc.cell_fall[row][column] = values[f"d{falling_edge}_{index}"]
                arc.rise_transition[row][column] = values[f"s{rising_edge}_{index}"]
                arc.fall_transition[row][column] = values[f"s{falling_edge}_{index}"]

                # Take the load's charge out at the rail that gives it on the rising output and that
                # takes it back on the falling one, so the pair leaves out the load's C w2 in all
                charge_moved = load * 1e-12 * (top - bottom)
                arc.rise_energy[row][column] = supplied[rising_edge - 1] - charge_moved * top
                arc.fall_energy[row][column] = supplied[falling_edge - 1] + charge_moved * bottom

                if (slew, load) == grid.point:
                    if min(charge) <= 0:
                        raise SimulationError(f"{pin} took a charge of the wrong sign: {charge} C")
                    arc.rise_capacitance = charge[0] / vdd
                    arc.fall_capacitance = charge[1] / vdd
        arcs.append(arc)
    return arcs


def slowest(arcs):
    """One arc whose every table entry is that of its slowest side state"""
    grid = arcs[0].grid
    merged = Arc(pin=arcs[0].pin, output=arcs[0].output, sense=arcs[0].sense,
                 window_ns=max(arc.window_ns for arc in arcs), grid=grid)
    for table in TABLES:
        # Rank by the delay of the same edge, so that a transition comes from the state that set the delay
        ranking = table if table.endswith("energy") else ("cell_rise" if "rise" in table else "cell_fall")
        setattr(merged, table, [
            [getattr(max(arcs, key=lambda arc: getattr(arc, ranking)[row][column]), table)[row][column]
             for column in range(len(grid.loads_pf))]
            for row in range(len(grid.slews_ns))])
    merged.rise_capacitance = max(arc.rise_capacitance for arc in arcs)
    merged.fall_capacitance = max(arc.fall_capacitance for arc in arcs)
    return merged


# Leakage

# Models that carry no direct current, which an operating point may leave out
OPEN_AT_DC = ("cap_cmim",)


def direct_current_copy(netlist, path):
    """Write the netlist without the devices of OPEN_AT_DC and return its path. The kit's
    cap_cmim puts 55 mohm in series with its plate, and at 2 V the rounding of a double in that
    resistor already carries more than 1e-16 A, so no operating point of a cell with one
    converges at the leakage runs' abstol. The capacitor passes no direct current, so the
    operating point without it is the same."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {netlist}: {error}") from None
    kept = []
    dropping = False
    for line in lines:
        fields = line.split()
        if line.lstrip().startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = bool(fields) and fields[0][0].lower() == "x" and any(
            field.lower() in OPEN_AT_DC for field in fields[1:])
        if not dropping:
            kept.append(line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def leakage_deck(cell, corner, states, abstol, gmin, nodesets=(), netlist=None):
    title = header(cell, corner, "leakage", f"abstol={abstol:g} gmin={gmin:g}")
    if netlist is not None:
        title = title.replace(f".include {Path(cell.netlist).resolve()}", f".include {Path(netlist).resolve()}")
    lines = [title]
    printed = []
    for index, levels in enumerate(states):
        lines += instance(cell, index, levels)
        printed += [f"i(v_{port.lower()}_{index})" for port in [*cell.supplies, *cell.inputs]]
        printed += [f"v({node(index, output)})" for output in cell.outputs]
    lines += [*nodesets, ".control", "set numdgt=12", "op", *[f"print {name}" for name in printed], ".endc", ".end", ""]
    return "\n".join(lines), printed


def floored(current, floor=CURRENT_FLOOR):
    return 0.0 if abs(current) < floor else current


def check_currents(currents, label, may_be_zero=False):
    """Currents into the cell's ports must sum to zero, within a share of the largest or within
    one floor for each port, whichever is larger"""
    largest = max(abs(value) for value in currents.values())
    if largest == 0:
        if may_be_zero:
            return
        raise SimulationError(f"{label}: every current into the cell is below {CURRENT_FLOOR:g} A, "
                              "so the run measured nothing")

    # Allow each port its floor of solver noise. The operating point of crawl_bsinv_1 at tt, with
    # its ports near 1e-14 A, summed to 0.8e-16 A in a deck of both input states and to 2.0e-16 A
    # in a deck of one, at abstols of 1e-16 and 1e-17 alike, so the sum of a cell that leaks only
    # femtoamperes is resolved no better than its ports.
    total = sum(currents.values())
    noise = len(currents) * CURRENT_FLOOR
    if abs(total) > max(CURRENT_SUM_SHARE * largest, noise):
        raise SimulationError(f"{label}: the currents into the cell sum to {total:.4g} A, more than "
                              f"{CURRENT_SUM_SHARE:.0%} of the largest, {largest:.4g} A, and more than "
                              f"{noise:.3g} A of solver noise on its {len(currents)} ports")


def leakage_states(cell, corner, folder, abstol=LEAKAGE_ABSTOL, gmin=DEFAULT_GMIN, states=None, nodesets=()):
    """Supply power in W of each input state, with its output levels checked. Nodesets lead the
    operating point of a cell that stores a level to the state that it holds."""
    if states is None:
        states = logic.states(cell.inputs)
    folder = Path(folder)
    netlist = direct_current_copy(cell.netlist, folder.parent / f"{folder.name}.dc.spice")
    deck, printed = leakage_deck(cell, corner, states, abstol, gmin, nodesets, netlist)
    values = results(run(folder, deck), printed, f"{folder}/run.log: ")
    powers = []
    for index, levels in enumerate(states):
        label = f"{cell.name} at {corner.name} with {logic.condition(levels) or 'no input'}"
        currents = {port: floored(-values[f"i(v_{port.lower()}_{index})"]) for port in cell.supplies}
        currents.update({port: floored(-values[f"i(v_{port.lower()}_{index})"], INPUT_FLOOR) for port in cell.inputs})

        # Accept no current from a cell without inputs, such as the tie, which may hold no
        # transistor that is off between its rails. Its output levels show that the run reached it.
        check_currents(currents, label, may_be_zero=not cell.inputs)
        bottom, top = cell.output_rails(corner.vdd)
        for output, text in cell.outputs.items():
            expected = bottom + logic.Function(text).value(levels) * (top - bottom)
            level = values[f"v({node(index, output)})"]
            if abs(level - expected) > 0.1 * (top - bottom):
                raise SimulationError(f"{label}: {output} sits at {level:.3g} V, not at {expected:g} V")
        powers.append(sum(level * currents[supply] for supply, level in cell.sources(corner.vdd)))
    return states, powers


def check_repeat(first, second, label):
    """A leakage figure must move by under 1 % with tenfold tighter numerics"""
    if first == second:
        return
    scale = max(abs(first), abs(second))
    if abs(first - second) >= REPEAT_SHARE * scale:
        raise SimulationError(f"{label}: leakage moved from {first:.5g} W to {second:.5g} W with abstol "
                              f"and gmin ten times lower, by {abs(first - second) / scale:.2%}")
