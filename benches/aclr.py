#!/usr/bin/env python3
"""ACLR bench on the path model, fitted to block runs made here at the same corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from terda_meas import MeasurementError, read_wrdata  # noqa: E402
from terda_model import aclr, bench, decks, ngspice  # noqa: E402

# The multitone stands in for the 6 MHz OFDM channel. 59 tones 100 kHz apart fill the channel,
# and with random phases the adjacent channel fills with thousands of third- and fifth-order
# products rather than a few lines. It leaves out the peak-to-average of OFDM (this set peaks
# 6.6 dB over its mean, where OFDM reaches 10 dB and more), the AM-PM and memory that the model
# does not have, and noise.
CARRIER = 900e6
SPACING = 100e3
TONES = 59
SEED = 7
CHANNEL = 6e6
OFFSET = 6e6
TARGET_DBM = -5.0
SETTLE = 1e-6
RECORD = 1 / SPACING
STEP = 10e-12
# Past this error of the channel power the drive is scaled and the run repeated.
POWER_TOLERANCE_DB = 0.05


def run_multitone(writer, name, tone_dbm, offsets, phases):
    amplitude = decks.drive_amplitude(tone_dbm)
    deck = writer.multitone(
        name, CARRIER + offsets, [amplitude] * offsets.size, phases, SETTLE + RECORD, STEP
    )
    ngspice.run(deck, analyses=1, outputs=[f"{name}.txt"])
    wave = read_wrdata(writer.run_dir / f"{name}.txt", ["v(load)"])
    time = wave["time"]
    frequencies, powers = aclr.record_spectrum(
        time, wave["v(load)"], time[-1] - RECORD, RECORD, CARRIER + OFFSET + CHANNEL, bench.LOAD_OHMS
    )
    main = aclr.channel_power(frequencies, powers, CARRIER, CHANNEL)
    lower, upper = aclr.aclr_dbc(frequencies, powers, CARRIER, OFFSET, CHANNEL)
    return 10 * np.log10(main / 1e-3), lower, upper


def main():
    corner = bench.Corner()
    transistors = corner.transistors()
    block = bench.ac_block(corner, transistors, [corner.vdd])
    parameters, records, _, (compression_rms, _, _) = bench.nominal_fit(corner, transistors, block)
    transistor_minutes = bench.cpu_minutes()
    bench.write_card(corner, parameters)
    model = corner.model(parameters)

    # small-signal power gain of the model, then the drive per tone for the target
    reference = bench.run_sweep(model, "model_reference", [bench.REFERENCE_LEVEL])
    gain = reference[bench.REFERENCE_LEVEL] - bench.REFERENCE_LEVEL
    offsets, phases = aclr.multitone(TONES, SPACING, SEED)
    tone_dbm = TARGET_DBM - gain - 10 * np.log10(TONES)
    output_dbm, lower, upper = run_multitone(model, "multitone", tone_dbm, offsets, phases)
    if abs(output_dbm - TARGET_DBM) > POWER_TOLERANCE_DB:
        tone_dbm += TARGET_DBM - output_dbm
        output_dbm, lower, upper = run_multitone(model, "multitone2", tone_dbm, offsets, phases)

    # numerical floor: the same run with the compression pushed far out
    linear = dict(parameters, isat=1e3 * parameters["isat"], even_cell=0.0)
    _, floor_lower, floor_upper = run_multitone(corner.model(linear), "multitone_linear", tone_dbm, offsets, phases)

    figures = bench.report_parameters(parameters)
    figures += [
        ("fit_compression_rms_db", compression_rms),
        ("aclr_dbc", min(lower, upper)),
        ("aclr_lower_dbc", lower),
        ("aclr_upper_dbc", upper),
        ("channel_dbm", output_dbm),
        ("papr_db", aclr.peak_to_average_db(offsets, phases)),
        ("floor_dbc", min(floor_lower, floor_upper)),
        ("transistor_levels", len(records)),
        ("transistor_cpu_min", transistor_minutes),
        ("cpu_min", bench.cpu_minutes()),
    ]
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"aclr: {error}", file=sys.stderr)
        sys.exit(1)
