"""Readers for ngspice wrdata files and the small key-value files the decks write."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def _read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text.splitlines()


def read_wrdata(path, columns, scale="time"):
    """Read the named columns of a file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by name, always including the scale ("time", or "frequency"
    for an AC sweep), which must rise.
    """
    path = Path(path)
    lines = _read_lines(path)

    # header
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: first header field is {header[:1]}, expected {scale}")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column name in header {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(
            f"{path}: missing column {', '.join(missing)} (header: {' '.join(header)})"
        )

    rows = numeric_rows(path, lines, len(header))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: {scale} goes backwards after data row {backwards[0] + 1}")

    wanted = [scale] + [name for name in columns if name != scale]
    return {name: data[:, header.index(name)] for name in wanted}


def numeric_rows(path, lines, width):
    """The rows after a header line, each of `width` finite numbers; blank lines are skipped."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: line {number}: non-finite value")
        rows.append(row)
    return rows


def read_key_values(path):
    """Read lines of `KEY NUMBER` into an ordered dict of floats."""
    path = Path(path)
    values = {}
    for number, line in enumerate(_read_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}: line {number}: expected 'KEY NUMBER', found '{line.strip()}'")
        key, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: line {number}: cannot parse number '{text}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number}: non-finite value")
        if key in values:
            raise MeasurementError(f"{path}: line {number}: key {key} repeated")
        values[key] = value
    return values
