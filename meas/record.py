"""Simulation records written by ngspice's wrdata"""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled, truncated or lacks a signal."""


def read_wrdata(path, required=(), t_end=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    Every line must parse, time must rise, values must be finite, each required
    signal must be present and, with t_end, the record must reach that time.
    """
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short to be a record")

    # header of vector names
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the first column is {names[:1]}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    if t_end is not None and time[-1] < t_end * (1 - 1e-9):
        raise RecordError(f"{path}: ends at {time[-1]:.4g} s, before {t_end:.4g} s")
    return columns


def read_point(path):
    """One operating point written by wrdata: {vector: value}."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise RecordError(f"{path}: {len(lines)} lines, expected a header and one operating point")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields):
        raise RecordError(f"{path}: {len(fields)} values for {len(names)} names")
    try:
        values = {name.lower(): float(text) for name, text in zip(names, fields)}
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not all(np.isfinite(list(values.values()))):
        raise RecordError(f"{path}: values that are not finite")
    return values


def read_codes(path):
    """A stimulus record: its header fields and its codes."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such stimulus record")
    header = {}
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            for field in text[1:].split():
                if "=" in field:
                    key, value = field.split("=", 1)
                    header[key] = value
            continue
        try:
            code = int(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a code") from None
        if not 0 <= code <= 255:
            raise RecordError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if not codes:
        raise RecordError(f"{path}: no codes")
    return header, codes


def header_float(header, key, path="record"):
    if key not in header:
        raise RecordError(f"{path}: header has no {key}")
    value = float(header[key])
    if not math.isfinite(value):
        raise RecordError(f"{path}: header {key} is not finite")
    return value
