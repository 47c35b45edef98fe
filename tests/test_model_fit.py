"""Tests of the path model's fit, sweep search and run checks, without ngspice."""

import numpy as np
import pytest

from terda_meas import MeasurementError, compression_point
from terda_model import bench, fit, ngspice
from terda_model.decks import SWEEP_LEVELS, drive_amplitude

GM = 0.075
REFERENCE = bench.input_amplitude(-30)
FINE = np.arange(-30.0, 12.0, 0.01)


def output_dbm(levels, law):
    """Output power of a sweep whose fundamental gain falls as `law` gives, 11.8 dB small-signal gain."""
    amplitudes = np.array([bench.input_amplitude(level) for level in levels])
    drops = 20 * np.log10(law(np.array([REFERENCE]))[0] / REFERENCE) - 20 * np.log10(law(amplitudes) / amplitudes)
    return np.asarray(levels, dtype=float) + 11.8 - drops


def rapp_law(limit, order, cubic=0.0):
    return lambda amplitudes: amplitudes * fit.fundamental_ratio(amplitudes * GM / limit, order, cubic)


def tanh_law(limit):
    angles = 2 * np.pi * (np.arange(512) + 0.5) / 512

    def law(amplitudes):
        waves = np.tanh(amplitudes[:, None] * GM / limit * np.sin(angles)[None, :]) * limit / GM
        return 2 * np.mean(waves * np.sin(angles)[None, :], axis=1)

    return law


def fitted_p1db(levels, powers):
    drops = bench.drops_db(dict(zip(levels, powers)))
    above = [level for level in levels if level != -30]
    limit, order, cubic, _ = fit.fit_compression(
        [bench.input_amplitude(level) for level in above], [drops[level] for level in above], GM, REFERENCE
    )
    law = rapp_law(limit, order, cubic)
    return compression_point(FINE, output_dbm(FINE, law)).output_dbm, law


@pytest.mark.parametrize("order, cubic", [(1.0, 0.0), (1.4, 0.5), (3.0, 1.5)])
def test_rapp_curve_gives_back_its_p1db_and_curve(order, cubic):
    limit = 0.067
    levels = [-30, -8, -4, 0, 2, 4, 5, 6, 7, 8, 9]
    truth = rapp_law(limit, order, cubic)
    known = compression_point(FINE, output_dbm(FINE, truth)).output_dbm
    found, law = fitted_p1db(levels, output_dbm(levels, truth))
    assert found == pytest.approx(known, abs=0.1)
    assert np.allclose(output_dbm(FINE, law), output_dbm(FINE, truth), atol=0.05)


def test_tanh_curve_gives_back_its_p1db():
    levels = [-30, -8, -4, 0, 2, 4, 5, 6]
    law = tanh_law(0.05)
    known = compression_point(FINE, output_dbm(FINE, law)).output_dbm
    found, _ = fitted_p1db(levels, output_dbm(levels, law))
    assert found == pytest.approx(known, abs=0.1)


def test_half_the_limit_moves_p1db_by_6_db():
    levels = [-30, -8, -4, 0, 2, 4, 5, 6]
    high, _ = fitted_p1db(levels, output_dbm(levels, rapp_law(0.08, 1.2)))
    low, _ = fitted_p1db(levels, output_dbm(levels, rapp_law(0.04, 1.2)))
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.1)


def test_no_compression_in_range_fails():
    levels = [-30, -8, -4, 0]
    powers = output_dbm(levels, rapp_law(1.0, 1.0))
    drops = bench.drops_db(dict(zip(levels, powers)))
    with pytest.raises(fit.FitError, match="no 1 dB compression"):
        fit.fit_compression([bench.input_amplitude(level) for level in levels[1:]],
                            [drops[level] for level in levels[1:]], GM, REFERENCE)


def test_expansion_that_no_law_fits_fails():
    amplitudes = [bench.input_amplitude(level) for level in (-8, -4, 0, 2)]
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_compression(amplitudes, [3.0, -2.0, 4.0, -1.0], GM, REFERENCE)


def test_sweep_search_closes_on_neighbours():
    law = rapp_law(0.067, 1.4)
    truth = dict(zip(SWEEP_LEVELS, output_dbm(SWEEP_LEVELS, law)))
    powers = {level: truth[level] for level in bench.FIRST_LEVELS}
    runs = 0
    while (level := bench.next_level(bench.drops_db(powers))) is not None:
        powers[level] = truth[level]
        runs += 1
    assert runs <= 3
    levels = sorted(powers)
    assert compression_point(levels, [powers[level] for level in levels]) == compression_point(
        SWEEP_LEVELS, [truth[level] for level in SWEEP_LEVELS]
    )


def test_sweep_search_goes_down_for_an_early_compression():
    law = rapp_law(0.004, 1.0)
    truth = dict(zip(SWEEP_LEVELS, output_dbm(SWEEP_LEVELS, law)))
    powers = {level: truth[level] for level in bench.FIRST_LEVELS}
    while (level := bench.next_level(bench.drops_db(powers))) is not None:
        powers[level] = truth[level]
    assert min(level for level in powers if level != -30) < -8


def test_sweep_search_fails_without_compression():
    powers = dict(zip(SWEEP_LEVELS, output_dbm(SWEEP_LEVELS, rapp_law(10.0, 1.0))))
    with pytest.raises(fit.FitError, match="no 1 dB compression"):
        bench.next_level(bench.drops_db(powers))


def write_wave(path, time, values, tail=""):
    lines = [" time v(load)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n" + tail)


def test_sweep_powers_reads_levels(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    (tmp_path / "sweep_levels.txt").write_text("\nsweep_m30 -30\nsweep_p2 2\n")
    write_wave(tmp_path / "sweep_m30.txt", time, 0.1 * np.sin(2 * np.pi * 900e6 * time))
    write_wave(tmp_path / "sweep_p2.txt", time, 0.2 * np.cos(2 * np.pi * 900e6 * time))
    powers = bench.sweep_powers(tmp_path, "sweep")
    assert powers[2] - powers[-30] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert powers[-30] == pytest.approx(10 * np.log10(0.01 / 100 / 1e-3), abs=0.01)


def test_garbled_or_short_run_file_fails(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    (tmp_path / "sweep_levels.txt").write_text("sweep_m30 -30\nsweep_p2 2\n")
    write_wave(tmp_path / "sweep_m30.txt", time, 0.1 * np.sin(2 * np.pi * 900e6 * time))
    write_wave(tmp_path / "sweep_p2.txt", time[:1500], time[:1500], tail=" 1.5e-08 3.2e-0x\n")
    with pytest.raises(MeasurementError, match="cannot parse"):
        bench.sweep_powers(tmp_path, "sweep")
    write_wave(tmp_path / "sweep_p2.txt", time[:1500], time[:1500])
    with pytest.raises(MeasurementError, match="ends at"):
        bench.sweep_powers(tmp_path, "sweep")
    (tmp_path / "sweep_p2.txt").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        bench.sweep_powers(tmp_path, "sweep")


@pytest.mark.parametrize("tau, threshold", [(60e-9, 0.85), (150e-9, 0.5)])
def test_wakeup_fit_recovers_its_curve(tau, threshold):
    time = np.linspace(0, 1.05e-6, 20001)
    release = 50e-9
    wave = fit.wake_curve(time, release, tau, threshold, 0.05) * np.sin(2 * np.pi * 200e6 * time)
    found_tau, found_threshold, rms = fit.fit_wakeup(time, wave, release, 200e6, 4, 50e-9, 0.05)
    assert found_tau == pytest.approx(tau, rel=0.1)
    assert found_threshold == pytest.approx(threshold, abs=0.05)
    assert rms < 0.02


def test_wakeup_fit_fails_on_a_falling_carrier():
    time = np.linspace(0, 1.05e-6, 20001)
    wave = (1 + 3 * np.exp(-time / 100e-9)) * np.sin(2 * np.pi * 200e6 * time)
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_wakeup(time, wave, 50e-9, 200e6, 4, 50e-9, 0.05)


def test_drive_amplitude_is_the_p1db_bench_drive():
    assert drive_amplitude(0) == pytest.approx(np.sqrt(0.8))
    assert drive_amplitude(-30) == pytest.approx(np.sqrt(0.8e-3))


@pytest.mark.parametrize(
    "text, problem",
    [
        ("Initial Transient Solution\nNote: Transient op finished successfully\n", "Transient op finished"),
        ("Error: unknown subckt: terda_va\n", "Error"),
        ("Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
        ("Note: No compatibility mode selected!\n", "0 transient operating points"),
    ],
)
def test_bad_logs_fail(tmp_path, text, problem):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=problem):
        ngspice.check_log(log, analyses=1)


def test_good_log_and_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix: check node x\nInitial Transient Solution\nInitial Transient Solution\n")
    ngspice.check_log(log, analyses=2)
    with pytest.raises(ngspice.SimulationError, match="no run log"):
        ngspice.check_log(tmp_path / "other.log")


def test_sweep_powers_reads_the_fit_carrier(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    (tmp_path / "sweep_levels.txt").write_text("sweep_m30 -30\nsweep_p2 2\n")
    write_wave(tmp_path / "sweep_m30.txt", time, 0.1 * np.sin(2 * np.pi * 500e6 * time))
    write_wave(tmp_path / "sweep_p2.txt", time, 0.1 * np.sin(2 * np.pi * 900e6 * time))
    powers = bench.sweep_powers(tmp_path, "sweep", 500e6)
    assert powers[-30] == pytest.approx(10 * np.log10(0.01 / 100 / 1e-3), abs=0.01)
    # a tone at 900 MHz is no power at 500 MHz
    assert powers[2] < powers[-30] - 60


def test_input_amplitude_takes_its_share_of_the_drive():
    assert bench.input_amplitude(0, 0.25) == pytest.approx(0.25 * np.sqrt(0.8))
    assert bench.input_amplitude(0) == pytest.approx(0.5 * np.sqrt(0.8))


def package_records(levels, limit, order, cubic, share=0.4):
    """Packaged-run records whose drain current follows the law exactly, with no even order."""
    voltages = np.array([share * drive_amplitude(level) for level in levels])
    currents = GM * voltages * fit.fundamental_ratio(voltages * GM / limit, order, cubic)
    return {level: (voltage, current, 0.0, 0.0) for level, voltage, current in zip(levels, voltages, currents)}


def fit_records(records):
    drops = bench.transconductance_drops(records)
    levels = [level for level in sorted(records) if level != -30]
    return fit.fit_compression([records[level][0] for level in levels], [drops[level] for level in levels],
                               GM, records[-30][0])


def test_held_drain_curve_gives_back_its_law():
    limit, order, cubic, rms = fit_records(package_records([-30, -8, -4, 0, 2, 4, 6], 0.06, 2.0, 1.0))
    assert limit == pytest.approx(0.06, rel=0.05)
    law = fit.compression_drop_db([0.3, 0.6, 0.9], GM, limit, order, 0.01, cubic)
    truth = fit.compression_drop_db([0.3, 0.6, 0.9], GM, 0.06, 2.0, 0.01, 1.0)
    assert np.allclose(law, truth, atol=0.05)
    assert rms < 0.02


def test_moved_targets_may_compress_less_than_1_db():
    records = package_records([-30, -8, -4, 0, 2], 0.08, 2.0, 1.0)
    with pytest.raises(fit.FitError, match="no 1 dB compression"):
        fit_records(records)
    drops = bench.transconductance_drops(records)
    levels = [-8, -4, 0, 2]
    assert 0.2 < drops[2] < 1.0
    limit, _, _, _ = fit.fit_compression([records[level][0] for level in levels], [drops[level] for level in levels],
                                         GM, records[-30][0], least_drop_db=0.2)
    assert limit == pytest.approx(0.08, rel=0.1)


def write_package(path, time, voltage, current, common, tail=""):
    lines = [" time vin idiff icommon"] + [
        f" {t:.10e} {v:.10e} {i:.10e} {c:.10e}" for t, v, i, c in zip(time, voltage, current, common)
    ]
    path.write_text("\n".join(lines) + "\n" + tail)


def test_package_records_read_pins_drains_and_the_common_current(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    carrier = np.sin(2 * np.pi * 900e6 * time)
    (tmp_path / "package_levels.txt").write_text("\npackage_m30 -30\npackage_p2 2\n")
    write_package(tmp_path / "package_m30.txt", time, 0.01 * carrier, 0.75e-3 * carrier, 24e-3 + 0 * carrier)
    # a squared carrier: half its peak at DC and half at the second harmonic
    write_package(tmp_path / "package_p2.txt", time, 0.4 * carrier, 15e-3 * carrier + 3e-3 * carrier**3,
                  24e-3 + 10e-3 * carrier**2)
    records = bench.package_records(tmp_path, "package")
    assert records[-30][:2] == pytest.approx((0.01, 0.75e-3), rel=1e-3)
    assert records[2][1] == pytest.approx(15e-3 + 0.75 * 3e-3, rel=1e-3)
    assert records[2][2] == pytest.approx(5e-3, rel=3e-3)
    assert records[2][3] == pytest.approx(29e-3, rel=1e-3)
    assert bench.transconductance_drops(records)[2] == pytest.approx(
        20 * np.log10(0.075 / (17.25e-3 / 0.4)), abs=1e-3
    )


def test_garbled_short_or_silent_packaged_run_fails(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    carrier = np.sin(2 * np.pi * 900e6 * time)
    (tmp_path / "package_levels.txt").write_text("package_m30 -30\n")
    write_package(tmp_path / "package_m30.txt", time, 0.01 * carrier, 0 * carrier, carrier)
    with pytest.raises(MeasurementError, match="no 900 MHz tone"):
        bench.package_records(tmp_path, "package")
    write_package(tmp_path / "package_m30.txt", time[:1500], carrier[:1500], carrier[:1500], carrier[:1500])
    with pytest.raises(MeasurementError, match="ends at"):
        bench.package_records(tmp_path, "package")
    write_package(tmp_path / "package_m30.txt", time, carrier, carrier, carrier, tail=" 3.1e-08 2.0e-0x 1 1\n")
    with pytest.raises(MeasurementError, match="cannot parse"):
        bench.package_records(tmp_path, "package")
    (tmp_path / "package_m30.txt").write_text(" time vin idiff\n 0 0 0\n 1 1 1\n")
    with pytest.raises(MeasurementError, match="missing column icommon"):
        bench.package_records(tmp_path, "package")


def test_held_error_needs_every_level_of_the_model():
    records = package_records([-30, -8, 0, 4], 0.06, 2.0, 1.0)
    assert bench.held_error_db(records, records) == 0
    shifted = package_records([-30, -8, 0, 4], 0.05, 2.0, 1.0)
    assert bench.held_error_db(records, shifted) > 0.3
    assert bench.held_error_db(shifted, records) > 0.3
    with pytest.raises(MeasurementError, match="lacks levels"):
        bench.held_error_db(records, {level: records[level] for level in (-30, -8)})


def test_second_harmonic_error_takes_the_worst_level_either_way():
    transistors = {-30: (1, 1, 1e-6, 0), 0: (1, 1, 2e-3, 0), 4: (1, 1, 8e-3, 0)}
    model = {-30: (1, 1, 9e-6, 0), 0: (1, 1, 4e-3, 0), 4: (1, 1, 8e-3, 0)}
    # the reference level, with its harmonic in the noise, is left out
    assert bench.second_harmonic_error_db(transistors, model) == pytest.approx(20 * np.log10(2))
    assert bench.second_harmonic_error_db(model, transistors) == pytest.approx(20 * np.log10(2))


def even_harmonics(half_amplitudes, scale, limit):
    """Second harmonic of the common current, from a finely sampled even law."""
    angles = 2 * np.pi * (np.arange(4096) + 0.5) / 4096
    waves = np.asarray(half_amplitudes)[:, None] * np.sin(angles)[None, :]
    common = 2 * scale * waves**2 / np.sqrt(1 + (waves / limit) ** 2)
    return np.abs(2 * np.mean(common * np.cos(2 * angles)[None, :], axis=1))


@pytest.mark.parametrize("scale, limit", [(0.13, 0.4), (0.05, 0.1)])
def test_even_fit_gives_back_its_law(scale, limit):
    half = 0.5 * np.array([0.17, 0.28, 0.44, 0.55, 0.7, 0.88])
    found_scale, found_limit, rms = fit.fit_even(half, even_harmonics(half, scale, limit))
    assert found_scale == pytest.approx(scale, rel=0.02)
    assert found_limit == pytest.approx(limit, rel=0.02)
    assert rms < 0.01


def test_even_fit_small_signal_is_a_square_law():
    # far under the limit, the second harmonic of 2 k v2 sin2 is k v2
    half = np.array([0.01, 0.02])
    scale, _, _ = fit.fit_even(half, 0.1 * half**2)
    assert scale == pytest.approx(0.1, rel=0.02)


def test_even_fit_fails_on_missing_or_garbled_data():
    half = np.array([0.1, 0.2, 0.3])
    with pytest.raises(fit.FitError, match="at least two levels"):
        fit.fit_even(half[:1], [1e-3])
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_even(half, [1e-3, np.nan, 2e-3])
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_even(half, [1e-3, 0.0, 2e-3])
    # a harmonic that falls with the drive is no even law
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_even(half, [1e-2, 1e-4, 1e-6])


def knee_curve(current, knee_v, knee_r, slope=0.01):
    voltage = np.arange(0.1, 2.5 + 1e-9, 0.05)
    line = current * (1 + slope * (voltage - 2.5))
    return voltage, line * fit.knee_factor(voltage, line[-1], knee_v, knee_r)


def test_knee_fit_gives_back_its_knee_without_the_output_slope():
    curves = [knee_curve(12e-3, 0.18, 3.5), knee_curve(35e-3, 0.18, 3.5, slope=0.02)]
    knee_v, knee_r, rms = fit.fit_knee(curves, 1.5)
    assert knee_v == pytest.approx(0.18, rel=0.03)
    assert knee_r == pytest.approx(3.5, rel=0.05)
    assert rms < 2e-3


def test_knee_fit_tells_the_current_dependence_apart():
    # twice the resistance puts the high-current knee 0.12 V further out
    soft = fit.fit_knee([knee_curve(12e-3, 0.18, 7.0), knee_curve(35e-3, 0.18, 7.0)], 1.5)
    assert soft[1] == pytest.approx(7.0, rel=0.05)
    fixed = fit.fit_knee([knee_curve(12e-3, 0.25, 0.0), knee_curve(35e-3, 0.25, 0.0)], 1.5)
    assert fixed[0] == pytest.approx(0.25, rel=0.03) and fixed[1] < 0.1


def test_knee_ratio_removes_a_straight_line():
    voltage = np.linspace(0.1, 2.5, 49)
    ratio, full = fit.knee_ratio(voltage, 0.02 * (1 + 0.05 * voltage), 1.5)
    assert np.allclose(ratio, 1.0) and full == pytest.approx(0.02 * 1.125)


def test_knee_fit_fails_on_missing_or_garbled_curves():
    low, high = knee_curve(12e-3, 0.18, 3.5), knee_curve(35e-3, 0.18, 3.5)
    with pytest.raises(fit.FitError, match="two currents"):
        fit.fit_knee([low], 1.5)
    with pytest.raises(fit.FitError, match="differ in current"):
        fit.fit_knee([low, knee_curve(13e-3, 0.18, 3.5)], 1.5)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_knee([low, (high[0][::-1], high[1])], 1.5)
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_knee([low, (high[0], np.where(high[0] > 1, np.nan, high[1]))], 1.5)
    with pytest.raises(fit.FitError, match="above 3"):
        fit.fit_knee([low, high], 3.0)
    # a current that falls with the drain voltage is no knee
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_knee([low, (high[0], high[1][::-1])], 1.5)


def test_p1db_search_gives_the_full_sweep_answer(monkeypatch):
    law = rapp_law(0.067, 1.4)
    levels = list(range(-30, 17))
    truth = dict(zip(levels, output_dbm(levels, law)))
    runs = []

    def sweep(writer, name, wanted, supply=None, carrier=None):
        runs.append(list(wanted))
        return {level: truth[level] for level in wanted}

    monkeypatch.setattr(bench, "run_sweep", sweep)
    full = compression_point(levels, [truth[level] for level in levels])
    for guess in (full.input_dbm, full.input_dbm - 3.2, full.input_dbm + 2.7):
        runs.clear()
        point, powers = bench.p1db_search(None, "p1db", guess)
        assert point == full
        assert sum(len(run) for run in runs) <= 6


def test_p1db_search_fails_without_compression(monkeypatch):
    levels = list(range(-30, 17))
    truth = dict(zip(levels, output_dbm(levels, rapp_law(10.0, 1.0))))
    monkeypatch.setattr(bench, "run_sweep", lambda writer, name, wanted, supply=None, carrier=None:
                        {level: truth[level] for level in wanted})
    with pytest.raises(fit.FitError, match="no 1 dB compression"):
        bench.p1db_search(None, "p1db", 4.0)


PACKAGE_LEVELS = [-30, -8, -4, 0, 2, 4, 6, 7]
TRUE_LAW = {"isat": 0.09, "order": 2.0, "cubic": 1.0, "even_cell": 0.13 / bench.CELLS, "even_limit": 0.39}


def packaged(law, even=None, share=0.4):
    """Records of a law behind a stand-in package, whose ground takes gain in proportion to the
    second harmonic and whose second harmonic sags as it grows, so that each round moves the
    package's effect. even(half peaks) replaces the law's even part where given."""
    voltages = np.array([share * drive_amplitude(level) for level in PACKAGE_LEVELS])
    currents = GM * voltages * fit.fundamental_ratio(voltages * GM / law["isat"], law["order"], law["cubic"])
    if even is None:
        seconds = law["even_cell"] * bench.CELLS * fit.even_second_harmonic(voltages / 2, law["even_limit"])
    else:
        seconds = even(voltages / 2)
    currents = currents * (1 - 2.0 * seconds)
    seconds = seconds / (1 + seconds / 0.1)
    return {level: (v, i, s, 0.0) for level, v, i, s in zip(PACKAGE_LEVELS, voltages, currents, seconds)}


def test_package_rounds_give_back_a_law_behind_the_package():
    records = packaged(TRUE_LAW)
    runs = []

    def run_model(law, index):
        runs.append(index)
        return packaged(law)

    law, model, (rms, even_rms) = bench.package_rounds(records, GM, run_model)
    assert runs == list(range(bench.PACKAGE_ROUNDS))
    assert law["even_cell"] == pytest.approx(TRUE_LAW["even_cell"], rel=0.01)
    assert law["even_limit"] == pytest.approx(TRUE_LAW["even_limit"], rel=0.01)
    amplitudes = [records[level][0] for level in PACKAGE_LEVELS[1:]]
    found = fit.compression_drop_db(amplitudes, GM, law["isat"], law["order"], records[-30][0], law["cubic"])
    truth = fit.compression_drop_db(amplitudes, GM, 0.09, 2.0, records[-30][0], 1.0)
    assert np.allclose(found, truth, atol=0.02)
    assert bench.held_error_db(records, model) < 0.02
    assert bench.second_harmonic_error_db(records, model) < 0.05
    assert rms < 0.02 and even_rms < 0.01


def test_package_rounds_do_not_pile_up_a_misfit_of_the_even_law(monkeypatch):
    # A knee sharper than the law's leaves about 0.2 dB rms, which the rounds must not add to.
    def sharp(half):
        return 0.13 * half**2 / (1 + (half / 0.25) ** 4) ** 0.25

    records = packaged(TRUE_LAW, sharp)
    rounds = []
    fit_even = fit.fit_even

    def logged(*args):
        found = fit_even(*args)
        rounds.append(found[2])
        return found

    # the compression is not what this case is about, and its grid is slow
    monkeypatch.setattr(fit, "fit_compression", lambda *args: (0.09, 2.0, 1.0, 0.0))
    monkeypatch.setattr(fit, "fit_even", logged)
    bench.package_rounds(records, GM, lambda law, index: packaged(law), rounds=8)
    assert len(rounds) == 8 and rounds[0] > 0.15
    assert max(rounds) < rounds[0] + 0.05


def test_package_rounds_fail_on_a_short_or_silent_model_run():
    records = packaged(TRUE_LAW)
    with pytest.raises(MeasurementError, match="lacks levels"):
        bench.package_rounds(records, GM, lambda law, index: {level: packaged(law)[level] for level in (-30, 0)})

    def silent(law, index):
        return {level: record[:2] + (0.0, 0.0) for level, record in packaged(law).items()}

    with pytest.raises(MeasurementError, match="no second harmonic"):
        bench.package_rounds(records, GM, silent)
