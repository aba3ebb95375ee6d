"""Gate-level Verilog from Yosys to a SPICE netlist of kit cells."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

POWER_NETS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
POWER_PINS = list(POWER_NETS)
SUPPLIES = ["vdd", "vss"]
CONSTANT = "'"
REFUSED_CELLS = re.compile(r"__(decap|fill|tap|diode|lpflow_decapkapwr)")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<number>\d+'[sS]?[bBdhHoO][0-9a-fA-F_xXzZ]+|\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    """A netlist or kit file that cannot be turned into kit instances."""


def read_kit(path):
    """Return {cell name: [pins in the kit's .subckt order]}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such kit SPICE file")
    return parse_kit(path.read_text(), str(path))


def parse_kit(text, source="kit"):
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{source}: .subckt line without a name")
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{source}: no .subckt lines")
    return cells


def kit_pins(kit, cell):
    """Split a kit cell's pins into inputs and outputs around the power pins."""
    if cell not in kit:
        raise NetlistError(f"cell {cell} is not in the kit SPICE")
    pins = kit[cell]
    for start in range(len(pins) - len(POWER_PINS) + 1):
        if pins[start:start + len(POWER_PINS)] == POWER_PINS:
            return pins[:start], pins[start + len(POWER_PINS):]
    raise NetlistError(f"cell {cell}: kit pins {' '.join(pins)} lack VGND VNB VPB VPWR")


class Module:
    def __init__(self, name, port_names):
        self.name = name
        self.port_names = port_names
        self.wires = {}
        self.directions = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        """Bits of a wire in declared order, most significant first."""
        if name not in self.wires:
            raise NetlistError(f"module {self.name}: undeclared net {name}")
        first, last = self.wires[name]
        step = -1 if first >= last else 1
        return [(name, index) for index in range(first, last + step, step)]


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"line {line}: cannot parse {snippet!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        if kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.position]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"line {token[2]}: unexpected end of netlist")
        if (value is not None and token[1] != value) or (kind is not None and token[0] not in kind):
            wanted = value or " or ".join(kind)
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token

    def identifier(self):
        return self.take(kind=("name", "escaped"))[1]

    def integer(self):
        token = self.take(kind=("number",))
        if not token[1].isdigit():
            raise NetlistError(f"line {token[2]}: expected an index, found {token[1]!r}")
        return int(token[1])

    def expression(self, module):
        """Return the bits of one expression, most significant first."""
        if self.peek()[1] == "{":
            self.take("{")
            bits = self.expression(module)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression(module)
            self.take("}")
            return bits
        if self.peek()[0] == "number":
            return constant_bits(*self.take()[1:])
        name = self.identifier()
        bits = module.bits(name)
        if self.peek()[1] != "[":
            return bits
        self.take("[")
        first = self.integer()
        last = first
        if self.peek()[1] == ":":
            self.take(":")
            last = self.integer()
        self.take("]")
        step = -1 if first >= last else 1
        selected = [(name, index) for index in range(first, last + step, step)]
        missing = [bit for bit in selected if bit not in bits]
        if missing:
            raise NetlistError(f"module {module.name}: {name}[{missing[0][1]}] is out of range")
        return selected


def constant_bits(text, line):
    match = re.fullmatch(r"(\d+)'[sS]?([bBdhHoO])([0-9a-fA-F_xXzZ]+)", text)
    if not match:
        raise NetlistError(f"line {line}: {text} is not a sized constant")
    width = int(match.group(1))
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"line {line}: undefined constant {text}")
    value = format(int(digits, base), "b").zfill(width)[-width:]
    return [(CONSTANT, bit) for bit in value]


def parse_netlist(text):
    """Parse one flat Yosys write_verilog module."""
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] != "end":
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def parse_module(parser):
    parser.take("module")
    name = parser.identifier()
    ports = []
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            ports.append(parser.identifier())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")
    module = Module(name, ports)

    while parser.peek()[1] != "endmodule":
        keyword, value, line = parser.peek()
        if value in ("input", "output", "inout", "wire"):
            parse_declaration(parser, module)
        elif value == "assign":
            parser.take("assign")
            left = parser.expression(module)
            parser.take("=")
            right = parser.expression(module)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"line {line}: assignment of {len(right)} bits to {len(left)}")
            module.assigns += list(zip(left, right))
        elif keyword in ("name", "escaped"):
            parse_instance(parser, module)
        else:
            raise NetlistError(f"line {line}: cannot parse {value!r}")
    parser.take("endmodule")

    undeclared = [port for port in ports if port not in module.directions]
    if undeclared:
        raise NetlistError(f"module {name}: port {undeclared[0]} has no direction")
    return module


def parse_declaration(parser, module):
    _, kind, line = parser.take()
    first = last = 0
    if parser.peek()[1] == "[":
        parser.take("[")
        first = parser.integer()
        parser.take(":")
        last = parser.integer()
        parser.take("]")
    while True:
        name = parser.identifier()
        if module.wires.get(name, (first, last)) != (first, last):
            raise NetlistError(f"line {line}: {name} declared with two widths")
        module.wires[name] = (first, last)
        if kind != "wire":
            module.directions[name] = kind
        if parser.peek()[1] != ",":
            break
        parser.take(",")
    parser.take(";")


def parse_instance(parser, module):
    _, cell, line = parser.take()
    name = parser.identifier()
    parser.take("(")
    connections = {}
    while parser.peek()[1] != ")":
        parser.take(".")
        pin = parser.identifier()
        parser.take("(")
        bits = [] if parser.peek()[1] == ")" else parser.expression(module)
        parser.take(")")
        if len(bits) > 1:
            raise NetlistError(f"line {line}: pin {pin} of {name} takes {len(bits)} bits")
        if pin in connections:
            raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
        connections[pin] = bits[0] if bits else None
        if parser.peek()[1] == ",":
            parser.take(",")
        elif parser.peek()[1] != ")":
            raise NetlistError(f"line {parser.peek()[2]}: expected , or ) in instance {name}")
    parser.take(")")
    parser.take(";")
    module.instances.append((cell, name, connections, line))


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def port_bits(module):
    bits = []
    for port in module.port_names:
        bits += module.bits(port)
    return bits


def net_names(module):
    """Map every bit to its SPICE net, merging assignments where exact."""
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        parent[root(left)] = root(right)

    ports = port_bits(module)
    groups = {}
    for bit in ports + [bit for pair in module.assigns for bit in pair]:
        groups.setdefault(root(bit), set()).add(bit)
    for members in groups.values():
        constants = [bit for bit in members if bit[0] == CONSTANT]
        if constants:
            raise NetlistError("constant assigned to a net; map constants to tie cells first")
        shorted = [bit for bit in ports if bit in members]
        if len(shorted) > 1:
            names = " and ".join(bit_text(bit) for bit in shorted)
            raise NetlistError(f"ports {names} are copies of each other; drive one through a kit buffer")

    def bit_name(bit):
        name, index = bit
        single = module.wires[name] == (0, 0)
        if bit in ports:
            return name if single else f"{name}{index}"
        return spice_name(name if single else f"{name}_{index}")

    names = {}
    for members in groups.values():
        chosen = [bit for bit in ports if bit in members] or sorted(members, key=bit_text)
        for bit in members:
            names[root(bit)] = bit_name(chosen[0])

    def lookup(bit):
        return names.get(root(bit)) or bit_name(bit)

    return lookup, root


def bit_text(bit):
    return f"{bit[0]}[{bit[1]}]"


def write_spice(module, kit, source="netlist"):
    """Return the SPICE text of a parsed module, pins in the kit's order."""
    net, root = net_names(module)
    ports = [net(bit) for bit in port_bits(module)]
    owners = {}

    def claim(bit):
        if bit[0] == CONSTANT:
            raise NetlistError("constant on a cell pin; map constants to tie cells first")
        name = net(bit)
        if name.lower() in SUPPLIES and bit not in port_bits(module):
            raise NetlistError(f"net {bit_text(bit)} clashes with the supply names")
        owner = owners.setdefault(name.lower(), root(bit))
        if owner != root(bit):
            raise NetlistError(f"two nets become {name}, including {bit_text(bit)}")
        return name

    for bit in port_bits(module):
        claim(bit)
    clashes = [name for name in ports if name.lower() in SUPPLIES]
    if clashes:
        raise NetlistError(f"port {clashes[0]} clashes with the supply names")

    lines = []
    seen_instances = set()
    for cell, name, connections, line in module.instances:
        if REFUSED_CELLS.search(cell):
            raise NetlistError(f"line {line}: {name} is a {cell}; decap, fill, tap and diode cells are not used")
        inputs, outputs = kit_pins(kit, cell)
        unknown = set(connections) - set(inputs) - set(outputs)
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {sorted(unknown)[0]}")
        instance = "X" + spice_name(name)
        if instance.lower() in seen_instances:
            raise NetlistError(f"line {line}: instance name {instance} is used twice")
        seen_instances.add(instance.lower())

        nodes = []
        for pin in inputs:
            bit = connections.get(pin)
            if bit is None:
                raise NetlistError(f"line {line}: input {pin} of {name} is not connected")
            nodes.append(claim(bit))
        nodes += [POWER_NETS[pin] for pin in POWER_PINS]
        for pin in outputs:
            bit = connections.get(pin)
            nodes.append(claim(bit) if bit is not None else f"{instance}_{pin}_nc")
        lines.append(" ".join([instance] + nodes + [cell]))

    text = [f"* {module.name} as sky130_fd_sc_hd cells, from {source}",
            f".subckt {module.name} {' '.join(ports + SUPPLIES)}"]
    text += lines
    text.append(f".ends {module.name}")
    spice = "\n".join(text) + "\n"
    check_spice(spice, kit)
    return spice


def check_spice(text, kit):
    """Check every X line against the kit's pin order and the supply nets."""
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        cell = fields[-1]
        inputs, outputs = kit_pins(kit, cell)
        nodes = fields[1:-1]
        if len(nodes) != len(inputs) + len(POWER_PINS) + len(outputs):
            raise NetlistError(f"line {number}: {cell} takes {len(kit[cell])} pins, found {len(nodes)}")
        power = nodes[len(inputs):len(inputs) + len(POWER_PINS)]
        if power != [POWER_NETS[pin] for pin in POWER_PINS]:
            raise NetlistError(f"line {number}: {fields[0]} has {' '.join(power)} on VGND VNB VPB VPWR")
        signals = nodes[:len(inputs)] + nodes[len(inputs) + len(POWER_PINS):]
        if any(node.lower() in SUPPLIES for node in signals):
            raise NetlistError(f"line {number}: {fields[0]} has a supply on a signal pin")


def cell_counts(spice):
    return Counter(line.split()[-1] for line in spice.splitlines() if line[:1] in "Xx")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat gate-level Verilog written by Yosys")
    parser.add_argument("--kit", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.netlist)
    output = Path(arguments.output)
    try:
        if not netlist.is_file():
            raise NetlistError(f"{netlist}: no such netlist")
        kit = read_kit(arguments.kit)
        module = parse_netlist(netlist.read_text())
        spice = write_spice(module, kit, source=str(netlist))
    except NetlistError as error:
        print(f"kit_netlist: {netlist}: {error}", file=sys.stderr)
        return 1

    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(spice)
    temporary.replace(output)
    counts = cell_counts(spice)
    print(f"kit_netlist: {sum(counts.values())} cells in {output}", file=sys.stderr)
    for cell, count in sorted(counts.items()):
        print(f"kit_netlist:   {count:4d} {cell}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
