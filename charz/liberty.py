"""Liberty writer and reader"""

from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import InvalidLiteral, UnexpectedEndOfFile, UnexpectedToken

from charz import logic, measure

TIME = 1e9          # s to ns
CAPACITANCE = 1e12  # F to pF
POWER = 1e12        # W to pW
ENERGY = 1e12       # J to pJ, the unit of V2 pF

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"

# Table groups of the timing checks, with the level that D moves to or that the pulse holds
CONSTRAINTS = (("rise_constraint", 1), ("fall_constraint", 0))


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def lookup(kind, template, indices, values, scale, indent):
    """A table group over one index, with a list of values, or over two, with a list of rows"""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    lines += [f'{pad}  index_{position} ("{row(index, 1)}");' for position, index in enumerate(indices, 1)]
    lines.append(f"{pad}  values ( \\")
    rows = [f'{pad}    "{row(line, scale)}"' for line in (values if len(indices) == 2 else [values])]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def table(kind, template, values, scale, indent, grid):
    return lookup(kind, template, (grid.slews_ns, grid.loads_pf), values, scale, indent)


def sequential_templates(slews, grid):
    """Names of the constraint, pulse width and clock energy templates"""
    return {"constraint": f"constraint_{len(slews)}x{len(slews)}", "width": f"width_{len(slews)}",
            "energy": f"energy_{len(grid.slews_ns)}"}


def header(name, corner, generator, grid, slews=None, window=None):
    """Library attributes and templates, with those of the timing checks where slews gives their index
    and the window rails' voltages where a cell has them"""
    label = corner.label()
    lines = [
        f"/* {name}.lib, written by the CRAWL characteriser ({generator}); do not edit */",
        f"library ({name}) {{",
        f'  comment : "CRAWL thick-oxide cells at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, '
        f'mos_{corner.process}, from the netlists that signoff extract writes";',
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({label}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {label};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        *([f"  voltage_map (VBH, {number(window.high * corner.vdd)});",
           f"  voltage_map (VBL, {number(window.low * corner.vdd)});"] if window else []),
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {measure.SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {measure.SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {measure.SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {measure.SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {number(max(grid.slews_ns))};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(grid.slews_ns, 1)}");',
        f'    index_2 ("{row(grid.loads_pf, 1)}");',
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(grid.slews_ns, 1)}");',
        f'    index_2 ("{row(grid.loads_pf, 1)}");',
        "  }",
    ]
    if slews is None:
        return lines
    names = sequential_templates(slews, grid)
    return lines + [
        f"  lu_table_template ({names['constraint']}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{row(slews, 1)}");',
        f'    index_2 ("{row(slews, 1)}");',
        "  }",
        f"  lu_table_template ({names['width']}) {{",
        "    variable_1 : related_pin_transition;",
        f'    index_1 ("{row(slews, 1)}");',
        "  }",
        f"  power_lut_template ({names['energy']}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{row(grid.slews_ns, 1)}");',
        "  }",
    ]


def supplies(indent=4, window=False):
    """The pg_pin groups, with the window rails of a bootstrapped cell as a second pair"""
    pad = " " * indent
    pairs = [("VDD", "primary_power"), ("VSS", "primary_ground")]
    if window:
        pairs += [("VBH", "primary_power"), ("VBL", "primary_ground")]
    lines = []
    for pin, kind in pairs:
        lines += [f"{pad}pg_pin ({pin}) {{", f"{pad}  pg_type : {kind};", f"{pad}  voltage_name : {pin};", f"{pad}}}"]
    return lines


def cell_lines(result, grid):
    cell = result.cell
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]

    # Write a physical cell with its area and supplies only
    if cell.physical:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        if cell.physical == "fill":
            lines.append("    is_filler_cell : true;")
        lines += ["    cell_leakage_power : 0;", *supplies(), "  }"]
        return lines

    # Check that every figure was measured
    measured = [levels for levels, _ in result.leakage]
    if measured != cell.states():
        raise LibertyError(f"{cell.name} at {result.corner.name} has leakage for {len(measured)} of its "
                           f"{len(cell.states())} {'states' if cell.register else 'input states'}")
    unmeasured = [pin for pin in cell.inputs if pin not in result.capacitance]
    if unmeasured:
        raise LibertyError(f"{cell.name} at {result.corner.name} has no capacitance of {', '.join(unmeasured)}")
    strangers = [f"{arc.pin} to {arc.output}" for arc in result.arcs
                 if arc.pin not in cell.inputs or arc.output not in cell.outputs]
    if strangers:
        raise LibertyError(f"{cell.name} has an arc {strangers[0]}, which joins no input to an output of the cell")

    # Write leakage for each state. A bootstrapped cell draws it from all four rails, so its
    # figures name no one pg_pin.
    window = cell.window is not None
    lines.append(f"    cell_leakage_power : {number(result.mean_leakage * POWER)};")
    lines += supplies(window=window)
    for levels, power in result.leakage:
        # Leave out the group of a cell without inputs, where cell_leakage_power says it all
        if not levels:
            continue
        lines += ["    leakage_power () {", f'      when : "{logic.condition(levels)}";',
                  f"      value : {number(power * POWER)};", *([] if window else ["      related_pg_pin : VDD;"]),
                  "    }"]

    # Write the flip-flop's state
    if cell.register:
        lines += register_lines(result)

    # Write input pins with their capacitance
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  *(["      clock : true;"] if cell.register and pin == cell.register.clock else []),
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {number((rise + fall) / 2 * CAPACITANCE)};",
                  f"      rise_capacitance : {number(rise * CAPACITANCE)};",
                  f"      fall_capacitance : {number(fall * CAPACITANCE)};",
                  f"      max_transition : {number(max(grid.slews_ns))};"]
        if cell.register:
            lines += check_lines(result, pin, grid)
        lines.append("    }")

    # Write output pins with their arcs and energies
    for output, function in cell.outputs.items():
        arcs = [arc for arc in result.arcs if arc.output == output]
        power, ground = ("VBH", "VBL") if window else ("VDD", "VSS")
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]

        # Bound the load only where tables reach it, so a tie output has no limit
        if arcs:
            lines.append(f"      max_capacitance : {number(max(grid.loads_pf))};")
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
            lines += table("cell_rise", DELAY_TEMPLATE, arc.cell_rise, TIME, 8, arc.grid)
            lines += table("rise_transition", DELAY_TEMPLATE, arc.rise_transition, TIME, 8, arc.grid)
            lines += table("cell_fall", DELAY_TEMPLATE, arc.cell_fall, TIME, 8, arc.grid)
            lines += table("fall_transition", DELAY_TEMPLATE, arc.fall_transition, TIME, 8, arc.grid)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.pin}";',
                      "        related_pg_pin : VDD;"]
            lines += table("rise_power", ENERGY_TEMPLATE, arc.rise_energy, ENERGY, 8, arc.grid)
            lines += table("fall_power", ENERGY_TEMPLATE, arc.fall_energy, ENERGY, 8, arc.grid)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def register_lines(result):
    """The ff group of a flip-flop, after checking that its timing checks were all measured"""
    cell, figures = result.cell, result.register
    register = cell.register
    missing = [name for name, found in (("setup", figures and figures.setup), ("hold", figures and figures.hold),
                                        ("pulse width", figures and figures.width),
                                        ("clock energy", figures and figures.clock_energy))
               if not found or len(found) != 2]
    if missing:
        raise LibertyError(f"{cell.name} at {result.corner.name} is a flip-flop without its {', '.join(missing)}")
    return [f"    ff ({register.state}, {register.inverse}) {{", f'      clocked_on : "{register.clock}";',
            f'      next_state : "{register.data}";', "    }"]


def check_lines(result, pin, grid):
    """Timing checks and clock energy of an input pin of a flip-flop"""
    register, figures = result.cell.register, result.register
    names = sequential_templates(figures.slews, grid)
    lines = []

    # Write setup and hold of the data pin
    if pin == register.data:
        for kind, tables in (("setup_rising", figures.setup), ("hold_rising", figures.hold)):
            lines += ["      timing () {", f'        related_pin : "{register.clock}";', f"        timing_type : {kind};"]
            for group, edge in CONSTRAINTS:
                lines += lookup(group, names["constraint"], (figures.slews, figures.slews), tables[edge], TIME, 8)
            lines.append("      }")

    # Write the clock's pulse widths and its energy while Q holds
    if pin == register.clock:
        lines += ["      timing () {", f'        related_pin : "{register.clock}";', "        timing_type : min_pulse_width;"]
        for group, level in CONSTRAINTS:
            lines += lookup(group, names["width"], (figures.slews,), figures.width[level], TIME, 8)
        lines += ["      }", "      internal_power () {", "        related_pg_pin : VDD;"]
        for group, edge in (("rise_power", 1), ("fall_power", 0)):
            lines += lookup(group, names["energy"], (grid.slews_ns,), figures.clock_energy[edge], ENERGY, 8)
        lines.append("      }")
    return lines


def write(path, name, corner, results, generator, grid=measure.LIBRARY_GRID):
    indices = {tuple(result.register.slews) for result in results if result.register is not None}
    if len(indices) > 1:
        raise LibertyError(f"the flip-flops of {name} give their timing checks over different slews: {sorted(indices)}")
    windows = {result.cell.window for result in results if result.cell.window is not None}
    if len(windows) > 1:
        raise LibertyError(f"the bootstrapped cells of {name} have different windows: {list(windows)}")
    lines = header(name, corner, generator, grid, indices.pop() if indices else None,
                   windows.pop() if windows else None)
    for result in results:
        lines += cell_lines(result, grid)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def parse_problem(error):
    """The liberty-parser's complaint in words."""
    if isinstance(error, UnexpectedToken):
        found = "the end of the file" if error.actual is None else f"'{error.actual}'"
        return f"found {found} where {error.expected} was expected"
    if isinstance(error, InvalidLiteral):
        return f"cannot read '{error.literal}'"
    if isinstance(error, UnexpectedEndOfFile):
        return "the file ends early"
    return repr(error)


def read(path):
    """The library group of a Liberty file, refusing one that is missing, unreadable or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{path}: not valid Liberty near line {error.line_num + 1}: "
                           f"{parse_problem(error.e)}") from None
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not valid Liberty ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")
    return library
