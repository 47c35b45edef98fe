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


def held_records(levels, limit, order, cubic, share=0.4):
    """Pin voltage and drain current of a held-drain run whose current follows the law exactly."""
    voltages = np.array([share * drive_amplitude(level) for level in levels])
    currents = GM * voltages * fit.fundamental_ratio(voltages * GM / limit, order, cubic)
    return dict(zip(levels, zip(voltages, currents)))


def test_held_drain_curve_gives_back_its_law():
    records = held_records([-30, -8, -4, 0, 2, 4, 6], 0.06, 2.0, 1.0)
    limit, order, cubic, rms = bench.fit_held(records, GM)
    assert limit == pytest.approx(0.06, rel=0.05)
    law = fit.compression_drop_db([0.3, 0.6, 0.9], GM, limit, order, 0.01, cubic)
    truth = fit.compression_drop_db([0.3, 0.6, 0.9], GM, 0.06, 2.0, 0.01, 1.0)
    assert np.allclose(law, truth, atol=0.05)
    assert rms < 0.02


def test_held_drain_fit_reads_the_pin_voltage_not_the_drive():
    levels = [-30, -8, -4, 0, 2, 4, 6, 8, 10]
    # the same current law on pins that take a quarter less of the drive
    full = bench.fit_held(held_records(levels, 0.06, 2.0, 1.0, 0.4), GM)
    less = bench.fit_held(held_records(levels, 0.06, 2.0, 1.0, 0.3), GM)
    assert less[0] == pytest.approx(full[0], rel=0.05)


def test_held_drain_without_reference_or_compression_fails():
    records = held_records([-30, -8, -4, 0], 0.06, 2.0, 1.0)
    with pytest.raises(fit.FitError, match="no 1 dB compression"):
        bench.fit_held(records, GM)
    del records[-30]
    with pytest.raises(MeasurementError, match="reference level"):
        bench.fit_held(records, GM)


def write_held(path, time, voltage, current, tail=""):
    lines = [" time vin idiff"] + [f" {t:.10e} {v:.10e} {i:.10e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(lines) + "\n" + tail)


def test_held_records_read_pins_and_drains(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    carrier = np.sin(2 * np.pi * 900e6 * time)
    (tmp_path / "held_levels.txt").write_text("\nheld_m30 -30\nheld_p2 2\n")
    write_held(tmp_path / "held_m30.txt", time, 0.01 * carrier, 0.75e-3 * carrier)
    write_held(tmp_path / "held_p2.txt", time, 0.4 * carrier, 15e-3 * carrier + 3e-3 * carrier**3)
    records = bench.held_records(tmp_path, "held")
    assert records[-30] == pytest.approx((0.01, 0.75e-3), rel=1e-3)
    # the third-order term adds three quarters of its peak to the fundamental
    assert records[2][1] == pytest.approx(15e-3 + 0.75 * 3e-3, rel=1e-3)
    assert bench.transconductance_drops(records)[2] == pytest.approx(
        20 * np.log10(0.075 / (17.25e-3 / 0.4)), abs=1e-3
    )


def test_garbled_short_or_silent_held_run_fails(tmp_path):
    time = np.arange(0, 30e-9 + 1e-15, 10e-12)
    carrier = np.sin(2 * np.pi * 900e6 * time)
    (tmp_path / "held_levels.txt").write_text("held_m30 -30\n")
    write_held(tmp_path / "held_m30.txt", time, 0.01 * carrier, 0 * carrier)
    with pytest.raises(MeasurementError, match="no 900 MHz tone"):
        bench.held_records(tmp_path, "held")
    write_held(tmp_path / "held_m30.txt", time[:1500], carrier[:1500], carrier[:1500])
    with pytest.raises(MeasurementError, match="ends at"):
        bench.held_records(tmp_path, "held")
    write_held(tmp_path / "held_m30.txt", time, carrier, carrier, tail=" 3.1e-08 2.0e-0x 1\n")
    with pytest.raises(MeasurementError, match="cannot parse"):
        bench.held_records(tmp_path, "held")
    (tmp_path / "held_m30.txt").write_text(" time vin\n 0 0\n")
    with pytest.raises(MeasurementError):
        bench.held_records(tmp_path, "held")


def test_held_error_needs_every_level_of_the_model():
    records = held_records([-30, -8, 0, 4], 0.06, 2.0, 1.0)
    assert bench.held_error_db(records, records) == 0
    shifted = held_records([-30, -8, 0, 4], 0.05, 2.0, 1.0)
    assert bench.held_error_db(records, shifted) > 0.3
    with pytest.raises(MeasurementError, match="lacks levels"):
        bench.held_error_db(records, {level: records[level] for level in (-30, -8)})
