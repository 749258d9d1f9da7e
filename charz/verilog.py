"""Verilog view from the Liberty files"""

import argparse
import shlex
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from charz import logic
from charz.liberty import LibertyError
from charz.liberty import read as read_liberty

# Specify point, with every slew in ns and the load in pF
SLEW = 0.1
LOAD = 0.01

# Index values closer than this to the specify point count as that point
TOLERANCE = 1e-9

DELAY_AXES = (("input_net_transition",), ("total_output_net_capacitance",))
CONSTRAINT_AXES = (("constrained_pin_transition", "related_pin_transition"),) * 2
PULSE_AXES = (("related_pin_transition", "constrained_pin_transition"),)

# Cell groups that describe signals or state this generator cannot model
UNSUPPORTED_GROUPS = ("bus", "bundle", "latch", "latch_bank", "ff_bank", "statetable")

OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class VerilogError(Exception):
    pass


@dataclass
class Register:
    state: str
    inverse: str
    next_state: tuple
    clock: str


@dataclass
class Cell:
    name: str
    pins: list
    supplies: list
    functions: dict
    register: Register | None
    arcs: dict

    def inputs(self):
        return [name for name, direction in self.pins if direction == "input"]


# Liberty functions

def parse_function(text):
    """Read a Liberty function into a tree of tuples, such as ("not", ("pin", "A")) for '!A'."""
    try:
        return logic.Function(text).tree
    except logic.FunctionError as error:
        raise VerilogError(str(error)) from None


def expression(tree, parent=None):
    """The tree as a Verilog expression, with parentheses wherever two operators meet."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + expression(tree[1], "not")
    text = f" {OPERATORS[kind]} ".join(expression(child, kind) for child in tree[1:])
    return text if parent in (None, kind) else f"({text})"


# Liberty values

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(group, key, where, default=None):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where} gives {key} {len(values)} times")
    if not values:
        if default is None:
            raise VerilogError(f"{where} has no {key}")
        return default
    return values[0]


def function_of(group, key, where, allowed):
    text = text_of(attribute(group, key, where))
    try:
        tree = parse_function(text)
    except VerilogError as error:
        raise VerilogError(f"{where}, {key}: {error}") from None
    unknown = sorted(set(logic.tree_pins(tree)) - set(allowed))
    if unknown and not allowed:
        raise VerilogError(f"{where}, {key} '{text}' names {', '.join(unknown)}, but the cell has no input, "
                           "so only a constant 1 or 0 can stand here")
    if unknown:
        raise VerilogError(f"{where}, {key} '{text}' names {', '.join(unknown)}, "
                           f"which is not one of {', '.join(allowed)}")
    return tree


def rows(value, key, where):
    strings = value if isinstance(value, list) else [value]
    found = []
    for string in strings:
        try:
            found.append([float(number) for number in text_of(string).split(",")])
        except ValueError:
            raise VerilogError(f"{where}: {key} holds '{text_of(string)}', which is not a list of numbers") from None
    return found


# Tables at the specify point

def bracket(index, point, variable, where):
    """The two index positions around the point and the fraction of the way from the first."""
    if not index[0] - TOLERANCE <= point <= index[-1] + TOLERANCE:
        raise VerilogError(f"{where}: its {variable} index runs from {index[0]:g} to {index[-1]:g}, "
                           f"which does not span the specify point {point:g}; refused rather than extrapolated")
    if len(index) == 1:
        return 0, 0, 0.0
    low = min(max(bisect_right(index, point) - 1, 0), len(index) - 2)
    fraction = (point - index[low]) / (index[low + 1] - index[low])
    return low, low + 1, min(max(fraction, 0.0), 1.0)


def table_value(group, key, templates, axes, where):
    """Read one table at SLEW on every slew axis and LOAD on a load axis, linearly on each axis."""
    where = f"{where}, {key}"
    tables = group.get_groups(key)
    if not tables:
        raise VerilogError(f"{where}: the table is missing")
    if len(tables) > 1:
        raise VerilogError(f"{where}: the table is given {len(tables)} times")
    table = tables[0]

    # Check the template's variables
    name = table.args[0] if table.args else "scalar"
    if name not in templates:
        raise VerilogError(f"{where}: template {name} is not a lu_table_template of the library")
    template = templates[name]
    variables = []
    for number, allowed in enumerate(axes, 1):
        variable = text_of(attribute(template, f"variable_{number}", f"template {name}"))
        if variable not in allowed:
            raise VerilogError(f"{where}: template {name} has variable_{number} {variable}, "
                               f"where {' or '.join(allowed)} is expected")
        variables.append(variable)
    if f"variable_{len(axes) + 1}" in template:
        raise VerilogError(f"{where}: template {name} has more than {len(axes)} variables")

    # Take each index from the table, else from its template
    indices = []
    for number in range(1, len(axes) + 1):
        source = table if f"index_{number}" in table else template
        index = rows(attribute(source, f"index_{number}", where), f"index_{number}", where)[0]
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise VerilogError(f"{where}: index_{number} does not rise strictly")
        indices.append(index)

    # Check the shape of the values
    values = rows(attribute(table, "values", where), "values", where)
    shape = [len(indices[0]), len(indices[1])] if len(axes) == 2 else [1, len(indices[0])]
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise VerilogError(f"{where}: values are not {shape[0]} rows of {shape[1]}")

    # Interpolate at the specify point
    points = [LOAD if variable == "total_output_net_capacitance" else SLEW for variable in variables]
    spans = [bracket(index, point, variable, where) for index, point, variable in zip(indices, points, variables)]
    if len(axes) == 1:
        low, high, fraction = spans[0]
        return (1 - fraction) * values[0][low] + fraction * values[0][high]
    (row_low, row_high, row_fraction), (column_low, column_high, column_fraction) = spans
    total = 0.0
    for row, row_weight in ((row_low, 1 - row_fraction), (row_high, row_fraction)):
        for column, column_weight in ((column_low, 1 - column_fraction), (column_high, column_fraction)):
            total += row_weight * column_weight * values[row][column]
    return total


# Liberty cells

def read_register(group, pins, where):
    """A rising-edge flip-flop without clear or preset, from an ff (STATE, INVERSE) group."""
    registers = group.get_groups("ff")
    if not registers:
        return None
    if len(registers) > 1:
        raise VerilogError(f"{where} has {len(registers)} ff groups")
    register = registers[0]
    where = f"{where}, ff"
    if len(register.args) != 2:
        raise VerilogError(f"{where} names {len(register.args)} variables, not a state and its inverse")
    state, inverse = (str(name) for name in register.args)
    clashing = {state, inverse} & {name for name, _ in pins}
    inputs = [name for name, direction in pins if direction == "input"]
    if clashing:
        raise VerilogError(f"{where} variable {', '.join(sorted(clashing))} is also a pin")
    for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2", "clocked_on_also"):
        if key in register:
            raise VerilogError(f"{where} has {key}; only a rising-edge flip-flop without reset is supported")
    clock = function_of(register, "clocked_on", where, inputs)
    if clock[0] != "pin":
        raise VerilogError(f"{where} is clocked on '{expression(clock)}'; only the rising edge of one pin "
                           "is supported")
    next_state = function_of(register, "next_state", where, inputs + [state, inverse])
    return Register(state, inverse, next_state, clock[1])


def read_arc(timing, pin, direction, cell, templates, where):
    """Key and figures of one timing group.

    Paths take (cell_rise, cell_fall). Setup and hold take (rise_constraint, fall_constraint), for
    the rising and the falling data edge. Pulse width takes the rise_constraint and fall_constraint
    tables of a min_pulse_width timing group on the clock pin, each over the clock's slew alone,
    for the high and the low pulse. Pulse widths given as min_pulse_width_high and
    min_pulse_width_low attributes are refused.
    """
    kind = text_of(attribute(timing, "timing_type", where, "combinational"))
    inputs = cell.inputs()
    register = cell.register

    # Read the related pin and the condition
    default = pin if kind == "min_pulse_width" else None
    related = text_of(attribute(timing, "related_pin", where, default)).split()
    if len(related) != 1:
        raise VerilogError(f"{where} has related_pin '{' '.join(related)}'; "
                           "give each related pin its own timing group")
    related = related[0]
    if related not in inputs:
        raise VerilogError(f"{where} has related_pin {related}, which is not an input pin")
    condition = None
    if "when" in timing:
        condition = function_of(timing, "when", where, inputs)

    # Check what the timing type needs
    if kind in ("combinational", "rising_edge"):
        needs, axes, tables = "output", DELAY_AXES, ("cell_rise", "cell_fall")
    elif kind in ("setup_rising", "hold_rising", "min_pulse_width"):
        needs, axes, tables = "input", CONSTRAINT_AXES, ("rise_constraint", "fall_constraint")
        if kind == "min_pulse_width":
            axes = PULSE_AXES
        if condition is not None:
            raise VerilogError(f"{where}: a when on {kind} is not supported")
    else:
        raise VerilogError(f"{where} has timing_type {kind}, which is not supported")
    if direction != needs:
        raise VerilogError(f"{where}: timing_type {kind} belongs on an {needs} pin")
    if kind != "combinational" and register is None:
        raise VerilogError(f"{where}: timing_type {kind} needs an ff group in the cell")
    if kind != "combinational" and related != register.clock:
        raise VerilogError(f"{where}: timing_type {kind} is related to {related}, not to the clock {register.clock}")
    if kind == "min_pulse_width" and pin != register.clock:
        raise VerilogError(f"{where}: min_pulse_width belongs on the clock pin {register.clock}")

    # Read the two figures at the specify point
    figures = tuple(table_value(timing, table, templates, axes, where) for table in tables)
    if needs == "output" and min(figures) < 0:
        raise VerilogError(f"{where}: a delay at the specify point is negative, which Verilog cannot hold")
    return (kind, related, pin, condition), figures


def describe(key):
    kind, related, pin, condition = key
    if kind == "combinational":
        text = f"arc ({related} => {pin})"
    elif kind == "rising_edge":
        text = f"arc (posedge {related} => {pin})"
    else:
        text = f"{kind} of {pin} to {related}"
    return text if condition is None else f"{text} if ({expression(condition)})"


def read_cell(group, templates, source):
    if not group.args:
        raise VerilogError(f"{source}: a cell group has no name")
    name = str(group.args[0])
    where = f"{source}: cell {name}"

    # Refuse groups that this generator cannot model
    for kind in UNSUPPORTED_GROUPS:
        if group.get_groups(kind):
            raise VerilogError(f"{where} has a {kind} group, which is not supported")

    # Read the pins
    supplies = [str(pin.args[0]) for pin in group.get_groups("pg_pin")]
    pins = []
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0])
        direction = text_of(attribute(pin, "direction", f"{where}, pin {pin_name}"))
        if direction not in ("input", "output"):
            raise VerilogError(f"{where}, pin {pin_name} has direction {direction}; "
                               "only input and output are supported")
        if "three_state" in pin:
            raise VerilogError(f"{where}, pin {pin_name} is three-state, which is not supported")
        for key in ("min_pulse_width_high", "min_pulse_width_low"):
            if key in pin:
                raise VerilogError(f"{where}, pin {pin_name} gives {key} as an attribute; "
                                   "give a min_pulse_width timing group instead")
        pins.append((pin_name, direction))
    if len({pin_name for pin_name, _ in pins}) != len(pins):
        raise VerilogError(f"{where} lists a pin twice")
    cell = Cell(name, pins, supplies, {}, None, {})
    cell.register = read_register(group, pins, where)

    # Read each output's function
    variables = cell.inputs() + ([cell.register.state, cell.register.inverse] if cell.register else [])
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0])
        if dict(pins)[pin_name] == "output":
            cell.functions[pin_name] = function_of(pin, "function", f"{where}, pin {pin_name}", variables)

    # Read the timing groups
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0])
        for number, timing in enumerate(pin.get_groups("timing"), 1):
            key, figures = read_arc(timing, pin_name, dict(pins)[pin_name], cell, templates,
                                    f"{where}, pin {pin_name}, timing group {number}")
            if key in cell.arcs:
                raise VerilogError(f"{where} gives {describe(key)} twice")
            cell.arcs[key] = figures

    # Require the flip-flop's checks
    if cell.register:
        kinds = {key[0] for key in cell.arcs}
        for kind in ("rising_edge", "setup_rising", "hold_rising", "min_pulse_width"):
            if kind not in kinds:
                raise VerilogError(f"{where} is a flip-flop without a {kind} timing group")
    return cell


def read_library(path):
    """The cells of one Liberty file, in the file's order."""
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise VerilogError(str(error)) from None

    # Check the units
    where = f"{path}: library"
    time_unit = text_of(attribute(library, "time_unit", where))
    if time_unit != "1ns":
        raise VerilogError(f"{where} has time_unit {time_unit}; only 1ns is supported")
    load_unit = attribute(library, "capacitive_load_unit", where)
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and str(load_unit[0]) in ("1", "1.0")
            and str(load_unit[1]).lower() == "pf"):
        raise VerilogError(f"{where} has capacitive_load_unit {load_unit}; only (1,pf) is supported")

    # Read the cells
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    cells = {}
    for group in library.get_groups("cell"):
        cell = read_cell(group, templates, path)
        if cell.name in cells:
            raise VerilogError(f"{path}: cell {cell.name} is given twice")
        cells[cell.name] = cell
    if not cells:
        raise VerilogError(f"{path}: the library holds no cell")
    return cells


# Corners

def listing(pins):
    return ", ".join(f"{direction} {name}" for name, direction in pins) or "none"


def compare(typical, slow, typical_path, slow_path):
    """Fail with every difference of cells, pins, functions, flip-flops and arcs between the corners."""
    differences = []
    for name in typical:
        if name not in slow:
            differences.append(f"cell {name} is in {typical_path} only")
    for name in slow:
        if name not in typical:
            differences.append(f"cell {name} is in {slow_path} only")

    for name in (name for name in typical if name in slow):
        first, second = typical[name], slow[name]

        # Compare pins and supplies
        if first.pins != second.pins:
            differences.append(f"cell {name} has pins {listing(first.pins)} in {typical_path} "
                               f"but {listing(second.pins)} in {slow_path}")
        if first.supplies != second.supplies:
            differences.append(f"cell {name} has pg_pins {', '.join(first.supplies)} in {typical_path} "
                               f"but {', '.join(second.supplies)} in {slow_path}")

        # Compare functions and flip-flops
        for pin in first.functions.keys() & second.functions.keys():
            if first.functions[pin] != second.functions[pin]:
                differences.append(f"cell {name} has {pin} = {expression(first.functions[pin])} in {typical_path} "
                                   f"but {pin} = {expression(second.functions[pin])} in {slow_path}")
        if first.register != second.register:
            differences.append(f"cell {name} has a different ff group in {typical_path} and {slow_path}")

        # Compare arcs
        for key in first.arcs:
            if key not in second.arcs:
                differences.append(f"cell {name}: {describe(key)} is in {typical_path} only")
        for key in second.arcs:
            if key not in first.arcs:
                differences.append(f"cell {name}: {describe(key)} is in {slow_path} only")

    if differences:
        raise VerilogError("the corners differ:\n  " + "\n  ".join(differences))


# Verilog

def ns(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def triplet(typical, slow):
    return f"{ns(typical)}:{ns(typical)}:{ns(slow)}"


def polarity(cell, pin):
    """'+' when the output follows the state, '-' when it is the state's inverse, else nothing."""
    register, function = cell.register, cell.functions[pin]
    if function == ("pin", register.state):
        return " +"
    if function in (("pin", register.inverse), ("not", ("pin", register.state))):
        return " -"
    return " "


def specify(cell, slow):
    """The specify lines of one cell.

    Every figure is min:typ:max, with min and typ from the typical corner and max from the slow one.
    A path is (RISE, FALL) from cell_rise and cell_fall. A flip-flop's output path is
    (posedge CLK => (Q +: D)). An arc without a when becomes ifnone where the same path also has arcs
    with a when. $setup and $hold take the rise_constraint for the rising data edge and the
    fall_constraint for the falling one, with the sign that the tables give. $width takes the high
    pulse after posedge and the low pulse after negedge.
    """
    paths, checks = [], []
    conditioned = {key[:3] for key in cell.arcs if key[3] is not None}
    for key, (typical_first, typical_second) in cell.arcs.items():
        kind, related, pin, condition = key
        slow_first, slow_second = slow.arcs[key]
        first, second = triplet(typical_first, slow_first), triplet(typical_second, slow_second)

        # Write a path with its condition
        if kind in ("combinational", "rising_edge"):
            if kind == "combinational":
                path = f"({related} => {pin})"
            else:
                source = expression(cell.register.next_state)
                path = f"(posedge {related} => ({pin}{polarity(cell, pin)}: {source}))"
            if condition is not None:
                path = f"if ({expression(condition)}) {path}"
            elif key[:3] in conditioned:
                path = f"ifnone {path}"
            paths.append(f"{path} = ({first}, {second});")

        # Write the timing checks
        elif kind == "setup_rising":
            checks.append(f"$setup(posedge {pin}, posedge {related}, {first});")
            checks.append(f"$setup(negedge {pin}, posedge {related}, {second});")
        elif kind == "hold_rising":
            checks.append(f"$hold(posedge {related}, posedge {pin}, {first});")
            checks.append(f"$hold(posedge {related}, negedge {pin}, {second});")
        else:
            checks.append(f"$width(posedge {pin}, {first});")
            checks.append(f"$width(negedge {pin}, {second});")
    return paths, checks


def module(cell, paths, checks):
    lines = ["`celldefine"]

    # Keep tap and fill cells as empty modules
    if not cell.pins:
        return lines + [f"module {cell.name};", "endmodule", "`endcelldefine"]

    # Declare the ports
    lines.append(f"module {cell.name} (")
    lines.append(",\n".join(f"  {direction} {name}" for name, direction in cell.pins))
    lines.append(");")

    # Model the flip-flop
    register = cell.register
    if register:
        lines += ["", f"  reg {register.state};", f"  wire {register.inverse};", "",
                  f"  always @(posedge {register.clock})",
                  f"    {register.state} <= {expression(register.next_state)};", "",
                  f"  assign {register.inverse} = ~{register.state};"]

    # Assign the outputs
    if cell.functions:
        lines.append("")
    for pin, function in cell.functions.items():
        lines.append(f"  assign {pin} = {expression(function)};")

    # Add the specify block
    if paths or checks:
        lines += ["", "  specify"]
        lines += [f"    {line}" for line in paths]
        if paths and checks:
            lines.append("")
        lines += [f"    {line}" for line in checks]
        lines.append("  endspecify")
    return lines + ["endmodule", "`endcelldefine"]


def write(typical, slow, command):
    """The whole Verilog view, with its counts of paths and timing checks; the corners must already agree."""
    lines = [
        f"// Generated by charz.verilog, do not edit: {command}",
        "// Figures are min:typ:max in ns, with min and typ from the typical Liberty file and max from the slow one.",
        f"// Each is read at a slew of {SLEW:g} ns on every input and a load of {LOAD:g} pF on the output.",
        "`timescale 1ns/1ps",
    ]
    paths = checks = 0
    for name, cell in typical.items():
        cell_paths, cell_checks = specify(cell, slow[name])
        lines.append("")
        lines += module(cell, cell_paths, cell_checks)
        paths, checks = paths + len(cell_paths), checks + len(cell_checks)
    return "\n".join(lines) + "\n", paths, checks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m charz.verilog",
                                     description="Write the library's Verilog view from its tt and ss Liberty files.")
    parser.add_argument("--typical", required=True, help="Liberty file of the typical corner")
    parser.add_argument("--slow", required=True, help="Liberty file of the slow corner")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "charz.verilog", *argv])

    # Read, compare and write
    try:
        typical = read_library(args.typical)
        slow = read_library(args.slow)
        compare(typical, slow, args.typical, args.slow)
        text, paths, checks = write(typical, slow, command)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except VerilogError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"FAIL cannot write {args.out}: {error}", file=sys.stderr)
        return 1

    print(f"wrote {args.out}: {len(typical)} modules, {paths} paths, {checks} timing checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
