"""The model's parameter file: what the block decks measured at one corner."""
import json
import math
from pathlib import Path

from .errors import ModelError

OTAS = ("int1", "fol1", "int2", "fol2", "gain", "res")
OTA_SCALARS = ("gm_b", "f_pole", "g_out", "c_out", "g_div", "offset", "i_bias")
OTA_LISTS = {"c_div": 4, "c_bulk": 2, "g_bulk": 2}
TOP_SCALARS = ("temp", "r_source", "c_load", "fcode", "qcode")
VCM_SCALARS = ("g", "c", "f_pole", "g_slow", "f_slow")


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: not a finite number: {value!r}")
    return float(value)


def _section(where, data, key):
    if not isinstance(data, dict) or key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    return data[key]


def _numbers(where, data, key, count=None):
    values = _section(where, data, key)
    if not isinstance(values, list) or (count is not None and len(values) != count) or not values:
        raise ModelError(f"{where}.{key}: expected a list of {count or 'some'} numbers")
    return [_number(f"{where}.{key}", value) for value in values]


def _noise(where, data, key):
    """A noise table: its frequencies and the density at each, all positive."""
    freq = _numbers(where, data, "noise_f")
    density = _numbers(where, data, key, len(freq))
    if min(freq + density) <= 0:
        raise ModelError(f"{where}.{key}: noise frequencies and densities must be positive")
    return freq, density


def validate(data):
    """Check every key the model reads; returns the data with numbers as floats."""
    clean = {"corner": str(_section("parameters", data, "corner"))}
    for key in TOP_SCALARS:
        clean[key] = _number(key, _section("parameters", data, key))
    otas = _section("parameters", data, "ota")
    clean["ota"] = {}
    for name in OTAS:
        ota = _section("ota", otas, name)
        where = f"ota.{name}"
        entry = {key: _number(f"{where}.{key}", _section(where, ota, key)) for key in OTA_SCALARS}
        for key, count in OTA_LISTS.items():
            entry[key] = _numbers(where, ota, key, count)
        entry["noise_f"], entry["noise_v"] = _noise(where, ota, "noise_v")
        for key in ("gm_b", "f_pole", "i_bias"):
            if entry[key] <= 0:
                raise ModelError(f"{where}.{key}: must be positive, not {entry[key]}")
        clean["ota"][name] = entry
    vcm = _section("parameters", data, "vcm")
    clean["vcm"] = {key: _number(f"vcm.{key}", _section("vcm", vcm, key)) for key in VCM_SCALARS}
    clean["vcm"]["noise_f"], clean["vcm"]["noise_i"] = _noise("vcm", vcm, "noise_i")
    caps = _section("parameters", data, "caps")
    if not isinstance(caps, list):
        raise ModelError("caps: expected a list of [node, node, farads]")
    clean["caps"] = []
    for entry in caps:
        if not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(node, str) for node in entry[:2]):
            raise ModelError(f"caps: not [node, node, farads]: {entry!r}")
        clean["caps"].append([entry[0], entry[1], _number("caps", entry[2])])
    return clean


def load(path):
    """Read and check a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    return validate(data)


def save(path, data):
    """Check and write a parameter file."""
    Path(path).write_text(json.dumps(validate(data), indent=1, sort_keys=True) + "\n")
