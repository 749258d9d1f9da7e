"""Characterise cells at each corner"""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from charz import logic, measure, sequential
from charz.spice import SimulationError

REPEAT_ABSTOL = measure.LEAKAGE_ABSTOL / 10
REPEAT_GMIN = measure.DEFAULT_GMIN / 10


@dataclass
class Result:
    cell: object
    corner: object
    leakage: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    register: object = None

    @property
    def mean_leakage(self):
        return sum(power for _, power in self.leakage) / len(self.leakage) if self.leakage else 0.0


@dataclass
class Job:
    name: str
    work: object
    seconds: float = 0.0


def jobs_for(cell, corner, folder, grid=measure.LIBRARY_GRID):
    """Independent simulations of one cell at one corner"""
    if cell.physical:
        return []
    base = Path(folder) / corner.name / cell.name
    if cell.register:
        return register_jobs(cell, corner, base, grid)
    found = [
        Job("leakage", lambda: measure.leakage_states(cell, corner, base / "leakage")),
        Job("repeat", lambda: measure.leakage_states(
            cell, corner, base / "repeat", abstol=REPEAT_ABSTOL, gmin=REPEAT_GMIN,
            states=logic.states(cell.inputs)[:1])),
    ]
    for output, text in cell.outputs.items():
        function = logic.Function(text)
        for pin in cell.inputs:
            sides, sense = logic.sensitising(function, pin, cell.inputs)
            if not sides:
                continue
            if sense == "non_unate":
                raise SimulationError(f"{cell.name} {pin} to {output} is not unate, which the "
                                      "characteriser does not handle")
            folder_name = base / f"arc_{pin}_{output}"
            found.append(Job(f"arc {pin} {output}", lambda pin=pin, output=output, sides=sides, sense=sense,
                             folder_name=folder_name: measure.measure_arc(
                                 cell, corner, pin, output, sides, sense, folder_name, grid)))
    return found


def register_jobs(cell, corner, base, grid):
    """Independent simulations of one flip-flop at one corner, the longest first"""
    found = []
    for kind in ("setup", "hold"):
        for edge, name in ((1, "rise"), (0, "fall")):
            found.append(Job(f"{kind} {name}", lambda kind=kind, edge=edge, name=name: sequential.constraint(
                cell, corner, kind, edge, base / f"{kind}_{name}")))
    found += [
        Job("clock to output", lambda: sequential.clock_to_output(cell, corner, base / "clock_to_output", grid)),
        Job("pulse high", lambda: sequential.pulse_width(cell, corner, 1, base / "pulse_high")),
        Job("pulse low", lambda: sequential.pulse_width(cell, corner, 0, base / "pulse_low")),
        Job("pins", lambda: sequential.pins(cell, corner, base / "pins", grid)),
        Job("leakage", lambda: sequential.leakage(cell, corner, base / "leakage")),
        Job("repeat", lambda: sequential.leakage(cell, corner, base / "repeat", abstol=REPEAT_ABSTOL,
                                                 gmin=REPEAT_GMIN, states=cell.states()[:1])),
    ]
    return found


def assemble(cell, corner, outcomes, grid=measure.LIBRARY_GRID):
    """One cell's result from its finished jobs"""
    result = Result(cell=cell, corner=corner)
    if cell.physical:
        return result
    if cell.register:
        return assemble_register(result, outcomes, grid)
    states, powers = outcomes["leakage"]
    result.leakage = list(zip(states, powers))
    _, repeated = outcomes["repeat"]
    measure.check_repeat(powers[0], repeated[0], f"{cell.name} at {corner.name} with "
                         f"{logic.condition(states[0]) or 'no input'}")

    # Merge side states into the slowest and read capacitances
    rising = {pin: [] for pin in cell.inputs}
    falling = {pin: [] for pin in cell.inputs}
    for name, arcs in outcomes.items():
        if not name.startswith("arc "):
            continue
        merged = measure.slowest(arcs)
        rising[merged.pin].append(merged.rise_capacitance)
        falling[merged.pin].append(merged.fall_capacitance)
        result.arcs.append(merged)
    for pin in cell.inputs:
        if not rising[pin]:
            raise SimulationError(f"{cell.name} input {pin} moves no output, so its capacitance is unmeasured")
        result.capacitance[pin] = (max(rising[pin]), max(falling[pin]))
    return result


def assemble_register(result, outcomes, grid):
    cell, corner = result.cell, result.corner
    states, powers = outcomes["leakage"]
    result.leakage = list(zip(states, powers))
    _, repeated = outcomes["repeat"]
    measure.check_repeat(powers[0], repeated[0], f"{cell.name} at {corner.name} with {logic.condition(states[0])}")
    arc, clock_energy, result.capacitance = sequential.tables(cell, corner, outcomes["clock to output"],
                                                              outcomes["pins"], grid)
    result.arcs = [arc]
    result.register = sequential.Figures(
        setup={edge: outcomes[f"setup {name}"] for edge, name in ((1, "rise"), (0, "fall"))},
        hold={edge: outcomes[f"hold {name}"] for edge, name in ((1, "rise"), (0, "fall"))},
        width={1: outcomes["pulse high"], 0: outcomes["pulse low"]},
        clock_energy=clock_energy)
    return result


def characterise(cells, corners, folder="build/charz", workers=2, report=print, grid=measure.LIBRARY_GRID):
    """Results for every cell at every corner, with jobs spread over a pool of workers"""
    planned = []
    for corner in corners:
        for cell in cells:
            for job in jobs_for(cell, corner, folder, grid):
                planned.append((corner, cell, job))

    # Start the bootstrapped cells first, whose arcs are the longest jobs by far
    planned.sort(key=lambda entry: entry[1].window is None)
    report(f"characterising {len(cells)} cells at {len(corners)} corners in {len(planned)} jobs "
           f"on {workers} workers")

    def execute(entry):
        corner, cell, job = entry
        start = time.time()
        outcome = job.work()
        job.seconds = time.time() - start
        report(f"  {corner.name} {cell.name} {job.name}: {job.seconds:.1f} s")
        return outcome

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(execute, planned))

    results = {}
    for corner in corners:
        for cell in cells:
            finished = {job.name: outcome for (job_corner, job_cell, job), outcome in zip(planned, outcomes)
                        if job_corner is corner and job_cell is cell}
            results[corner.name, cell.name] = assemble(cell, corner, finished, grid)
    return results
