import argparse
import os
import re
import sys
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)

DECLARATIONS = ("input", "output", "inout", "wire")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group().count("\n"), text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens = []
    line = 1
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read '{text[position:].splitlines()[0][:40]}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 1)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end" or (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found '{token[1] or 'end of file'}'")
        self.index += 1
        return token[1]

    def take_name(self):
        return self.take(kind="name")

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
        kind, value, line = self.peek()
        if kind == "constant":
            self.index += 1
            if value.lower() in ("1'b0", "'b0"):
                return "1'b0"
            if value.lower() in ("1'b1", "'b1"):
                return "1'b1"
            raise NetlistError(f"line {line}: constant {value} is not a single bit")
        name = self.take_name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take(kind="number")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        self.take("module")
        name = self.take_name()
        ports = []
        if self.peek()[1] == "(":
            self.take("(")
            if self.peek()[1] != ")":
                ports.append(self.take_name())
                while self.peek()[1] == ",":
                    self.take(",")
                    ports.append(self.take_name())
            self.take(")")
        self.take(";")
        module = Module(name, ports)
        buses = {}
        while True:
            kind, value, line = self.peek()
            if value == "endmodule" and kind == "name":
                self.take()
                break
            if kind == "end":
                raise NetlistError(f"line {line}: module {name} has no endmodule")
            if value in DECLARATIONS:
                self.take()
                width = self.take_range()
                while True:
                    net = self.take_name()
                    if width:
                        buses[net] = width
                    if self.peek()[1] != ",":
                        break
                    self.take(",")
                self.take(";")
            elif value == "assign":
                self.take()
                left = self.take_net()
                self.take("=")
                right = self.take_net()
                self.take(";")
                module.aliases.append((left, right))
            elif kind == "name":
                module.instances.append(self.instance())
            else:
                raise NetlistError(f"line {line}: unexpected '{value}'")
        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: only one flat module is read")
        for port in module.ports:
            if port in buses:
                raise NetlistError(f"port {port} is a bus, which the subcircuit cannot carry")
        return module

    def instance(self):
        cell = self.take_name()
        name = self.take_name()
        self.take("(")
        pins = {}
        seen = set()
        while self.peek()[1] != ")":
            if seen:
                self.take(",")
            self.take(".")
            pin = self.take_name()
            self.take("(")
            net = None if self.peek()[1] == ")" else self.take_net()
            self.take(")")
            if pin in seen:
                raise NetlistError(f"instance {name} connects pin {pin} twice")
            seen.add(pin)
            if net is not None:
                pins[pin] = net
        self.take(")")
        self.take(";")
        return Instance(cell, name, pins)


def read_verilog(text):
    return Parser(tokenize(text)).module()


def read_library(text):
    """Port order of each .subckt in a SPICE library, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    library = {}
    for card in cards:
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            library[words[1]] = ports
    if not library:
        raise NetlistError("the SPICE library holds no .subckt")
    return library


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nodes:
    """Verilog nets to SPICE nodes, through assign aliases, without two nets on one node."""

    def __init__(self, module, power, ground):
        self.power = power
        self.ground = ground
        self.parent = {}
        for left, right in module.aliases:
            self.join(left, right)
        self.ports = set(module.ports)
        self.used = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left != right:
            self.parent[right] = left

    def node(self, net):
        root = self.find(net)
        members = [name for name in self.parent if self.find(name) == root] or [root]
        members = set(members) | {root}
        ports = sorted(members & self.ports)
        if "1'b0" in members and "1'b1" in members:
            raise NetlistError(f"net {net} is tied to both 0 and 1")
        if "1'b0" in members:
            chosen = self.ground
        elif "1'b1" in members:
            chosen = self.power
        elif len(ports) > 1:
            raise NetlistError(f"ports {', '.join(ports)} are joined, which the subcircuit cannot carry")
        elif ports:
            chosen = spice_name(ports[0])
        else:
            chosen = spice_name(root)
        if chosen in (self.power, self.ground) and not members & {"1'b0", "1'b1"}:
            raise NetlistError(f"net {net} takes the supply name {chosen}")
        owner = self.used.setdefault(chosen, root)
        if owner != root:
            raise NetlistError(f"nets {owner} and {root} both become node {chosen}")
        return chosen


def to_spice(module, library, ports, power="dvdd", ground="vss"):
    """The subcircuit's lines and the count of cells left out as physical-only."""
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"module {module.name} has ports {', '.join(module.ports)}, "
                           f"not {', '.join(ports)}")
    nodes = Nodes(module, power, ground)
    lines = [f".subckt {module.name} {' '.join(ports)} {power} {ground}"]
    names = set()
    skipped = 0
    for instance in module.instances:
        cell_ports = library.get(instance.cell)
        if cell_ports is None:
            if instance.pins:
                raise NetlistError(f"cell {instance.cell} of {instance.name} has logic but no SPICE model")
            skipped += 1
            continue
        if "VDD" not in cell_ports or "VSS" not in cell_ports:
            raise NetlistError(f"cell {instance.cell} has no VDD and VSS ports")
        unknown = sorted(set(instance.pins) - set(cell_ports))
        if unknown:
            raise NetlistError(f"{instance.name} connects {', '.join(unknown)}, which {instance.cell} lacks")
        connections = []
        for port in cell_ports:
            if port == "VDD":
                connections.append(power)
            elif port == "VSS":
                connections.append(ground)
            elif port in instance.pins:
                connections.append(nodes.node(instance.pins[port]))
            else:
                connections.append(nodes.node(f"{instance.name}.{port}.open"))
        name = "x" + spice_name(instance.name)
        if name in names:
            raise NetlistError(f"two instances become {name}")
        names.add(name)
        lines.append(f"{name} {' '.join(connections)} {instance.cell}")
    for port in ports:
        nodes.node(port)
    lines.append(".ends")
    return lines, skipped


def clock_loads(module, clock):
    """Every instance pin on the clock net, through assign aliases."""
    nodes = Nodes(module, "", "")
    root = nodes.find(clock)
    return [(instance, pin) for instance in module.instances
            for pin, net in instance.pins.items() if nodes.find(net) == root]


def check_gate(module, clock, gate, pin):
    """Fails unless the gate cell is present and its clock pin is the only load of the clock."""
    gates = [instance for instance in module.instances if instance.cell == gate]
    if not gates:
        raise NetlistError(f"the netlist has no {gate}")
    if clock not in module.ports:
        raise NetlistError(f"the netlist has no port {clock}")
    loads = clock_loads(module, clock)
    if len(loads) != 1 or loads[0][0].cell != gate or loads[0][1] != pin:
        found = ", ".join(f"{instance.name}/{name} ({instance.cell})" for instance, name in loads) or "nothing"
        raise NetlistError(f"{clock} must drive only the {pin} pin of a {gate}, and drives {found}")
    return loads[0][0]


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed gate-level netlist of the flow")
    commands = parser.add_subparsers(dest="command", required=True)
    spice = commands.add_parser("spice", help="subcircuit on the kit's cell SPICE")
    spice.add_argument("netlist")
    spice.add_argument("--library", required=True)
    spice.add_argument("--ports", required=True, help="port order, comma-separated")
    spice.add_argument("--power", default="dvdd")
    spice.add_argument("--ground", default="vss")
    spice.add_argument("--output", required=True)
    check = commands.add_parser("check", help="the gate cell is the clock's only load")
    check.add_argument("netlist")
    check.add_argument("--clock", required=True)
    check.add_argument("--gate", required=True)
    check.add_argument("--pin", required=True)
    count = commands.add_parser("count", help="instances in the netlist")
    count.add_argument("netlist")
    arguments = parser.parse_args(argv)

    try:
        module = read_verilog(read_file(arguments.netlist))
        if arguments.command == "spice":
            library = read_library(read_file(arguments.library))
            lines, skipped = to_spice(module, library, arguments.ports.split(","),
                                      arguments.power, arguments.ground)
            with open(arguments.output + ".part", "w") as handle:
                handle.write(f"* {module.name} from {arguments.netlist}, written by flow/netlist.py\n")
                handle.write(f".include {arguments.library}\n\n")
                handle.write("\n".join(lines) + "\n")
            os.replace(arguments.output + ".part", arguments.output)
            print(f"netlist: {len(lines) - 2} cells, {skipped} physical-only cells without SPICE left out")
        elif arguments.command == "check":
            gate = check_gate(module, arguments.clock, arguments.gate, arguments.pin)
            print(f"gate check: {arguments.clock} drives only {gate.name}/{arguments.pin} ({gate.cell})")
        else:
            print(len(module.instances))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
