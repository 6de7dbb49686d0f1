import math
import os
import shutil

import numpy
import pytest

from model import blocks, gain, noise, offset, records, wake
from model.bench import CORE_CODES, NOISE_CODE, worst_difference, write_gains
from model.netlist import core_groups, subcircuits
from model.spice import ModelError, failures, mismatch_header, read_values, render, run

CASES = os.path.join(os.path.dirname(__file__), "cases")
VT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


# gain

def test_thermal_voltage_at_27_c():
    assert gain.thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)


def test_stage_gain_against_hand_calculation():
    pair = gain.Pair(1.0, 5.0, VT27)
    resistance = pair.input_resistance(260e-6)
    assert resistance == pytest.approx(VT27 / 260e-6 + 5.0)
    # 0.99 x 1226 ohm / 104.48 ohm
    assert gain.stage_gain(0.99, 1226.0, resistance, 0) == pytest.approx(11.617, rel=1e-3)
    assert gain.stage_gain(0.99, 1226.0, resistance, 1) == pytest.approx(11.617 / 2, rel=1e-3)


def test_parallel_load():
    assert gain.parallel(1000.0, 1e-3) == pytest.approx(500.0)


def test_pair_fit_recovers_ideality_and_series_resistance():
    currents = numpy.array([8e-6, 60e-6, 130e-6, 260e-6])
    resistances = 1.02 * VT27 / currents + 6.0
    pair, residual = gain.fit_pair(currents, resistances, VT27)
    assert pair.ideality == pytest.approx(1.02)
    assert pair.series == pytest.approx(6.0)
    assert residual < 1e-9


def test_pair_fit_needs_three_currents():
    with pytest.raises(ModelError):
        gain.fit_pair([1e-4, 2e-4], [300.0, 150.0], VT27)


def synthetic_dac(codes=gain.CODES):
    rows = [(code, voltage, (code + 2) * 8e-6 * (1 + 0.2 * (voltage - 0.4)))
            for code in codes for voltage in (0.25, 0.4, 0.55)]
    return gain.Dac(*zip(*rows))


def test_dac_interpolates_tail_voltage():
    dac = synthetic_dac()
    assert dac.current(63, 0.4) == pytest.approx(520e-6)
    assert dac.current(0, 0.5) == pytest.approx(16e-6 * 1.02)


def test_dac_refuses_a_missing_code():
    with pytest.raises(ModelError):
        synthetic_dac(range(63))


def test_tail_current_meets_the_tail_voltage():
    dac = synthetic_dac()
    voltage = lambda current: 0.45 - 0.026 * math.log(current / 16e-6)
    current = gain.tail_current(dac, 63, voltage, 500e-6)
    assert current == pytest.approx(dac.current(63, voltage(current)), rel=1e-8)
    assert voltage(current) < 0.4 and current < 520e-6


def test_interpolation_in_both_orders():
    assert gain.interpolate([1.0, 3.0], [10.0, 30.0], 2.0) == pytest.approx(20.0)
    assert gain.interpolate([3.0, 1.0], [30.0, 10.0], 2.0) == pytest.approx(20.0)
    assert gain.interpolate([1.0, 3.0], [10.0, 30.0], 4.0) == pytest.approx(40.0)
    assert gain.interpolate([1.0, 3.0], [1j, 3j], 2.0) == pytest.approx(2j)


def test_worst_code_in_both_orders():
    model = {code: 0.0 for code in gain.CODES}
    transistor = dict(model)
    transistor[5], transistor[40] = 0.2, -0.3
    assert worst_difference(model, transistor) == (pytest.approx(0.3), 40)
    transistor[5], transistor[40] = -0.3, 0.2
    assert worst_difference(model, transistor) == (pytest.approx(0.3), 5)


def test_gain_table(tmp_path):
    path = tmp_path / "model_gain.csv"
    write_gains(str(path), {code: code / 10 for code in gain.CODES}, {code: -code / 10 for code in gain.CODES})
    lines = path.read_text().splitlines()
    assert lines[0] == "code,model_db,transistor_db"
    assert lines[64] == "63,6.30000,-6.30000"


# settling

def test_loop_without_gain_is_two_low_passes():
    # x1 decays with tau1 and x2 follows it through tau2
    loop = wake.Loop(0.0, 2e-6, 0.5e-6)
    state = loop.evolve([1.0, 0.0], 1e-6)
    assert state == pytest.approx([math.exp(-0.5), 2 / 1.5 * (math.exp(-0.5) - math.exp(-2))])
    assert loop.envelope() == pytest.approx(2e-6)


def test_wake_error_against_known_exponentials():
    # with tau2 far below tau1 each loop is one pole at tau1 / (1 + T0)
    fast = wake.Loop(9.0, 100e-9, 1e-15)
    normal = wake.Loop(9.0, 20e-6, 1e-15)
    error = wake.wake_error(10e-3, [0.0, 0.0], 100e-9, 600e-9, 1e-6, fast, normal)
    assert error == pytest.approx(9e-3 * math.exp(-50) * math.exp(-0.2), rel=1e-4)
    error = wake.wake_error(0.0, [1e-6, 0.0], 100e-9, 600e-9, 1e-6, fast, normal)
    assert error == pytest.approx(-9e-6 * math.exp(-0.2), rel=1e-4)


def test_wake_error_refuses_a_switch_after_the_wake_time():
    loop = wake.Loop(9.0, 20e-6, 1e-6)
    with pytest.raises(ModelError):
        wake.wake_error(1e-3, [0.0, 0.0], 100e-9, 1.2e-6, 1e-6, loop, loop)


def test_unstable_loop_is_refused():
    with pytest.raises(ModelError):
        wake.Loop(-2.0, 20e-6, 1e-6)


def test_two_pole_fit_recovers_both_time_constants():
    frequencies = numpy.logspace(0, 7, 71)
    s = 2j * math.pi * frequencies
    transconductances = 0.02 / ((1 + s * 25e-6) * (1 + s * 0.7e-6))
    slow, quick, error = wake.two_pole_fit(frequencies, transconductances, 1e5)
    assert (slow, quick) == (pytest.approx(25e-6), pytest.approx(0.7e-6))
    assert error < 1e-6
    resonant = 0.02 / (1 + s * 1e-6 + s ** 2 * 1e-11)
    with pytest.raises(ModelError):
        wake.two_pole_fit(frequencies, resonant, 1e5)


def test_crossover_of_a_one_pole_loop():
    frequencies = numpy.logspace(0, 8, 801)
    loops = 20 / (1 + 2j * math.pi * frequencies * 1e-6)
    assert wake.crossover(frequencies, loops) == pytest.approx(math.sqrt(399) / (2 * math.pi * 1e-6), rel=1e-3)
    with pytest.raises(ModelError):
        wake.crossover(frequencies, loops / 100)


def test_step_size_has_the_sign_of_the_change():
    times = numpy.linspace(0, 100e-9, 201)
    rising = numpy.where(times < 30e-9, 1.0, 3.0)
    step, before = wake.step_size(times, rising, 30e-9, (-10e-9, -1e-9), (40e-9, 55e-9))
    assert (step, before) == (pytest.approx(2.0), pytest.approx(1.0))
    step, before = wake.step_size(times, 4.0 - rising, 30e-9, (-10e-9, -1e-9), (40e-9, 55e-9))
    assert (step, before) == (pytest.approx(-2.0), pytest.approx(3.0))


def test_closed_loop_response():
    assert wake.closed_loop_db([1.0, 0.0]) == pytest.approx([-6.0206, 0.0], abs=1e-4)


def test_release_settling_time():
    times = numpy.linspace(0, 100e-9, 101)
    values = numpy.where(times < 49.5e-9, 0.5, 1.0)
    assert blocks.settle_time(times, values, 20e-9, 0.01) == pytest.approx(29e-9)


# noise

def test_noise_terms_against_hand_calculation():
    kt4 = 4 * 1.380649e-23 * 300.15
    # rb + re of 10 ohm, no shot noise: both halves
    assert noise.pair_density(27, 10.0, 0.0, 0.0, 100.0, 50.0) == pytest.approx(2 * kt4 * 10)
    # collector shot noise of 260 uA through 100 ohm
    assert noise.pair_density(27, 0.0, 260e-6, 0.0, 100.0, 50.0) == pytest.approx(2 * 2 * 1.602176634e-19 * 260e-6 * 1e4)
    assert noise.load_density(27, 1000.0, 100.0) == pytest.approx(2 * kt4 / 1000 * 1e4)
    assert noise.current_density(1e-12, 100.0) == pytest.approx(1e-20)
    assert noise.total(9.0, 16.0) == pytest.approx(5.0)


def test_base_resistance_fit_recovers_its_value():
    measured = noise.pair_density(27, 16.0, 260e-6, 0.33e-6, 107.0, 50.0)
    assert noise.fit_base_resistance(27, measured, 260e-6, 0.33e-6, 107.0, 50.0) == pytest.approx(16.0, rel=1e-6)
    with pytest.raises(ModelError):
        noise.fit_base_resistance(27, measured / 10, 260e-6, 0.33e-6, 107.0, 50.0)


def test_pair_noise_fitted_at_half_the_tail_predicts_the_top_code():
    # 16 ohm of rb + re seen where each half carries 131 uA, then the pair at 262 uA
    measured = noise.pair_density(27, 16.0, 131e-6, 0.16e-6, 205.0, 50.0)
    fitted = noise.fit_base_resistance(27, measured, 131e-6, 0.16e-6, 205.0, 50.0)
    predicted = noise.pair_density(27, fitted, 262e-6, 0.33e-6, 107.0, 50.0)
    assert predicted == pytest.approx(noise.pair_density(27, 16.0, 262e-6, 0.33e-6, 107.0, 50.0), rel=1e-6)
    # twice the base resistance at the top code alone moves the top code's noise by more than 10%
    assert noise.pair_density(27, 32.0, 262e-6, 0.33e-6, 107.0, 50.0) > 1.1 * predicted


def test_pair_noise_is_fitted_away_from_the_compared_code():
    assert NOISE_CODE != 63
    assert NOISE_CODE in CORE_CODES


# offset

def test_offset_through_the_servo():
    assert offset.output_offset(23e-3, 0.0, 22.0) == pytest.approx(1e-3)
    assert offset.output_offset(0.0, 1e-3, 1.0) == pytest.approx(0.5e-3)
    assert offset.output_sigma(3.0, 4.0 / 22.0, 22.0) == pytest.approx(5.0 / 23.0)
    assert offset.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        offset.output_sigma(1.0, 1.0, -1.0)
    with pytest.raises(ModelError):
        offset.sigma([1.0])


# netlists and decks

def test_core_groups_follow_the_hierarchy():
    with open(os.path.join(CASES, "model_core.spice")) as handle:
        circuits = subcircuits(handle.read())
    pair, loads = core_groups(circuits)
    assert pair == {"xgain.xqp1", "xgain.xqp2", "xgain.xqn1", "xgain.xqn2"}
    assert loads == {"xgain.xrp1", "xgain.xrp2", "xgain.xrn1"}


def test_core_groups_refuse_a_core_without_loads():
    text = ".subckt pga_core cp cn tail vload\nxq1 cp b tail 0 npn13G2\nxq2 cn b tail 0 npn13G2\n.ends\n"
    with pytest.raises(ModelError):
        core_groups(subcircuits(text))
    with pytest.raises(ModelError):
        core_groups(subcircuits(text), "pga_other")


def test_mismatch_header_switches_only_sections_that_exist(tmp_path):
    library = os.path.join(CASES, "model_models.lib")
    header = f"* typ\n.lib {library} mos_tt\n.lib {library} dio_tt\n.temp 27\n"
    lines = mismatch_header(header).splitlines()
    assert lines[1] == f".lib {library} mos_tt_mismatch"
    assert lines[2] == f".lib {library} dio_tt"
    assert mismatch_header("\n".join(lines)).splitlines()[1] == f".lib {library} mos_tt_mismatch"
    with pytest.raises(ModelError):
        mismatch_header(f"* typ\n.lib {library} dio_tt\n")
    with pytest.raises(ModelError):
        mismatch_header(f"* nokit\n.lib {tmp_path / 'absent.lib'} mos_tt\n")


def test_render_refuses_missing_and_unused_values():
    assert render("r1 a b @VALUE@", {"VALUE": 5}) == "r1 a b 5"
    with pytest.raises(ModelError):
        render("r1 a b @VALUE@", {})
    with pytest.raises(ModelError):
        render("r1 a b 5", {"VALUE": 5})


def test_read_values_real_and_complex(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("gain0 = 1.1e+01\nload_re0 = 1.2e+03,-8.3e+00\n")
    assert read_values(str(path)) == {"gain0": 11.0, "load_re0": complex(1200.0, -8.3)}


@pytest.mark.parametrize("text", ["gain0 = abc\n", "gain0 1.0\n", "", " = 1.0\n", "gain0 = 1,2,3\n", "gain0 = nan\n"])
def test_read_values_refuses_garbled_records(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_values(str(path))


def test_read_values_refuses_a_missing_record(tmp_path):
    with pytest.raises(ModelError):
        read_values(str(tmp_path / "absent.txt"))


def test_failures_find_ngspice_errors():
    log = "Note: Starting dynamic gmin stepping\nError: no such vector gain\nWarning: singular matrix\n"
    assert failures(log) == ["Error: no such vector gain"]
    assert failures("Note: all fine\n") == []


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_reads_a_simulation_and_refuses_a_broken_one(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half > out.txt\n.endc\n.end\n"
    run(str(tmp_path), "divider", deck, ["out.txt"])
    assert read_values(str(tmp_path / "out.txt"))["half"] == pytest.approx(0.75)
    with pytest.raises(ModelError):
        run(str(tmp_path), "divider", deck.replace("v(b)", "v(nowhere)"), ["out.txt"])
    with pytest.raises(ModelError):
        run(str(tmp_path), "divider", deck.replace("print half > out.txt", "print half"), ["out.txt"])


def test_sequencer_count(tmp_path):
    assert blocks.sequencer_count() == 32
    path = tmp_path / "seq.sv"
    path.write_text("module pga_seq; endmodule\n")
    with pytest.raises(ModelError):
        blocks.sequencer_count(str(path))


def test_setting_refuses_a_run_outside_signoff():
    with pytest.raises(ModelError):
        blocks.Setting({})


# records

def test_linearity_of_a_proportional_gain():
    gains = [20 * math.log10(0.3 * (code + 2)) for code in gain.CODES]
    shape = records.linearity(gains)
    assert numpy.max(numpy.abs(shape["proportional"])) < 1e-9
    assert shape["steps"][0] == pytest.approx(20 * math.log10(3 / 2))
    assert numpy.max(numpy.abs(shape["line"])) > 1.0


def test_linearity_of_a_straight_db_line():
    shape = records.linearity([0.5 * code - 10 for code in gain.CODES])
    assert shape["slope"] == pytest.approx(0.5)
    assert numpy.max(numpy.abs(shape["line"])) < 1e-9
    assert shape["proportional"][0] != pytest.approx(0.0)


def test_record_gain_table_round_trip(tmp_path):
    path = tmp_path / "model_gain.csv"
    write_gains(str(path), {code: code / 10 for code in gain.CODES}, None)
    read = records.read_gains(str(path))
    assert read["model"][63] == pytest.approx(6.3) and read["transistor"] is None


def test_record_gain_table_refuses_missing_codes(tmp_path):
    path = tmp_path / "model_gain.csv"
    path.write_text("code,model_db,transistor_db\n0,1.0,\n2,1.0,\n")
    with pytest.raises(ModelError):
        records.read_gains(str(path))
    with pytest.raises(ModelError):
        records.read_gains(str(tmp_path / "absent.csv"))


def test_record_figures_need_the_model(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("gain_error_db = 0.01\nmodel_gain_max_db = 20.9\n")
    assert records.read_figures(str(path))["gain_error_db"] == pytest.approx(0.01)
    path.write_text("gain_error_db = 0.01\n")
    with pytest.raises(ModelError):
        records.read_figures(str(path))
