"""The noise stretch on the model: each source's share, and the channel at a higher current with larger capacitors.

Noise at a fixed centre falls as the OTAs' current and the all-pass capacitors grow together, because each
OTA's shot noise, referred to its input, falls as its gm grows. The model takes the OTAs as the block decks
measured them at a higher frequency code, and scales every capacitor from x1 and x2 to ground until the centre
is back where it was.
"""
import math
import sys

import numpy as np

from . import channel, parameters
from .errors import ModelError

ALLPASS_NODES = ({"x1", "0"}, {"x2", "0"})


def scale_allpass(params, factor):
    """The channel with every capacitor from an all-pass node (x1, x2) to ground scaled by a factor."""
    if not factor > 0:
        raise ModelError(f"capacitor scale must be positive, not {factor}")
    scaled = dict(params)
    scaled["caps"] = [[a, b, c * factor if {a, b} in ALLPASS_NODES else c] for a, b, c in params["caps"]]
    return scaled


def at_centre(params, f_target, steps=4):
    """Scale the all-pass capacitors until the model's centre sits at f_target; returns (params, factor)."""
    factor = 1.0
    for _ in range(steps):
        f0 = channel.figures(scale_allpass(params, factor))["f0_hz"]
        factor *= f0 / f_target
    return scale_allpass(params, factor), factor


def scale_gain_ota(params, factor):
    """The channel with the gain OTA's current scaled, as the Q code does: gm and output conductance follow the
    current, and its input-referred density falls as 1/sqrt(current), as shot noise does."""
    if not factor > 0:
        raise ModelError(f"gain OTA scale must be positive, not {factor}")
    scaled = dict(params)
    scaled["ota"] = dict(params["ota"])
    gain = dict(params["ota"]["gain"])
    gain["gm_b"] *= factor
    gain["g_out"] *= factor
    gain["noise_v"] = [value / math.sqrt(factor) for value in gain["noise_v"]]
    scaled["ota"]["gain"] = gain
    return scaled


def at_q(params, q_target, steps=30):
    """Scale the gain OTA's current until the model's Q (ac.q) is q_target; returns (params, factor)."""
    low, high = 0.5, 2.0
    for _ in range(steps):
        factor = math.sqrt(low * high)
        if channel.figures(scale_gain_ota(params, factor))["q"] < q_target:
            low = factor
        else:
            high = factor
    factor = math.sqrt(low * high)
    return scale_gain_ota(params, factor), factor


def noise_shares(params):
    """Input-referred noise (uVrms) over the model's -3 dB band that each OTA and vcm give alone."""
    freq = channel.sweep()
    noise_freq = channel.noise_band(freq, np.abs(channel.response(params, freq)))
    return {name: 1e6 * math.sqrt(np.trapezoid(density ** 2, noise_freq))
            for name, density in channel.noise_densities(params, noise_freq).items()}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.stretch NOMINAL.json HIGHER_CODE.json", file=sys.stderr)
        return 2
    try:
        nominal = parameters.load(argv[0])
        higher = parameters.load(argv[1])
        base = channel.figures(nominal)
        shares = noise_shares(nominal)
        scaled, factor = at_centre(higher, base["f0_hz"])
        result = channel.figures(scaled)
        recentred, gain_factor = at_q(scaled, base["q"])
        recentred, factor_q = at_centre(recentred, base["f0_hz"])
        final = channel.figures(recentred)
    except ModelError as error:
        print(f"model stretch: FAILED: {error}", file=sys.stderr)
        return 1
    current = sum(ota["i_bias"] for ota in higher["ota"].values()) / sum(ota["i_bias"] for ota in nominal["ota"].values())
    print(f"corner {nominal['corner']}: fcode {nominal['fcode']:g}, f0 {base['f0_hz']:.1f} Hz, q {base['q']:.2f}, "
          f"noise {base['vn_uvrms']:.1f} uVrms")
    print("each source alone (uVrms): " + ", ".join(f"{name} {value:.1f}" for name, value in shares.items()))
    print(f"OTAs at fcode {higher['fcode']:g} ({current:.2f} times the OTA current), all-pass capacitors x{factor:.2f}: "
          f"f0 {result['f0_hz']:.1f} Hz, q {result['q']:.2f}, noise {result['vn_uvrms']:.1f} uVrms")
    print(f"and the gain OTA's current x{gain_factor:.3f} to restore Q (capacitors x{factor * factor_q:.2f}): "
          f"f0 {final['f0_hz']:.1f} Hz, q {final['q']:.2f}, noise {final['vn_uvrms']:.1f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
