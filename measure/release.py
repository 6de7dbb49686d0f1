import argparse
import sys

from measure.wake import junction_figures
from measure.waveform import MeasureError, column, crossings, mean_between, read_table, report, value_at

# a power-down this short or shorter is a pulse, whose release must still wait for the delay
PULSE_LIMIT = 15e-9
SETTLED_WINDOW = 100e-9
RETURN_SHARE = 0.5


def power_downs(times, pd):
    """Each power-down as (entry, release); a record that starts powered down enters at its first sample."""
    level = 0.5 * (max(pd) + min(pd))
    if max(pd) - min(pd) <= 0:
        raise MeasureError("pd never moves")
    rises = crossings(times, pd, level, rising=True)
    falls = crossings(times, pd, level, rising=False)
    entries = ([times[0]] if pd[0] > level else []) + rises
    intervals = []
    for entry in entries:
        later = [fall for fall in falls if fall > entry]
        if later:
            intervals.append((entry, later[0]))
    return intervals


def return_time(times, tail, entry, release):
    """Time from release until the tail current first reaches half its mean over the window before entry."""
    start = entry - SETTLED_WINDOW
    if start < times[0]:
        raise MeasureError(f"no settled window before the entry at {entry:g} s")
    settled = mean_between(times, tail, start, entry)
    if settled <= 0:
        raise MeasureError(f"the tail current before the entry at {entry:g} s is {settled:g} A")
    level = RETURN_SHARE * settled
    for index, t in enumerate(times):
        if t >= release and tail[index] >= level:
            back = crossings(times[index - 1:index + 1], tail[index - 1:index + 1], level, rising=True)
            return max(back[0], release) - release if back else t - release
    raise MeasureError(f"the tail current never returns after the release at {release:g} s")


def release_figures(table, releases=None):
    times = column(table, "time")
    tail = column(table, "itail")
    junction = [max(p, n) for p, n in zip(column(table, "vbc_pairp"), column(table, "vbc_pairn"))]
    intervals = power_downs(times, column(table, "pd"))
    if releases is not None and len(intervals) != releases:
        raise MeasureError(f"{len(intervals)} releases in the record, expected {releases}")
    figures = {}
    pulses = []
    ends = [entry for entry, _ in intervals[1:]] + [times[-1]]
    for index, ((entry, release), end) in enumerate(zip(intervals, ends), start=1):
        inside = [v for t, v in zip(times, junction) if entry <= t <= end] or [value_at(times, junction, entry)]
        figures[f"vbc{index}_v"] = max(inside)
        if release - entry <= PULSE_LIMIT and entry > times[0]:
            returned = return_time(times, tail, entry, release)
            figures[f"return{index}_ns"] = 1e9 * returned
            pulses.append(returned)
    if not pulses:
        raise MeasureError(f"no power-down of {1e9 * PULSE_LIMIT:g} ns or less in the record")
    return {
        "pulse_return_ns": 1e9 * min(pulses),
        **junction_figures(table),
        **figures,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="pair junction and input-pin peaks, and the tail's return after short power-downs")
    parser.add_argument("record", nargs="?", default="release.dat")
    parser.add_argument("--releases", type=int, help="number of releases the record must hold")
    arguments = parser.parse_args(argv)
    return report("release", lambda: release_figures(read_table(arguments.record), arguments.releases))


if __name__ == "__main__":
    sys.exit(main())
