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


def check_codes(codes, span):
    """Every whole code from the first to the last of span must be in the sweep, and nothing else."""
    first, _, last = span.partition(":")
    try:
        wanted = set(range(int(first), int(last) + 1))
    except ValueError:
        raise MeasureError(f"cannot read the code span '{span}'") from None
    found = [round(code) for code in codes]
    if any(abs(code - whole) > 1e-6 for code, whole in zip(codes, found)):
        raise MeasureError("the sweep holds a code that is not whole")
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"the sweep stops short: {len(missing)} codes missing, first {missing[0]}")
    if len(found) != len(wanted) or set(found) != wanted:
        raise MeasureError("the sweep holds codes outside its span or twice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest and smallest values of column groups in a sweep record")
    parser.add_argument("record")
    parser.add_argument("--max", action="append", default=[], help="FIGURE=PREFIX, largest value")
    parser.add_argument("--min", action="append", default=[], help="FIGURE=PREFIX, smallest value")
    parser.add_argument("--codes", help="FIRST:LAST, the whole codes the sweep must hold, each once")
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.record)
        codes = column(table, "code")
        if arguments.codes:
            check_codes(codes, arguments.codes)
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
