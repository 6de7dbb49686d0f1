"""scripts/merge_fingers.py: parallel MOS fingers of an extracted netlist become one device each."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(text):
    """Element lines by name, continuation lines joined, comments left out."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("+") and current:
            found[current] += " " + line[1:].strip()
        elif line and line[0] not in "*." and line.split():
            current = line.split()[0]
            found[current] = line.strip()
        else:
            current = None
    return found


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:] if "=" in word)


def value(text):
    scale = {"u": 1e-6, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    target = tmp_path_factory.mktemp("merge") / "core.spice"
    result = run(CASES / "merge_fingers.spice", target)
    assert result.returncode == 0, result.stderr
    return devices(target.read_text())


def test_fingers_merge_into_the_first(merged):
    assert "X1" in merged
    assert "X2" not in merged and "X3" not in merged
    # X16 is the same PMOS as X4, further down
    assert "X4" in merged and "X16" not in merged
    assert params(merged["X4"])["w"] == "16u" and params(merged["X4"])["ng"] == "2"


def test_drain_and_source_swapped_still_merges(merged):
    # X2 is drawn source to d; it merges into X1, which keeps its own orientation
    assert merged["X1"].split()[1:6] == ["d", "g", "s", "b", "sg13_hv_nmos"]


def test_sums(merged):
    got = params(merged["X1"])
    assert value(got["w"]) == pytest.approx(24e-6)
    assert got["l"] == "1u"
    assert got["ng"] == "3"
    # junction terms per net: X2's source side (as, ps) lies on d, its drain side on s
    assert value(got["ad"]) == pytest.approx((1.52 + 1.0 + 1.52) * 1e-12)
    assert value(got["pd"]) == pytest.approx((8.38 + 5 + 8.38) * 1e-6)
    assert value(got["as"]) == pytest.approx((1.52 + 2.72 + 2.72) * 1e-12)
    assert value(got["ps"]) == pytest.approx((8.38 + 16.68 + 16.68) * 1e-6)
    assert got["pre_layout"] == "0"


@pytest.mark.parametrize("name, differs", [
    ("X4", "model"), ("X5", "gate"), ("X6", "bulk"), ("X7", "length"), ("X8", "width")])
def test_near_misses_stay_apart(merged, name, differs):
    assert name in merged, f"a MOS of another {differs} was merged"
    if name != "X4":
        assert "ng" not in params(merged[name])
        assert params(merged[name])["w"] in ("8u", "4u")


def test_npn_resistors_and_capacitors_untouched(merged):
    source = devices((CASES / "merge_fingers.spice").read_text())
    for name in ("X9", "X10", "X11", "X12", "X13", "X14", "X15", "C1", "C2", "Rfloat0"):
        assert merged[name] == source[name]


def test_every_line_but_mos_is_kept_exactly(tmp_path):
    target = tmp_path / "core.spice"
    assert run(CASES / "merge_fingers.spice", target).returncode == 0
    kept = [line for line in (CASES / "merge_fingers.spice").read_text().splitlines()
            if "sg13_hv" not in line and not line.startswith("+")]
    out = target.read_text().splitlines()
    for line in kept:
        assert line in out


def test_magic_count_in_the_header(tmp_path):
    target = tmp_path / "core.spice"
    result = run(CASES / "merge_fingers.spice", target)
    # 9 MOS: X1 to X3 one, X4 and X16 one, X5 to X8 four
    assert "9 MOS became 6" in target.read_text().splitlines()[0]
    assert "9 MOS became 6" in result.stdout


@pytest.mark.parametrize("case", ["merge_garbled.spice", "merge_bad_number.spice",
                                  "merge_unterminated.spice", "merge_no_such_file.spice"])
def test_garbled_or_missing_input_fails(tmp_path, case):
    target = tmp_path / "core.spice"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert "merge_fingers:" in result.stderr
    assert not target.exists()


def test_empty_input_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("")
    assert run(source, tmp_path / "core.spice").returncode != 0
