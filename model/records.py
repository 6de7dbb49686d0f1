import argparse
import csv
import glob
import os
import re
import subprocess
import sys

import numpy

from model import blocks
from model.bench import NOISE_CODE
from model.gain import CODES
from model.spice import ModelError

CONFIG = "signoff/pga.toml"
TITLE = "Model records"


def simulate(temps, folder, jobs, blocks_only):
    """signoff sim of the model bench at typ at each temperature; the exit status and its last lines."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", "typ", "--at", "temp=" + ",".join(temps),
               "-j", str(jobs), "--out", folder]
    environment = dict(os.environ, MODEL_BLOCKS_ONLY="1" if blocks_only else "0")
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return " ".join(command), result.returncode, result.stdout


def runs(folder):
    """Each run of the model bench under folder: temperature to (gains by code, figures), or to the reason it failed."""
    found = {}
    for run_folder in sorted(glob.glob(os.path.join(folder, "spec", "model", "*temp_*"))):
        match = re.search(r"temp_(-?[0-9.]+)$", run_folder)
        if not match:
            continue
        temp = float(match.group(1))
        try:
            found[temp] = (read_gains(os.path.join(run_folder, "model_gain.csv")),
                           read_figures(os.path.join(run_folder, "command.log")))
        except ModelError as error:
            found[temp] = str(error)
    return found


def read_gains(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"no gain table: {error}") from error
    if [int(row["code"]) for row in rows] != list(CODES):
        raise ModelError(f"{path} does not list codes 0 to 63 in order")
    try:
        model = [float(row["model_db"]) for row in rows]
        transistor = [float(row["transistor_db"]) for row in rows] if rows[0]["transistor_db"] else None
    except (KeyError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    return {"model": model, "transistor": transistor}


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, separator, text = line.partition(" = ")
                if separator and re.fullmatch(r"[a-z0-9_]+", name.strip()):
                    figures[name.strip()] = float(text)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read figures from {path}: {error}") from error
    if "model_gain_max_db" not in figures:
        raise ModelError(f"{path} holds no model figures")
    return figures


def linearity(gains_db):
    """Deviation of the gain from a straight line in dB against code, and from a gain in proportion to code + 2."""
    codes = numpy.array(CODES, dtype=float)
    gains_db = numpy.asarray(gains_db)
    slope, intercept = numpy.polyfit(codes, gains_db, 1)
    line = gains_db - (slope * codes + intercept)
    linear = 10 ** (gains_db / 20) / (codes + 2)
    proportional = 100 * (linear / linear[-1] - 1)
    steps = numpy.diff(gains_db)
    return {"slope": slope, "line": line, "proportional": proportional, "steps": steps}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], stdout=subprocess.PIPE, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], stdout=subprocess.PIPE,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"cannot read the commit: {error}") from error
    return head + (" with uncommitted changes" if dirty else "")


MODEL = """\
The model
---------

The model predicts the macro from simulations of its blocks at the same corner, which the model bench makes
itself. The drawn core is simulated from its extraction.

=====================  ================================================  ==========================================
block                  simulation                                        parameters
=====================  ================================================  ==========================================
pga_bias, pga_dac      dc sweep of every code at three tail voltages,    tail current per code and tail voltage,
                       release from power-down                           bias line voltages, line settling time
pga_core               dc sweep and 10 MHz ac at six tail currents,      tail voltage, base current, pair ideality
                       collector injection, .noise at code {noise_code},           and series resistance, collector load,
                       {samples} mismatch instances                             follower gain, rb + re, raw offset
pga_servo              ac with the collectors held in both modes,        transconductance, two time constants a
                       .noise, transient of {samples} mismatch instances        mode, output admittance, noise current,
                       across the switch to normal mode                  own offset, filter and gate steps
=====================  ================================================  ==========================================

The gain is taken at 10 MHz. Each code sets a tail current I, where the DAC's current at the tail voltage meets
the pair's tail voltage at that current. Each half of the pair carries Ic = I/2 - Ib, and the differential gain is

    A = Af ZL / rin / (1 + T),    rin = n VT / Ic + rs,

where rin is the input resistance of a half from its 50 ohm share of the source to its collector current, ZL the
core's collector load in parallel with the servo's output admittance, Af the followers' gain into 1 pF, and T the
servo's loop gain at 10 MHz. The ideality n and the series resistance rs (the emitter resistance and the source
and base resistance over beta) are fitted to the core's gain at its six tail currents.

The output offset is (vraw + T0 vservo) / (1 + T0), with vraw the core's output offset without the servo,
vservo the servo's own input offset and T0 its loop gain at dc. The input noise at 10 MHz and code 63 sums the
pair (4kT (rb + re), collector and base shot noise), the loads (4kT / RL through rin), the servo's collector
noise current through rin, and the rest of the core (followers and common-mode loop). The core's .noise is
taken at the tail of code {noise_code} rather than at code 63, where the model is compared with the transistors. rb + re is
fitted to the pair's own share of that noise, and the rest of the core's output noise is referred to the input
through the core's gain at code 63.

For wake-up the servo is a loop of two filter states, with time constants fitted to its transconductance up to
the loop's crossover in each mode. The filters start discharged when the bias lines have settled, and fast mode
acquires the raw offset until the sequencer's count of {count} cycles at 50 MHz ends. The switch to normal mode then
steps the first filter by the charge that its switches inject and the second by the step of the servo's current,
and normal mode runs until 1 us after release. The wake-up error is 3 sigma of that output over the mismatch
samples.
"""


def document(model_runs, check_runs, model_command, check_command, failures, revision):
    lines = [TITLE, "=" * len(TITLE), ""]
    lines += [
        "These records come from the Python model of the macro at the typical process and 1.8 V. They are too "
        "long for CI. The transistor-level macro is run beside the model at a few temperatures as a check on it.",
        "",
        f"This file is written by ``make model-records`` (model/records.py) at commit {revision}. "
        f"The model runs were ``{model_command}`` with MODEL_BLOCKS_ONLY=1, and the checks "
        f"``{check_command}``.",
        "",
        MODEL.format(samples=blocks.SAMPLES, count=blocks.sequencer_count(), noise_code=NOISE_CODE),
    ]
    if failures:
        lines += ["Failed runs", "-----------", ""]
        lines += [f"- {failure}" for failure in failures]
        lines.append("")

    good = {temp: result for temp, result in sorted(model_runs.items()) if not isinstance(result, str)}
    lines += ["Gain over temperature", "---------------------", ""]
    lines += ["The gain at 10 MHz in dB, normal mode, at each code and temperature (model).", ""]
    header = ["code"] + [f"{temp:g} C" for temp in good]
    rows = [[code] + [f"{result[0]['model'][code]:.3f}" for result in good.values()] for code in CODES]
    lines += [table(header, rows), ""]

    summary = []
    for temp, result in good.items():
        model = result[0]["model"]
        shape = linearity(model)
        summary.append([f"{temp:g}", f"{model[63]:.3f}", f"{model[0]:.3f}", f"{model[63] - model[0]:.3f}",
                        f"{shape['slope']:.4f}", f"{numpy.max(numpy.abs(shape['line'])):.2f}",
                        f"{numpy.max(numpy.abs(shape['proportional'])):.2f}"])
    lines += ["Gain linearity", "--------------", ""]
    lines += [
        "The gain is linear in code + 2 by design, so in dB it is a logarithm of the code and far from a straight "
        "line. The table gives the straight line that fits the dB gain best, the largest distance from it, and the "
        "largest deviation of the gain from a gain in proportion to code + 2, referred to code 63.",
        "",
        table(["temperature (C)", "code 63 (dB)", "code 0 (dB)", "range (dB)", "fitted slope (dB/code)",
               "largest distance from the line (dB)", "largest deviation from proportion (%)"], summary),
        "",
    ]
    if 27.0 in good:
        shape = linearity(good[27.0][0]["model"])
        model = good[27.0][0]["model"]
        rows = [[code, f"{model[code]:.3f}", f"{shape['steps'][code]:.3f}" if code < 63 else "",
                 f"{shape['line'][code]:+.2f}", f"{shape['proportional'][code]:+.2f}"] for code in CODES]
        lines += ["At 27 C, code by code:", "",
                  table(["code", "gain (dB)", "step to next code (dB)", "distance from the line (dB)",
                         "deviation from proportion (%)"], rows), ""]

    lines += ["Model against transistors", "-------------------------", ""]
    lines += ["Largest gain difference over the 64 codes between the model and the whole macro, and the noise and "
              "high-pass corner of both at code 63. The model's offset and wake-up error are 3 sigma over its "
              "mismatch samples. The transistors' own are the offset and wake rows of the signoff run.", ""]
    rows = []
    for temp, result in sorted(check_runs.items()):
        if isinstance(result, str):
            rows.append([f"{temp:g}", "failed", "", "", "", "", "", "", ""])
            continue
        figures = result[1]
        rows.append([f"{temp:g}", f"{figures['gain_error_db']:.3f}", f"{figures['gain_error_code']:g}",
                     f"{figures['model_en_nv']:.3f}", f"{figures['transistor_en_nv']:.3f}",
                     f"{figures['model_fhp_khz']:.1f}", f"{figures['transistor_fhp_khz']:.1f}",
                     f"{figures['model_offset_3sigma_mv']:.2f}", f"{figures['model_wake_error_mv']:.3f}"])
    lines += [table(["temperature (C)", "gain error (dB)", "at code", "model noise (nV/rtHz)",
                     "transistor noise (nV/rtHz)", "model corner (kHz)", "transistor corner (kHz)",
                     "model offset (mV)", "model wake-up error (mV)"], rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records over temperature, written as a reStructuredText page")
    parser.add_argument("--temps", default="-40,-25,0,27,50,85,105,125", help="model temperatures in C")
    parser.add_argument("--check-temps", default="-40,27,125", help="temperatures with the transistors beside")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    arguments = parser.parse_args(argv)
    try:
        revision = commit()
        failures = []
        results = {}
        commands = {}
        for name, temps, blocks_only in (("model", arguments.temps, True), ("check", arguments.check_temps, False)):
            folder = os.path.join(arguments.out, name)
            command, status, output = simulate(temps.split(","), folder, arguments.jobs, blocks_only)
            commands[name] = command
            results[name] = runs(folder)
            expected = {float(temp) for temp in temps.split(",")}
            for temp in sorted(expected - set(results[name])):
                results[name][temp] = "no run folder"
            for temp, result in sorted(results[name].items()):
                if isinstance(result, str):
                    failures.append(f"{name} run at {temp:g} C: {result}")
            # without the transistors the model bench prints no gain_error_db, so signoff sim always fails there
            if status and not blocks_only:
                last = output.strip().splitlines()[-1] if output.strip() else "no output"
                failures.append(f"{name} runs: signoff sim exited with {status} ({last})")
        text = document(results["model"], results["check"], commands["model"], commands["check"], failures, revision)
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(arguments.doc, "w") as handle:
        handle.write(text)
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
