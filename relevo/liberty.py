import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import schematic
from .cells.pins import CELLS, SUPPLIES

# LEVEL SHIFTERS
# The ranges in V cover only what signoff holds. LSXC_X1 converts at the VDDL of both corners (lsxc_converts).
# LSCA_X1 converts at every temperature down to 0.6 V (lsca_converts_cold) and keeps X with VDDL off at both
# Liberty corners (lsca_holds_without_vddl), so its X powers down with VDD alone. Inputs reach up to the highest
# VDDL characterised and outputs span the corners' VDD.
LEVEL_SHIFTERS = {
    "LSXC_X1": {"input_voltage_range": (1.08, 1.2), "output_voltage_range": (3.0, 3.3),
                "power_down_function": "!VDD + !VDDL + VSS"},
    "LSCA_X1": {"input_voltage_range": (0.6, 1.2), "output_voltage_range": (3.0, 3.3),
                "power_down_function": "!VDD + VSS"},
}
RANGES = ("input_voltage_range", "output_voltage_range")

CONSTANTS = {"1'b1": "1", "1'b0": "0"}   # tie cells' Verilog functions in Liberty
NOMINAL = (2, 2)           # index_1 (transition) and index_2 (load) of the nominal point
SCHEMATICS = Path("cells")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}
TEMPLATES = {
    "lu_table_template": ("delay", "input_net_transition", "total_output_net_capacitance"),
    "power_lut_template": ("power", "input_transition_time", "total_output_net_capacitance"),
}
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
BOOLEAN = re.compile(r"[A-Za-z0-9_!&|^()+* ]+")


class LibertyError(ValueError):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def listed(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


# CHARACTERISATION INPUT

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def index(values, what, fail, least):
    if not isinstance(values, list) or len(values) < 2 or not all(finite(value) for value in values):
        fail(f"{what} must be a list of at least two numbers")
    if values[0] < least:
        fail(f"{what} starts at {values[0]}, below {least}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        fail(f"{what} must rise from point to point")
    return [float(value) for value in values]


def checked_table(values, rows, columns, what, fail):
    if (not isinstance(values, list) or len(values) != rows
            or not all(isinstance(row, list) and len(row) == columns for row in values)):
        fail(f"{what} must be {rows} rows of {columns} numbers, one row per transition")
    if not all(finite(value) for row in values for value in row):
        fail(f"{what} holds a value that is not a number")
    return [[float(value) for value in row] for row in values]


def condition(text, pins, what, fail):
    if not isinstance(text, str) or not BOOLEAN.fullmatch(text) or not IDENTIFIER.search(text):
        fail(f"{what} is not a condition on the pins")
    if unknown := sorted(set(IDENTIFIER.findall(text)) - set(pins)):
        fail(f"{what} names {', '.join(unknown)}, which are no pins of the cell")
    return text


def unateness(function, inputs, given):
    """Sense of the output towards one input, from the Verilog expression of the pin table."""
    if not re.fullmatch(r"[\w~&|^() ]+", function):
        raise LibertyError(f"cannot evaluate the function {function!r}")

    # Python's integers keep Verilog's precedence of ~, &, ^ and |, and bit 0 of the result is the output.
    senses = set()
    for pattern in range(2 ** len(inputs)):
        levels = {pin: (pattern >> place) & 1 for place, pin in enumerate(inputs)}
        if levels[given]:
            continue
        try:
            low, high = (eval(function, {"__builtins__": {}}, {**levels, given: level}) & 1 for level in (0, 1))
        except (SyntaxError, NameError, TypeError):
            raise LibertyError(f"cannot evaluate the function {function!r}") from None
        if low != high:
            senses.add("positive_unate" if high else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"


def load(char_dir, corner, name):
    """The characterisation of one cell at one corner, checked against its pin table."""
    path = Path(char_dir) / corner / f"{name}.json"

    def fail(message):
        raise LibertyError(f"{path}: {message}")

    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        fail("missing")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        fail(f"cannot read ({error})")
    if not isinstance(data, dict):
        fail("holds no object")
    if data.get("cell") != name:
        fail(f"is for cell {data.get('cell')!r}")
    conditions = data.get("corner")
    if not isinstance(conditions, dict) or conditions.get("name") != corner:
        fail(f"is not for corner {corner}")
    for key in ("vdd", "vddl", "temp"):
        if not finite(conditions.get(key)):
            fail(f"corner {key} is not a number")

    # ARCS
    table_pins = CELLS[name]
    arcs, wanted = {}, {(given, out) for given in table_pins.inputs for out in table_pins.outputs}
    if not isinstance(data.get("arcs"), list) or not all(isinstance(arc, dict) for arc in data["arcs"]):
        fail("arcs must be a list of objects")
    for arc in data["arcs"]:
        key = (arc.get("related_pin"), arc.get("pin"))
        what = f"arc {key[0]} to {key[1]}"
        if key not in wanted:
            fail(f"{what} joins no input to an output of the pin table")
        if key in arcs:
            fail(f"{what} appears twice")
        if arc.get("sense") not in SENSES:
            fail(f"{what} has sense {arc.get('sense')!r}")
        if arc["sense"] != (sense := unateness(table_pins.function, table_pins.inputs, key[0])):
            fail(f"{what} has sense {arc['sense']}, but the function {table_pins.function} makes it {sense}")
        transition = index(arc.get("transition"), f"{what} transition", fail, 0.0)
        loads = index(arc.get("load"), f"{what} load", fail, 0.0)
        tables = {kind: checked_table(arc.get(kind), len(transition), len(loads), f"{what} {kind}", fail)
                  for kind in DELAY_TABLES + POWER_TABLES}
        arcs[key] = {"sense": arc["sense"], "transition": transition, "load": loads, **tables}
    if missing := sorted(wanted - set(arcs)):
        fail("no arc " + ", ".join(f"{given} to {out}" for given, out in missing))

    # INPUT CAPACITANCE
    capacitance = data.get("capacitance")
    if not isinstance(capacitance, dict) or sorted(capacitance) != sorted(table_pins.inputs):
        fail(f"capacitance must name exactly the inputs {', '.join(table_pins.inputs)}")
    for pin, edges in capacitance.items():
        if not isinstance(edges, dict) or not all(finite(edges.get(edge)) and edges[edge] > 0
                                                  for edge in ("rise", "fall")):
            fail(f"capacitance of {pin} needs a rise and a fall value above zero")

    # LEAKAGE
    states = data.get("leakage")
    if not isinstance(states, list) or len(states) != 2 ** len(table_pins.inputs):
        fail(f"leakage must list {2 ** len(table_pins.inputs)} states, one per input pattern")
    leakage = []
    for state in states:
        if not isinstance(state, dict):
            fail("leakage must be a list of objects")
        if not table_pins.inputs:
            if "when" in state:
                fail("leakage of a cell without inputs takes no condition")
            if not finite(state.get("power_pw")) or state["power_pw"] < 0:
                fail("leakage needs power_pw of zero or more")
            leakage.append((None, float(state["power_pw"])))
            continue
        when = condition(state.get("when"), table_pins.pins, f"leakage state {state.get('when')!r}", fail)
        if not finite(state.get("power_pw")) or state["power_pw"] < 0:
            fail(f"leakage state {when} needs power_pw of zero or more")
        if when in (known for known, _ in leakage):
            fail(f"leakage state {when} appears twice")
        leakage.append((when, float(state["power_pw"])))
    return {"corner": conditions, "arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def text_of(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None


def area(lef_dir, name):
    path = Path(lef_dir) / f"{name}.lef"
    text = text_of(path)
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*\n(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    size = macro and re.search(rf"^\s*SIZE\s+({NUMBER.pattern})\s+BY\s+({NUMBER.pattern})\s*;", macro[1], re.M)
    if not size:
        raise LibertyError(f"{path}: no SIZE in a MACRO {name}")
    width, height = float(size[1]), float(size[2])
    if width <= 0 or height <= 0:
        raise LibertyError(f"{path}: {name} has SIZE {size[1]} BY {size[2]}")
    return width * height


def supplies(name):
    """The supply ports of cells/NAME.spice, checked against the pin table."""
    ports, _ = schematic.read(SCHEMATICS / f"{name}.spice", name)
    table_pins = CELLS[name]
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(table_pins.pins):
        raise LibertyError(f"{name} has signal ports {signals}, but its pin table holds {sorted(table_pins.pins)}")
    found = [port for port in ports if port in SUPPLIES]
    for pin_name, pin in table_pins.pins.items():
        for supply in (pin.power, pin.ground):
            if supply not in found:
                raise LibertyError(f"{name}.{pin_name} is related to {supply}, which is no supply port of the cell")
    if table_pins.pins and (not table_pins.function or len(table_pins.outputs) != 1):
        raise LibertyError(f"{name} needs one output and its function")
    return found


# LIBERTY TEXT

def write_table(lines, kind, template, transition, loads, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "' + ", ".join(number(value) for value in row) + '"' for row in values]
    lines += [f"{pad}{kind} ({template}) {{",
              f"{pad}  index_1 ({listed(transition)});",
              f"{pad}  index_2 ({listed(loads)});",
              f"{pad}  values ( \\",
              *[row + ", \\" for row in rows[:-1]], rows[-1] + " \\",
              f"{pad}  );",
              f"{pad}}}"]


def template_name(kind, transition, loads):
    return f"{TEMPLATES[kind][0]}_{len(transition)}x{len(loads)}"


def write_pg_pins(lines, found, main_rail=False):
    for supply in found:
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {PG_TYPES[supply]};",
                  f"      voltage_name : {supply};"]
        if main_rail and supply == "VDD":
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")


def write_empty_cell(lines, name, size, found):
    lines += [f"  cell ({name}) {{", f"    area : {size:.4f};", "    dont_touch : true;", "    dont_use : true;"]
    if name.startswith("HVFILL"):
        lines.append("    is_filler_cell : true;")
    lines.append("    cell_leakage_power : 0;")
    write_pg_pins(lines, found)
    lines.append("  }")


def shifts(name):
    table_pins = CELLS[name]
    return any(table_pins.pins[pin].power == "VDDL" for pin in table_pins.inputs)


def write_cell(lines, name, size, found, data):
    table_pins = CELLS[name]
    shifter = LEVEL_SHIFTERS[name] if shifts(name) else None
    lines += [f"  cell ({name}) {{", f"    area : {size:.4f};"]
    if shifter:
        # Level shifters are instantiated by name. LSXC_X1 and LSCA_X1 share function and pins, so
        # repair_timing would otherwise swap one for the other.
        lines += ["    dont_use : true;", "    is_level_shifter : true;", "    level_shifter_type : LH;"]
        lines += [f"    {key} ({number(shifter[key][0])}, {number(shifter[key][1])});" for key in RANGES]
    mean = sum(power for _, power in data["leakage"]) / len(data["leakage"])
    lines.append(f"    cell_leakage_power : {number(mean)};")
    for when, power in data["leakage"]:
        if when is not None:
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power)};", "    }"]
    write_pg_pins(lines, found, main_rail=bool(shifter))

    # INPUTS
    arcs = data["arcs"]
    for pin in table_pins.inputs:
        related = table_pins.pins[pin]
        rise, fall = data["capacitance"][pin]["rise"], data["capacitance"][pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      related_power_pin : {related.power};",
                  f"      related_ground_pin : {related.ground};"]
        if related.power == "VDDL":
            lines += ["      level_shifter_data_pin : true;", f"      input_signal_level : {related.power};"]
        (out,) = table_pins.outputs
        limit = arcs[(pin, out)]["transition"][-1]
        lines += [f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(limit)};", "    }"]

    # OUTPUTS
    for pin in table_pins.outputs:
        related = table_pins.pins[pin]
        lines += [f"    pin ({pin}) {{", "      direction : output;", f"      related_power_pin : {related.power};",
                  f"      related_ground_pin : {related.ground};"]
        if shifter:
            lines.append(f'      power_down_function : "{shifter["power_down_function"]}";')
        lines.append(f'      function : "{CONSTANTS.get(table_pins.function, table_pins.function.replace("~", "!"))}";')
        if table_pins.inputs:
            limit = min(arcs[(given, pin)]["load"][-1] for given in table_pins.inputs)
            lines.append(f"      max_capacitance : {number(limit)};")
        for given in table_pins.inputs:
            arc = arcs[(given, pin)]
            lines += ["      timing () {", f'        related_pin : "{given}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for kind in DELAY_TABLES:
                write_table(lines, kind, template_name("lu_table_template", arc["transition"], arc["load"]),
                            arc["transition"], arc["load"], arc[kind], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{given}";']
            for kind in POWER_TABLES:
                write_table(lines, kind, template_name("power_lut_template", arc["transition"], arc["load"]),
                            arc["transition"], arc["load"], arc[kind], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def write(corner, cells, char_dir, lef_dir):
    """Liberty text of the library relevo_CORNER holding cells in the given order."""
    if not IDENTIFIER.fullmatch(corner):
        raise LibertyError(f"corner {corner!r} is not a plain name")
    if unknown := [name for name in cells if name not in CELLS]:
        raise LibertyError(f"unknown cells {', '.join(unknown)}")
    if len(set(cells)) != len(cells):
        raise LibertyError("a cell is listed twice")
    if unknown := [name for name in cells if shifts(name) and name not in LEVEL_SHIFTERS]:
        raise LibertyError(f"level shifters {', '.join(unknown)} have no supply ranges")

    # CELL DATA
    found, data, sizes = {}, {}, {}
    for name in cells:
        try:
            found[name] = supplies(name)
        except schematic.SchematicError as error:
            raise LibertyError(str(error)) from None
        sizes[name] = area(lef_dir, name)
        if CELLS[name].pins:
            data[name] = load(char_dir, corner, name)
    if not data:
        raise LibertyError("no characterised cell among the list, so the corner's supplies are unknown")
    conditions = next(iter(data.values()))["corner"]
    for name, entry in data.items():
        if entry["corner"] != conditions:
            raise LibertyError(f"{name} was characterised at {entry['corner']}, another cell at {conditions}")
    vdd, vddl, temperature = (number(conditions[key]) for key in ("vdd", "vddl", "temp"))

    # HEADER
    lines = [f"/* Written by python -m relevo.liberty from {Path(char_dir) / corner}; do not edit. */",
             "/* Delays are taken at 50 % of each pin's own swing and transitions from 20 % to 80 %. Time is in ns, "
             "capacitance in pF, energy in pJ and leakage in pW. */",
             f"library (relevo_{corner}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);",
             '  pulling_resistance_unit : "1kohm";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temperature};",
              f"  nom_voltage : {vdd};", f"  voltage_map (VDD, {vdd});", f"  voltage_map (VDDL, {vddl});",
              "  voltage_map (VSS, 0);", f"  operating_conditions ({corner}) {{", "    process : 1;",
              f"    temperature : {temperature};", f"    voltage : {vdd};", "  }",
              f"  default_operating_conditions : {corner};"]

    # TEMPLATES
    # One template per table size, holding the first indices of that size. Every table gives its own indices.
    templates = {}
    for entry in data.values():
        for arc in entry["arcs"].values():
            for kind in TEMPLATES:
                templates.setdefault((kind, template_name(kind, arc["transition"], arc["load"])),
                                     (arc["transition"], arc["load"]))
    for (kind, name), (transition, loads) in templates.items():
        _, first, second = TEMPLATES[kind]
        lines += [f"  {kind} ({name}) {{", f"    variable_1 : {first};", f"    variable_2 : {second};",
                  f"    index_1 ({listed(transition)});", f"    index_2 ({listed(loads)});", "  }"]

    # CELLS
    for name in cells:
        if name in data:
            write_cell(lines, name, sizes[name], found[name], data[name])
        else:
            write_empty_cell(lines, name, sizes[name], found[name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# READER

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.VERBOSE | re.DOTALL)

CHILDREN = {
    "library": ("cell", "operating_conditions", "lu_table_template", "power_lut_template"),
    "cell": ("pin", "pg_pin", "leakage_power"),
    "pin": ("timing", "internal_power"),
    "timing": DELAY_TABLES,
    "internal_power": POWER_TABLES,
}
NAMED = ("library", "cell", "pin", "pg_pin", "operating_conditions", "lu_table_template", "power_lut_template")
PLACES = {"cell": "cells", "operating_conditions": "operating_conditions", "lu_table_template": "templates",
          "power_lut_template": "templates"}


def lex(text, path):
    # A backslash ends a line that goes on, so it is dropped with the line break kept for the line count.
    text = re.sub(r"\\[ \t]*(?=\r?\n)", " ", text)
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.lastgroup == "open_comment":
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup not in ("space", "comment"):
            found.append((match.lastgroup, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, found, path):
        self.found, self.path, self.position = found, path, 0

    def fail(self, message, line=None):
        line = line or (self.found[self.position][2] if self.position < len(self.found) else "end")
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.found[self.position][1] if self.position < len(self.found) else None

    def take(self, *kinds):
        if self.position >= len(self.found):
            self.fail("unbalanced braces, the file ends inside a group")
        kind, text, line = self.found[self.position]
        if kinds and kind not in kinds and text not in kinds:
            self.fail(f"cannot read {text!r}")
        self.position += 1
        return kind, text, line

    def statement(self):
        """One of ("simple", name, value, line), ("complex", name, values, line) or ("group", ...)."""
        _, name, line = self.take("word")
        if not IDENTIFIER.fullmatch(name):
            self.fail(f"cannot read {name!r}", line)
        _, mark, _ = self.take(":", "(")
        if mark == ":":
            token = self.take("word", "string")
            self.take(";")
            return ("simple", name, token, line)
        values = []
        while self.peek() not in (")", None):
            values.append(self.take("word", "string"))
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        _, mark, _ = self.take(";", "{")
        if mark == ";":
            return ("complex", name, values, line)
        body = []
        while self.peek() not in ("}", None):
            body.append(self.statement())
        self.take("}")
        return ("group", name, values, body, line)

    def library(self):
        if not self.found:
            self.fail("no library group", 1)
        top = self.statement()
        if top[0] != "group" or top[1] != "library":
            self.fail("the file must hold one library group", top[-1])
        if self.position < len(self.found):
            text = self.found[self.position][1]
            self.fail("unbalanced braces, a group closes that never opened" if text == "}"
                      else f"cannot read {text!r} after the library group")
        return top


def value(token):
    kind, text, _ = token
    if kind == "string":
        return text[1:-1]
    return float(text) if NUMBER.fullmatch(text) else text


def numbers(token, path):
    _, text, line = token
    items = [item.strip() for item in text.strip('"').split(",")]
    if not all(NUMBER.fullmatch(item) for item in items):
        raise LibertyError(f"{path}:{line}: cannot read the numbers {text}")
    return [float(item) for item in items]


def gather(group, path):
    """(attributes, raw complex attributes, child groups) of a group, with duplicate attributes refused."""
    _, name, _, body, _ = group
    attributes, raw, children = {}, {}, []
    for statement in body:
        kind, key, line = statement[0], statement[1], statement[-1]
        if kind == "group":
            if key not in CHILDREN.get(name, ()):
                raise LibertyError(f"{path}:{line}: unknown group {key} in {name}")
            children.append(statement)
        elif key == "voltage_map" and name == "library":
            raw.setdefault(key, []).append((statement[2], line))
        elif key in attributes:
            raise LibertyError(f"{path}:{line}: {key} is given twice in {name}")
        elif kind == "simple":
            attributes[key] = value(statement[2])
        else:
            attributes[key] = tuple(value(token) for token in statement[2])
            raw[key] = (statement[2], line)
    return attributes, raw, children


def label(group, path):
    _, kind, arguments, _, line = group
    if kind in NAMED:
        if len(arguments) != 1:
            raise LibertyError(f"{path}:{line}: {kind} needs one name")
        return str(value(arguments[0]))
    if arguments:
        raise LibertyError(f"{path}:{line}: {kind} takes no name")
    return None


def indices(raw, kind, path):
    found = {}
    for axis in ("index_1", "index_2"):
        if axis in raw:
            tokens, line = raw[axis]
            if len(tokens) != 1:
                raise LibertyError(f"{path}:{line}: {kind} {axis} must be one quoted list")
            found[axis] = numbers(tokens[0], path)
    return found


def read_table(group, templates, path):
    _, kind, arguments, body, line = group
    if len(arguments) != 1 or value(arguments[0]) not in templates:
        raise LibertyError(f"{path}:{line}: {kind} names no known template")
    for statement in body:
        if statement[0] != "complex" or statement[1] not in ("index_1", "index_2", "values"):
            raise LibertyError(f"{path}:{statement[-1]}: unknown line {statement[1]} in {kind}")
    _, raw, _ = gather(group, path)
    found = {**templates[value(arguments[0])], **indices(raw, kind, path)}
    for key in ("index_1", "index_2"):
        if key not in found:
            raise LibertyError(f"{path}:{line}: {kind} has no {key}")
    if "values" not in raw:
        raise LibertyError(f"{path}:{line}: {kind} has no values")
    values = [numbers(token, path) for token in raw["values"][0]]
    if len(values) != len(found["index_1"]) or any(len(row) != len(found["index_2"]) for row in values):
        raise LibertyError(f"{path}:{line}: {kind} values do not match index_1 by index_2")
    return {"index_1": found["index_1"], "index_2": found["index_2"], "values": values}


def read(path):
    """Our own Liberty as a dict of name, attributes, voltages, templates, operating_conditions and cells.

    A cell holds attributes, pg_pins, leakage states and pins. A pin holds attributes and lists of timing and
    internal_power groups, each a dict of attributes and tables. A table holds index_1, index_2 and values as floats.
    """
    path = Path(path)
    text = text_of(path)
    top = Parser(lex(text, path), path).library()
    attributes, raw, children = gather(top, path)

    # LIBRARY
    voltages = {}
    for arguments, line in raw.get("voltage_map", []):
        name = str(value(arguments[0])) if arguments else None
        if len(arguments) != 2 or not isinstance(value(arguments[1]), float):
            raise LibertyError(f"{path}:{line}: voltage_map needs a name and a voltage")
        if name in voltages:
            raise LibertyError(f"{path}:{line}: voltage_map gives {name} twice")
        voltages[name] = value(arguments[1])
    library = {"name": label(top, path), "attributes": attributes, "voltages": voltages, "templates": {},
               "operating_conditions": {}, "cells": {}}

    # GROUPS
    # Templates are read first, so a table can take its indices from a template written after its cell.
    for group in sorted(children, key=lambda child: child[1] == "cell"):
        kind, name = group[1], label(group, path)
        place = library[PLACES[kind]]
        if name in place:
            raise LibertyError(f"{path}:{group[-1]}: {kind} {name} appears twice")
        if kind == "cell":
            place[name] = read_cell(group, library["templates"], path)
            continue
        found, raw, _ = gather(group, path)
        place[name] = {**found, **indices(raw, kind, path)}
    return library


def read_cell(group, templates, path):
    attributes, _, children = gather(group, path)
    cell = {"attributes": attributes, "pg_pins": {}, "leakage": [], "pins": {}}
    for child in children:
        kind, name = child[1], label(child, path)
        found, _, arcs = gather(child, path)
        if kind == "leakage_power":
            cell["leakage"].append(found)
            continue
        place = cell["pg_pins"] if kind == "pg_pin" else cell["pins"]
        if name in place:
            raise LibertyError(f"{path}:{child[-1]}: {kind} {name} appears twice")
        if kind == "pg_pin":
            place[name] = found
            continue
        pin = place[name] = {"attributes": found, "timing": [], "internal_power": []}
        for arc in arcs:
            label(arc, path)
            entry, _, tables = gather(arc, path)
            for table in tables:
                if table[1] in entry:
                    raise LibertyError(f"{path}:{table[-1]}: {table[1]} is given twice")
                entry[table[1]] = read_table(table, templates, path)
            pin[arc[1]].append(entry)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.liberty")
    parser.add_argument("--char", default="build/char", help="folder of the characterisation, one folder a corner")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corner", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = write(args.corner, args.cells, args.char, args.lef)
    except LibertyError as error:
        print(error, file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"relevo_{args.corner}.lib").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
