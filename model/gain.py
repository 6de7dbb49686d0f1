import math

import numpy

from model.spice import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = range(64)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def db(magnitude):
    return 20 * math.log10(abs(magnitude))


class Pair:
    """Input resistance of one half of the pair, from the source to the collector current.

    r_in = n VT / Ic + r_series, where r_series holds the emitter resistance and the source and base
    resistances divided by beta, fitted over the core's tail currents.
    """

    def __init__(self, ideality, series, vt):
        self.ideality = ideality
        self.series = series
        self.vt = vt

    def input_resistance(self, collector_current):
        return self.ideality * self.vt / collector_current + self.series


def fit_pair(collector_currents, input_resistances, vt):
    collector_currents = numpy.asarray(collector_currents, dtype=float)
    input_resistances = numpy.asarray(input_resistances, dtype=float)
    if len(collector_currents) < 3:
        raise ModelError("the pair fit needs three or more tail currents")
    if numpy.any(collector_currents <= 0):
        raise ModelError("a collector current of the core is not positive")
    slope, intercept = numpy.polyfit(vt / collector_currents, input_resistances, 1)
    pair = Pair(slope, intercept, vt)
    residual = numpy.max(numpy.abs(pair.input_resistance(collector_currents) / input_resistances - 1))
    return pair, residual


class Dac:
    """Tail current of each code against tail voltage, from three or more points a code."""

    def __init__(self, codes, voltages, currents):
        self.curves = {}
        for code in CODES:
            chosen = [index for index, value in enumerate(codes) if round(value) == code]
            if len(chosen) < 3:
                raise ModelError(f"the DAC sweep has {len(chosen)} tail voltages at code {code}, needs 3")
            self.curves[code] = numpy.polyfit([voltages[i] for i in chosen], [currents[i] for i in chosen], 2)

    def current(self, code, tail_voltage):
        return float(numpy.polyval(self.curves[code], tail_voltage))


def tail_current(dac, code, tail_voltage_of, start):
    """Tail current where the DAC's output meets the pair's tail voltage at that current."""
    current = start
    for _ in range(20):
        updated = dac.current(code, tail_voltage_of(current))
        if abs(updated - current) <= 1e-9 * abs(updated):
            return updated
        current = updated
    raise ModelError(f"the tail current at code {code} does not settle")


def interpolate(points, values, at):
    """Straight-line interpolation in one variable, extrapolated at the ends; values may be complex."""
    points = numpy.asarray(points, dtype=float)
    order = numpy.argsort(points)
    points = points[order]
    values = numpy.asarray(values)[order]
    if len(points) < 2:
        raise ModelError("interpolation needs two or more points")
    index = int(numpy.clip(numpy.searchsorted(points, at), 1, len(points) - 1))
    share = (at - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def parallel(impedance, admittance):
    return 1 / (1 / impedance + admittance)


def stage_gain(follower, load, input_resistance, loop):
    """Differential gain from the source: the half-circuit load over the input resistance, through the followers,
    reduced by the servo's loop gain at that frequency."""
    return follower * load / input_resistance / (1 + loop)
