import os

import pytest

from flow import figures
from flow.figures import FigureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
DERATED = "timer_derate -early 0.9500\ntimer_derate -late 1.0500\n"


def timing(setup, hold, antennas=0, annotation=ANNOTATED, derate=DERATED):
    return f"{annotation}setup_slack_ns {setup}\nhold_slack_ns {hold}\nantenna_violations {antennas}\n{derate}"


# one corner's log

def test_timing_log():
    values = figures.parse_timing(read("flow_timing_slow.log"))
    assert values["setup_slack_ns"] == pytest.approx(15.0758, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.3243, abs=1e-4)
    assert values["antenna_violations"] == 0


def test_negative_slack_is_kept():
    values = figures.parse_timing(timing(-0.25, -0.031, 3))
    assert values == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.031, "antenna_violations": 3}


@pytest.mark.parametrize("text", [
    "", "setup_slack_ns 1.0\nantenna_violations 0\n", timing("x", 0.1), timing(1.0, "nan"),
    timing(1.0, 0.1) + "hold_slack_ns 0.2\n", "setup_slack_ns 1.0 ns\nhold_slack_ns 0.1\nantenna_violations 0\n",
    timing(1e30, 0.1), timing(1.0, -1e30), timing(1.0, 0.1, 1.5), timing(1.0, 0.1, -1)])
def test_garbled_timing_fails(text):
    with pytest.raises(FigureError):
        figures.parse_timing(text)


@pytest.mark.parametrize("annotation", ["", "Found 0 unannotated drivers.\n",
                                        "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
                                        "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n"])
def test_timing_without_routed_parasitics_fails(annotation):
    with pytest.raises(FigureError, match="parasitic"):
        figures.parse_timing(timing(1.0, 0.1, annotation=annotation))


@pytest.mark.parametrize("derate", [
    "", "timer_derate -early 0.95\n", "timer_derate -late 1.05\n", "timer_derate -early 1\ntimer_derate -late 1\n",
    "timer_derate -early 0.98\ntimer_derate -late 1.05\n", "timer_derate -early 0.95\ntimer_derate -late 1.02\n",
    "timer_derate -early 1.05\ntimer_derate -late 0.95\n", "timer_derate -early 0\ntimer_derate -late 1.05\n",
    "timer_derate -early x\ntimer_derate -late 1.05\n", "timer_derate -early 0.95 -sideways\ntimer_derate -late 1.05\n",
    "timer_derate\ntimer_derate -late 1.05\n"])
def test_timing_without_the_derate_fails(derate):
    with pytest.raises(FigureError):
        figures.parse_timing(timing(1.0, 0.1, derate=derate))


def test_script_variables_alone_are_no_derate():
    with pytest.raises(FigureError, match="holds no timing derate"):
        figures.parse_timing(timing(1.0, 0.1, derate="timing_derate_early 0.95\ntiming_derate_late 1.05\n"))


def test_larger_derate_is_accepted():
    values = figures.parse_timing(timing(1.0, 0.1, derate="timer_derate -early 0.9000\ntimer_derate -late 1.1000\n"))
    assert values == {"setup_slack_ns": 1.0, "hold_slack_ns": 0.1, "antenna_violations": 0}


# write_sdc splits a derate by delay kind, path and edge where they differ
def test_derate_by_kind_takes_the_weakest():
    lines = ("timer_derate -cell_delay -early 0.9500\ntimer_derate -net_delay -early 0.9700\n"
             "timer_derate -cell_delay -late 1.0800\ntimer_derate -net_delay -late 1.0500\n")
    assert figures.parse_derate(lines) == (pytest.approx(0.97), pytest.approx(1.05))
    lines = lines.replace("0.9500", "X").replace("0.9700", "0.9500").replace("X", "0.9700")
    lines = lines.replace("1.0800", "X").replace("1.0500", "1.0800").replace("X", "1.0500")
    assert figures.parse_derate(lines) == (pytest.approx(0.97), pytest.approx(1.05))


@pytest.mark.parametrize("lines", [
    "timer_derate -cell_delay -early 0.9500\ntimer_derate -late 1.0500\n",
    "timer_derate -early 0.9500\ntimer_derate -net_delay -late -data 1.0500\n",
    "timer_derate -early -rise 0.9500\ntimer_derate -late 1.0500\n",
    "timer_derate -early 0.9500\ntimer_derate -cell_check -late 1.0500\n"])
def test_derate_on_part_of_the_delays_fails(lines):
    with pytest.raises(FigureError, match="derate"):
        figures.parse_timing(timing(1.0, 0.1, derate=lines))


def test_derate_on_every_part_passes():
    lines = "".join(f"timer_derate {kind} -early {path} 0.9500\ntimer_derate {kind} -late {path} 1.0500\n"
                    for kind in ("-cell_delay", "-net_delay") for path in ("-clock", "-data"))
    assert figures.parse_derate(lines) == (pytest.approx(0.95), pytest.approx(1.05))


def test_log_without_derate_fails():
    with pytest.raises(FigureError, match="derate"):
        figures.parse_timing(read("flow_timing_no_derate.log"))


def test_log_of_a_timer_without_derate_fails():
    with pytest.raises(FigureError, match="holds no timing derate"):
        figures.parse_timing(read("flow_timing_derate_unset.log"))


# corners together

def test_worst_slack_of_both_corners_in_either_order():
    slow = figures.parse_timing(timing(2.0, 0.4))
    fast = figures.parse_timing(timing(3.0, 0.1))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = figures.combine(corners, 0)
        assert result["setup_slack_ns"] == 2.0
        assert result["hold_slack_ns"] == 0.1


def test_route_violations_add_drc_and_antennas():
    corners = {"slow": figures.parse_timing(timing(1, 1, 3)), "fast": figures.parse_timing(timing(1, 1, 3))}
    assert figures.combine(corners, 2)["route_violations"] == 5


def test_corners_disagreeing_on_antennas_fail():
    corners = {"slow": figures.parse_timing(timing(1, 1, 0)), "fast": figures.parse_timing(timing(1, 1, 2))}
    with pytest.raises(FigureError, match="disagree"):
        figures.combine(corners, 0)


def test_no_corner_fails():
    with pytest.raises(FigureError):
        figures.combine({}, 0)


# routing reports

def test_drc_report_counts_violations():
    assert figures.count_drc(read("flow_route_drc.rpt")) == 2
    assert figures.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FigureError):
        figures.count_drc(read("flow_route_drc.rpt") + "Short at 10.4 7.56\n")


def test_drc_metric():
    assert figures.drc_metric(read("flow_route.json")) == 2


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 1.5}',
                                  '{"detailedroute__antenna__violating__nets": 0}'])
def test_bad_drc_metric_fails(text):
    with pytest.raises(FigureError):
        figures.drc_metric(text)


# command line

def arguments(drc="flow_route_drc.rpt", metrics="flow_route.json"):
    return ["--timing", "slow=" + case("flow_timing_slow.log"), "fast=" + case("flow_timing_fast.log"),
            "--drc", case(drc), "--route-metrics", case(metrics)]


def test_command_prints_the_figures(capsys):
    assert figures.main(arguments()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 15.0758" in lines
    assert "hold_slack_ns = 0.1372" in lines
    assert "route_violations = 2" in lines


def test_command_fails_when_report_and_metric_disagree(tmp_path, capsys):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    status = figures.main(["--timing", "slow=" + case("flow_timing_slow.log"), "--drc", case("flow_route_drc.rpt"),
                           "--route-metrics", str(metrics)])
    assert status == 1
    assert "=" not in capsys.readouterr().out


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    status = figures.main(["--timing", "slow=" + case("flow_timing_slow.log"), "--drc", str(tmp_path / "none.rpt"),
                           "--route-metrics", case("flow_route.json")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_command_fails_without_figures_when_one_log_lacks_the_derate(capsys, corner):
    logs = {"slow": case("flow_timing_slow.log"), "fast": case("flow_timing_fast.log")}
    logs[corner] = case("flow_timing_derate_unset.log")
    status = figures.main(["--timing", "slow=" + logs["slow"], "fast=" + logs["fast"], "--drc",
                           case("flow_route_drc.rpt"), "--route-metrics", case("flow_route.json")])
    assert status == 1
    assert "=" not in capsys.readouterr().out


def test_command_fails_on_a_corner_given_twice():
    assert figures.main(["--timing", "slow=" + case("flow_timing_slow.log"), "slow=" + case("flow_timing_fast.log"),
                         "--drc", case("flow_route_drc.rpt"), "--route-metrics", case("flow_route.json")]) == 1
