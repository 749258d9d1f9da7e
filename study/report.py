"""Leakage-per-delay report and plot"""

import argparse
import html
import math
import os
import sys
from pathlib import Path

from charz import corners, reference
from charz.cells import CellError
from charz.corners import CornerError
from charz.logic import FunctionError
from charz.reference import ComparisonError
from charz.spice import SimulationError
from study import leakage
from study.leakage import StudyError

KIT_CELLS = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
KIT_REFERENCE = "sg13g2_dlygate4sd3_1"

# Plot size and margins in pixels, and one colour for each cell in turn
WIDTH, HEIGHT = 760, 460
LEFT, RIGHT, TOP, BOTTOM = 70, 260, 20, 50
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#16a085", "#7f8c8d"]


def corner_label(corner):
    return f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C"


def ratios(rows, beside):
    """Each row's leakage per ps over that of the reference cell at its matching corner, both ways"""
    found = {row.corner: row for row in rows if row.cell == KIT_REFERENCE}
    result = []
    for row in rows:
        match = beside.get(row.corner, row.corner)
        if match not in found:
            raise StudyError(f"{KIT_REFERENCE} has no figures at {match}, the corner beside {row.corner}")
        other = found[match]
        result.append((row.dc_per_ps / other.dc_per_ps, row.two_period_per_ps / other.two_period_per_ps))
    return result


def list_table(title, headings, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def results_table(rows, areas, settings, beside):
    """One row for each cell and corner"""
    headings = ["Cell", "Corner", "Area (um2)", "Delay (ps)", "DC leakage (pW)", "Two-period leakage (pW)",
                "DC per ps (fW)", "Two-period per ps (fW)", "Agreement (%)",
                f"DC per ps over {KIT_REFERENCE}", "Two-period per ps over the same"]
    cells = [[f"``{row.cell}``", corner_label(settings[row.corner]), f"{areas[row.cell]:.2f}",
              f"{row.delay * 1e12:.1f}", f"{row.dc * 1e12:.4g}", f"{row.two_period * 1e12:.4g}",
              f"{row.dc_per_ps * 1e15:.4g}", f"{row.two_period_per_ps * 1e15:.4g}", f"{row.agreement_pct:.4f}",
              f"{dc_ratio:.3g}", f"{two_period_ratio:.3g}"]
             for row, (dc_ratio, two_period_ratio) in zip(rows, ratios(rows, beside))]
    return list_table("Leakage per picosecond of delay", headings, cells)


def periods_table(rows, settings):
    """The periods of each cell and corner, with the checks on them"""
    headings = ["Cell", "Corner", "Switching energy (pJ)", "Long period (ms)", "Short period (ms)",
                "Leakage in the long period (%)", "Move with tighter tolerances (%)"]
    cells = [[f"``{row.cell}``", corner_label(settings[row.corner]), f"{row.switching_energy * 1e12:.3g}",
              f"{row.long_period * 1e3:g}", f"{row.short_period * 1e3:g}", f"{row.leakage_share * 100:.0f}",
              f"{row.move * 100:.4f}"] for row in rows]
    return list_table("Periods of the two-period method", headings, cells)


def agreement_lines(rows, crawl_cells, limit):
    """A sentence on the worst corner of each CRAWL delay cell"""
    lines = []
    for name in crawl_cells:
        found = leakage.worst([row for row in rows if row.cell == name])
        verdict = "which meets" if leakage.within(found.agreement_pct, limit) else "which misses"
        lines.append(f"``{name}`` agrees within {found.agreement_pct:.4f} % at its worst corner, "
                     f"{found.corner}, {verdict} the limit of {limit:g} %.")
    return lines


def page(rows, areas, settings, beside, crawl_cells, limit, plot_name, command):
    margin, ratio = leakage.PERIOD_MARGIN, leakage.PERIOD_RATIO
    share, move = leakage.LEAKAGE_SHARE_MIN, leakage.TIGHTER_MOVE
    lines = [
        f".. Written by {command}; do not edit",
        "",
        "Leakage per picosecond of delay",
        "===============================",
        "",
        "A delay cell in the wake-up timer leaks for as long as the timer waits, and you pay for its delay "
        "with that leakage. This page divides the standby leakage of each CRAWL delay cell by the delay that "
        "it gives, so that you can compare cells of different delays with each other and with the kit's "
        "delay gates.",
        "",
        "Each leakage figure is measured on the cell's extracted netlist in two independent ways. For every "
        f"CRAWL delay cell the two must agree within {limit:g} % at both corners, which signoff checks "
        "through the bench ``leakage``.",
        "",
        "Measurement",
        "-----------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - How it is measured",
        "   * - Delay",
        f"     - Mean of the output's rising and falling 50 % delays, with a {leakage.LOAD_PF * 1000:g} fF load "
        f"and an input ramp of {leakage.RAMP_NS:g} ns from rail to rail",
        "   * - DC leakage",
        "     - Mean of the VDD supply power at the operating points with the input low and with it high, "
        "by the characteriser's leakage rules",
        "   * - Two-period leakage",
        "     - Eq. (3) of the bootstrapped-inverter brief (section III-B), (E1 - E2) / (T1 - T2), where E1 and "
        "E2 are the energies that VDD gives over periods T1 and T2 of one transient, each period holding "
        "one rising and one falling input edge",
        "   * - Agreement",
        "     - Difference of the two leakage figures as a share of the DC figure",
        "   * - Leakage per ps",
        "     - Leakage over delay",
        "",
        f"The long period T1 is chosen so that leakage gives at least {margin} times the switching energy "
        f"of one cycle, rounded up to 1, 2 or 5 in its decade, and T2 is {ratio} times shorter. A pair is "
        f"refused when leakage gives under {share * 100:g} % of the long period's energy. Each pair runs again "
        f"with tenfold tighter transient tolerances, and the two-period figure must move by under "
        f"{move * 100:g} %.",
        "",
        "Results",
        "-------",
        "",
        *results_table(rows, areas, settings, beside),
        "",
        f"The last two columns divide each cell's leakage per ps by that of ``{KIT_REFERENCE}`` at the "
        "matching corner. The kit's typical corner stands beside tt and its slow corner beside ss.",
        "",
        *agreement_lines(rows, crawl_cells, limit),
        "",
        f".. image:: {plot_name}",
        "   :alt: Leakage against delay on log axes, both methods, every cell and corner",
        "",
        "Periods",
        "-------",
        "",
        *periods_table(rows, settings),
        "",
        "Running the study",
        "-----------------",
        "",
        "You regenerate this page and its plot with ``python3 -m study`` from the project's root. It needs "
        "``PDK_ROOT``, the extracted netlists of the CRAWL delay cells, and those of the kit's delay gates, "
        "which ``signoff extract signoff/crawl.toml " + " ".join(KIT_CELLS) + "`` writes into "
        "``build/extracted``. Its ngspice runs stay in ``build/study``.",
        "",
        f"This page was written by ``{command}``.",
        "",
    ]
    return "\n".join(lines)


# Plot

def decades(values):
    low = math.floor(math.log10(min(values)))
    high = math.ceil(math.log10(max(values)))
    return low, high if high > low else low + 1


def svg(rows, command):
    """Leakage against delay on log axes, a filled circle for DC and an open square for two-period"""
    delays = [row.delay * 1e12 for row in rows]
    leaks = [value * 1e12 for row in rows for value in (row.dc, row.two_period)]
    x_low, x_high = decades(delays)
    y_low, y_high = decades(leaks)
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x(value):
        return LEFT + (math.log10(value) - x_low) / (x_high - x_low) * plot_width

    def y(value):
        return TOP + plot_height - (math.log10(value) - y_low) / (y_high - y_low) * plot_height

    # Say on the first line who wrote the file, in a desc element, since a comment may not hold the "--" of an option
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
        f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">'
        f"<desc>Written by {html.escape(command)}; do not edit</desc>",
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
    ]

    # Draw the decade grid and its labels
    for power in range(x_low, x_high + 1):
        position = x(10.0 ** power)
        lines.append(f'<line x1="{position:.1f}" y1="{TOP}" x2="{position:.1f}" y2="{TOP + plot_height}" '
                     'stroke="#dddddd"/>')
        lines.append(f'<text x="{position:.1f}" y="{TOP + plot_height + 16}" text-anchor="middle">'
                     f'{10.0 ** power:g}</text>')
    for power in range(y_low, y_high + 1):
        position = y(10.0 ** power)
        lines.append(f'<line x1="{LEFT}" y1="{position:.1f}" x2="{LEFT + plot_width}" y2="{position:.1f}" '
                     'stroke="#dddddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{position + 4:.1f}" text-anchor="end">{10.0 ** power:g}</text>')
    lines.append(f'<rect x="{LEFT}" y="{TOP}" width="{plot_width}" height="{plot_height}" fill="none" '
                 'stroke="black"/>')
    lines.append(f'<text x="{LEFT + plot_width / 2:.1f}" y="{HEIGHT - 10}" text-anchor="middle">Delay (ps)</text>')
    lines.append(f'<text x="16" y="{TOP + plot_height / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {TOP + plot_height / 2:.1f})">Leakage (pW)</text>')

    # Mark each cell and corner both ways, numbered as in the legend
    names = list(dict.fromkeys(row.cell for row in rows))
    colour = {name: COLOURS[index % len(COLOURS)] for index, name in enumerate(names)}
    for number, row in enumerate(rows, 1):
        centre = x(row.delay * 1e12)
        dc, two = y(row.dc * 1e12), y(row.two_period * 1e12)
        lines.append(f'<circle cx="{centre:.1f}" cy="{dc:.1f}" r="4" fill="{colour[row.cell]}"/>')
        lines.append(f'<rect x="{centre - 6:.1f}" y="{two - 6:.1f}" width="12" height="12" fill="none" '
                     f'stroke="{colour[row.cell]}" stroke-width="1.5"/>')
        lines.append(f'<text x="{centre + 9:.1f}" y="{dc - 6:.1f}" fill="{colour[row.cell]}">{number}</text>')

    # Write the legend, one line for each cell and corner and one for each method
    left = LEFT + plot_width + 16
    for number, row in enumerate(rows, 1):
        top = TOP + 10 + 18 * (number - 1)
        lines.append(f'<text x="{left}" y="{top}" fill="{colour[row.cell]}">{number} {row.cell} {row.corner}</text>')
    top = TOP + 10 + 18 * (len(rows) + 1)
    lines.append(f'<circle cx="{left + 5}" cy="{top - 4}" r="4" fill="black"/>')
    lines.append(f'<text x="{left + 18}" y="{top}">DC</text>')
    lines.append(f'<rect x="{left - 1}" y="{top + 8}" width="12" height="12" fill="none" stroke="black" '
                 'stroke-width="1.5"/>')
    lines.append(f'<text x="{left + 18}" y="{top + 18}">two-period</text>')
    lines += ["</svg>", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the leakage per ps of delay of the CRAWL delay cells "
                                                 "and the kit's delay gates, and write the report and its plot.")
    parser.add_argument("--cells", nargs="+", default=leakage.DELAY_CELLS, help="CRAWL delay cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/study")
    parser.add_argument("--out", default="doc/leakage.rst")
    parser.add_argument("--plot", default="doc/leakage.svg")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m study", *argv])

    try:
        # Describe every cell and corner before any simulation
        limit = leakage.agreement_limit()
        crawl_corners = corners.load()
        kit_corners = reference.kit_corners()
        missing = [name for name in reference.BESIDE if name not in crawl_corners]
        missing += [name for name in reference.BESIDE.values() if name not in kit_corners]
        if missing:
            raise StudyError(f"the corners {', '.join(missing)} are not defined")
        plan = [(leakage.crawl_cell(name, Path(args.extracted) / f"{name}.spice"),
                 [crawl_corners[name] for name in reference.BESIDE]) for name in args.cells]
        plan += [(reference.kit_cell(name, args.extracted), [kit_corners[name] for name in reference.BESIDE.values()])
                 for name in KIT_CELLS]

        # Measure each cell at its corners, one run at a time
        rows, areas, settings = [], {}, {}
        for cell, chosen in plan:
            areas[cell.name] = cell.area
            for corner in chosen:
                settings[corner.name] = corner
                rows.append(leakage.measure_cell(cell, corner, Path(args.runs) / cell.name / corner.name))
        text = page(rows, areas, settings, reference.BESIDE, args.cells, limit,
                    os.path.relpath(args.plot, Path(args.out).parent), command)
        drawing = svg(rows, command)
    except (CellError, ComparisonError, CornerError, FunctionError, SimulationError, StudyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    Path(args.plot).write_text(drawing)
    print(f"wrote {args.plot}")
    return 0
