import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from measure.ac import REFERENCE, corner, gain_at
from measure.waveform import MeasureError
from model import blocks, noise, offset, wake
from model.gain import CODES, Dac, db, fit_pair, interpolate, parallel, stage_gain, tail_current, thermal_voltage
from model.spice import ModelError

CLOCK = 50e6
WAKE_TIME = 1e-6
SOURCE_HALF = 50.0
CORE_CODES = (63, 47, 31, 15, 5, 0)
# the pair's noise is fitted at half the top tail and predicted at code 63, where it is compared
NOISE_CODE = 31


def emit(name, number):
    print(f"{name} = {number:.6g}")


def at_reference(frequencies, values):
    """A complex frequency response at 10 MHz, interpolated on a log frequency scale."""
    return interpolate(numpy.log10(frequencies), values, math.log10(REFERENCE))


class Model:
    """The macro's gain, offset, noise and wake-up settling, from its blocks' parameters."""

    def __init__(self, setting, bias, core):
        self.temp = setting.temp
        self.vt = thermal_voltage(setting.temp)

        # tail current per code
        self.dac = Dac(bias["codes"], bias["tail_voltages"], bias["tail_currents"])
        self.core = core
        order = numpy.argsort(core["dc_current"])
        self.dc_current = core["dc_current"][order]
        self.dc = {name: core[name][order] for name in ("tail_voltage", "collector", "load_top", "output", "base_current")}
        self.tail = {code: tail_current(self.dac, code, self.dc_value("tail_voltage"), self.dac.current(code, 0.4))
                     for code in CODES}

        # pair, loads and followers
        loads = core["loads"]
        self.load_points = [current for current, _ in loads]
        self.load_values = [impedance for _, impedance in loads]
        currents, resistances, followers = [], [], []
        for tail, collector_gain, output_gain in core["points"]:
            load = self.load(tail)
            currents.append(self.collector_current(tail))
            resistances.append((load / collector_gain).real)
            followers.append(output_gain / collector_gain)
        self.follower_points = [tail for tail, _, _ in core["points"]]
        self.follower_values = followers
        self.pair, self.pair_residual = fit_pair(currents, resistances, self.vt)
        self.servo = None

    def attach(self, servo):
        self.servo = servo
        self.admittance = servo["admittance"]
        self.transconductance = at_reference(*servo["normal"])

    def dc_value(self, name):
        return lambda tail: float(interpolate(self.dc_current, self.dc[name], tail))

    def collector_current(self, tail):
        return tail / 2 - self.dc_value("base_current")(tail)

    def load(self, tail):
        return complex(interpolate(self.load_points, self.load_values, tail))

    def follower(self, tail):
        return complex(interpolate(self.follower_points, self.follower_values, tail))

    def input_resistance(self, tail):
        return self.pair.input_resistance(self.collector_current(tail))

    def gain(self, code):
        tail = self.tail[code]
        load = parallel(self.load(tail), self.admittance)
        follower = self.follower(tail)
        loop = follower * load * self.transconductance
        return abs(stage_gain(follower, load, self.input_resistance(tail), loop))

    def loop_gains(self, mode):
        """The servo's loop gain over its sweep, with the code-63 load and followers at low frequency."""
        tail = self.tail[63]
        load = parallel(self.load(tail).real, self.servo["admittance_dc"].real)
        frequencies, transconductances = self.servo[mode]
        return frequencies, self.follower(tail).real * load * transconductances

    def corner(self, mode):
        frequencies, loops = self.loop_gains(mode)
        try:
            return corner(list(frequencies), wake.closed_loop_db(loops), upward=False)
        except MeasureError as error:
            raise ModelError(f"model, {mode} mode: {error}") from error

    def dc_loop_gain(self):
        _, loops = self.loop_gains("normal")
        return loops[0].real

    def servo_poles(self, mode):
        """The servo's two time constants in one mode, slower first, fitted up to its loop's crossover."""
        frequencies, loops = self.loop_gains(mode)
        return wake.two_pole_fit(frequencies, self.servo[mode][1], wake.crossover(frequencies, loops))

    def noise(self, groups, servo_noise):
        """Input noise at 10 MHz and code 63, in V/rtHz, and its parts.

        The core's .noise is taken at another code's tail. rb + re is fitted to the pair's share there, and the
        rest of the core is carried over as output noise and referred to the input through the code-63 gain.
        """
        core = self.core
        block_tail = core["noise_current"]
        block_gain = core["noise"]["onoise_spectrum"] / core["noise"]["inoise_spectrum"]
        block_pair = groups["pair"] / block_gain ** 2
        block_rin = self.input_resistance(block_tail)
        block_ic = self.collector_current(block_tail)
        block_ib = self.dc_value("base_current")(block_tail)
        base_resistance = noise.fit_base_resistance(self.temp, block_pair, block_ic, block_ib, block_rin, SOURCE_HALF)

        tail = self.tail[63]
        rin = self.input_resistance(tail)
        ic = self.collector_current(tail)
        core_gain = abs(stage_gain(self.follower(tail), self.load(tail), rin, 0))
        load_resistance = (self.dc_value("load_top")(tail) - self.dc_value("collector")(tail)) / ic
        parts = {
            "pair": noise.pair_density(self.temp, base_resistance, ic, self.dc_value("base_current")(tail), rin,
                                       SOURCE_HALF),
            "load": noise.load_density(self.temp, load_resistance, rin),
            "servo": noise.current_density(servo_noise, rin),
            "rest": groups["rest"] / core_gain ** 2,
        }
        block_model_gain = abs(stage_gain(self.follower(block_tail), self.load(block_tail), block_rin, 0))
        block_drop = self.dc_value("load_top")(block_tail) - self.dc_value("collector")(block_tail)
        return noise.total(*parts.values()), parts, {
            "base_resistance": base_resistance,
            "load_resistance": load_resistance,
            "block_load": groups["load"] / block_gain ** 2,
            "block_load_model": noise.load_density(self.temp, block_drop / block_ic, block_rin),
            "block_gain_error": block_model_gain / block_gain - 1,
        }


def transistor_gain(macro, code):
    if code == 63:
        frequencies, gains = macro["normal"]
        return 10 ** (gain_at(list(frequencies), [db(gain) for gain in gains], REFERENCE) / 20)
    return macro[code]


def transistor_corner(macro, mode):
    frequencies, gains = macro[mode]
    try:
        return corner(list(frequencies), [db(gain) for gain in gains], upward=False)
    except MeasureError as error:
        raise ModelError(f"transistors, {mode} mode: {error}") from error


def worst_difference(model, transistor):
    """Largest absolute difference between two dB curves over the codes, and its code."""
    worst = max(CODES, key=lambda code: abs(model[code] - transistor[code]))
    return abs(model[worst] - transistor[worst]), worst


def write_gains(path, model, transistor):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "model_db", "transistor_db"])
        for code in CODES:
            row = [code, f"{model[code]:.5f}"]
            row.append(f"{transistor[code]:.5f}" if transistor else "")
            writer.writerow(row)


def run(environment):
    setting = blocks.Setting(environment)

    # the whole macro on transistors needs none of the block simulations, so it runs beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = None
        if environment.get("MODEL_BLOCKS_ONLY", "") != "1":
            transistors = pool.submit(blocks.macro, setting, [code for code in CODES if code != 63])
        return figures_of(setting, transistors)


def figures_of(setting, transistors):
    figures = {}

    # blocks
    bias = blocks.bias_dac(setting)
    dac = Dac(bias["codes"], bias["tail_voltages"], bias["tail_currents"])
    core_currents = [dac.current(code, 0.4) for code in CORE_CODES]
    core = blocks.core(setting, bias, core_currents, dac.current(NOISE_CODE, 0.4))
    model = Model(setting, bias, core)
    collector = model.dc_value("collector")(model.tail[63])
    output = model.dc_value("output")(model.tail[63])
    servo = blocks.servo(setting, bias, collector, output)
    model.attach(servo)
    raw = blocks.core_mismatch(setting, bias, model.tail[63])
    step_times, step_currents, step_filters = blocks.servo_mismatch(setting, bias, collector, output)

    # gain per code
    model_db = {code: db(model.gain(code)) for code in CODES}
    figures.update({
        "model_gain_max_db": model_db[63],
        "model_gain_min_db": model_db[0],
        "model_gain_range_db": model_db[63] - model_db[0],
        "model_tail_c63_ua": 1e6 * model.tail[63],
        "model_tail_c0_ua": 1e6 * model.tail[0],
        "model_pair_ideality": model.pair.ideality,
        "model_pair_series_ohm": model.pair.series,
        "model_pair_fit_error_pct": 100 * model.pair_residual,
        "model_load_ohm": abs(model.load(model.tail[63])),
        "model_follower_gain": abs(model.follower(model.tail[63])),
        "model_servo_load_kohm": 1e-3 / model.admittance.real,
    })

    # servo loop and offset
    loop_gain = model.dc_loop_gain()
    transconductance = model.servo["normal"][1][0].real
    injections, servo_offsets = [], []
    for current, voltage in zip(step_currents, step_filters):
        filter_step, _ = wake.step_size(step_times, voltage, blocks.SWITCH, blocks.STEP_BEFORE, blocks.STEP_AFTER)
        current_step, before = wake.step_size(step_times, current, blocks.SWITCH, blocks.STEP_BEFORE,
                                              blocks.STEP_AFTER)
        injections.append((filter_step, current_step / transconductance))
        servo_offsets.append(-before / transconductance)
    raw_sigma = offset.sigma(raw)
    servo_sigma = offset.sigma(servo_offsets)
    offset_sigma = offset.output_sigma(raw_sigma, servo_sigma, loop_gain)
    figures.update({
        "model_t0": loop_gain,
        "model_offset_raw_sigma_mv": 1e3 * raw_sigma,
        "model_offset_servo_sigma_mv": 1e3 * servo_sigma,
        "model_offset_sigma_mv": 1e3 * offset_sigma,
        "model_offset_3sigma_mv": 3e3 * offset_sigma,
    })

    # wake-up
    loops, poles = {}, {}
    for mode in ("normal", "fast"):
        slow, quick, fit_error = model.servo_poles(mode)
        poles[mode] = (slow, quick)
        # the first filter's bypass is the stronger switch, so its pole is the higher one in fast mode
        loops[mode] = wake.Loop(loop_gain, *((slow, quick) if mode == "normal" else (quick, slow)))
        figures[f"model_{mode}_fit_error_pct"] = 100 * fit_error
    start = max(bias["settle"].values())
    switch = blocks.sequencer_count() / CLOCK
    errors = [wake.wake_error(offset_, injection, start, switch, WAKE_TIME, loops["fast"], loops["normal"])
              for offset_, injection in zip(raw, injections)]
    normal_poles, fast_poles = poles["normal"], poles["fast"]
    figures.update({
        "model_fhp_khz": model.corner("normal") / 1e3,
        "model_fhp_fast_khz": model.corner("fast") / 1e3,
        "model_normal_tau1_us": 1e6 * normal_poles[0],
        "model_normal_tau2_us": 1e6 * normal_poles[1],
        "model_fast_tau1_ns": 1e9 * fast_poles[1],
        "model_fast_tau2_ns": 1e9 * fast_poles[0],
        "model_normal_envelope_us": 1e6 * loops["normal"].envelope(),
        "model_fast_envelope_ns": 1e9 * loops["fast"].envelope(),
        "model_acquisition_start_ns": 1e9 * start,
        "model_switch_ns": 1e9 * switch,
        "model_filter_step_sigma_uv": 1e6 * offset.sigma([first for first, _ in injections]),
        "model_gate_step_sigma_uv": 1e6 * offset.sigma([second for _, second in injections]),
        "model_wake_error_mv": 3e3 * offset.sigma(errors),
        "model_wake_error_max_mv": 1e3 * max(abs(error) for error in errors),
    })

    # noise
    groups = blocks.noise_groups(setting, core["noise"])
    en, parts, extracted = model.noise(groups, servo["noise"])
    figures.update({
        "model_en_nv": 1e9 * en,
        **{f"model_en_{name}_nv": 1e9 * math.sqrt(part) for name, part in parts.items()},
        "core_en_load_fit_nv": 1e9 * math.sqrt(extracted["block_load"]),
        "model_en_load_fit_nv": 1e9 * math.sqrt(extracted["block_load_model"]),
        "model_noise_fit_code": NOISE_CODE,
        "model_noise_gain_error_pct": 100 * extracted["block_gain_error"],
        "model_base_resistance_ohm": extracted["base_resistance"],
        "model_load_resistance_ohm": extracted["load_resistance"],
    })

    # transistors
    transistor_db = None
    if transistors is not None:
        macro = transistors.result()
        transistor_db = {code: db(transistor_gain(macro, code)) for code in CODES}
        error, worst = worst_difference(model_db, transistor_db)
        figures = {
            "gain_error_db": error,
            "gain_error_code": worst,
            "transistor_gain_max_db": transistor_db[63],
            "transistor_gain_min_db": transistor_db[0],
            "transistor_gain_range_db": transistor_db[63] - transistor_db[0],
            "transistor_fhp_khz": transistor_corner(macro, "normal") / 1e3,
            "transistor_fhp_fast_khz": transistor_corner(macro, "fast") / 1e3,
            "transistor_en_nv": 1e9 * macro["noise"],
            "noise_error_pct": 100 * (en / macro["noise"] - 1),
            **figures,
        }
    write_gains(setting.path("model_gain.csv"), model_db, transistor_db)
    return figures


def main():
    try:
        figures = run(os.environ)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        emit(name, number)
    return 0


if __name__ == "__main__":
    sys.exit(main())
