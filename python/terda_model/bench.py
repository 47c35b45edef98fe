"""Block runs at one corner, the fit of the path model to them, and the model's own runs."""

import math
import os
import re
import resource
from pathlib import Path

from terda_meas import (
    MeasurementError,
    compression_point,
    crossing_time,
    power_dbm,
    read_key_values,
    read_wrdata,
    settling_time,
    tone_amplitude,
)

from . import decks, fit, ngspice
from .decks import DeckWriter, P1DB_CARRIER, P1DB_RECORD, P1DB_STOP, REFERENCE_LEVEL, SWEEP_LEVELS

LOAD_OHMS = 50.0
CODES = (0, 1, 2, 3, 4)
CELLS = 16

# the second supply of the supply-sensitivity runs, as a fraction of the corner's
SUPPLY_FRACTION = 0.95

# first transistor levels; the sweep then closes in on the two levels about 1 dB of compression
FIRST_LEVELS = [-30, -8, -4, 0, 2, 4]

# Carrier of the held-drain run. The compression is fitted to the drain current of one path with
# its drains held at the supply, never to the fixture's sweep that the P1dB comparison reads.
FIT_CARRIER = P1DB_CARRIER

# Wake-up block run: a 200 MHz carrier at 10 mV on the gates, 100 ps steps, one path with its
# outputs held at the supply. The 20 ns envelope window still resolves the 0.2 us rise.
WAKE_CARRIER = 200e6
WAKE_DRIVE = 0.02
WAKE_RELEASE = 50e-9
WAKE_STOP = 1.05e-6
WAKE_STEP = 100e-12
WAKE_CYCLES = 4
WAKE_FINAL = 50e-9
WAKE_TOLERANCE_DB = 0.5
WAKE_SOFTNESS = 0.05


class Corner:
    """What signoff hands a command bench: run folder, header, netlist and supplies."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [
            name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC")
            if not environ.get(name)
        ]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; run this bench through signoff")
        self.run_dir = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: file not found")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vdd_logic = float(environ["SIGNOFF_VDD_LOGIC"])
        except ValueError:
            raise MeasurementError("SIGNOFF_VDD or SIGNOFF_VDD_LOGIC is not a number") from None

    def transistors(self):
        return DeckWriter(self.run_dir, self.header, self.netlist)

    def model(self, parameters):
        return DeckWriter(self.run_dir, self.header, self.netlist, parameters)


def sweep_powers(run_dir, name, carrier=P1DB_CARRIER):
    """Output power of every level of a compression deck, the record and tone as the p1db bench takes them."""
    levels = read_key_values(Path(run_dir) / f"{name}_levels.txt")
    powers = {}
    for key, level in levels.items():
        if not re.fullmatch(r"\w+", key):
            raise MeasurementError(f"{name}_levels.txt: level name {key!r} is not a plain word")
        wave = read_wrdata(Path(run_dir) / f"{key}.txt", ["v(load)"])
        time = wave["time"]
        if time[-1] < P1DB_STOP * (1 - 1e-6):
            raise MeasurementError(f"{key}.txt ends at {time[-1]:.6g} s, before {P1DB_STOP:g} s")
        amplitude = tone_amplitude(time, wave["v(load)"], carrier, time[-1] - P1DB_RECORD, P1DB_RECORD)
        powers[int(round(level))] = power_dbm(amplitude, LOAD_OHMS)
    return powers


def run_sweep(writer, name, levels, supply=None, carrier=P1DB_CARRIER):
    deck = writer.compression(name, levels, supply, carrier)
    ngspice.run(deck, analyses=len(levels), outputs=[f"{name}_levels.txt"])
    return sweep_powers(writer.run_dir, name, carrier)


def drops_db(powers):
    if REFERENCE_LEVEL not in powers:
        raise MeasurementError(f"the sweep lacks its reference level {REFERENCE_LEVEL} dBm")
    reference_gain = powers[REFERENCE_LEVEL] - REFERENCE_LEVEL
    return {level: reference_gain - (power - level) for level, power in powers.items()}


def next_level(drops):
    """The next sweep level to run, or None once two neighbours of the sweep bracket 1 dB of compression."""
    known = sorted(drops)
    compressed = [level for level in known if level != REFERENCE_LEVEL and drops[level] >= 1.0]
    if not compressed:
        # 2 dB strides until the gain has dropped by 1 dB, then halving between neighbours
        higher = [level for level in SWEEP_LEVELS if level >= known[-1] + 2]
        if not higher:
            change = [drops[level] for level in known if level != REFERENCE_LEVEL]
            raise fit.FitError(
                f"no 1 dB compression up to {known[-1]} dBm of drive, the gain changes by"
                f" {-max(change):+.3f} to {-min(change):+.3f} dB against {REFERENCE_LEVEL} dBm"
            )
        return higher[0]
    upper = compressed[0]
    lower = max(level for level in known if level < upper)
    between = [level for level in SWEEP_LEVELS if lower < level < upper]
    if not between:
        return None
    return between[len(between) // 2]


def held_records(run_dir, name, carrier=FIT_CARRIER):
    """Pin voltage and drain current amplitudes of every level of a held-drain run."""
    levels = read_key_values(Path(run_dir) / f"{name}_levels.txt")
    records = {}
    for key, level in levels.items():
        if not re.fullmatch(r"\w+", key):
            raise MeasurementError(f"{name}_levels.txt: level name {key!r} is not a plain word")
        wave = read_wrdata(Path(run_dir) / f"{key}.txt", ["vin", "idiff"])
        time = wave["time"]
        if time[-1] < P1DB_STOP * (1 - 1e-6):
            raise MeasurementError(f"{key}.txt ends at {time[-1]:.6g} s, before {P1DB_STOP:g} s")
        start = time[-1] - P1DB_RECORD
        voltage, current = (
            abs(tone_amplitude(time, wave[column], carrier, start, P1DB_RECORD)) for column in ("vin", "idiff")
        )
        if not (voltage > 0 and current > 0):
            raise MeasurementError(f"{key}.txt: no {carrier / 1e6:g} MHz tone on the pins or the drains")
        records[int(round(level))] = (voltage, current)
    return records


def run_held(writer, name, levels, supply=None, carrier=FIT_CARRIER):
    deck = writer.held_drain(name, levels, supply, carrier)
    ngspice.run(deck, analyses=len(levels), outputs=[f"{name}_levels.txt"])
    return held_records(writer.run_dir, name, carrier)


def transconductance_drops(records):
    """Drop of the large-signal transconductance (drain current over pin voltage) against the reference level."""
    if REFERENCE_LEVEL not in records:
        raise MeasurementError(f"the run lacks its reference level {REFERENCE_LEVEL} dBm")
    voltage, current = records[REFERENCE_LEVEL]
    reference = current / voltage
    return {level: 20 * math.log10(reference * voltage / current) for level, (voltage, current) in records.items()}


def held_sweep(writer, name, supply=None):
    records = run_held(writer, name, FIRST_LEVELS, supply)
    count = 0
    while (level := next_level(transconductance_drops(records))) is not None:
        count += 1
        records.update(run_held(writer, f"{name}{count}", [level], supply))
    return records


def held_error_db(transistors, model):
    """Worst difference of the transconductance drop between the model's held-drain run and the transistors'."""
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise MeasurementError(f"the model's held-drain run lacks levels {missing}")
    measured, fitted = transconductance_drops(transistors), transconductance_drops(model)
    return max(abs(fitted[level] - measured[level]) for level in transistors)


def p1db_of(powers):
    levels = sorted(powers)
    return compression_point(levels, [powers[level] for level in levels])


def first_compressed(drops):
    return min(level for level in drops if level != REFERENCE_LEVEL and drops[level] >= 1.0)


def input_amplitude(level, share=0.5):
    """Differential input peak at the path's pins, for the share of the open-circuit drive they take."""
    return decks.drive_amplitude(level) * share


def fit_held(records, gm):
    """The law's limit, order and cubic term from a held-drain run, on the pin voltages measured there."""
    drops = transconductance_drops(records)
    levels = [level for level in sorted(records) if level != REFERENCE_LEVEL]
    return fit.fit_compression(
        [records[level][0] for level in levels],
        [drops[level] for level in levels],
        gm,
        records[REFERENCE_LEVEL][0],
    )


def ac_block(corner, writer, supplies):
    deck = writer.ac_block([4], supplies)
    ngspice.run(deck, outputs=["ac_block.txt"])
    values = read_key_values(corner.run_dir / "ac_block.txt")
    results = {}
    for supply in supplies:
        key = f"4_{supply:.4f}".replace(".", "p")
        try:
            gm = complex(values[f"gm_re_{key}"], values[f"gm_im_{key}"])
            admittance = complex(values[f"y_re_{key}"], values[f"y_im_{key}"])
            idc = values[f"idc_{key}"]
            share = values[f"share_{key}"]
        except KeyError as error:
            raise MeasurementError(f"ac_block.txt: no value {error.args[0]}") from None
        if not 0 < share < 1:
            raise MeasurementError(f"ac_block.txt: the input takes {share:.4g} of the drive")
        results[supply] = (gm, admittance, idc, share)
    try:
        results["down"] = complex(values["y_re_down"], values["y_im_down"])
    except KeyError as error:
        raise MeasurementError(f"ac_block.txt: no value {error.args[0]}") from None
    return results


def ac_fixture(writer, name):
    deck = writer.ac_fixture(name, CODES)
    ngspice.run(deck, outputs=[f"{name}.txt"])
    values = read_key_values(writer.run_dir / f"{name}.txt")
    try:
        return [values[f"gain_{code}"] for code in CODES]
    except KeyError as error:
        raise MeasurementError(f"{name}.txt: no value {error.args[0]}") from None


def small_signal_parameters(corner, block):
    gm, admittance, idc, share = block[corner.vdd]
    omega = 2 * math.pi * P1DB_CARRIER
    # The termination is set so that the model's input takes the same share of the drive as
    # the transistors' at 900 MHz, gate capacitance included.
    return {
        "rin": 100.0 * share / (1 - share),
        "gm_cell": abs(gm) / CELLS,
        "vdd_nom": corner.vdd,
        "idc_cell": idc / CELLS,
        "cout": max(admittance.imag / omega, 0.0),
        "cout_off": max(block["down"].imag / omega, 0.0),
        "gout": max(admittance.real / 2, 0.0),
    }


def wake_run(writer, name):
    deck = writer.wakeup(name, WAKE_CARRIER, WAKE_DRIVE, WAKE_RELEASE, WAKE_STOP, WAKE_STEP)
    ngspice.run(deck, analyses=1, outputs=[f"{name}.txt"])
    wave = read_wrdata(writer.run_dir / f"{name}.txt", ["idiff", "v(pd_buf)"])
    return wave


def wake_release(wave, vdd_logic):
    return crossing_time(wave["time"], wave["v(pd_buf)"], vdd_logic / 2, "falling")


def wake_time(wave, release):
    centres, amplitudes = fit.normalized_envelope(
        wave["time"], wave["idiff"], WAKE_CARRIER, WAKE_CYCLES, WAKE_FINAL
    )
    return settling_time(centres, amplitudes, release, 1.0, WAKE_TOLERANCE_DB)


def model_sweep(writer):
    """The model over every sweep level; cheap, so no search."""
    return run_sweep(writer, "model_sweep", SWEEP_LEVELS)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def write_card(corner, parameters):
    path = corner.run_dir / "model_card.spice"
    path.write_text(decks.model_card(parameters) + "\n")
    return path


def steps(gains):
    return [gains[index + 1] - gains[index] for index in range(len(gains) - 1)]


def report_parameters(parameters):
    """The fitted parameters as figures, in readable units; those not fitted here are left out."""
    scales = [
        ("fit_rin_ohm", "rin", 1.0),
        ("fit_gm_cell_ms", "gm_cell", 1e3),
        ("fit_gm_vdd_per_v", "gm_vdd", 1.0),
        ("fit_isat_ma", "isat", 1e3),
        ("fit_isat_vdd_per_v", "isat_vdd", 1.0),
        ("fit_order", "order", 1.0),
        ("fit_cubic", "cubic", 1.0),
        ("fit_cout_ff", "cout", 1e15),
        ("fit_cout_off_ff", "cout_off", 1e15),
        ("fit_gout_us", "gout", 1e6),
        ("fit_idc_cell_ma", "idc_cell", 1e3),
        ("fit_tau_wake_ns", "tau_wake", 1e9),
        ("fit_wake_on", "wake_on", 1.0),
    ]
    return [(figure, parameters[name] * scale) for figure, name, scale in scales if name in parameters]


def nominal_fit(corner, writer, block):
    """gm and output admittance at 900 MHz, compression from the held-drain run, at the corner's own supply."""
    parameters = small_signal_parameters(corner, block)
    records = held_sweep(writer, "held")
    gm = parameters["gm_cell"] * CELLS
    limit, order, cubic, rms = fit_held(records, gm)
    parameters.update(isat=limit, order=order, cubic=cubic)
    return parameters, records, rms


def bench_run(writer, bench, measure, analyses=0, outputs=()):
    """A bench deck of benches/ run in its own folder, and its figures as the bench's post script reads them."""
    folder = writer.folder(bench if writer.parameters is None else f"model_{bench}")
    try:
        deck = folder.bench_deck(bench)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    ngspice.run(deck, analyses=analyses, outputs=outputs)
    return dict(measure(folder.run_dir))
