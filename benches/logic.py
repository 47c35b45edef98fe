#!/usr/bin/env python3
"""Sequencer bench: self-checking testbench, reset test, and the RTL driving the path model."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from terda_meas import MeasurementError, read_wrdata, tone_amplitude  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL_VERILOG = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

RTL = ROOT / "rtl/terda_sequencer.sv"
MODEL_SOURCE = ROOT / "model/terda_path.va"
COSIM_INCLUDE = ROOT / "benches/sequencer_cosim.inc"
COSIM_DECK = ROOT / "benches/logic_cosim.sp"
COSIM_VVP_LINE = "$ROOT/build/rtl/terda_sequencer.vvp"

# default timing, and the header's example for a 50 MHz clock
PARAMETER_SETS = [(12, 8), (30, 20)]

CARRIER_HZ = 900e6
WINDOW_DELAY = 9e-9
WINDOW = 40e-9
STEP_DB = 6.0
STEP_TOLERANCE_DB = 1.0
RANGE_DB = 24.0
RANGE_TOLERANCE_DB = 2.0
POWER_DOWN_DROP_DB = 30.0
LEVEL_FLOOR_V = 1e-12

CASE_LINE = re.compile(r"case (\S+) failures (\d+)")
CASE_SUMMARY = re.compile(r"summary cases (\d+) failures (\d+)")
RESET_LINE = re.compile(r"reset (\S+) unknown_bits (\d+) samples (\d+) ready ([01])")
RESET_SUMMARY = re.compile(r"summary reset scenarios (\d+) unknown_outputs (\d+)")


class BenchError(Exception):
    pass


# Log parsing


def parse_testbench(text):
    """Failures by case from a testbench log. A log without its summary, or one that does not
    add up, raises MeasurementError."""
    cases = {}
    summary = None
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"garbled case line '{line.strip()}'")
            if summary is not None:
                raise MeasurementError(f"case line after the summary: '{line.strip()}'")
            if match[1] in cases:
                raise MeasurementError(f"case {match[1]} reported twice")
            cases[match[1]] = int(match[2])
        elif line.startswith("summary"):
            match = CASE_SUMMARY.fullmatch(line.strip())
            if not match or summary is not None:
                raise MeasurementError(f"garbled or repeated summary '{line.strip()}'")
            summary = (int(match[1]), int(match[2]))
    if summary is None:
        raise MeasurementError("no summary line, so the testbench did not finish")
    if not cases:
        raise MeasurementError("no case lines in the testbench log")
    if summary != (len(cases), sum(cases.values())):
        raise MeasurementError(
            f"summary says {summary[0]} cases and {summary[1]} failures, the case lines give"
            f" {len(cases)} and {sum(cases.values())}"
        )
    return cases


def parse_reset(text):
    """Unknown output bits by scenario from a reset-test log. Every scenario must have sampled
    the outputs and reached ready, or it did not run through what it claims."""
    scenarios = {}
    summary = None
    for line in text.splitlines():
        if line.startswith("reset "):
            match = RESET_LINE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"garbled reset line '{line.strip()}'")
            if summary is not None or match[1] in scenarios:
                raise MeasurementError(f"reset line out of place: '{line.strip()}'")
            if int(match[3]) == 0:
                raise MeasurementError(f"scenario {match[1]} sampled no outputs")
            if match[4] != "1":
                raise MeasurementError(f"scenario {match[1]} never reached ready")
            scenarios[match[1]] = int(match[2])
        elif line.startswith("summary"):
            match = RESET_SUMMARY.fullmatch(line.strip())
            if not match or summary is not None:
                raise MeasurementError(f"garbled or repeated summary '{line.strip()}'")
            summary = (int(match[1]), int(match[2]))
    if summary is None:
        raise MeasurementError("no summary line, so the reset test did not finish")
    if not scenarios:
        raise MeasurementError("no scenario lines in the reset-test log")
    if summary != (len(scenarios), sum(scenarios.values())):
        raise MeasurementError(
            f"summary says {summary[0]} scenarios and {summary[1]} unknown bits, the lines give"
            f" {len(scenarios)} and {sum(scenarios.values())}"
        )
    return scenarios


# Walk of the path model


def rising_edges(time, values, threshold):
    """Interpolated instants where values rise through threshold."""
    above = values > threshold
    indices = np.flatnonzero(~above[:-1] & above[1:])
    low, high = values[indices], values[indices + 1]
    return time[indices] + (threshold - low) / (high - low) * (time[indices + 1] - time[indices])


def clock_windows(time, load, clock, pd, bits, vlogic):
    """Carrier level in dB, pd state and thermometer code in each clock period with room for a
    whole window."""
    half = vlogic / 2
    windows = []
    for edge in rising_edges(time, clock, half):
        start = edge + WINDOW_DELAY
        if start + WINDOW > time[-1]:
            break
        middle = start + WINDOW / 2
        amplitude = abs(tone_amplitude(time, load, CARRIER_HZ, start, WINDOW))
        code = sum(int(np.interp(middle, time, bit) > half) for bit in bits)
        windows.append(
            {
                "edge": edge,
                "level_db": 20 * math.log10(max(amplitude, LEVEL_FLOOR_V)),
                "pd": bool(np.interp(middle, time, pd) > half),
                "code": code,
            }
        )
    return windows


def check_walk(windows):
    """Failures of the walk and the power-down, the step sizes and the power-down drop.

    The run must pass code 0 to 4 one step a clock on consecutive windows, each step 6 +/- 1 dB,
    ending 24 +/- 2 dB above the last window at code 0, and the last window after pd rises must
    sit at least 30 dB under the last one at code 4."""
    running = [index for index, window in enumerate(windows) if not window["pd"]]
    if not running:
        raise MeasurementError("pd never fell, the path did not run")
    first, last = running[0], running[-1]
    if running != list(range(first, last + 1)):
        raise MeasurementError("pd rose and fell again during the run")
    after = [index for index in range(last + 1, len(windows)) if windows[index]["pd"]]
    if not after:
        raise MeasurementError("no window after pd rose, so power-down was not seen")

    failures = 0
    changes = [index for index in running[1:] if windows[index]["code"] != windows[index - 1]["code"]]
    codes = [windows[index]["code"] for index in changes]
    if windows[first]["code"] != 0 or codes != [1, 2, 3, 4]:
        failures += 1
    if changes and changes != list(range(changes[0], changes[0] + len(changes))):
        failures += 1

    steps = [windows[index]["level_db"] - windows[index - 1]["level_db"] for index in changes]
    failures += sum(abs(step - STEP_DB) > STEP_TOLERANCE_DB for step in steps)

    # range from the last window at code 0, after the wake-up
    if not changes or changes[0] == first:
        failures += 1
    else:
        walked = windows[last]["level_db"] - windows[changes[0] - 1]["level_db"]
        if abs(walked - RANGE_DB) > RANGE_TOLERANCE_DB:
            failures += 1
    drop = windows[last]["level_db"] - windows[after[-1]]["level_db"]
    if drop < POWER_DOWN_DROP_DB:
        failures += 1
    return failures, steps, drop


# Tools


def run(command, log, cwd=None):
    """Runs a tool into a log file; a non-zero exit raises BenchError. The runs are bounded by
    their own counts (simulated time in the testbenches, the transient's length in ngspice)."""
    # bench.inc includes the blocks from $ROOT
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd, env=environment)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def icarus(top, sources, output, log, parameters=()):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    for name, value in parameters:
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(source) for source in sources]
    command += ["-l", str(STDCELL_VERILOG / "sg13g2_stdcell.v"), "-l", str(STDCELL_VERILOG / "sg13g2_udp.v")]
    run(command, log)


def run_testbench(work, rtl):
    failures = 0
    for wake, rest in PARAMETER_SETS:
        name = f"tb_wake{wake}_rest{rest}"
        vvp = work / f"{name}.vvp"
        sources = [ROOT / "verif/terda_sequencer_model.sv", ROOT / "verif/terda_sequencer_tb.sv", rtl]
        icarus("terda_sequencer_tb", sources, vvp, work / f"{name}_compile.log",
               [("WAKE_CYCLES", wake), ("REST_CYCLES", rest)])
        text = run(["vvp", "-n", str(vvp)], work / f"{name}.log")
        cases = parse_testbench(text)
        for case, count in cases.items():
            print(f"  {name} {case}: {count} failures", file=sys.stderr)
        failures += sum(cases.values())
    return failures


def run_reset(work, rtl):
    vvp = work / "reset.vvp"
    icarus("terda_sequencer_reset_tb", [ROOT / "verif/terda_sequencer_reset_tb.sv", rtl], vvp,
           work / "reset_compile.log")
    scenarios = parse_reset(run(["vvp", "-n", str(vvp)], work / "reset.log"))
    for scenario, count in scenarios.items():
        print(f"  reset {scenario}: {count} unknown output bits", file=sys.stderr)
    return sum(scenarios.values())


def run_cosim(work, rtl, model_source, osdi):
    """RTL in d_cosim driving the Verilog-A path model; returns failures, steps and the drop."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    vlogic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "nan"))
    if not vlogic > 0:
        raise BenchError("SIGNOFF_VDD_LOGIC is not set")

    vvp = work / "terda_sequencer.vvp"
    run(["iverilog", "-g2012", "-s", "terda_sequencer", "-o", str(vvp), str(rtl),
         "-l", str(STDCELL_VERILOG / "sg13g2_stdcell.v"), "-l", str(STDCELL_VERILOG / "sg13g2_udp.v")],
        work / "cosim_rtl.log")
    if osdi is None:
        osdi = work / "terda_path.osdi"
        run(["openvaf", str(model_source), "-o", str(osdi)], work / "openvaf.log")

    # The shared include names the vvp of make rtl; this bench points it at its own build.
    include = COSIM_INCLUDE.read_text()
    if COSIM_VVP_LINE not in include:
        raise BenchError(f"{COSIM_INCLUDE} no longer names {COSIM_VVP_LINE}")
    (work / "sequencer_cosim.inc").write_text(include.replace(COSIM_VVP_LINE, str(vvp)))

    deck = COSIM_DECK.read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "OSDI": str(osdi), "ROOT": str(ROOT)}.items():
        deck = deck.replace("${" + key + "}", value)
    (work / "logic_cosim.sp").write_text(deck)
    init = KIT_SPICEINIT.read_text().replace("$PDK_ROOT", str(PDK_ROOT)).replace("$PDK", "ihp-sg13g2")
    (work / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    wave_path = work / "logic_cosim.txt"
    if wave_path.exists():
        wave_path.unlink()
    text = run(["ngspice", "-b", "logic_cosim.sp"], work / "logic_cosim.log", cwd=work)
    if re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error, see {work / 'logic_cosim.log'}")

    columns = ["v(load)", "v(clk)", "v(pd1)", "v(g1_1)", "v(g1_2)", "v(g1_3)", "v(g1_4)"]
    wave = read_wrdata(wave_path, columns)
    windows = clock_windows(wave["time"], wave["v(load)"], wave["v(clk)"], wave["v(pd1)"],
                            [wave[name] for name in columns[3:]], vlogic)
    for window in windows:
        print(f"  cosim {window['edge'] * 1e9:7.1f} ns pd {int(window['pd'])} code {window['code']}"
              f" {window['level_db']:8.2f} dB", file=sys.stderr)
    return check_walk(windows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL_SOURCE, help="Verilog-A source of the path model")
    parser.add_argument("--osdi", type=Path, help="a compiled model, in place of compiling --model")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    rtl = arguments.rtl.resolve()

    # Every part runs before anything is printed, so a part that cannot run prints no figure.
    try:
        failures = run_testbench(work, rtl)
        unknown = run_reset(work, rtl)
        cosim_failures, steps, drop = run_cosim(work, rtl, arguments.model.resolve(),
                                                arguments.osdi.resolve() if arguments.osdi else None)
    except (BenchError, MeasurementError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"  cosim failures {cosim_failures}", file=sys.stderr)
    print(f"failures = {failures + cosim_failures}")
    print(f"unknown_outputs = {unknown}")
    for step in steps:
        print(f"cosim_step_db = {step:.3f}")
    print(f"cosim_pd_drop_db = {drop:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
