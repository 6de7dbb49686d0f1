import argparse
import sys

from measure.sweep import extreme
from measure.waveform import (MeasureError, column, crossings, mean_between, read_table,
                              value_at, report)

WAKE_TIME = 1e-6
SETTLED_WINDOW = 0.5e-6
MODE_DEADLINE = 700e-9
# the count holds fast mode for 640 ns, so a servo that leaves it sooner never acquired
MODE_EARLIEST = 500e-9
MODE_LOW_SHARE = 0.1
STEER_LIMIT = 0.9
FAILED_ERROR_MV = 1000.0
GUARD = 20e-9


def release_windows(times, pd):
    """Each release and the end of its window, just before the next power-down or the record's end."""
    level = 0.5 * (max(pd) + min(pd))
    falls = crossings(times, pd, level, rising=False)
    rises = crossings(times, pd, level, rising=True)
    windows = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        windows.append((fall, later[0] - GUARD if later else times[-1]))
    return windows


def mode_time(times, mode, supply, start, stop, high_in_normal=True):
    """Time after start from which a servo mode node stays at its normal-mode level until stop, else None.

    A mode that reaches normal early and leaves it again, as an inverted mode sense does, gives None.
    """
    since = None
    for t, v, s in zip(times, mode, supply):
        if t < start or t > stop:
            continue
        normal = v > (1 - MODE_LOW_SHARE) * s if high_in_normal else v < MODE_LOW_SHARE * s
        if not normal:
            since = None
        elif since is None:
            since = t
    return None if since is None else since - start


def mode_times(table, times, start, stop):
    """Switch times of both servo mode nodes, normal (high in normal mode) and normalb (low in normal mode)."""
    supply = column(table, "avdd")
    return (mode_time(times, column(table, "normal"), supply, start, stop, high_in_normal=True),
            mode_time(times, column(table, "normalb"), supply, start, stop, high_in_normal=False))


def switched_in_time(switched):
    return switched is not None and MODE_EARLIEST <= switched <= MODE_DEADLINE


def window_error(times, values, settled, start, stop):
    """The sample farthest from settled between start and stop, ends interpolated, less settled."""
    if stop <= start:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    samples = [value_at(times, values, start)]
    samples += [v for t, v in zip(times, values) if start < t < stop]
    samples.append(value_at(times, values, stop))
    return max(samples, key=lambda v: abs(v - settled)) - settled


def junction_figures(table):
    """Largest pair base-collector voltage and largest input-pin current magnitude over the whole record."""
    highest = extreme(table, "iin_", lambda a, b: a > b)[0]
    lowest = extreme(table, "iin_", lambda a, b: a < b)[0]
    return {
        "vbc_peak_v": extreme(table, "vbc_", lambda a, b: a > b)[0],
        "iin_peak_ua": 1e6 * max(highest, -lowest),
    }


def wake_figures(table, releases=None):
    times = column(table, "time")
    vdiff = column(table, "vdiff")
    windows = release_windows(times, column(table, "pd"))
    if not windows:
        raise MeasureError("pd never falls")
    starts = [release for release, _ in windows]
    if releases is not None and len(starts) != releases:
        raise MeasureError(f"{len(starts)} releases in the record, expected {releases}")
    stop = times[-1]
    if stop - SETTLED_WINDOW < starts[-1] + WAKE_TIME:
        raise MeasureError("the record ends before its settled window")
    settled = mean_between(times, vdiff, stop - SETTLED_WINDOW, stop)
    steer = mean_between(times, column(table, "steer"), stop - SETTLED_WINDOW, stop)
    healthy = abs(steer) < STEER_LIMIT
    figures = {}
    errors, instants = [], []
    for index, (release, end) in enumerate(windows, start=1):
        if end <= release + WAKE_TIME:
            raise MeasureError(f"the release at {release:g} s ends before its wake time")
        error = window_error(times, vdiff, settled, release + WAKE_TIME, end)
        instant = value_at(times, vdiff, release + WAKE_TIME) - settled
        switched, switched_b = mode_times(table, times, release, end)
        healthy = healthy and switched_in_time(switched) and switched_in_time(switched_b)
        errors.append(error)
        instants.append(instant)
        figures[f"error{index}_mv"] = 1e3 * error
        figures[f"instant{index}_mv"] = 1e3 * instant
        for name, value in (("mode", switched), ("modeb", switched_b)):
            figures[f"{name}{index}_ns"] = 1e9 * (value if value is not None else stop - release)
    worst = max(errors, key=abs)
    count = len(starts)
    figures = {
        "error_mv": 1e3 * worst if healthy else FAILED_ERROR_MV,
        "raw_error_mv": 1e3 * worst,
        "instant_error_mv": 1e3 * max(instants, key=abs),
        "settled_mv": 1e3 * settled,
        "mode_ns": max(figures[f"{name}{index}_ns"] for name in ("mode", "modeb") for index in range(1, count + 1)),
        "steer": steer,
        "healthy": 1.0 if healthy else 0.0,
        **figures,
        "vce_peak_v": extreme(table, "vce_", lambda a, b: a > b)[0],
        **junction_figures(table),
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up settling error from the wake bench's record")
    parser.add_argument("record", nargs="?", default="wake.dat")
    parser.add_argument("--releases", type=int, help="number of releases the record must hold")
    arguments = parser.parse_args(argv)
    return report("wake", lambda: wake_figures(read_table(arguments.record), arguments.releases))


if __name__ == "__main__":
    sys.exit(main())
