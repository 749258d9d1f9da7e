"""Flip-flop characterisation"""

import itertools
import re
from dataclasses import dataclass, field

from charz import measure
from charz.measure import SLEW_HIGH, SLEW_LOW, Arc, node, ramp
from charz.search import Bracket, bisect
from charz.spice import VALUE, SimulationError, results, run

# Index of the setup, hold and pulse width tables, as D slew and CLK slew in ns
CONSTRAINT_SLEWS_NS = (0.02, 0.2, 2.0)

# Trial accuracy, as sign-off simulates. Against the arc runs' tighter tolerances these move the
# clock-to-output delays by 2 ps and slews by 5 ps at most, in about a third of the time.
TRIAL_OPTIONS = "method=gear reltol=1e-3 trtol=0.15"
STEPS_PER_PHASE = 10

# A trial runs this share past its end, since a measure at the very end of a run fails
RUN_PAST = 1.001

# Slew of the edges that only lead up to a measurement, in ns
QUICK_SLEW_NS = 0.02

# Phase lengths in ns. A short phase holds edges that switch no output, a settling time follows
# the last edge of a search trial, and a measured edge's window starts at twice its ramp plus
# the base and doubles until the output settles.
SHORT_PHASE_NS = 4.0
SETTLE_NS = 4.0
WINDOW_BASE_NS = 8.0

# A timing limit is where the clock-to-output delay has grown by this share over its far value
PUSH_OUT = 0.1

# An output holds a level when it lies this close to its rail, as a share of VDD
LEVEL_SHARE = 0.1

# Halvings of every search, and the brackets that they start from in ns. A bracket widens by a
# quarter of the ramp of each edge on either side, since the limits move by less than that
# across the slews, and the ends of every bracket are simulated before it is halved. The far
# gap, past the passing end, gives the delay that the push-out is measured against.
SEARCH_STEPS = 9
SETUP_PASS_NS = 1.0
SETUP_FAIL_NS = 0.5
HOLD_PASS_NS = 0.5
HOLD_FAIL_NS = 1.0
WIDTH_PASS_NS = 1.5
FAR_NS = 2.0

NODE_VOLTAGE = re.compile(rf"^\.ic v\(([^()\s]+)\) = ({VALUE})$")


@dataclass
class Figures:
    """A flip-flop's timing checks and clock energy, in SI units"""
    slews: tuple = CONSTRAINT_SLEWS_NS
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    width: dict = field(default_factory=dict)
    clock_energy: dict = field(default_factory=dict)


@dataclass
class Trial:
    """One transient of a single copy of the cell, from its own operating point"""
    clock: list
    data: list
    load_pf: float
    stop_ns: float
    step_ns: float
    measures: dict
    may_fail: tuple = ()


def waveform(start, edges):
    """Points (ns, share of VDD) of a pin that starts at a level and turns over at each edge.

    Each edge is (time of its 50 % crossing, slew), both in ns. Ramps that overlap add up, as
    sign-off drives them, so a pulse narrower than its ramps never reaches the far rail.
    """
    edges = sorted(edges)
    corners = [0.0]
    for at, slew in edges:
        if at - ramp(slew) / 2 < 0:
            raise ValueError(f"an edge at {at:g} ns with a slew of {slew:g} ns starts before 0")
        corners += [at - ramp(slew) / 2, at + ramp(slew) / 2]

    # Merge corners closer than a femtosecond, which ngspice would take as a step back
    times = []
    for time in sorted(corners):
        if not times or time - times[-1] > 1e-6:
            times.append(time)

    points = []
    for time in times:
        share, level = float(start), start
        for at, slew in edges:
            progress = min(max((time - at) / ramp(slew) + 0.5, 0.0), 1.0)
            share += (1 - 2 * level) * progress
            level = 1 - level
        points.append((time, round(min(max(share, 0.0), 1.0), 9)))
    return points


# Measures of a trial

def crossing(trigger, trigger_edge, target, target_edge, after, vdd):
    half = f"{vdd / 2:g}"
    return (f"trig v({trigger}) val={half} td={after:.6g}n {trigger_edge}=1 "
            f"targ v({target}) val={half} td={after:.6g}n {target_edge}")


def transition(target, direction, after, vdd):
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, last = (low, high) if direction == "rise" else (high, low)
    return (f"trig v({target}) val={first:g} td={after:.6g}n {direction}=1 "
            f"targ v({target}) val={last:g} td={after:.6g}n {direction}=1")


def find(target, time):
    return f"find v({target}) at={time:.6g}n"


def integral(source, start, end):
    return f"integ i({source}) from={start:.6g}n to={end:.6g}n"


def extreme(kind, target, start, end):
    return f"{kind} v({target}) from={start:.6g}n to={end:.6g}n"


# Sessions of trials

def pwl(points, vdd):
    return " ".join(f"{time * 1e-9:.9g} {share * vdd:.6g}" for time, share in points)


def session_deck(cell, corner, title, trials):
    """Deck that runs the trials one after another on one copy of the cell, and its measure names"""
    register = cell.register
    clock, data, output = (node(0, pin) for pin in (register.clock, register.data, register.output))
    clock_source, data_source = source(register.clock), source(register.data)
    lines = [measure.header(cell, corner, title, TRIAL_OPTIONS),
             f"v_vdd_0 {node(0, 'VDD')} 0 {{vdd}}", f"v_vss_0 {node(0, 'VSS')} 0 0",
             f"{clock_source} {clock} 0 pwl(0 0 1 0)", f"{data_source} {data} 0 pwl(0 0 1 0)",
             f"x_0 {' '.join(node(0, port) for port in cell.ports)} {cell.name}",
             f"c_0 {output} 0 1f", ".control"]
    names, may_fail = [], []
    for index, trial in enumerate(trials):
        # Alter the sources and the load, run, and measure
        lines += [f"alter @{clock_source}[pwl] = [ {pwl(trial.clock, corner.vdd)} ]",
                  f"alter @{data_source}[pwl] = [ {pwl(trial.data, corner.vdd)} ]",
                  f"alter c_0 = {trial.load_pf * 1e-12:.6g}",
                  f"tran {trial.step_ns / 10:.6g}n {trial.stop_ns * RUN_PAST:.6g}n 0 {trial.step_ns:.6g}n"]
        for name, text in trial.measures.items():
            lines.append(f"meas tran t{index}_{name} {text}")
            names.append(f"t{index}_{name}")
            if name in trial.may_fail:
                may_fail.append(f"t{index}_{name}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, may_fail


def session(cell, corner, title, trials, folder):
    """Measures of each trial, from one ngspice run in its own folder"""
    deck, names, may_fail = session_deck(cell, corner, title, trials)
    values = results(run(folder, deck), names, f"{folder}/run.log: ", may_fail)
    return [{name: values[f"t{index}_{name}".lower()] for name in trial.measures}
            for index, trial in enumerate(trials)]


def source(pin):
    return f"v_{pin.lower()}_0"


# Clock to output

def output_trial(cell, vdd, slew, load, window):
    """Q rises and then falls on a clock edge of the slew, each edge with its own window.

    Phases: the clock stores 0, then falls while D rises, then rises with the slew so that Q
    rises, then falls while D falls, then rises again so that Q falls.
    """
    clock, output = node(0, cell.register.clock), node(0, cell.register.output)
    quick = ramp(QUICK_SLEW_NS)
    lengths = [window, SHORT_PHASE_NS, window, SHORT_PHASE_NS, window]
    starts = [measure.EDGE_START_NS]
    for length in lengths:
        starts.append(starts[-1] + length)
    clock_edges = [(starts[0] + quick / 2, QUICK_SLEW_NS), (starts[1] + quick / 2, QUICK_SLEW_NS),
                   (starts[2] + ramp(slew) / 2, slew), (starts[3] + quick / 2, QUICK_SLEW_NS),
                   (starts[4] + ramp(slew) / 2, slew)]
    data_edges = [(starts[1] + SHORT_PHASE_NS / 2, QUICK_SLEW_NS), (starts[3] + SHORT_PHASE_NS / 2, QUICK_SLEW_NS)]
    measures = {}
    for edge, (phase, direction) in enumerate([(2, "rise"), (4, "fall")], 1):
        start, end = starts[phase], starts[phase + 1]
        measures |= {
            f"d{edge}": crossing(clock, "rise", output, f"{direction}=1", start, vdd),
            f"s{edge}": transition(output, direction, start, vdd),
            f"b{edge}": find(output, start),
            f"v{edge}": find(output, end),
            f"e{edge}": integral("v_vdd_0", start, end),
            f"c{edge}": integral(source(cell.register.clock), start, end),
        }
    return Trial(waveform(0, clock_edges), waveform(0, data_edges), load, starts[-1],
                 SHORT_PHASE_NS / STEPS_PER_PHASE, measures)


def output_levels(values, vdd, label):
    """Whether Q settled in both windows, refusing a Q that stored the wrong level"""
    expected = {"b1": 0, "v1": 1, "b2": 1, "v2": 0}
    for name, level in expected.items():
        if abs(values[name] - level * vdd) > LEVEL_SHARE * vdd:
            raise SimulationError(f"{label}: Q sits at {values[name]:.3g} V at {name}, where the flip-flop "
                                  f"has stored {level}")
    return all(abs(values[name] - level * vdd) <= measure.SETTLED * vdd for name, level in expected.items())


def clock_to_output(cell, corner, folder, grid=measure.LIBRARY_GRID):
    """CLK to Q tables over the grid, with the clock's charge on each edge, growing each point's
    window until Q settles"""
    vdd = corner.vdd
    points = [(slew, load) for slew in grid.slews_ns for load in grid.loads_pf]
    windows = {point: 2 * ramp(point[0]) + WINDOW_BASE_NS for point in points}
    found = {}
    for attempt in range(measure.WINDOW_TRIES):
        waiting = [point for point in points if point not in found]
        if not waiting:
            break
        trials = [output_trial(cell, vdd, slew, load, windows[slew, load]) for slew, load in waiting]
        outcomes = session(cell, corner, "clock to output", trials, folder / f"try{attempt + 1}")
        for point, values in zip(waiting, outcomes):
            label = f"{cell.name} CLK to Q at {corner.name}, {point[0]:g} ns and {point[1]:g} pF"
            if output_levels(values, vdd, label):
                found[point] = values
            else:
                windows[point] *= 2
    unsettled = [point for point in points if point not in found]
    if unsettled:
        slew, load = unsettled[0]
        raise SimulationError(f"{cell.name} CLK to Q at {corner.name}: Q did not settle within "
                              f"{measure.WINDOW_TRIES} windows at {slew:g} ns and {load:g} pF")
    return found


# Clock and data pins

def clock_trial(cell, vdd, slew, level):
    """The clock falls and rises with the slew while D and Q stay at a level"""
    output = node(0, cell.register.output)
    quick = ramp(QUICK_SLEW_NS)
    window = ramp(slew) + SHORT_PHASE_NS
    starts = [measure.EDGE_START_NS, measure.EDGE_START_NS + SHORT_PHASE_NS]
    starts += [starts[1] + window, starts[1] + 2 * window]
    clock_edges = [(starts[0] + quick / 2, QUICK_SLEW_NS), (starts[1] + ramp(slew) / 2, slew),
                   (starts[2] + ramp(slew) / 2, slew)]
    clock = source(cell.register.clock)
    measures = {
        "b": find(output, starts[1]),
        "low": extreme("min", output, starts[1], starts[3]),
        "high": extreme("max", output, starts[1], starts[3]),
        "ef": integral("v_vdd_0", starts[1], starts[2]),
        "er": integral("v_vdd_0", starts[2], starts[3]),
        "cf": integral(clock, starts[1], starts[2]),
        "cr": integral(clock, starts[2], starts[3]),
    }
    return Trial(waveform(0, clock_edges), waveform(level, []), measure.LOADS_PF[0], starts[3],
                 SHORT_PHASE_NS / STEPS_PER_PHASE, measures)


def data_trial(cell, vdd, slew):
    """D rises and falls with the slew while the clock is high, and again while it is low"""
    output = node(0, cell.register.output)
    quick = ramp(QUICK_SLEW_NS)
    window = ramp(slew) + SHORT_PHASE_NS
    lengths = [SHORT_PHASE_NS, window, window, SHORT_PHASE_NS, window, window]
    starts = [measure.EDGE_START_NS]
    for length in lengths:
        starts.append(starts[-1] + length)
    clock_edges = [(starts[0] + quick / 2, QUICK_SLEW_NS), (starts[3] + quick / 2, QUICK_SLEW_NS)]
    data_edges = [(starts[phase] + ramp(slew) / 2, slew) for phase in (1, 2, 4, 5)]
    data = source(cell.register.data)
    measures = {f"q{phase}": integral(data, starts[phase], starts[phase + 1]) for phase in (1, 2, 4, 5)}
    measures |= {"b": find(output, starts[1]), "low": extreme("min", output, starts[1], starts[6]),
                 "high": extreme("max", output, starts[1], starts[6])}
    return Trial(waveform(0, clock_edges), waveform(0, data_edges), measure.NOMINAL_LOAD_PF, starts[6],
                 SHORT_PHASE_NS / STEPS_PER_PHASE, measures)


def holds(values, level, vdd, label):
    """Refuse a Q that leaves its level while only the clock or D moves"""
    rail = level * vdd
    for name, volts in (("start", values["b"]), ("lowest", values["low"]), ("highest", values["high"])):
        if abs(volts - rail) > LEVEL_SHARE * vdd:
            raise SimulationError(f"{label}: Q should hold {level} but its {name} level is {volts:.3g} V")


def worst(values):
    """The largest of the figures of several states"""
    return max(values)


def pins(cell, corner, folder, grid=measure.LIBRARY_GRID):
    """Clock energy over the grid's slews with Q holding, and the clock's and D's charges"""
    vdd = corner.vdd
    slew = grid.point[0]
    states = [(clock_slew, level) for clock_slew in grid.slews_ns for level in (0, 1)]
    trials = [clock_trial(cell, vdd, clock_slew, level) for clock_slew, level in states]
    outcomes = session(cell, corner, "clock and data pins", trials + [data_trial(cell, vdd, slew)], folder)
    for (clock_slew, level), values in zip(states, outcomes):
        holds(values, level, vdd, f"{cell.name} at {corner.name}, clock alone at {clock_slew:g} ns with D at {level}")
    holds(outcomes[-1], 0, vdd, f"{cell.name} at {corner.name}, D alone at {slew:g} ns")
    return {"clock": dict(zip(states, outcomes)), "data": outcomes[-1]}


# Setup, hold and pulse width

def stored(delay, level, expected, reference, vdd):
    """Whether a trial left Q at the level it should store, no later than the push-out allows"""
    if abs(level - expected * vdd) > LEVEL_SHARE * vdd:
        return False
    return delay is not None and delay <= (1 + PUSH_OUT) * reference


def race_trial(cell, vdd, kind, edge, data_slew, clock_slew, gap):
    """D moves to the edge's level, gap ns before the clock rises for setup and after it for hold.

    Q starts at the level that the clock must replace, so that it switches: for setup the old D,
    and for hold the new one.
    """
    clock, output = node(0, cell.register.clock), node(0, cell.register.output)
    quick = ramp(QUICK_SLEW_NS)
    rise_at = measure.EDGE_START_NS + quick / 2
    fall_at = rise_at + SHORT_PHASE_NS / 2
    earliest = fall_at + SHORT_PHASE_NS / 2 + ramp(data_slew) / 2
    if kind == "setup":
        start = 1 - edge
        clock_at = earliest + max(gap, 0.0)
        data_edges = [(clock_at - gap, data_slew)]
        expected = edge
    else:
        start = edge
        clock_at = earliest + max(-gap, 0.0)
        data_edges = [(rise_at + SHORT_PHASE_NS / 4, QUICK_SLEW_NS), (clock_at + gap, data_slew)]
        expected = 1 - edge
    clock_edges = [(rise_at, QUICK_SLEW_NS), (fall_at, QUICK_SLEW_NS), (clock_at, clock_slew)]
    last = max(clock_at + ramp(clock_slew) / 2, data_edges[-1][0] + ramp(data_slew) / 2)
    stop = last + SETTLE_NS
    measures = {"delay": crossing(clock, "rise", output, "cross=last", clock_at - ramp(clock_slew) / 2, vdd),
                "level": find(output, stop)}
    trial = Trial(waveform(0, clock_edges), waveform(start, data_edges), measure.LOADS_PF[0], stop,
                  SHORT_PHASE_NS / STEPS_PER_PHASE, measures, may_fail=("delay",))
    return trial, expected


def pulse_trial(cell, vdd, level, clock_slew, width, value):
    """A clock pulse of the width at the level, which must store a D of the value while Q holds
    the other.

    A high pulse starts with the clock low and D already in the master, and its rising edge
    stores D. A low pulse starts with the clock high and D changed after the last rising edge,
    and its falling edge must let D into the master before the rising edge stores it.
    """
    clock, output = node(0, cell.register.clock), node(0, cell.register.output)
    quick = ramp(QUICK_SLEW_NS)
    rise_at = measure.EDGE_START_NS + quick / 2
    clock_edges = [(rise_at, QUICK_SLEW_NS)]
    if level:
        clock_edges.append((rise_at + SHORT_PHASE_NS / 2, QUICK_SLEW_NS))
        data_at = rise_at + 3 * SHORT_PHASE_NS / 4
    else:
        data_at = rise_at + SHORT_PHASE_NS / 2
    pulse_at = data_at + SHORT_PHASE_NS / 2 + ramp(clock_slew) / 2
    clock_edges += [(pulse_at, clock_slew), (pulse_at + width, clock_slew)]
    storing = pulse_at if level else pulse_at + width
    stop = pulse_at + width + ramp(clock_slew) / 2 + SETTLE_NS
    measures = {"delay": crossing(clock, "rise", output, "cross=last", storing - ramp(clock_slew) / 2, vdd),
                "level": find(output, stop)}
    trial = Trial(waveform(0, clock_edges), waveform(1 - value, [(data_at, QUICK_SLEW_NS)]), measure.LOADS_PF[0],
                  stop, SHORT_PHASE_NS / STEPS_PER_PHASE, measures, may_fail=("delay",))
    return trial, value


def race_bracket(kind, data_slew, clock_slew):
    spread = (ramp(data_slew) + ramp(clock_slew)) / 4
    if kind == "setup":
        return Bracket(spread + SETUP_PASS_NS, -spread - SETUP_FAIL_NS)
    return Bracket(spread + HOLD_PASS_NS, -spread - HOLD_FAIL_NS)


def width_bracket(clock_slew):
    return Bracket(ramp(clock_slew) / 2 + WIDTH_PASS_NS, 0.0)


def far_gap(bracket):
    """A gap past the bracket's passing end, where the limit no longer moves the delay"""
    direction = 1 if bracket.passing >= bracket.failing else -1
    return bracket.passing + direction * FAR_NS


def limits(cell, corner, name, points, brackets, build, folder, steps=SEARCH_STEPS):
    """Bisect each point's limit, all points in each run.

    build(point, gap) gives a trial and the level that it must store. A first run at far gaps
    gives each point's reference delay.
    """
    vdd = corner.vdd
    label = f"{cell.name} {name} at {corner.name}"

    # Measure the delays at far gaps
    trials = [build(point, far_gap(bracket)) for point, bracket in zip(points, brackets)]
    outcomes = session(cell, corner, f"{name}, far gaps", [trial for trial, _ in trials], folder / "far")
    references = []
    for point, (_, expected), values in zip(points, trials, outcomes):
        if values["delay"] is None or abs(values["level"] - expected * vdd) > LEVEL_SHARE * vdd:
            raise SimulationError(f"{label}: at {point} the flip-flop does not store {expected} even at a far gap")
        references.append(values["delay"])

    # Judge every asked gap in one run
    runs = itertools.count(1)

    def judge(asked):
        number = next(runs)
        built = [build(points[point], gap) for point, gap in asked]
        outcomes = session(cell, corner, f"{name}, run {number}", [trial for trial, _ in built], folder / f"run{number}")
        return [stored(values["delay"], values["level"], expected, references[point], vdd)
                for (point, _), (_, expected), values in zip(asked, built, outcomes)]

    return bisect(brackets, judge, steps, label)


def constraint(cell, corner, kind, edge, folder, data_slews=CONSTRAINT_SLEWS_NS, clock_slews=CONSTRAINT_SLEWS_NS,
               steps=SEARCH_STEPS):
    """Setup or hold of D rising (edge 1) or falling (edge 0) in s, in rows of D slew and columns
    of CLK slew"""
    vdd = corner.vdd
    points = [(data_slew, clock_slew) for data_slew in data_slews for clock_slew in clock_slews]
    brackets = [race_bracket(kind, *point) for point in points]
    found = limits(cell, corner, f"{kind} of D {'rising' if edge else 'falling'}", points, brackets,
                   lambda point, gap: race_trial(cell, vdd, kind, edge, point[0], point[1], gap), folder, steps)
    columns = len(clock_slews)
    return [[found[row * columns + column] * 1e-9 for column in range(columns)] for row in range(len(data_slews))]


def pulse_width(cell, corner, level, folder, slews=CONSTRAINT_SLEWS_NS, steps=SEARCH_STEPS):
    """Least width in s of a clock pulse high (level 1) or low (level 0) over CLK slew, the wider
    of those that store a 0 and a 1"""
    vdd = corner.vdd
    points = [(slew, value) for slew in slews for value in (0, 1)]
    brackets = [width_bracket(slew) for slew, _ in points]
    found = limits(cell, corner, f"CLK pulse {'high' if level else 'low'}", points, brackets,
                   lambda point, width: pulse_trial(cell, vdd, level, point[0], width, point[1]), folder, steps)
    return [worst(found[2 * index:2 * index + 2]) * 1e-9 for index in range(len(slews))]


# Leakage with a stored state

def walk_deck(cell, corner, states):
    """Deck that walks one copy of the cell into each state and writes its node voltages.

    The clock stores IQ with D at IQ, then D moves to its level while the clock is high, and the
    clock falls last where the state has it low.
    """
    register = cell.register
    lines = [measure.header(cell, corner, "walk into the leakage states", TRIAL_OPTIONS)]
    quick = ramp(QUICK_SLEW_NS)
    rise_at = measure.EDGE_START_NS + quick / 2
    for index, levels in enumerate(states):
        state = levels[register.state]
        clock_edges = [(rise_at, QUICK_SLEW_NS)]
        if not levels[register.clock]:
            clock_edges.append((rise_at + 2 * SHORT_PHASE_NS, QUICK_SLEW_NS))
        data_edges = [(rise_at + SHORT_PHASE_NS, QUICK_SLEW_NS)] if levels[register.data] != state else []
        lines += [f"v_vdd_{index} {node(index, 'VDD')} 0 {{vdd}}", f"v_vss_{index} {node(index, 'VSS')} 0 0",
                  f"v_{register.clock.lower()}_{index} {node(index, register.clock)} 0 "
                  f"pwl({pwl(waveform(0, clock_edges), corner.vdd)})",
                  f"v_{register.data.lower()}_{index} {node(index, register.data)} 0 "
                  f"pwl({pwl(waveform(state, data_edges), corner.vdd)})",
                  f"x_{index} {' '.join(node(index, port) for port in cell.ports)} {cell.name}"]
    stop = rise_at + 3 * SHORT_PHASE_NS
    lines += [".control", f"tran {SHORT_PHASE_NS / STEPS_PER_PHASE / 10:.6g}n {stop:.6g}n 0 "
              f"{SHORT_PHASE_NS / STEPS_PER_PHASE:.6g}n", "wrnodev nodes.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def nodesets(text, cell, count):
    """.nodeset lines for the inner nodes and outputs of each copy, from the node voltages that
    wrnodev writes"""
    outputs = {node(index, output) for index in range(count) for output in cell.outputs}
    inner = tuple(f"x_{index}." for index in range(count))
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line.strip())
        if not match:
            raise SimulationError(f"cannot read line {number} of the node voltages: {line.strip()}")
        name, volts = match.groups()
        if name in outputs or name.startswith(inner):
            found.append(f".nodeset v({name})={float(volts):.9g}")
    if not found:
        raise SimulationError("the walk into the leakage states wrote no inner node voltages")
    return found


def leakage(cell, corner, folder, abstol=measure.LEAKAGE_ABSTOL, gmin=measure.DEFAULT_GMIN, states=None):
    """Supply power in W of each state of CLK, D and IQ, from operating points that start where a
    transient walk into the state ended"""
    if states is None:
        states = cell.states()
    walk = folder / "walk"
    run(walk, walk_deck(cell, corner, states))
    try:
        text = (walk / "nodes.txt").read_text()
    except FileNotFoundError:
        raise SimulationError(f"{walk}: ngspice wrote no nodes.txt") from None
    return measure.leakage_states(cell, corner, folder / "op", abstol, gmin, states, nodesets(text, cell, len(states)))


# Assembly

def tables(cell, corner, delays, pin_values, grid=measure.LIBRARY_GRID):
    """The CLK to Q arc, the CLK energy tables and both pins' capacitance, from the runs"""
    vdd = corner.vdd
    register = cell.register
    arc = Arc(pin=register.clock, output=register.output, sense="non_unate", timing_type="rising_edge", grid=grid)
    for table in measure.TABLES:
        setattr(arc, table, [[0.0] * len(grid.loads_pf) for _ in grid.slews_ns])

    # Take the clock's energy at each slew from the state that draws more
    clock = pin_values["clock"]
    rise = [worst([-vdd * clock[slew, level]["er"] for level in (0, 1)]) for slew in grid.slews_ns]
    fall = [worst([-vdd * clock[slew, level]["ef"] for level in (0, 1)]) for slew in grid.slews_ns]

    # Fill the arc, leaving the clock's own energy to the CLK pin
    for row, slew in enumerate(grid.slews_ns):
        for column, load in enumerate(grid.loads_pf):
            values = delays[slew, load]
            arc.cell_rise[row][column] = values["d1"]
            arc.cell_fall[row][column] = values["d2"]
            arc.rise_transition[row][column] = values["s1"]
            arc.fall_transition[row][column] = values["s2"]
            arc.rise_energy[row][column] = -vdd * values["e1"] - load * 1e-12 * vdd ** 2 - rise[row]
            arc.fall_energy[row][column] = -vdd * values["e2"] - rise[row]

    # Take each pin's capacitance from its larger charge over its states
    slew = grid.point[0]
    switching = delays[grid.point]
    clock_rise = [-clock[slew, level]["cr"] for level in (0, 1)] + [-switching["c1"], -switching["c2"]]
    clock_fall = [clock[slew, level]["cf"] for level in (0, 1)]
    data = pin_values["data"]
    data_rise = [-data["q1"], -data["q4"]]
    data_fall = [data["q2"], data["q5"]]
    capacitance = {}
    for pin, (rising, falling) in ((register.clock, (clock_rise, clock_fall)), (register.data, (data_rise, data_fall))):
        if min(rising + falling) <= 0:
            raise SimulationError(f"{cell.name} at {corner.name}: {pin} took a charge of the wrong sign: "
                                  f"{rising + falling} C")
        capacitance[pin] = (worst(rising) / vdd, worst(falling) / vdd)
    return arc, {1: rise, 0: fall}, capacitance

