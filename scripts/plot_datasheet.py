import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import MeasureError, read_table  # noqa: E402
from model.records import read_gains  # noqa: E402
from model.spice import ModelError  # noqa: E402

CODES = (0, 16, 32, 48, 63)
SIZE = (6.4, 3.4)
DPI = 80


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def gain_against_frequency(run, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for code in CODES:
        table = read_table(os.path.join(run, f"ac_code_{code}.dat"))
        axis.semilogx(table["frequency"], table["gain_db"], label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_ylim(-45, 30)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=5)
    save(figure, folder, "datasheet_gain_frequency.png")


def gain_against_code(run, folder):
    gains = read_gains(os.path.join(run, "model_gain.csv"))
    if gains["transistor"] is None:
        raise MeasureError(f"{run}: the model bench ran without the transistors")
    model, transistors = gains["model"], gains["transistor"]
    codes = list(range(len(model)))
    figure, (axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4),
                                              gridspec_kw={"height_ratios": [3, 1]})
    axis.plot(codes, transistors, "o", markersize=3, label="transistors (.ac)")
    axis.plot(codes, model, "-", label="model")
    axis.set_ylabel("gain at 10 MHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    error_axis.plot(codes, [m - t for m, t in zip(model, transistors)], "-")
    error_axis.axhline(0.5, color="gray", linestyle=":")
    error_axis.axhline(-0.5, color="gray", linestyle=":")
    error_axis.set_ylabel("model - tr. (dB)")
    error_axis.set_xlabel("gain code")
    error_axis.grid(True, alpha=0.3)
    save(figure, folder, "datasheet_gain_code.png")


def wake_transient(run, folder):
    table = read_table(os.path.join(run, "wake.dat"))
    time_us = [t * 1e6 for t in table["time"]]
    figure, (mode_axis, output_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    mode_axis.plot(time_us, table["pd"], label="pd")
    mode_axis.plot(time_us, table["normal"], label="servo mode (high is normal)")
    mode_axis.set_ylabel("V")
    mode_axis.legend(fontsize=7, loc="center right")
    output_axis.plot(time_us, [1e3 * v for v in table["vdiff"]])
    output_axis.set_ylabel("outp - outn (mV)")
    output_axis.set_xlabel("time (us)")
    output_axis.set_xlim(0, 4.5)
    for axis in (mode_axis, output_axis):
        axis.grid(True, alpha=0.3)
    save(figure, folder, "datasheet_wake.png")


def offsets(run):
    values = []
    for log in sorted(glob.glob(os.path.join(run, "*sample_*", "run.log"))):
        with open(log) as handle:
            found = re.findall(r"^vout_mv = (\S+)$", handle.read(), re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} lines of vout_mv")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasureError(f"{log}: {error}") from error
        if math.isnan(value):
            raise MeasureError(f"{log}: vout_mv is nan")
        values.append(value)
    if not values:
        raise MeasureError(f"no sample runs under {run}")
    return values


def offset_histogram(run, folder):
    values = offsets(run)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=30)
    axis.set_xlabel("output offset at code 63 (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, folder, "datasheet_offset.png")


def noise_spectrum(run, folder):
    table = read_table(os.path.join(run, "noise_spectrum.dat"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(table["frequency"], table["input_nv"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, folder, "datasheet_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the records of named runs")
    parser.add_argument("--ac-codes", required=True, help="run folder of the ac_codes bench")
    parser.add_argument("--model", required=True, help="run folder of the model bench")
    parser.add_argument("--wake", required=True, help="run folder of one wake sample")
    parser.add_argument("--offset", required=True, help="folder that holds the offset bench's sample runs")
    parser.add_argument("--noise", required=True, help="run folder of the noise_spectrum bench")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        gain_against_frequency(arguments.ac_codes, arguments.out)
        gain_against_code(arguments.model, arguments.out)
        wake_transient(arguments.wake, arguments.out)
        offset_histogram(arguments.offset, arguments.out)
        noise_spectrum(arguments.noise, arguments.out)
    except (MeasureError, ModelError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
