"""Supply ramp study of the bootstrapped inverter"""

import argparse
import dataclasses
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from charz import cells, corners
from charz.cells import CellError
from charz.corners import CornerError
from study import bsinv
from study.bsinv import BenchError, Reading

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crawl.limits.toml"

# Ramp lengths from 0 V to VDD or back, and holds at VDD between the two ramps. The falls lie
# closer together, since the margin at ss and -40 C neither rises nor falls steadily with them.
RISES_S = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3)
FALLS_S = (0.3e-3, 1e-3, 3e-3, 5e-3, 7e-3, 9e-3, 10e-3, 12e-3, 15e-3, 20e-3, 25e-3, 30e-3, 35e-3, 40e-3, 45e-3,
           50e-3, 70e-3, 100e-3)
HOLDS_S = (1e-3, 10e-3, 100e-3)
CORNERS = ("tt", "ss")
TEMPERATURES = (-40, 25, 125)
PHASES = ("up", "down")


@dataclass
class Limits:
    margin_mv: float
    forward_pa: float


@dataclass
class Point:
    """Least junction margin and greatest forward current of one ramp phase at one corner"""
    corner: str
    temp: float
    ramps: tuple
    hold: float
    phase: str
    margin: Reading
    forward: Reading

    @property
    def duration(self):
        return self.ramps[PHASES.index(self.phase)]

    def holds(self, limits):
        """Whether both figures meet their rows as the bench prints them for signoff"""
        return (float(bsinv.printed(self.margin.value * 1e3)) >= limits.margin_mv
                and float(bsinv.printed(self.forward.value * 1e12)) <= limits.forward_pa)


@dataclass
class Job:
    corner: corners.Corner
    run: bsinv.Run
    folder: Path
    deck: str
    saved: list


def limits(path=LIMITS):
    """The junction and forward current rows of the locked specification"""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        return Limits(float(rows["bsinv_junction"]["min"]), float(rows["bsinv_ramp_forward"]["max"]))
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path} gives no min of bsinv_junction and max of bsinv_ramp_forward") from None


def phase_of(waves, run, phase):
    """The waveforms of the rise and the hold, or of the fall and the tail"""
    split = bsinv.ramp_moments(run.ramps, run.hold)[2]
    times = waves["time"]
    keep = times < split if phase == "up" else times >= split
    if not numpy.any(keep):
        raise BenchError(f"{run.name} holds no point of its {phase} ramp")
    return {name: values[keep] for name, values in waves.items()}


def least_margin(points):
    return bsinv.least(points, lambda point: point.margin.value)


def greatest_forward(points):
    return bsinv.greatest(points, lambda point: point.forward.value)


def fastest(points, limits, phase):
    """The shortest ramp of a phase at which every corner holds, and every longer one too"""
    chosen = [point for point in points if point.phase == phase]
    durations = sorted({point.duration for point in chosen})
    if not durations:
        raise BenchError(f"no {phase} ramp was run")
    places = {(point.corner, point.temp) for point in chosen}
    holding = None
    for duration in reversed(durations):
        found = [point for point in chosen if point.duration == duration]
        if {(point.corner, point.temp) for point in found} != places:
            raise BenchError(f"the {phase} ramp of {duration * 1e3:g} ms was not run at every corner")
        if not all(point.holds(limits) for point in found):
            break
        holding = duration
    if holding is None:
        raise BenchError(f"no {phase} ramp up to {durations[-1] * 1e3:g} ms holds at every corner")
    return holding


class Study:
    """The ramp runs of the bsinv bench on one netlist, run a few at a time"""

    def __init__(self, netlist, folder, workers, report=print):
        self.netlist, self.folder, self.workers, self.report = netlist, Path(folder), workers, report
        text = Path(netlist).read_text()
        self.bsinv = bsinv.subcircuit(text, bsinv.BSINV)
        self.driver = bsinv.subcircuit(text, bsinv.DRIVER)
        self.window = cells.window(bsinv.BSINV)
        self.corners = corners.load()
        self.started = time.time()

    def jobs(self, label, places, settings):
        """Every ramp run of the bench at each place, a corner and temperature, and each setting of
        ramps and hold"""
        found = []
        for name, temp in places:
            corner = dataclasses.replace(self.corners[name], temp=temp)
            for ramps, hold in settings:
                for run in bsinv.runs(self.window, ramps=ramps, hold=hold):
                    if run.kind != "ramp":
                        continue
                    deck, saved = bsinv.deck(run, corner, self.netlist, self.bsinv, self.driver, self.window)
                    where = (self.folder / label / f"{name}_{temp:g}C_up{ramps[0] * 1e3:g}ms_hold{hold * 1e3:g}ms_"
                             f"down{ramps[1] * 1e3:g}ms" / run.name)
                    found.append(Job(corner, run, where, deck, saved))
        return found

    def points(self, label, places, settings, phase):
        """One point for each place and setting, over all the runs of a phase"""
        jobs = self.jobs(label, places, settings)
        self.report(f"bsinv ramp study: {label}, {len(jobs)} runs on {self.workers} workers")
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for done, _ in enumerate(pool.map(bsinv.simulate, [(job.folder, job.deck) for job in jobs]), 1):
                if done % 20 == 0 or done == len(jobs):
                    self.report(f"bsinv ramp study: {done} of {len(jobs)} runs done after "
                                f"{time.time() - self.started:.0f} s")
        grouped = {}
        for job in jobs:
            parts = bsinv.instances(self.bsinv, self.driver, job.run.buffered)[-2:]
            waves = phase_of(bsinv.read_raw(job.folder / "run.raw", job.saved), job.run, phase)
            label_of_run = f"{job.run.name}, {phase} ramp"
            key = (job.corner.name, job.corner.temp, job.run.ramps, job.run.hold)
            margins, forward = grouped.setdefault(key, ([], []))
            margins += bsinv.junction_margins(waves, parts, label_of_run)
            forward += bsinv.forward_currents(waves, parts, label_of_run)
        return [Point(name, temp, ramps, hold, phase, bsinv.least(margins), bsinv.greatest(forward))
                for (name, temp, ramps, hold), (margins, forward) in grouped.items()]


def place_label(place):
    return f"{place[0]} {place[1]:g} C"


def table(title, points, places, column):
    """A list-table of least margins, one row for each value of the column and one column a place"""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", f"   * - {column[0]}"]
    lines += [f"     - {place_label(place)}" for place in places]
    for value in sorted({column[1](point) for point in points}):
        lines.append(f"   * - {value * 1e3:g}")
        for place in places:
            (point,) = [point for point in points if (point.corner, point.temp) == place and column[1](point) == value]
            lines.append(f"     - {point.margin.value * 1e3:.1f}")
    return lines + [""]


def worst_line(points):
    worst = least_margin(points)
    return (f"The least margin there is {worst.margin.value * 1e3:.1f} mV, at {place_label((worst.corner, worst.temp))}, "
            f"at {worst.margin.where}.")


def page(found, limits, chosen, command):
    """The study's report in reStructuredText"""
    up, down, held = found["up"], found["down"], found["hold"]
    places = [(name, temp) for name in CORNERS for temp in TEMPERATURES]
    lines = [f".. Generated by {command}; do not edit.", "", "Supply ramp study of crawl_bsinv_1",
             "==================================", "",
             f"``{command}`` runs the ten ramp runs of the bsinv bench on the extracted cells at each corner "
             "and temperature, with the window following VDD by its ratio and with each window rail skewed by its "
             f"tolerance. VDD is held for {bsinv.RAMP_HOLD_S * 1e3:g} ms between the ramps, unless a table says "
             "otherwise. A ramp holds where the least junction margin stays at or above "
             f"{limits.margin_mv:g} mV while VDD is at or above {bsinv.FLOOR_V:g} V, and the largest forward "
             f"junction current below that stays at or below {limits.forward_pa:g} pA. Each ramp takes the time "
             "given from 0 V to VDD or back.", "",
             "Rising supply", "-------------", "",
             "VDD rises and falls in the same time, and only the rise and the hold are read.", ""]
    lines += table("Least junction margin in mV while VDD rises", up, places, ("Rise (ms)", lambda point: point.duration))
    lines += [f"Every rise from {chosen['up'] * 1e3:g} ms holds at every corner. "
              f"{worst_line([point for point in up if point.duration == chosen['up']])} "
              f"The bench rises in {bsinv.RAMP_UP_S * 1e3:g} ms.", "",
              "Falling supply", "--------------", "",
              f"VDD rises in {bsinv.RAMP_UP_S * 1e3:g} ms, the rise that the bench runs, and only the fall "
              "and the tail are read.", ""]
    lines += table("Least junction margin in mV while VDD falls", down, places, ("Fall (ms)", lambda point: point.duration))
    lines += [f"Every fall from {chosen['down'] * 1e3:g} ms in the table holds at every corner. "
              f"{worst_line([point for point in down if point.duration == chosen['down']])} "
              f"The bench falls in {bsinv.RAMP_DOWN_S * 1e3:g} ms.", "",
              "Hold between the ramps", "----------------------", "",
              f"At {place_label(chosen['place'])}, where that fall keeps the least margin, VDD rises in "
              f"{bsinv.RAMP_UP_S * 1e3:g} ms and falls in {chosen['down'] * 1e3:g} ms with each hold of the "
              "table between them.", ""]
    lines += table("Least junction margin in mV while VDD falls, by hold", held, [chosen["place"]],
                   ("Hold (ms)", lambda point: point.hold))
    forward = greatest_forward(up + down + held)
    lines += [f"The largest forward current below {bsinv.FLOOR_V:g} V in any run is "
              f"{forward.forward.value * 1e12:.3g} pA, at {place_label((forward.corner, forward.temp))}, at "
              f"{forward.forward.where}.", ""]
    return "\n".join(lines)


def check_bench(chosen):
    """The bench must ramp no faster than the study allows"""
    for phase, ramp in (("up", bsinv.RAMP_UP_S), ("down", bsinv.RAMP_DOWN_S)):
        if ramp < chosen[phase]:
            raise BenchError(f"the bench ramps {phase} in {ramp * 1e3:g} ms, faster than the "
                             f"{chosen[phase] * 1e3:g} ms that holds")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the fastest supply ramps, up and down, at which "
                                                 "crawl_bsinv_1 keeps its junction and forward current rows.")
    parser.add_argument("--netlist", nargs=2, default=["build/extracted/crawl_bsinv_1.spice",
                                                       "build/extracted/crawl_buf_1.spice"])
    parser.add_argument("--runs", default="build/study/bsinv_ramp")
    parser.add_argument("--out", default="doc/bsinv_ramp.rst")
    parser.add_argument("--workers", type=int, default=2)
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m study.bsinv_ramp", *argv])
    try:
        # Join both cells into one netlist
        folder = Path(args.runs)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(Path(path).read_text() + "\n" for path in args.netlist))
        bounds = limits()
        study = Study(netlist, folder, args.workers, report=lambda line: print(line, flush=True))
        places = [(name, temp) for name in CORNERS for temp in TEMPERATURES]

        # Sweep the rise, then the fall after the bench's rise
        found, chosen = {}, {}
        found["up"] = study.points("rise", places, [((ramp, ramp), bsinv.RAMP_HOLD_S) for ramp in RISES_S], "up")
        chosen["up"] = fastest(found["up"], bounds, "up")
        found["down"] = study.points("fall", places, [((bsinv.RAMP_UP_S, ramp), bsinv.RAMP_HOLD_S)
                                                      for ramp in FALLS_S], "down")
        chosen["down"] = fastest(found["down"], bounds, "down")

        # Vary the hold before the chosen fall where its margin is least
        least = least_margin(point for point in found["down"] if point.duration == chosen["down"])
        chosen["place"] = (least.corner, least.temp)
        found["hold"] = study.points("hold", [chosen["place"]], [((bsinv.RAMP_UP_S, chosen["down"]), hold)
                                                                 for hold in HOLDS_S], "down")
        Path(args.out).write_text(page(found, bounds, chosen, command))
        print(f"wrote {args.out}")
        for phase in PHASES:
            print(f"bsinv ramp study: fastest {phase} ramp {chosen[phase] * 1e3:g} ms")

        # Refuse a fall that misses after a longer hold, and a bench that ramps faster than allowed
        if not all(point.holds(bounds) for point in found["hold"]):
            raise BenchError(f"a fall of {chosen['down'] * 1e3:g} ms misses after a longer hold")
        check_bench(chosen)
    except (BenchError, CellError, CornerError, OSError) as error:
        print(f"study.bsinv_ramp: {error}", file=sys.stderr)
        return 1
    print(f"bsinv ramp study: done after {time.time() - study.started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
