"""Tests of the sequencer bench's log parsers and its walk check on synthetic waveforms."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from terda_meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case_text(name):
    return (CASES / name).read_text()


# Testbench log


def test_testbench_good_log():
    cases = logic.parse_testbench(case_text("logic_tb_good.log"))
    assert len(cases) == 36
    assert sum(cases.values()) == 0
    assert cases["random"] == 0


def test_testbench_failures_counted():
    cases = logic.parse_testbench(case_text("logic_tb_failures.log"))
    assert cases["disable_at_clock_0_after_wake"] == 266
    assert cases["random"] == 747
    assert sum(cases.values()) == 1013


@pytest.mark.parametrize("name", ["logic_tb_truncated.log", "logic_tb_garbled.log"])
def test_testbench_broken_log_fails(name):
    with pytest.raises(MeasurementError):
        logic.parse_testbench(case_text(name))


def test_testbench_empty_log_fails():
    with pytest.raises(MeasurementError):
        logic.parse_testbench("")


def test_testbench_summary_must_add_up():
    text = case_text("logic_tb_failures.log").replace("failures 1013", "failures 0")
    with pytest.raises(MeasurementError):
        logic.parse_testbench(text)


def test_testbench_repeated_case_fails():
    text = "case ready failures 0\ncase ready failures 0\nsummary cases 2 failures 0\n"
    with pytest.raises(MeasurementError):
        logic.parse_testbench(text)


# Reset-test log


def test_reset_good_log():
    scenarios = logic.parse_reset(case_text("logic_reset_good.log"))
    assert len(scenarios) == 5
    assert sum(scenarios.values()) == 0


def test_reset_unknown_bits_counted():
    text = case_text("logic_reset_good.log")
    text = text.replace("power_up unknown_bits 0", "power_up unknown_bits 7")
    text = text.replace("unknown_outputs 0", "unknown_outputs 7")
    assert sum(logic.parse_reset(text).values()) == 7


@pytest.mark.parametrize("name", ["logic_reset_truncated.log", "logic_reset_not_ready.log"])
def test_reset_broken_log_fails(name):
    with pytest.raises(MeasurementError):
        logic.parse_reset(case_text(name))


def test_reset_scenario_without_samples_fails():
    text = case_text("logic_reset_good.log").replace("samples 99", "samples 0")
    with pytest.raises(MeasurementError):
        logic.parse_reset(text)


# Walk of the path model on a synthetic run: 50 ns clock, pd low from clock 5 to 24, code
# steps at the given clocks, 900 MHz carrier scaled by 2 per code


def synthetic_run(step_clocks=(12, 13, 14, 15), codes=(1, 2, 3, 4), gains=None,
                  pd_low=(5, 24), power_down_gain=1e-3, vlogic=1.2):
    period = 50e-9
    clocks = 30
    time = np.arange(0, clocks * period + 10e-9, 20e-12)
    clock = np.where((time % period) < period / 2, vlogic, 0.0)
    clock[time < 1e-9] = 0.0
    cycle = np.floor(time / period).astype(int)

    code = np.zeros_like(time, dtype=int)
    for clock_index, value in zip(step_clocks, codes):
        code[cycle >= clock_index] = value
    running = (cycle >= pd_low[0]) & (cycle < pd_low[1])
    code[~running] = 0
    pd = np.where(running, 0.0, vlogic)
    bits = [np.where(code > index, vlogic, 0.0) for index in range(4)]

    if gains is None:
        gain = np.where(running, 0.01 * 2.0**code, 0.01 * power_down_gain)
    else:
        gain = gains(code, running)
    load = gain * np.sin(2 * np.pi * logic.CARRIER_HZ * time)
    return logic.clock_windows(time, load, clock, pd, bits, vlogic)


def test_walk_good():
    failures, steps, drop = logic.check_walk(synthetic_run())
    assert failures == 0
    assert steps == pytest.approx([6.02] * 4, abs=0.02)
    assert drop == pytest.approx(24.08 + 60, abs=0.1)


def test_walk_double_step_fails():
    # one code skipped: a 12 dB step and only three changes
    failures, steps, _ = logic.check_walk(synthetic_run(step_clocks=(12, 13, 14), codes=(1, 3, 4)))
    assert failures >= 2
    assert max(steps) == pytest.approx(12.04, abs=0.05)


def test_walk_steps_two_clocks_apart_fails():
    failures, _, _ = logic.check_walk(synthetic_run(step_clocks=(12, 14, 16, 18)))
    assert failures == 1


def test_walk_down_instead_of_up_fails():
    def falling(code, running):
        return np.where(running, 0.16 / 2.0**code, 1e-6)

    failures, steps, _ = logic.check_walk(synthetic_run(gains=falling))
    assert steps == pytest.approx([-6.02] * 4, abs=0.02)
    assert failures == 5


def test_walk_half_steps_fail():
    def sqrt_two(code, running):
        return np.where(running, 0.01 * 2.0 ** (code / 2), 1e-6)

    failures, _, _ = logic.check_walk(synthetic_run(gains=sqrt_two))
    assert failures == 5


def test_walk_weak_power_down_fails():
    # only 20 dB under code 4
    def leaky(code, running):
        return np.where(running, 0.01 * 2.0**code, 0.016)

    failures, _, drop = logic.check_walk(synthetic_run(gains=leaky))
    assert drop == pytest.approx(20.0, abs=0.1)
    assert failures == 1


def test_walk_without_power_down_fails():
    with pytest.raises(MeasurementError):
        logic.check_walk(synthetic_run(pd_low=(5, 40)))


def test_walk_never_running_fails():
    with pytest.raises(MeasurementError):
        logic.check_walk(synthetic_run(pd_low=(40, 41)))


# The bench as a command


def test_bench_with_missing_rtl_prints_nothing(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run(
        [sys.executable, str(BENCH), "--rtl", str(tmp_path / "missing.sv")],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "unknown_outputs" not in result.stdout
