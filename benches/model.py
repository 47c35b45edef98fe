#!/usr/bin/env python3
"""Model bench: fit the path model to block runs at this corner, then hold it to the transistors through the fixture."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from terda_meas import MeasurementError  # noqa: E402
from terda_model import bench, fit  # noqa: E402


def main():
    corner = bench.Corner()
    transistors = corner.transistors()

    # small signal at two supplies, gain per code through the transformer
    low_supply = round(corner.vdd * bench.SUPPLY_FRACTION, 4)
    block = bench.ac_block(corner, transistors, [corner.vdd, low_supply])
    transistor_gains = bench.ac_fixture(transistors, "ac_fixture")

    # knee, common-mode input, then compression and even order behind the package
    parameters, records, model_records, (compression_rms, even_rms, knee_rms) = bench.nominal_fit(
        corner, transistors, block
    )
    gm_nominal = abs(block[corner.vdd][0])
    gm_low = abs(block[low_supply][0])
    step = low_supply - corner.vdd
    parameters["gm_vdd"] = (gm_low / gm_nominal - 1) / step

    # Limit at the low supply from two levels. The closed form leaves out the package, so its
    # target is moved by what the package did to the model at the corner's own supply.
    upper = bench.first_compressed(bench.transconductance_drops(records))
    package_effect = bench.transconductance_drops(model_records)[upper] - fit.compression_drop_db(
        [records[upper][0]], gm_nominal, parameters["isat"], parameters["order"],
        records[bench.REFERENCE_LEVEL][0], parameters["cubic"],
    )[0]
    low_records = bench.run_package(transistors, "package_low", [bench.REFERENCE_LEVEL, upper], low_supply)
    low_limit = fit.fit_limit(
        [low_records[upper][0]],
        [bench.transconductance_drops(low_records)[upper] - package_effect],
        gm_low,
        parameters["order"],
        parameters["cubic"],
        low_records[bench.REFERENCE_LEVEL][0],
    )
    parameters["isat_vdd"] = (low_limit / parameters["isat"] - 1) / step

    # wake-up from pd release
    wave = bench.wake_run(transistors, "wake")
    release = bench.wake_release(wave, corner.vdd_logic)
    transistor_wake = bench.wake_time(wave, release)
    tau, threshold, wake_rms = fit.fit_wakeup(
        wave["time"], wave["idiff"], release, bench.WAKE_CARRIER, bench.WAKE_CYCLES, bench.WAKE_FINAL,
        bench.WAKE_SOFTNESS,
    )
    parameters.update(tau_wake=tau, wake_on=threshold, wake_soft=bench.WAKE_SOFTNESS)
    fit_minutes = bench.cpu_minutes()
    card = bench.write_card(corner, parameters)

    # the model through the same source, package, fixture and transformer
    model = corner.model(parameters)
    model_gains = bench.ac_fixture(model, "model_ac_fixture")
    model_point = bench.p1db_of(bench.run_sweep(model, "model_sweep", bench.MODEL_LEVELS))
    model_oip3, model_tone = bench.two_tone(model, "model_two_tone")
    model_wave = bench.wake_run(model, "model_wake")
    model_wake = bench.wake_time(model_wave, bench.wake_release(model_wave, corner.vdd_logic))

    # The transistors' sweep starts at the model's compression point and ends on two levels
    # 1 dB apart about 1 dB of compression, where a full 1 dB sweep would interpolate too.
    transistor_point, transistor_powers = bench.p1db_search(transistors, "p1db", model_point.input_dbm)
    transistor_oip3, transistor_tone = bench.two_tone(transistors, "two_tone")

    print(f"fitted parameters in {card}")
    figures = bench.report_parameters(parameters)
    figures += [
        ("fit_carrier_mhz", bench.FIT_CARRIER / 1e6),
        ("fit_compression_rms_db", compression_rms),
        ("fit_even_rms_db", even_rms),
        ("fit_knee_rms", knee_rms),
        ("fit_wakeup_rms", wake_rms),
        ("held_model_error_db", bench.held_error_db(records, model_records)),
        ("held_second_harmonic_error_db", bench.second_harmonic_error_db(records, model_records)),
        ("p1db_dbm", model_point.output_dbm),
        ("transistor_p1db_dbm", transistor_point.output_dbm),
        ("p1db_error_db", abs(model_point.output_dbm - transistor_point.output_dbm)),
        ("p1db_model_minus_transistors_db", model_point.output_dbm - transistor_point.output_dbm),
        ("oip3_dbm", model_oip3),
        ("transistor_oip3_dbm", transistor_oip3),
        ("oip3_error_db", abs(model_oip3 - transistor_oip3)),
        ("oip3_model_minus_transistors_db", model_oip3 - transistor_oip3),
        ("tone_dbm", model_tone),
        ("transistor_tone_dbm", transistor_tone),
        ("gain_code4_db", model_gains[-1]),
        ("transistor_gain_code4_db", transistor_gains[-1]),
    ]
    figures += [("step_db", value) for value in bench.steps(model_gains)]
    figures += [("transistor_step_db", value) for value in bench.steps(transistor_gains)]
    figures += [
        ("wake_us", model_wake * 1e6),
        ("transistor_wake_us", transistor_wake * 1e6),
        ("fit_levels", len(records) + len(low_records)),
        ("transistor_p1db_levels", len(transistor_powers)),
        ("fit_cpu_min", fit_minutes),
        ("cpu_min", bench.cpu_minutes()),
    ]
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
