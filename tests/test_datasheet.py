import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import plot_datasheet  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def write_gain(path, rows, header="code,model_db,transistor_db"):
    path.write_text(header + "\n" + "".join(f"{code},{model},{transistor}\n" for code, model, transistor in rows))
    return str(path)


def test_model_gain_reads_every_code(tmp_path):
    rows = [(code, 0.1 * code, 0.1 * code - 0.01) for code in range(64)]
    codes, model, transistors = plot_datasheet.read_model_gain(write_gain(tmp_path / "gain.csv", rows))
    assert codes == list(range(64))
    assert model[63] == pytest.approx(6.3)
    assert transistors[63] == pytest.approx(6.29)


@pytest.mark.parametrize("rows", [
    [(code, 1.0, 1.0) for code in range(63)],
    [(code, "x" if code == 5 else 1.0, 1.0) for code in range(64)],
])
def test_model_gain_refuses_a_short_or_garbled_record(tmp_path, rows):
    with pytest.raises(MeasureError):
        plot_datasheet.read_model_gain(write_gain(tmp_path / "gain.csv", rows))


def test_model_gain_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        plot_datasheet.read_model_gain(str(tmp_path / "none.csv"))


def sample(folder, number, text):
    run = folder / f"typ_sample_{number}"
    run.mkdir()
    (run / "run.log").write_text(text)


def test_offsets_read_one_value_a_sample(tmp_path):
    sample(tmp_path, 1, "op done\nvout_mv = -1.25\nsteer = 0.1\n")
    sample(tmp_path, 2, "vout_mv = 2.5\n")
    assert sorted(plot_datasheet.offsets(str(tmp_path))) == [-1.25, 2.5]


@pytest.mark.parametrize("text", ["steer = 0.1\n", "vout_mv = 1\nvout_mv = 2\n", "vout_mv = nan0\n", "vout_mv = nan\n"])
def test_offsets_refuse_a_sample_without_one_value(tmp_path, text):
    sample(tmp_path, 1, "vout_mv = 1.0\n")
    sample(tmp_path, 2, text)
    with pytest.raises(MeasureError):
        plot_datasheet.offsets(str(tmp_path))


def test_offsets_refuse_a_folder_without_samples(tmp_path):
    with pytest.raises(MeasureError):
        plot_datasheet.offsets(str(tmp_path))
