import os

import pytest

from measure import extracted
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "extracted_core.spice")
RAW = os.path.join(CASES, "extracted_op_ascii.txt")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# wiring capacitance

def test_spice_values_with_and_without_suffix():
    assert extracted.number("4.5f") == pytest.approx(4.5e-15)
    assert extracted.number("10.5e-15") == pytest.approx(10.5e-15)
    assert extracted.number("2Meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        extracted.number("4.5x")


def test_wiring_sums_every_capacitor_of_a_net_and_its_pieces(capsys):
    assert extracted.main(["--netlist", NETLIST, "wiring", "cp", "cn"]) == 0
    figures = printed(capsys)
    assert figures["wiring_cp_ff"] == pytest.approx(17.0)
    assert figures["wiring_cn_ff"] == pytest.approx(16.5)
    assert figures["wiring_mismatch_ff"] == pytest.approx(0.5)


@pytest.mark.parametrize("nets", [["cp", "cn"], ["cn", "cp"]])
def test_wiring_mismatch_is_positive_in_either_order(capsys, nets):
    assert extracted.main(["--netlist", NETLIST, "wiring", *nets]) == 0
    assert printed(capsys)["wiring_mismatch_ff"] == pytest.approx(0.5)


def test_wiring_reads_only_the_named_subcircuit(capsys):
    assert extracted.main(["--netlist", NETLIST, "--cell", "other", "wiring", "cp"]) == 0
    assert printed(capsys)["wiring_cp_ff"] == pytest.approx(1.0)


def test_wiring_fails_for_a_net_without_capacitance():
    assert extracted.main(["--netlist", NETLIST, "wiring", "tail"]) == 1


def test_wiring_fails_without_the_cell_or_the_file(tmp_path):
    assert extracted.main(["--netlist", NETLIST, "--cell", "pga_gain", "wiring", "cp"]) == 1
    assert extracted.main(["--netlist", str(tmp_path / "missing.spice"), "wiring", "cp"]) == 1


def test_wiring_fails_on_a_garbled_value(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(open(NETLIST).read().replace("10.5e-15", "10.5q"))
    assert extracted.main(["--netlist", str(path), "wiring", "cp"]) == 1


def test_wiring_fails_without_a_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert extracted.main(["wiring", "cp"]) == 1


# pass device

def test_pass_device_between_pins_and_across_fingers(capsys):
    assert extracted.main(["--netlist", NETLIST, "pass", RAW]) == 0
    figures = printed(capsys)
    assert figures["vds_pass_pins_v"] == pytest.approx(0.180)
    assert figures["vds_pass_device_v"] == pytest.approx(0.170)
    assert figures["vds_pass_device_mean_v"] == pytest.approx(0.172)


def test_pass_device_takes_the_least_finger_in_either_order(tmp_path, capsys):
    text = open(RAW).read()
    swapped = text.replace("1.898000000000000e+00", "X").replace("1.896000000000000e+00", "1.898000000000000e+00")
    swapped = swapped.replace("X", "1.896000000000000e+00")
    swapped = swapped.replace("1.724000000000000e+00", "Y").replace("1.726000000000000e+00", "1.724000000000000e+00")
    swapped = swapped.replace("Y", "1.726000000000000e+00")
    path = tmp_path / "swapped.raw"
    path.write_text(swapped)
    assert extracted.main(["--netlist", NETLIST, "pass", str(path)]) == 0
    assert printed(capsys)["vds_pass_device_v"] == pytest.approx(0.170)


def test_pass_device_fails_for_a_node_missing_from_the_operating_point(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(open(RAW).read().replace("v(xdut.xcore.vtop__label2xt2)", "v(xdut.xcore.elsewhere)"))
    assert extracted.main(["--netlist", NETLIST, "pass", str(path)]) == 1


def test_pass_device_fails_for_another_instance_path():
    assert extracted.main(["--netlist", NETLIST, "pass", RAW, "--instance", "xdut.xamp.xcore"]) == 1


def test_pass_device_fails_without_a_finger_on_the_gate():
    assert extracted.main(["--netlist", NETLIST, "pass", RAW, "--gate", "xbuf_mir"]) == 1


def test_pass_device_fails_for_a_finger_on_another_net():
    assert extracted.main(["--netlist", NETLIST, "pass", RAW, "--drain", "feed"]) == 1


def test_pass_device_refuses_a_sweep_and_a_garbled_file(tmp_path):
    sweep = tmp_path / "sweep.raw"
    sweep.write_text(open(RAW).read().replace("No. Points: 1", "No. Points: 2"))
    assert extracted.main(["--netlist", NETLIST, "pass", str(sweep)]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Values:\n 0 1.0\n")
    assert extracted.main(["--netlist", NETLIST, "pass", str(garbled)]) == 1
    cut = tmp_path / "cut.raw"
    cut.write_text(open(RAW).read().rsplit("\n", 3)[0] + "\n")
    assert extracted.main(["--netlist", NETLIST, "pass", str(cut)]) == 1


# headroom with wire resistance

HEADROOM_C = os.path.join(CASES, "extracted_headroom_c.log")
HEADROOM_RC = os.path.join(CASES, "extracted_headroom_rc.log")


def headroom(capacitance=HEADROOM_C, resistance=HEADROOM_RC, raw=RAW, *options):
    return extracted.main(["--netlist", NETLIST, "headroom", str(capacitance), str(resistance), str(raw), *options])


def test_headroom_loss_and_tap_within_the_limit(capsys):
    assert headroom() == 0
    figures = printed(capsys)
    assert figures["vds_pass_device_c_v"] == pytest.approx(0.1818)
    assert figures["vds_pass_device_rc_v"] == pytest.approx(0.1760)
    assert figures["vds_pass_pins_rc_v"] == pytest.approx(0.1773)
    assert figures["vds_pass_device_loss_mv"] == pytest.approx(5.8)
    assert figures["reference_tap_mv"] == pytest.approx(-2.0)


def test_headroom_fails_past_the_limit_in_either_direction(tmp_path, capsys):
    low = tmp_path / "low.log"
    low.write_text(open(HEADROOM_RC).read().replace("vds_pass_device_v = 0.1760", "vds_pass_device_v = 0.1700"))
    assert headroom(resistance=low) == 1
    assert printed(capsys)["vds_pass_device_loss_mv"] == pytest.approx(11.8)
    assert headroom(HEADROOM_RC, HEADROOM_C, RAW, "--limit-mv", "5") == 1
    assert printed(capsys)["vds_pass_device_loss_mv"] == pytest.approx(-5.8)
    assert headroom(HEADROOM_RC, HEADROOM_C) == 0


def test_headroom_fails_on_a_missing_or_garbled_figure(tmp_path):
    text = open(HEADROOM_RC).read()
    missing = tmp_path / "missing.log"
    missing.write_text(text.replace("vds_pass_device_v = 0.1760\n", ""))
    assert headroom(resistance=missing) == 1
    assert headroom(capacitance=missing) == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("vds_pass_device_v = 0.1760", "vds_pass_device_v = nothing"))
    assert headroom(resistance=garbled) == 1
    twice = tmp_path / "twice.log"
    twice.write_text(text + "vds_pass_device_v = 0.1790\n")
    assert headroom(resistance=twice) == 1
    assert headroom(resistance=tmp_path / "none.log") == 1


def test_headroom_fails_without_the_reference_tap(tmp_path):
    assert headroom(HEADROOM_C, HEADROOM_RC, RAW, "--reference", "xbuf_mir") == 1
    short = tmp_path / "short.raw"
    short.write_text(open(RAW).read().replace("v(xdut.xcore.avdd__label1xt3)", "v(xdut.xcore.elsewhere)"))
    assert headroom(raw=short) == 1
