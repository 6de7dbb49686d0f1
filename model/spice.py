import os
import re
import subprocess

TEMPLATES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model")
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")

# ngspice reports a failed analysis, a missing vector or a bad line on stdout and still exits 0
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*no such vector"
                     r"|.*operating point could not)", re.IGNORECASE)


class ModelError(Exception):
    pass


def template(name):
    path = os.path.join(TEMPLATES, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read deck template {name}: {error}") from error


def render(text, values):
    """Fill every @NAME@ of a template; a name left over or never used is an error."""
    used = set()

    def fill(match):
        name = match.group(1)
        if name not in values:
            raise ModelError(f"no value for @{name}@")
        used.add(name)
        return str(values[name])

    result = PLACEHOLDER.sub(fill, text)
    unused = set(values) - used
    if unused:
        raise ModelError(f"values never used in the template: {', '.join(sorted(unused))}")
    return result


def number(value):
    """A number as SPICE reads it, with enough digits for a current or a voltage."""
    return f"{value:.9g}"


def mismatch_header(header):
    """The corner's header with each model library switched to its mismatch section, where the kit has one."""
    lines = []
    switched = 0
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            wanted = fields[2] + "_mismatch"
            if fields[2].lower().endswith("_mismatch"):
                switched += 1
            elif wanted.lower() in library_sections(fields[1]):
                line = f"{fields[0]} {fields[1]} {wanted}"
                switched += 1
        lines.append(line)
    if not switched:
        raise ModelError("the corner's header has no library with a mismatch section")
    return "\n".join(lines) + "\n"


def library_sections(path):
    try:
        with open(path) as handle:
            return {line.split()[1].lower() for line in handle if line.lower().startswith(".lib ") and len(line.split()) > 1}
    except OSError as error:
        raise ModelError(f"cannot read model library {path}: {error}") from error


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.match(line)]


def run(folder, name, deck, outputs=()):
    """Write NAME.sp in folder, run ngspice on it with one thread, and check that it ran cleanly.

    Stale outputs are removed first, so that a run that writes nothing is caught.
    """
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError(f"cannot run ngspice: {error}") from error
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {name}.sp")
    found = failures(result.stdout)
    if found:
        raise ModelError(f"ngspice failed on {name}.sp: {found[0]}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise ModelError(f"{name}.sp wrote no {output}")


def read_values(path):
    """Lines 'name = value' that ngspice's print writes; a complex value is 'real,imaginary'."""
    values = {}
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ModelError(f"{path} is empty")
    for number_, line in enumerate(lines, start=1):
        name, separator, text = line.rpartition(" = ")
        if not separator or not name.strip():
            raise ModelError(f"{path}:{number_}: no 'name = value'")
        try:
            parts = [float(part) for part in text.split(",")]
        except ValueError as error:
            raise ModelError(f"{path}:{number_}: '{text}' is not a number") from error
        if len(parts) > 2 or any(part != part for part in parts):
            raise ModelError(f"{path}:{number_}: '{text}' is not a number")
        values[name.strip()] = parts[0] if len(parts) == 1 else complex(*parts)
    return values


def value(values, name, path=""):
    if name not in values:
        raise ModelError(f"{path or 'the record'} has no {name}")
    return values[name]
