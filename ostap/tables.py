"""Result files written by the channel decks."""
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A result file or a measurement that cannot be trusted."""


def _lines(path):
    """The lines of a result file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return path, path.read_text().splitlines()


def _number(where, word, line):
    """A finite number read from one word of a result line."""
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {line}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not finite: {line}")
    return value


def read_table(path, columns):
    """Read a whitespace table of numbers with exactly `columns` columns."""
    path, lines = _lines(path)
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        rows.append([_number(f"{path}:{number}", word, line.strip()) for word in words])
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
    path, lines = _lines(path)
    values = {}
    for line in lines:
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or " " in name.strip():
            continue
        values[name.strip()] = _number(path, value, line.strip())
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_nodes(path):
    """Read `node value` lines."""
    path, lines = _lines(path)
    table = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path}: unparsed line: {line!r}")
        table[words[0]] = _number(path, words[1], repr(line))
    if not table:
        raise MeasurementError(f"{path}: empty")
    return table
