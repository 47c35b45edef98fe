"""Fits of the path model's parameters to block runs of the transistors."""

import math

import numpy as np

from terda_meas import MeasurementError, envelope, window_mean

# angles over one carrier cycle for the fundamental of the current law
ANGLES = 2 * np.pi * (np.arange(128) + 0.5) / 128
ORDERS = np.geomspace(1.0, 10.0, 25)
CUBICS = np.linspace(0.0, 3.0, 25)

EVEN_LIMITS = np.geomspace(0.02, 5.0, 121)

# a fit worse than this in rms is taken as not converged
COMPRESSION_RMS_DB = 0.25
EVEN_RMS_DB = 1.0
KNEE_RMS = 0.04
WAKEUP_RMS = 0.06


class FitError(MeasurementError):
    """A fit that cannot be made or does not converge."""


def rapp(current, limit, order, cubic=0.0):
    """Rapp law on an instantaneous current with a cubic term for small signals, as the model writes it."""
    ratio = current * current / (limit * limit) + 1e-18
    return current / (1 + cubic * ratio + ratio**order) ** (0.5 / order)


def fundamental_ratio(normalized, order, cubic=0.0):
    """Fundamental of rapp(x sin) over x, for each normalized peak x = gm A / isat."""
    normalized = np.atleast_1d(np.asarray(normalized, dtype=float))
    waves = normalized[:, None] * np.sin(ANGLES)[None, :]
    fundamental = 2 * np.mean(rapp(waves, 1.0, order, cubic) * np.sin(ANGLES)[None, :], axis=1)
    return fundamental / normalized


def compression_drop_db(amplitudes, gm, limit, order, reference, cubic=0.0):
    """Gain drop of the model's fundamental at each input amplitude against the reference amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    ratios = fundamental_ratio(np.append(amplitudes, reference) * gm / limit, order, cubic)
    return 20 * np.log10(ratios[-1] / ratios[:-1])


def drop_errors(amplitudes, drops_db, gm, limits, order, reference, cubic=0.0):
    """rms error of the drops for each limit of an array, at one order and cubic term."""
    points = np.append(amplitudes, reference)
    ratios = fundamental_ratio(np.outer(gm / limits, points).ravel(), order, cubic)
    ratios = ratios.reshape(limits.size, points.size)
    model = 20 * np.log10(ratios[:, -1:] / ratios[:, :-1])
    return np.sqrt(np.mean((model - drops_db[None, :]) ** 2, axis=1))


def fit_compression(amplitudes, drops_db, gm, reference, least_drop_db=1.0):
    """isat, order and cubic term of the law that best give the measured gain drops.

    amplitudes are the differential input peaks of the levels above the reference, drops_db the
    measured gain drops there. At least one drop must reach least_drop_db, 1 dB unless the drops
    are targets moved from measured ones, so the limit is pinned by data.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    drops_db = np.asarray(drops_db, dtype=float)
    if amplitudes.shape != drops_db.shape or amplitudes.size < 2:
        raise FitError("compression fit needs at least two levels with their gain drops")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(drops_db))):
        raise FitError("non-finite level or gain drop in the compression data")
    if not (gm > 0 and reference > 0 and np.all(amplitudes > reference)):
        raise FitError("compression fit needs a positive gm and levels above the reference")
    if drops_db.max() < least_drop_db:
        raise FitError(
            f"the gain falls by at most {drops_db.max():.3f} dB over the levels,"
            f" no {least_drop_db:g} dB compression to fit"
        )

    # For each order and cubic term the limit comes from a log grid, then finer ones about the best point.
    top = amplitudes.max() * gm
    best = None
    for order in ORDERS:
        for cubic in CUBICS:
            limits = top * np.geomspace(0.05, 20.0, 41)
            for _ in range(4):
                errors = drop_errors(amplitudes, drops_db, gm, limits, order, reference, cubic)
                index = int(np.argmin(errors))
                candidate = (float(errors[index]), float(limits[index]), float(order), float(cubic))
                limits = np.geomspace(limits[max(index - 1, 0)], limits[min(index + 1, limits.size - 1)], 9)
            if best is None or candidate[0] < best[0]:
                best = candidate
    rms, limit, order, cubic = best
    if not rms <= COMPRESSION_RMS_DB:
        raise FitError(f"compression fit did not converge, {rms:.3f} dB rms left")
    return limit, order, cubic, rms


def fit_limit(amplitudes, drops_db, gm, order, cubic, reference):
    """The limit alone, at a known order and cubic term, from a few levels (the second supply)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    drops_db = np.asarray(drops_db, dtype=float)
    if drops_db.max() < 0.3:
        raise FitError(f"the gain falls by at most {drops_db.max():.3f} dB, too little to fit the limit")
    limits = amplitudes.max() * gm * np.geomspace(0.05, 20.0, 161)
    for _ in range(4):
        errors = drop_errors(amplitudes, drops_db, gm, limits, order, reference, cubic)
        index = int(np.argmin(errors))
        best = (float(errors[index]), float(limits[index]))
        limits = np.geomspace(limits[max(index - 1, 0)], limits[min(index + 1, limits.size - 1)], 21)
    if not best[0] <= COMPRESSION_RMS_DB:
        raise FitError(f"limit fit did not converge, {best[0]:.3f} dB rms left")
    return float(best[1])


def even_current(voltage, scale, limit):
    """Even part of one side's law, as the model writes it."""
    voltage = np.asarray(voltage, dtype=float)
    return scale * voltage * voltage / np.sqrt(1 + (voltage / limit) ** 2)


def even_second_harmonic(half_amplitudes, limit):
    """Second harmonic of the common current of both sides at unit scale, for each side's peak."""
    half_amplitudes = np.atleast_1d(np.asarray(half_amplitudes, dtype=float))
    waves = half_amplitudes[:, None] * np.sin(ANGLES)[None, :]
    common = 2 * even_current(waves, 1.0, limit)
    return np.abs(2 * np.mean(common * np.cos(2 * ANGLES)[None, :], axis=1))


def fit_even(half_amplitudes, second_harmonics):
    """Scale (A/V2) and limit (V) of the even law from the common current's second harmonic.

    half_amplitudes are each side's input peaks, second_harmonics the amplitudes of the
    second harmonic of the sum of both drain currents there.
    """
    half_amplitudes = np.asarray(half_amplitudes, dtype=float)
    second_harmonics = np.asarray(second_harmonics, dtype=float)
    if half_amplitudes.shape != second_harmonics.shape or half_amplitudes.size < 2:
        raise FitError("even-order fit needs at least two levels with their second harmonics")
    if not (np.all(np.isfinite(half_amplitudes)) and np.all(np.isfinite(second_harmonics))):
        raise FitError("non-finite level or second harmonic in the even-order data")
    if not (np.all(half_amplitudes > 0) and np.all(second_harmonics > 0)):
        raise FitError("even-order fit needs positive input peaks and second harmonics")

    # The scale is the mean log ratio at each limit; the limit comes from the grid, then a finer one.
    measured = np.log(second_harmonics)
    best = None
    limits = EVEN_LIMITS
    for _ in range(3):
        for limit in limits:
            unit = np.log(even_second_harmonic(half_amplitudes, limit))
            scale = float(np.mean(measured - unit))
            rms = float(np.sqrt(np.mean((measured - unit - scale) ** 2)) * 20 / math.log(10))
            if best is None or rms < best[0]:
                best = (rms, math.exp(scale), float(limit))
        limits = best[2] * np.geomspace(0.9, 1.1, 21)
    rms, scale, limit = best
    if not rms <= EVEN_RMS_DB:
        raise FitError(f"even-order fit did not converge, {rms:.3f} dB rms left")
    return scale, limit, rms


def knee_factor(voltage, current, knee_v, knee_r):
    """Drain knee of one side, as the model writes it."""
    return np.tanh(np.asarray(voltage, dtype=float) / (knee_v + knee_r * np.maximum(current, 0.0)))


def knee_ratio(voltage, current, top):
    """Current over its straight-line extension from the top of the sweep, so the output
    conductance, which the model carries as gout, is left out of the knee.

    The line is fitted above `top` volts. Returns the ratio and the line's current at the last point.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 4:
        raise FitError("the output characteristic needs at least four points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FitError("non-finite point in the output characteristic")
    if np.any(np.diff(voltage) <= 0):
        raise FitError("the drain voltage of the output characteristic does not rise")
    upper = voltage >= top
    if np.count_nonzero(upper) < 2:
        raise FitError(f"fewer than two points of the output characteristic above {top:g} V")
    slope, offset = np.polyfit(voltage[upper], current[upper], 1)
    line = slope * voltage + offset
    if not (np.all(line > 0) and current[-1] > 0):
        raise FitError("the output characteristic carries no current")
    return current / line, float(line[-1])


def fit_knee(characteristics, top):
    """knee_v and knee_r from output characteristics at two or more currents.

    characteristics is a list of (drain voltages, currents) of one side, each swept to the supply.
    """
    if len(characteristics) < 2:
        raise FitError("the knee fit needs output characteristics at two currents at least")
    points = []
    for voltage, current in characteristics:
        ratio, full = knee_ratio(voltage, current, top)
        points += [(v, full, r) for v, r in zip(voltage, ratio)]
    voltage, full, ratio = (np.array(column) for column in zip(*points))
    fulls = sorted({round(value, 12) for value in full})
    if fulls[-1] < 1.5 * fulls[0]:
        raise FitError("the output characteristics must differ in current by half at least")

    best = None
    knees = np.geomspace(0.01, 2.0, 81)
    resistances = np.concatenate([[0.0], np.geomspace(0.05, 200.0, 80)])
    for _ in range(3):
        for knee_v in knees:
            model = knee_factor(voltage[None, :], full[None, :], knee_v, resistances[:, None])
            errors = np.sqrt(np.mean((model - ratio[None, :]) ** 2, axis=1))
            index = int(np.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (float(errors[index]), float(knee_v), float(resistances[index]))
        knees = best[1] * np.geomspace(0.9, 1.1, 21)
        resistances = np.concatenate([[0.0], max(best[2], 0.05) * np.geomspace(0.8, 1.25, 21)])
    rms, knee_v, knee_r = best
    if not rms <= KNEE_RMS:
        raise FitError(f"knee fit did not converge, {rms:.4f} rms left on the current ratio")
    return knee_v, knee_r, rms


def wake_weight(state, threshold, softness):
    """Gain weight of the wake-up state, as the model writes it."""
    ramp = (np.asarray(state, dtype=float) - threshold) / (1 - threshold)
    full = softness * math.log1p(math.exp(1 / softness))
    return softness * np.logaddexp(0.0, ramp / softness) / full


def wake_curve(time, release, tau, threshold, softness):
    state = np.where(time > release, -np.expm1(-(time - release) / tau), 0.0)
    return wake_weight(state, threshold, softness)


def normalized_envelope(time, values, carrier, cycles, final_window):
    centres, amplitudes = envelope(time, values, carrier, cycles)
    final = window_mean(centres, amplitudes, time[-1] - final_window, time[-1])
    if not final > 0:
        raise FitError("the carrier is absent at the end of the wake-up record")
    return centres, amplitudes / final


def fit_wakeup(time, values, release, carrier, cycles, final_window, softness):
    """Time constant and threshold of the wake-up state from a carrier that rises after release."""
    time = np.asarray(time, dtype=float)
    centres, measured = normalized_envelope(time, values, carrier, cycles, final_window)

    # the model's carrier on a uniform grid, through the same envelope
    grid = np.linspace(time[0], time[-1], int(32 * carrier * (time[-1] - time[0])) + 1)
    carrier_wave = np.sin(2 * np.pi * carrier * grid)

    def error(tau, threshold):
        wave = wake_curve(grid, release, tau, threshold, softness) * carrier_wave
        model_centres, model = normalized_envelope(grid, wave, carrier, cycles, final_window)
        return float(np.sqrt(np.mean((np.interp(centres, model_centres, model) - measured) ** 2)))

    taus = np.geomspace(10e-9, 1e-6, 31)
    thresholds = np.linspace(0.0, 0.95, 20)
    best = min((error(tau, threshold), tau, threshold) for tau in taus for threshold in thresholds)
    for _ in range(2):
        _, tau, threshold = best
        taus = tau * np.geomspace(0.85, 1.18, 9)
        thresholds = np.clip(threshold + np.linspace(-0.05, 0.05, 11), 0.0, 0.95)
        best = min((error(tau, threshold), tau, threshold) for tau in taus for threshold in thresholds)
    rms, tau, threshold = best
    if not rms <= WAKEUP_RMS:
        raise FitError(f"wake-up fit did not converge, {rms:.3f} rms left on the normalized envelope")
    return float(tau), float(threshold), float(rms)
