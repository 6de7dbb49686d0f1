import math
import os
import shutil
import subprocess

import pytest

from measure import compression, function, loopgain, overdrive, sweep, wake
from measure.waveform import (MeasureError, crossings, mean_between, read_table, settle_time,
                              sine_amplitude, value_at)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# reading records

def test_read_table_round_trip(tmp_path):
    path = write_table(tmp_path / "a.dat", {"time": [0.0, 1.0], "v": [2.0, 3.0]})
    assert read_table(path) == {"time": [0.0, 1.0], "v": [2.0, 3.0]}


@pytest.mark.parametrize("text", ["time v\n0 1\n1 x\n", "time v\n0 1\n1\n", "time v\n", "", "time time\n0 1\n",
                                  "time v\n0 nan\n"])
def test_read_table_refuses_garbled_records(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(str(path))


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.dat"))


# waveform arithmetic

def test_mean_weighs_uneven_steps():
    times = [0.0, 0.1, 0.2, 1.0]
    values = [0.0, 0.1, 0.2, 1.0]
    assert mean_between(times, values, 0.0, 1.0) == pytest.approx(0.5)
    assert value_at(times, values, 0.6) == pytest.approx(0.6)


def test_crossings_tell_edges_apart():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(times, values, 0.5, rising=True) == [0.5, 2.5]
    assert crossings(times, values, 0.5, rising=False) == [1.5, 3.5]


def test_sine_amplitude_finds_a_known_tone():
    times = grid(2e-6, 0.37e-9)
    values = [0.2 + 0.3 * math.sin(2 * math.pi * 10e6 * t + 0.4) for t in times]
    assert sine_amplitude(times, values, 10e6, 0.5e-6, 2e-6) == pytest.approx(0.3, rel=1e-3)


def test_settle_time_of_a_step():
    times = grid(1e-6, 1e-9)
    values = [0.0 if t < 200e-9 else 1.0 for t in times]
    assert settle_time(times, values, 0.0, 1e-6, 0.02) == pytest.approx(200e-9, abs=1.5e-9)


# wake-up figure

def wake_record(tmp_path, error, mode_fall=650e-9, steer=0.3, release=100e-9):
    times = grid(4e-6, 2e-9)
    pd = [1.2 * min(1.0, max(0.0, (release - t) / 2e-9 + 0.5)) for t in times]
    settled = 0.005
    # an exponential tail that leaves exactly error at 1 us after release
    tau = 150e-9
    vdiff = [settled + error * math.exp(-(t - release - 1e-6) / tau) if t > release else 0.0 for t in times]
    normal = [0.0 if t < release + mode_fall else 1.8 for t in times]
    columns = {"time": times, "pd": pd, "vdiff": vdiff, "normal": normal, "normalb": [1.8 - v for v in normal],
               "avdd": [1.8] * len(times), "steer": [steer] * len(times), "vce_pair": [1.1] * len(times),
               "vce_follower": [1.2 if t < 2e-6 else 1.45 for t in times], "vbc_pair": [-0.1] * len(times),
               "iin_p": [0.4e-6] * len(times), "iin_n": [0.4e-6] * len(times)}
    return write_table(tmp_path / "wake.dat", columns)


@pytest.mark.parametrize("error", [0.003, -0.003, 0.012])
def test_wake_error_has_its_sign_and_size(tmp_path, error):
    figures = wake.wake_figures(read_table(wake_record(tmp_path, error)))
    assert figures["error_mv"] == pytest.approx(1e3 * error, abs=0.02)
    assert figures["instant_error_mv"] == pytest.approx(1e3 * error, abs=0.02)
    assert figures["settled_mv"] == pytest.approx(5.0, abs=0.02)
    assert figures["vce_peak_v"] == pytest.approx(1.45)


def test_wake_error_is_the_worst_sample_after_the_wake_time():
    # the output crosses its settled value exactly 1 us after release and leaves the 10 mV band 400 ns later
    figures = wake.wake_figures(read_table(os.path.join(CASES, "wake_leaves_band.dat")), releases=1)
    assert figures["instant_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(-15.0, abs=1e-6)
    assert figures["raw_error_mv"] == pytest.approx(-15.0, abs=1e-6)
    assert figures["settled_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["healthy"] == 1.0
    assert abs(figures["error_mv"]) > 10


def test_wake_leaves_the_pair_and_pin_peaks_to_the_record():
    figures = wake.wake_figures(read_table(os.path.join(CASES, "wake_leaves_band.dat")), releases=1)
    assert figures["vbc_peak_v"] == pytest.approx(0.45)
    assert figures["iin_peak_ua"] == pytest.approx(80.0)


def test_wake_fails_when_the_mode_node_stays_high(tmp_path):
    figures = wake.wake_figures(read_table(wake_record(tmp_path, 0.001, mode_fall=10e-6)))
    assert figures["error_mv"] == wake.FAILED_ERROR_MV
    assert figures["raw_error_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("mode_fall", [0.0, 300e-9])
def test_wake_fails_when_fast_mode_ends_before_the_count(tmp_path, mode_fall):
    figures = wake.wake_figures(read_table(wake_record(tmp_path, 0.001, mode_fall=mode_fall)))
    assert figures["error_mv"] == wake.FAILED_ERROR_MV


def test_wake_fails_when_the_servo_is_pinned(tmp_path):
    figures = wake.wake_figures(read_table(wake_record(tmp_path, 0.001, steer=-0.95)))
    assert figures["error_mv"] == wake.FAILED_ERROR_MV


BUMP_AT = 1.299e-6


def bump(t, centre, height, width=100e-9):
    """A triangle of the given height, centred at centre and width wide at its base."""
    return height * max(0.0, 1 - abs(t - centre) / (0.5 * width))


def two_release_record(tmp_path, errors, normal_after=(650e-9, 650e-9), steer=0.3, bumps=(0.0, 0.0),
                       normalb_after=None, pins=(30e-6, -80e-6)):
    """Releases at 0.1 us and 3 us, a real entry at 1.5 us, and the servo's mode nodes switching into normal mode.

    Each release's output decays from its error at 1 us after release, and a bump 1.299 us after release may lift
    it again. The input pins carry a pulse of the given current each, on 0.5 uA of base current, at the first release.
    """
    normalb_after = normalb_after or normal_after
    times = grid(8e-6, 2e-9)
    releases, entry = (0.101e-6, 3.001e-6), 1.501e-6
    settled, tau = -0.004, 150e-9
    names = ("time", "pd", "vdiff", "normal", "normalb", "avdd", "steer", "vce_pair", "vbc_pair", "iin_p", "iin_n")
    columns = {name: [] for name in names}
    for t in times:
        index = 1 if t >= releases[1] else 0
        release = releases[index]
        active = t >= release and not (entry <= t < releases[1])
        columns["time"].append(t)
        columns["pd"].append(0.0 if active else 1.2)
        tail = errors[index] * math.exp(-(t - release - 1e-6) / tau) + bump(t, release + BUMP_AT, bumps[index])
        columns["vdiff"].append(settled + tail if active else 0.0)
        columns["normal"].append(1.8 if active and t - release > normal_after[index] else 0.0)
        columns["normalb"].append(0.0 if active and t - release > normalb_after[index] else 1.8)
        columns["avdd"].append(1.8)
        columns["steer"].append(steer)
        columns["vce_pair"].append(1.3 if t < 1e-6 else 1.1)
        columns["vbc_pair"].append(0.25 if index else 0.4 if t < 0.3e-6 else 0.1)
        columns["iin_p"].append(0.5e-6 + bump(t, releases[0] + 29e-9, pins[0], 40e-9))
        columns["iin_n"].append(0.5e-6 + bump(t, releases[0] + 39e-9, pins[1], 40e-9))
    return write_table(tmp_path / "wake.dat", columns)


@pytest.mark.parametrize("errors", [(0.002, -0.007), (-0.007, 0.002), (0.006, 0.003)])
def test_wake_takes_the_worse_release_in_either_order(tmp_path, errors):
    figures = wake.wake_figures(read_table(two_release_record(tmp_path, errors)), releases=2)
    worst = max(errors, key=abs)
    assert figures["error_mv"] == pytest.approx(1e3 * worst, abs=0.02)
    assert figures["error1_mv"] == pytest.approx(1e3 * errors[0], abs=0.02)
    assert figures["error2_mv"] == pytest.approx(1e3 * errors[1], abs=0.02)
    assert figures["settled_mv"] == pytest.approx(-4.0, abs=0.02)
    assert figures["vce_peak_v"] == pytest.approx(1.3)
    assert figures["vbc_peak_v"] == pytest.approx(0.4)


@pytest.mark.parametrize("bumps", [(-0.012, 0.006), (0.006, -0.012)])
def test_wake_takes_a_late_excursion_of_either_release(tmp_path, bumps):
    path = two_release_record(tmp_path, (0.001, 0.001), bumps=bumps)
    figures = wake.wake_figures(read_table(path), releases=2)
    # each excursion adds to the tail of 1 mV decayed over 299 ns
    tail = 1e3 * 0.001 * math.exp(-299e-9 / 150e-9)
    assert figures["error_mv"] == pytest.approx(-12.0 + tail, abs=0.05)
    assert figures["error1_mv"] == pytest.approx(1e3 * bumps[0] + tail, abs=0.05)
    assert figures["error2_mv"] == pytest.approx(1e3 * bumps[1] + tail, abs=0.05)
    assert figures["instant_error_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("pins, peak", [((30e-6, -80e-6), 79.5), ((-80e-6, 30e-6), 79.5), ((90e-6, 20e-6), 90.5),
                                        ((20e-6, 90e-6), 90.5)])
def test_wake_input_current_peak_of_either_pin_and_sign(tmp_path, pins, peak):
    figures = wake.wake_figures(read_table(two_release_record(tmp_path, (0.001, 0.001), pins=pins)), releases=2)
    assert figures["iin_peak_ua"] == pytest.approx(peak, abs=0.01)


def test_wake_reads_both_servo_mode_nodes_switching(tmp_path):
    figures = wake.wake_figures(read_table(two_release_record(tmp_path, (0.001, 0.001))), releases=2)
    assert figures["healthy"] == 1.0
    for name in ("mode1_ns", "mode2_ns", "modeb1_ns", "modeb2_ns"):
        assert figures[name] == pytest.approx(652, abs=3)


def test_wake_fails_when_the_mode_sense_is_inverted(tmp_path):
    table = read_table(two_release_record(tmp_path, (0.001, 0.001)))
    active = [pd < 0.6 for pd in table["pd"]]
    table["normal"] = [1.8 - v if on else v for v, on in zip(table["normal"], active)]
    table["normalb"] = [1.8 - v if on else v for v, on in zip(table["normalb"], active)]
    figures = wake.wake_figures(table, releases=2)
    assert figures["error_mv"] == wake.FAILED_ERROR_MV


@pytest.mark.parametrize("node", ["normal", "normalb"])
@pytest.mark.parametrize("level", ["normal", "fast", "inverted"])
def test_wake_fails_when_one_mode_node_is_wrong(tmp_path, node, level):
    table = read_table(two_release_record(tmp_path, (0.001, 0.001)))
    active = [pd < 0.6 for pd in table["pd"]]
    normal_level = 1.8 if node == "normal" else 0.0
    if level == "normal":
        table[node] = [normal_level] * len(active)
    elif level == "fast":
        table[node] = [1.8 - normal_level] * len(active)
    else:
        table[node] = [1.8 - v if on else v for v, on in zip(table[node], active)]
    figures = wake.wake_figures(table, releases=2)
    assert figures["healthy"] == 0.0
    assert figures["error_mv"] == wake.FAILED_ERROR_MV


@pytest.mark.parametrize("normal_after", [(650e-9, 5e-6), (5e-6, 650e-9), (650e-9, 750e-9)])
def test_wake_fails_when_either_release_stays_in_fast_mode(tmp_path, normal_after):
    path = two_release_record(tmp_path, (0.001, 0.001), normal_after=normal_after)
    figures = wake.wake_figures(read_table(path), releases=2)
    assert figures["error_mv"] == wake.FAILED_ERROR_MV
    assert figures["raw_error_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("normalb_after", [(650e-9, 750e-9), (400e-9, 650e-9)])
def test_wake_fails_when_the_second_mode_node_switches_out_of_time(tmp_path, normalb_after):
    path = two_release_record(tmp_path, (0.001, 0.001), normalb_after=normalb_after)
    figures = wake.wake_figures(read_table(path), releases=2)
    assert figures["error_mv"] == wake.FAILED_ERROR_MV


def test_wake_refuses_a_missing_release(tmp_path):
    path = two_release_record(tmp_path, (0.001, 0.001))
    assert wake.main([path, "--releases", "3"]) == 1
    assert wake.main([path, "--releases", "2"]) == 0


def test_wake_refuses_a_record_without_release(tmp_path):
    path = wake_record(tmp_path, 0.001, release=10e-6)
    with pytest.raises(MeasureError):
        wake.wake_figures(read_table(path))
    assert wake.main([path]) == 1


def test_wake_refuses_a_release_shorter_than_its_wake_time(tmp_path):
    table = read_table(two_release_record(tmp_path, (0.001, 0.001)))
    table["pd"] = [1.2 if 0.9e-6 <= t < 3.001e-6 else v for t, v in zip(table["time"], table["pd"])]
    with pytest.raises(MeasureError):
        wake.wake_figures(table, releases=2)


@pytest.mark.parametrize("missing", ["normalb", "normal", "iin_", "vbc_", "vce_"])
def test_wake_refuses_a_record_without_a_column(tmp_path, missing):
    table = read_table(two_release_record(tmp_path, (0.001, 0.001)))
    for name in [name for name in table if name == missing or missing.endswith("_") and name.startswith(missing)]:
        del table[name]
    with pytest.raises(MeasureError):
        wake.wake_figures(table, releases=2)


def test_wake_refuses_a_garbled_record(tmp_path):
    path = two_release_record(tmp_path, (0.001, 0.001))
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[500].split()
    lines[500] = " ".join(fields[:2] + ["x"] + fields[3:]) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    assert wake.main([path, "--releases", "2"]) == 1


# function bench figures

def function_record(tmp_path, gains_db, settle=(120e-9, 180e-9), mode_fall=650e-9, vbc=(0.2, 0.5),
                    pins=(-40e-6, 10e-6)):
    times = grid(6e-6, 1e-9)
    releases = [0.1e-6, 3.1e-6]
    names = ("time", "pd", "vin", "vdiff", "vcm", "normal", "normalb", "avdd", "steer", "vce_pair", "vbc_pairp",
             "vbc_pairn", "iin_p", "iin_n")
    columns = {name: [] for name in names}
    for t in times:
        index = 0 if t < 3.0e-6 else 1
        release = releases[index]
        active = t >= release
        tone = 0.004 * math.sin(2 * math.pi * 10e6 * t)
        columns["time"].append(t)
        columns["pd"].append(0.0 if active else 1.2)
        columns["vin"].append(tone)
        columns["vdiff"].append(tone * 10 ** (gains_db[index] / 20) if active else 0.0)
        columns["vcm"].append(1.28 if active and t - release > settle[index] else 0.6)
        columns["normal"].append(1.8 if active and t - release > mode_fall else 0.0)
        columns["normalb"].append(0.0 if active and t - release > mode_fall else 1.8)
        columns["avdd"].append(1.8)
        columns["steer"].append(0.2)
        columns["vce_pair"].append(1.3 if index else 1.2)
        # the pair's peaks at the entry at 3 us, the pins' at the second release
        columns["vbc_pairp"].append(-0.1 + bump(t, 3.0e-6, vbc[0] + 0.1, 20e-9))
        columns["vbc_pairn"].append(-0.1 + bump(t, 3.01e-6, vbc[1] + 0.1, 20e-9))
        columns["iin_p"].append(bump(t, releases[1] + 20e-9, pins[0], 20e-9))
        columns["iin_n"].append(bump(t, releases[1] + 30e-9, pins[1], 20e-9))
    return write_table(tmp_path / "function.dat", columns)


def test_function_gain_range_and_settling(tmp_path):
    figures = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0))), [63, 0])
    assert figures["gain_c63_db"] == pytest.approx(21.0, abs=0.01)
    assert figures["gain_c0_db"] == pytest.approx(-8.0, abs=0.01)
    assert figures["gain_range_db"] == pytest.approx(29.0, abs=0.02)
    assert figures["cm_settle_ns"] == pytest.approx(180.0, abs=2)
    assert figures["vce_peak_v"] == pytest.approx(1.3)
    assert figures["healthy"] == 1.0


@pytest.mark.parametrize("vbc, pins", [((0.2, 0.5), (-40e-6, 10e-6)), ((0.5, 0.2), (10e-6, -40e-6)),
                                       ((0.5, 0.2), (40e-6, -10e-6))])
def test_function_pair_and_pin_peaks_in_either_order(tmp_path, vbc, pins):
    figures = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0), vbc=vbc, pins=pins)),
                                        [63, 0])
    assert figures["vbc_peak_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["iin_peak_ua"] == pytest.approx(40.0, abs=1e-3)


def test_function_reverse_biased_pair_keeps_its_sign(tmp_path):
    figures = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0), vbc=(-0.05, -0.08))),
                                        [63, 0])
    assert figures["vbc_peak_v"] == pytest.approx(-0.05, abs=1e-6)


def test_function_takes_the_worst_settling_in_either_order(tmp_path):
    first = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0), (300e-9, 100e-9))), [63, 0])
    second = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0), (100e-9, 300e-9))), [63, 0])
    assert first["cm_settle_ns"] == pytest.approx(300.0, abs=2)
    assert second["cm_settle_ns"] == pytest.approx(300.0, abs=2)


def test_function_range_follows_the_codes_not_the_order(tmp_path):
    figures = function.function_figures(read_table(function_record(tmp_path, (-8.0, 21.0))), [0, 63])
    assert figures["gain_range_db"] == pytest.approx(29.0, abs=0.02)


def test_function_fails_when_fast_mode_never_ends(tmp_path):
    figures = function.function_figures(read_table(function_record(tmp_path, (21.0, -8.0), mode_fall=5e-6)), [63, 0])
    assert figures["gain_range_db"] == function.FAILED_RANGE_DB


def test_function_fails_when_the_first_release_never_enters_fast_mode(tmp_path):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    table["normal"] = [1.8 if t < 3.0e-6 else v for t, v in zip(table["time"], table["normal"])]
    assert function.function_figures(table, [63, 0])["gain_range_db"] == function.FAILED_RANGE_DB


def test_function_fails_when_the_mode_never_reaches_normal(tmp_path):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    table["normal"] = [0.0] * len(table["time"])
    assert function.function_figures(table, [63, 0])["gain_range_db"] == function.FAILED_RANGE_DB


def test_function_fails_when_the_mode_sense_is_inverted(tmp_path):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    table["normal"] = [1.8 - v for v in table["normal"]]
    table["normalb"] = [1.8 - v for v in table["normalb"]]
    assert function.function_figures(table, [63, 0])["gain_range_db"] == function.FAILED_RANGE_DB


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_function_fails_when_the_second_mode_node_is_stuck(tmp_path, level):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    table["normalb"] = [level] * len(table["time"])
    figures = function.function_figures(table, [63, 0])
    assert figures["gain_range_db"] == function.FAILED_RANGE_DB
    assert figures["raw_gain_range_db"] == pytest.approx(29.0, abs=0.02)


def test_function_fails_when_the_second_mode_node_alone_is_inverted(tmp_path):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    table["normalb"] = [1.8 - v for v in table["normalb"]]
    assert function.function_figures(table, [63, 0])["gain_range_db"] == function.FAILED_RANGE_DB


@pytest.mark.parametrize("missing", ["normalb", "iin_", "vbc_"])
def test_function_refuses_a_record_without_a_column(tmp_path, missing):
    table = read_table(function_record(tmp_path, (21.0, -8.0)))
    for name in [name for name in table if name == missing or missing.endswith("_") and name.startswith(missing)]:
        del table[name]
    with pytest.raises(MeasureError):
        function.function_figures(table, [63, 0])


def test_function_refuses_a_missing_release(tmp_path):
    path = function_record(tmp_path, (21.0, -8.0))
    assert function.main([path, "--codes", "63,0,32"]) == 1


def test_function_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "function.dat"
    path.write_text("time pd vin vdiff\n0 1.2 0 0\n1e-9 x 0 0\n")
    assert function.main([str(path)]) == 1
    assert function.main([str(tmp_path / "absent.dat")]) == 1


# loop gain

def two_pole(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def analytic_margin(gain, first, second):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_phase_margin_of_an_analytic_loop():
    frequencies = [10 ** (1 + k / 50) for k in range(351)]
    crossover, margin = loopgain.phase_margin(frequencies, two_pole(frequencies, 100, 1e3, 5e4))
    expected_crossover, expected_margin = analytic_margin(100, 1e3, 5e4)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_phase_margin_refuses_a_loop_below_unity():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequencies, two_pole(frequencies, 0.5, 1e3, 5e4))


def run_case(tmp_path, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the loop test cases"
    result = subprocess.run([ngspice, "-b", os.path.join(CASES, deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_two_antiphase_probes_read_a_differential_loop(tmp_path):
    run_case(tmp_path, "two_pole_loop.sp")
    figures = loopgain.loop_figures(str(tmp_path / "two_pole_loop.dat"), "differential")
    crossover, margin = analytic_margin(100, 1e3, 5e4)
    assert figures["t0"] == pytest.approx(100, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_double_injection_reads_a_loaded_loop(tmp_path):
    run_case(tmp_path, "double_injection_loop.sp")
    figures = loopgain.loop_figures(str(tmp_path / "double_injection_loop.dat"), "double")
    second = 1 / (2 * math.pi * (1 / (1 / 10e3 + 1 / 20e3)) * 318.31e-12)
    crossover, margin = analytic_margin(200 / 3, 1e3, second)
    assert figures["t0"] == pytest.approx(200 / 3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def loop_record(tmp_path, name, gain):
    frequencies = [10 ** (1 + k / 50) for k in range(351)]
    values = two_pole(frequencies, gain, 1e3, 5e4)
    return write_table(tmp_path / name, {"frequency": frequencies,
                                         "vout_re": [-v.real for v in values], "vout_im": [-v.imag for v in values],
                                         "vsense_re": [1.0] * len(values), "vsense_im": [0.0] * len(values)})


@pytest.mark.parametrize("order", [(30, 300), (300, 30)])
def test_stab_reports_the_worst_loop_in_either_order(tmp_path, capsys, order):
    paths = [loop_record(tmp_path, f"loop{index}.dat", gain) for index, gain in enumerate(order)]
    assert loopgain.main([f"servo_normal=differential:{paths[0]}", f"servo_fast=differential:{paths[1]}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst = min(analytic_margin(gain, 1e3, 5e4)[1] for gain in order)
    assert float(printed["servo_pm_deg"]) == pytest.approx(worst, abs=0.3)
    assert float(printed["servo_t0"]) == pytest.approx(min(order), rel=0.01)


def test_stab_refuses_a_garbled_entry(tmp_path):
    assert loopgain.main(["servo_normal=bode:nothing.dat"]) == 1


# compression

def test_compression_point_interpolates():
    points = [(0.01, 0.1), (0.05, 0.5 * 10 ** (-0.5 / 20)), (0.1, 1.0 * 10 ** (-1.5 / 20))]
    expected_peak = 0.5 * 10 ** (-0.5 / 20) + 0.5 * (10 ** (-1.5 / 20) - 0.5 * 10 ** (-0.5 / 20))
    assert compression.compression_point(points) == pytest.approx(2 * expected_peak, rel=1e-6)


def test_compression_refuses_missing_records(tmp_path):
    assert compression.main([str(tmp_path / "p1db_*.dat")]) == 1


def test_compression_needs_enough_drive():
    with pytest.raises(MeasureError):
        compression.compression_point([(0.01, 0.1), (0.02, 0.2), (0.03, 0.3)])


def test_compression_reads_tone_records(tmp_path):
    for index, amplitude in enumerate([0.01, 0.05, 0.1, 0.2]):
        times = grid(1e-6, 1e-9)
        out = [0.5 * math.tanh(10 * amplitude * math.sin(2 * math.pi * 10e6 * t)) for t in times]
        write_table(tmp_path / f"p1db_{index}.dat",
                    {"time": times, "vin": [amplitude * math.sin(2 * math.pi * 10e6 * t) for t in times], "vout": out,
                     "vce_max": [1.0 + amplitude] * len(times)})
    rows = compression.records(sorted(str(path) for path in tmp_path.glob("p1db_*.dat")))
    points = [(inp, out) for inp, out, _ in rows]
    assert points[0][1] / points[0][0] == pytest.approx(5.0, rel=0.01)
    assert 0.3 < compression.compression_point(points) < 1.0
    drops = [20 * math.log10(5.0) - 20 * math.log10(out / inp) for inp, out, _ in rows]
    expected = max(vce for (_, _, vce), drop in zip(rows, drops) if drop <= 3.0)
    assert drops[-1] > 3.0
    assert compression.peak_vce(rows) == pytest.approx(expected)
    assert compression.peak_vce(rows) < 1.2


# sweeps

@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_sweep_picks_the_largest_in_either_order(tmp_path, capsys, order):
    path = write_table(tmp_path / "sweep.dat", {"code": [0, 63], "vce_a": list(order), "vce_b": [0.9, 1.0],
                                                "vds_pass": [0.3, 0.2]})
    assert sweep.main([path, "--max", "vce_max_v=vce_", "--min", "vds_pass_v=vds_"]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert "vce_max_v = 1.4" in printed
    assert "vds_pass_v = 0.2" in printed


def test_sweep_holds_every_code_in_any_order(tmp_path, capsys):
    path = write_table(tmp_path / "sweep.dat", {"code": [0, 3, 2, 1], "vce_a": [1.0, 1.3, 1.1, 1.2]})
    assert sweep.main([path, "--codes", "0:3", "--max", "vce_max_v=vce_"]) == 0
    assert "vce_max_v = 1.3" in capsys.readouterr().out


@pytest.mark.parametrize("codes", [[0, 1, 2], [0, 1, 2, 3, 4], [0, 1, 1, 3], [0, 1, 2.5, 3]])
def test_sweep_refuses_a_short_or_wrong_code_list(tmp_path, codes):
    path = write_table(tmp_path / "sweep.dat", {"code": codes, "vce_a": [1.0] * len(codes)})
    assert sweep.main([path, "--codes", "0:3", "--max", "vce_max_v=vce_"]) == 1


def test_sweep_refuses_a_garbled_span(tmp_path):
    path = write_table(tmp_path / "sweep.dat", {"code": [0, 1], "vce_a": [1.0, 1.1]})
    assert sweep.main([path, "--codes", "0-1", "--max", "vce_max_v=vce_"]) == 1


def test_sweep_refuses_a_missing_group(tmp_path):
    path = write_table(tmp_path / "sweep.dat", {"code": [0, 63], "vce_a": [1.0, 1.1]})
    assert sweep.main([path, "--max", "vce_max_v=vbe_"]) == 1


# ac figures

def ac_record(tmp_path, name, gain, low, high):
    frequencies = [10 ** (k / 20) for k in range(0, 201)]
    values = [abs(gain * (1j * f / low) / (1 + 1j * f / low) / (1 + 1j * f / high)) for f in frequencies]
    return write_table(tmp_path / name, {"frequency": frequencies, "gain": values})


def test_ac_corners_and_range(tmp_path):
    from measure import ac
    figures = ac.ac_figures(ac_record(tmp_path, "h.dat", 12.6, 90e3, 1.2e9), ac_record(tmp_path, "l.dat", 0.4, 90e3, 3e9),
                            ac_record(tmp_path, "f.dat", 12.6, 3.5e6, 1.2e9))
    assert figures["fhp_khz"] == pytest.approx(90, rel=0.02)
    assert figures["bw_mhz"] == pytest.approx(1200, rel=0.02)
    # the fast corner is taken 3 dB below the 10 MHz gain, which a 3.5 MHz high-pass has already cut
    shape = lambda f: abs((1j * f / 3.5e6) / (1 + 1j * f / 3.5e6) / (1 + 1j * f / 1.2e9))
    level = shape(10e6) / math.sqrt(2)
    expected = next(f for f in (1e7 - k * 1e3 for k in range(10000)) if shape(f) < level)
    assert figures["fhp_fast_khz"] == pytest.approx(expected / 1e3, rel=0.02)
    assert figures["gain_range_db"] == pytest.approx(20 * math.log10(12.6 / 0.4), abs=0.05)
    assert figures["dc_rejection_db"] > 90


def test_ac_refuses_a_response_without_corner(tmp_path):
    from measure import ac
    flat = write_table(tmp_path / "flat.dat", {"frequency": [1, 1e6, 1e7, 1e8], "gain": [1.0, 1.0, 1.0, 1.0]})
    assert ac.main(["--high", flat, "--low", flat, "--fast", flat]) == 1


def test_core_bandwidth_alone(tmp_path, capsys):
    from measure import ac
    record = ac_record(tmp_path, "core.dat", 11.0, 90e3, 650e6)
    assert ac.main(["--bandwidth", record]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["bw_mhz"]
    assert float(printed["bw_mhz"]) == pytest.approx(650, rel=0.02)


# supply averages

def test_supply_average_sums_columns(tmp_path, capsys):
    from measure import supply
    times = grid(1e-6, 1e-9)
    path = write_table(tmp_path / "pd.dat", {"time": times, "iavdd": [1e-6] * len(times),
                                             "idvdd": [0.5e-6 if t < 0.5e-6 else 0.3e-6 for t in times]})
    assert supply.main([path, "--start", "0.5e-6", "--stop", "1e-6", "idd_ua=1e6*iavdd+idvdd"]) == 0
    assert capsys.readouterr().out.strip() == "idd_ua = 1.3"


def test_supply_refuses_an_unknown_column(tmp_path):
    from measure import supply
    times = grid(1e-6, 1e-9)
    path = write_table(tmp_path / "pd.dat", {"time": times, "iavdd": [1e-6] * len(times)})
    assert supply.main([path, "--start", "0", "--stop", "1e-6", "idd_ua=1e6*iavdd+ivdd"]) == 1


@pytest.mark.parametrize("pins", [(0.05e-6, -0.12e-6), (-0.12e-6, 0.05e-6)])
def test_supply_largest_takes_the_worst_pin_in_either_order(tmp_path, capsys, pins):
    from measure import supply
    times = grid(1e-6, 1e-9)
    path = write_table(tmp_path / "pd.dat", {"time": times, "iinp": [pins[0]] * len(times),
                                             "iinn": [pins[1]] * len(times)})
    assert supply.main([path, "--start", "0.5e-6", "--stop", "1e-6", "iinp_ua=1e6*iinp", "iinn_ua=1e6*iinn",
                        "--largest", "iin_max_ua=iinp_ua,iinn_ua"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iin_max_ua"]) == pytest.approx(0.12)


def test_supply_largest_refuses_a_figure_no_group_makes(tmp_path):
    from measure import supply
    times = grid(1e-6, 1e-9)
    path = write_table(tmp_path / "pd.dat", {"time": times, "iinp": [1e-8] * len(times)})
    assert supply.main([path, "--start", "0", "--stop", "1e-6", "iinp_ua=1e6*iinp",
                        "--largest", "iin_max_ua=iinp_ua,iinn_ua"]) == 1


# noise summary

NOISE_SUMMARY = """frequency = 1.0000000000e+07
inoise_spectrum = 2.0e-09
onoise_n.xdut.xservo.xgp.nsg13_hv_nmos = 3.0e-09
onoise_n.xdut.xservo.xgp.nsg13_hv_nmos_idid = 2.9e-09
onoise_n.xdut.xcore.xgain.xrn1.nr1 = 4.0e-09
onoise_n.xdut.xcore.xgain.xrn1.nr1_body thermal noise = 3.9e-09
onoise_spectrum = 5.0e-09
"""


def test_noise_share_adds_in_power(tmp_path):
    from measure import noise
    path = tmp_path / "summary.txt"
    path.write_text(NOISE_SUMMARY)
    figures = noise.noise_figures(noise.read_summary(str(path)), "xservo")
    assert figures["en_nv"] == pytest.approx(2.0)
    assert figures["servo_share"] == pytest.approx(9 / 25)
    assert figures["en_servo_nv"] == pytest.approx(2.0 * 3 / 5)


def test_noise_refuses_totals_that_do_not_add_up(tmp_path):
    from measure import noise
    path = tmp_path / "summary.txt"
    path.write_text(NOISE_SUMMARY.replace("onoise_spectrum = 5.0e-09", "onoise_spectrum = 9.0e-09"))
    assert noise.main([str(path)]) == 1


def test_noise_refuses_a_garbled_summary(tmp_path):
    from measure import noise
    path = tmp_path / "summary.txt"
    path.write_text("inoise_spectrum = x\n")
    assert noise.main([str(path)]) == 1


# overdrive recovery

def overdrive_record(tmp_path, kick, tau=1.5e-6, settled=0.003, stop=16e-6, burst=(1e-6, 2e-6)):
    """A 300 mV 10 MHz burst that clips the output, then a decay of kick with time constant tau."""
    times = grid(stop, 2e-9)
    columns = {name: [] for name in ("time", "vin", "vdiff", "steer", "vce_pair", "vce_follower")}
    for t in times:
        inside = burst[0] <= t <= burst[1]
        tone = 0.3 * math.sin(2 * math.pi * 10e6 * (t - burst[0])) if inside else 0.0
        columns["time"].append(t)
        columns["vin"].append(tone)
        if t < burst[0]:
            out = settled
        elif inside:
            out = settled + 0.6 * math.tanh(10 * tone)
        else:
            out = settled + kick * math.exp(-(t - burst[1]) / tau)
        columns["vdiff"].append(out)
        columns["steer"].append(0.5 if inside and t > burst[1] - 0.1e-6 else 0.1)
        columns["vce_pair"].append(1.2)
        columns["vce_follower"].append(1.42 if inside and tone < -0.29 else 1.1)
    return write_table(tmp_path / "overdrive.dat", columns)


@pytest.mark.parametrize("kick", [0.04, -0.04])
def test_overdrive_recovery_of_a_known_decay(tmp_path, kick):
    figures = overdrive.overdrive_figures(read_table(overdrive_record(tmp_path, kick)))
    assert figures["recovery_us"] == pytest.approx(1.5 * math.log(4), abs=0.005)
    assert figures["settled_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["burst_mv"] == pytest.approx(300, abs=1)
    assert figures["steer_end"] == pytest.approx(0.5, abs=0.03)
    assert figures["vce_peak_v"] == pytest.approx(1.42)


def test_overdrive_recovery_counts_from_the_burst_end(tmp_path):
    early = overdrive.overdrive_figures(read_table(overdrive_record(tmp_path, 0.04, burst=(1e-6, 2e-6))))
    late = overdrive.overdrive_figures(read_table(overdrive_record(tmp_path, 0.04, burst=(1e-6, 3e-6))))
    assert early["recovery_us"] == pytest.approx(late["recovery_us"], abs=0.005)
    assert overdrive.overdrive_figures(read_table(overdrive_record(tmp_path, 0.008)))["recovery_us"] < 0.01


def test_overdrive_refuses_a_recovery_that_reaches_the_settled_window(tmp_path):
    path = overdrive_record(tmp_path, 0.1, tau=3e-6, stop=6e-6)
    with pytest.raises(MeasureError):
        overdrive.overdrive_figures(read_table(path))
    assert overdrive.main([path]) == 1


def test_overdrive_refuses_a_record_without_burst(tmp_path):
    path = overdrive_record(tmp_path, 0.04)
    table = read_table(path)
    table["vin"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        overdrive.overdrive_figures(table)
    del table["vin"]
    with pytest.raises(MeasureError):
        overdrive.overdrive_figures(table)


def test_overdrive_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "overdrive.dat"
    path.write_text("time vin vdiff\n0 0 x\n")
    assert overdrive.main([str(path)]) == 1
    assert overdrive.main([str(tmp_path / "absent.dat")]) == 1
