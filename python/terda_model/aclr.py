"""Multitone stimulus and adjacent-channel leakage from a coherently sampled record."""

import numpy as np

from terda_meas import MeasurementError, resample

POINTS_PER_CYCLE = 32


def multitone(count, spacing, seed):
    """Offsets of `count` tones spaced `spacing` about the carrier, with random phases from a fixed seed."""
    if count < 1 or count % 2 == 0:
        raise MeasurementError(f"{count} tones: the count must be odd, so one tone sits on the carrier")
    offsets = spacing * (np.arange(count) - (count - 1) / 2)
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, count)
    return offsets, phases


def peak_to_average_db(offsets, phases, points=65536):
    """Peak-to-average power of the complex envelope of equal tones over one period of their spacing."""
    offsets = np.asarray(offsets, dtype=float)
    spacing = np.min(np.diff(np.sort(offsets)))
    time = np.arange(points) / (points * spacing)
    envelope = np.exp(1j * (2 * np.pi * np.outer(time, offsets) + np.asarray(phases)[None, :])).sum(axis=1)
    power = np.abs(envelope) ** 2
    return float(10 * np.log10(power.max() / power.mean()))


def record_spectrum(time, values, start, period, top_frequency, resistance):
    """Power of every bin of the record [start, start + period] across `resistance`, in W."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("the record's time and values differ in length or are too short")
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"record {start:.6g} s + {period:.6g} s lies outside the data {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    points = int(POINTS_PER_CYCLE * top_frequency * period)
    inside = np.count_nonzero((time >= start) & (time <= start + period))
    if inside < 4 * top_frequency * period:
        raise MeasurementError(f"{inside} samples in the record, too few for {top_frequency:.6g} Hz")
    _, samples = resample(time, values, start, period, points)
    spectrum = np.fft.rfft(samples) / points
    amplitudes = 2 * np.abs(spectrum)
    amplitudes[0] /= 2
    frequencies = np.arange(spectrum.size) / period
    return frequencies, amplitudes**2 / (2 * resistance)


def channel_power(frequencies, powers, centre, width):
    """Sum of the bins strictly inside centre +/- width/2; bins on the edge belong to neither channel."""
    frequencies = np.asarray(frequencies, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if frequencies.shape != powers.shape or frequencies.size < 2:
        raise MeasurementError("frequencies and powers differ in length")
    resolution = frequencies[1] - frequencies[0]
    inside = np.abs(frequencies - centre) < width / 2 - 1e-6 * resolution
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 bins in the channel at {centre:.6g} Hz")
    if centre + width / 2 > frequencies[-1]:
        raise MeasurementError(f"the channel at {centre:.6g} Hz reaches past the spectrum")
    return float(np.sum(powers[inside]))


def aclr_dbc(frequencies, powers, centre, offset, width):
    """Main channel over the lower and over the upper adjacent channel, in dB."""
    main = channel_power(frequencies, powers, centre, width)
    lower = channel_power(frequencies, powers, centre - offset, width)
    upper = channel_power(frequencies, powers, centre + offset, width)
    if not (main > 0 and lower > 0 and upper > 0):
        raise MeasurementError("a channel holds no power")
    return 10 * np.log10(main / lower), 10 * np.log10(main / upper)
