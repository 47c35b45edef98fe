"""Figures derived from tone powers, envelopes and logic edges."""

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError


class CompressionPoint(NamedTuple):
    output_dbm: float
    input_dbm: float
    gain_db: float


def compression_point(input_dbm, output_dbm):
    """1 dB compression point of a power sweep.

    The small-signal gain is taken at the lowest input level, and the point is
    found by linear interpolation of gain against input power.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1:
        raise MeasurementError("input and output power lists differ in length")
    if input_dbm.size < 2:
        raise MeasurementError(f"{input_dbm.size} sweep levels, need at least 2")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise MeasurementError("non-finite power in the sweep")

    order = np.argsort(input_dbm, kind="stable")
    input_dbm = input_dbm[order]
    output_dbm = output_dbm[order]
    if np.any(np.diff(input_dbm) == 0):
        raise MeasurementError("two sweep levels share one input power")

    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise MeasurementError(
            f"gain falls by at most {drop.max():.3f} dB up to {input_dbm[-1]:.2f} dBm input,"
            " no 1 dB compression in the sweep"
        )

    upper = beyond[0]
    lower = upper - 1
    fraction = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    input_point = input_dbm[lower] + fraction * (input_dbm[upper] - input_dbm[lower])
    return CompressionPoint(
        float(input_point + gain[0] - 1.0), float(input_point), float(gain[0])
    )


def oip3_dbm(lower_tone_dbm, upper_tone_dbm, lower_im3_dbm, upper_im3_dbm):
    """Worse side of the output intercept, each tone taken with the product on its own side."""
    lower = lower_tone_dbm + (lower_tone_dbm - lower_im3_dbm) / 2
    upper = upper_tone_dbm + (upper_tone_dbm - upper_im3_dbm) / 2
    return min(lower, upper)


def im3_dbc(lower_tone_dbm, upper_tone_dbm, lower_im3_dbm, upper_im3_dbm):
    """Worse third-order product relative to the tone on its own side."""
    return max(lower_im3_dbm - lower_tone_dbm, upper_im3_dbm - upper_tone_dbm)


def sideband_dbc(carrier_dbm, lower_dbm, upper_dbm):
    return max(lower_dbm, upper_dbm) - carrier_dbm


def window_mean(times, values, first, last):
    times = np.asarray(times, dtype=float)
    selected = (times >= first) & (times <= last)
    if not np.any(selected):
        raise MeasurementError(f"no samples between {first:.6g} s and {last:.6g} s")
    return float(np.mean(np.asarray(values, dtype=float)[selected]))


def settling_time(times, envelope, start, final, tolerance_db):
    """Time after `start` at which the envelope last enters final +/- tolerance_db.

    The entry is interpolated between the last sample outside the band and the
    next one. An envelope already inside the band at `start` settles in zero time.
    """
    times = np.asarray(times, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if not final > 0:
        raise MeasurementError(f"final envelope {final} V must be positive")
    low = final * 10 ** (-tolerance_db / 20)
    high = final * 10 ** (tolerance_db / 20)

    after = times >= start
    if not np.any(after):
        raise MeasurementError(f"no envelope samples after {start:.6g} s")
    times = times[after]
    envelope = envelope[after]

    outside = (envelope < low) | (envelope > high)
    if outside[-1]:
        raise MeasurementError(
            f"envelope ends at {envelope[-1]:.6g} V, outside {tolerance_db} dB of {final:.6g} V"
        )
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    bound = low if envelope[last] < low else high
    fraction = (bound - envelope[last]) / (envelope[last + 1] - envelope[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def crossing_time(time, values, threshold, edge, after=None):
    """First crossing of `threshold` on a rising or falling edge, by interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge == "rising":
        hits = (values[:-1] < threshold) & (values[1:] >= threshold)
    elif edge == "falling":
        hits = (values[:-1] > threshold) & (values[1:] <= threshold)
    else:
        raise MeasurementError(f"edge must be rising or falling, not {edge}")

    found = np.flatnonzero(hits)
    fraction = (threshold - values[found]) / (values[found + 1] - values[found])
    crossings = time[found] + fraction * (time[found + 1] - time[found])
    if after is not None:
        crossings = crossings[crossings >= after]
    if crossings.size == 0:
        raise MeasurementError(f"no {edge} crossing of {threshold:.6g} V")
    return float(crossings[0])


def drain_gate_stress(time, drains, gates, start, period, points=4096):
    """Largest peak and largest rms drain-gate voltage over every drain and gate pairing in a record."""
    if not drains or not gates:
        raise MeasurementError("stress needs at least one drain and one gate waveform")
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"record {start:.6g} s + {period:.6g} s lies outside the data {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    grid = start + period * np.arange(points) / points
    peak = rms = -np.inf
    for drain in drains:
        drain_samples = np.interp(grid, time, np.asarray(drain, dtype=float))
        for gate in gates:
            difference = drain_samples - np.interp(grid, time, np.asarray(gate, dtype=float))
            peak = max(peak, float(difference.max()))
            rms = max(rms, float(np.sqrt(np.mean(difference**2))))
    return peak, rms


def record_minimum(time, waves, start, period):
    """Lowest value of any of the waveforms inside a record."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= start + period)
    if not np.any(inside):
        raise MeasurementError(f"no samples between {start:.6g} s and {start + period:.6g} s")
    return min(float(np.min(np.asarray(wave, dtype=float)[inside])) for wave in waves)


def record_mean_rms(time, values, start, period, points=4096):
    """Mean and rms of a waveform over a record, on a uniform grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not period > 0:
        raise MeasurementError(f"record length {period} s must be positive")
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"record {start:.6g} s + {period:.6g} s lies outside the data {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value in the record")
    grid = start + period * np.arange(points) / points
    samples = np.interp(grid, time, values)
    return float(samples.mean()), float(np.sqrt(np.mean(samples**2)))


def peak_envelope_dbm(tone_dbm):
    """Peak envelope power of tones on separate frequencies, from the power of each.

    The envelope peaks where the tones line up, so its amplitude is the sum of theirs.
    """
    powers = np.asarray(tone_dbm, dtype=float)
    if powers.ndim != 1 or powers.size == 0 or not np.all(np.isfinite(powers)):
        raise MeasurementError("peak envelope power needs one or more finite tone powers")
    return float(20 * np.log10(np.sum(10 ** (powers / 20))))


def record_delta_db(first_dbc, second_dbc, floor_dbc):
    """Difference of a sideband between two records, each taken with a floor added in amplitude.

    The floor keeps numerical noise far under the limit from reading as a disagreement, while
    two records near the limit are compared almost as they are.
    """
    floor = 10 ** (floor_dbc / 20)
    first = 10 ** (first_dbc / 20) + floor
    second = 10 ** (second_dbc / 20) + floor
    return abs(20 * np.log10(first / second))


def rated_output_dbm(input_dbm, output_dbm, peaks, rating):
    """Output power at which a peak stress first reaches `rating` in a drive sweep.

    The stress grows with the output amplitude, so it is interpolated linearly in amplitude
    between the two levels around the crossing. Returns None when no level reaches the
    rating, and fails when the lowest level is already at or above it.
    """
    input_dbm, output_dbm, peaks = (np.asarray(values, dtype=float) for values in (input_dbm, output_dbm, peaks))
    if not (input_dbm.shape == output_dbm.shape == peaks.shape) or input_dbm.ndim != 1:
        raise MeasurementError("input, output and stress lists differ in length")
    if input_dbm.size < 2:
        raise MeasurementError(f"{input_dbm.size} sweep levels, need at least 2")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("non-finite value in the stress sweep")

    order = np.argsort(input_dbm, kind="stable")
    output_dbm = output_dbm[order]
    peaks = peaks[order]
    if peaks[0] >= rating:
        raise MeasurementError(
            f"stress {peaks[0]:.3f} V is at or above {rating:.3f} V already at the lowest level"
        )
    beyond = np.flatnonzero(peaks >= rating)
    if beyond.size == 0:
        return None

    upper = beyond[0]
    lower = upper - 1
    amplitudes = 10 ** (output_dbm[[lower, upper]] / 20)
    fraction = (rating - peaks[lower]) / (peaks[upper] - peaks[lower])
    amplitude = amplitudes[0] + fraction * (amplitudes[1] - amplitudes[0])
    return float(20 * np.log10(amplitude))


def entry_time(time, control, level, edge_threshold, threshold, stop):
    """Time from the first rising control edge until `level` falls under `threshold` for good.

    Only samples up to `stop` count, and the level must be under the threshold there.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    start = crossing_time(time, control, edge_threshold, "rising")
    if not start < stop:
        raise MeasurementError(f"control rises at {start:.6g} s, not before {stop:.6g} s")
    window = (time >= start) & (time <= stop)
    indices = np.flatnonzero(window)
    if indices.size < 2:
        raise MeasurementError(f"fewer than 2 samples between {start:.6g} s and {stop:.6g} s")
    inside = level[indices]
    if inside[-1] >= threshold:
        raise MeasurementError(
            f"level at {inside[-1]:.6g} V at {time[indices[-1]]:.6g} s, not under {threshold:.6g} V"
        )
    above = np.flatnonzero(inside >= threshold)
    if above.size == 0:
        return 0.0
    last = indices[above[-1]]
    fraction = (threshold - level[last]) / (level[last + 1] - level[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
