import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

from measure.noise import device_totals, read_summary
from measure.waveform import MeasureError, read_table
from model.netlist import core_groups, subcircuits
from model.spice import ModelError, mismatch_header, number, read_values, render, run, template, value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLES = 16
CORE_SEED = 101
SERVO_SEED = 202
TAIL_SWEEP = (0.25, 0.55, 0.15)
RELEASE = 20e-9
SWITCH = 30e-9
STEP_BEFORE = (-10e-9, -1e-9)
STEP_AFTER = (10e-9, 20e-9)
STEP_STOP = 60e-9
SERVO_POINTS = 10
MACRO_DECKS = 3


class Setting:
    """What signoff hands the command: corner, supplies, temperature, header, netlist and run folder."""

    def __init__(self, environment):
        def get(name):
            text = environment.get(name, "")
            if not text:
                raise ModelError(f"{name} is not set; the model runs under signoff")
            return text

        self.folder = get("SIGNOFF_DIR")
        self.header = get("SIGNOFF_HEADER")
        self.netlist = get("SIGNOFF_NETLIST")
        self.corner = get("SIGNOFF_CORNER")
        try:
            self.vdd = float(get("SIGNOFF_VDD"))
            self.vdig = float(get("SIGNOFF_VDIG"))
            self.temp = float(get("SIGNOFF_TEMP"))
        except ValueError as error:
            raise ModelError(f"a corner value is not a number: {error}") from error
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise ModelError(f"{path} does not exist")
        with open(self.header) as handle:
            self.header_text = handle.read()
        with open(self.netlist) as handle:
            self.circuits = subcircuits(handle.read())

    def common(self):
        return {"HEADER": self.header, "NETLIST": self.netlist}

    def mismatch(self):
        """A header of the same corner with the kit's mismatch sections, written beside the decks."""
        path = os.path.join(self.folder, "header_mismatch.spice")
        with open(path, "w") as handle:
            handle.write(mismatch_header(self.header_text))
        return {"HEADER": path, "NETLIST": self.netlist}

    def path(self, name):
        return os.path.join(self.folder, name)


def table(setting, name):
    try:
        return read_table(setting.path(name))
    except MeasureError as error:
        raise ModelError(str(error)) from error


def summary(setting, name):
    try:
        return read_summary(setting.path(name))
    except MeasureError as error:
        raise ModelError(str(error)) from error


def column(data, name):
    if name not in data:
        raise ModelError(f"no column {name}; have {', '.join(data)}")
    return numpy.asarray(data[name], dtype=float)


def settle_time(times, values, release, band):
    """Time after release from which values stay within band of their last value."""
    final = values[-1]
    outside = times[(numpy.abs(values - final) > band) & (times >= release)]
    return float(outside.max() - release) if len(outside) else 0.0


def bias_dac(setting):
    values = dict(setting.common(), TAIL_VOLTAGE=number(0.4), TAIL_SWEEP=" ".join(number(v) for v in TAIL_SWEEP),
                  VDD=number(setting.vdd))
    run(setting.folder, "bias_dac", render(template("bias_dac.sp"), values),
        ["bias_lines.txt", "bias_dac.dat", "bias_release.dat"])
    lines = read_values(setting.path("bias_lines.txt"))
    sweep = table(setting, "bias_dac.dat")
    release = table(setting, "bias_release.dat")
    times = column(release, "time")
    settle = {
        "tail": settle_time(times, column(release, "itail"), RELEASE, 0.01 * abs(column(release, "itail")[-1])),
        "nb_buf": settle_time(times, column(release, "v(nb_buf)"), RELEASE, 0.01 * column(release, "v(nb_buf)")[-1]),
        "nb_srv": settle_time(times, column(release, "v(nb_srv)"), RELEASE, 0.01 * column(release, "v(nb_srv)")[-1]),
        "pb_srv": settle_time(times, column(release, "v(pb_srv)"), RELEASE,
                              0.01 * (setting.vdd - column(release, "v(pb_srv)")[-1])),
    }
    return {
        "nb_buf": value(lines, "nb_buf_v"),
        "nb_srv": value(lines, "nb_srv_v"),
        "pb_srv": value(lines, "pb_srv_v"),
        "codes": column(sweep, "code"),
        "tail_voltages": column(sweep, "vtail"),
        "tail_currents": column(sweep, "itail"),
        "settle": settle,
    }


def core(setting, lines, currents, noise_current):
    """Small-signal gain at each tail current, the collector load at the highest and lowest, and noise."""
    currents = sorted(currents, reverse=True)
    gain_steps = []
    for index, current in enumerate(currents):
        gain_steps += [
            f"alter itail dc = {number(current)}",
            "ac lin 1 10Meg 10Meg",
            f"let current{index} = {number(current)}",
            f"let collector_re{index} = real(v(cp) - v(cn))",
            f"let collector_im{index} = imag(v(cp) - v(cn))",
            f"let output_re{index} = real(v(outp) - v(outn))",
            f"let output_im{index} = imag(v(outp) - v(outn))",
            f"print current{index} collector_re{index} collector_im{index} output_re{index} output_im{index} >> core_gain.txt",
        ]
    load_steps = []
    for index, current in enumerate((currents[0], currents[-1])):
        load_steps += [
            f"alter itail dc = {number(current)}",
            "ac lin 1 10Meg 10Meg",
            f"let current{index} = {number(current)}",
            f"let load_re{index} = real(v(cp) - v(cn))",
            f"let load_im{index} = imag(v(cp) - v(cn))",
            f"print current{index} load_re{index} load_im{index} >> core_load.txt",
        ]
    low, high = 0.9 * currents[-1], 1.05 * currents[0]
    step = (high - low) / 24
    values = dict(setting.common(), NB_BUF=number(lines["nb_buf"]), TAIL_HIGH=number(currents[0]),
                  DC_SWEEP=f"{number(low)} {number(high)} {number(step)}", GAIN_STEPS="\n".join(gain_steps),
                  LOAD_STEPS="\n".join(load_steps), TAIL_NOISE=number(noise_current))
    run(setting.folder, "core", render(template("core.sp"), values),
        ["core_dc.dat", "core_gain.txt", "core_load.txt", "core_noise.txt"])

    dc = table(setting, "core_dc.dat")
    gain = read_values(setting.path("core_gain.txt"))
    load = read_values(setting.path("core_load.txt"))
    path = "core_gain.txt"
    points = []
    for index in range(len(currents)):
        collector = complex(value(gain, f"collector_re{index}", path), value(gain, f"collector_im{index}", path))
        output = complex(value(gain, f"output_re{index}", path), value(gain, f"output_im{index}", path))
        points.append((value(gain, f"current{index}", path), collector, output))
    loads = []
    for index in range(2):
        loads.append((value(load, f"current{index}", "core_load.txt"),
                      complex(value(load, f"load_re{index}", "core_load.txt"),
                              value(load, f"load_im{index}", "core_load.txt"))))
    return {
        "dc_current": column(dc, "i-sweep"),
        "tail_voltage": column(dc, "vtail"),
        "collector": column(dc, "vcollector"),
        "load_top": column(dc, "vload"),
        "output": column(dc, "voutput"),
        "base_current": column(dc, "ibase"),
        "points": points,
        "loads": loads,
        "noise": summary(setting, "core_noise.txt"),
        "noise_current": noise_current,
    }


def noise_groups(setting, values, instance="xcore"):
    """The core's output noise split into pair, loads and the rest, each as a power density at the output."""
    pair, loads = core_groups(setting.circuits)
    totals = device_totals(values)
    output = value(values, "onoise_spectrum", "core_noise.txt")
    summed = sum(density ** 2 for density in totals.values())
    if abs(summed ** 0.5 - output) > 0.02 * output:
        raise ModelError(f"the core's device noise sums to {summed ** 0.5:.4g}, its output noise is {output:.4g}")
    groups = {"pair": 0.0, "load": 0.0, "rest": 0.0}
    matched = {"pair": set(), "load": set()}
    for name, density in totals.items():
        letter, _, rest = name.partition(".")
        if not rest.startswith(instance + "."):
            raise ModelError(f"noise source {name} lies outside {instance}")
        device = rest[len(instance) + 1:]
        group = "rest"
        for path in pair | loads:
            if device.startswith(path + "."):
                group = "pair" if path in pair else "load"
                matched[group].add(path)
        groups[group] += density ** 2
    if matched["pair"] != pair or matched["load"] != loads:
        raise ModelError("the core's noise record lacks a pair device or a load")
    return groups


def samples_block(name, count, fill):
    snippet = template(name)
    return "\n".join(render(snippet, dict(fill, K=index)) for index in range(count))


def core_mismatch(setting, lines, tail):
    records = [f"let raw{index} = v(outp{index}) - v(outn{index})" for index in range(SAMPLES)]
    records.append("print " + " ".join(f"raw{index}" for index in range(SAMPLES)) + " > core_offset.txt")
    values = dict(setting.mismatch(), SEED=CORE_SEED, NB_BUF=number(lines["nb_buf"]),
                  SAMPLES=samples_block("core_sample.sp", SAMPLES, {"TAIL": number(tail)}),
                  RECORDS="\n".join(records))
    run(setting.folder, "core_mismatch", render(template("core_mismatch.sp"), values), ["core_offset.txt"])
    offsets = read_values(setting.path("core_offset.txt"))
    return [value(offsets, f"raw{index}", "core_offset.txt") for index in range(SAMPLES)]


def servo(setting, lines, collector, output):
    values = dict(setting.common(), NB_SRV=number(lines["nb_srv"]), PB_SRV=number(lines["pb_srv"]),
                  OUTPUT=number(output), COLLECTOR=number(collector), POINTS=SERVO_POINTS, VDD=number(setting.vdd))
    run(setting.folder, "servo", render(template("servo.sp"), values),
        ["servo_normal.dat", "servo_admittance.dat", "servo_noise.txt", "servo_fast.dat"])
    result = {}
    for mode in ("normal", "fast"):
        data = table(setting, f"servo_{mode}.dat")
        result[mode] = (column(data, "frequency"), column(data, "pull_re") + 1j * column(data, "pull_im"))
    admittance = table(setting, "servo_admittance.dat")
    frequencies = column(admittance, "frequency")
    if len(frequencies) != 3 or frequencies[0] != 1 or abs(frequencies[-1] - 10e6) > 1:
        raise ModelError("servo_admittance.dat does not hold 1 Hz, 5 MHz and 10 MHz")
    admittances = column(admittance, "admittance_re") + 1j * column(admittance, "admittance_im")
    result["admittance_dc"], result["admittance"] = admittances[0], admittances[-1]
    result["noise"] = value(summary(setting, "servo_noise.txt"), "onoise_spectrum", "servo_noise.txt")
    return result


def servo_mismatch(setting, lines, collector, output):
    """Differential collector current (drawn from cp less cn) and first-filter voltage of each sample, against time."""
    currents = [f"current{index}" for index in range(SAMPLES)]
    filters = [f"filter{index}" for index in range(SAMPLES)]
    records = []
    for index in range(SAMPLES):
        records += [f"let current{index} = i(vcn{index}) - i(vcp{index})",
                    f"let filter{index} = v(xservo{index}.f1p) - v(xservo{index}.f1n)"]
    saves = [f"i(vcp{index}) i(vcn{index}) v(xservo{index}.f1p) v(xservo{index}.f1n)" for index in range(SAMPLES)]
    values = dict(setting.mismatch(), SEED=SERVO_SEED, NB_SRV=number(lines["nb_srv"]), PB_SRV=number(lines["pb_srv"]),
                  OUTPUT=number(output), SWITCH=number(SWITCH), SWITCH_END=number(SWITCH + 0.2e-9),
                  STOP=number(STEP_STOP),
                  SAMPLES=samples_block("servo_sample.sp", SAMPLES, {"COLLECTOR": number(collector)}),
                  SAVES=" ".join(saves), RECORDS="\n".join(records), COLUMNS=" ".join(currents + filters))
    run(setting.folder, "servo_mismatch", render(template("servo_mismatch.sp"), values), ["servo_step.dat"])
    data = table(setting, "servo_step.dat")
    return column(data, "time"), [column(data, name) for name in currents], [column(data, name) for name in filters]


def code_steps(vdig, codes, output):
    steps = []
    for code in codes:
        for bit in range(6):
            steps.append(f"alter vg{bit} dc = {number(vdig if code >> bit & 1 else 0.0)}")
        steps += ["ac lin 1 10Meg 10Meg",
                  f"let gain{code} = mag(v(outp) - v(outn))",
                  f"print gain{code} >> {output}"]
    return "\n".join(steps)


def macro_deck(setting, name, codes, band):
    """One deck of the whole macro: its gain at the codes given, and noise and band where asked."""
    gains = f"{name}_gain.txt"
    values = dict(setting.common(), ROOT=ROOT, CODE_STEPS=code_steps(setting.vdig, codes, gains),
                  BAND=render(template("macro_band.spice"), {"VDIG": number(setting.vdig)}) if band else "")
    outputs = [gains] + (["macro_noise.txt", "macro_c63.dat", "macro_c63_fast.dat"] if band else [])
    run(setting.folder, name, render(template("macro.sp"), values), outputs)
    found = read_values(setting.path(gains))
    return {code: value(found, f"gain{code}", gains) for code in codes}


def macro(setting, codes, decks=MACRO_DECKS):
    """The whole macro on transistors: its codes shared over decks that run side by side, each ngspice
    on one thread, and noise and the servo's band at code 63 on the first."""
    shares = [codes[index::decks] for index in range(decks)]
    with ThreadPoolExecutor(max_workers=decks) as pool:
        jobs = [pool.submit(macro_deck, setting, "macro" if index == 0 else f"macro_{index}", share, index == 0)
                for index, share in enumerate(shares) if share or index == 0]
        result = {}
        for job in jobs:
            result.update(job.result())
    for mode, name in (("normal", "macro_c63.dat"), ("fast", "macro_c63_fast.dat")):
        data = table(setting, name)
        result[mode] = (column(data, "frequency"), column(data, "gain"))
    result["noise"] = value(summary(setting, "macro_noise.txt"), "inoise_spectrum", "macro_noise.txt")
    return result


def sequencer_count(path=os.path.join(ROOT, "logic", "pga_seq.sv")):
    """The sequencer's count of clock cycles in fast mode, read from its RTL parameter."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = re.search(r"parameter\s+(?:int\s+)?COUNT\s*=\s*(\d+)", text)
    if not found:
        raise ModelError(f"{path} declares no COUNT parameter")
    return int(found.group(1))
