"""Tests of the finger merge of the extracted core."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge, spice_number  # noqa: E402


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_spice_number():
    assert spice_number("0.42556n") == pytest.approx(0.42556e-9)
    assert spice_number("3.2078m") == pytest.approx(3.2078e-3)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("5u") == pytest.approx(5e-6)
    with pytest.raises(NetlistError):
        spice_number("4x")


def test_fingers_merge_with_their_areas_on_the_right_nets():
    merged, count = merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert count == 2
    assert set(found) == {"X1", "X4", "X5"}

    # X1 to X3 are three 4 um fingers, X2 turned round; d is the drain twice, s once
    x1 = found["X1"]
    assert x1[1:6] == ["d", "g1", "s", "vss", "sg13_lv_nmos"]
    values = {key: spice_number(value) for key, value in params(x1).items() if key != "pre_layout"}
    assert values["w"] == pytest.approx(12e-6)
    assert values["ng"] == 3
    assert values["ad"] == pytest.approx(1e-12 + 4e-12 + 1e-12)
    assert values["as"] == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert values["pd"] == pytest.approx(4e-6 + 16e-6 + 4e-6)
    assert values["ps"] == pytest.approx(8e-6 + 12e-6 + 8e-6)

    # another gate stays apart, capacitors pass through, the shorted dummy goes
    assert spice_number(params(found["X4"])["w"]) == pytest.approx(4e-6)
    assert found["X5"][3] == "cap_cmim"
    assert "C0 d s 1f" in merged
    assert "X0 " not in merged


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="has no value"):
        merge((CASES / "fingers_garbled.spice").read_text())


def test_command_fails_on_missing_and_empty_input(tmp_path):
    missing = subprocess.run(
        [sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"],
        capture_output=True, text=True)
    assert missing.returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run(
        [sys.executable, SCRIPT, empty, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no subcircuit" in result.stderr
    assert not (tmp_path / "out.spice").exists()
