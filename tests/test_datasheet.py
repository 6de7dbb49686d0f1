import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import plot_datasheet  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def test_gain_plot_refuses_a_record_without_transistors(tmp_path):
    rows = "".join(f"{code},{0.1 * code},\n" for code in range(64))
    (tmp_path / "model_gain.csv").write_text("code,model_db,transistor_db\n" + rows)
    with pytest.raises(MeasureError):
        plot_datasheet.gain_against_code(str(tmp_path), str(tmp_path))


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
