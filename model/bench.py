"""Model bench: the model's centre against the transistors' at one corner."""
import math
import os
import sys
from pathlib import Path

from ostap import measure
from ostap.tables import MeasurementError, read_wrdata

from . import channel, parameters
from .errors import ModelError
from .extract import ROOT, extract, header_lines, nominal_codes, run


def channel_deck():
    """benches/ac.sp with the corner's header and cells, and the drawn lead core from the cells."""
    lines = ["Model bench: the channel's ac at the nominal codes", header_lines()]
    for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            path = words[1].strip("\"'")
            # the lead section is a listed cell: its drawn netlist comes with the cells
            if path.endswith("allpass_inv.spice"):
                continue
            line = f'.include "{ROOT / path}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def transistor_centre(folder):
    """f0, Q and gain of the transistors, measured as the ac bench measures them."""
    run(folder, "channel", channel_deck())
    freq, (magnitude,) = read_wrdata(Path(folder) / "ac.txt", 1)
    band = freq <= channel.BAND_TOP_HZ * (1 + 1e-9)
    return measure.band_q(freq[band], magnitude[band])


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ota_figures(params):
    """Each OTA's parameters as figures, for the mismatch samples."""
    figures = {}
    for name, ota in params["ota"].items():
        figures[f"gm_{name}_ns"] = 1e9 * channel.gm_input(ota)
        figures[f"ratio_{name}"] = channel.divider_ratio(ota)
        figures[f"offset_{name}_mv"] = 1e3 * ota["offset"]
        figures[f"ibias_{name}_na"] = 1e9 * ota["i_bias"]
        figures[f"a_{name}_db"] = 20 * math.log10(channel.gm_input(ota) / ota["g_out"])
        figures[f"fpole_{name}_khz"] = 1e-3 * ota["f_pole"]
    return figures


def extra_codes():
    """(fcode, qcode) pairs asked for beside the nominal ones: MODEL_FCODES at the nominal qcode, MODEL_QCODES at
    the nominal fcode."""
    fcode, qcode = nominal_codes()
    codes = []
    for variable, make in (("MODEL_FCODES", lambda code: (code, qcode)), ("MODEL_QCODES", lambda code: (fcode, code))):
        for word in os.environ.get(variable, "").replace(",", " ").split():
            if not word.isdigit():
                raise ModelError(f"{variable}: not a code: {word!r}")
            pair = make(int(word))
            if pair != (fcode, qcode) and pair not in codes:
                codes.append(pair)
    return codes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("model bench: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        params = extract(folder)
        fcode, qcode = nominal_codes()
        parameters.save(folder / f"parameters_f{fcode}_q{qcode}.json", params)
        params = parameters.load(folder / f"parameters_f{fcode}_q{qcode}.json")
        paths = {}
        for fcode, qcode in extra_codes():
            paths[(fcode, qcode)] = folder / f"parameters_f{fcode}_q{qcode}.json"
            parameters.save(paths[(fcode, qcode)], extract(folder, fcode, qcode))
        model = channel.figures(params)
        f_tran, q_tran, gain_tran = transistor_centre(folder)
        extra = {codes: channel.figures(parameters.load(path)) for codes, path in paths.items()}
    except (ModelError, MeasurementError) as error:
        print(f"model bench: FAILED: {error}", file=sys.stderr)
        return 1
    figures = {"f0_err_pct": measure.relative_error_pct(model["f0_hz"], f_tran)}
    figures.update({f"model_{name}": value for name, value in model.items()})
    figures.update({"tran_f0_hz": f_tran, "tran_q": q_tran, "tran_gain_db": gain_tran})
    figures["q_err_pct"] = measure.relative_error_pct(model["q"], q_tran)
    figures.update(ota_figures(params))
    for (fcode, qcode), coded in extra.items():
        for name in ("f0_hz", "q", "q_ring", "gain_db", "t40_ms"):
            figures[f"model_{name}_f{fcode}_q{qcode}"] = coded[name]
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
