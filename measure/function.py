import argparse
import math
import sys

from measure.sweep import extreme
from measure.waveform import (MeasureError, column, mean_between, read_table,
                              settle_time, sine_amplitude, report)
from measure.wake import STEER_LIMIT, junction_figures, mode_times, release_windows, switched_in_time

TONE = 10e6
CM_BAND = 0.02
GAIN_START = 1.2e-6
TAIL = 0.2e-6
FAILED_RANGE_DB = 0.0


def function_figures(table, codes):
    times = column(table, "time")
    windows = release_windows(times, column(table, "pd"))
    if len(windows) != len(codes):
        raise MeasureError(f"{len(windows)} releases in the record for {len(codes)} codes")
    vin, vdiff, vcm = column(table, "vin"), column(table, "vdiff"), column(table, "vcm")
    steer = column(table, "steer")
    figures = {}
    healthy = True
    gains = {}
    settles = []
    for code, (release, end) in zip(codes, windows):
        if end - release < GAIN_START + 0.5e-6:
            raise MeasureError(f"release at {release:g} s is too short for a gain window")
        start = release + GAIN_START
        gain = 20 * math.log10(sine_amplitude(times, vdiff, TONE, start, end)
                               / sine_amplitude(times, vin, TONE, start, end))
        gains[code] = gain
        settle = settle_time(times, vcm, release, end, CM_BAND)
        settles.append(settle)
        switched, switched_b = mode_times(table, times, release, end)
        final_steer = mean_between(times, steer, end - TAIL, end)
        healthy = (healthy and switched_in_time(switched) and switched_in_time(switched_b)
                   and abs(final_steer) < STEER_LIMIT)
        figures[f"gain_c{code}_db"] = gain
        figures[f"cm_settle_c{code}_ns"] = 1e9 * settle
        for name, value in (("mode", switched), ("modeb", switched_b)):
            figures[f"{name}_c{code}_ns"] = 1e9 * (value if value is not None else end - release)
        figures[f"steer_c{code}"] = final_steer
    top, bottom = max(codes), min(codes)
    span = gains[top] - gains[bottom]
    figures["gain_range_db"] = span if healthy else FAILED_RANGE_DB
    figures["raw_gain_range_db"] = span
    figures["cm_settle_ns"] = 1e9 * max(settles)
    figures["healthy"] = 1.0 if healthy else 0.0
    figures["vce_peak_v"] = extreme(table, "vce_", lambda a, b: a > b)[0]
    figures.update(junction_figures(table))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain per code and common-mode settling from the function bench")
    parser.add_argument("record", nargs="?", default="function.dat")
    parser.add_argument("--codes", default="63,0", help="gain code of each release, in order")
    arguments = parser.parse_args(argv)

    def compute():
        codes = [int(code) for code in arguments.codes.split(",")]
        return function_figures(read_table(arguments.record), codes)

    return report("function", compute, errors=(ValueError,))


if __name__ == "__main__":
    sys.exit(main())
