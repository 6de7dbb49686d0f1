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


def mode_time(times, mode, supply, start, stop):
    """Time after start from which the servo's mode node (high in normal mode) stays high until stop, else None.

    A mode that reaches normal early and leaves it again, as an inverted mode sense does, gives None.
    """
    since = None
    for t, v, s in zip(times, mode, supply):
        if t < start or t > stop:
            continue
        if v < (1 - MODE_LOW_SHARE) * s:
            since = None
        elif since is None:
            since = t
    return None if since is None else since - start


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
    mode = column(table, "normal")
    supply = column(table, "avdd")
    steer = mean_between(times, column(table, "steer"), stop - SETTLED_WINDOW, stop)
    healthy = abs(steer) < STEER_LIMIT
    figures = {}
    errors = []
    for index, (release, end) in enumerate(windows, start=1):
        error = value_at(times, vdiff, release + WAKE_TIME) - settled
        switched = mode_time(times, mode, supply, release, end)
        healthy = healthy and switched is not None and MODE_EARLIEST <= switched <= MODE_DEADLINE
        errors.append(error)
        figures[f"error{index}_mv"] = 1e3 * error
        figures[f"mode{index}_ns"] = 1e9 * switched if switched is not None else 1e9 * (stop - release)
    worst = max(errors, key=abs)
    figures = {
        "error_mv": 1e3 * worst if healthy else FAILED_ERROR_MV,
        "raw_error_mv": 1e3 * worst,
        "settled_mv": 1e3 * settled,
        "mode_ns": max(figures[f"mode{index}_ns"] for index in range(1, len(starts) + 1)),
        "steer": steer,
        "healthy": 1.0 if healthy else 0.0,
        **figures,
        "vce_peak_v": extreme(table, "vce_", lambda a, b: a > b)[0],
    }
    if any(name.startswith("vbc_") for name in table):
        figures["vbc_peak_v"] = extreme(table, "vbc_", lambda a, b: a > b)[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up settling error from the wake bench's record")
    parser.add_argument("record", nargs="?", default="wake.dat")
    parser.add_argument("--releases", type=int, help="number of releases the record must hold")
    arguments = parser.parse_args(argv)
    return report("wake", lambda: wake_figures(read_table(arguments.record), arguments.releases))


if __name__ == "__main__":
    sys.exit(main())
