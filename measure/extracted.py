import argparse
import math
import os
import sys

from measure.waveform import MeasureError, emit, locate, report

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE value such as 4.5e-15, 4.5f or 10u."""
    lowered = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * UNITS[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError as error:
        raise MeasureError(f"'{text}' is not a SPICE value") from error


def read_subckt(path, cell):
    """Ports and element lines (as field lists) of one subcircuit, continuation lines joined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, elements, inside = None, [], False
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            ports, inside = [field.lower() for field in fields[2:]], True
        elif keyword == ".ends" and inside:
            return ports, elements
        elif inside:
            elements.append([field.lower() for field in fields])
    raise MeasureError(f"{path} holds no complete subcircuit {cell}")


def base(node):
    """Net of a node; a resistance extraction names a net's pieces NET__label..."""
    return node.split("__")[0]


def wiring_capacitance(elements, net):
    """Total capacitance of the extracted wiring on one net, to ground and to every other net."""
    total, found = 0.0, False
    for fields in elements:
        if not fields[0].startswith("c") or len(fields) < 4:
            continue
        ends = [base(node) for node in fields[1:3]]
        if net in ends and ends[0] != ends[1]:
            total += number(fields[3])
            found = True
    if not found:
        raise MeasureError(f"no capacitor touches net {net}")
    return total


def wiring_figures(netlist, cell, nets):
    _, elements = read_subckt(netlist, cell)
    figures = {f"wiring_{net}_ff": wiring_capacitance(elements, net) * 1e15 for net in nets}
    if len(nets) == 2:
        figures["wiring_mismatch_ff"] = abs(figures[f"wiring_{nets[0]}_ff"] - figures[f"wiring_{nets[1]}_ff"])
    return figures


def read_raw(path):
    """Node voltages of an operating point that ngspice wrote as an ascii raw file."""
    path = locate(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path} is no ascii raw file") from error
    if points != 1:
        raise MeasureError(f"{path} holds {points} points, not one operating point")
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path} holds {len(fields) - 1} values for {count} variables")
    values = {}
    for name, field in zip(names, fields[1:]):
        if name.startswith("v(") and name.endswith(")"):
            values[name[2:-1]] = number(field)
    return values


def pass_fingers(elements, gate, source, drain):
    """Source and drain nodes of every PMOS finger whose gate is on the gate net."""
    fingers = []
    for fields in elements:
        if len(fields) < 6 or not fields[0].startswith("x") or "pmos" not in fields[5]:
            continue
        terminals = fields[1:4]
        if base(terminals[1]) != gate:
            continue
        ends = {base(terminals[0]): terminals[0], base(terminals[2]): terminals[2]}
        if set(ends) != {source, drain}:
            raise MeasureError(f"{fields[0]} has its gate on {gate} but joins {' and '.join(ends)}")
        fingers.append((ends[source], ends[drain]))
    if not fingers:
        raise MeasureError(f"no PMOS has its gate on {gate}")
    return fingers


def node_voltages(raw, ports, instance):
    voltages = read_raw(raw)

    def voltage(node):
        name = node if node in ports else f"{instance}.{node}"
        if name not in voltages:
            raise MeasureError(f"the operating point has no node {name}")
        return voltages[name]
    return voltage


def pass_figures(raw, netlist, cell, instance, gate, source, drain):
    """VDS of the pass device between the cell's ports and across each of its fingers.

    The ports source and drain must reach nets of the same names in the testbench."""
    ports, elements = read_subckt(netlist, cell)
    voltage = node_voltages(raw, ports, instance)
    fingers = [voltage(source_node) - voltage(drain_node)
               for source_node, drain_node in pass_fingers(elements, gate, source, drain)]
    for port in (source, drain):
        if port not in ports:
            raise MeasureError(f"{port} is no port of {cell}")
    return {"vds_pass_pins_v": voltage(source) - voltage(drain), "vds_pass_device_v": min(fingers),
            "vds_pass_device_mean_v": sum(fingers) / len(fingers)}


def tap_offset(raw, netlist, cell, instance, gate, source, drain, reference):
    """Voltage of the reference resistor's top against the pass device's mean source, the drop that the
    Kelvin tap keeps out of the pass device's headroom."""
    ports, elements = read_subckt(netlist, cell)
    voltage = node_voltages(raw, ports, instance)
    tops = []
    for fields in elements:
        if not fields[0].startswith("x") or "rppd" not in fields[3:5] or len(fields) < 4:
            continue
        ends = {base(node): node for node in fields[1:3]}
        if set(ends) == {source, reference}:
            tops.append(ends[source])
    if len(tops) != 1:
        raise MeasureError(f"{len(tops)} rppd resistors join {source} and {reference}, not one")
    sources = [voltage(source_node) for source_node, _ in pass_fingers(elements, gate, source, drain)]
    return voltage(tops[0]) - sum(sources) / len(sources)


def read_figures(path, names):
    """Figures that a post command printed as NAME = VALUE."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name.strip() not in names:
            continue
        if name.strip() in figures:
            raise MeasureError(f"{path} gives {name.strip()} twice")
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: cannot read '{line.strip()}'") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return figures


def headroom(arguments):
    """Pass device's VDS with capacitance only against wire resistance too, and the Kelvin tap's offset;
    exit status 1 past the limit between the two extractions across the device."""
    names = ("vds_pass_pins_v", "vds_pass_device_v")
    try:
        capacitance = read_figures(arguments.capacitance, names)
        resistance = read_figures(arguments.resistance, names)
        tap = tap_offset(arguments.raw, arguments.netlist, arguments.cell, arguments.instance.lower(),
                         arguments.gate.lower(), arguments.source.lower(), arguments.drain.lower(),
                         arguments.reference.lower())
    except MeasureError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    loss = capacitance["vds_pass_device_v"] - resistance["vds_pass_device_v"]
    emit("vds_pass_pins_c_v", capacitance["vds_pass_pins_v"])
    emit("vds_pass_pins_rc_v", resistance["vds_pass_pins_v"])
    emit("vds_pass_device_c_v", capacitance["vds_pass_device_v"])
    emit("vds_pass_device_rc_v", resistance["vds_pass_device_v"])
    emit("vds_pass_device_loss_mv", loss * 1e3)
    emit("reference_tap_mv", tap * 1e3)
    if not math.isfinite(loss) or abs(loss) * 1e3 > arguments.limit_mv:
        print(f"extracted: the pass device's VDS moves {loss * 1e3:.2f} mV with wire resistance, "
              f"past {arguments.limit_mv:g} mV", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures read from an extracted netlist")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default="pga_core")
    commands = parser.add_subparsers(dest="command", required=True)
    wiring = commands.add_parser("wiring", help="wiring capacitance of nets in fF, and of two nets their difference")
    wiring.add_argument("nets", nargs="+")
    device = commands.add_parser("pass", help="VDS of the pass device from an operating point")
    device.add_argument("raw", help="ascii raw file of the operating point")
    device.add_argument("--instance", default="xdut.xcore", help="the cell's instance path in the testbench")
    device.add_argument("--gate", default="xbuf_gate")
    device.add_argument("--source", default="avdd")
    device.add_argument("--drain", default="vtop")
    margin = commands.add_parser("headroom", help="pass device's VDS, capacitance only against wire resistance too")
    margin.add_argument("capacitance", help="figures printed by the pass command on the capacitance-only run")
    margin.add_argument("resistance", help="figures printed by the pass command on the run with wire resistance")
    margin.add_argument("raw", help="ascii raw operating point of the run with wire resistance, whose netlist is given")
    margin.add_argument("--limit-mv", type=float, default=10.0)
    margin.add_argument("--instance", default="xdut.xcore")
    margin.add_argument("--gate", default="xbuf_gate")
    margin.add_argument("--source", default="avdd")
    margin.add_argument("--drain", default="vtop")
    margin.add_argument("--reference", default="xbuf_ref", help="net of the reference resistor's lower end")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("extracted: no netlist given and $SIGNOFF_NETLIST unset", file=sys.stderr)
        return 1
    if arguments.command == "wiring":
        return report("extracted", lambda: wiring_figures(arguments.netlist, arguments.cell,
                                                          [net.lower() for net in arguments.nets]))
    if arguments.command == "headroom":
        return headroom(arguments)
    return report("extracted", lambda: pass_figures(arguments.raw, arguments.netlist, arguments.cell,
                                                    arguments.instance.lower(), arguments.gate.lower(),
                                                    arguments.source.lower(), arguments.drain.lower()))


if __name__ == "__main__":
    sys.exit(main())
