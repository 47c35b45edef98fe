"""Fits of the path model's parameters to block runs of the transistors."""

import math

import numpy as np

from terda_meas import MeasurementError, envelope, window_mean

# angles over one carrier cycle for the fundamental of the current law
ANGLES = 2 * np.pi * (np.arange(128) + 0.5) / 128
ORDERS = np.geomspace(1.0, 10.0, 25)
CUBICS = np.linspace(0.0, 3.0, 25)

# a fit worse than this in rms is taken as not converged
COMPRESSION_RMS_DB = 0.25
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


def fit_compression(amplitudes, drops_db, gm, reference):
    """isat, order and cubic term of the law that best give the measured gain drops.

    amplitudes are the differential input peaks of the levels above the reference, drops_db the
    measured gain drops there. At least one drop must reach 1 dB, so the limit is pinned by data.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    drops_db = np.asarray(drops_db, dtype=float)
    if amplitudes.shape != drops_db.shape or amplitudes.size < 2:
        raise FitError("compression fit needs at least two levels with their gain drops")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(drops_db))):
        raise FitError("non-finite level or gain drop in the compression data")
    if not (gm > 0 and reference > 0 and np.all(amplitudes > reference)):
        raise FitError("compression fit needs a positive gm and levels above the reference")
    if drops_db.max() < 1.0:
        raise FitError(
            f"the gain falls by at most {drops_db.max():.3f} dB over the levels,"
            " no 1 dB compression to fit"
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
