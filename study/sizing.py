"""Sizing sweep of crawl_dly4_1"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from charz import corners
from charz.corners import CornerError
from charz.spice import SimulationError, results, run
from layout import template
from study.leakage import LOAD_PF, RAMP_NS

# Least width that the template can contact, set by the contact's distance from the rails
WIDTH_MIN = round(template.CONTACT_LOW + template.RULES["Cnt.a"] + template.RULES["Cnt.c"] - template.NMOS_BOTTOM, 4)

# Output stage of crawl_buf_1, so that the delay cell drives as the buffer does
OUTPUT_NMOS = 0.8
OUTPUT_PMOS = 1.6

# Slowest internal transition allowed at the slow corner, the largest input slew of the Liberty tables
SLEW_LIMIT_NS = 2.0

# Wiring capacitance of each internal node in fF, couplings included, rounded up from the extraction of the cell
# as drawn. It adds about a third to the delay, so a sweep without it would choose gates too long.
WIRING_FF = {"n1": 2.1, "n2": 2.3, "n3": 1.7}

INNER_LENGTHS = (0.6, 1.0, 1.5, 1.8, 2.0, 2.2, 2.3, 2.4, 2.5, 2.6, 3.0)
PMOS_WIDTHS = (WIDTH_MIN, 2 * WIDTH_MIN)
INTERNAL = ("n1", "n2", "n3")


@dataclass(frozen=True)
class Sizing:
    inner_length: float
    input_pmos: float
    inner_pmos: float

    def sites(self):
        """Width in sites of four stages in two pairs that share a source, with one diffusion break"""
        lengths = [template.NMOS_LENGTH_MIN, self.inner_length, self.inner_length, template.NMOS_LENGTH_MIN]
        pair = 2 * template.END_DIFFUSION + template.CONTACTED_GAP
        width = 2 * template.SIDE_MARGIN + 2 * pair + template.BREAK_GAP + sum(lengths)
        return math.ceil(round(width / template.SITE_WIDTH, 6))

    def netlist(self):
        """The four stages as drawn devices, with the drawn cell's wiring on the internal nodes.
        The kit's models take pre_layout=0 for an extracted device, which leaks about half as much as
        its schematic default, so the sweep uses it too."""
        inner = self.inner_length
        drawn = "pre_layout=0"
        wiring = [f"c_{node} {node} VSS {capacitance:g}f" for node, capacitance in WIRING_FF.items()]
        return "\n".join([
            ".subckt dly4 A X VDD VSS",
            f"XMN0 n1 A VSS VSS sg13_hv_nmos w={WIDTH_MIN}u l={template.NMOS_LENGTH_MIN}u {drawn}",
            f"XMP0 n1 A VDD VDD sg13_hv_pmos w={self.input_pmos}u l={template.PMOS_LENGTH_MIN}u {drawn}",
            f"XMN1 n2 n1 VSS VSS sg13_hv_nmos w={WIDTH_MIN}u l={inner}u {drawn}",
            f"XMP1 n2 n1 VDD VDD sg13_hv_pmos w={self.inner_pmos}u l={inner}u {drawn}",
            f"XMN2 n3 n2 VSS VSS sg13_hv_nmos w={WIDTH_MIN}u l={inner}u {drawn}",
            f"XMP2 n3 n2 VDD VDD sg13_hv_pmos w={self.inner_pmos}u l={inner}u {drawn}",
            f"XMN3 X n3 VSS VSS sg13_hv_nmos w={OUTPUT_NMOS}u l={template.NMOS_LENGTH_MIN}u {drawn}",
            f"XMP3 X n3 VDD VDD sg13_hv_pmos w={OUTPUT_PMOS}u l={template.PMOS_LENGTH_MIN}u {drawn}",
            *wiring,
            ".ends dly4",
        ])


def deck(title, netlist, subckt, corner):
    """Leakage at both input levels, then one pulse through a loaded copy"""
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [
        f"* {title} at {corner.name}",
        corner.models(),
        netlist,
        f".temp {corner.temp:g}",
        ".option abstol=1e-16",
        f"v_low vdd_low 0 {vdd:g}",
        f"v_high vdd_high 0 {vdd:g}",
        f"v_pulse vdd_pulse 0 {vdd:g}",
        "v_a_low a_low 0 0",
        f"v_a_high a_high 0 {vdd:g}",
        f"x_low a_low x_low vdd_low 0 {subckt}",
        f"x_high a_high x_high vdd_high 0 {subckt}",
        f"v_in in 0 pwl(0 0 1n 0 {1 + RAMP_NS:g}n {vdd:g} 100n {vdd:g} {100 + RAMP_NS:g}n 0)",
        f"x_pulse in out vdd_pulse 0 {subckt}",
        f"c_load out 0 {LOAD_PF:g}p",
        ".control",
        "set numdgt=12",
        "op",
        "print i(v_low) i(v_high)",
        "tran 20p 200n",
        f"meas tran delay_rise trig v(in) val={half:g} rise=1 targ v(out) val={half:g} rise=1",
        f"meas tran delay_fall trig v(in) val={half:g} fall=1 targ v(out) val={half:g} fall=1",
    ]
    for node in INTERNAL:
        lines += [
            f"meas tran rise_{node} trig v(x_pulse.{node}) val={low:g} rise=1 targ v(x_pulse.{node}) val={high:g} rise=1",
            f"meas tran fall_{node} trig v(x_pulse.{node}) val={high:g} fall=1 targ v(x_pulse.{node}) val={low:g} fall=1",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(title, netlist, subckt, corner, folder):
    """Leakage in W, delay in s and the slowest internal transition in s"""
    names = ["i(v_low)", "i(v_high)", "delay_rise", "delay_fall"]
    names += [f"{edge}_{node}" for node in INTERNAL for edge in ("rise", "fall")]
    values = results(run(folder, deck(title, netlist, subckt, corner)), names, f"{folder}/run.log: ")
    leakage = -corner.vdd * (values["i(v_low)"] + values["i(v_high)"]) / 2
    if leakage <= 0:
        raise SimulationError(f"{folder}: the supply delivers {leakage:.3g} W, which is no leakage")
    delay = (values["delay_rise"] + values["delay_fall"]) / 2
    slew = max(values[f"{edge}_{node}"] for node in INTERNAL for edge in ("rise", "fall"))
    return leakage, delay, slew


def choose(rows, slow="ss", typical="tt"):
    """The sizing of least leakage per ps at the typical corner, then least area, within the slew limit"""
    allowed = [row for row in rows if row[slow][2] <= SLEW_LIMIT_NS * 1e-9]
    if not allowed:
        raise ValueError(f"no sizing keeps its internal transitions within {SLEW_LIMIT_NS} ns at {slow}")
    return min(allowed, key=lambda row: (row[typical][0] / row[typical][1], row["sizing"].sites()))


def report(rows, chosen, command, extracted=None):
    lines = [f".. Written by {command}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Inner L (um)", "     - Input PMOS W (um)", "     - Inner PMOS W (um)", "     - Sites",
             "     - Leakage tt (pW)", "     - Delay tt (ns)", "     - Leakage per ps tt (fW)",
             "     - Leakage per ps ss (fW)", "     - Slowest internal transition ss (ns)"]
    for row in rows:
        sizing = row["sizing"]
        mark = " (chosen)" if row is chosen else ""
        leakage, delay, _ = row["tt"]
        lines += [f"   * - {sizing.inner_length:g}{mark}", f"     - {sizing.input_pmos:g}",
                  f"     - {sizing.inner_pmos:g}", f"     - {sizing.sites()}",
                  f"     - {leakage * 1e12:.3f}", f"     - {delay * 1e9:.3f}",
                  f"     - {leakage / delay * 1e3:.4f}",
                  f"     - {row['ss'][0] / row['ss'][1] * 1e3:.3f}",
                  f"     - {row['ss'][2] * 1e9:.2f}"]
    if extracted:
        typical, slow = extracted["tt"], extracted["ss"]
        lines += ["", f"On the extracted netlist of the cell as drawn, the same runs give a leakage of "
                      f"{typical[0] * 1e12:.3f} pW and a delay of {typical[1] * 1e9:.3f} ns at tt, and a slowest "
                      f"internal transition of {slow[2] * 1e9:.2f} ns at ss."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the inner gate length and input stage of crawl_dly4_1 "
                                                 "on its schematic and write the sizing table.")
    parser.add_argument("--out", default="doc/dly4_sizing.rst")
    parser.add_argument("--runs", default="build/sizing")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", help="an extracted netlist of the chosen cell, measured the same way")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m study.sizing", *argv])

    start = time.time()
    try:
        # Refuse a missing extracted netlist before the sweep
        extracted_path = Path(args.extracted) if args.extracted else None
        if extracted_path and not extracted_path.is_file():
            raise SimulationError(f"there is no extracted netlist {extracted_path}")

        known = corners.load()
        planned = [(Sizing(length, first, inner), known[name]) for length in INNER_LENGTHS
                   for first in PMOS_WIDTHS for inner in PMOS_WIDTHS for name in ("tt", "ss")]

        def execute(entry):
            sizing, corner = entry
            folder = Path(args.runs) / (f"L{sizing.inner_length:g}_P{sizing.input_pmos:g}_{sizing.inner_pmos:g}"
                                        f"_{corner.name}")
            label = (f"inner L {sizing.inner_length:g} um, input PMOS {sizing.input_pmos:g} um, "
                     f"inner PMOS {sizing.inner_pmos:g} um")
            leakage, delay, slew = outcome = measure(f"dly4 sizing, {label}", sizing.netlist(), "dly4", corner, folder)
            print(f"  {label}, {corner.name}: leakage {leakage * 1e12:.3f} pW, delay {delay * 1e9:.3f} ns, "
                  f"slowest internal transition {slew * 1e9:.2f} ns", flush=True)
            return outcome

        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            outcomes = list(pool.map(execute, planned))
        rows = []
        for (sizing, corner), outcome in zip(planned, outcomes):
            if not rows or rows[-1]["sizing"] != sizing:
                rows.append({"sizing": sizing})
            rows[-1][corner.name] = outcome
        chosen = choose(rows)

        # Measure the drawn cell the same way
        extracted = {}
        if extracted_path:
            path = extracted_path.resolve()
            for name in ("tt", "ss"):
                folder = Path(args.runs) / f"extracted_{name}"
                extracted[name] = measure(f"{path.stem}, extracted", f".include {path}", path.stem,
                                          known[name], folder)
                leakage, delay, slew = extracted[name]
                print(f"  {path.stem} extracted, {name}: leakage {leakage * 1e12:.3f} pW, delay {delay * 1e9:.3f} ns, "
                      f"slowest internal transition {slew * 1e9:.2f} ns")
    except (CornerError, SimulationError, ValueError) as error:
        print(f"study.sizing: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(report(rows, chosen, command, extracted))
    sizing = chosen["sizing"]
    print(f"chose inner L {sizing.inner_length:g} um, input PMOS {sizing.input_pmos:g} um and inner PMOS "
          f"{sizing.inner_pmos:g} um; wrote {args.out} in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
