"""Figures from the files a channel deck wrote in its run folder."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .tables import MeasurementError, read_named, read_nodes, read_table, read_wrdata

TARGET_HZ = 200.0
BAND_TOP_HZ = 2e3
STOP_LOW_HZ = 1e3
STOP_HIGH_HZ = 20e3
BULKS = [
    "xdut.xcore.xap1.xint_bp", "xdut.xcore.xap1.xint_bn", "xdut.xcore.xap1.xfol_bp", "xdut.xcore.xap1.xfol_bn",
    "xdut.xcore.xap2.xint.bp", "xdut.xcore.xap2.xint.bn", "xdut.xcore.xap2.xfol.bp", "xdut.xcore.xap2.xfol.bn",
    "xdut.xcore.xgain.bp", "xdut.xcore.xgain.bn", "xdut.xcore.xres.bp", "xdut.xcore.xres.bn",
]


def bulk_label(node):
    """bulk_ap1_int_p style label of a bulk node."""
    parts = [part for part in re.split(r"[._]", node) if part not in ("xdut", "xcore")]
    side = {"bp": "p", "bn": "n"}[parts[-1]]
    return "_".join(part[1:] for part in parts[:-1]) + "_" + side


def emit(figures):
    """Print figures as `name = number` lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def record_cycles(time, freq):
    """Whole cycles that a record starting at time[0] holds."""
    cycles = int(math.floor((time[-1] - time[0]) * freq + 1e-6))
    if cycles < 5:
        raise MeasurementError(f"record holds {cycles} cycles, at least 5 needed")
    return cycles


def tone_gain(time, output, source, freq, cycles=None):
    """Gain of the fundamental from source to output over the last whole cycles of the record."""
    cycles = cycles or record_cycles(time, freq)
    out_cycles = measure.uniform_cycles(time, output, freq, cycles)
    in_cycles = measure.uniform_cycles(time, source, freq, cycles)
    out_amplitude = measure.harmonics(out_cycles, cycles, 1)[0]
    in_amplitude = measure.harmonics(in_cycles, cycles, 1)[0]
    if in_amplitude <= 0:
        raise MeasurementError("no input tone")
    return out_amplitude / in_amplitude, out_cycles, cycles


def read_tone(path):
    table = read_table(path, 2)
    if len(table) != 1 or table[0, 0] <= 0 or table[0, 1] <= 0:
        raise MeasurementError(f"{path}: expected one line of tone frequency and gain")
    return table[0, 0], table[0, 1]


def post_ac(folder):
    freq, (magnitude,) = read_wrdata(folder / "ac.txt", 1)
    # centre and Q from 20 Hz to 2 kHz only, so a resonance above the band is never taken for the centre
    band = freq <= BAND_TOP_HZ * (1 + 1e-9)
    f0, q, gain_db = measure.band_q(freq[band], magnitude[band])
    stopband, f_stop = measure.stopband(freq, magnitude, gain_db, STOP_LOW_HZ, STOP_HIGH_HZ)
    return {"f0_hz": f0, "q": q, "gain_db": gain_db, "stopband_db": stopband, "stopband_peak_hz": f_stop}


def post_frange(folder):
    figures = {}
    for name, file in (("f_lo_hz", "ac_lo.txt"), ("f_hi_hz", "ac_hi.txt")):
        freq, (magnitude,) = read_wrdata(folder / file, 1)
        figures[name] = measure.peak_and_band(freq, magnitude)[0]
    return figures


def post_ftrim(folder):
    listing = folder / "ftrim_codes.txt"
    if not listing.is_file():
        raise MeasurementError(f"{listing}: missing")
    codes, peaks = [], []
    for line in listing.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not words[0].isdigit():
            raise MeasurementError(f"{listing}: unparsed line: {line!r}")
        freq, (magnitude,) = read_wrdata(folder / words[1], 1)
        codes.append(int(words[0]))
        peaks.append(measure.peak_and_band(freq, magnitude)[0])
    code, f0 = measure.nearest_code(codes, peaks, TARGET_HZ)
    return {"f0_hz": f0, "fcode": code}


def post_thd(folder):
    freq, gain_ac = read_tone(folder / "tone.txt")
    time, (output, source) = read_wrdata(folder / "tran.txt", 2)
    gain_tran, out_cycles, cycles = tone_gain(time, output, source, freq)
    return {
        "thd_pct": measure.thd_pct(out_cycles, cycles),
        "gain_tran": gain_tran,
        "gain_err_db": measure.gain_error_db(gain_tran, gain_ac),
    }


def noise_contributors(values):
    """Input-referred noise per device, without the per-mechanism parts.

    ngspice names a device's total inoise_total_DEVICE or inoise_total.DEVICE, and each
    mechanism DEVICE_PART or DEVICE.PART.
    """
    totals = {name[len("inoise_total") + 1:]: value for name, value in values.items()
              if name.startswith(("inoise_total_", "inoise_total."))}
    return {name: value for name, value in totals.items()
            if not any(name.startswith((other + "_", other + ".")) for other in totals if other != name)}


def device_label(device):
    """Short figure label of a device: its instance path without the kit's inner model."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    parts = [part for part in parts if part not in ("xdut", "xcore") and "sky130" not in part]
    return re.sub(r"\W", "_", "_".join(parts))


def post_noise(folder):
    values = read_named(folder / "noise.txt")
    if values.get("inoise_total", 0) <= 0:
        raise MeasurementError("noise.txt: no positive inoise_total")
    devices = noise_contributors(values)
    if not devices:
        raise MeasurementError("noise.txt: no device contributions")
    figures = {"vn_uvrms": 1e6 * values["inoise_total"]}
    largest = sorted(devices.items(), key=lambda item: (-item[1], item[0]))[:5]
    for device, value in largest:
        figures["noise_" + device_label(device) + "_uvrms"] = 1e6 * value
    return figures


def post_startup(folder):
    at_op = read_nodes(folder / "startup_op.txt")
    at_1s = read_nodes(folder / "startup_1s.txt")
    for node in ["out"] + BULKS:
        if node not in at_op or node not in at_1s:
            raise MeasurementError(f"startup: no value of {node}")
    figures = {"err_pct": measure.relative_error_pct(at_1s["out"], at_op["out"])}
    steps = {}
    for node in BULKS:
        steps["bulk_step_" + bulk_label(node) + "_mv"] = 1000 * abs(at_1s[node] - at_op[node])
    figures.update(steps)
    figures["bulk_step_max_mv"] = max(steps.values())
    freq, gain_ac = read_tone(folder / "tone.txt")
    time, (output, source) = read_wrdata(folder / "tone_tran.txt", 2)
    gain_tran, _, _ = tone_gain(time, output, source, freq, cycles=20)
    figures["gain_tran"] = gain_tran
    figures["gain_err_db"] = measure.gain_error_db(gain_tran, gain_ac)
    return figures


def pulse_window(time, source):
    """Start and end of the pulse on the source, from where it passes half its height."""
    height = np.max(np.abs(source))
    if height <= 0:
        raise MeasurementError("no pulse on the source")
    inside = np.nonzero(np.abs(source) > height / 2)[0]
    return time[inside[0]], time[inside[-1] + 1] if inside[-1] + 1 < len(time) else time[-1]


def post_impulse(folder):
    time, (output, source) = read_wrdata(folder / "impulse.txt", 2)
    start, end = pulse_window(time, source)
    before = time < start
    if np.count_nonzero(before) < 2:
        raise MeasurementError("no settled output before the pulse")
    baseline = np.mean(output[before])
    fit = measure.decay_fit(time, output - baseline, end)
    return {"q": fit["q"], "t40_ms": fit["t40_ms"], "f_ring_hz": fit["f_ring"],
            "decay_r2": fit["r2"], "decay_peaks": fit["peaks"]}


def read_complex(path):
    """Scale and the complex vectors of an ngspice wrdata file of two complex vectors."""
    table = read_table(path, 6)
    freq = table[:, 0]
    if not np.array_equal(table[:, 3], freq):
        raise MeasurementError(f"{path}: scale columns differ")
    return freq, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def post_stab(folder):
    listing = folder / "stab_loops.txt"
    if not listing.is_file():
        raise MeasurementError(f"{listing}: missing")
    loops = listing.read_text().split()
    if not loops:
        raise MeasurementError(f"{listing}: empty")
    figures = {}
    margins = []
    for loop in loops:
        freq, v1, i1 = read_complex(folder / f"stab_v_{loop}")
        freq2, v2, i2 = read_complex(folder / f"stab_i_{loop}")
        if not np.array_equal(freq, freq2):
            raise MeasurementError(f"stab {loop}: the two runs have different sweeps")
        loop_gain = measure.tian_loop_gain(v1, i1, v2, i2)
        pm, f_cross = measure.phase_margin(freq, loop_gain)
        figures[f"pm_{loop}_deg"] = pm
        figures[f"fc_{loop}_hz"] = f_cross
        figures[f"t_dc_{loop}_db"] = 20 * math.log10(abs(loop_gain[0]))
        margins.append(pm)
    figures["pm_deg"] = min(margins)
    # the R-OTA's loop closes on itself, so its loop gain at the lowest frequency is its own gain
    gains = {loop: figures[f"t_dc_{loop}_db"] for loop in loops if loop.startswith("res")}
    for loop, gain in gains.items():
        figures[f"a_{loop}_db"] = gain
    if gains:
        figures["a_min_db"] = min(gains.values())
    return figures


BENCHES = {
    "ac": post_ac, "frange": post_frange, "ftrim": post_ftrim, "thd": post_thd,
    "noise": post_noise, "startup": post_startup, "impulse": post_impulse, "stab": post_stab,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ostap.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("post: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        print(f"post {argv[1]}: FAILED: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
