import math

import numpy

from model.spice import ModelError


def closed_loop_db(loop_gains):
    """Response of the macro relative to its loop-free gain, in dB, for the servo's loop gain at each frequency."""
    return [20 * math.log10(abs(1 / (1 + loop))) for loop in loop_gains]


def two_pole_fit(frequencies, transconductances, stop):
    """Time constants of G0 / ((1 + s tau1)(1 + s tau2)) fitted to a transconductance up to stop, largest first,
    and the largest relative error of the fit there.

    G0 / G = 1 + s S + s^2 P is linear in the sum S and the product P of the time constants.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    transconductances = numpy.asarray(transconductances, dtype=complex)
    keep = frequencies <= stop
    if keep.sum() < 3:
        raise ModelError(f"fewer than three points up to {stop:g} Hz for the servo's two-pole fit")
    dc = transconductances[0].real
    omega = 2 * math.pi * frequencies[keep]
    ratio = dc / transconductances[keep]
    zeros = numpy.zeros_like(omega)
    matrix = numpy.concatenate([numpy.column_stack([omega, zeros]), numpy.column_stack([zeros, -omega ** 2])])
    target = numpy.concatenate([ratio.imag, ratio.real - 1])
    (total, product), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if total <= 0 or product <= 0 or total ** 2 < 4 * product:
        raise ModelError("the servo's transconductance has no two real poles")
    root = math.sqrt(total ** 2 - 4 * product)
    slow, fast = (total + root) / 2, (total - root) / 2
    fitted = dc / (1 + 1j * omega * total - omega ** 2 * product)
    error = float(numpy.max(numpy.abs(fitted / transconductances[keep] - 1)))
    return slow, fast, error


def crossover(frequencies, loop_gains):
    """First frequency at which the loop gain falls through 1."""
    magnitudes = numpy.abs(numpy.asarray(loop_gains))
    below = numpy.nonzero(magnitudes < 1)[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the servo's loop gain never falls through 1")
    index = below[0]
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    m0, m1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
    return math.exp(f0 + (0 - m0) / (m1 - m0) * (f1 - f0))


class Loop:
    """The servo loop as two filter states in input-referred volts, x1 after the first low-pass and x2 after the
    second, both taken from their settled values; the output then stands at -T0 x2.

        tau1 x1' = -T0 x2 - x1
        tau2 x2' = x1 - x2
    """

    def __init__(self, loop_gain, tau1, tau2):
        self.loop_gain = loop_gain
        self.matrix = numpy.array([[-1 / tau1, -loop_gain / tau1], [1 / tau2, -1 / tau2]])
        self.values, self.vectors = numpy.linalg.eig(self.matrix)
        if numpy.any(self.values.real >= 0):
            raise ModelError("the servo loop is not stable")

    def evolve(self, state, duration):
        weights = numpy.linalg.solve(self.vectors, numpy.asarray(state, dtype=complex))
        return (self.vectors @ (weights * numpy.exp(self.values * duration))).real

    def output(self, state):
        return -self.loop_gain * state[1]

    def envelope(self):
        """Time constant of the slowest closed-loop mode."""
        return float(1 / numpy.min(-self.values.real))


def wake_error(raw, injection, start, switch, wake, fast, normal):
    """Output error at the wake time, less its settled value.

    The filters start discharged at start, while the raw offset stands at the output; fast mode acquires it until
    switch. The switch then adds injection to the filter states, and normal mode runs until the wake time.
    """
    if not start < switch < wake:
        raise ModelError(f"acquisition from {start:g} s, switch-back at {switch:g} s and wake at {wake:g} s are out of order")
    settled = raw / (1 + fast.loop_gain)
    state = fast.evolve([-settled, -settled], switch - start)
    state = normal.evolve(state + numpy.asarray(injection, dtype=float), wake - switch)
    return normal.output(state)


def step_size(times, values, switch, before, after):
    """Change of a record across the switch: its mean over the window after less that over the window before."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    windows = []
    for start, stop in (before, after):
        keep = (times >= switch + start) & (times <= switch + stop)
        if keep.sum() < 2:
            raise ModelError(f"fewer than two points from {switch + start:g} to {switch + stop:g} s")
        kept_times, kept = times[keep], values[keep]
        area = numpy.sum(0.5 * (kept[1:] + kept[:-1]) * numpy.diff(kept_times))
        windows.append(float(area / (kept_times[-1] - kept_times[0])))
    return windows[1] - windows[0], windows[0]
