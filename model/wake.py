import math

import numpy

from model.spice import ModelError


def closed_loop_db(loop_gains):
    """Response of the macro relative to its loop-free gain, in dB, for the servo's loop gain at each frequency."""
    return [20 * math.log10(abs(1 / (1 + loop))) for loop in loop_gains]


def time_constant(corner_hz):
    if corner_hz <= 0:
        raise ModelError(f"corner {corner_hz:g} Hz is not positive")
    return 1 / (2 * math.pi * corner_hz)


def settling_errors(raw_offsets, steps, start, switch, wake, tau_fast, tau_normal):
    """Output error at the wake time for each pair of raw offset and switch-back step.

    In fast mode the raw offset decays from start to switch with tau_fast. Switch-back adds the step, and both
    then decay in normal mode with tau_normal until the wake time.
    """
    if not start < switch < wake:
        raise ModelError(f"acquisition from {start:g} s, switch-back at {switch:g} s and wake at {wake:g} s are out of order")
    if len(raw_offsets) != len(steps):
        raise ModelError(f"{len(raw_offsets)} raw offsets but {len(steps)} steps")
    acquired = math.exp(-(switch - start) / tau_fast)
    decay = math.exp(-(wake - switch) / tau_normal)
    return [(raw * acquired + step) * decay for raw, step in zip(raw_offsets, steps)]


def step_size(times, current, switch, before, after):
    """Change of a current across the switch: its mean over the window after less that over the window before."""
    times = numpy.asarray(times, dtype=float)
    current = numpy.asarray(current, dtype=float)
    windows = []
    for start, stop in (before, after):
        keep = (times >= switch + start) & (times <= switch + stop)
        if keep.sum() < 2:
            raise ModelError(f"fewer than two points from {switch + start:g} to {switch + stop:g} s")
        kept_times, kept = times[keep], current[keep]
        area = numpy.sum(0.5 * (kept[1:] + kept[:-1]) * numpy.diff(kept_times))
        windows.append(float(area / (kept_times[-1] - kept_times[0])))
    return windows[1] - windows[0], windows[0]
