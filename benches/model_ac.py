#!/usr/bin/env python3
"""Small-signal part of the path model fit: the model's gain per code against the transistors'."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from terda_meas import MeasurementError  # noqa: E402
from terda_model import bench  # noqa: E402


# Only the AC block runs, so a fault in front of the transconductor is judged in seconds. The
# compression and wake-up parameters keep their defaults, which no AC figure depends on.
def main():
    corner = bench.Corner()
    transistors = corner.transistors()
    block = bench.ac_block(corner, transistors, [corner.vdd])
    parameters = bench.small_signal_parameters(corner, block)
    transistor_gains = bench.ac_fixture(transistors, "ac_fixture")
    bench.write_card(corner, parameters)
    model_gains = bench.ac_fixture(corner.model(parameters), "model_ac_fixture")

    figures = bench.report_parameters(parameters)
    figures += [
        ("gain_code4_db", model_gains[-1]),
        ("transistor_gain_code4_db", transistor_gains[-1]),
        ("gain_error_db", abs(model_gains[-1] - transistor_gains[-1])),
    ]
    figures += [("step_db", value) for value in bench.steps(model_gains)]
    bench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_ac: {error}", file=sys.stderr)
        sys.exit(1)
