"""Result files written by the channel decks."""
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A result file or a measurement that cannot be trusted."""


def read_table(path, columns):
    """Read a whitespace table of numbers with exactly `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: empty")
    return np.array(rows)


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of real vectors: scale, then each vector, as columns."""
    table = read_table(path, 2 * vectors)
    scale = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}: scale columns differ")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale not increasing")
    return scale, [table[:, column + 1] for column in range(0, 2 * vectors, 2)]


def read_named(path):
    """Read `name = value` lines, as ngspice prints them; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or " " in name.strip():
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: not a number: {line.strip()}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{path}: not finite: {line.strip()}")
        values[name.strip()] = number
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_nodes(path):
    """Read `node value` lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path}: unparsed line: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: not finite: {line!r}")
        table[words[0]] = value
    if not table:
        raise MeasurementError(f"{path}: empty")
    return table
