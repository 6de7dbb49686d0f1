from model.spice import ModelError


def subcircuits(text):
    """Subcircuits of a SPICE netlist: name to (ports, element lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def leaves(circuits, name, nets=None, path=""):
    """Every device under subcircuit name, flattened: (path, model, nets), nets named as at the top."""
    if name not in circuits:
        raise ModelError(f"the netlist has no subcircuit {name}")
    ports, elements = circuits[name]
    nets = nets or {port: port for port in ports}
    found = []
    for fields in elements:
        instance = fields[0]
        if instance[0] != "x":
            found.append((path + instance, instance[0], [local(nets, path, net) for net in fields[1:3]]))
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        model, connections = positional[-1], positional[:-1]
        mapped = [local(nets, path, net) for net in connections]
        if model in circuits:
            inner_ports = circuits[model][0]
            if len(inner_ports) != len(mapped):
                raise ModelError(f"{path + instance} connects {len(mapped)} nets to {model}, which has {len(inner_ports)}")
            found += leaves(circuits, model, dict(zip(inner_ports, mapped)), path + instance + ".")
        else:
            found.append((path + instance, model, mapped))
    return found


def local(nets, path, net):
    return nets.get(net, path + net)


def core_groups(circuits, core="pga_core"):
    """Device paths of the pair (npn13G2 with its emitter on tail) and of the collector loads (rppd between
    vload and cp or cn, in one or more segments)."""
    devices = leaves(circuits, core)
    pair = {path for path, model, nets in devices if model == "npn13g2" and nets[2] == "tail"}
    resistors = [(path, set(nets[:2])) for path, model, nets in devices if model == "rppd"]
    loads = set()
    reached = {"cp", "cn"}
    grown = True
    while grown:
        grown = False
        for path, ends in resistors:
            if path not in loads and ends & reached:
                loads.add(path)
                reached |= ends - {"vload"}
                grown = True
    if len(pair) < 2:
        raise ModelError(f"found {len(pair)} pair devices in {core}")
    if not loads:
        raise ModelError(f"found no collector loads in {core}")
    return pair, loads
