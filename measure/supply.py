import argparse
import sys

from measure.waveform import MeasureError, column, mean_between, read_table, report


def averages(table, start, stop, groups):
    """Mean over the window of each group's summed columns, times the group's scale."""
    times = column(table, "time")
    results = {}
    for figure, (scale, names) in groups.items():
        total = [0.0] * len(times)
        for name in names:
            total = [a + b for a, b in zip(total, column(table, name))]
        results[figure] = scale * mean_between(times, total, start, stop)
    return results


def parse_group(text):
    figure, _, rest = text.partition("=")
    scale, _, names = rest.partition("*")
    if not figure or not names:
        raise MeasureError(f"cannot read '{text}', expected FIGURE=SCALE*COLUMN[+COLUMN]")
    try:
        return figure, (float(scale), names.split("+"))
    except ValueError as error:
        raise MeasureError(f"cannot read the scale in '{text}'") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="window averages of supply currents or powers")
    parser.add_argument("record")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("groups", nargs="+", help="FIGURE=SCALE*COLUMN[+COLUMN]")
    arguments = parser.parse_args(argv)

    def compute():
        groups = dict(parse_group(text) for text in arguments.groups)
        return averages(read_table(arguments.record), arguments.start, arguments.stop, groups)

    return report("supply", compute)


if __name__ == "__main__":
    sys.exit(main())
