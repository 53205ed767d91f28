"""The channel's ideal equations."""
import math

import numpy as np


def allpass_inv(s, gm, c):
    """Phase-lead section: (sC - gm)/(sC + gm)."""
    return (s * c - gm) / (s * c + gm)


def allpass_ninv(s, gm, c):
    """Phase-lag section: (gm - sC)/(sC + gm)."""
    return (gm - s * c) / (s * c + gm)


def loop_gain_x(q):
    """Loop gain x = gm_g R1 for a pole Q: x = (2Q - 1)/(2Q + 1)."""
    return (2 * q - 1) / (2 * q + 1)


def pole_q(x):
    """Pole Q of the closed loop: (1 + x)/(2(1 - x))."""
    if not 0 <= x < 1:
        raise ValueError(f"loop gain {x} outside 0 to 1")
    return (1 + x) / (2 * (1 - x))


def centre_gain(x):
    """|H(j w0)| = x/(1 - x)."""
    return x / (1 - x)


def skirt_gain(x):
    """|H(0)| = |H(inf)| = x/(1 + x)."""
    return x / (1 + x)


def bandpass(s, gm, c, x):
    """H(s) = x/(1+x) (sC + gm)^2 / (s^2 C^2 + 2 sC gm (1-x)/(1+x) + gm^2)."""
    return x / (1 + x) * (s * c + gm) ** 2 / (s ** 2 * c ** 2 + 2 * s * c * gm * (1 - x) / (1 + x) + gm ** 2)


def loop_closed(h_loop, x):
    """out/inp of the gain OTA closed around the all-pass pair: x/(1 - x H_loop)."""
    return x / (1 - x * np.asarray(h_loop))


def omega_90(gm, c):
    """The first-order section's 90-degree frequency gm/C, in rad/s."""
    return gm / c


def decay_40db(sigma):
    """Time for a ringing of decay rate sigma to fall by 40 dB."""
    return math.log(100) / sigma
