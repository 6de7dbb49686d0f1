import argparse
import sys

from measure.sweep import extreme
from measure.waveform import MeasureError, column, mean_between, read_table, report

BAND = 0.01
SETTLED_WINDOW = 0.5e-6
TONE_PERIOD = 0.1e-6
DRIFT_LIMIT = 1e-3
QUIET_SHARE = 0.01


def burst_end(times, vin, share=QUIET_SHARE):
    """Last time at which the input exceeds share of its peak."""
    peak = max(abs(v) for v in vin)
    if peak <= 0:
        raise MeasureError("the input carries no burst")
    for index in range(len(times) - 1, -1, -1):
        if abs(vin[index]) > share * peak:
            return times[index], peak
    raise MeasureError("the input carries no burst")


def recovery_time(times, values, start, settled, band):
    """Time after start until values stay within band of settled, interpolated at the last exit."""
    last = None
    for index in range(len(times)):
        if times[index] > start and abs(values[index] - settled) > band:
            last = index
    if last is None:
        return 0.0
    if last == len(times) - 1:
        raise MeasureError("the output never returns within its band")
    before, after = abs(values[last] - settled) - band, abs(values[last + 1] - settled) - band
    share = before / (before - after)
    return times[last] + share * (times[last + 1] - times[last]) - start


def overdrive_figures(table):
    times = column(table, "time")
    vdiff = column(table, "vdiff")
    end, peak = burst_end(times, column(table, "vin"))
    stop = times[-1]
    window = stop - SETTLED_WINDOW
    if end >= window:
        raise MeasureError("the burst runs into the settled window")
    settled = mean_between(times, vdiff, window, stop)
    # a record too short for the decay would still drift across its settled window
    drift = mean_between(times, vdiff, window + 0.5 * SETTLED_WINDOW, stop) - mean_between(
        times, vdiff, window, window + 0.5 * SETTLED_WINDOW)
    if abs(drift) > DRIFT_LIMIT:
        raise MeasureError(f"the output still drifts {1e3 * drift:.2f} mV across the settled window")
    recovery = recovery_time(times, vdiff, end, settled, BAND)
    if end + recovery >= window:
        raise MeasureError("the output is still recovering when the settled window begins")
    return {
        "recovery_us": 1e6 * recovery,
        "margin_us": 1e6 * (window - end - recovery),
        "settled_mv": 1e3 * settled,
        "drift_mv": 1e3 * drift,
        "burst_mv": 1e3 * peak,
        "steer_end": mean_between(times, column(table, "steer"), end - TONE_PERIOD, end),
        "vce_peak_v": extreme(table, "vce_", lambda a, b: a > b)[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="collector-emitter peaks and recovery from the overdrive bench's record")
    parser.add_argument("record", nargs="?", default="overdrive.dat")
    arguments = parser.parse_args(argv)
    return report("overdrive", lambda: overdrive_figures(read_table(arguments.record)))


if __name__ == "__main__":
    sys.exit(main())
