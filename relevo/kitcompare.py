import argparse
import math
import re
import shlex
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from .liberty import LibertyError, Parser, indices, lex, number, read_table, text_of, value

# PAIRS AND POINT
PAIRS = (                         # our cell, the kit's nearest
    ("HVINV_X1", "sg13g2_inv_1"),
    ("HVINV_X4", "sg13g2_inv_4"),
    ("HVBUF_X2", "sg13g2_buf_2"),
    ("HVTIEHI", "sg13g2_tiehi"),
    ("HVTIELO", "sg13g2_tielo"),
    ("HVFILL1", "sg13g2_fill_1"),
    ("HVFILL2", "sg13g2_fill_2"),
    ("HVFILL4", "sg13g2_fill_4"),
)
TRANSITION = 0.1                  # ns at the input
LOAD = 0.01                       # pF on the output

# The table is printed in ns, pF, pJ and pW. Internal power tables have no unit of their own. STA tools take
# them as energy in capacitive_load_unit times voltage_unit squared, so 1 pF and 1 V make them pJ.
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = (1.0, "pf")
TEMPLATES = ("lu_table_template", "power_lut_template")
AXES = (("input_net_transition", "input_transition_time"), ("total_output_net_capacitance",))   # index_1, index_2
HEADINGS = ("Cell", "VDD (V)", "Area (um2)", "Rise delay (ns)", "Fall delay (ns)", "Rise energy (pJ)",
            "Fall energy (pJ)", "Leakage (pW)")
TIMED = ("rise", "fall", "rise_energy", "fall_energy")

# A string continued over lines (a statetable) is joined, and its line breaks are put after it to keep the line
# count. Comments are matched too, so that a quote inside one pairs with nothing outside.
QUOTED = re.compile(r'/\*.*?\*/|"[^"]*"', re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    templates: dict
    cells: dict


def joined(match):
    if match[0].startswith("/*"):
        return match[0]
    text, breaks = CONTINUATION.subn(" ", match[0])
    return text + "\n" * breaks


# GROUP WALKING

def children(group, *kinds):
    return [statement for statement in group[3] if statement[0] == "group" and statement[1] in kinds]


def name_of(group, path):
    _, kind, arguments, _, line = group
    if len(arguments) != 1:
        raise LibertyError(f"{path}:{line}: {kind} needs one name")
    return str(value(arguments[0]))


def attribute(group, key, path, where, needed=True):
    found = [statement for statement in group[3] if statement[0] != "group" and statement[1] == key]
    if len(found) > 1:
        raise LibertyError(f"{path}:{found[1][-1]}: {key} is given twice in {where}")
    if not found and needed:
        raise LibertyError(f"{path}:{group[-1]}: {where} has no {key}")
    return found[0] if found else None


def figure(group, key, path, where):
    statement = attribute(group, key, path, where)
    found = value(statement[2]) if statement[0] == "simple" else None
    if not isinstance(found, float):
        raise LibertyError(f"{path}:{statement[-1]}: {key} of {where} is not a number")
    return found


def word(group, key, path, where):
    statement = attribute(group, key, path, where)
    if statement[0] != "simple":
        raise LibertyError(f"{path}:{statement[-1]}: cannot read {key} of {where}")
    return str(value(statement[2]))


# LIBRARY

def read_library(path):
    """Units, supply, templates and cells of a Liberty file, cells kept as parsed groups."""
    path = Path(path)
    text = QUOTED.sub(joined, text_of(path))
    top = Parser(lex(text, path), path).library()
    name = name_of(top, path)
    where = f"library {name}"

    # UNITS
    for key, unit in UNITS.items():
        given = word(top, key, path, where)
        if given.lower() != unit.lower():
            raise LibertyError(f"{path}: {key} is {given}, but the comparison needs {unit}")
    statement = attribute(top, "capacitive_load_unit", path, where)
    given = tuple(value(token) for token in statement[2]) if statement[0] == "complex" else ()
    if len(given) != 2 or (given[0], str(given[1]).lower()) != LOAD_UNIT:
        shown = ", ".join(str(item) for item in given)
        raise LibertyError(f"{path}: capacitive_load_unit is ({shown}), but the comparison needs (1, pf)")
    voltage = figure(top, "nom_voltage", path, where)

    # TEMPLATES AND CELLS
    templates, cells = {}, {}
    for group in children(top, *TEMPLATES):
        raw = {}
        for axis in ("index_1", "index_2"):
            statement = attribute(group, axis, path, f"{group[1]} {name_of(group, path)}", needed=False)
            if statement and statement[0] != "complex":
                raise LibertyError(f"{path}:{statement[-1]}: cannot read {axis}")
            if statement:
                raw[axis] = (statement[2], statement[-1])
        variables = []
        for key in ("variable_1", "variable_2"):
            statement = attribute(group, key, path, f"{group[1]} {name_of(group, path)}", needed=False)
            variables.append(str(value(statement[2])) if statement and statement[0] == "simple" else None)
        templates[name_of(group, path)] = {**indices(raw, group[1], path), "variables": tuple(variables)}
    for group in children(top, "cell"):
        cell = name_of(group, path)
        if cell in cells:
            raise LibertyError(f"{path}:{group[-1]}: cell {cell} appears twice")
        cells[cell] = group
    return Library(path, name, voltage, templates, cells)


# INTERPOLATION

def interpolate(table, transition, load, where):
    """Bilinear in the table's own index_1 (transition) and index_2 (load), never beyond either."""
    places = []
    for axis, point, unit in (("index_1", transition, "ns"), ("index_2", load, "pF")):
        grid = table[axis]
        if len(grid) < 2 or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            raise LibertyError(f"{where}: {axis} must hold two or more points rising from point to point")
        if not grid[0] <= point <= grid[-1]:
            raise LibertyError(f"{where}: {number(point)} {unit} lies outside {axis}, "
                               f"{number(grid[0])} to {number(grid[-1])} {unit}")
        place = min(bisect_right(grid, point) - 1, len(grid) - 2)
        places.append((place, (point - grid[place]) / (grid[place + 1] - grid[place])))
    (row, across), (column, down) = places
    values = table["values"]
    return ((1 - across) * (1 - down) * values[row][column] + across * (1 - down) * values[row + 1][column]
            + (1 - across) * down * values[row][column + 1] + across * down * values[row + 1][column + 1])


def arc(pin, kind, related, path, where):
    found = [group for group in children(pin, kind)
             if (statement := attribute(group, "related_pin", path, f"{kind} of {where}", needed=False))
             and str(value(statement[2])) == related]
    if len(found) != 1:
        raise LibertyError(f"{path}:{pin[-1]}: {where} needs one {kind} group from {related}, "
                           f"it has {len(found)}")
    return found[0]


def lookup(library, group, kind, transition, load, where):
    tables = children(group, kind)
    if len(tables) != 1:
        problem = "no" if not tables else "more than one"
        raise LibertyError(f"{library.path}:{group[-1]}: {where} has {problem} {kind}")
    table = read_table(tables[0], library.templates, library.path)
    template = str(value(tables[0][2][0]))
    variables = library.templates[template]["variables"]
    if not all(variable in axis for variable, axis in zip(variables, AXES)):
        raise LibertyError(f"{library.path}:{tables[0][-1]}: {where} {kind} takes template {template} of "
                           f"{' by '.join(str(variable) for variable in variables)}, not transition by load")
    return interpolate(table, transition, load, f"{library.path}:{tables[0][-1]}: {where} {kind}")


# CELL FIGURES

def figures(library, name, transition, load):
    """Kind, area and leakage of a cell, with its delays and energies at the point or None where it has no timing."""
    path, where = library.path, f"cell {name}"
    cell = library.cells.get(name)
    if cell is None:
        raise LibertyError(f"{path}: no cell {name}")
    found = {"area": figure(cell, "area", path, where), "leakage": figure(cell, "cell_leakage_power", path, where),
             **dict.fromkeys(TIMED)}

    # PINS
    pins = {}
    for pin in children(cell, "pin"):
        pin_name = name_of(pin, path)
        if pin_name in pins:
            raise LibertyError(f"{path}:{pin[-1]}: pin {pin_name} appears twice in {where}")
        pins[pin_name] = pin
    directions = {pin_name: word(pin, "direction", path, f"{where} pin {pin_name}") for pin_name, pin in pins.items()}
    if odd := sorted(pin_name for pin_name, direction in directions.items() if direction not in ("input", "output")):
        raise LibertyError(f"{path}:{cell[-1]}: {where} has pins {', '.join(odd)} that are neither input nor output")
    inputs = [pin_name for pin_name, direction in directions.items() if direction == "input"]
    outputs = [pin_name for pin_name, direction in directions.items() if direction == "output"]

    # FILL AND TIE
    if buses := children(cell, "bus", "bundle"):
        raise LibertyError(f"{path}:{buses[0][-1]}: {where} has a {buses[0][1]}, which is not compared")
    if not pins:
        return {"kind": "fill", **found}
    if not inputs:
        for pin_name in outputs:
            if children(pins[pin_name], "timing", "internal_power"):
                raise LibertyError(f"{path}:{pins[pin_name][-1]}: {where} has no input, "
                                   f"but pin {pin_name} has timing or internal_power")
        return {"kind": "tie", **found}

    # LOGIC
    if len(inputs) != 1 or len(outputs) != 1:
        raise LibertyError(f"{path}:{cell[-1]}: {where} has {len(inputs)} inputs and {len(outputs)} outputs, "
                           "but only cells of one input and one output are compared")
    (given,), (out,) = inputs, outputs
    pin_where = f"{where} pin {out}"
    timing = arc(pins[out], "timing", given, path, pin_where)
    power = arc(pins[out], "internal_power", given, path, pin_where)
    found["rise"] = lookup(library, timing, "cell_rise", transition, load, pin_where)
    found["fall"] = lookup(library, timing, "cell_fall", transition, load, pin_where)
    found["rise_energy"] = lookup(library, power, "rise_power", transition, load, pin_where)
    found["fall_energy"] = lookup(library, power, "fall_power", transition, load, pin_where)
    return {"kind": "logic", **found}


def compare(ours, kit, pairs, transition, load):
    """(our figures, the kit's figures) a pair. Every pair is tried, and all failures are raised together."""
    rows, failures = [], []
    for mine, theirs in pairs:
        pair, count = [], len(failures)
        for library, name in ((ours, mine), (kit, theirs)):
            try:
                pair.append(figures(library, name, transition, load))
            except LibertyError as error:
                failures.append(str(error))
        if len(failures) > count:
            continue
        if pair[0]["kind"] != pair[1]["kind"]:
            failures.append(f"{mine} is a {pair[0]['kind']} cell and {theirs} a {pair[1]['kind']} cell, "
                            "so they make no pair")
            continue
        rows.append(((mine, pair[0]), (theirs, pair[1])))
    if failures:
        raise LibertyError("\n".join(failures))
    return rows


# TABLE TEXT

def significant(found, digits=3):
    if found is None:
        return "none"
    if found == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(found))))
    return f"{found:.{places}f}"


def render(command, ours, kit, rows, transition, load):
    caption = (f"Our cells at VDD {number(ours.voltage)} V beside the kit's nearest cells at VDD "
               f"{number(kit.voltage)} V, at an input transition of {number(transition)} ns and a load of "
               f"{number(load)} pF")
    lines = [f".. Written by {command}; do not edit.", "", f".. list-table:: {caption}", "   :header-rows: 1", ""]
    lines += ["   * - " + HEADINGS[0], *[f"     - {heading}" for heading in HEADINGS[1:]]]
    for pair in rows:
        for (name, found), library in zip(pair, (ours, kit)):
            cells = [number(library.voltage), f"{found['area']:.2f}",
                     *[significant(found[key]) for key in TIMED], significant(found["leakage"])]
            lines += [f"   * - {name}", *[f"     - {cell}" for cell in cells]]
    ratio = (ours.voltage / kit.voltage) ** 2
    lines += ["", f"Our cells run at VDD {number(ours.voltage)} V and the kit's at {number(kit.voltage)} V. Energy "
                  f"per transition scales about with the square of VDD, a factor of {ratio:.1f} between the two."]
    return "\n".join(lines) + "\n"


def chosen(names):
    if names is None:
        return list(PAIRS)
    known = {mine for mine, _ in PAIRS}
    if unknown := [name for name in names if name not in known]:
        raise LibertyError(f"no pair for {', '.join(unknown)}, the pairs are for {', '.join(sorted(known))}")
    return [pair for pair in PAIRS if pair[0] in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.kitcompare")
    parser.add_argument("--ours", required=True, help="our Liberty")
    parser.add_argument("--kit", required=True, help="the kit's Liberty at its typical corner")
    parser.add_argument("--transition", type=float, default=TRANSITION, help="input transition in ns")
    parser.add_argument("--load", type=float, default=LOAD, help="output load in pF")
    parser.add_argument("--cells", nargs="+", help="our cells to compare, every pair if left out")
    args = parser.parse_args(argv)

    words = ["python -m relevo.kitcompare", "--ours", shlex.quote(args.ours), "--kit", shlex.quote(args.kit),
             "--transition", repr(args.transition), "--load", repr(args.load)]
    if args.cells:
        words += ["--cells", *args.cells]
    try:
        pairs = chosen(args.cells)
        ours, kit = read_library(args.ours), read_library(args.kit)
        rows = compare(ours, kit, pairs, args.transition, args.load)
    except LibertyError as error:
        print(error, file=sys.stderr)
        return 2
    print(render(" ".join(words), ours, kit, rows, args.transition, args.load), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
