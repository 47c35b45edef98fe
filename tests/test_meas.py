"""Tests of the measurement package and benches/post.py on synthetic waveforms."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from terda_meas import (
    MeasurementError,
    compression_point,
    crossing_time,
    drain_gate_stress,
    entry_time,
    envelope,
    im3_dbc,
    oip3_dbm,
    peak_envelope_dbm,
    power_dbm,
    rated_output_dbm,
    read_key_values,
    read_wrdata,
    record_delta_db,
    record_mean_rms,
    record_minimum,
    settling_time,
    sideband_dbc,
    tone_amplitude,
    window_mean,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "post.py"
TWO_PI = 2 * np.pi


def uneven_grid(stop, smallest, largest, breaks=(), seed=1):
    """Random time steps like an adaptive simulator, hitting every break exactly."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.unique(np.concatenate((time, [stop], breaks)))


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="%.10e", header=" " + header, comments="")


def run_post(bench, run_dir, vdd_logic="1.2"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD_LOGIC", None)
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    else:
        environment.pop("SIGNOFF_DIR", None)
    if vdd_logic is not None:
        environment["SIGNOFF_VDD_LOGIC"] = vdd_logic
    return subprocess.run(
        [sys.executable, str(POST), bench],
        capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values.setdefault(name, []).append(float(number))
    return values


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr, result.stderr


# Single-bin spectrum

def test_tone_amplitude_phase_and_dc():
    time = uneven_grid(14e-9, 2e-12, 12e-12)
    wave = (0.3 * np.cos(TWO_PI * 900e6 * time + 0.7)
            + 0.1 * np.sin(TWO_PI * 1.8e9 * time)
            + 0.05)
    start = 3.3e-9
    fundamental = tone_amplitude(time, wave, 900e6, start, 10e-9)
    assert abs(fundamental) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(fundamental) == pytest.approx(0.7, abs=2e-3)
    second = tone_amplitude(time, wave, 1.8e9, start, 10e-9)
    assert abs(second) == pytest.approx(0.1, rel=2e-3)
    assert np.angle(second) == pytest.approx(-np.pi / 2, abs=5e-3)
    assert tone_amplitude(time, wave, 0.0, start, 10e-9).real == pytest.approx(0.05, abs=1e-5)
    assert abs(tone_amplitude(time, wave, 500e6, start, 10e-9)) < 1e-4


def test_tone_needs_a_bin_and_a_window_inside_the_data():
    time = uneven_grid(12e-9, 2e-12, 12e-12)
    wave = np.cos(TWO_PI * 900e6 * time)
    with pytest.raises(MeasurementError, match="not on a bin"):
        tone_amplitude(time, wave, 905e6, 1e-9, 10e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(time, wave, 900e6, 3e-9, 10e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(time, wave, 900e6, -1e-9, 10e-9)


def test_tone_rejects_a_coarse_record():
    time = np.linspace(0, 10e-9, 20)
    with pytest.raises(MeasurementError, match="samples in the record"):
        tone_amplitude(time, np.cos(TWO_PI * 900e6 * time), 900e6, 0.0, 10e-9)


def test_power_dbm():
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(-1j * math.sqrt(0.1), 50.0) == pytest.approx(0.0, abs=1e-9)
    assert power_dbm(1.0, 200.0) == pytest.approx(10.0 - 10 * math.log10(4), abs=1e-9)
    with pytest.raises(MeasurementError):
        power_dbm(0.0, 50.0)


# Compression

def test_compression_point_piecewise_linear():
    levels = np.arange(-30.0, 1.0, 4.0)
    gain = np.where(levels < -10, 20.0, 20.0 - 0.5 * (levels + 10))
    shuffled = np.array([3, 0, 7, 5, 1, 6, 2, 4])
    point = compression_point(levels[shuffled], (levels + gain)[shuffled])
    assert point.gain_db == pytest.approx(20.0, abs=1e-12)
    assert point.input_dbm == pytest.approx(-8.0, abs=1e-9)
    assert point.output_dbm == pytest.approx(11.0, abs=1e-9)


def tanh_point(saturation, gain_db):
    """Exact 1 dB point of an output amplitude saturation * tanh(linear / saturation)."""
    low, high = 1e-3, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 10 ** -0.05:
            low = middle
        else:
            high = middle
    return dbm(saturation * math.tanh(low)), dbm(saturation * low) - gain_db


def tanh_sweep(levels, saturation, gain_db):
    linear = np.sqrt(2 * 50 * 1e-3 * 10 ** ((levels + gain_db) / 10))
    return saturation * np.tanh(linear / saturation)


def test_compression_point_tanh():
    levels = np.concatenate(([-40.0], np.arange(-12.0, 3.0, 1.0)))
    output = [dbm(amplitude) for amplitude in tanh_sweep(levels, 1.865, 15.0)]
    point = compression_point(levels, output)
    expected_output, expected_input = tanh_point(1.865, 15.0)
    assert point.output_dbm == pytest.approx(expected_output, abs=0.02)
    assert point.input_dbm == pytest.approx(expected_input, abs=0.02)
    assert point.gain_db == pytest.approx(15.0, abs=1e-3)


def test_compression_point_takes_first_crossing_after_expansion():
    levels = np.array([-20.0, -10.0, -5.0, 0.0, 5.0])
    gain = np.array([10.0, 10.5, 9.5, 8.5, 7.0])
    point = compression_point(levels, levels + gain)
    assert point.input_dbm == pytest.approx(-5.0 + 5.0 * 0.5, abs=1e-9)
    assert point.output_dbm == pytest.approx(point.input_dbm + 9.0, abs=1e-9)


def test_compression_point_missing_fails():
    levels = np.arange(-20.0, 0.0, 2.0)
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        compression_point(levels, levels + 15.0 - 0.05 * (levels + 20))
    with pytest.raises(MeasurementError):
        compression_point([-10.0], [5.0])
    with pytest.raises(MeasurementError, match="share one input"):
        compression_point([-10.0, -10.0, 0.0], [5.0, 5.0, 10.0])


# Intercept and sidebands

@pytest.mark.parametrize("tones, expected", [
    ((-10.0, -12.0, -70.0, -70.0), (-10.0 + 30.0, -12.0 + 29.0)),
    ((-12.0, -10.0, -70.0, -70.0), (-12.0 + 29.0, -10.0 + 30.0)),
    ((-10.0, -10.0, -66.0, -72.0), (-10.0 + 28.0, -10.0 + 31.0)),
    ((-10.0, -10.0, -72.0, -66.0), (-10.0 + 31.0, -10.0 + 28.0)),
])
def test_oip3_takes_worse_side(tones, expected):
    assert oip3_dbm(*tones) == pytest.approx(min(expected), abs=1e-12)


def test_im3_dbc_takes_worse_side():
    assert im3_dbc(-10.0, -12.0, -70.0, -70.0) == pytest.approx(-58.0, abs=1e-12)
    assert im3_dbc(-12.0, -10.0, -70.0, -70.0) == pytest.approx(-58.0, abs=1e-12)
    assert im3_dbc(-10.0, -10.0, -66.0, -72.0) == pytest.approx(-56.0, abs=1e-12)
    assert im3_dbc(-10.0, -10.0, -72.0, -66.0) == pytest.approx(-56.0, abs=1e-12)


def test_sideband_from_am_carrier():
    time = uneven_grid(110e-9, 4e-12, 20e-12)
    depth = 0.02
    wave = 0.3 * (1 + depth * np.cos(TWO_PI * 10e6 * time)) * np.cos(TWO_PI * 900e6 * time)
    powers = [dbm(abs(tone_amplitude(time, wave, frequency, 10e-9, 100e-9)))
              for frequency in (900e6, 890e6, 910e6)]
    assert sideband_dbc(*powers) == pytest.approx(20 * math.log10(depth / 2), abs=0.02)


def test_sideband_takes_worse_side():
    assert sideband_dbc(0.0, -40.0, -46.0) == -40.0
    assert sideband_dbc(0.0, -46.0, -40.0) == -40.0
    assert sideband_dbc(3.0, -46.0, -40.0) == -43.0


# Envelope, settling and edges

def test_envelope_of_exponential_approach():
    tau = 40e-9
    time = uneven_grid(400e-9, 5e-12, 20e-12, breaks=[50e-9])
    amplitude = np.where(time > 50e-9, 0.2 * (1 - np.exp(-(time - 50e-9) / tau)), 0.0)
    wave = amplitude * np.cos(TWO_PI * 900e6 * time + 0.4)
    centres, values = envelope(time, wave, 900e6, 9)
    assert centres[0] == pytest.approx(5e-9, rel=1e-9)
    assert centres[1] - centres[0] == pytest.approx(1 / 900e6, rel=1e-9)
    probe = np.argmin(np.abs(centres - 150e-9))
    expected = 0.2 * (1 - np.exp(-(centres[probe] - 50e-9) / tau))
    assert values[probe] == pytest.approx(expected, rel=2e-3)
    assert values[np.argmin(np.abs(centres - 30e-9))] < 1e-4


def test_settling_time_from_below():
    tau = 50e-9
    times = np.linspace(0, 1e-6, 2001)
    values = 0.5 * (1 - np.exp(-np.maximum(times - 100e-9, 0) / tau))
    final = window_mean(times, values, 950e-9, 1e-6)
    expected = tau * math.log(1 / (1 - 10 ** -0.025))
    assert settling_time(times, values, 100e-9, final, 0.5) == pytest.approx(expected, abs=0.2e-9)


def test_settling_time_from_above():
    tau = 50e-9
    times = np.linspace(0, 1e-6, 2001)
    values = 0.5 * (1 + np.exp(-times / tau))
    expected = tau * math.log(1 / (10 ** 0.025 - 1)) - 20e-9
    assert settling_time(times, values, 20e-9, 0.5, 0.5) == pytest.approx(expected, abs=0.2e-9)


def test_settling_time_takes_last_entry_after_ringing():
    times = np.linspace(0, 1e-6, 10001)
    values = 0.5 * (1 - np.exp(-times / 20e-9))
    values = values + 0.05 * np.exp(-((times - 400e-9) / 30e-9) ** 2)
    first_entry = 20e-9 * math.log(1 / (1 - 10 ** -0.025))
    settled = settling_time(times, values, 0.0, 0.5, 0.5)
    assert first_entry < 100e-9
    high = 0.5 * 10 ** 0.025
    expected = 400e-9 + 30e-9 * math.sqrt(math.log(0.05 / (high - 0.5)))
    assert settled == pytest.approx(expected, abs=0.2e-9)


def test_settling_time_never_settling_fails():
    times = np.linspace(0, 1e-6, 2001)
    values = 0.5 * (1 + 0.2 * np.cos(TWO_PI * 20e6 * times))
    with pytest.raises(MeasurementError, match="outside"):
        settling_time(times, values, 0.0, 0.5, 0.5)
    with pytest.raises(MeasurementError):
        settling_time(times, values, 2e-6, 0.5, 0.5)
    with pytest.raises(MeasurementError):
        window_mean(times, values, 2e-6, 3e-6)


def logic_pulse(time, rise, fall, high=1.2, edge=100e-12):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return high * (up - down)


def test_crossing_time_rising_and_falling():
    time = uneven_grid(60e-9, 7e-12, 33e-12, seed=3)
    pulse = logic_pulse(time, 10e-9, 30e-9)
    assert crossing_time(time, pulse, 0.6, "rising") == pytest.approx(10.05e-9, abs=1e-15)
    assert crossing_time(time, pulse, 0.6, "falling") == pytest.approx(30.05e-9, abs=1e-15)
    assert crossing_time(time, pulse, 0.3, "falling") == pytest.approx(30.075e-9, abs=1e-15)
    inverted = 1.2 - pulse
    assert crossing_time(time, inverted, 0.6, "falling") == pytest.approx(10.05e-9, abs=1e-15)
    assert crossing_time(time, inverted, 0.6, "rising", after=20e-9) == pytest.approx(30.05e-9, abs=1e-15)


def test_crossing_time_missing_edge_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing_time(time, logic_pulse(time, 2e-9, 20e-9), 0.6, "falling")
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(time, logic_pulse(time, 2e-9, 20e-9), 0.6, "rising", after=5e-9)
    with pytest.raises(MeasurementError):
        crossing_time(time, time, 0.6, "up")


# File readers

def test_read_wrdata_good_case():
    wave = read_wrdata(CASES / "wrdata_good.txt", ["v(load)"])
    assert list(wave) == ["time", "v(load)"]
    assert wave["time"][1] == pytest.approx(1e-13, rel=1e-12)
    assert wave["v(load)"][2] == pytest.approx(5.65486557e-04, rel=1e-12)


@pytest.mark.parametrize("case, words", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "0 data rows"),
    ("wrdata_garbled.txt", "line 3: cannot parse"),
    ("wrdata_short_row.txt", "line 3 has 1 fields"),
    ("wrdata_missing_column.txt", "missing column v(load)"),
    ("wrdata_backwards.txt", "time goes backwards"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_absent.txt", "file not found"),
])
def test_read_wrdata_bad_cases(case, words):
    with pytest.raises(MeasurementError, match=words.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(CASES / case, ["v(load)"])


def test_read_wrdata_frequency_scale(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency response\n 3e8 17.5\n 3.2e8 17.4\n")
    wave = read_wrdata(path, ["response"], scale="frequency")
    assert list(wave) == ["frequency", "response"]
    assert wave["response"][1] == pytest.approx(17.4)
    with pytest.raises(MeasurementError, match="expected time"):
        read_wrdata(path, ["response"])
    path.write_text(" frequency response\n 3.2e8 17.5\n 3e8 17.4\n")
    with pytest.raises(MeasurementError, match="frequency goes backwards"):
        read_wrdata(path, ["response"], scale="frequency")


def test_read_key_values(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("t0 2e-07\n\nt4 6e-07\n")
    assert read_key_values(path) == {"t0": 2e-07, "t4": 6e-07}
    for text, words in (("t0 2e-07 x\n", "expected"), ("t0 abc\n", "cannot parse"),
                        ("t0 1\nt0 2\n", "repeated")):
        path.write_text(text)
        with pytest.raises(MeasurementError, match=words):
            read_key_values(path)


def test_read_wrdata_of_ngspice(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(
        "* wrdata format\n"
        "v1 in 0 sin(0 1 900meg)\n"
        "r1 in load 50\n"
        "r2 load 0 50\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10p 12n\n"
        "wrdata divider.txt v(load)\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    wave = read_wrdata(tmp_path / "divider.txt", ["v(load)"])
    time = wave["time"]
    amplitude = tone_amplitude(time, wave["v(load)"], 900e6, time[-1] - 10e-9, 10e-9)
    assert abs(amplitude) == pytest.approx(0.5, rel=2e-3)


# post.py p1db

P1DB_GATES = [
    f"v(xfix.xdut.xpath{path}.{net})"
    for path in (1, 2)
    for net in ("vc", "xcore.cg1", "xcore.cg2", "xcore.cg3", "xcore.cg4")
]
P1DB_LV_DRAINS = [
    "v(xfix.xdut.xpath1.xcore.xgm_xcell15_midp)",
    "v(xfix.xdut.xpath1.xcore.xgm_xcell15_midn)",
]
SUPPLY_VSS = "i(l.xfix.xpkg.lvss)"
SUPPLY_DRAINS = ["i(l.xfix.xpkg.loutp)", "i(l.xfix.xpkg.loutn)"]


def drain_swing(level_dbm):
    return 0.6 + 0.03 * (level_dbm + 40)


def write_p1db(run_dir, levels, saturation, gain_db, outn_worse=True):
    amplitudes = tanh_sweep(np.array(list(levels.values())), saturation, gain_db)
    (run_dir / "p1db_levels.txt").write_text(
        "".join(f"{key} {level}\n" for key, level in levels.items()))
    for (key, level), amplitude in zip(levels.items(), amplitudes):
        time = uneven_grid(13e-9, 3e-12, 15e-12, seed=int(key) + 10)
        carrier = np.cos(TWO_PI * 900e6 * time + 0.1 * int(key))
        wave = amplitude * (carrier + 0.1 * np.cos(TWO_PI * 2.7e9 * time))
        wave = np.where(time < 3e-9, 3 * wave, wave)

        # drains swing in antiphase about 2.5 V; path 1 gates at 1.65 V, path 2 gates at 0
        swing = drain_swing(level)
        columns = {"time": time, "v(load)": wave,
                   "v(outp)": 2.5 + swing * carrier, "v(outn)": 2.5 - swing * carrier}
        for name in P1DB_GATES:
            columns[name] = np.full_like(time, 1.65 if "xpath1" in name else 0.0)
        columns[P1DB_LV_DRAINS[0]] = 0.6 - 0.1 * swing * carrier
        columns[P1DB_LV_DRAINS[1]] = 0.6 + 0.1 * swing * carrier

        # die vss returns 24 mA plus a carrier; outn carries the larger carrier of the drains
        drains = (5e-3, 6e-3) if outn_worse else (6e-3, 5e-3)
        columns[SUPPLY_VSS] = -(24e-3 + 2e-3 * swing * carrier)
        columns[SUPPLY_DRAINS[0]] = 12e-3 + drains[0] * swing * carrier
        columns[SUPPLY_DRAINS[1]] = 12e-3 - drains[1] * swing * carrier
        write_wrdata(run_dir / f"p1db_{key}.txt", columns)


def test_post_p1db(tmp_path):
    levels = dict(zip("01234567", [-40.0, -10.0, -7.0, -5.0, -4.0, -3.0, -2.0, -1.0]))
    write_p1db(tmp_path, levels, 1.865, 15.0)
    values = figures(run_post("p1db", tmp_path))
    expected_output, expected_input = tanh_point(1.865, 15.0)
    assert values["p1db_dbm"] == [pytest.approx(expected_output, abs=0.03)]
    assert values["gain_db"] == [pytest.approx(15.0, abs=0.01)]

    # stress against the grounded gates of path 2, at the P1dB drive
    swing = drain_swing(expected_input)
    assert values["vdg_peak_v"] == [pytest.approx(2.5 + swing, abs=0.01)]
    assert values["vdg_rms_v"] == [pytest.approx(math.sqrt(2.5**2 + swing**2 / 2), abs=0.01)]
    assert values["lv_drain_min_v"] == [pytest.approx(0.6 - 0.1 * swing, abs=0.002)]

    # 3.6 V is crossed between -40 and -10 dBm, interpolated in output amplitude
    low, high = tanh_sweep(np.array([-40.0, -10.0]), 1.865, 15.0)
    fraction = (3.6 - 2.5 - drain_swing(-40)) / (drain_swing(-10) - drain_swing(-40))
    expected = 20 * math.log10(math.sqrt(2 * 50 * 1e-3) ** -1 * (low + fraction * (high - low)))
    assert values["vdg_rated_pout_dbm"] == [pytest.approx(expected, abs=0.01)]

    # bus currents, every level and at the P1dB drive
    swings = drain_swing(np.array(list(levels.values())))
    assert values["vss_avg_ma"] == pytest.approx([24.0] * len(levels), abs=0.01)
    assert values["vss_rms_ma"] == pytest.approx(np.sqrt(24.0**2 + (2 * swings) ** 2 / 2), abs=0.01)
    assert values["drain_avg_ma"] == pytest.approx([12.0] * len(levels), abs=0.01)
    assert values["drain_rms_ma"] == pytest.approx(np.sqrt(12.0**2 + (6 * swings) ** 2 / 2), abs=0.01)
    assert values["vss_rms_p1db_ma"] == [pytest.approx(math.sqrt(24.0**2 + 2 * swing**2), abs=0.02)]
    assert values["drain_rms_p1db_ma"] == [pytest.approx(math.sqrt(12.0**2 + 18 * swing**2), abs=0.02)]


@pytest.mark.parametrize("outn_worse", [True, False])
def test_post_p1db_takes_the_worse_drain(tmp_path, outn_worse):
    levels = dict(zip("0123", [-40.0, -5.0, -3.0, -1.0]))
    write_p1db(tmp_path, levels, 1.865, 15.0, outn_worse)
    values = figures(run_post("p1db", tmp_path))
    swings = drain_swing(np.array(list(levels.values())))
    assert values["drain_avg_ma"] == pytest.approx([12.0] * 4, abs=0.01)
    assert values["drain_rms_ma"] == pytest.approx(np.sqrt(12.0**2 + (6 * swings) ** 2 / 2), abs=0.01)


def test_post_p1db_missing_supply_column_fails(tmp_path):
    write_p1db(tmp_path, {"0": -40.0, "1": -3.0, "2": -1.0}, 1.865, 15.0)
    wave = read_wrdata(tmp_path / "p1db_2.txt", ["v(load)", "v(outp)", "v(outn)", *P1DB_GATES,
                                                   *P1DB_LV_DRAINS, *SUPPLY_DRAINS])
    write_wrdata(tmp_path / "p1db_2.txt", wave)
    assert_fails(run_post("p1db", tmp_path), SUPPLY_VSS)


def write_stress(run_dir, codes=(3, 4), drives=(-20.0, -14.0, -10.0, -6.0)):
    """Two carriers at the load, path 2 a quarter of path 1's amplitude lower at code 3.

    The worst drain-gate peak is 2.75 V plus the summed load amplitude.
    """
    lines = []
    index = 0
    for code in codes:
        for drive in drives:
            key = f"code{code}_{index}"
            lines.append(f"{key} {drive}\n")
            time = uneven_grid(31e-9, 3e-12, 12e-12, seed=index + 30)
            first = 0.1 * 10 ** ((drive + 20) / 20)
            second = first * (0.75 if code == 3 else 1.0)
            load = first * np.cos(TWO_PI * 900e6 * time) + second * np.cos(TWO_PI * 800e6 * time + 0.3)
            drain = (first + second) * np.cos(TWO_PI * 900e6 * time)
            columns = {"time": time, "v(load)": load, "v(outp)": 2.75 + drain, "v(outn)": 2.75 - drain}
            for name in P1DB_GATES:
                columns[name] = np.full_like(time, 1.8 if "xpath1" in name else 0.0)
            columns[SUPPLY_VSS] = -(48e-3 + 1e-3 * code) * np.ones_like(time)
            columns[SUPPLY_DRAINS[0]] = 24e-3 * np.ones_like(time)
            columns[SUPPLY_DRAINS[1]] = 24e-3 * np.ones_like(time)
            write_wrdata(run_dir / f"stress_{key}.txt", columns)
            index += 1
    (run_dir / "stress_levels.txt").write_text("".join(lines))


def stress_pep_dbm(drive, code):
    first = 0.1 * 10 ** ((drive + 20) / 20)
    second = first * (0.75 if code == 3 else 1.0)
    return 10 * math.log10((first + second) ** 2 / (2 * 50) / 1e-3)


def test_post_stress(tmp_path):
    write_stress(tmp_path)
    values = figures(run_post("stress", tmp_path))

    # the peak reaches 3.6 V where the summed load amplitude is 0.85 V
    assert values["pep_at_rating_dbm"] == [pytest.approx(10 * math.log10(0.85**2 / 100 / 1e-3), abs=0.01)]
    # at the rated 8 dBm, the summed amplitude is sqrt(2 * 50 * 10^0.8 mW)
    rated = math.sqrt(100 * 1e-3 * 10 ** 0.8)
    assert values["vdg_peak_rated_v"] == [pytest.approx(2.75 + rated, abs=0.005)]
    assert values["pep_code3_dbm"] == pytest.approx([stress_pep_dbm(d, 3) for d in (-20, -14, -10, -6)], abs=0.01)
    assert values["vss_avg_rated_ma"] == [pytest.approx(52.0, abs=0.01)]
    assert values["vss_rms_rated_ma"] == [pytest.approx(52.0, abs=0.01)]
    assert values["pep_top_dbm"] == [pytest.approx(stress_pep_dbm(-6.0, 4), abs=0.01)]


def test_post_stress_rating_outside_the_sweep_fails(tmp_path):
    write_stress(tmp_path, drives=(-20.0, -16.0))
    assert_fails(run_post("stress", tmp_path), "outside the sweep")


def test_post_stress_needs_both_codes(tmp_path):
    write_stress(tmp_path, codes=(3,))
    assert_fails(run_post("stress", tmp_path), "code 4")


def test_post_stress_garbled_level_name_fails(tmp_path):
    write_stress(tmp_path)
    text = (tmp_path / "stress_levels.txt").read_text().replace("code4_4", "code9_4")
    (tmp_path / "stress_levels.txt").write_text(text)
    assert_fails(run_post("stress", tmp_path), "code9_4")


def test_post_p1db_stress_under_the_rating(tmp_path, monkeypatch):
    levels = dict(zip("0123", [-40.0, -5.0, -3.0, -1.0]))
    write_p1db(tmp_path, levels, 1.865, 15.0)
    for key in levels:
        path = tmp_path / f"p1db_{key}.txt"
        wave = read_wrdata(path, ["v(load)", "v(outp)", "v(outn)", *P1DB_GATES, *P1DB_LV_DRAINS,
                                  SUPPLY_VSS, *SUPPLY_DRAINS])
        wave["v(outp)"] = 2.5 + (wave["v(outp)"] - 2.5) / 10
        wave["v(outn)"] = 2.5 + (wave["v(outn)"] - 2.5) / 10
        write_wrdata(path, wave)
    result = run_post("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if " = " not in line]
    assert len(notes) == 1 and notes[0].startswith("vdg_rated_pout_dbm not reached")
    assert "vdg_rated_pout_dbm =" not in result.stdout
    assert "p1db_dbm =" in result.stdout


def test_post_p1db_missing_gate_column_fails(tmp_path):
    write_p1db(tmp_path, {"0": -40.0, "1": -3.0}, 1.865, 15.0)
    lines = (tmp_path / "p1db_1.txt").read_text().splitlines()
    header = lines[0].split()
    drop = header.index(P1DB_GATES[-1])
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines]
    (tmp_path / "p1db_1.txt").write_text("\n".join(rows) + "\n")
    assert_fails(run_post("p1db", tmp_path), P1DB_GATES[-1])


def test_post_p1db_without_compression_fails(tmp_path):
    write_p1db(tmp_path, {"0": -40.0, "1": -30.0, "2": -25.0}, 1.865, 15.0)
    assert_fails(run_post("p1db", tmp_path), "no 1 dB compression")


def test_post_p1db_missing_level_file_fails(tmp_path):
    write_p1db(tmp_path, {"0": -40.0, "1": -3.0}, 1.865, 15.0)
    with open(tmp_path / "p1db_levels.txt", "a") as levels:
        levels.write("2 -1.0\n")
    assert_fails(run_post("p1db", tmp_path), "p1db_2.txt: file not found")


def test_post_p1db_garbled_levels_fail(tmp_path):
    write_p1db(tmp_path, {"0": -40.0, "1": -3.0}, 1.865, 15.0)
    (tmp_path / "p1db_levels.txt").write_text("0 -40.0\n1 -3,0\n")
    assert_fails(run_post("p1db", tmp_path), "cannot parse number")


# post.py oip3

def cubic_two_tone(lower_amplitude, upper_amplitude, linear, cubic):
    """Tone and product amplitudes of linear * x - cubic * x**3 driven by two tones."""
    a, b = lower_amplitude, upper_amplitude
    return (linear * a - cubic * (0.75 * a**3 + 1.5 * a * b**2),
            linear * b - cubic * (0.75 * b**3 + 1.5 * b * a**2),
            0.75 * cubic * a**2 * b,
            0.75 * cubic * a * b**2)


def write_oip3(run_dir, lower_amplitude, upper_amplitude, linear, cubic, stop=0.37e-6):
    time = uneven_grid(stop, 2e-12, 10e-12, seed=7)
    ramp = np.clip(time / 50e-9, 0, 1)
    drive = ramp * (lower_amplitude * np.cos(TWO_PI * 696e6 * time + 0.3)
                    + upper_amplitude * np.cos(TWO_PI * 702e6 * time - 1.2))
    write_wrdata(run_dir / "oip3.txt",
                 {"time": time, "v(load)": linear * drive - cubic * drive**3})


def test_post_oip3_matches_theory(tmp_path):
    linear, cubic = 10.0, 4 * 10.0 / (3 * 0.1)
    write_oip3(tmp_path, 0.01, 0.01, linear, cubic)
    values = figures(run_post("oip3", tmp_path))
    assert values["oip3_dbm"] == [pytest.approx(20.0, abs=0.1)]
    tone, _, product, _ = cubic_two_tone(0.01, 0.01, linear, cubic)
    assert values["tone_dbm"] == [pytest.approx(dbm(tone), abs=0.02)]
    assert values["im3_dbc"] == [pytest.approx(dbm(product) - dbm(tone), abs=0.02)]


@pytest.mark.parametrize("amplitudes, worse", [((0.006, 0.012), "lower"), ((0.012, 0.006), "upper")])
def test_post_oip3_unequal_tones(tmp_path, amplitudes, worse):
    linear, cubic = 10.0, 4 * 10.0 / (3 * 0.1)
    write_oip3(tmp_path, *amplitudes, linear, cubic)
    values = figures(run_post("oip3", tmp_path))
    lower_tone, upper_tone, lower_im3, upper_im3 = map(dbm, cubic_two_tone(*amplitudes, linear, cubic))
    lower = lower_tone + (lower_tone - lower_im3) / 2
    upper = upper_tone + (upper_tone - upper_im3) / 2
    assert (lower < upper) == (worse == "lower")
    assert abs(lower - upper) > 2.0
    assert values["oip3_dbm"] == [pytest.approx(min(lower, upper), abs=0.02)]
    assert values["tone_dbm"] == [pytest.approx(min(lower_tone, upper_tone), abs=0.02)]
    expected_im3 = max(lower_im3 - lower_tone, upper_im3 - upper_tone)
    assert values["im3_dbc"] == [pytest.approx(expected_im3, abs=0.02)]


def test_post_oip3_short_record_fails(tmp_path):
    write_oip3(tmp_path, 0.01, 0.01, 10.0, 100.0, stop=0.15e-6)
    assert_fails(run_post("oip3", tmp_path), "outside the data")


@pytest.mark.parametrize("case, words", [
    ("wrdata_empty.txt", "file is empty"),
    ("wrdata_garbled.txt", "cannot parse"),
    ("wrdata_missing_column.txt", "missing column v(load)"),
    ("wrdata_short_row.txt", "fields"),
])
def test_post_oip3_bad_file_fails(tmp_path, case, words):
    shutil.copy(CASES / case, tmp_path / "oip3.txt")
    assert_fails(run_post("oip3", tmp_path), words)


def test_post_missing_file_fails(tmp_path):
    assert_fails(run_post("oip3", tmp_path), "oip3.txt: file not found")


def test_post_needs_run_folder_and_known_bench(tmp_path):
    assert_fails(run_post("oip3", None), "SIGNOFF_DIR is not set")
    assert_fails(run_post("oip3", tmp_path / "nowhere"), "does not exist")
    assert_fails(run_post("gain", tmp_path), "usage")


# post.py ripple

def write_ripple(path, records):
    """Records of (carrier V, lower dBc, upper dBc), each 100 ns, ending at 250 ns."""
    edges = [0.0, 50e-9, 150e-9, 250e-9]
    time = uneven_grid(250e-9, 4e-12, 20e-12, breaks=edges, seed=len(path.name))
    wave = np.zeros_like(time)
    for (carrier, lower, upper), first, last in zip(records, edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        part = time[inside]
        wave[inside] = carrier * (np.cos(TWO_PI * 900e6 * part)
                                  + 10 ** (lower / 20) * np.cos(TWO_PI * 890e6 * part + 1.0)
                                  + 10 ** (upper / 20) * np.cos(TWO_PI * 910e6 * part - 0.5))
    write_wrdata(path, {"time": time, "v(load)": wave})


def test_post_ripple(tmp_path):
    write_ripple(tmp_path / "ripple_rf.txt",
                 [(0.3, -20.0, -20.0), (0.3, -40.0, -46.0), (0.33, -52.0, -43.0)])
    write_ripple(tmp_path / "ripple_logic.txt",
                 [(0.3, -20.0, -20.0), (0.3, -58.0, -64.0), (0.3, -61.0, -54.0)])
    values = figures(run_post("ripple", tmp_path))
    assert values["rf_sideband_dbc"] == [pytest.approx(-40.0, abs=0.05)]
    assert values["logic_sideband_dbc"] == [pytest.approx(-54.0, abs=0.05)]
    assert values["carrier_dbm"] == [pytest.approx(dbm(0.33), abs=0.02)]
    # worst sidebands -40 then -43 dBc, and -58 then -54 dBc, each with the -70 dBc floor
    floor = 10 ** (-70 / 20)
    rf_delta = 20 * math.log10((10 ** (-40 / 20) + floor) / (10 ** (-43 / 20) + floor))
    logic_delta = 20 * math.log10((10 ** (-54 / 20) + floor) / (10 ** (-58 / 20) + floor))
    assert values["rf_record_delta_db"] == [pytest.approx(rf_delta, abs=0.05)]
    assert values["logic_record_delta_db"] == [pytest.approx(logic_delta, abs=0.05)]


def test_post_ripple_missing_logic_file_fails(tmp_path):
    write_ripple(tmp_path / "ripple_rf.txt",
                 [(0.3, -20.0, -20.0), (0.3, -40.0, -46.0), (0.33, -52.0, -43.0)])
    assert_fails(run_post("ripple", tmp_path), "ripple_logic.txt: file not found")


# post.py wakeup

def write_wakeup(path, release, tau, stop=1e-6):
    time = uneven_grid(stop, 5e-12, 25e-12, breaks=[release], seed=11)
    pd = logic_pulse(time, 20e-9, release - 50e-12)
    amplitude = np.where(time > release, 0.3 * (1 - np.exp(-(time - release) / tau)), 0.0)
    load = amplitude * np.cos(TWO_PI * 900e6 * time + 2.0)
    write_wrdata(path, {"time": time, "v(load)": load, "v(xfix.pd1_buf)": pd})


def test_post_wakeup(tmp_path):
    write_wakeup(tmp_path / "wakeup.txt", 100e-9, 60e-9)
    values = figures(run_post("wakeup", tmp_path))
    expected = 60e-9 * math.log(1 / (1 - 10 ** -0.025))
    assert values["wake_us"] == [pytest.approx(expected * 1e6, abs=1e-3)]


def test_post_wakeup_needs_logic_supply(tmp_path):
    write_wakeup(tmp_path / "wakeup.txt", 100e-9, 60e-9)
    assert_fails(run_post("wakeup", tmp_path, vdd_logic=None), "SIGNOFF_VDD_LOGIC is not set")
    assert_fails(run_post("wakeup", tmp_path, vdd_logic="high"), "not a number")


def test_post_wakeup_missing_pd_column_fails(tmp_path):
    time = uneven_grid(200e-9, 5e-12, 25e-12)
    write_wrdata(tmp_path / "wakeup.txt", {"time": time, "v(load)": np.cos(TWO_PI * 900e6 * time)})
    assert_fails(run_post("wakeup", tmp_path), "missing column v(xfix.pd1_buf)")


# post.py whole

def decay(time, start, tau, high=1.65):
    return np.where(time < start, high, high * np.exp(-np.maximum(time - start, 0) / tau))


STEPS = [300e-9, 350e-9, 400e-9, 450e-9]
PATH1_GAINS = [0.5, 1.0, 2.0, 4.0, 8.0]
PATH2_GAINS = [0.4, 0.8, 1.6, 3.2, 6.0]
STEP_TAU = {1: 10e-9, 2: 20e-9}


def walked_gain(time, gains, tau):
    wake = np.where(time > 100e-9, 1 - np.exp(-np.maximum(time - 100e-9, 0) / 10e-9), 0.0)
    gain = gains[0] * wake
    for step, before, after in zip(STEPS, gains[:-1], gains[1:]):
        gain = gain + (after - before) * np.where(
            time > step, 1 - np.exp(-np.maximum(time - step, 0) / tau), 0.0)
    return gain


def vc_walk(time):
    vc = np.where(time > 100e-9, 1.65 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / 10e-9)), 0.0)
    dips = [(250e-9, 40e-3, 5e-9)] + [(step, 5e-3, 10e-9) for step in STEPS[:-1]]
    dips += [(STEPS[-1], 30e-3, 100e-9), (605e-9, 50e-3, 2e-9)]
    for start, depth, tau in dips:
        vc = vc - depth * np.where(time >= start, np.exp(-np.maximum(time - start, 0) / tau), 0.0)
    return vc


ENTRY_TAU = {1: 8e-9, 2: 12e-9}


def write_whole(run_dir, entry_tau=ENTRY_TAU, vc=None):
    time = uneven_grid(630e-9, 4e-12, 20e-12, breaks=[5e-9, 100e-9, 250e-9, 605e-9, *STEPS], seed=5)
    in1 = 0.1 * np.cos(TWO_PI * 500e6 * time + 0.3)
    in2 = 0.05 * np.cos(TWO_PI * 900e6 * time - 1.1)
    out = walked_gain(time, PATH1_GAINS, STEP_TAU[1]) * in1 + walked_gain(time, PATH2_GAINS, STEP_TAU[2]) * in2

    # both paths running at the start, pd from 5 ns until the wake-up at 100 ns
    pd = logic_pulse(time, 5e-9, 100e-9)
    entry = {path: np.where(time < 100e-9, decay(time, 5e-9, tau), 0.0) for path, tau in entry_tau.items()}
    write_wrdata(run_dir / "whole.txt", {
        "time": time, "v(outp,outn)": out, "v(in1p,in1n)": in1, "v(in2p,in2n)": in2,
        "v(en)": logic_pulse(time, 50e-9, 1.0), "v(pd1)": pd, "v(pd2)": pd,
        "v(xdut.xpath1.vc)": entry[1] + np.where(time >= 100e-9, vc_walk(time), 0.0),
        "v(xdut.xpath2.vc)": entry[2] + (vc_walk if vc is None else vc)(time)})
    (run_dir / "whole_times.txt").write_text("t0 2e-07\nt4 6e-07\nwalk 2.9e-07\n")


def test_post_whole(tmp_path):
    write_whole(tmp_path)
    values = figures(run_post("whole", tmp_path))
    assert values["gain_db"] == [pytest.approx(20 * math.log10(6.0), abs=0.01)]
    assert values["range_db"] == [pytest.approx(20 * math.log10(16.0), abs=0.01),
                                  pytest.approx(20 * math.log10(15.0), abs=0.01)]
    assert values["vc_dip_mv"] == [pytest.approx(30.0 + 5.0 * math.exp(-5) - 40.0 * math.exp(-8), abs=0.005)]

    # last entry into 0.5 dB of the 900 MHz carrier at t4, from the en edge
    final = walked_gain(np.array([605e-9]), PATH2_GAINS, STEP_TAU[2])[0]
    early, late = STEPS[-1], 600e-9
    for _ in range(100):
        middle = (early + late) / 2
        if walked_gain(np.array([middle]), PATH2_GAINS, STEP_TAU[2])[0] < final * 10 ** -0.025:
            early = middle
        else:
            late = middle
    assert values["target_us"] == [pytest.approx((early - 50.05e-9) * 1e6, abs=1e-3)]
    assert values["pd_entry_us"] == [pytest.approx((12e-9 * math.log(16.5) - 0.05e-9) * 1e6, abs=1e-5)]


def test_post_whole_dip_while_vc_still_rises(tmp_path):
    # 80 mV still to come at the walk start with a 150 ns time constant
    def rising(time):
        return vc_walk(time) - 80e-3 * np.where(time > 100e-9, np.exp(-np.maximum(time - 100e-9, 0) / 150e-9), 1.0)

    write_whole(tmp_path, vc=rising)
    values = figures(run_post("whole", tmp_path))
    dense = np.linspace(290e-9, 600e-9, 310001)
    expected = (rising(np.array([600e-9]))[0] - rising(dense).min()) * 1e3
    assert expected > 20.0
    assert values["vc_dip_mv"] == [pytest.approx(expected, abs=0.05)]


def test_post_whole_entry_takes_slower_path(tmp_path):
    write_whole(tmp_path, {1: 12e-9, 2: 8e-9})
    values = figures(run_post("whole", tmp_path))
    assert values["pd_entry_us"] == [pytest.approx((12e-9 * math.log(16.5) - 0.05e-9) * 1e6, abs=1e-5)]


def test_post_whole_path_not_down_at_enable_fails(tmp_path):
    write_whole(tmp_path, {1: 8e-9, 2: 30e-9})
    assert_fails(run_post("whole", tmp_path), "not under 0.1")


def test_post_whole_missing_time_fails(tmp_path):
    write_whole(tmp_path)
    (tmp_path / "whole_times.txt").write_text("t0 2e-07\nt4 6e-07\n")
    assert_fails(run_post("whole", tmp_path), "missing walk")


def test_post_whole_without_input_tone_fails(tmp_path):
    write_whole(tmp_path)
    wave = read_wrdata(tmp_path / "whole.txt", ["v(outp,outn)", "v(in1p,in1n)", "v(in2p,in2n)", "v(en)", "v(pd1)",
                                                "v(pd2)", "v(xdut.xpath1.vc)", "v(xdut.xpath2.vc)"])
    wave["v(in2p,in2n)"] = np.zeros_like(wave["time"])
    write_wrdata(tmp_path / "whole.txt", wave)
    assert_fails(run_post("whole", tmp_path), "no 900 MHz tone")


# Cascode stress

@pytest.mark.parametrize("worse_first", [True, False])
def test_drain_gate_stress_takes_worst_pair(worse_first):
    time = uneven_grid(12e-9, 2e-12, 9e-12, seed=4)
    carrier = np.cos(TWO_PI * 900e6 * time)
    drains = [2.5 + 1.0 * carrier, 2.5 + 0.4 * carrier]
    gates = [np.full_like(time, 1.65), np.zeros_like(time)]
    if not worse_first:
        drains.reverse()
        gates.reverse()
    peak, rms = drain_gate_stress(time, drains, gates, 1e-9, 10e-9)
    assert peak == pytest.approx(3.5, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(2.5**2 + 0.5), abs=2e-3)


def test_drain_gate_stress_sign():
    time = np.linspace(0, 10e-9, 2001)
    drain = np.full_like(time, 1.0)
    gate = np.full_like(time, 3.0)
    peak, rms = drain_gate_stress(time, [drain], [gate], 0, 10e-9)
    assert peak == pytest.approx(-2.0)
    assert rms == pytest.approx(2.0)


def test_drain_gate_stress_outside_data_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        drain_gate_stress(time, [time], [time], 5e-9, 10e-9)
    with pytest.raises(MeasurementError):
        drain_gate_stress(time, [], [time], 0, 10e-9)


@pytest.mark.parametrize("lower_first", [True, False])
def test_record_minimum(lower_first):
    time = np.linspace(0, 10e-9, 1001)
    waves = [0.6 - 0.2 * np.sin(TWO_PI * 1e9 * time), np.full_like(time, 0.5)]
    if not lower_first:
        waves.reverse()
    assert record_minimum(time, waves, 2e-9, 5e-9) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasurementError):
        record_minimum(time, waves, 20e-9, 5e-9)


def test_record_mean_rms_of_a_rectified_carrier():
    # class-B drain current: half-wave of 10 mA peak, mean 10/pi, rms 5 mA
    time = uneven_grid(12e-9, 2e-12, 9e-12, seed=7)
    current = 10e-3 * np.maximum(np.sin(TWO_PI * 900e6 * time), 0)
    mean, rms = record_mean_rms(time, current, 1e-9, 10e-9)
    assert mean == pytest.approx(10e-3 / math.pi, rel=2e-3)
    assert rms == pytest.approx(5e-3, rel=2e-3)
    mean, rms = record_mean_rms(time, -current, 1e-9, 10e-9)
    assert mean == pytest.approx(-10e-3 / math.pi, rel=2e-3)
    assert rms == pytest.approx(5e-3, rel=2e-3)


def test_record_mean_rms_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="outside the data"):
        record_mean_rms(time, time, 5e-9, 10e-9)
    with pytest.raises(MeasurementError, match="positive"):
        record_mean_rms(time, time, 0, 0)
    values = np.ones_like(time)
    values[50] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        record_mean_rms(time, values, 0, 10e-9)


@pytest.mark.parametrize("tones", [[0.0, -6.0], [-6.0, 0.0]])
def test_peak_envelope_of_two_tones(tones):
    # amplitudes 1 and 0.5 of a 0 dBm tone: the envelope peak is 1.5 times, 3.52 dB
    assert peak_envelope_dbm(tones) == pytest.approx(20 * math.log10(1 + 10 ** (-6 / 20)), abs=1e-9)
    assert peak_envelope_dbm([3.0, 3.0]) == pytest.approx(9.0206, abs=1e-4)
    assert peak_envelope_dbm([5.0]) == pytest.approx(5.0)


def test_peak_envelope_bad_input():
    with pytest.raises(MeasurementError):
        peak_envelope_dbm([])
    with pytest.raises(MeasurementError):
        peak_envelope_dbm([1.0, float("nan")])


@pytest.mark.parametrize("first, second", [(-46.0, -51.0), (-51.0, -46.0)])
def test_record_delta_near_the_limit(first, second):
    assert record_delta_db(first, second, -70.0) == pytest.approx(4.61, abs=0.02)


@pytest.mark.parametrize("first, second", [(-107.0, -93.0), (-93.0, -107.0)])
def test_record_delta_under_the_floor(first, second):
    assert record_delta_db(first, second, -70.0) < 0.7
    assert record_delta_db(first, second, -70.0) > 0.0


# Rated stress point and power-down entry

@pytest.mark.parametrize("ascending", [True, False])
def test_rated_output_exact_in_amplitude(ascending):
    output = np.array([-10.0, 2.0, 4.0, 6.0, 8.0, 10.0])
    levels = output - 12.0
    peaks = 2.5 + 0.5 * 10 ** (output / 20)
    if not ascending:
        levels, output, peaks = levels[::-1], output[::-1], peaks[::-1]
    assert rated_output_dbm(levels, output, peaks, 3.6) == pytest.approx(20 * math.log10(2.2), abs=1e-9)


def test_rated_output_takes_first_crossing():
    # the stress falls again at the top level, the first crossing counts
    output = np.array([-10.0, 4.0, 6.0, 8.0])
    peaks = np.array([2.5, 3.2, 4.0, 3.4])
    amplitude = 10 ** 0.2 + 0.5 * (10 ** 0.3 - 10 ** 0.2)
    assert rated_output_dbm(output - 12.0, output, peaks, 3.6) == pytest.approx(20 * math.log10(amplitude), abs=1e-9)


def test_rated_output_not_reached_and_bad_input():
    output = np.array([-10.0, 2.0, 4.0])
    assert rated_output_dbm(output - 12.0, output, [2.5, 3.0, 3.5], 3.6) is None
    with pytest.raises(MeasurementError, match="already at the lowest level"):
        rated_output_dbm(output - 12.0, output, [3.7, 3.0, 3.5], 3.6)
    with pytest.raises(MeasurementError, match="differ in length"):
        rated_output_dbm(output - 12.0, output, [2.5, 3.0], 3.6)
    with pytest.raises(MeasurementError, match="non-finite"):
        rated_output_dbm(output - 12.0, output, [2.5, float("nan"), 3.7], 3.6)


def test_entry_time():
    time = uneven_grid(80e-9, 5e-12, 40e-12, breaks=[5e-9], seed=8)
    pd = logic_pulse(time, 5e-9, 70e-9)
    vc = decay(time, 5e-9, 8e-9)
    expected = 8e-9 * math.log(16.5) - 0.05e-9
    assert entry_time(time, pd, vc, 0.6, 0.1, 60e-9) == pytest.approx(expected, abs=2e-12)

    # a level that is already down gives zero, one still up at the stop fails
    assert entry_time(time, pd, np.zeros_like(time), 0.6, 0.1, 60e-9) == 0.0
    with pytest.raises(MeasurementError, match="not under"):
        entry_time(time, pd, decay(time, 5e-9, 30e-9), 0.6, 0.1, 60e-9)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        entry_time(time, np.zeros_like(time), vc, 0.6, 0.1, 60e-9)
