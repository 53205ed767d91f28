"""ngspice output that the model's decks write."""
import math
import re

import numpy as np

from ostap.tables import MeasurementError, read_table

from .errors import ModelError

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters|"
                   r"Transient op|could not be simulated|measure .*failed!")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def named_values(text, required=()):
    """`name = number` lines of a log, by name; every name in required must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            values[match[1].lower()] = math.nan
    for name in required:
        if name not in values:
            raise ModelError(f"log: no value of {name}")
        if not math.isfinite(values[name]):
            raise ModelError(f"log: {name} is not a number")
    return values


def _wrdata_rows(path, width):
    """The numbers of an ngspice wrdata file, width columns a line, as a finite array."""
    try:
        return read_table(path, width)
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def complex_table(path, vectors):
    """An ngspice wrdata file of complex vectors: the frequency, then each vector as a complex array."""
    table = _wrdata_rows(path, 3 * vectors)
    freq = table[:, 0]
    for column in range(3, 3 * vectors, 3):
        if not np.array_equal(table[:, column], freq):
            raise ModelError(f"{path}: scale columns differ")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError(f"{path}: frequencies not positive and increasing")
    return freq, [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, 3 * vectors, 3)]


def real_table(path, vectors):
    """An ngspice wrdata file of real vectors: the scale, then each vector."""
    table = _wrdata_rows(path, 2 * vectors)
    return table[:, 0], [table[:, column + 1] for column in range(0, 2 * vectors, 2)]
