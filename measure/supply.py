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


def largest(results, text):
    """Largest magnitude among figures already averaged, as FIGURE=NAME,NAME."""
    figure, _, names = text.partition("=")
    if not figure or not names:
        raise MeasureError(f"cannot read '{text}', expected FIGURE=NAME,NAME")
    missing = [name for name in names.split(",") if name not in results]
    if missing:
        raise MeasureError(f"'{text}' names {', '.join(missing)}, which no group makes")
    return figure, max(abs(results[name]) for name in names.split(","))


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
    parser.add_argument("--largest", action="append", default=[], help="FIGURE=NAME,NAME, largest magnitude")
    arguments = parser.parse_args(argv)

    def compute():
        groups = dict(parse_group(text) for text in arguments.groups)
        results = averages(read_table(arguments.record), arguments.start, arguments.stop, groups)
        for text in arguments.largest:
            figure, value = largest(results, text)
            results[figure] = value
        return results

    return report("supply", compute)


if __name__ == "__main__":
    sys.exit(main())
