import os

import pytest

from measure import release
from measure.waveform import MeasureError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
HIGH = 1.2
TAIL = 400e-6


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def pulse_record(path, returns, pulse=10e-9, tail=TAIL):
    """Active from 100 ns, then a pulse every 1.2 us, each followed by a tail that steps back after its return."""
    step = 1e-9
    times = [index * step for index in range(int(round((1.2e-6 * len(returns) + 0.1e-6) / step)) + 1)]
    entries = [1e-6 + 1.2e-6 * index for index in range(len(returns))]
    pd, current = [], []
    for t in times:
        down = t < 100.5e-9 or any(entry < t < entry + pulse for entry in entries)
        pd.append(HIGH if down else 0.0)
        level = 0.0 if t < 100.5e-9 else tail
        for entry, returned in zip(entries, returns):
            if entry < t < entry + pulse + returned:
                level = 0.0
        current.append(level)
    flat = [-0.2] * len(times)
    return write_table(path, {"time": times, "pd": pd, "itail": current, "vbc_pairp": flat, "vbc_pairn": flat,
                              "iin_p": [0.0] * len(times), "iin_n": [0.0] * len(times)})


def test_return_is_timed_from_the_release_to_half_the_settled_tail():
    # entry at 1000.1 ns, release at 1010.1 ns, and the tail crosses 200 uA at 1085.1 ns
    figures = release.release_figures(read_table(os.path.join(CASES, "release_pulse.dat")), releases=2)
    assert figures["pulse_return_ns"] == pytest.approx(75.0, abs=0.01)
    assert figures["return2_ns"] == pytest.approx(75.0, abs=0.01)


def test_peaks_of_the_pair_and_the_pins_keep_their_release_and_sign():
    figures = release.release_figures(read_table(os.path.join(CASES, "release_pulse.dat")), releases=2)
    assert figures["vbc_peak_v"] == pytest.approx(0.25)
    assert figures["vbc1_v"] == pytest.approx(0.25)
    assert figures["vbc2_v"] == pytest.approx(0.12)
    assert figures["iin_peak_ua"] == pytest.approx(30.0)


def test_half_of_a_slow_ramp_is_its_midpoint(tmp_path):
    # release at 1010.1 ns, and a ramp from 1030.2 ns to 1130.2 ns that is half-way at 1080.2 ns
    times = [0.0, 100e-9, 100.2e-9, 1000e-9, 1000.2e-9, 1010e-9, 1010.2e-9, 1030.2e-9, 1130.2e-9, 1300e-9]
    pd = [HIGH, HIGH, 0, 0, HIGH, HIGH, 0, 0, 0, 0]
    tail = [0, 0, TAIL, TAIL, TAIL, 0, 0, 0, TAIL, TAIL]
    flat = [-0.2] * len(times)
    path = write_table(tmp_path / "ramp.dat", {"time": times, "pd": pd, "itail": tail, "vbc_pairp": flat,
                                               "vbc_pairn": flat, "iin_p": [0.0] * len(times),
                                               "iin_n": [0.0] * len(times)})
    figures = release.release_figures(read_table(path))
    assert figures["pulse_return_ns"] == pytest.approx(70.1, abs=0.01)


@pytest.mark.parametrize("returns", [(30e-9, 90e-9), (90e-9, 30e-9)])
def test_the_earliest_return_after_a_pulse_is_taken_in_either_order(tmp_path, returns):
    figures = release.release_figures(read_table(pulse_record(tmp_path / "two.dat", returns)), releases=3)
    assert figures["pulse_return_ns"] == pytest.approx(1e9 * min(returns), abs=1.5)
    assert figures["return2_ns"] == pytest.approx(1e9 * returns[0], abs=1.5)
    assert figures["return3_ns"] == pytest.approx(1e9 * returns[1], abs=1.5)


def test_long_power_downs_are_not_pulses(tmp_path):
    path = pulse_record(tmp_path / "long.dat", (80e-9,), pulse=100e-9)
    with pytest.raises(MeasureError, match="no power-down"):
        release.release_figures(read_table(path))


def test_a_tail_that_never_returns_fails(tmp_path):
    path = pulse_record(tmp_path / "dead.dat", (5e-6,))
    with pytest.raises(MeasureError, match="never returns"):
        release.release_figures(read_table(path))


def test_a_tail_that_never_flowed_fails(tmp_path):
    path = pulse_record(tmp_path / "off.dat", (80e-9,), tail=0.0)
    with pytest.raises(MeasureError, match="tail current before"):
        release.release_figures(read_table(path))


def test_the_release_count_is_checked(tmp_path):
    path = pulse_record(tmp_path / "count.dat", (80e-9,))
    with pytest.raises(MeasureError, match="2 releases"):
        release.release_figures(read_table(path), releases=9)


def test_a_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "short.dat", {"time": [0.0, 1e-6], "pd": [HIGH, 0.0]})
    with pytest.raises(MeasureError, match="no column"):
        release.release_figures(read_table(path))


def test_the_command_fails_on_a_garbled_or_missing_record(tmp_path, capsys):
    assert release.main([os.path.join(CASES, "release_garbled.dat")]) == 1
    assert release.main([str(tmp_path / "absent.dat")]) == 1
    assert release.main([os.path.join(CASES, "release_pulse.dat"), "--releases", "2"]) == 0
    assert "pulse_return_ns = 75" in capsys.readouterr().out
