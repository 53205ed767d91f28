"""Q at the top Q code over 200 model samples, drawn from the block decks' own mismatch samples."""
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import channel, parameters  # noqa: E402
from .errors import ModelError  # noqa: E402
from .extract import ROOT, nominal_codes  # noqa: E402
from .plots import commit  # noqa: E402

TOP_QCODE = 7
DRAWS = 200
SEED = 200
Q_LIMIT = 9.0


def sample_parameters(run, corner, fcode):
    """The nominal parameters and each mismatch sample's, at the top Q code, from a model bench's run folders."""
    folder = Path(run) / "spec" / "model"
    name = f"parameters_f{fcode}_q{TOP_QCODE}.json"
    nominal = parameters.load(folder / corner / name)
    samples, missing = {}, []
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        number = int(path.name.rsplit("_", 1)[1])
        try:
            samples[number] = parameters.load(path / name)
        except ModelError:
            missing.append(number)
    if len(samples) < 3:
        raise ModelError(f"{folder}: {len(samples)} mismatch samples of the block decks, at least 3 needed")
    return nominal, samples, sorted(missing)


def deviations(nominal, sample):
    """Each OTA's log gm, log output conductance, log bias current and offset, against the nominal."""
    row = []
    for name in parameters.OTAS:
        ota, base = sample["ota"][name], nominal["ota"][name]
        row += [math.log(ota["gm_b"] / base["gm_b"]), math.log(ota["g_out"] / base["g_out"]),
                math.log(ota["i_bias"] / base["i_bias"]), ota["offset"] - base["offset"]]
    return row


def draw(nominal, samples, count=DRAWS, seed=SEED):
    """count parameter sets from the joint normal spread of the samples' deviations (fixed seed)."""
    table = np.array([deviations(nominal, sample) for sample in samples.values()])
    mean = table.mean(axis=0)
    cov = np.cov(table, rowvar=False)
    rng = np.random.default_rng(seed)
    drawn = rng.multivariate_normal(mean, cov, size=count, method="eigh")
    sets = []
    for row in drawn:
        params = {key: value for key, value in nominal.items() if key != "ota"}
        params["ota"] = {}
        for index, name in enumerate(parameters.OTAS):
            ota = dict(nominal["ota"][name])
            d_gm, d_gout, d_bias, d_offset = row[4 * index:4 * index + 4]
            ota["gm_b"] = ota["gm_b"] * math.exp(d_gm)
            ota["g_out"] = ota["g_out"] * math.exp(d_gout)
            ota["i_bias"] = ota["i_bias"] * math.exp(d_bias)
            ota["offset"] = ota["offset"] + d_offset
            params["ota"][name] = ota
        sets.append(params)
    return sets, table


def model_q(sets):
    """Pole Q from the ringing (pi f_ring / sigma, as the impulse bench reads it) of each set; nan where it fails."""
    values = []
    for params in sets:
        try:
            values.append(channel.figures(params)["q_ring"])
        except ModelError:
            values.append(math.nan)
    return np.array(values)


def transistor_q(values_csv, corner):
    """The impulse bench's q of each mismatch sample at a corner: {sample: q or nan}."""
    path = Path(values_csv)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            match = re.fullmatch(rf"{corner} sample (\d+)", row.get("where", ""))
            if row.get("row") == "q_mismatch" and match:
                try:
                    found[int(match[1])] = float(row["value"])
                except ValueError:
                    found[int(match[1])] = math.nan
    if not found:
        raise ModelError(f"{path}: no q_mismatch samples at {corner}")
    return found


def summary(values):
    good = values[np.isfinite(values)]
    if len(good) == 0:
        return {"n": 0, "failed": len(values)}
    return {"n": len(good), "failed": len(values) - len(good), "mean": float(good.mean()), "sigma": float(good.std(ddof=1)),
            "min": float(good.min()), "max": float(good.max()), "over": int(np.sum(good >= Q_LIMIT))}


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m model.mc200 FOLDER CORNER...", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    corners = argv[2:]
    fcode, _ = nominal_codes()
    results = {}
    try:
        for corner in corners:
            print(f"mc200: {corner}: reading the block decks' samples", flush=True)
            nominal, samples, missing = sample_parameters(folder / f"model.{corner}", corner, fcode)
            sets, table = draw(nominal, samples)
            print(f"mc200: {corner}: Q of {len(sets)} model samples", flush=True)
            q_model = model_q(sets)
            q_nominal = channel.figures(nominal)["q_ring"]
            tran = transistor_q(folder / f"impulse.{corner}" / "spec" / "values.csv", corner)
            spread = {name: float(np.std(table[:, 4 * index], ddof=1)) for index, name in enumerate(parameters.OTAS)}
            offsets = {name: float(np.std(table[:, 4 * index + 3], ddof=1)) for index, name in enumerate(parameters.OTAS)}
            results[corner] = {"model": summary(q_model), "tran": summary(np.array(list(tran.values()))),
                               "q_model": q_model, "q_tran": np.array(list(tran.values())), "q_nominal": q_nominal,
                               "blocks": len(samples), "missing": missing, "gm_sigma": spread,
                               "offset_sigma": offsets}
    except ModelError as error:
        print(f"mc200: FAILED: {error}", file=sys.stderr)
        return 1

    label = f"make mc200 on commit {commit()}"
    figure, axes = plt.subplots(1, len(corners), figsize=(5 * len(corners), 3.6), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        result = results[corner]
        bins = np.linspace(0, max(10, np.nanmax(np.concatenate((result["q_model"], result["q_tran"]))) + 0.5), 41)
        axis.hist(result["q_model"][np.isfinite(result["q_model"])], bins=bins, density=True, alpha=0.6,
                  label=f"model, {result['model']['n']} samples")
        axis.hist(result["q_tran"][np.isfinite(result["q_tran"])], bins=bins, density=True, alpha=0.6,
                  label=f"transistors (impulse), {result['tran']['n']} samples")
        axis.axvline(Q_LIMIT, color="k", linestyle=":", label="Q 9")
        axis.set_xlabel(f"pole Q at qcode {TOP_QCODE}, fcode {fcode}")
        axis.set_title(f"{corner}, {label}", fontsize=8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    out = ROOT / "doc" / "mc200.png"
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"mc200: wrote {out}")

    for corner, result in results.items():
        print(f"mc200: {corner}: nominal model Q {result['q_nominal']:.3f}; "
              f"{result['blocks']} block samples read, missing {result['missing'] or 'none'}")
        for side in ("model", "tran"):
            s = result[side]
            if s["n"]:
                print(f"mc200: {corner} {side}: n {s['n']} failed {s['failed']} mean {s['mean']:.3f} sigma {s['sigma']:.3f} "
                      f"min {s['min']:.3f} max {s['max']:.3f} at or over 9: {s['over']}")
            else:
                print(f"mc200: {corner} {side}: no sample measured, {s['failed']} failed")
        print(f"mc200: {corner}: gm sigma (log) " + ", ".join(f"{k} {v:.4f}" for k, v in result["gm_sigma"].items()))
        print(f"mc200: {corner}: offset sigma (mV) " + ", ".join(f"{k} {1e3 * v:.2f}" for k, v in result["offset_sigma"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
