"""Standby leakage per picosecond of delay"""

import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from charz import cells, characterise, logic, measure
from charz.spice import SimulationError, read_checked, results, run

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crawl.limits.toml"

# CRAWL delay cells of the study
DELAY_CELLS = ["crawl_dly4_1"]

# Delay point, a load in pF and a rail-to-rail input ramp in ns
LOAD_PF = 0.01
RAMP_NS = 0.2

# Edge windows, in the characteriser's way
EDGE_START_NS = measure.EDGE_START_NS
FIRST_WINDOW_NS = 2.0
WINDOW_TRIES = 8

# The long period holds at least PERIOD_MARGIN times the switching energy in leakage, rounded
# up to 1, 2 or 5 in its decade, and the short period is PERIOD_RATIO times shorter.
PERIOD_MARGIN = 4
PERIOD_RATIO = 10

# A pair whose leakage is under this share of the long period's energy is refused
LEAKAGE_SHARE_MIN = 0.5

# Breakpoints after each input ramp, spread over the settled edge window, keep ngspice's steps
# short until the cell has switched. Without them, and with trap, a 2 s period of crawl_buf_1 at
# tt stepped over its falling edge and ended in a state that drew 10^6 times its leakage.
EDGE_BREAKPOINTS = 50

# Both periods share one step ceiling, so that their edges are integrated alike and their
# errors cancel in the difference
STEPS_PER_SHORT_PERIOD = 100

# Largest move of the two-period figure between the pair and its tenfold tighter repeat. The
# moves measured on crawl_buf_1, a four-stage delay cell and the kit's delay gates at their
# corners lie under 0.008 %, so the bound keeps three significant figures with a margin of ten.
TIGHTER_MOVE = 0.001

# Largest sum of the charges into the cell over a period, as a share of the largest. Gear
# conserves charge less well than trap, and the sums measured on the same cells reach 0.021 %.
CHARGE_SUM_SHARE = 1e-3

# Largest change of the supply current between the start and the end of a period
STATE_SHARE = 0.01

# Decimals of the bench's agreement figure
AGREEMENT_DECIMALS = 6

# Leakage currents need abstol at 1e-16 in every run. It stays there in the tighter repeat,
# because at 1e-17 the operating point fails and falls back to a transient.
ABSTOL = measure.LEAKAGE_ABSTOL


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Tolerances:
    reltol: float
    vntol: float
    chgtol: float

    # Integrate with gear. Over long steps trap leaves the supply current ringing from one step to
    # the next, and a four-stage delay cell at tt ended a 5 s period swinging between -8.2e-13 A
    # and +4.3e-13 A around its leakage of -1.9e-13 A.
    def options(self):
        return (f"method=gear trtol=1 abstol={ABSTOL:g} reltol={self.reltol:g} vntol={self.vntol:g} "
                f"chgtol={self.chgtol:g}")

    def tighter(self):
        return Tolerances(self.reltol / 10, self.vntol / 10, self.chgtol / 10)


# ngspice's own vntol and chgtol with a tenth of its reltol, so that the tighter repeat runs at a
# reltol of 1e-5. A reltol of 1e-6 or a chgtol of 1e-16 cut the step below ngspice's least at an
# input ramp of crawl_buf_1 at tt, and failed the run.
TOLERANCES = Tolerances(reltol=1e-4, vntol=1e-6, chgtol=1e-14)


@dataclass(frozen=True)
class Setting:
    """A corner as signoff hands it to a bench, with models, temperature and vdd in one header file"""
    name: str
    vdd: float
    temp: float
    header: Path

    def preamble(self, netlist):
        return [f".include {Path(self.header).resolve()}", f".include {Path(netlist).resolve()}"]


@dataclass
class Edges:
    rise: float
    fall: float
    window_ns: float
    energy: float


@dataclass
class Period:
    period: float
    energy: float
    charges: dict


@dataclass
class Figures:
    cell: str
    corner: str
    vdd: float
    temp: float
    delay_rise: float
    delay_fall: float
    dc_states: list
    dc: float
    switching_energy: float
    long_period: float
    short_period: float
    long_energy: float
    short_energy: float
    two_period: float
    tight_two_period: float
    seconds: float = 0.0

    @property
    def delay(self):
        return (self.delay_rise + self.delay_fall) / 2

    @property
    def agreement_pct(self):
        return agreement(self.two_period, self.dc)

    @property
    def dc_per_ps(self):
        return self.dc / (self.delay * 1e12)

    @property
    def two_period_per_ps(self):
        return self.two_period / (self.delay * 1e12)

    @property
    def leakage_share(self):
        return self.two_period * self.long_period / self.long_energy

    @property
    def move(self):
        return abs(self.tight_two_period - self.two_period) / abs(self.two_period)


# Cells

def crawl_cell(name, netlist, lef_folder=ROOT / "lef"):
    """A CRAWL cell from charz/cells.toml, its netlist and its committed LEF"""
    try:
        descriptions = tomllib.loads(cells.DESCRIPTIONS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {cells.DESCRIPTIONS}: {error}") from None
    return cells.describe(name, descriptions, netlist, Path(lef_folder) / f"{name}.lef")


def moving_pin(cell):
    """The input, the output and the output's level with the input low"""
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise StudyError(f"{cell.name} has inputs {cell.inputs} and outputs {list(cell.outputs)}, and the "
                         "study takes a cell with one input and one output")
    pin = cell.inputs[0]
    output, text = next(iter(cell.outputs.items()))
    function = logic.Function(text)
    low, high = function.value({pin: 0}), function.value({pin: 1})
    if low == high:
        raise StudyError(f"{cell.name}: {pin} does not move {output}")
    return pin, output, low


# Runs and logs

def read_log(folder, names):
    """Named results of the run.log in a run folder, from a log without a failed or fallback solve"""
    return results(read_checked(folder), names, f"{Path(folder) / 'run.log'}: ")


def simulate(folder, deck, names):
    run(folder, deck)
    return read_log(folder, names)


def instance(cell, pin, output, source):
    """The cell on its own supplies, driven by the source, with its load behind a zero-volt source
    that reads the output's current"""
    net = {port: f"p_{port.lower()}" for port in cell.ports}
    return [
        f"v_vdd {net['VDD']} 0 {{vdd}}",
        f"v_vss {net['VSS']} 0 0",
        f"v_{pin.lower()} {net[pin]} 0 {source}",
        f"x_cell {' '.join(net[port] for port in cell.ports)} {cell.name}",
        f"v_{output.lower()} {net[output]} p_load 0",
        f"c_load p_load 0 {LOAD_PF:g}p",
    ]


# Delay and switching energy

def edge_deck(cell, corner, window_ns, tolerances=TOLERANCES):
    pin, output, rest = moving_pin(cell)
    first = EDGE_START_NS
    second = first + window_ns
    stop = second + window_ns
    source = (f"pwl(0 0 {first:.9g}n 0 {first + RAMP_NS:.9g}n {{vdd}} {second:.9g}n {{vdd}} "
              f"{second + RAMP_NS:.9g}n 0)")
    a, x = f"p_{pin.lower()}", f"p_{output.lower()}"
    up, down = ("rise", "fall") if rest == 0 else ("fall", "rise")
    half = f"{corner.vdd / 2:g}"
    step = 2 * window_ns / measure.STEPS_PER_WINDOW
    lines = [measure.header(cell, corner, f"delays and switching energy over {window_ns:g} ns edges",
                            tolerances.options())]
    lines += instance(cell, pin, output, source)
    lines += [
        f".meas tran d_up trig v({a}) val={half} td={first:.9g}n rise=1 targ v({x}) val={half} "
        f"td={first:.9g}n {up}=1",
        f".meas tran d_down trig v({a}) val={half} td={second:.9g}n fall=1 targ v({x}) val={half} "
        f"td={second:.9g}n {down}=1",
        f".meas tran v_start find v({x}) at={first:.9g}n",
        f".meas tran v_middle find v({x}) at={second:.9g}n",
        f".meas tran v_end find v({x}) at={stop:.9g}n",
        f".meas tran q_cycle integ i(v_vdd) from={first:.9g}n to={stop:.9g}n",
        f".tran {step / 10:.6g}n {stop:.9g}n 0 {step:.6g}n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_edges(cell, corner, folder, leakage):
    """Output delays and the switching energy of one cycle, widening the window until the output settles"""
    _, _, rest = moving_pin(cell)
    window = FIRST_WINDOW_NS
    levels = {"v_start": rest, "v_middle": 1 - rest, "v_end": rest}
    for _ in range(WINDOW_TRIES):
        run(folder, edge_deck(cell, corner, window))

        # Read the levels first, since a window too short for the output also fails its delay measures
        found = read_log(folder, levels)
        if all(abs(level * corner.vdd - found[name]) <= measure.SETTLED * corner.vdd
               for name, level in levels.items()):
            values = read_log(folder, ["d_up", "d_down", "q_cycle"])
            energy = -corner.vdd * values["q_cycle"] - leakage * 2 * window * 1e-9
            rise, fall = (values["d_up"], values["d_down"]) if rest == 0 else (values["d_down"], values["d_up"])
            return Edges(rise=rise, fall=fall, window_ns=window, energy=energy)
        window *= 2
    raise SimulationError(f"{cell.name} at {corner.name}: the output did not settle within {WINDOW_TRIES} "
                          f"windows, the last of {window / 2:g} ns")


# Two-period method

def round_up(value):
    """The value rounded up to 1, 2 or 5 in its decade"""
    decade = 10.0 ** math.floor(math.log10(value))
    for step in (1, 2, 5, 10):
        if step * decade >= value * (1 - 1e-12):
            return float(f"{step * decade:.12g}")
    raise AssertionError(value)


def choose_periods(switching_energy, leakage):
    """Long and short period in s from the switching energy in J and the leakage in W"""
    if not switching_energy > 0 or not leakage > 0:
        raise SimulationError(f"cannot choose periods from a switching energy of {switching_energy:.4g} J and a "
                              f"leakage of {leakage:.4g} W")
    long_period = round_up(PERIOD_MARGIN * switching_energy / leakage)
    return long_period, float(f"{long_period / PERIOD_RATIO:.12g}")


def period_source(period, window_ns):
    """Input low, rising at a quarter of the period and falling at three quarters, with breakpoints
    after each ramp"""
    ramp = RAMP_NS * 1e-9
    points = [(0.0, 0)]
    for start, before, after in ((period / 4, 0, 1), (3 * period / 4, 1, 0)):
        points += [(start, before), (start + ramp, after)]
        points += [(start + ramp + step * window_ns * 1e-9 / EDGE_BREAKPOINTS, after)
                   for step in range(1, EDGE_BREAKPOINTS + 1)]
    points.append((period, 0))
    return "pwl(" + " ".join(f"{moment:.15g} {{{level}*vdd}}" for moment, level in points) + ")"


def period_deck(cell, corner, period, window_ns, step, tolerances):
    pin, output, _ = moving_pin(cell)
    x = f"p_{output.lower()}"
    ports = ["vdd", "vss", pin.lower(), output.lower()]
    lines = [measure.header(cell, corner, f"one period of {period:g} s", tolerances.options())]
    lines += instance(cell, pin, output, period_source(period, window_ns))
    lines += [f".meas tran q_{port} integ i(v_{port}) from=0 to={period:.15g}" for port in ports]
    lines += [
        ".meas tran i_start find i(v_vdd) at=0",
        f".meas tran i_end find i(v_vdd) at={period:.15g}",
        f".meas tran v_start find v({x}) at=0",
        f".meas tran v_end find v({x}) at={period:.15g}",
    ]

    # Run one step past the period, so that the measures at its end fall inside the run
    lines += [f".tran {RAMP_NS / 10:g}n {period + step:.15g} 0 {step:.6g}", ".end", ""]
    return "\n".join(lines), [f"q_{port}" for port in ports]


def check_charges(charges, label):
    """The charges into the cell's ports over a period must sum to zero"""
    largest = max(abs(charge) for charge in charges.values())
    total = sum(charges.values())
    if largest == 0 or abs(total) > CHARGE_SUM_SHARE * largest:
        raise SimulationError(f"{label}: the charges into the cell sum to {total:.4g} C, more than "
                              f"{CHARGE_SUM_SHARE:.1%} of the largest, {largest:.4g} C")


def check_state(values, rest, vdd, label):
    """A period must end in the state that it started in"""
    for name in ("v_start", "v_end"):
        if abs(values[name] - rest * vdd) > measure.SETTLED * vdd:
            raise SimulationError(f"{label}: the output sits at {values[name]:.4g} V at the "
                                  f"{name[2:]} of the period, not at {rest * vdd:g} V")
    start, end = values["i_start"], values["i_end"]
    if start == 0 or abs(end - start) > STATE_SHARE * abs(start):
        raise SimulationError(f"{label}: the supply current is {start:.4g} A at the start of the period and "
                              f"{end:.4g} A at its end, more than {STATE_SHARE:.0%} apart")


def measure_period(cell, corner, period, window_ns, step, tolerances, folder):
    """Energy that the supply gives over one period, with the charges into the ports checked"""
    _, _, rest = moving_pin(cell)
    deck, charge_names = period_deck(cell, corner, period, window_ns, step, tolerances)
    values = simulate(folder, deck, charge_names + ["i_start", "i_end", "v_start", "v_end"])
    label = f"{folder}/run.log"
    check_state(values, rest, corner.vdd, label)

    # Turn the sources' currents into charges into the cell
    charges = {name[2:].upper(): -values[name] for name in charge_names}
    check_charges(charges, label)
    return Period(period=period, energy=corner.vdd * charges["VDD"], charges=charges)


def two_period(long, short):
    """Eq. (3) of the bootstrapped-inverter brief, P = (P1 T1 - P2 T2) / (T1 - T2)"""
    return (long.energy - short.energy) / (long.period - short.period)


def check_share(leakage, period, energy, label):
    """Leakage must be at least half of the energy of the long period"""
    if leakage * period < LEAKAGE_SHARE_MIN * energy:
        raise SimulationError(f"{label}: leakage of {leakage:.4g} W gives {leakage * period:.4g} J over the "
                              f"{period:g} s period, under {LEAKAGE_SHARE_MIN:.0%} of its {energy:.4g} J")


def check_tighter(first, second, label):
    """The two-period figure must move by under TIGHTER_MOVE with tenfold tighter tolerances"""
    move = abs(second - first) / abs(first) if first else math.inf
    if not move < TIGHTER_MOVE:
        raise SimulationError(f"{label}: the two-period leakage moved from {first:.6g} W to {second:.6g} W "
                              f"with tenfold tighter tolerances, by {move:.3%}")
    return move


# Agreement

def agreement(two_period_leakage, dc_leakage):
    """Difference of the two methods as a share of the DC figure, in %"""
    return abs(two_period_leakage - dc_leakage) / dc_leakage * 100


def agreement_limit(path=LIMITS):
    """The specification's one limit on the agreement, in %"""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    limits = {row.get("max") for row in rows if str(row.get("figure", "")).startswith("leakage.")
              and str(row["figure"]).endswith("_agree_pct")}
    if len(limits) != 1 or None in limits:
        raise StudyError(f"{path} gives the leakage agreement rows the limits {sorted(map(str, limits))}, "
                         "where the study needs one")
    return limits.pop()


def printed(agreement_pct):
    return f"{agreement_pct:.{AGREEMENT_DECIMALS}f}"


def within(agreement_pct, limit):
    """Whether the agreement meets the limit as signoff reads it, from its printed figure"""
    return float(printed(agreement_pct)) <= limit


def worst(figures):
    """The figures whose agreement is the worst, the first of them on a tie"""
    if not figures:
        raise StudyError("there are no figures to take the worst of")
    return max(figures, key=lambda found: found.agreement_pct)


# DC method

def dc_leakage(cell, corner, folder):
    """Supply power in W with the input low and with it high, by the characteriser's leakage rules"""
    moving_pin(cell)
    states, powers = measure.leakage_states(cell, corner, Path(folder) / "dc")

    # Repeat the first state with tenfold lower abstol and gmin
    _, repeated = measure.leakage_states(cell, corner, Path(folder) / "dc_repeat", abstol=characterise.REPEAT_ABSTOL,
                                         gmin=characterise.REPEAT_GMIN, states=states[:1])
    measure.check_repeat(powers[0], repeated[0], f"{cell.name} at {corner.name} with {logic.condition(states[0])}")
    return powers


# One cell at one corner

def measure_cell(cell, corner, folder, report=print):
    """Delay and both leakage figures of one cell at one corner"""
    start = time.time()
    moving_pin(cell)
    folder = Path(folder)
    label = f"{cell.name} at {corner.name}"

    # Measure the DC leakage of both input states
    powers = dc_leakage(cell, corner, folder)
    dc = sum(powers) / len(powers)
    report(f"{label}: DC leakage {dc * 1e12:.4g} pW, mean of {', '.join(f'{power * 1e12:.4g}' for power in powers)}")

    # Measure the delays and one cycle's switching energy
    edges = measure_edges(cell, corner, folder / "edges", dc)
    delay = (edges.rise + edges.fall) / 2
    report(f"{label}: delay {delay * 1e12:.1f} ps, switching energy {edges.energy * 1e12:.4g} pJ "
           f"over {edges.window_ns:g} ns edges")

    # Run both periods, then the pair again with tenfold tighter tolerances
    long_period, short_period = choose_periods(edges.energy, dc)
    step = short_period / STEPS_PER_SHORT_PERIOD
    found = {}
    for name, tolerances in (("pair", TOLERANCES), ("tighter", TOLERANCES.tighter())):
        found[name] = [measure_period(cell, corner, period, edges.window_ns, step, tolerances,
                                      folder / f"{name}_{length}")
                       for length, period in (("long", long_period), ("short", short_period))]
    long, short = found["pair"]
    leakage = two_period(long, short)
    tighter = two_period(*found["tighter"])
    check_share(leakage, long.period, long.energy, label)
    move = check_tighter(leakage, tighter, label)
    report(f"{label}: two-period leakage {leakage * 1e12:.4g} pW over {long_period:g} s and {short_period:g} s, "
           f"{leakage * long_period / long.energy:.0%} of the long period's energy, moved by {move:.4%} "
           f"with tighter tolerances")

    figures = Figures(cell=cell.name, corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                      delay_rise=edges.rise, delay_fall=edges.fall, dc_states=powers, dc=dc,
                      switching_energy=edges.energy, long_period=long_period, short_period=short_period,
                      long_energy=long.energy, short_energy=short.energy, two_period=leakage,
                      tight_two_period=tighter)
    figures.seconds = time.time() - start
    report(f"{label}: agreement {figures.agreement_pct:.2g} %, {figures.seconds:.1f} s")
    return figures
