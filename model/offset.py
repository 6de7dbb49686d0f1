import math

import numpy

from model.spice import ModelError


def sigma(samples):
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise ModelError("a spread needs two or more samples")
    return float(numpy.std(samples, ddof=1))


def output_offset(raw, servo, loop_gain):
    """Output offset with the servo closed: the raw offset divided by (1 + T0), and the servo's own
    input offset, which the loop copies to the output with gain T0 / (1 + T0)."""
    if loop_gain <= 0:
        raise ModelError(f"servo loop gain {loop_gain:.3g} gives no negative feedback")
    return (raw + loop_gain * servo) / (1 + loop_gain)


def output_sigma(raw_sigma, servo_sigma, loop_gain):
    """Spread of output_offset for independent raw and servo offsets."""
    if loop_gain <= 0:
        raise ModelError(f"servo loop gain {loop_gain:.3g} gives no negative feedback")
    return math.hypot(raw_sigma, loop_gain * servo_sigma) / (1 + loop_gain)
