#!/usr/bin/env python3
"""Datasheet curves from a sign-off run folder: python3 scripts/datasheet_plots.py RUNS [OUTPUT]."""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from terda_meas import read_wrdata, resample  # noqa: E402

CORNERS = {"tt": (2.5, 1.2), "ss_cold": (2.25, 1.08), "ff_hot": (2.75, 1.32)}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODES = range(5)

# every figure says where it comes from
SOURCE = "extracted core, schematic around it"


def load_post():
    spec = importlib.util.spec_from_file_location("terda_post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots: no run folder {folder}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# output power and gain against drive
def plot_p1db(post, runs, output):
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        drive, power, *_ = post.p1db_levels(run_folder(runs, "p1db", corner))
        order = np.argsort(drive)
        drive = np.asarray(drive)[order]
        power = np.asarray(power)[order]
        point = post.compression_point(drive, power)
        colour = COLOURS[corner]
        power_axis.plot(drive, power, "o-", color=colour, markersize=3, label=corner)
        power_axis.plot(point.input_dbm, point.output_dbm, "x", color=colour, markersize=8)
        gain_axis.plot(drive, power - drive, "o-", color=colour, markersize=3, label=corner)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power (dBm)")
    power_axis.set_title("900 MHz, code 4 (x: P1dB)")
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("transducer gain (dB)")
    gain_axis.set_title(SOURCE, fontsize=8)
    for axis in (power_axis, gain_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, output / "datasheet_p1db.png")


# voltage gain against frequency, every code
def plot_gain(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = run_folder(runs, "gain", corner)
        for code in CODES:
            wave = read_wrdata(folder / f"gain_code{code}.txt", ["response"], scale="frequency")
            style = "-" if corner == "tt" else ":"
            label = f"code {code}" if corner == "tt" else None
            axis.plot(wave["frequency"] / 1e6, wave["response"], style, color=f"C{code}",
                      label=label)
    axis.axvspan(500, 900, color="0.9", zorder=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("voltage gain (dB)")
    axis.set_title(f"tt solid, ss_cold and ff_hot dotted; {SOURCE}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=5, loc="lower center")
    save(figure, output / "datasheet_gain.png")


# output spectrum with 20 mV, 10 MHz on the RF supply
def plot_ripple(post, runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        wave = read_wrdata(run_folder(runs, "ripple", corner) / post.RIPPLE_WAVES["rf"],
                           [post.LOAD])
        time = wave["time"]
        period = post.RIPPLE_RECORD
        points = 8192
        _, samples = resample(time, wave[post.LOAD], time[-1] - period, period, points)
        spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
        frequency = np.arange(spectrum.size) / period
        power = 10 * np.log10(np.maximum(spectrum, 1e-12) ** 2 / (2 * post.LOAD_OHMS) * 1e3)
        near = (frequency > 800e6) & (frequency < 1000e6)
        axis.plot(frequency[near] / 1e6, power[near], ".-", color=COLOURS[corner], label=corner,
                  markersize=4)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output power (dBm), 10 MHz bins")
    axis.set_title(f"20 mV at 10 MHz on vdd, 900 MHz carrier; {SOURCE}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output / "datasheet_ripple.png")


# carrier envelope after the power-down release
def plot_wakeup(post, runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, (_, logic) in CORNERS.items():
        release, centres, amplitudes, final = post.wakeup_envelope(
            run_folder(runs, "wakeup", corner), logic / 2)
        after = centres >= release
        relative = 20 * np.log10(np.maximum(amplitudes[after], 1e-9) / final)
        axis.plot((centres[after] - release) * 1e6, relative, color=COLOURS[corner], label=corner)
    axis.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("time after pd release (us)")
    axis.set_ylabel("900 MHz output against final (dB)")
    axis.set_title(f"code 4; grey: within 0.5 dB; {SOURCE}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output / "datasheet_wakeup.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run, for example "
                        "build/signoff/terda/spec")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc")
    arguments = parser.parse_args()
    post = load_post()
    plot_p1db(post, arguments.runs, arguments.output)
    plot_gain(arguments.runs, arguments.output)
    plot_ripple(post, arguments.runs, arguments.output)
    plot_wakeup(post, arguments.runs, arguments.output)


if __name__ == "__main__":
    main()
