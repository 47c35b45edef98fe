"""S-parameter files of the ngspice sp analysis and the Edwards-Sinsky stability factor."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .wrdata import numeric_rows


def read_sparameters(path, ports):
    """Read a wrdata file of the S_i_j vectors of an sp analysis.

    Each complex vector is written as two columns of the same name, real then imaginary.
    Returns the frequencies and an array of shape (points, ports, ports).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header: frequency, then each name twice
    header = lines[0].split()
    if header[:1] != ["frequency"]:
        raise MeasurementError(f"{path}: first header field is {header[:1]}, expected frequency")
    names = header[1:]
    if len(names) % 2 or names[0::2] != names[1::2]:
        raise MeasurementError(f"{path}: header does not pair real and imaginary columns")
    names = names[0::2]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector in header")
    wanted = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)} (header: {' '.join(header)})")

    rows = numeric_rows(path, lines, len(header))
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.array(rows)
    frequency = data[:, 0]
    if not np.all(frequency > 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not positive and rising")
    s = np.empty((len(rows), ports, ports), dtype=complex)
    for name in wanted:
        _, row, column = name.split("_")
        index = 1 + 2 * names.index(name)
        s[:, int(row) - 1, int(column) - 1] = data[:, index] + 1j * data[:, index + 1]
    return frequency, s


def differential_input(s):
    """Fold single-ended ports 1 and 2 into one differential port, port 3 kept.

    The differential port's reference is the sum of the two single-ended ones (100 Ohm from
    two 50 Ohm ports), and its common mode stays terminated as the single ends were.
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise MeasurementError(f"expected S-parameters of shape (points, 3, 3), got {s.shape}")
    root = math.sqrt(2.0)
    folded = np.empty((s.shape[0], 2, 2), dtype=complex)
    folded[:, 0, 0] = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    folded[:, 0, 1] = (s[:, 0, 2] - s[:, 1, 2]) / root
    folded[:, 1, 0] = (s[:, 2, 0] - s[:, 2, 1]) / root
    folded[:, 1, 1] = s[:, 2, 2]
    return folded


def mu_factor(s):
    """Edwards-Sinsky mu of two-port S-parameters of shape (points, 2, 2).

    mu above 1 at a frequency means the two-port is unconditionally stable there.
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise MeasurementError(f"expected S-parameters of shape (points, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold a non-finite value")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where |S22 - D conj(S11)| + |S12 S21| is 0")
    return (1 - np.abs(s11) ** 2) / denominator


def worst_mu(records):
    """Smallest mu over a dict of name -> (frequency, two-port S), with its frequency and name."""
    if not records:
        raise MeasurementError("no S-parameter records")
    worst = None
    for name, (frequency, s) in records.items():
        values = mu_factor(s)
        if len(frequency) != len(values):
            raise MeasurementError(f"{name}: {len(frequency)} frequencies for {len(values)} points")
        index = int(np.argmin(values))
        if worst is None or values[index] < worst[0]:
            worst = (float(values[index]), float(frequency[index]), name)
    return worst
