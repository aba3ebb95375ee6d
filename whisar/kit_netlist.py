"""Yosys JSON netlist to a SPICE netlist of kit cells."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

POWER_NETS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
POWER_PINS = list(POWER_NETS)
SUPPLIES = ["vdd", "vss"]
REFUSED_CELLS = re.compile(r"__(decap|fill|tap|diode|lpflow_decapkapwr)")
AUTO_NAME = re.compile(r"_(?=.)(\d*)_?")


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
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.nets = {}
        self.instances = []


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def verilog_namer(module_name, wires, cells):
    # Number hidden names _N_ as write_verilog does (wires first, zero-padded,
    # past any public _N_ name), so that instances and nets are named as in
    # Yosys's Verilog netlist.
    hidden = [name for name in [*wires, *cells] if name.startswith("$")]
    numbers = {name: number for number, name in enumerate(hidden)}
    public = [module_name, *wires, *cells, *(cell["type"] for cell in cells.values())]
    matches = [AUTO_NAME.fullmatch(name) for name in public]
    offset = max((int(match.group(1) or 0) + 1 for match in matches if match), default=0)
    digits = len(str(max(offset + len(numbers) - 1, 0)))

    def name(text):
        if text in numbers:
            return f"_{offset + numbers[text]:0{digits}d}_"
        return text[1:] if text.startswith("\\") else text

    return name


def declared(entry):
    """Pair a wire's bits with their indices, in declared order."""
    bits = entry["bits"]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if entry.get("upto"):
        indices = reversed(indices)
    return list(zip(indices, bits))[::-1]


def parse_netlist(text):
    """Read the one module of a Yosys write_json netlist that is not a blackbox."""
    try:
        design = json.loads(text)
    except ValueError as error:
        raise NetlistError(f"not JSON ({error})") from None
    try:
        modules = design["modules"]
        flat = [name for name, module in modules.items() if "blackbox" not in module.get("attributes", {})]
        if len(flat) != 1:
            raise NetlistError(f"expected one flat module, found {len(flat)}")
        return read_module(flat[0], modules[flat[0]])
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise NetlistError(f"not a Yosys JSON netlist ({error!r})") from None


def read_module(name, data):
    ports, wires, cells = data["ports"], data["netnames"], data["cells"]
    verilog = verilog_namer(name, wires, cells)
    module = Module(name)

    # Name each bit after its wire
    for wire, entry in wires.items():
        base = verilog(wire)
        single = len(entry["bits"]) == 1
        for index, bit in declared(entry):
            label = base if single else f"{base}[{index}]"
            if wire in ports:
                net = base if single else f"{base}{index}"
            else:
                net = spice_name(base if single else f"{base}_{index}")
            if isinstance(bit, str):
                raise NetlistError(f"net {label} is the constant {bit}; map constants to tie cells first")
            if bit in module.nets:
                first = module.nets[bit][1]
                raise NetlistError(f"nets {first} and {label} are joined by an assignment; drive one through a kit buffer")
            module.nets[bit] = (net, label, wire in ports)

    # Collect the ports in order
    for port in ports:
        module.ports += [bit for _, bit in declared(wires[port])]

    # Collect the cells and their pins
    for cell, entry in cells.items():
        label = verilog(cell)
        pins = {}
        for pin, bits in entry["connections"].items():
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {label} takes {len(bits)} bits")
            if bits and isinstance(bits[0], str):
                raise NetlistError(f"constant {bits[0]} on pin {pin} of {label}; map constants to tie cells first")
            if bits and bits[0] not in module.nets:
                raise NetlistError(f"pin {pin} of {label} is on bit {bits[0]}, which no net names")
            pins[pin] = bits[0] if bits else None
        module.instances.append((entry["type"], label, pins))
    return module


def write_spice(module, kit, source="netlist"):
    """Return the SPICE text of a parsed module, pins in the kit's order."""
    owners = {}

    def claim(bit):
        name, label, port = module.nets[bit]
        if name.lower() in SUPPLIES and not port:
            raise NetlistError(f"net {label} clashes with the supply names")
        if owners.setdefault(name.lower(), bit) != bit:
            raise NetlistError(f"two nets become {name}, including {label}")
        return name

    ports = [claim(bit) for bit in module.ports]
    clashes = [name for name in ports if name.lower() in SUPPLIES]
    if clashes:
        raise NetlistError(f"port {clashes[0]} clashes with the supply names")

    lines = []
    seen_instances = set()
    for cell, name, pins in module.instances:
        if REFUSED_CELLS.search(cell):
            raise NetlistError(f"{name} is a {cell}; decap, fill, tap and diode cells are not used")
        inputs, outputs = kit_pins(kit, cell)
        unknown = set(pins) - set(inputs) - set(outputs)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)[0]}")
        instance = "X" + spice_name(name)
        if instance.lower() in seen_instances:
            raise NetlistError(f"instance name {instance} is used twice")
        seen_instances.add(instance.lower())

        # Give an open output a node of its own, since conb_1 leaves one open
        nodes = []
        for pin in inputs:
            if pins.get(pin) is None:
                raise NetlistError(f"input {pin} of {name} is not connected")
            nodes.append(claim(pins[pin]))
        nodes += [POWER_NETS[pin] for pin in POWER_PINS]
        for pin in outputs:
            bit = pins.get(pin)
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
    parser.add_argument("netlist", help="flat netlist written by Yosys's write_json")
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
