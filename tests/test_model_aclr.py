"""Tests of the multitone and the ACLR measurement on synthetic spectra."""

import numpy as np
import pytest

from terda_meas import MeasurementError
from terda_model import aclr

# a scaled-down channel plan so the records stay short: 20 MHz carrier, 100 kHz spacing
CARRIER = 20e6
SPACING = 100e3
RECORD = 1 / SPACING
CHANNEL = 6e6


def tone_set(time, centre, count, total_power, seed):
    offsets, phases = aclr.multitone(count, SPACING, seed)
    amplitude = np.sqrt(2 * 50 * total_power / count)
    return sum(amplitude * np.cos(2 * np.pi * (centre + offset) * time + phase)
               for offset, phase in zip(offsets, phases))


def measure(lower_dbc, upper_dbc, uneven=False):
    rng = np.random.default_rng(3)
    time = np.linspace(0, 1.5 * RECORD, 120001)
    if uneven:
        time = np.sort(np.concatenate((time, rng.uniform(0, 1.5 * RECORD, 20000))))
    main_power = 1e-3
    wave = tone_set(time, CARRIER, 59, main_power, 1)
    wave += tone_set(time, CARRIER - 6e6, 31, main_power * 10 ** (-lower_dbc / 10), 2)
    wave += tone_set(time, CARRIER + 6e6, 31, main_power * 10 ** (-upper_dbc / 10), 3)
    frequencies, powers = aclr.record_spectrum(time, wave, time[-1] - RECORD, RECORD, 32e6, 50)
    main = aclr.channel_power(frequencies, powers, CARRIER, CHANNEL)
    return main, aclr.aclr_dbc(frequencies, powers, CARRIER, 6e6, CHANNEL)


@pytest.mark.parametrize("lower, upper", [(50.0, 40.0), (40.0, 50.0), (47.0, 47.0)])
def test_aclr_of_known_sides(lower, upper):
    main, (found_lower, found_upper) = measure(lower, upper)
    assert 10 * np.log10(main / 1e-3) == pytest.approx(0.0, abs=0.01)
    assert found_lower == pytest.approx(lower, abs=0.05)
    assert found_upper == pytest.approx(upper, abs=0.05)


def test_aclr_on_an_uneven_time_grid():
    _, (found_lower, found_upper) = measure(45.0, 55.0, uneven=True)
    assert found_lower == pytest.approx(45.0, abs=0.1)
    assert found_upper == pytest.approx(55.0, abs=0.1)


def test_edge_bins_belong_to_neither_channel():
    frequencies = np.arange(0, 40e6, SPACING)
    powers = np.zeros_like(frequencies)
    powers[np.isclose(frequencies, CARRIER + 3e6)] = 1.0
    powers[np.isclose(frequencies, CARRIER)] = 1.0
    assert aclr.channel_power(frequencies, powers, CARRIER, CHANNEL) == 1.0
    with pytest.raises(MeasurementError, match="no power"):
        aclr.aclr_dbc(frequencies, powers, CARRIER, 6e6, CHANNEL)


def test_multitone_is_fixed_by_its_seed():
    offsets, phases = aclr.multitone(59, SPACING, 7)
    again = aclr.multitone(59, SPACING, 7)[1]
    assert np.array_equal(phases, again)
    assert offsets[29] == 0 and offsets[0] == pytest.approx(-2.9e6) and offsets[-1] == pytest.approx(2.9e6)
    with pytest.raises(MeasurementError, match="odd"):
        aclr.multitone(60, SPACING, 7)


def test_short_or_missing_record_fails():
    time = np.linspace(0, RECORD / 2, 1001)
    with pytest.raises(MeasurementError, match="outside the data"):
        aclr.record_spectrum(time, np.sin(time), 0, RECORD, 32e6, 50)
    with pytest.raises(MeasurementError, match="differ in length"):
        aclr.record_spectrum(time, np.sin(time[:-1]), 0, RECORD / 2, 32e6, 50)
    frequencies = np.arange(0, 20e6, SPACING)
    with pytest.raises(MeasurementError, match="past the spectrum"):
        aclr.channel_power(frequencies, np.ones_like(frequencies), 18e6, CHANNEL)


def test_peak_to_average_of_known_envelopes():
    # one tone is flat; two equal tones peak at twice the mean power
    assert aclr.peak_to_average_db([0.0, 1e5], [0.0, 0.0]) == pytest.approx(10 * np.log10(2), abs=0.01)
    offsets, phases = aclr.multitone(59, SPACING, 7)
    assert aclr.peak_to_average_db(offsets, np.zeros(59)) == pytest.approx(10 * np.log10(59), abs=0.05)
    assert 5 < aclr.peak_to_average_db(offsets, phases) < 13
