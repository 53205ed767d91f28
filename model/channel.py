"""The channel as small-signal nodal equations of its MI-OTAs."""
import math

import numpy as np

from ostap import measure
from ostap.tables import MeasurementError

from .errors import ModelError
from .network import GROUND, Network

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 20.0
BAND_TOP_HZ = 2e3

# capacitor pins (inp1, inp2, inn1, inn2), pseudo-resistor pins (rp1, rp2, rn1, rn2) and output of each OTA,
# as spice/channel.spice and the sections wire them
# A DC input that shares its bulk with a signal returns its capacitor to vss and its pseudo-resistor to vcm.
WIRING = {
    "int1": (("vcm", "vcm", "out", "ap1"), ("vcm", "vcm", "out", "ap1"), "x1"),
    "fol1": (("x1", "out", "ap1", GROUND), ("x1", "out", "ap1", "vcm"), "ap1"),
    "int2": (("ap1", GROUND, GROUND, "vo"), ("ap1", "vcm", "vcm", "vo"), "x2"),
    "fol2": (("x2", GROUND, "vo", "ap1"), ("x2", "vcm", "vo", "ap1"), "vo"),
    "gain": (("inp", "vo", "vcm", "vcm"), ("inp", "vo", "vcm", "vcm"), "out"),
    "res": (("vcm", "vcm", "out", "out"), ("vcm", "vcm", "out", "out"), "out"),
}


def divider_ratio(ota, side=0):
    """Share of one input's swing that reaches its bulk: C_B/(2 C_B + C_bulk)."""
    first = 2 * side
    return ota["c_div"][first] / (ota["c_div"][first] + ota["c_div"][first + 1] + ota["c_bulk"][side])


def gm_input(ota):
    """Transconductance per input: the bulk's gm times the divider ratio."""
    return ota["gm_b"] * divider_ratio(ota)


def add_mi_ota(net, name, caps, resistors, out, ota):
    """Four divider capacitors and pseudo-resistors onto two bulks, the bulk pair's gm with one pole, and the
    output admittance."""
    bulks = (f"{name}.bp", f"{name}.bp", f"{name}.bn", f"{name}.bn")
    for cap, resistor, bulk, c_div in zip(caps, resistors, bulks, ota["c_div"]):
        net.admittance(cap, bulk, c=c_div)
        net.admittance(resistor, bulk, g=ota["g_div"])
    for side, bulk in enumerate((f"{name}.bp", f"{name}.bn")):
        net.admittance(bulk, GROUND, g=ota["g_bulk"][side], c=ota["c_bulk"][side])
    # v(name.m) = (v(bp) - v(bn))/(1 + s/w_p), scaled to the OTA's own gm for a well-conditioned matrix
    scale = ota["gm_b"]
    net.admittance(f"{name}.m", GROUND, g=scale, c=scale / (2 * math.pi * ota["f_pole"]))
    net.transconductance(f"{name}.m", f"{name}.bp", f"{name}.bn", scale)
    net.transconductance(out, f"{name}.m", GROUND, ota["gm_b"])
    net.admittance(out, GROUND, g=ota["g_out"], c=ota["c_out"])


def add_vcm(net, vcm):
    """bias_ref's vcm output: g/(1 + s/w_v) + g_slow/(1 + s/w_slow) + sC to ground."""
    for part, g, f_pole in (("m", vcm["g"], vcm["f_pole"]), ("slow", vcm["g_slow"], vcm["f_slow"])):
        if g <= 0:
            continue
        node = f"vcm.{part}"
        net.admittance(node, GROUND, g=g, c=g / (2 * math.pi * f_pole))
        net.transconductance(node, "vcm", GROUND, g)
        net.transconductance("vcm", node, GROUND, -g)
    net.admittance("vcm", GROUND, c=vcm["c"])


def build(params, otas=None):
    """The channel's network, driven by the sensor EMF (ac 1 on vcm) behind its source resistance."""
    otas = otas or params["ota"]
    net = Network()
    for node in ("out", "ap1", "vo", "x1", "x2", "inp", "vcm"):
        net.node(node)
    for name, (caps, resistors, out) in WIRING.items():
        add_mi_ota(net, name, caps, resistors, out, otas[name])
    add_vcm(net, params["vcm"])
    for a, b, c in params["caps"]:
        net.admittance(a, b, c=c)
    net.admittance("out", GROUND, c=params["c_load"])
    g_source = 1.0 / params["r_source"]
    net.admittance("inp", "vcm", g=g_source)
    net.drive("inp", g_source)
    net.drive("vcm", -g_source)
    return net


def sweep(points_per_decade=400, low=BAND_LOW_HZ, high=30e3):
    """The ac bench's frequency grid."""
    decades = math.log10(high / low)
    count = int(round(decades * points_per_decade)) + 1
    return low * 10 ** (np.arange(count) / points_per_decade)


def response(params, freq, otas=None):
    """v(out) for the unit EMF."""
    return build(params, otas).solve(freq)["out"]


def centre(freq, magnitude):
    """f_peak, ac.q (f_peak over the -3 dB band) and centre gain in dB, over the ac bench's band."""
    band = freq <= BAND_TOP_HZ * (1 + 1e-9)
    try:
        return measure.band_q(freq[band], magnitude[band])
    except MeasurementError as error:
        raise ModelError(f"model response: {error}") from None


def ringing_pole(net, f_centre):
    """The complex pole pair that rings at the centre: the one whose |p| lies nearest 2 pi f_centre."""
    poles = net.poles()
    complex_poles = poles[(poles.imag > 1e-3 * np.abs(poles)) & (poles.imag > 0)]
    if len(complex_poles) == 0:
        raise ModelError("the model has no complex pole pair")
    pole = complex_poles[np.argmin(np.abs(np.log(np.abs(complex_poles) / (2 * math.pi * f_centre))))]
    if pole.real >= 0:
        raise ModelError(f"the model's ringing pole {pole:.4g} does not decay")
    return pole


def output_noise(net, freq, currents, target):
    """Noise density (V/rtHz) at a node from independent noise currents (A/rtHz arrays) into nodes."""
    to_target = net.transfer_impedance(freq, target)
    power = np.zeros(len(freq))
    for node, density in currents.items():
        power = power + (np.abs(to_target[node]) * density) ** 2
    return np.sqrt(power)


def table_density(table_f, values, freq):
    """A noise density at freq, interpolated on log scales from its table."""
    return np.exp(np.interp(np.log(freq), np.log(table_f), np.log(values)))


def ota_noise_current(ota, freq):
    """An OTA's output noise current: its input-referred density times the gm per input."""
    return gm_input(ota) * table_density(ota["noise_f"], ota["noise_v"], freq)


def noise_densities(params, freq, otas=None):
    """Input-referred noise density (V/rtHz) at the EMF of each OTA and of vcm, by name."""
    otas = otas or params["ota"]
    net = build(params, otas)
    gain = np.abs(net.solve(freq)["out"])
    # OTAs sharing an output node are independent sources
    currents = {name: (out, ota_noise_current(otas[name], freq)) for name, (_, _, out) in WIRING.items()}
    # bias_ref's noise as its Norton current into vcm
    currents["vcm"] = ("vcm", table_density(params["vcm"]["noise_f"], params["vcm"]["noise_i"], freq))
    return {name: output_noise(net, freq, {node: current}, "out") / gain for name, (node, current) in currents.items()}


def noise_density(params, freq, otas=None):
    """Input-referred noise density (V/rtHz) at the EMF: every OTA, vcm and the source resistor."""
    resistor = 4 * BOLTZMANN * (params["temp"] + 273.15) * params["r_source"]
    total = sum(density ** 2 for density in noise_densities(params, freq, otas).values())
    return np.sqrt(total + resistor)


def noise_band(freq, magnitude):
    """The -3 dB band's edges over the ac bench's band, and 400 points across it for the noise integral."""
    band = freq <= BAND_TOP_HZ * (1 + 1e-9)
    _, _, f_lo, f_hi = measure.peak_and_band(freq[band], magnitude[band])
    return np.linspace(f_lo, f_hi, 400)


def figures(params, otas=None):
    """Centre, Q, gain, pole Q, decay and input-referred noise of the model."""
    freq = sweep()
    net = build(params, otas)
    magnitude = np.abs(net.solve(freq)["out"])
    f0, q_ac, gain_db = centre(freq, magnitude)
    pole = ringing_pole(net, f0)
    sigma = -pole.real
    noise_freq = noise_band(freq, magnitude)
    density = noise_density(params, noise_freq, otas)
    noise = math.sqrt(np.trapezoid(density ** 2, noise_freq))
    return {
        "f0_hz": f0,
        "q": q_ac,
        "gain_db": gain_db,
        "q_pole": abs(pole) / (2 * sigma),
        "q_ring": pole.imag / (2 * sigma),
        "f_ring_hz": pole.imag / (2 * math.pi),
        "t40_ms": 1000 * math.log(100) / sigma,
        "vn_uvrms": 1e6 * noise,
    }
