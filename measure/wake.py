import argparse
import sys

from measure.sweep import extreme
from measure.waveform import (MeasureError, column, crossings, mean_between, read_table,
                              value_at, report)

WAKE_TIME = 1e-6
SETTLED_WINDOW = 0.5e-6
MODE_DEADLINE = 700e-9
MODE_LOW_SHARE = 0.1
STEER_LIMIT = 0.9
FAILED_ERROR_MV = 1000.0


def release_time(times, pd):
    level = 0.5 * (max(pd) + min(pd))
    edges = crossings(times, pd, level, rising=False)
    if not edges:
        raise MeasureError("pd never falls")
    return edges[0]


def mode_time(times, mode, supply, start):
    """Time after start at which the level-shifted mode node first falls to its normal level."""
    for t, v, s in zip(times, mode, supply):
        if t >= start and v <= MODE_LOW_SHARE * s:
            return t - start
    return None


def wake_figures(table):
    times = column(table, "time")
    pd = column(table, "pd")
    vdiff = column(table, "vdiff")
    release = release_time(times, pd)
    stop = times[-1]
    if stop - SETTLED_WINDOW < release + WAKE_TIME:
        raise MeasureError("the record ends before its settled window")
    settled = mean_between(times, vdiff, stop - SETTLED_WINDOW, stop)
    error = value_at(times, vdiff, release + WAKE_TIME) - settled
    mode = mode_time(times, column(table, "fsh"), column(table, "avdd"), release)
    steer = mean_between(times, column(table, "steer"), stop - SETTLED_WINDOW, stop)
    healthy = mode is not None and mode <= MODE_DEADLINE and abs(steer) < STEER_LIMIT
    return {
        "error_mv": 1e3 * error if healthy else FAILED_ERROR_MV,
        "raw_error_mv": 1e3 * error,
        "settled_mv": 1e3 * settled,
        "mode_ns": 1e9 * mode if mode is not None else 1e9 * (stop - release),
        "steer": steer,
        "healthy": 1.0 if healthy else 0.0,
        "vce_peak_v": extreme(table, "vce_", lambda a, b: a > b)[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up settling error from the wake bench's record")
    parser.add_argument("record", nargs="?", default="wake.dat")
    arguments = parser.parse_args(argv)
    return report("wake", lambda: wake_figures(read_table(arguments.record)))


if __name__ == "__main__":
    sys.exit(main())
