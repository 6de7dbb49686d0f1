import argparse
import sys

from measure.waveform import MeasureError, column, emit, read_table


def extreme(table, prefix, pick):
    """Worst value over every column whose name starts with prefix, and where it occurs."""
    names = [name for name in table if name.startswith(prefix)]
    if not names:
        raise MeasureError(f"no column starts with {prefix}")
    best = None
    for name in names:
        for row, value in enumerate(table[name]):
            if best is None or pick(value, best[0]):
                best = (value, name, row)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest and smallest values of column groups in a sweep record")
    parser.add_argument("record")
    parser.add_argument("--max", action="append", default=[], help="FIGURE=PREFIX, largest value")
    parser.add_argument("--min", action="append", default=[], help="FIGURE=PREFIX, smallest value")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.record)
        column(table, "code")
        for entries, pick in ((arguments.max, lambda a, b: a > b), (arguments.min, lambda a, b: a < b)):
            for entry in entries:
                figure, _, prefix = entry.partition("=")
                if not prefix:
                    raise MeasureError(f"cannot read '{entry}'")
                value, name, row = extreme(table, prefix, pick)
                emit(figure, value)
                print(f"# {figure} at {name}, code {table['code'][row]:g}")
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
