"""Block runs at one corner, the fit of the path model to them, and the model's own runs."""

import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from terda_meas import (
    MeasurementError,
    compression_point,
    crossing_time,
    oip3_dbm,
    power_dbm,
    read_key_values,
    read_wrdata,
    settling_time,
    tone_amplitude,
    tone_amplitudes,
    window_mean,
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

# Rounds of the packaged fit. Each round runs the model in the same packaged block and moves
# the closed-form targets by what the package did to it.
PACKAGE_ROUNDS = 4
MOVED_LEAST_DROP_DB = 0.2

# Knee block run: the current added to path 1's reference for the high-current characteristic
# (about 35 mA a side at tt against 12 mA), the sweep, and where the output conductance is read.
KNEE_EXTRA_IREF = [0.0, 233e-6]
KNEE_LOWEST = 0.1
KNEE_STEP = 0.05
KNEE_LINE_FROM = 1.5

# two tones of the oip3 bench, one record on 6 MHz bins after a shorter settling
TWO_TONES = (696e6, 702e6)
TWO_TONE_AMPLITUDE = 0.1
TWO_TONE_SETTLE = 40e-9
TWO_TONE_RECORD = 1e-6 / 6

# levels of the model's own compression sweep, 1 dB apart like the transistors' search
MODEL_LEVELS = [REFERENCE_LEVEL] + list(range(-8, 17))

# Carrier of the held-drain run. The compression is fitted to the drain current of one path
# behind the package with its drain wires held at the supply, never to the fixture's sweep that
# the P1dB comparison reads.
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


def transconductance_drops(records):
    """Drop of the large-signal transconductance (drain current over pin voltage) against the reference level."""
    if REFERENCE_LEVEL not in records:
        raise MeasurementError(f"the run lacks its reference level {REFERENCE_LEVEL} dBm")
    voltage, current = records[REFERENCE_LEVEL][:2]
    reference = current / voltage
    return {level: 20 * math.log10(reference * record[0] / record[1]) for level, record in records.items()}


def package_records(run_dir, name, carrier=FIT_CARRIER):
    """Pin voltage, differential drain current, second harmonic and mean of the common drain
    current of every level of a packaged held-drain run, all as amplitudes in V and A."""
    levels = read_key_values(Path(run_dir) / f"{name}_levels.txt")
    records = {}
    for key, level in levels.items():
        if not re.fullmatch(r"\w+", key):
            raise MeasurementError(f"{name}_levels.txt: level name {key!r} is not a plain word")
        wave = read_wrdata(Path(run_dir) / f"{key}.txt", ["vin", "idiff", "icommon"])
        time = wave["time"]
        if time[-1] < P1DB_STOP * (1 - 1e-6):
            raise MeasurementError(f"{key}.txt ends at {time[-1]:.6g} s, before {P1DB_STOP:g} s")
        start = time[-1] - P1DB_RECORD
        voltage, current = (
            abs(tone_amplitude(time, wave[column], carrier, start, P1DB_RECORD)) for column in ("vin", "idiff")
        )
        second = abs(tone_amplitude(time, wave["icommon"], 2 * carrier, start, P1DB_RECORD))
        mean = window_mean(time, wave["icommon"], start, time[-1])
        if not (voltage > 0 and current > 0):
            raise MeasurementError(f"{key}.txt: no {carrier / 1e6:g} MHz tone on the pins or the drains")
        records[int(round(level))] = (voltage, current, second, mean)
    return records


def run_package(writer, name, levels, supply=None, carrier=FIT_CARRIER):
    deck = writer.held_package(name, levels, supply, carrier)
    ngspice.run(deck, analyses=len(levels), outputs=[f"{name}_levels.txt"])
    return package_records(writer.run_dir, name, carrier)


def package_sweep(writer, name, supply=None):
    records = run_package(writer, name, FIRST_LEVELS, supply)
    count = 0
    while (level := next_level(transconductance_drops(records))) is not None:
        count += 1
        records.update(run_package(writer, f"{name}{count}", [level], supply))
    return records


def second_harmonic_error_db(transistors, model):
    """Worst ratio in dB of the model's common-current second harmonic to the transistors',
    over the levels above the reference."""
    levels = [level for level in transistors if level != REFERENCE_LEVEL]
    missing = sorted(set(levels) - set(model))
    if missing:
        raise MeasurementError(f"the model's packaged run lacks levels {missing}")
    return max(abs(20 * math.log10(model[level][2] / transistors[level][2])) for level in levels)


def knee_characteristics(run_dir, name):
    levels = read_key_values(Path(run_dir) / f"{name}_levels.txt")
    curves = []
    for key in levels:
        if not re.fullmatch(r"\w+", key):
            raise MeasurementError(f"{name}_levels.txt: name {key!r} is not a plain word")
        wave = read_wrdata(Path(run_dir) / f"{key}.txt", ["drain", "current"], scale="v-sweep")
        curves.append((wave["drain"], wave["current"]))
    if len(curves) != len(KNEE_EXTRA_IREF):
        raise MeasurementError(f"{name}_levels.txt: {len(curves)} characteristics, expected {len(KNEE_EXTRA_IREF)}")
    return curves


def knee_fit(corner, writer):
    """Knee of the drains from the DC output characteristic behind the package at two currents."""
    deck = writer.knee("knee", KNEE_EXTRA_IREF, KNEE_LOWEST, corner.vdd, KNEE_STEP)
    ngspice.run(deck, outputs=["knee_levels.txt"])
    curves = knee_characteristics(writer.run_dir, "knee")
    knee_v, knee_r, rms = fit.fit_knee(curves, KNEE_LINE_FROM)
    return {"knee_v": knee_v, "knee_r": knee_r}, rms


def common_mode_input(writer, rin):
    """Centre-tap resistance and capacitance of the model's input from the common-mode
    admittance of the path at twice the carrier, where the ground wires carry the even order."""
    frequency = 2 * P1DB_CARRIER
    deck = writer.ac_common("ac_common", frequency)
    ngspice.run(deck, outputs=["ac_common.txt"])
    values = read_key_values(writer.run_dir / "ac_common.txt")
    try:
        admittance = complex(values["y_re"], values["y_im"])
    except KeyError as error:
        raise MeasurementError(f"ac_common.txt: no value {error.args[0]}") from None
    if not (admittance.real > 0 and admittance.imag > 0):
        raise MeasurementError(f"ac_common.txt: common-mode input admittance {admittance:.4g} S is not an RC")
    impedance = 1 / admittance
    # The split termination alone already gives rin / 4, which can exceed the real part found.
    return {
        "rin_cm": max(impedance.real - rin / 4, 0.1),
        "cin_cm": -1 / (2 * math.pi * frequency * impedance.imag),
    }


def p1db_search(writer, name, guess):
    """Transistors' P1dB from as few fixture levels as the search needs, 1 dB apart at the end.

    The first pair straddles the guess; the interpolation is then the one a full 1 dB sweep gives.
    """
    first = int(math.floor(guess))
    powers = run_sweep(writer, name, [REFERENCE_LEVEL, first, first + 1])
    count = 0
    while True:
        drops = drops_db(powers)
        above = sorted(level for level in drops if level != REFERENCE_LEVEL)
        compressed = [level for level in above if drops[level] >= 1.0]
        if not compressed:
            level = above[-1] + 1
        else:
            upper = compressed[0]
            lower = [level for level in above if level < upper]
            if lower and upper - lower[-1] == 1:
                return p1db_of(powers), powers
            level = upper - 1 if not lower else (lower[-1] + upper) // 2
        if level > SWEEP_LEVELS[-1] or level <= REFERENCE_LEVEL:
            raise fit.FitError(f"no 1 dB compression found between {REFERENCE_LEVEL} and {SWEEP_LEVELS[-1]} dBm")
        count += 1
        powers.update(run_sweep(writer, f"{name}{count}", [level]))


def two_tone(writer, name):
    """OIP3 from the two tones of the oip3 bench, as its post script reads them."""
    deck = writer.two_tone(name, TWO_TONES, TWO_TONE_AMPLITUDE, TWO_TONE_SETTLE, TWO_TONE_RECORD)
    ngspice.run(deck, analyses=1, outputs=[f"{name}.txt"])
    wave = read_wrdata(writer.run_dir / f"{name}.txt", ["v(load)"])
    time = wave["time"]
    lower, upper = TWO_TONES
    amplitudes = tone_amplitudes(
        time, wave["v(load)"], [lower, upper, 2 * lower - upper, 2 * upper - lower],
        time[-1] - TWO_TONE_RECORD, TWO_TONE_RECORD,
    )
    tones = [power_dbm(amplitude, LOAD_OHMS) for amplitude in amplitudes]
    return oip3_dbm(*tones), min(tones[:2])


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


def ac_block(corner, writer, supplies):
    deck = writer.ac_block([4], supplies)
    ngspice.run(deck, outputs=["ac_block.txt"])
    values = read_key_values(writer.run_dir / "ac_block.txt")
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
    parameters = {
        "rin": 100.0 * share / (1 - share),
        "gm_cell": abs(gm) / CELLS,
        "vdd_nom": corner.vdd,
        "idc_cell": idc / CELLS,
    }

    # The model's path keeps the passives of terda_path, so the model itself carries only what
    # the transistor blocks add to the output admittance.
    bare = dict(parameters, cout=0.0, cout_off=0.0, gout=0.0)
    passive = ac_block(corner, corner.model(bare).folder("model_passive"), [corner.vdd])
    running = admittance - passive[corner.vdd][1]
    down = block["down"] - passive["down"]
    parameters.update(
        cout=max(running.imag / omega, 0.0),
        cout_off=max(down.imag / omega, 0.0),
        gout=max(running.real / 2, 0.0),
    )
    return parameters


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
        ("fit_even_cell_ma_per_v2", "even_cell", 1e3),
        ("fit_even_limit_v", "even_limit", 1.0),
        ("fit_knee_v", "knee_v", 1.0),
        ("fit_knee_r_ohm", "knee_r", 1.0),
        ("fit_rin_cm_ohm", "rin_cm", 1.0),
        ("fit_cin_cm_pf", "cin_cm", 1e12),
        ("fit_cout_ff", "cout", 1e15),
        ("fit_cout_off_ff", "cout_off", 1e15),
        ("fit_gout_us", "gout", 1e6),
        ("fit_idc_cell_ma", "idc_cell", 1e3),
        ("fit_tau_wake_ns", "tau_wake", 1e9),
        ("fit_wake_on", "wake_on", 1.0),
    ]
    return [(figure, parameters[name] * scale) for figure, name, scale in scales if name in parameters]


def package_rounds(records, gm, run_model, rounds=PACKAGE_ROUNDS):
    """isat, order, cubic, even_cell and even_limit of the law that, run in the packaged block,
    best gives the transistors' packaged records.

    run_model(law, index) runs the model with those parameters in the same packaged block and
    returns its records at every level of the transistors'. The closed-form fits leave the
    package out, so each round moves their targets by what the package did to the last round's
    law. Returns the best round's law and model records, and its compression and even-order rms.
    """
    levels = [level for level in sorted(records) if level != REFERENCE_LEVEL]
    amplitudes = np.array([records[level][0] for level in levels])
    halves = amplitudes / 2
    reference = records[REFERENCE_LEVEL][0]
    measured_drops = transconductance_drops(records)
    measured_seconds = np.array([records[level][2] for level in levels])
    drops = np.array([measured_drops[level] for level in levels])
    seconds = measured_seconds

    best = None
    for index in range(rounds):
        limit, order, cubic, rms = fit.fit_compression(
            amplitudes, drops, gm, reference, 1.0 if index == 0 else MOVED_LEAST_DROP_DB
        )
        scale, even_limit, even_rms = fit.fit_even(halves, seconds)
        law = {"isat": limit, "order": order, "cubic": cubic, "even_cell": scale / CELLS, "even_limit": even_limit}
        model = run_model(law, index)
        missing = sorted(set(levels) - set(model))
        if missing:
            raise MeasurementError(f"the model's packaged run lacks levels {missing}")
        model_seconds = np.array([model[level][2] for level in levels])
        if not np.all(model_seconds > 0):
            raise MeasurementError(f"the model's packaged run {index} has no second harmonic at some level")

        # The drops decide, and a tenth of the second harmonic's error keeps that fit in view.
        score = held_error_db(records, model) + second_harmonic_error_db(records, model) / 10
        if best is None or score < best[0]:
            best = (score, law, model, (rms, even_rms))

        # The next targets are the measurements less what the package did to this round's
        # closed form. Moving the last targets instead adds each round's misfit of the law to
        # the next, which grew the even-order rms by 0.26 dB a round at sf_highv_cold.
        model_drops = np.array([transconductance_drops(model)[level] for level in levels])
        drops = np.array([measured_drops[level] for level in levels]) + (
            fit.compression_drop_db(amplitudes, gm, limit, order, reference, cubic) - model_drops
        )
        seconds = measured_seconds * scale * fit.even_second_harmonic(halves, even_limit) / model_seconds

    _, law, model, fit_rms = best
    return law, model, fit_rms


def nominal_fit(corner, writer, block):
    """Small signal from the AC block runs, knee and common-mode input, then the compression
    and even order from the packaged held-drain run at the corner's own supply.

    Returns the parameters, the transistors' and the model's packaged records, and the rms of
    the compression, even-order and knee fits.
    """
    parameters = small_signal_parameters(corner, block)
    parameters.update(common_mode_input(writer, parameters["rin"]))
    knee, knee_rms = knee_fit(corner, writer)
    parameters.update(knee)

    records = package_sweep(writer, "package")

    def run_model(law, index):
        return run_package(corner.model(dict(parameters, **law)), f"model_package{index}", sorted(records))

    law, model, (rms, even_rms) = package_rounds(records, parameters["gm_cell"] * CELLS, run_model)
    parameters.update(law)
    return parameters, records, model, (rms, even_rms, knee_rms)
