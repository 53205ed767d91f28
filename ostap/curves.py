"""Datasheet curves from the curve decks' run folders."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import read_tone, tone_gain
from .tables import MeasurementError, read_table, read_wrdata

BLOCKS = "extracted lead core, other blocks schematic"
SIZE_IN = (6.0, 4.0)
DPI = 100


def run_folder(runs, bench, corner):
    """The folder where signoff sim left one curve deck's run."""
    # A run with parameters set from the command line has them in its folder's name.
    base = Path(runs) / bench / "spec" / f"curve_{bench}"
    folders = [path for path in base.glob(corner + "*")
               if path.is_dir() and re.fullmatch(re.escape(corner) + r"(_\w+_[-+.\w]+)*", path.name)]
    if len(folders) != 1:
        raise MeasurementError(f"{base}: {len(folders)} runs at {corner}, expected one")
    return folders[0]


def read_codes(folder, prefix):
    """Responses written as PREFIX_CODE by a code sweep: {code: (freq, magnitude)}, codes ascending."""
    curves = {}
    for path in Path(folder).glob(prefix + "_*"):
        match = re.fullmatch(re.escape(prefix) + r"_(\d+)", path.name)
        if match:
            curves[int(match.group(1))] = read_wrdata(path, 1)
    if not curves:
        raise MeasurementError(f"{folder}: no {prefix}_CODE files")
    return {code: (freq, vectors[0]) for code, (freq, vectors) in sorted(curves.items())}


def gain_db(magnitude):
    """Magnitude in dB; a response that is not positive everywhere is refused."""
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasurementError("response magnitude is not positive")
    return 20 * np.log10(magnitude)


def read_band(folder):
    """The -3 dB band's edges that the noise deck wrote."""
    table = read_table(Path(folder) / "band.txt", 2)
    low, high = table[0]
    if len(table) != 1 or not 0 < low < high:
        raise MeasurementError(f"{folder}/band.txt: expected one line of two rising band edges")
    return low, high


def thd_points(folder):
    """THD in percent at each amplitude that the thd deck ran: sorted (mVpp, percent) pairs."""
    freq, _ = read_tone(Path(folder) / "tone.txt")
    points = []
    for path in Path(folder).glob("thd_*"):
        match = re.fullmatch(r"thd_(\d+)", path.name)
        if not match:
            continue
        time, (output, source) = read_wrdata(path, 2)
        _, out_cycles, cycles = tone_gain(time, output, source, freq)
        points.append((int(match.group(1)), float(measure.thd_pct(out_cycles, cycles))))
    if not points:
        raise MeasurementError(f"{folder}: no thd_AMPLITUDE files")
    return sorted(points)


def run_label(root, corner):
    """The run a curve comes from: commit, dirty flag, corner and which netlists."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.strip()
    return f"signoff sim on {commit}{'+dirty' if status else ''} at {corner}, {BLOCKS}"


def _figure(title, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    figure.suptitle(title, fontsize=11)
    axes.set_title(label, fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    print(f"wrote {path}")


def code_summary(curves, name, top=2e3):
    """One line a code: centre, Q (peak over the -3 dB band) and centre gain, measured below top as the ac bench does."""
    lines = []
    for code, (freq, magnitude) in curves.items():
        keep = np.asarray(freq) <= top * (1 + 1e-9)
        f0, q, gain = measure.band_q(np.asarray(freq)[keep], np.asarray(magnitude)[keep])
        lines.append(f"{name} {code}: f0 {f0:.1f} Hz, q {q:.2f}, gain {gain:.2f} dB")
    return lines


def plot_codes(curves, name, title, label, path):
    figure, axes = _figure(title, label)
    for code, (freq, magnitude) in curves.items():
        axes.semilogx(freq, gain_db(magnitude), label=f"{name} {code}", linewidth=1)
    axes.set_xlim(20, 20e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the sensor EMF (dB)")
    axes.legend(fontsize=7, ncol=2)
    _save(figure, path)


def plot_noise(freq, density, band, label, path):
    figure, axes = _figure("Input-referred noise density", label)
    axes.loglog(freq, 1e6 * np.asarray(density), linewidth=1)
    axes.axvspan(*band, alpha=0.15, color="tab:orange", label=f"-3 dB band, {band[0]:.0f}-{band[1]:.0f} Hz")
    axes.set_xlim(20, 20e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (uV/sqrt(Hz))")
    axes.legend(fontsize=7)
    _save(figure, path)


def plot_thd(points, label, path):
    figure, axes = _figure("THD of a centre tone against its amplitude", label)
    amplitude, thd = zip(*points)
    axes.plot(amplitude, thd, "o-", linewidth=1)
    axes.plot([20], [1.0], "v", color="tab:red", label="specification: 1 % at 20 mVpp")
    axes.plot([40], [0.5], "v", color="tab:green", label="stretch: 0.5 % at 40 mVpp")
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    _save(figure, path)


def plot_startup(time, traces, label, path):
    figure, axes = _figure("Start-up from a 1 ms supply ramp", label)
    keep = time > 0
    for name, values in traces.items():
        axes.semilogx(time[keep], np.asarray(values)[keep], label=name, linewidth=1)
    axes.set_xlim(1e-5, time[-1])
    axes.set_xlabel("time from the start of the ramp (s)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7)
    _save(figure, path)


def plot_impulse(time, output, source, label, path):
    figure, axes = _figure("Impulse response at the highest Q code", label)
    before = time < time[np.argmax(np.abs(source) > np.max(np.abs(source)) / 2)]
    if np.count_nonzero(before) < 2:
        raise MeasurementError("no settled output before the pulse")
    baseline = np.mean(output[before])
    axes.plot(1e3 * time, 1e3 * (output - baseline), linewidth=1, label="out")
    axes.plot(1e3 * time, 1e3 * source, linewidth=1, label="sensor EMF")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("from the settled value (mV)")
    axes.legend(fontsize=7)
    _save(figure, path)


def make_curves(runs, doc, corner, label):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    folder = run_folder(runs, "fcode", corner)
    sweep = read_codes(folder, "fcode")
    print("\n".join(code_summary(sweep, "fcode")))
    plot_codes(sweep, "fcode", "Response at several frequency codes, nominal Q code", label, doc / "curve_fcode.png")
    folder = run_folder(runs, "qcode", corner)
    sweep = read_codes(folder, "qcode")
    print("\n".join(code_summary(sweep, "qcode")))
    plot_codes(sweep, "qcode", "Response at every Q code, nominal frequency code", label, doc / "curve_qcode.png")
    folder = run_folder(runs, "noise", corner)
    freq, (density,) = read_wrdata(folder / "noise_spectrum", 1)
    plot_noise(freq, density, read_band(folder), label, doc / "curve_noise.png")
    plot_thd(thd_points(run_folder(runs, "thd", corner)), label, doc / "curve_thd.png")
    folder = run_folder(runs, "startup", corner)
    time, (vdd, vcm, out, pu) = read_wrdata(folder / "startup", 4)
    plot_startup(time, {"vdd": vdd, "vcm": vcm, "out": out, "pu": pu}, label, doc / "curve_startup.png")
    folder = run_folder(runs, "impulse", corner)
    time, (output, source) = read_wrdata(folder / "impulse", 2)
    plot_impulse(time, output, source, label, doc / "curve_impulse.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ostap.curves")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder per curve deck")
    parser.add_argument("doc", help="folder for the PNGs")
    parser.add_argument("--corner", default="tt_27C")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        make_curves(args.runs, args.doc, args.corner, run_label(root, args.corner))
    except MeasurementError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
