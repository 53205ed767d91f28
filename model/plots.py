"""Plots of the model's response from a model bench's run folder."""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ostap.tables import read_wrdata  # noqa: E402

from . import channel, parameters  # noqa: E402
from .errors import ModelError  # noqa: E402
from .extract import ROOT, nominal_codes  # noqa: E402


def commit():
    """The project's commit, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head + (" with changes" if dirty else "")


def coded_parameters(folder):
    """{(fcode, qcode): parameters} of every parameter file in a run folder."""
    found = {}
    for path in sorted(Path(folder).glob("parameters_f*_q*.json")):
        match = re.fullmatch(r"parameters_f(\d+)_q(\d+)\.json", path.name)
        if match:
            found[(int(match[1]), int(match[2]))] = parameters.load(path)
    if not found:
        raise ModelError(f"{folder}: no parameter files")
    return found


def response_db(params, freq):
    return 20 * np.log10(np.abs(channel.response(params, freq)))


def plot_against_transistors(folder, params, out, label):
    freq, (magnitude,) = read_wrdata(Path(folder) / "ac.txt", 1)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(freq, 20 * np.log10(magnitude), label="transistors (extracted lead core)", linewidth=2)
    axis.semilogx(freq, response_db(params, freq), "--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the sensor EMF (dB)")
    axis.set_title(f"Model against transistors, nominal codes\n{label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_codes(sets, out, label, which):
    freq = channel.sweep(100)
    figure, axis = plt.subplots(figsize=(6, 4))
    for (fcode, qcode), params in sorted(sets.items()):
        figures = channel.figures(params)
        axis.semilogx(freq, response_db(params, freq),
                      label=f"fcode {fcode}, qcode {qcode}: {figures['f0_hz']:.0f} Hz, Q {figures['q']:.2f}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the sensor EMF (dB)")
    axis.set_title(f"Model response over the {which} code\n{label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        sets = coded_parameters(folder)
        fcode, qcode = nominal_codes()
        if (fcode, qcode) not in sets:
            raise ModelError(f"{folder}: no parameters at the nominal codes")
        corner = sets[(fcode, qcode)]["corner"]
        label = f"make model at {corner} on commit {commit()}"
        plot_against_transistors(folder, sets[(fcode, qcode)], out / f"model_vs_transistors_{corner}.png", label)
        by_fcode = {key: value for key, value in sets.items() if key[1] == qcode}
        by_qcode = {key: value for key, value in sets.items() if key[0] == fcode}
        plot_codes(by_fcode, out / f"model_fcodes_{corner}.png", label, "frequency")
        plot_codes(by_qcode, out / f"model_qcodes_{corner}.png", label, "Q")
    except ModelError as error:
        print(f"model plots: FAILED: {error}", file=sys.stderr)
        return 1
    for path in sorted(out.glob(f"model_*_{corner}.png")):
        print(f"model plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
