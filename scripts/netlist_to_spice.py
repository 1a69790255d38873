#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# CELL VIEWS

def read_cell_pins(spice_text):
    """Pin order of every .subckt in the kit's SPICE."""
    pins = {}
    lines = spice_text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            fields = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                fields += lines[index][1:].split()
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
        index += 1
    return pins


def read_output_pins(liberty_text):
    """Output pins of every Liberty cell, by cell name."""
    outputs = {}
    cell_pattern = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_pattern = re.compile(
        r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?(\w+)"?', re.S)
    starts = [(match.start(), match.group(1)) for match in cell_pattern.finditer(liberty_text)]
    for number, (start, name) in enumerate(starts):
        end = starts[number + 1][0] if number + 1 < len(starts) else len(liberty_text)
        body = liberty_text[start:end]
        outputs[name] = {pin for pin, direction in pin_pattern.findall(body)
                         if direction in ("output", "inout")}
    return outputs


# VERILOG

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<symbol>[()\[\];,.=:{}])
  | (?P<other>.)
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("unexpected end of netlist")
        if value is not None and token[1] != value:
            raise NetlistError(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            raise NetlistError(f"expected a {kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def take_range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return high, low

    def take_net(self):
        """One bit: name or name[index]. Constants and concatenations are refused."""
        kind, value = self.peek()
        if kind == "number" or value == "{":
            raise NetlistError(f"constant or concatenation {value!r} in a connection")
        name = self.take(kind="name")
        if self.peek()[1] == "[":
            self.take("[")
            bit = int(self.take(kind="number"))
            self.take("]")
            return (name, bit)
        return (name, None)


def parse_module(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = {"name": parser.take(kind="name"), "ports": [], "directions": {},
              "ranges": {}, "assigns": [], "instances": []}

    parser.take("(")
    while parser.peek()[1] != ")":
        module["ports"].append(parser.take(kind="name"))
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value == "endmodule":
            parser.take()
            break
        if kind is None:
            raise NetlistError("missing endmodule")
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.take_range()
            while True:
                name = parser.take(kind="name")
                if value != "wire":
                    module["directions"][name] = value
                previous = module["ranges"].get(name, bits)
                if previous != bits:
                    raise NetlistError(f"net {name} declared with two ranges")
                module["ranges"][name] = bits
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif value == "assign":
            parser.take()
            left = parser.take_net()
            parser.take("=")
            right = parser.take_net()
            parser.take(";")
            module["assigns"].append((left, right))
        elif kind == "name":
            cell = parser.take()
            instance = parser.take(kind="name")
            parser.take("(")
            connections = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                net = None if parser.peek()[1] == ")" else parser.take_net()
                parser.take(")")
                if pin in connections:
                    raise NetlistError(f"{instance}: pin {pin} connected twice")
                connections[pin] = net
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module["instances"].append((cell, instance, connections))
        else:
            raise NetlistError(f"unexpected {value!r}")

    if parser.peek()[0] is not None:
        raise NetlistError("more than one module: flatten the design first")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    return module


# NET NAMES

def bit_name(net, ranges):
    name, bit = net
    if name not in ranges:
        raise NetlistError(f"net {name} is not declared")
    bits = ranges[name]
    if bit is None:
        if bits is not None:
            raise NetlistError(f"vector {name} used as a single bit")
        return name
    if bits is None or not min(bits) <= bit <= max(bits):
        raise NetlistError(f"bit {name}[{bit}] is out of range")
    return f"{name}_{bit}"


def spice_name(name):
    cleaned = re.sub(r"[^\w]", "_", name)
    return cleaned if cleaned[0].isalpha() else "n" + cleaned


def expand_ports(module):
    bits = []
    for port in module["ports"]:
        span = module["ranges"][port]
        if span is None:
            bits.append(port)
        else:
            step = -1 if span[0] > span[1] else 1
            bits += [f"{port}_{bit}" for bit in range(span[0], span[1] + step, step)]
    return bits


# CONVERSION

def convert(verilog_text, cell_pins, output_pins, power, ground,
            port_order=None, generated_from="a Yosys netlist"):
    module = parse_module(verilog_text)
    ranges = module["ranges"]
    ports = expand_ports(module)
    directions = {}
    for port in module["ports"]:
        for bit in expand_ports({"ports": [port], "ranges": ranges}):
            directions[bit] = module["directions"][port]

    # Net aliases from assign statements, resolved towards the ports
    alias = {}

    def resolve(name):
        while name in alias:
            name = alias[name]
        return name

    for left, right in module["assigns"]:
        left_name = resolve(bit_name(left, ranges))
        right_name = resolve(bit_name(right, ranges))
        if left_name == right_name:
            continue
        if left_name in directions and right_name in directions:
            raise NetlistError(f"ports {left_name} and {right_name} are shorted: insert a buffer")
        if left_name in directions:
            alias[right_name] = left_name
        else:
            alias[left_name] = right_name

    drivers = {port: "port" for port, direction in directions.items() if direction == "input"}
    loads = {port: 1 for port, direction in directions.items() if direction == "output"}
    lines = []
    instance_names = set()
    for cell, instance, connections in module["instances"]:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE")
        if cell not in output_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the Liberty")
        pins = cell_pins[cell]
        for pin in connections:
            if pin not in pins or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        label = "X" + re.sub(r"[^\w]", "_", instance)
        if label in instance_names:
            raise NetlistError(f"instance name {label} occurs twice")
        instance_names.add(label)

        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append(power)
                continue
            if pin == "VSS":
                nodes.append(ground)
                continue
            net = connections.get(pin)
            if net is None:
                if pin not in output_pins[cell]:
                    raise NetlistError(f"{instance}: input {pin} of {cell} is unconnected")
                nodes.append(f"nc_{label[1:]}_{pin.lower()}")
                continue
            name = resolve(bit_name(net, ranges))
            if pin in output_pins[cell]:
                if name in drivers:
                    raise NetlistError(f"net {name} has two drivers")
                drivers[name] = instance
            else:
                loads[name] = loads.get(name, 0) + 1
            nodes.append(name)
        lines.append((label, nodes, cell))

    for name in loads:
        if name not in drivers:
            raise NetlistError(f"net {name} is read but never driven")

    # Node names: ports keep theirs, inner nets must not collide with them
    node_names = {}
    taken = set(ports) | {power, ground}
    for label, nodes, cell in lines:
        for node in nodes:
            if node in taken or node in node_names:
                continue
            candidate = spice_name(node)
            if candidate in taken:
                raise NetlistError(f"net {node} collides with {candidate}")
            node_names[node] = candidate
            taken.add(candidate)

    if port_order is None:
        port_order = ports + [power, ground]
    if sorted(port_order) != sorted(ports + [power, ground]):
        raise NetlistError(
            f"port order {' '.join(port_order)} does not match the netlist's ports "
            f"{' '.join(ports)} and supplies {power} {ground}")

    out = [f"* Generated by scripts/netlist_to_spice.py from {generated_from}. Do not edit.",
           f".subckt {module['name']} {' '.join(port_order)}"]
    for label, nodes, cell in lines:
        out.append(f"{label} {' '.join(node_names.get(node, node) for node in nodes)} {cell}")
    out.append(f".ends {module['name']}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Turn a flat Yosys gate-level Verilog netlist into one SPICE subcircuit.")
    parser.add_argument("netlist", type=Path, help="flat gate-level Verilog from Yosys")
    parser.add_argument("--cells", type=Path, required=True, help="kit standard-cell SPICE")
    parser.add_argument("--liberty", type=Path, required=True, help="kit Liberty, for pin directions")
    parser.add_argument("--power", required=True, help="net for every cell's VDD")
    parser.add_argument("--ground", required=True, help="net for every cell's VSS")
    parser.add_argument("--ports", help="subcircuit port order, supplies included")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        text = convert(
            args.netlist.read_text(),
            read_cell_pins(args.cells.read_text()),
            read_output_pins(args.liberty.read_text()),
            args.power, args.ground,
            args.ports.split() if args.ports else None,
            generated_from=f"{args.netlist} (Yosys)")
    except NetlistError as error:
        print(f"netlist_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
