"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Every npn13G2 is left as it is, because the kit draws each instance's area spread once whatever
its Nx. MOS mismatch scales with the summed area, so a merged MOS spreads as its fingers do.

    python3 scripts/merge_fingers.py IN.spice OUT.spice
"""

import os
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# summed over the fingers; the junction terms are summed per net (see merge)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale, rest = SCALE["meg"], suffix[3:]
    elif suffix[:1] in SCALE:
        scale, rest = SCALE[suffix[:1]], suffix[1:]
    else:
        raise NetlistError(f"{where}: '{text}' has an unknown scale")
    # a unit after the scale (10uF, 1.5um) is allowed by SPICE; only letters may follow
    if rest and not rest.isalpha():
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * scale


def fmt(value, unit):
    """Write a value in the scale Magic uses: u for lengths, p for areas, plain for counts."""
    if unit == "u":
        return f"{value * 1e6:.10g}u"
    if unit == "p":
        return f"{value * 1e12:.10g}p"
    return f"{value:.10g}"


def statements(lines, path):
    """Join continuation lines: yields (first line number, list of physical lines, joined text)."""
    current = None
    for number_, line in enumerate(lines, 1):
        stripped = line.rstrip("\n")
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number_}: continuation line with nothing to continue")
            current[1].append(line)
            current[2] += " " + stripped[1:]
            continue
        if current is not None:
            yield current
        current = [number_, [line], stripped]
    if current is not None:
        yield current


class Mos:
    def __init__(self, where, raw, tokens):
        if len(tokens) < 6:
            raise NetlistError(f"{where}: a MOS needs four nodes and a model")
        self.where = where
        self.raw = raw
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.order = []
        self.params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise NetlistError(f"{where}: '{token}' is not a parameter of {self.name}")
            key, value = token.split("=", 1)
            key = key.lower()
            if not key or not value or key in self.params:
                raise NetlistError(f"{where}: bad or repeated parameter '{token}' of {self.name}")
            self.order.append(key)
            self.params[key] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: {self.name} has no {key}")
        self.values = {key: number(self.params[key], where) for key in SUMMED + ("l", "m") if key in self.params}
        self.values.setdefault("ng", 1.0)
        self.values.setdefault("m", 1.0)
        for key in JUNCTION:
            self.values.setdefault(key, 0.0)

    def key(self):
        """Fingers with equal keys are in parallel and the same device but for their count."""
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in SUMMED + ("l", "m")))
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.values["l"], self.values["w"] / self.values["ng"], self.values["m"], others)


def merge(fingers):
    """One device line for a group of parallel fingers, oriented as the first."""
    first = fingers[0]
    if len(fingers) == 1:
        return "".join(first.raw)
    total = {key: sum(f.values[key] for f in fingers) for key in ("w", "ng")}
    # junction terms per net: a finger the other way round brings its source side to the drain
    for side, other in (("d", "s"), ("s", "d")):
        net = first.drain if side == "d" else first.source
        total["a" + side] = sum(f.values["a" + side] if (f.drain if side == "d" else f.source) == net
                                else f.values["a" + other] for f in fingers)
        total["p" + side] = sum(f.values["p" + side] if (f.drain if side == "d" else f.source) == net
                                else f.values["p" + other] for f in fingers)
    units = {"w": "u", "ng": "", "ad": "p", "as": "p", "pd": "u", "ps": "u"}
    params = dict(first.params)
    order = list(first.order)
    for key in SUMMED:
        if key in params or key == "ng" or any(key in f.params for f in fingers):
            if key not in params:
                order.append(key)
            params[key] = fmt(total[key], units[key])
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    words += [f"{key}={params[key]}" for key in order]
    names = ",".join(f.name for f in fingers[1:])
    return f"* {first.name} merges {len(fingers)} fingers: it and {names}\n" + " ".join(words) + "\n"


def merge_netlist(text, path="netlist"):
    lines = text.splitlines(keepends=True)
    if not lines:
        raise NetlistError(f"{path}: empty netlist")
    out = []
    depth = 0
    subckts = 0
    # within one subcircuit: the output slots, and for each key the slot of its merged device
    slots = []
    groups = {}
    devices = merged_devices = 0

    def flush():
        for slot in slots:
            out.append(merge(slot) if isinstance(slot, list) else slot)
        slots.clear()
        groups.clear()

    for number_, raw, joined in statements(lines, path):
        where = f"{path}:{number_}"
        tokens = joined.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            if depth:
                raise NetlistError(f"{where}: .subckt inside a subcircuit")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            flush()
            depth = 1
            subckts += 1
            out.extend(raw)
            continue
        if head == ".ends":
            if not depth:
                raise NetlistError(f"{where}: .ends without .subckt")
            flush()
            depth = 0
            out.extend(raw)
            continue
        if head[:1] in ("x", "m") and len(tokens) >= 6 and MOS_MODEL.match(tokens[5]):
            device = Mos(where, raw, tokens)
            devices += 1
            key = device.key()
            if key in groups:
                groups[key].append(device)
            else:
                groups[key] = [device]
                slots.append(groups[key])
            continue
        if head[:1] in ("x", "m") and any(MOS_MODEL.match(t) for t in tokens[1:6]):
            raise NetlistError(f"{where}: a MOS needs four nodes before its model")
        slots.append("".join(raw))
    if depth:
        raise NetlistError(f"{path}: a .subckt has no .ends")
    flush()
    if not subckts:
        raise NetlistError(f"{path}: no .subckt")
    if not devices:
        raise NetlistError(f"{path}: no MOS device")
    merged_devices = sum(1 for line in out if line.startswith("* ") and " merges " in line)
    return "".join(out), devices, merged_devices


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, devices, groups = merge_netlist(text, source)
    except (OSError, NetlistError, UnicodeDecodeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    after = sum(1 for line in merged.splitlines() if line[:1] in "XxMm" and len(line.split()) >= 6
                and MOS_MODEL.match(line.split()[5]))
    header = f"* MOS fingers of {source} merged by scripts/merge_fingers.py: {devices} MOS became {after}\n"
    partial = target + ".part"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(partial, "w") as handle:
        handle.write(header + merged)
    os.replace(partial, target)
    print(f"merge_fingers: {source}: {devices} MOS became {after} ({groups} merged groups)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
