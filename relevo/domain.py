import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .cells.pins import CELLS, SUPPLIES

PORT_SUPPLIES = ("VDD", "VDDL")
PORT_GROUND = "VSS"
DIRECTIONS = ("input", "output", "inout")
DIRECTIVES = ("timescale", "celldefine", "endcelldefine", "resetall", "default_nettype")
VIEW_NET_TYPES = ("wire", "reg", "signed", "tri", "uwire", "supply0", "supply1")
VIEW_BLOCKS = {"function": "endfunction", "task": "endtask", "specify": "endspecify", "generate": "endgenerate"}

KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default defparam
    design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive endspecify endtable
    endtask event for force forever fork function generate genvar highz0 highz1 if ifnone incdir include initial inout
    input instance integer join large liblist library localparam macromodule medium module nand negedge nmos nor
    noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1 pulldown pullup
    pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
    scalared showcancelled signed small specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0
    tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v\n]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<attribute_open>\(\*(?!\)))
  | (?P<attribute_close>\*\))
  | (?P<directive>`[A-Za-z_]\w*[^\n]*)
  | (?P<escaped>\\[!-~]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>(?:\d[\d_]*\s*)?'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|'[01xXzZ]|\d[\d_]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[!-/:-@\[-^`{-~])
""", re.VERBOSE | re.DOTALL)
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class ReadError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int
    escaped: bool = False

    def keyword(self, *words):
        return self.kind == "name" and not self.escaped and self.text in words


@dataclass
class Reference:
    name: str
    index: int | None
    line: int

    @property
    def key(self):
        return (self.name, self.index)


@dataclass
class Constant:
    text: str
    line: int


@dataclass
class Port:
    direction: str
    width: tuple | None
    attributes: dict
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict             # pin name to Reference, Constant or None
    line: int


@dataclass
class Module:
    name: str
    path: str
    header: list | None = None          # port names of a non-ANSI port list
    ports: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def show(name, index=None):
    if not SIMPLE_NAME.fullmatch(name) or name in KEYWORDS:
        name = "\\" + name
    return name if index is None else f"{name}[{index}]"


def bits(name, width):
    if width is None:
        return [(name, None)]
    low, high = sorted(width)
    return [(name, index) for index in range(low, high + 1)]


def describe_width(width):
    return "" if width is None else f" [{width[0]}:{width[1]}]"


# READING

def tokenize(text, path):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ReadError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "open_comment":
            raise ReadError(f"{path}:{line}: comment never closed")
        if kind == "directive":
            word = value[1:].split()[0]
            if word not in DIRECTIVES:
                raise ReadError(f"{path}:{line}: compiler directive `{word} is not supported")
        elif kind == "escaped":
            tokens.append(Token("name", value[1:], line, escaped=True))
        elif kind not in ("space", "comment", "block"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, path, view):
        self.tokens = tokens
        self.path = path
        self.view = view
        self.position = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        raise ReadError(f"{self.path}:{token.line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def at(self, text):
        token = self.peek()
        return token.kind not in ("name", "number", "string", "end") and token.text == text

    def expect(self, text):
        if not self.at(text):
            self.fail(f"expected '{text}', found {found(self.peek())}")
        return self.take()

    def identifier(self):
        token = self.peek()
        if token.kind != "name" or token.keyword(*KEYWORDS):
            self.fail(f"expected a name, found {found(token)}")
        return self.take()

    def identifiers(self):
        names = [self.identifier()]
        while self.at(","):
            self.take()
            names.append(self.identifier())
        return names

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(f"expected a bit index, found {found(token)}", token)
        return int(token.text)

    def range(self):
        if not self.at("["):
            return None
        self.take()
        msb = self.integer()
        self.expect(":")
        lsb = self.integer()
        self.expect("]")
        return (msb, lsb)

    def attributes(self):
        given = {}
        while self.at("(*"):
            self.take()
            while True:
                key = self.identifier()
                value = None
                if self.at("="):
                    self.take()
                    token = self.take()
                    if token.kind not in ("string", "number", "name"):
                        self.fail(f"cannot read the value of attribute {key.text}", token)
                    value = token.text
                if key.text == "supply" and key.text in given:
                    self.fail("supply given twice", key)
                given[key.text] = value
                if not self.at(","):
                    break
                self.take()
            self.expect("*)")
        return given

    def skip_to(self, word, opener):
        while True:
            token = self.take()
            if token.kind == "end":
                self.fail(f"'{opener.text}' has no {word}", opener)
            if token.keyword(word):
                return

    def net_type(self):
        allowed = VIEW_NET_TYPES if self.view else ("wire",)
        while self.peek().keyword(*allowed):
            self.take()

    # MODULES

    def design(self, top):
        module = None
        while self.peek().kind != "end":
            self.attributes()
            token = self.take()
            if token.keyword("module", "macromodule"):
                name = self.identifier()
                if name.text != top:
                    self.skip_to("endmodule", token)
                elif module is not None:
                    self.fail(f"module {top} is defined twice", name)
                else:
                    module = self.module(name)
            elif token.keyword("primitive"):
                self.skip_to("endprimitive", token)
            else:
                self.fail(f"expected a module, found {found(token)}", token)
        if module is None:
            raise ReadError(f"{self.path}: no module {top}")
        return module

    def module(self, name):
        module = Module(name.text, self.path)
        if self.at("#"):
            self.fail("module parameters are not supported")
        if self.at("("):
            self.take()
            if not self.at(")"):
                if self.at("(*") or self.peek().keyword(*DIRECTIONS):
                    self.ansi_ports(module)
                else:
                    module.header = self.identifiers()
            self.expect(")")
        else:
            module.header = []
        self.expect(";")
        if self.view:
            self.view_items(module)
        else:
            self.items(module)
        for token in module.header or []:
            if token.text not in module.ports:
                self.fail(f"port {show(token.text)} has no direction", token)
        if not self.view:
            self.resolve(module)
        return module

    def ansi_ports(self, module):
        direction, width, attributes = None, None, {}
        while True:
            given = self.attributes()
            if self.peek().keyword(*DIRECTIONS):
                direction = self.take().text
                self.net_type()
                width = self.range()
                attributes = given
            elif direction is None:
                self.fail(f"expected a port direction, found {found(self.peek())}")
            elif given:
                attributes = given
            self.declare(module, self.identifier(), direction, width, attributes)
            if not self.at(","):
                return
            self.take()

    def declare(self, module, name, direction, width, attributes):
        if name.text in module.ports:
            self.fail(f"port {show(name.text)} is declared twice", name)
        # write_verilog lists the block's supply nets as inout ports
        if direction == "inout" and not self.view and (name.text not in SUPPLIES or width is not None):
            self.fail(f"inout port {show(name.text)} is not supported", name)
        module.ports[name.text] = Port(direction, width, attributes, name.line)

    def port_declaration(self, module, attributes):
        direction = self.take().text
        self.net_type()
        width = self.range()
        names = self.identifiers()
        self.expect(";")
        for name in names:
            if module.header is None:
                self.fail(f"port {show(name.text)} is declared in the port list already", name)
            if name.text not in [token.text for token in module.header]:
                self.fail(f"{show(name.text)} is not in the port list", name)
            self.declare(module, name, direction, width, attributes)

    def items(self, module):
        while True:
            attributes = self.attributes()
            token = self.peek()
            if token.kind == "end":
                self.fail(f"module {module.name} has no endmodule")
            if token.keyword("endmodule"):
                self.take()
                return
            if token.keyword(*DIRECTIONS):
                self.port_declaration(module, attributes)
            elif token.keyword("wire"):
                self.wire_declaration(module)
            elif token.keyword("assign"):
                self.assigns(module)
            elif token.kind == "name" and not token.keyword(*KEYWORDS):
                self.instances(module)
            else:
                self.fail(f"cannot parse {found(token)}")

    # Only the port directions of a cell model matter, so everything else in it is stepped over.
    def view_items(self, module):
        while True:
            token = self.peek()
            if token.kind == "end":
                self.fail(f"module {module.name} has no endmodule")
            if token.keyword("endmodule"):
                self.take()
                return
            if token.keyword(*DIRECTIONS):
                self.port_declaration(module, {})
            elif token.keyword(*VIEW_BLOCKS):
                self.skip_to(VIEW_BLOCKS[token.text], self.take())
            else:
                self.take()

    def wire_declaration(self, module):
        self.take()
        width = self.range()
        names = self.identifiers()
        if self.at("="):
            self.fail("a wire with an assignment is not supported")
        self.expect(";")
        for name in names:
            if name.text in module.wires:
                self.fail(f"wire {show(name.text)} is declared twice", name)
            module.wires[name.text] = (width, name.line)

    def assigns(self, module):
        self.take()
        while True:
            target = self.reference()
            self.expect("=")
            module.assigns.append((target, self.expression()))
            if not self.at(","):
                break
            self.take()
        self.expect(";")

    def instances(self, module):
        cell = self.take()
        if self.at("#"):
            self.fail("cell parameters are not supported")
        while True:
            name = self.identifier()
            if self.at("["):
                self.fail("instance arrays are not supported")
            self.expect("(")
            pins = {}
            if not self.at(")"):
                while True:
                    self.attributes()
                    if not self.at("."):
                        self.fail(f"expected a named connection .PIN(net), found {found(self.peek())}")
                    self.take()
                    pin = self.identifier()
                    self.expect("(")
                    value = None if self.at(")") else self.expression()
                    self.expect(")")
                    if pin.text in pins:
                        self.fail(f"pin {pin.text} of {show(name.text)} is connected twice", pin)
                    pins[pin.text] = value
                    if not self.at(","):
                        break
                    self.take()
            self.expect(")")
            if any(instance.name == name.text for instance in module.instances):
                self.fail(f"instance {show(name.text)} is defined twice", name)
            module.instances.append(Instance(cell.text, name.text, pins, name.line))
            if not self.at(","):
                break
            self.take()
        self.expect(";")

    def reference(self):
        name = self.identifier()
        index = None
        if self.at("["):
            self.take()
            index = self.integer()
            if self.at(":"):
                self.fail("part-selects are not supported")
            self.expect("]")
        return Reference(name.text, index, name.line)

    def expression(self):
        token = self.peek()
        if token.kind == "number":
            return Constant(self.take().text, token.line)
        if token.kind == "name":
            return self.reference()
        self.fail(f"cannot parse a connection starting {found(token)}")

    # Implicit scalar nets are legal, but a bit of an undeclared name or of a bus out of its range is not.
    def resolve(self, module):
        widths = {name: port.width for name, port in module.ports.items()}
        for name, (width, line) in module.wires.items():
            if name in module.ports and module.ports[name].width != width:
                raise ReadError(f"{self.path}:{line}: wire {show(name)} is not as wide as its port")
            widths[name] = width
        references = [target for target, _ in module.assigns]
        references += [source for _, source in module.assigns]
        references += [value for instance in module.instances for value in instance.pins.values()]
        for reference in references:
            if not isinstance(reference, Reference):
                continue
            width = widths.get(reference.name)
            message = None
            if reference.index is None and width is not None:
                message = f"bus {show(*reference.key)} is connected whole, not one bit"
            elif reference.index is not None and reference.name not in widths:
                message = f"{show(*reference.key)} selects a bit of an undeclared net"
            elif reference.index is not None and width is None:
                message = f"{show(*reference.key)} selects a bit of a scalar net"
            elif reference.index is not None and reference.key not in bits(reference.name, width):
                message = f"{show(*reference.key)} is outside{describe_width(width)}"
            if message:
                raise ReadError(f"{self.path}:{reference.line}: {message}")


def found(token):
    return "end of file" if token.kind == "end" else repr(token.text)


def read(path, top, view=False):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise ReadError(f"{path}: not a text file") from None
    except OSError as error:
        raise ReadError(f"{path}: cannot read ({error.strerror})") from None
    return Parser(tokenize(text, path), path, view).design(top)


# CHECKING

@dataclass
class End:
    label: str
    power: str | None      # None where the supply is unknown and already reported
    ground: str | None = PORT_GROUND


def supply(end):
    return end.power if end.ground == PORT_GROUND else f"{end.power} and {end.ground}"


def count(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def named(end):
    return end.label if end.power is None else f"{end.label} on {supply(end)}"


def view_pins(path, cell):
    module = read(path, cell, view=True)
    return {name: port.direction + describe_width(port.width) for name, port in module.ports.items()
            if name not in CELLS[cell].supplies}


def list_pins(pins):
    return ", ".join(f"{name} {direction}" for name, direction in sorted(pins.items())) or "no signal pins"


def port_supplies(design, declared, violations):
    supplies = {}
    for name, port in design.ports.items():
        if port.direction == "inout":
            continue
        source = declared.ports.get(name)
        value = None if source is None else source.attributes.get("supply")
        if source is None:
            violations.append(f"port {show(name)}: not declared in {declared.path}")
        elif "supply" not in source.attributes:
            violations.append(f"port {show(name)}: no supply declared in {declared.path}")
        elif value is None:
            violations.append(f"port {show(name)}: supply has no value in {declared.path}")
        elif value not in [f'"{word}"' for word in PORT_SUPPLIES]:
            violations.append(f"port {show(name)}: supply {value} is not one of {', '.join(PORT_SUPPLIES)}")
        elif (source.direction, source.width) != (port.direction, port.width):
            violations.append(f"port {show(name)}: {port.direction}{describe_width(port.width)} in "
                              f"{design.path}, {source.direction}{describe_width(source.width)} in {declared.path}")
        else:
            supplies[name] = value[1:-1]
    for name in declared.ports:
        if name not in design.ports:
            violations.append(f"port {show(name)}: declared in {declared.path} but not a port of "
                              f"{design.path}")
    return supplies


def check(design, declared, views):
    violations = []
    supplies = port_supplies(design, declared, violations)
    parent = {}
    drivers, loads, untraced = [], [], set()

    def find(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    # Top ports; a supply port drives no signal, so a signal pin tied to it has no driver
    for name, port in design.ports.items():
        power = supplies.get(name)
        for key in bits(name, port.width):
            find(key)
            if port.direction == "inout":
                continue
            end = End(f"port {show(*key)}", power)
            (drivers if port.direction == "input" else loads).append((key, end))
    for name, (width, _) in design.wires.items():
        for key in bits(name, width):
            find(key)

    # Aliases and constants
    for target, source in design.assigns:
        if isinstance(source, Constant):
            violations.append(f"net {show(*target.key)}: constant {source.text} assigned (line {source.line})")
            drivers.append((target.key, End(f"constant {source.text}", None)))
            find(target.key)
        else:
            parent[find(target.key)] = find(source.key)

    # Cell pins
    used = set()
    for instance in design.instances:
        table = CELLS.get(instance.cell)
        where = f"instance {show(instance.name)}"
        if table is None:
            violations.append(f"{where}: unknown cell {instance.cell}")
            untraced.update(value.key for value in instance.pins.values() if isinstance(value, Reference))
            continue
        used.add(instance.cell)
        for pin, value in instance.pins.items():
            if pin not in table.pins and pin not in table.supplies:
                violations.append(f"{where}: cell {instance.cell} has no pin {pin}")
                if isinstance(value, Reference):
                    untraced.add(value.key)
            elif isinstance(value, Constant):
                violations.append(f"{where}: constant {value.text} on pin {pin}")
            elif value is None:
                continue
            elif pin in table.pins:
                direction = table.pins[pin]
                end = End(f"{show(instance.name)}.{pin}", direction.power, direction.ground)
                (drivers if direction.direction == "output" else loads).append((value.key, end))
            elif value.key != (pin, None):
                violations.append(f"{where}: supply pin {pin} of {instance.cell} tied to {show(*value.key)}, "
                                  f"not to {pin}")
        for pin in table.inputs:
            if instance.pins.get(pin) is None:
                violations.append(f"{where}: input {pin} of {instance.cell} is not connected")

    # Cell views
    for cell in sorted(used):
        path = Path(views) / f"{cell}.v"
        if not path.is_file():
            violations.append(f"cell {cell}: no view {path}")
            continue
        table = {name: pin.direction for name, pin in CELLS[cell].pins.items()}
        try:
            pins = view_pins(path, cell)
        except ReadError as error:
            violations.append(f"cell {cell}: view unreadable, {error}")
            continue
        if pins != table:
            violations.append(f"cell {cell}: view {path} has {list_pins(pins)}, the pin table {list_pins(table)}")

    # Nets
    groups = defaultdict(lambda: ([], [], []))
    for key, end in drivers:
        groups[find(key)][1].append(end)
    for key, end in loads:
        groups[find(key)][2].append(end)
    for key in list(parent):
        groups[find(key)][0].append(key)
    untraced = {find(key) for key in untraced}
    nets = load_count = 0
    for root, (members, sources, sinks) in groups.items():
        if not sources and not sinks:
            continue
        nets += 1
        load_count += len(sinks)
        if root in untraced:
            continue
        name = " = ".join(show(*key) for key in members)
        if not sources:
            violations.append(f"net {name}: no driver for load " + ", ".join(named(end) for end in sinks))
        elif len(sources) > 1:
            violations.append(f"net {name}: {len(sources)} drivers, " + ", ".join(named(end) for end in sources))
        elif sources[0].power is not None:
            source = sources[0]
            for sink in sinks:
                if sink.power is not None and (sink.power, sink.ground) != (source.power, source.ground):
                    violations.append(f"net {name}: load {sink.label} is on {supply(sink)}, driver {source.label} "
                                      f"on {supply(source)}")
    return violations, nets, load_count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m relevo.domain")
    parser.add_argument("netlist")
    parser.add_argument("--declared", help="file whose port attributes give the supplies (default: the netlist)")
    parser.add_argument("--top", default="relevo_block")
    parser.add_argument("--views", default="verilog", help="folder of the cells' Verilog models")
    args = parser.parse_args(argv)
    try:
        design = read(args.netlist, args.top)
        declared = design if args.declared is None else read(args.declared, args.top)
        if not Path(args.views).is_dir():
            raise ReadError(f"{args.views}: no folder of views")
        violations, nets, loads = check(design, declared, args.views)
    except ReadError as error:
        print(error)
        print("domain check: FAIL (input unreadable)")
        return 2
    for line in violations:
        print(line)
    if violations:
        print(f"domain check: FAIL ({count(len(violations), 'violation')})")
        return 1
    print(f"domain check: PASS ({count(nets, 'net')}, {count(loads, 'load')})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
