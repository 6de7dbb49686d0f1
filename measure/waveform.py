import math
import os
import sys


class MeasureError(Exception):
    pass


def locate(path):
    """A relative record path is read from the run folder that signoff names, else from here."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = locate(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name: {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from error
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: nan in {name}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} lies outside {times[0]:g} to {times[-1]:g}")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_between(times, values, start, stop):
    """Time average by the trapezoid rule, so that uneven time steps weigh correctly."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def settle_time(times, values, start, stop, band):
    """First time after start from which the value stays within band of its value at stop."""
    final = value_at(times, values, stop)
    settled = start
    for t, v in zip(times, values):
        if t <= start or t > stop:
            continue
        if abs(v - final) > band:
            settled = t
    return settled - start


def sine_amplitude(times, values, frequency, start, stop):
    """Amplitude at one frequency by a least-squares fit of offset, sine and cosine."""
    import numpy

    t = numpy.asarray(times)
    v = numpy.asarray(values)
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 20:
        raise MeasureError(f"only {int(keep.sum())} points between {start:g} and {stop:g}")
    t, v = t[keep], v[keep]
    # resample on a uniform grid first, because ngspice's uneven steps bias a plain fit
    grid = numpy.linspace(t[0], t[-1], max(400, 40 * int((t[-1] - t[0]) * frequency + 1)))
    v = numpy.interp(grid, t, v)
    phase = 2 * math.pi * frequency * grid
    basis = numpy.column_stack([numpy.ones_like(grid), numpy.sin(phase), numpy.cos(phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, v, rcond=None)
    return float(math.hypot(coefficients[1], coefficients[2]))


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def emit(name, value):
    print(f"{name} = {value:.6g}")


def report(tool, compute, errors=()):
    """Print the figures that compute returns, or the reason it failed; the exit status."""
    try:
        figures = compute()
    except (MeasureError, *errors) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0
