"""Tests of the two-port stability figure and the mu entry of benches/post.py."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from terda_meas import MeasurementError
from terda_meas.twoport import differential_input, mu_factor, read_sparameters, worst_mu

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "post.py"
PORTS = [f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def write_sparameters(path, frequency, s, names=None):
    names = names or PORTS
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    lines = [" ".join(header)]
    for index, value in enumerate(frequency):
        fields = [f"{value:.8e}"]
        for name in names:
            _, row, column = name.split("_")
            entry = s[index, int(row) - 1, int(column) - 1]
            fields += [f"{entry.real:.8e}", f"{entry.imag:.8e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(POST), "mu"], capture_output=True, text=True, env=environment
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def run_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr


# mu on its own

def test_mu_unilateral_is_one_over_s22():
    assert mu_factor(two_port(0.5, 0, 2, 0.25))[0] == pytest.approx(4.0, abs=1e-6)


def test_mu_known_complex_case():
    # D = -0.2 + 0.12j, |S22 - D conj(S11)| = |0.364 - 0.06j|
    expected = 0.91 / (math.hypot(0.364, 0.06) + 0.2)
    assert mu_factor(two_port(0.3j, 0.1, 2, 0.4))[0] == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(1.599544636, abs=1e-6)


def test_mu_below_one_with_gain_in_reflection():
    assert mu_factor(two_port(1.5, 0, 2, 0.25))[0] < 0


def test_mu_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        mu_factor(np.zeros((0, 2, 2)))
    with pytest.raises(MeasurementError):
        mu_factor(np.zeros((3, 3, 3)))
    with pytest.raises(MeasurementError):
        mu_factor(two_port(np.nan, 0, 2, 0.25))
    with pytest.raises(MeasurementError):
        mu_factor(two_port(0, 0, 0, 0))


def test_worst_mu_in_both_orders():
    frequency = np.array([1e8, 1e9])
    low = np.concatenate([two_port(0.5, 0, 2, 0.25), two_port(0.5, 0, 2, 0.5)])
    high = np.concatenate([two_port(0.5, 0, 2, 0.2), two_port(0.5, 0, 2, 0.1)])
    assert worst_mu({0: (frequency, low), 4: (frequency, high)}) == pytest.approx((2.0, 1e9, 0))
    assert worst_mu({0: (frequency, high), 4: (frequency, low)}) == pytest.approx((2.0, 1e9, 4))
    with pytest.raises(MeasurementError):
        worst_mu({})


def test_differential_input_of_a_balanced_three_port():
    # port 3 sees +t from port 1 and -t from port 2, each pin reflects r, pins couple by c
    r, c, t, back = 0.2, 0.05, 0.4, 0.01
    s = np.array([[[r, c, back], [c, r, -back], [t, -t, 0.3]]], dtype=complex)
    folded = differential_input(s)[0]
    assert folded[0, 0] == pytest.approx(r - c)
    assert folded[1, 0] == pytest.approx(math.sqrt(2) * t)
    assert folded[0, 1] == pytest.approx(math.sqrt(2) * back)
    assert folded[1, 1] == pytest.approx(0.3)


# reader

def test_reader_round_trip(tmp_path):
    frequency = np.array([1e7, 1e8])
    s = np.arange(18).reshape(2, 3, 3) * (0.01 + 0.02j)
    write_sparameters(tmp_path / "s.txt", frequency, s)
    read_frequency, read = read_sparameters(tmp_path / "s.txt", 3)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read, s)


def test_reader_refuses_bad_files(tmp_path):
    frequency = np.array([1e7, 1e8])
    s = np.full((2, 3, 3), 0.1 + 0.1j)
    with pytest.raises(MeasurementError, match="not found"):
        read_sparameters(tmp_path / "absent.txt", 3)

    write_sparameters(tmp_path / "short.txt", frequency, s, PORTS[:-1])
    with pytest.raises(MeasurementError, match="missing S_3_3"):
        read_sparameters(tmp_path / "short.txt", 3)

    write_sparameters(tmp_path / "garbled.txt", frequency, s)
    text = (tmp_path / "garbled.txt").read_text().replace("1.00000000e-01", "1.0000x000e-01", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(MeasurementError, match="cannot parse"):
        read_sparameters(tmp_path / "garbled.txt", 3)

    (tmp_path / "time.txt").write_text("time S_1_1 S_1_1\n0 0 0\n")
    with pytest.raises(MeasurementError, match="expected frequency"):
        read_sparameters(tmp_path / "time.txt", 1)

    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_sparameters(tmp_path / "empty.txt", 3)

    write_sparameters(tmp_path / "backwards.txt", frequency[::-1], s)
    with pytest.raises(MeasurementError, match="rising"):
        read_sparameters(tmp_path / "backwards.txt", 3)


# ngspice decks through post.py

def test_unilateral_deck(tmp_path):
    run_deck("mu_unilateral.sp", tmp_path)

    # code 0: 40 Ohm at the output, code 4: 20 Ohm and four times the gm
    frequency, s = read_sparameters(tmp_path / "mu_code4.txt", 3)
    folded = differential_input(s)
    differential = 120 * 2000 / 2120
    drive = 20 * differential / (differential + 100)
    expected_s21 = 0.1 * drive * (20 * 50 / 70) / math.sqrt(50)
    assert folded[:, 0, 0] == pytest.approx((differential - 100) / (differential + 100), abs=1e-6)
    assert folded[:, 1, 0] == pytest.approx(expected_s21, abs=1e-6)
    assert folded[:, 0, 1] == pytest.approx(0, abs=1e-6)
    assert folded[:, 1, 1] == pytest.approx(-30 / 70, abs=1e-6)

    status, figures, error = run_post(tmp_path)
    assert status == 0, error
    # post.py prints six digits
    assert figures["mu_min"] == pytest.approx(7 / 3, abs=1e-5)
    assert figures["mu_min_code"] == 4
    assert figures["mu_min_mhz"] == pytest.approx(10)


def test_negative_resistance_deck(tmp_path):
    run_deck("mu_negative.sp", tmp_path)
    _, s = read_sparameters(tmp_path / "mu_code0.txt", 3)
    assert np.all(mu_factor(differential_input(s)) > 1)

    status, figures, error = run_post(tmp_path)
    assert status == 0, error
    assert figures["mu_min"] < 1
    assert figures["mu_min_code"] == 4


def test_post_fails_without_a_code(tmp_path):
    run_deck("mu_unilateral.sp", tmp_path)
    (tmp_path / "mu_code4.txt").unlink()
    status, figures, error = run_post(tmp_path)
    assert status != 0
    assert "mu_code4.txt" in error
    assert "mu_min" not in figures
