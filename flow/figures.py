import argparse
import json
import math
import re
import sys


class FigureError(Exception):
    pass


TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "antenna_violations")

# the specification's 5% derate on both sides of every path
DERATE = 0.05

# what a set_timing_derate line may narrow; a delay that no line covers keeps a factor of 1
DERATE_SCOPES = {"-cell_delay": "delay", "-net_delay": "delay", "-clock": "path", "-data": "path",
                 "-rise": "edge", "-fall": "edge"}
DERATE_IGNORED = ("-static", "-dynamic")

# OpenSTA reports a slack of about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e6


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def parse_timing(text, source="timing log"):
    """Slacks and antenna count that the timing script printed for one corner."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in TIMING_KEYS:
            continue
        if len(words) != 2 or words[0] in values:
            raise FigureError(f"{source}: cannot read '{line.strip()}'")
        try:
            number = float(words[1])
        except ValueError as error:
            raise FigureError(f"{source}: cannot read '{line.strip()}'") from error
        if not math.isfinite(number):
            raise FigureError(f"{source}: {words[0]} is {words[1]}")
        values[words[0]] = number
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FigureError(f"{source}: no {', '.join(missing)}")
    annotation = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", text, re.MULTILINE)
    if sorted(kind for _, kind in annotation) != ["partially unannotated", "unannotated"]:
        raise FigureError(f"{source}: no report of the parasitic annotation")
    lacking = sum(int(count) for count, _ in annotation)
    if lacking:
        raise FigureError(f"{source}: {lacking} drivers lack parasitics from the routed layout")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[key]) >= LARGEST_SLACK_NS:
            raise FigureError(f"{source}: {key} is {values[key]:g}, so no path was timed")
    early, late = parse_derate(text, source)
    if not (0 < early <= 1 - DERATE + 1e-9 and late >= 1 + DERATE - 1e-9):
        raise FigureError(f"{source}: derate early {early:g} and late {late:g}, not {DERATE:.0%} or more")
    antennas = values["antenna_violations"]
    if antennas < 0 or antennas != int(antennas):
        raise FigureError(f"{source}: antenna_violations is {antennas:g}")
    values["antenna_violations"] = int(antennas)
    return values


def parse_derate(text, source="timing log"):
    """Weakest early and late derate over cell and net delays, clock and data paths and both edges,
    from the set_timing_derate lines that the timer wrote back."""
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "timer_derate":
            continue
        try:
            value = float(words[-1])
        except ValueError as error:
            raise FigureError(f"{source}: cannot read '{line.strip()}'") from error
        if len(words) < 2 or not math.isfinite(value):
            raise FigureError(f"{source}: cannot read '{line.strip()}'")
        chosen = {"delay": set(), "path": set(), "edge": set(), "side": set()}
        checks_only = False
        for option in words[1:-1]:
            if option in DERATE_SCOPES:
                chosen[DERATE_SCOPES[option]].add(option)
            elif option in ("-early", "-late"):
                chosen["side"].add(option)
            elif option == "-cell_check":
                checks_only = True
            elif option not in DERATE_IGNORED:
                raise FigureError(f"{source}: cannot read '{line.strip()}'")
        if checks_only and not chosen["delay"]:
            continue
        for delay in chosen["delay"] or ("-cell_delay", "-net_delay"):
            for path in chosen["path"] or ("-clock", "-data"):
                for edge in chosen["edge"] or ("-rise", "-fall"):
                    for side in chosen["side"] or ("-early", "-late"):
                        factors[(delay, path, edge, side)] = value
    if not factors:
        raise FigureError(f"{source}: the timer holds no timing derate")
    every = [(delay, path, edge) for delay in ("-cell_delay", "-net_delay") for path in ("-clock", "-data")
             for edge in ("-rise", "-fall")]
    early = max(factors.get((*scope, "-early"), 1.0) for scope in every)
    late = min(factors.get((*scope, "-late"), 1.0) for scope in every)
    return early, late


def count_drc(text, source="DRC report"):
    """Violations in the detailed router's report, which is empty when the layout is clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FigureError(f"{source}: cannot read '{line.strip()}'")
    return count


def drc_metric(text, source="route metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{source}: not JSON ({error.msg})") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"{source}: no detailedroute__route__drc_errors count")
    return value


def combine(corners, drc):
    """Worst slack of all corners, and routing violations of the one layout."""
    if not corners:
        raise FigureError("no corner was timed")
    antennas = {values["antenna_violations"] for values in corners.values()}
    if len(antennas) != 1:
        raise FigureError(f"the corners disagree on antenna violations: {sorted(antennas)}")
    return {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "route_violations": drc + antennas.pop(),
    }


def parse_corner(text):
    name, _, path = text.partition("=")
    if not re.fullmatch(r"[A-Za-z0-9_]+", name) or not path:
        raise FigureError(f"cannot read '{text}', expected CORNER=LOG")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and routing figures of the routed flow")
    parser.add_argument("--timing", nargs="+", required=True, help="CORNER=LOG of the timing script")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="detailed routing step's metrics JSON")
    arguments = parser.parse_args(argv)

    try:
        corners = {}
        for text in arguments.timing:
            name, path = parse_corner(text)
            if name in corners:
                raise FigureError(f"corner {name} is given twice")
            corners[name] = parse_timing(read_text(path), path)
        drc = count_drc(read_text(arguments.drc), arguments.drc)
        metric = drc_metric(read_text(arguments.route_metrics), arguments.route_metrics)
        if metric != drc:
            raise FigureError(f"{arguments.drc} lists {drc} violations and the metrics {metric}")
        figures = combine(corners, drc)
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, values in corners.items():
        print(f"flow: {name} setup slack {values['setup_slack_ns']:.3f} ns, "
              f"hold slack {values['hold_slack_ns']:.3f} ns, {values['antenna_violations']} antenna violations")
    print(f"flow: {drc} detailed-route violations")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
