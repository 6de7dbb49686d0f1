import argparse
import math
import sys

from measure.waveform import MeasureError, locate, report


def read_summary(path):
    """Lines 'name = value' of ngspice's print all after a one-point .noise."""
    values = {}
    try:
        with open(locate(path)) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        name, separator, text = line.rpartition(" = ")
        if not separator:
            raise MeasureError(f"{path}:{number}: no 'name = value'")
        try:
            values[name.strip()] = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: '{text}' is not a number") from error
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    return values


def device_totals(values):
    """Each device's own total; its parts carry the total's name followed by an underscore."""
    names = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in present for cut in range(1, len(parts))):
            continue
        totals[name] = values["onoise_" + name]
    return totals


def noise_figures(values, block):
    totals = device_totals(values)
    output = values["onoise_spectrum"]
    if output <= 0:
        raise MeasureError("zero output noise")
    # contributions are amplitudes that add in power
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(summed - output) > 0.02 * output:
        raise MeasureError(f"device totals give {summed:.4g}, the output noise is {output:.4g}")
    share = sum(value ** 2 for name, value in totals.items() if f".{block}." in name) / output ** 2
    input_noise = values["inoise_spectrum"]
    return {"en_nv": 1e9 * input_noise, "servo_share": share, "en_servo_nv": 1e9 * input_noise * math.sqrt(share)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred noise and one block's share from a .noise summary")
    parser.add_argument("summary", nargs="?", default="noise_contributions.txt")
    parser.add_argument("--block", default="xservo", help="instance name of the block whose share is printed")
    arguments = parser.parse_args(argv)
    return report("noise", lambda: noise_figures(read_summary(arguments.summary), arguments.block))


if __name__ == "__main__":
    sys.exit(main())
