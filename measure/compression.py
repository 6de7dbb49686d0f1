import argparse
import glob
import math
import os
import sys

from measure.sweep import extreme
from measure.waveform import MeasureError, column, locate, read_table, report, sine_amplitude

TONE = 10e6
SETTLE = 0.2e-6


RANGE_DB = 3.0


def records(paths):
    """Input amplitude, output amplitude and peak VCE of each record, by rising input."""
    rows = []
    for path in paths:
        table = read_table(path)
        times = column(table, "time")
        start, stop = times[0] + SETTLE, times[-1]
        rows.append((sine_amplitude(times, column(table, "vin"), TONE, start, stop),
                     sine_amplitude(times, column(table, "vout"), TONE, start, stop),
                     extreme(table, "vce_", lambda a, b: a > b)[0]))
    return sorted(rows)


def peak_vce(rows, range_db=RANGE_DB):
    """Largest VCE over the operating range, the drives compressed by range_db or less."""
    small = 20 * math.log10(rows[0][1] / rows[0][0])
    within = [vce for inp, out, vce in rows if small - 20 * math.log10(out / inp) <= range_db]
    return max(within)


def compression_point(points, limit_db=1.0):
    """Output peak-to-peak amplitude where the gain has fallen limit_db below its small-signal value."""
    if len(points) < 3:
        raise MeasureError("compression needs three or more amplitudes")
    gains = [20 * math.log10(out / inp) for inp, out in points]
    small = gains[0]
    for index in range(1, len(points)):
        drop_before, drop_after = small - gains[index - 1], small - gains[index]
        if drop_before < limit_db <= drop_after:
            share = (limit_db - drop_before) / (drop_after - drop_before)
            low, high = points[index - 1][1], points[index][1]
            return 2 * (low + share * (high - low))
    raise MeasureError(f"gain fell only {small - min(gains):.2f} dB over the amplitudes run")


def compression_figures(paths):
    if not paths:
        raise MeasureError("no p1db records")
    rows = records(paths)
    points = [(inp, out) for inp, out, _ in rows]
    return {"vout_vpp": compression_point(points),
            "gain_small_db": 20 * math.log10(points[0][1] / points[0][0]),
            "vce_peak_v": peak_vce(rows)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="output at 1 dB compression from the p1db bench's records")
    parser.add_argument("records", nargs="*", default=["p1db_*.dat"], help="records or patterns")
    arguments = parser.parse_args(argv)
    # absolute, so that read_table does not prefix the run folder a second time
    paths = sorted({os.path.abspath(path) for pattern in arguments.records for path in glob.glob(locate(pattern))})
    return report("p1db", lambda: compression_figures(paths))


if __name__ == "__main__":
    sys.exit(main())
