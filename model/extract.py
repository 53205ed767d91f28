"""Model parameters from block decks of the real cells at one corner."""
import math
import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import netlist
from .errors import ModelError
from .network import GROUND
from .parameters import OTAS
from .results import complex_table, log_errors, named_values, real_table

ROOT = Path(__file__).resolve().parent.parent
BANK_OUTPUT = {"int1": "ib_int1", "fol1": "ib_fol1", "int2": "ib_int2", "fol2": "ib_fol2", "gain": "ib_gain",
               "res": "ib_res"}
# the followers are the mirror-gain-3 cell
CELL = {"int1": "mi_ota", "fol1": "mi_ota_fol", "int2": "mi_ota", "fol2": "mi_ota_fol", "gain": "mi_ota",
        "res": "mi_ota"}
OTA_CELLS = ("mi_ota", "mi_ota_fol")
DECK_LOAD = 1e-12
# drawn lead core: its OTAs' capacitor pins (inp1 .. inn2) and the model's names of its nets
LEAD_OTAS = {"int1": ("xint_", ("vcm", "vcm", "in", "fb")), "fol1": ("xfol_", ("x", "in", "fb", "vss"))}
LEAD_NETS = {"in": "out", "out": "ap1", "fb": "ap1", "vcm": "vcm", "x": "x1",
             "xint_bp": "int1.bp", "xint_bn": "int1.bn", "xfol_bp": "fol1.bp", "xfol_bn": "fol1.bn"}
# channel_core's and the lag section's nets on the model's
LAG_NETS = {"x": "x2", "out": "vo", "in": "ap1", "fb": "vo", "vcm": "vcm"}
CHANNEL_NETS = {"out": "out", "ap1": "ap1", "vo": "vo", "inp": "inp", "vcm": "vcm"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2nw"


def spice_init():
    """ngspice's start-up lines: one thread, the kit's compatibility mode and the project's own init."""
    config = tomllib.loads((ROOT / "signoff" / "ostap.toml").read_text())
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    return "\n".join(lines + list(config.get("spice", {}).get("init", []))) + "\n"


def run(folder, name, body):
    """Run one deck in the run folder; returns its log, or raises on any ngspice error."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spice_init())
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"model: ngspice {deck.name}", flush=True)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        raise ModelError(f"{name}.sp failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    return log


def nominal_codes():
    """The nominal codes, as the ac bench sets them."""
    params = netlist.deck_params(ROOT / "benches" / "ac.sp")
    try:
        return int(params["fcode"]), int(params["qcode"])
    except (KeyError, ValueError):
        raise ModelError("benches/ac.sp: no integer .param fcode and qcode") from None


def code_sources(fcode, qcode):
    """Static code levels through 1 kOhm, one source a bit."""
    lines = []
    for name, code, bits in (("fcode", fcode, 6), ("qcode", qcode, 3)):
        for bit in range(bits):
            level = (code >> bit) & 1
            lines.append(f"v{name}{bit} {name}s{bit} 0 dc {{{level}*vdd}}")
            lines.append(f"r{name}{bit} {name}s{bit} {name}{bit} 1k")
    return "\n".join(lines)


def call(cells, cell, instance, nets):
    """An instance line of a cell, its ports taken in the netlist's own order; a port not in nets is an error."""
    ports = cells[cell].ports
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ModelError(f"{cell} has ports the model's decks do not connect: {', '.join(missing)}")
    return f"{instance} {' '.join(nets[port] for port in ports)} {cell}"


def bias(cells, fcode, qcode):
    """Supply, the bench reference and the real bank and reference cells, wired as in channel_core."""
    known = ["iref", "vdd"] + [f"fcode{bit}" for bit in range(6)] + [f"qcode{bit}" for bit in range(3)]
    bank = {port: port for port in known + list(BANK_OUTPUT.values()) + ["ib_ref"]}
    bank["vss"] = "0"
    ref = {"ib": "ib_ref", "vb": "vb", "vcm": "vcm", "pu": "pu", "vdd": "vdd", "vss": "0", "vb_fb": "vb",
           "vcm_fb": "vcm"}
    return f"""vsup vdd 0 {{vdd}}
vrail rail 0 1.8
iiref rail iref 10n
diref iref rail dbench
.model dbench d is=1e-16
{code_sources(fcode, qcode)}
{call(cells, "bias_bank", "xbank", bank)}
{call(cells, "bias_ref", "xref", ref)}
"""


def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file() or not cells or not Path(cells).is_file():
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    return f'.include "{header}"\n.include "{cells}"\n'


def mim_size(unit):
    """(W, L) of a MIM unit."""
    return netlist.spice_number(unit.params["w"]), netlist.spice_number(unit.params["l"])


def mim_sizes(cells):
    """(W, L) of every MIM unit in the given cells."""
    return sorted({mim_size(unit) for cell in cells for unit in cell.instances(MIM)})


def well_diode(cell):
    """Area and perimeter of the bulk's well junction in an MI-OTA cell, from its netlist."""
    diodes = cell.instances(WELL_DIODE)
    if not diodes:
        return None
    return netlist.spice_number(diodes[0].params["area"]), netlist.spice_number(diodes[0].params["perim"])


def blocks_deck(cells, fcode, qcode, sizes, junctions):
    """Each OTA in its own cell as a follower at its own bank current (loop closed at DC only), and the
    capacitors alone."""
    lines = ["Model extraction: MI-OTAs at the bank's currents, capacitors", header_lines(), bias(cells, fcode, qcode),
             "* vcm and vb held at ac ground: the OTAs' own admittances are measured",
             "cvcmhold vcm 0 1", "cvbhold vb 0 1", f'.include "{ROOT / "benches" / "vstart.inc"}"']
    nodesets = []
    for name in OTAS:
        # each input's capacitor and pseudo-resistor on one net: its current is y_div = g_R + sC_B
        inputs = {"p1": f"in_{name}", "p2": "vcm", "n1": f"fb_{name}", "n2": "vcm"}
        pins = {kind + pin: net for pin, net in inputs.items() for kind in ("in", "r")}
        pins.update({"out": f"out_{name}", "ibias": f"ibo_{name}", "vb": "vb", "vcm": "vcm", "pu": "pu",
                     "vdd": "vdd", "vss": "0"})
        lines += [f"* {name}",
                  f"vib_{name} {BANK_OUTPUT[name]} ibo_{name} 0",
                  call(cells, CELL[name], f"xo_{name}", pins),
                  f"lfb_{name} out_{name} fb_{name} 1e9",
                  f"cfb_{name} fb_{name} 0 1",
                  f"cl_{name} out_{name} 0 {DECK_LOAD}",
                  f"vin_{name} in_{name} vcm dc 0 ac 1",
                  f"iout_{name} 0 out_{name} dc 0 ac 0"]
        nodesets += [f"v(xo_{name}.bp)={{vstart}}", f"v(xo_{name}.bn)={{vstart}}"]
    lines.append(".nodeset " + " ".join(nodesets))
    lines.append("* capacitors alone: the all-pass array and each MIM unit size")
    lines += ["vcap_ap cap_ap 0 dc 0 ac 1", "xcap_ap cap_ap 0 ap_cap"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vmim{index} mim{index} 0 dc 0 ac 1", f"xmim{index} mim{index} 0 {MIM} W={width:g} L={length:g} MF=1"]
    for index, (area, perim) in enumerate(junctions):
        lines += [f"vdiode{index} dio{index} vcm dc 0 ac 1",
                  f"xdiode{index} 0 dio{index} {WELL_DIODE} area={area:g} perim={perim:g}"]
    drive = " ".join(f"v(out_{n}) v(xo_{n}.bp) i(vin_{n})" for n in OTAS)
    caps = " ".join(["i(vcap_ap)"] + [f"i(vmim{index})" for index in range(len(sizes))]
                    + [f"i(vdiode{index})" for index in range(len(junctions))])
    inject = " ".join(f"v(out_{n})" for n in OTAS)
    control = [".control", "op"]
    for name in OTAS:
        control += [f"let offset_{name} = v(out_{name}) - v(vcm)", f"echo \"offset_{name} = $&offset_{name}\"",
                    f"let ibias_{name} = i(vib_{name})", f"echo \"ibias_{name} = $&ibias_{name}\""]
    control += ["echo \"vcm_op = $&v(vcm)\"",
                "ac dec 10 10 10k", f"wrdata drive.txt {drive}", f"wrdata caps.txt {caps}"]
    for name in OTAS:
        control += [f"alter @vin_{name}[acmag]=0", f"alter @iout_{name}[acmag]=1"]
    control += ["ac dec 10 10 10k", f"wrdata inject.txt {inject}"]
    for name in OTAS:
        control += [f"noise v(out_{name}) vin_{name} dec 10 10 10k", "setplot previous",
                    f"wrdata noise_{name}.txt inoise_spectrum", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def vcm_deck(cells, fcode, qcode):
    """bias_ref alone at the bank's current: the admittance of its vcm output and its noise as a current into vcm."""
    return "\n".join(["Model extraction: vcm output admittance and noise of bias_ref", header_lines(),
                      bias(cells, fcode, qcode), "ivcm 0 vcm dc 0 ac 1", ".control", "op", "ac dec 10 10 10k",
                      "wrdata vcm.txt v(vcm)", "noise v(vcm) ivcm dec 10 10 10k", "setplot previous",
                      "wrdata vcm_noise.txt inoise_spectrum", ".endc", ".end"]) + "\n"


def at(freq, values, target):
    """The value at the sweep point nearest a frequency."""
    return values[int(np.argmin(np.abs(np.log(freq / target))))]


def ota_parameters(freq, out_drive, bulk, current, out_inject, noise):
    """gm of the bulk pair with one pole, output admittance, divider and bulk admittances of one follower."""
    w = 2 * math.pi * freq
    z_out = out_inject
    y_out = 1 / z_out - 1j * w * DECK_LOAD
    gm_in = out_drive / z_out
    ratio = bulk
    y_div = -current / (1 - ratio)
    y_bulk = y_div / ratio - 2 * y_div
    gm_b = gm_in / ratio
    gm0 = abs(at(freq, gm_b, 20))
    # one pole: phase of gm_b at 2 kHz
    phase = np.angle(at(freq, gm_b, 2e3))
    if not -math.pi / 2 < phase < 0:
        raise ModelError(f"bulk gm phase {math.degrees(phase):.1f} degrees at 2 kHz: no single pole")
    f2k = freq[int(np.argmin(np.abs(np.log(freq / 2e3))))]
    f_pole = f2k / math.tan(-phase)
    f200 = freq[int(np.argmin(np.abs(np.log(freq / 200))))]
    noise_f, noise_v = noise
    return {
        "gm_b": gm0,
        "f_pole": f_pole,
        "g_out": at(freq, y_out, 20).real,
        "c_out": at(freq, y_out, 2e3).imag / (2 * math.pi * f2k),
        "g_div": at(freq, y_div, 20).real,
        "c_div": [at(freq, y_div, 200).imag / (2 * math.pi * f200)] * 4,
        "c_bulk": [at(freq, y_bulk, 200).imag / (2 * math.pi * f200)] * 2,
        "g_bulk": [at(freq, y_bulk, 20).real] * 2,
        "noise_f": list(noise_f),
        "noise_v": list(noise_v),
    }


def capacitance(freq, current, f_at=200):
    """C of a capacitor driven by ac 1 V from its source's current (ngspice's i() flows into the + node)."""
    value = -at(freq, current, f_at)
    f_point = freq[int(np.argmin(np.abs(np.log(freq / f_at))))]
    return value.imag / (2 * math.pi * f_point)


def schematic_divider(cell, unit_c):
    """The MIM capacitance of each input's divider in an MI-OTA cell's own netlist (inp1, inp2, inn1, inn2)."""
    values = []
    for pin, bulk in (("inp1", "bp"), ("inp2", "bp"), ("inn1", "bn"), ("inn2", "bn")):
        units = [m for m in cell.instances(MIM) if set(m.nodes[:2]) == {pin, bulk}]
        if not units:
            raise ModelError(f"{cell.name}: no MIM between {pin} and {bulk}")
        values.append(sum(unit_c[mim_size(m)] for m in units))
    return values


def apply_schematic_divider(ota, schematic_mim):
    """Give each input the MIM of its own divider in its cell's netlist.

    The block deck drives inp1 alone, so it measures inp1's divider admittance (MIM and pseudo-resistor coupling)
    and the bp bulk's total. Each other input takes inp1's coupling plus its own MIM, and the bulk's own
    capacitance is the total less the two dividers that it really has, the same on both sides.
    """
    delta = [value - schematic_mim[0] for value in schematic_mim]
    ota = dict(ota)
    ota["c_div"] = [c + d for c, d in zip(ota["c_div"], delta)]
    c_bulk = ota["c_bulk"][0] - delta[1]
    ota["c_bulk"] = [c_bulk, c_bulk]
    return ota


def cell_caps(cell, unit_c, c_ap):
    """A cell's capacitors: C lines, MIM units at their measured value and all-pass arrays, as (node, node, F)."""
    return (cell.capacitors() + [(*m.nodes[:2], unit_c[mim_size(m)]) for m in cell.instances(MIM)]
            + [(*array.nodes[:2], c_ap) for array in cell.instances("ap_cap")])


def on_model_nets(caps, nets):
    """Capacitors on the model's nets: a net the model lacks is ground, one within a single model net drops out."""
    placed = [[nets.get(a, GROUND), nets.get(b, GROUND), value] for a, b, value in caps]
    return [entry for entry in placed if entry[0] != entry[1]]


def lead_core(core, otas, unit_c, schematic_mim, bulk_load):
    """The drawn lead core's capacitors on the model's nets; its OTAs' dividers take its MIM units.

    The lead OTAs keep the measured gm and output admittance of their cells; their divider capacitors take the
    drawn MIM units in place of the schematic's, and their bulks lose the schematic's wire load and well junction
    (bulk_load), which the extraction's own capacitors replace.
    """
    mims = core.instances(MIM)
    bulks = set()
    for name, (prefix, pins) in LEAD_OTAS.items():
        ota = dict(otas[name])
        c_div = []
        for index, net in enumerate(pins):
            bulk = prefix + ("bp" if index < 2 else "bn")
            bulks.add(bulk)
            units = [m for m in mims if set(m.nodes[:2]) == {bulk, net}]
            if not units:
                raise ModelError(f"drawn core: no MIM between {net} and {bulk}")
            sharing = pins[index // 2 * 2:index // 2 * 2 + 2].count(net)
            # the measured divider keeps the pseudo-resistor's own coupling; only the MIM part changes
            drawn_mim = sum(unit_c[mim_size(m)] for m in units) / sharing
            c_div.append(ota["c_div"][index] - schematic_mim[CELL[name]][index] + drawn_mim)
        ota["c_div"] = c_div
        ota["c_bulk"] = [value - bulk_load[CELL[name]] for value in ota["c_bulk"]]
        if min(ota["c_bulk"]) <= 0:
            raise ModelError(f"lead {name}: bulk capacitance left without wire load and junction is not positive")
        otas[name] = ota
    # the divider units are in the OTAs
    caps = core.capacitors() + [(*m.nodes[:2], unit_c[mim_size(m)]) for m in mims if not bulks & set(m.nodes[:2])]
    return on_model_nets(caps, LEAD_NETS)


def fixture():
    """Source resistance and load of the channel benches."""
    elements = netlist.top_elements(ROOT / "benches" / "fixture.inc")
    return netlist.element_value(elements, "Rsens"), netlist.element_value(elements, "Cload")


def vcm_parameters(freq, voltage):
    """bias_ref's vcm admittance, fitted to the impedance it shows to an ac current.

    The follower gives g/(1 + s/w_v) beside the decoupling sC; at the slow corner the string that sets vcm
    adds g_slow/(1 + s/w_slow) at tens of hertz.
    """
    from scipy.optimize import least_squares

    y = 1 / voltage
    w = 2 * math.pi * freq
    g0 = at(freq, y, 1e3).real
    c0 = at(freq, y, 1e4).imag / (2 * math.pi * freq[int(np.argmin(np.abs(np.log(freq / 1e4))))])
    if not (g0 > 0 and c0 > 0):
        raise ModelError(f"vcm admittance is not a conductance and a capacitance (g {g0:.3g}, C {c0:.3g})")

    def admittance(values):
        g, c, log_pole, g_slow, log_slow = values
        return (g0 * g / (1 + 1j * freq / math.exp(log_pole)) + 1j * w * c0 * c
                + g0 * g_slow / (1 + 1j * freq / math.exp(log_slow)))

    def misfit(values):
        error = (admittance(values) - y) / np.abs(y)
        return np.concatenate((error.real, error.imag))

    start = [1.0, 1.0, math.log(5e3), 0.01, math.log(30.0)]
    bounds = ([0.1, 0.1, math.log(10.0), 0.0, math.log(0.1)], [10.0, 10.0, math.log(1e7), 10.0, math.log(1e4)])
    fit = least_squares(misfit, start, bounds=bounds)
    if np.max(np.abs(misfit(fit.x))) > 0.05:
        raise ModelError("vcm admittance does not fit the follower, its decoupling and the slow string within 5 %")
    g, c, log_pole, g_slow, log_slow = fit.x
    return {"g": float(g0 * g), "c": float(c0 * c), "f_pole": float(math.exp(log_pole)),
            "g_slow": float(g0 * g_slow), "f_slow": float(math.exp(log_slow))}


def extract(folder, fcode=None, qcode=None):
    """Run the block decks at the corner in the run folder and return the model's parameters."""
    folder = Path(folder)
    nominal = nominal_codes()
    fcode = nominal[0] if fcode is None else fcode
    qcode = nominal[1] if qcode is None else qcode
    cells = netlist.read_subcircuits(os.environ["SIGNOFF_NETLIST"])
    for cell in OTA_CELLS + ("bias_bank", "bias_ref", "ap_cap", "allpass_inv"):
        if cell not in cells:
            raise ModelError(f"SIGNOFF_NETLIST has no {cell}")
    channel_core = netlist.subcircuit(ROOT / "spice" / "channel.spice", "channel_core")
    lag = netlist.subcircuit(ROOT / "spice" / "allpass_ninv.spice", "allpass_ninv")
    sizes = mim_sizes([*cells.values(), channel_core, lag])
    diodes = {cell: well_diode(cells[cell]) for cell in OTA_CELLS}
    junctions = sorted({diode for diode in diodes.values() if diode})
    tag = f"f{fcode}_q{qcode}"
    sub = folder / tag
    sub.mkdir(exist_ok=True)
    log = run(sub, "blocks", blocks_deck(cells, fcode, qcode, sizes, junctions))
    names = [f"offset_{n}" for n in OTAS] + [f"ibias_{n}" for n in OTAS]
    op = named_values(log, names)
    freq, drive = complex_table(sub / "drive.txt", 3 * len(OTAS))
    freq_i, inject = complex_table(sub / "inject.txt", len(OTAS))
    if not np.array_equal(freq, freq_i):
        raise ModelError("drive and injection sweeps differ")
    freq_c, currents = complex_table(sub / "caps.txt", 1 + len(sizes) + len(junctions))
    c_ap = capacitance(freq_c, currents[0])
    unit_c = {size: capacitance(freq_c, currents[1 + index]) for index, size in enumerate(sizes)}
    junction_c = {size: capacitance(freq_c, currents[1 + len(sizes) + index]) for index, size in enumerate(junctions)}
    schematic_mim = {cell: schematic_divider(cells[cell], unit_c) for cell in OTA_CELLS}
    # the schematic's own load on a bulk: wire and well junction, which a drawn core's extraction replaces
    bulk_load = {cell: sum(value for a, b, value in cells[cell].capacitors() if "bp" in (a, b))
                 + junction_c.get(diodes[cell], 0.0) for cell in OTA_CELLS}
    otas = {}
    for index, name in enumerate(OTAS):
        noise_f, (noise_v,) = real_table(sub / f"noise_{name}.txt", 1)
        ota = ota_parameters(freq, drive[3 * index], drive[3 * index + 1], drive[3 * index + 2], inject[index],
                             (noise_f, noise_v))
        ota["offset"] = op[f"offset_{name}"]
        ota["i_bias"] = abs(op[f"ibias_{name}"])
        otas[name] = apply_schematic_divider(ota, schematic_mim[CELL[name]])

    caps = (on_model_nets(cell_caps(channel_core, unit_c, c_ap), CHANNEL_NETS)
            + on_model_nets(cell_caps(lag, unit_c, c_ap), LAG_NETS))
    lead = cells["allpass_inv"]
    drawn = not lead.instances(CELL["int1"])
    if drawn:
        caps += lead_core(lead, otas, unit_c, schematic_mim, bulk_load)
    else:
        caps += on_model_nets(cell_caps(lead, unit_c, c_ap), LEAD_NETS)

    log_vcm = run(sub, "vcm", vcm_deck(cells, fcode, qcode))
    freq_v, (v_vcm,) = complex_table(sub / "vcm.txt", 1)
    noise_f, (noise_i,) = real_table(sub / "vcm_noise.txt", 1)
    r_source, c_load = fixture()
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "fcode": fcode, "qcode": qcode,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "r_source": r_source, "c_load": c_load,
        "ota": otas,
        "vcm": {**vcm_parameters(freq_v, v_vcm), "noise_f": list(noise_f), "noise_i": list(noise_i)},
        "caps": caps,
        "drawn_lead": drawn,
        "c_ap": c_ap,
    }
