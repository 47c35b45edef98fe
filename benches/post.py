#!/usr/bin/env python3
"""Post-processing of the TERDA transient benches: python3 benches/post.py BENCH."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

# One BLAS thread, set before numpy loads. Benches run side by side and the
# envelope products gain nothing from more threads.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from terda_meas import (  # noqa: E402
    MeasurementError,
    compression_point,
    crossing_time,
    drain_gate_stress,
    entry_time,
    envelope,
    im3_dbc,
    oip3_dbm,
    peak_envelope_dbm,
    power_dbm,
    rated_output_dbm,
    read_key_values,
    read_wrdata,
    record_delta_db,
    record_mean_rms,
    record_minimum,
    settling_time,
    sideband_dbc,
    tone_amplitude,
    tone_amplitudes,
    window_mean,
)
from terda_meas.twoport import differential_input, read_sparameters, worst_mu  # noqa: E402

# Files, columns and tones shared with the decks
LOAD_OHMS = 50.0
LOAD = "v(load)"

P1DB_LEVELS = "p1db_levels.txt"
P1DB_WAVE = "p1db_{}.txt"
P1DB_CARRIER = 900e6
P1DB_RECORD = 10e-9
P1DB_DRAINS = ["v(outp)", "v(outn)"]
P1DB_GATES = [
    f"v(xfix.xdut.xpath{path}.{net})"
    for path in (1, 2)
    for net in ("vc", "xcore.cg1", "xcore.cg2", "xcore.cg3", "xcore.cg4")
]
P1DB_LV_DRAINS = [
    "v(xfix.xdut.xpath1.xcore.xgm_xcell15_midp)",
    "v(xfix.xdut.xpath1.xcore.xgm_xcell15_midn)",
]
# sg13_hv rating plus 10 percent
P1DB_VDG_RATED = 3.6
# bond wires of the package: the die's vss return and each drain
SUPPLY_VSS = "i(l.xfix.xpkg.lvss)"
SUPPLY_DRAINS = ["i(l.xfix.xpkg.loutp)", "i(l.xfix.xpkg.loutn)"]

STRESS_LEVELS = "stress_levels.txt"
STRESS_WAVE = "stress_{}.txt"
STRESS_CARRIERS = (900e6, 800e6)
STRESS_RECORD = 10e-9
# The datasheet's rated peak envelope power at the load, with both paths driven.
STRESS_RATED_PEP_DBM = 8.0

OIP3_WAVE = "oip3.txt"
OIP3_TONES = (696e6, 702e6)
OIP3_RECORD = 1e-6 / 6

RIPPLE_WAVES = {"rf": "ripple_rf.txt", "logic": "ripple_logic.txt"}
RIPPLE_CARRIER = 900e6
RIPPLE_OFFSET = 10e6
RIPPLE_RECORD = 100e-9
# 20 dB under the -50 dBc limit
RIPPLE_FLOOR_DBC = -70.0

WAKEUP_WAVE = "wakeup.txt"
WAKEUP_PD = "v(xfix.pd1_buf)"
WAKEUP_CARRIER = 900e6
WAKEUP_FINAL_WINDOW = 50e-9
WAKEUP_TOLERANCE_DB = 0.5

WHOLE_WAVE = "whole.txt"
WHOLE_TIMES = "whole_times.txt"
WHOLE_CARRIERS = {500e6: "v(in1p,in1n)", 900e6: "v(in2p,in2n)"}
WHOLE_OUTPUT = "v(outp,outn)"
WHOLE_ENABLE = "v(en)"
WHOLE_VC = "v(xdut.xpath2.vc)"
# pd and vc of each path, for the power-down entry before en
WHOLE_POWER_DOWN = {"v(pd1)": "v(xdut.xpath1.vc)", "v(pd2)": "v(xdut.xpath2.vc)"}
WHOLE_VC_DOWN = 0.1
WHOLE_TARGET_CARRIER = 900e6
WHOLE_RECORD = 10e-9
WHOLE_TOLERANCE_DB = 0.5

# The envelope window is 10 ns, nine 900 MHz cycles, which is also five
# 500 MHz cycles, so the other carrier of the whole bench does not leak in.
ENVELOPE_CYCLES = 9


def logic_supply():
    text = os.environ.get("SIGNOFF_VDD_LOGIC")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD_LOGIC is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD_LOGIC={text!r} is not a number") from None
    if not value > 0:
        raise MeasurementError(f"SIGNOFF_VDD_LOGIC={text!r} must be positive")
    return value


def last_record_start(time, period):
    return time[-1] - period


def p1db_levels(run_dir):
    """Drive, output power, cascode stress and lv drain minimum of every level, in file order."""
    levels = read_key_values(run_dir / P1DB_LEVELS)
    input_dbm, output_dbm, peaks, rms_values, lv_minima = [], [], [], [], []
    for key, level_dbm in levels.items():
        if not re.fullmatch(r"\w+", key):
            raise MeasurementError(f"{run_dir / P1DB_LEVELS}: level name {key!r} is not a plain word")
        wave = read_wrdata(
            run_dir / P1DB_WAVE.format(key), [LOAD, *P1DB_DRAINS, *P1DB_GATES, *P1DB_LV_DRAINS]
        )
        time = wave["time"]
        start = last_record_start(time, P1DB_RECORD)
        amplitude = tone_amplitude(time, wave[LOAD], P1DB_CARRIER, start, P1DB_RECORD)
        input_dbm.append(level_dbm)
        output_dbm.append(power_dbm(amplitude, LOAD_OHMS))

        # cascode stress over all 64 cascodes, lv drain headroom of a conducting cell
        peak, rms = drain_gate_stress(
            time,
            [wave[name] for name in P1DB_DRAINS],
            [wave[name] for name in P1DB_GATES],
            start,
            P1DB_RECORD,
        )
        peaks.append(peak)
        rms_values.append(rms)
        lv_minima.append(
            record_minimum(time, [wave[name] for name in P1DB_LV_DRAINS], start, P1DB_RECORD)
        )
    return input_dbm, output_dbm, peaks, rms_values, lv_minima


def p1db(run_dir):
    input_dbm, output_dbm, peaks, rms_values, lv_minima = p1db_levels(run_dir)
    point = compression_point(input_dbm, output_dbm)
    order = np.argsort(input_dbm)
    levels_sorted = np.asarray(input_dbm)[order]

    def at_p1db(values):
        return float(np.interp(point.input_dbm, levels_sorted, np.asarray(values)[order]))

    figures = [
        ("p1db_dbm", point.output_dbm),
        ("gain_db", point.gain_db),
        ("vdg_peak_v", at_p1db(peaks)),
        ("vdg_rms_v", at_p1db(rms_values)),
        ("lv_drain_min_v", at_p1db(lv_minima)),
    ]

    # output power where the worst cascode first sees the rated drain-gate voltage
    rated = rated_output_dbm(input_dbm, output_dbm, peaks, P1DB_VDG_RATED)
    if rated is None:
        top = int(order[-1])
        print(
            f"vdg_rated_pout_dbm not reached: the peak drain-gate voltage stays under"
            f" {P1DB_VDG_RATED} V up to the top level ({peaks[top]:.3f} V at"
            f" {output_dbm[top]:.2f} dBm out)"
        )
    else:
        figures.append(("vdg_rated_pout_dbm", rated))

    # bus currents per level and at P1dB
    currents = supply_levels(run_dir, read_key_values(run_dir / P1DB_LEVELS), P1DB_WAVE, P1DB_RECORD)
    names = ("vss_avg_ma", "vss_rms_ma", "drain_avg_ma", "drain_rms_ma")
    for position, name in enumerate(names):
        values = [level[position] for level in currents]
        figures += [(name, value) for value in values]
        figures.append((name.replace("_ma", "_p1db_ma"), at_p1db(values)))
    return figures


def supply_levels(run_dir, levels, pattern, record):
    """vss return and worse drain current of every level: average and rms in mA, in file order."""
    currents = []
    for key in levels:
        wave = read_wrdata(run_dir / pattern.format(key), [SUPPLY_VSS, *SUPPLY_DRAINS])
        time = wave["time"]
        start = last_record_start(time, record)
        vss_mean, vss_rms = record_mean_rms(time, wave[SUPPLY_VSS], start, record)
        drains = [record_mean_rms(time, wave[name], start, record) for name in SUPPLY_DRAINS]
        currents.append((
            abs(vss_mean) * 1e3,
            vss_rms * 1e3,
            max(abs(mean) for mean, _ in drains) * 1e3,
            max(rms for _, rms in drains) * 1e3,
        ))
    return currents


def stress_levels(run_dir):
    """Drive, code of path 2, peak envelope power and worst peak drain-gate voltage of every level."""
    levels = read_key_values(run_dir / STRESS_LEVELS)
    records = []
    for key, level_dbm in levels.items():
        match = re.fullmatch(r"code([34])_(\d+)", key)
        if match is None:
            raise MeasurementError(f"{run_dir / STRESS_LEVELS}: level name {key!r} is not codeN_K")
        wave = read_wrdata(run_dir / STRESS_WAVE.format(key), [LOAD, *P1DB_DRAINS, *P1DB_GATES])
        time = wave["time"]
        start = last_record_start(time, STRESS_RECORD)
        tones = tone_amplitudes(time, wave[LOAD], STRESS_CARRIERS, start, STRESS_RECORD)
        pep = peak_envelope_dbm([power_dbm(tone, LOAD_OHMS) for tone in tones])
        peak, _ = drain_gate_stress(
            time,
            [wave[name] for name in P1DB_DRAINS],
            [wave[name] for name in P1DB_GATES],
            start,
            STRESS_RECORD,
        )
        records.append((int(match.group(1)), level_dbm, pep, peak))
    return records


def at_power(pep_dbm, values, power_dbm_wanted, what):
    """A figure interpolated in amplitude at one peak envelope power inside the sweep."""
    order = np.argsort(pep_dbm)
    amplitudes = 10 ** (np.asarray(pep_dbm, dtype=float)[order] / 20)
    wanted = 10 ** (power_dbm_wanted / 20)
    if not amplitudes[0] <= wanted <= amplitudes[-1]:
        raise MeasurementError(
            f"{what}: {power_dbm_wanted:.2f} dBm lies outside the sweep"
            f" ({20 * np.log10(amplitudes[0]):.2f} to {20 * np.log10(amplitudes[-1]):.2f} dBm)"
        )
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError(f"{what}: the peak envelope power does not rise with the drive")
    return float(np.interp(wanted, amplitudes, np.asarray(values, dtype=float)[order]))


def stress(run_dir):
    records = stress_levels(run_dir)
    currents = supply_levels(run_dir, read_key_values(run_dir / STRESS_LEVELS), STRESS_WAVE, STRESS_RECORD)
    figures = []
    for code in (3, 4):
        chosen = [index for index, record in enumerate(records) if record[0] == code]
        if len(chosen) < 2:
            raise MeasurementError(f"{len(chosen)} levels with path 2 at code {code}, need at least 2")
        drive = [records[index][1] for index in chosen]
        pep = [records[index][2] for index in chosen]
        peaks = [records[index][3] for index in chosen]
        vss_avg = [currents[index][0] for index in chosen]
        vss_rms = [currents[index][1] for index in chosen]
        figures += [(f"pep_code{code}_dbm", value) for value in pep]
        figures += [(f"vdg_peak_code{code}_v", value) for value in peaks]
        figures += [(f"vss_avg_code{code}_ma", value) for value in vss_avg]
        figures += [(f"vss_rms_code{code}_ma", value) for value in vss_rms]
        if code == 3:
            at_rating = at_power(pep, peaks, STRESS_RATED_PEP_DBM, "stress")
            rated = rated_output_dbm(drive, pep, peaks, P1DB_VDG_RATED)
            if rated is None:
                print(f"pep_at_rating_dbm not reached: the peak stays under {P1DB_VDG_RATED} V in the sweep")
            else:
                figures.append(("pep_at_rating_dbm", rated))
            figures.append(("vdg_peak_rated_v", at_rating))
        else:
            figures.append(("vss_avg_rated_ma", at_power(pep, vss_avg, STRESS_RATED_PEP_DBM, "vss average")))
            figures.append(("vss_rms_rated_ma", at_power(pep, vss_rms, STRESS_RATED_PEP_DBM, "vss rms")))
            figures.append(("vss_avg_top_ma", vss_avg[int(np.argmax(pep))]))
            figures.append(("vss_rms_top_ma", vss_rms[int(np.argmax(pep))]))
            figures.append(("pep_top_dbm", max(pep)))
    return figures


def oip3(run_dir):
    wave = read_wrdata(run_dir / OIP3_WAVE, [LOAD])
    time = wave["time"]
    lower, upper = OIP3_TONES
    frequencies = [lower, upper, 2 * lower - upper, 2 * upper - lower]
    amplitudes = tone_amplitudes(
        time, wave[LOAD], frequencies, last_record_start(time, OIP3_RECORD), OIP3_RECORD
    )
    lower_tone, upper_tone, lower_im3, upper_im3 = (
        power_dbm(amplitude, LOAD_OHMS) for amplitude in amplitudes
    )
    return [
        ("oip3_dbm", oip3_dbm(lower_tone, upper_tone, lower_im3, upper_im3)),
        ("tone_dbm", min(lower_tone, upper_tone)),
        ("im3_dbc", im3_dbc(lower_tone, upper_tone, lower_im3, upper_im3)),
    ]


def ripple_records(path):
    """Carrier power and worst sideband of the last two records, earlier first."""
    wave = read_wrdata(path, [LOAD])
    time = wave["time"]
    frequencies = [RIPPLE_CARRIER, RIPPLE_CARRIER - RIPPLE_OFFSET, RIPPLE_CARRIER + RIPPLE_OFFSET]
    records = []
    for start in (time[-1] - 2 * RIPPLE_RECORD, time[-1] - RIPPLE_RECORD):
        amplitudes = tone_amplitudes(time, wave[LOAD], frequencies, start, RIPPLE_RECORD)
        carrier, lower, upper = (power_dbm(amplitude, LOAD_OHMS) for amplitude in amplitudes)
        records.append((carrier, sideband_dbc(carrier, lower, upper)))
    return records


def ripple(run_dir):
    rf = ripple_records(run_dir / RIPPLE_WAVES["rf"])
    logic = ripple_records(run_dir / RIPPLE_WAVES["logic"])
    return [
        ("rf_sideband_dbc", max(sideband for _, sideband in rf)),
        ("logic_sideband_dbc", max(sideband for _, sideband in logic)),
        ("carrier_dbm", rf[-1][0]),
        ("rf_record_delta_db", record_delta_db(rf[0][1], rf[1][1], RIPPLE_FLOOR_DBC)),
        ("logic_record_delta_db", record_delta_db(logic[0][1], logic[1][1], RIPPLE_FLOOR_DBC)),
    ]


def wakeup_envelope(run_dir, threshold):
    """pd release time, then the carrier envelope's centres, amplitudes and final value."""
    wave = read_wrdata(run_dir / WAKEUP_WAVE, [LOAD, WAKEUP_PD])
    time = wave["time"]
    release = crossing_time(time, wave[WAKEUP_PD], threshold, "falling")

    centres, amplitudes = envelope(time, wave[LOAD], WAKEUP_CARRIER, ENVELOPE_CYCLES)
    final = window_mean(centres, amplitudes, time[-1] - WAKEUP_FINAL_WINDOW, time[-1])
    return release, centres, amplitudes, final


def wakeup(run_dir):
    release, centres, amplitudes, final = wakeup_envelope(run_dir, logic_supply() / 2)
    settle = settling_time(centres, amplitudes, release, final, WAKEUP_TOLERANCE_DB)
    return [("wake_us", settle * 1e6)]


def carrier_gain_db(time, output, source, frequency, start):
    output_amplitude, source_amplitude = (
        abs(tone_amplitude(time, wave, frequency, start, WHOLE_RECORD)) for wave in (output, source)
    )
    if not (output_amplitude > 0 and source_amplitude > 0):
        raise MeasurementError(f"no {frequency / 1e6:g} MHz tone in the record at {start:.6g} s")
    return 20 * math.log10(output_amplitude / source_amplitude)


def whole(run_dir):
    threshold = logic_supply() / 2
    times = read_key_values(run_dir / WHOLE_TIMES)
    missing = [key for key in ("t0", "t4", "walk") if key not in times]
    if missing:
        raise MeasurementError(f"{run_dir / WHOLE_TIMES}: missing {', '.join(missing)}")
    code0, code4, walk = times["t0"], times["t4"], times["walk"]
    if not walk < code4:
        raise MeasurementError(f"walk at {walk:.6g} s does not precede t4 at {code4:.6g} s")

    wave = read_wrdata(
        run_dir / WHOLE_WAVE,
        [WHOLE_OUTPUT, *WHOLE_CARRIERS.values(), WHOLE_ENABLE, WHOLE_VC,
         *WHOLE_POWER_DOWN, *WHOLE_POWER_DOWN.values()],
    )
    time = wave["time"]
    output = wave[WHOLE_OUTPUT]
    enable = crossing_time(time, wave[WHOLE_ENABLE], threshold, "rising")

    # gain and range per carrier
    figures = []
    gains = []
    for frequency, source in WHOLE_CARRIERS.items():
        low = carrier_gain_db(time, output, wave[source], frequency, code0)
        high = carrier_gain_db(time, output, wave[source], frequency, code4)
        gains.append(high)
        figures.append(("range_db", high - low))
    figures.insert(0, ("gain_db", min(gains)))

    # vc droop over the walk
    # At ss_cold vc is still rising when the walk starts, so the droop is taken from the higher
    # of vc before the walk and vc at the code 4 record.
    vc = wave[WHOLE_VC]
    settled = float(np.interp(code4, time, vc))
    reference = max(float(np.interp(walk, time, vc)), settled)
    during = (time >= walk) & (time <= code4)
    lowest = np.min(np.concatenate(([reference, settled], vc[during])))
    figures.append(("vc_dip_mv", (reference - lowest) * 1e3))

    # enable to target
    centres, amplitudes = envelope(
        time, output, WHOLE_TARGET_CARRIER, ENVELOPE_CYCLES, start=enable, stop=code4 + WHOLE_RECORD
    )
    final = abs(tone_amplitude(time, output, WHOLE_TARGET_CARRIER, code4, WHOLE_RECORD))
    settle = settling_time(centres, amplitudes, enable, final, WHOLE_TOLERANCE_DB)
    figures.append(("target_us", settle * 1e6))

    # power-down entry after reset, both paths down before en
    entries = [
        entry_time(time, wave[pd], wave[vc_name], threshold, WHOLE_VC_DOWN, enable)
        for pd, vc_name in WHOLE_POWER_DOWN.items()
    ]
    figures.append(("pd_entry_us", max(entries) * 1e6))
    return figures


MU_WAVE = "mu_code{}.txt"
MU_CODES = (0, 4)


def mu(run_dir):
    records = {}
    for code in MU_CODES:
        frequency, s = read_sparameters(run_dir / MU_WAVE.format(code), 3)
        records[code] = (frequency, differential_input(s))
    value, frequency, code = worst_mu(records)
    return [("mu_min", value), ("mu_min_mhz", frequency / 1e6), ("mu_min_code", code)]


BENCHES = {"p1db": p1db, "stress": stress, "oip3": oip3, "ripple": ripple, "wakeup": wakeup, "whole": whole, "mu": mu}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]

    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"post.py {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        print(f"post.py {bench}: run folder {run_dir} does not exist", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[bench](run_dir)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as error:
        print(f"post.py {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
