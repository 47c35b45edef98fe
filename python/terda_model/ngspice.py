"""Running ngspice on a deck and judging its log."""

import re
import subprocess
from pathlib import Path

from terda_meas import MeasurementError


class SimulationError(MeasurementError):
    """An ngspice run that failed or left a result that cannot be trusted."""


# A failed operating point falls back to a transient one, which can leave latches and bias
# nets anywhere, so its note counts as a failure here.
FATAL = [
    re.compile(r"^\s*error\b", re.I | re.M),
    re.compile(r"\berror:", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"transient op finished", re.I),
    re.compile(r"not a valid .* instance line", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find", re.I),
]


def check_log(log_path, analyses=0):
    """Fail on an error in the log, or when fewer than `analyses` transients started from an operating point."""
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except FileNotFoundError:
        raise SimulationError(f"{log_path}: no run log") from None
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            line = text[: match.start()].count("\n") + 1
            found = text.splitlines()[line - 1].strip()
            raise SimulationError(f"{log_path}: line {line}: {found}")
    started = text.count("Initial Transient Solution")
    if started < analyses:
        raise SimulationError(f"{log_path}: {started} transient operating points, expected {analyses}")
    return text


def run(deck, analyses=0, outputs=()):
    """Run one deck in its own folder on one thread; check its log and its output files."""
    deck = Path(deck)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    text = check_log(log_path, analyses)
    for name in outputs:
        path = deck.parent / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck}: output {name} missing or empty")
    return text
