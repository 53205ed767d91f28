"""The channel model's equations, parameter file and result readers against known answers."""
import copy
import json
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import channel, equations, parameters, stretch
from model.errors import ModelError
from model.extract import (apply_schematic_divider, blocks_deck, call, cell_caps, lead_core, on_model_nets,
                           ota_parameters, vcm_parameters)
from model.netlist import read_subcircuits, subcircuit
from model.network import GROUND, Network
from model.results import complex_table, log_errors, named_values

BOLTZMANN = 1.380649e-23
GM_B = 80e-9
C_DIV = 10e-15
C_AP = 40e-12


def ideal_ota(gm_b=GM_B, noise=1e-6):
    """An MI-OTA with a plain divider (ratio 1/2), a gain of 10^6 and no parasitics."""
    return {"gm_b": gm_b, "f_pole": 1e9, "g_out": gm_b * 0.5e-6, "c_out": 0.0, "g_div": 0.0,
            "c_div": [C_DIV] * 4, "c_bulk": [0.0, 0.0], "g_bulk": [0.0, 0.0], "offset": 0.0, "i_bias": 16e-9,
            "noise_f": [1.0, 1e6], "noise_v": [noise, noise]}


def ideal_channel(x):
    """Channel parameters with ideal OTAs, an ideal vcm and the loop gain x = gm_gain/(2 gm_res)."""
    otas = {name: ideal_ota() for name in parameters.OTAS}
    otas["gain"] = ideal_ota(gm_b=2 * x * GM_B)
    return {"corner": "ideal", "temp": 27.0, "r_source": 1.0, "c_load": 0.0, "fcode": 15.0, "qcode": 5.0,
            "ota": otas, "vcm": {"g": 1.0, "c": 0.0, "f_pole": 1e12, "g_slow": 0.0, "f_slow": 1.0,
                                 "noise_f": [1.0, 1e6], "noise_i": [1e-18, 1e-18]},
            "caps": [["x1", "0", C_AP], ["x2", "0", C_AP]]}


def lead_section(ota):
    """The phase-lead section alone, driven at its input through a small resistance."""
    net = Network()
    net.admittance("in", GROUND, g=1.0)
    net.drive("in", 1.0)
    # vcm is ground here, so each divider's capacitor and pseudo-resistor share a node as in the sections
    channel.add_mi_ota(net, "int", (GROUND, GROUND, "in", "out"), (GROUND, GROUND, "in", "out"), "x", ota)
    channel.add_mi_ota(net, "fol", ("x", "in", "out", GROUND), ("x", "in", "out", GROUND), "out", ota)
    net.admittance("x", GROUND, c=C_AP)
    return net


def test_ideal_allpass_turns_90_degrees_at_gm_over_c():
    gm, c = 20e-9, 40e-12
    f90 = equations.omega_90(gm, c) / (2 * math.pi)
    h = equations.allpass_inv(2j * math.pi * f90, gm, c)
    assert abs(h) == pytest.approx(1.0)
    assert math.degrees(np.angle(h)) == pytest.approx(90.0)
    assert math.degrees(np.angle(equations.allpass_ninv(2j * math.pi * f90, gm, c))) == pytest.approx(-90.0)


def test_model_lead_section_turns_90_degrees_at_gm_over_c():
    print("lead section of two ideal MI-OTAs")
    ota = ideal_ota()
    gm = channel.gm_input(ota)
    assert gm == pytest.approx(GM_B / 2)
    f90 = gm / (2 * math.pi * C_AP)
    freq = np.array([f90 / 2, f90, 2 * f90])
    v = lead_section(ota).solve(freq)
    h = v["out"] / v["in"]
    phase = np.degrees(np.angle(h))
    assert phase[1] == pytest.approx(90.0, abs=0.5)
    # a factor of two in gm or C moves the 90-degree point by an octave
    assert phase[0] == pytest.approx(math.degrees(np.angle(equations.allpass_inv(1j * gm / C_AP / 2, gm, C_AP))),
                                     abs=0.5)
    assert np.all(np.abs(np.abs(h) - 1) < 0.01)


def test_bandpass_equation_has_the_pole_q_and_centre_gain():
    for q in (1.5, 3.0, 4.5):
        x = equations.loop_gain_x(q)
        assert equations.pole_q(x) == pytest.approx(q)
        gm, c = 20e-9, 40e-12
        roots = np.roots([c ** 2, 2 * c * gm * (1 - x) / (1 + x), gm ** 2])
        assert abs(roots[0]) / (-2 * roots[0].real) == pytest.approx(q)
        assert abs(equations.bandpass(1j * gm / c, gm, c, x)) == pytest.approx(equations.centre_gain(x))
        assert equations.centre_gain(x) == pytest.approx(q - 0.5)
        assert abs(equations.bandpass(1e-3j * gm / c, gm, c, x)) == pytest.approx(equations.skirt_gain(x), rel=1e-3)


def test_divider_capacitor_and_pseudo_resistor_take_their_own_nodes():
    # 1 V on inp1's capacitor node, then on its pseudo-resistor node: far above g_div/C_B the bulk takes the
    # capacitor's share C_B/(2 C_B) = 1/2, and at DC the pseudo-resistors' share g_div/(2 g_div) = 1/2
    ota = ideal_ota()
    ota["g_div"] = 1e-12
    freq = np.array([1e-4, 1e4])
    for driven, expected in (("c", [0.0, 0.5]), ("r", [0.5, 0.0])):
        net = Network()
        for node in ("c", "r"):
            net.admittance(node, GROUND, g=1.0)
        net.drive(driven, 1.0)
        channel.add_mi_ota(net, "ota", ("c", GROUND, GROUND, GROUND), ("r", GROUND, GROUND, GROUND), "out", ota)
        assert np.abs(net.solve(freq)["ota.bp"]) == pytest.approx(expected, abs=1e-3)


def test_wiring_follows_the_netlists():
    # the channel joins fb_ap1 to ap1, fb_ap2 and loop to vo, fb_res to out; vss is the model's ground
    joined = {"fb_ap1": "ap1", "fb_ap2": "vo", "fb_res": "out", "loop": "vo", "vss": GROUND}

    def pins(ota, nets):
        named = [nets.get(node, node) for node in ota.nodes]
        return tuple(named[0:4]), tuple(named[4:8]), named[8]

    core = subcircuit(ROOT / "spice" / "channel.spice", "channel_core")
    instances = {element.name.lower(): element for element in core.elements}
    found = {name: pins(instances[f"x{name}"], joined) for name in ("gain", "res")}
    for index, cell in ((1, "allpass_inv"), (2, "allpass_ninv")):
        section = subcircuit(ROOT / "spice" / f"{cell}.spice", cell)
        nets = {port: joined.get(node, node) for port, node in zip(section.ports, instances[f"xap{index}"].nodes)}
        nets["x"] = f"x{index}"
        otas = {element.name.lower(): element for element in section.elements}
        found[f"int{index}"] = pins(otas["xint"], nets)
        found[f"fol{index}"] = pins(otas["xfol"], nets)
    assert found == channel.WIRING


def test_model_channel_has_the_pole_q_and_centre_gain():
    for q in (3.0, 4.5):
        print(f"ideal channel at Q {q}")
        x = equations.loop_gain_x(q)
        figures = channel.figures(ideal_channel(x))
        f_ideal = GM_B / 2 / (2 * math.pi * C_AP)
        assert figures["q_pole"] == pytest.approx(q, rel=0.01)
        assert figures["f0_hz"] == pytest.approx(f_ideal, rel=0.01)
        assert 10 ** (figures["gain_db"] / 20) == pytest.approx(equations.centre_gain(x), rel=0.01)
        assert figures["t40_ms"] == pytest.approx(1000 * equations.decay_40db(2 * math.pi * f_ideal / (2 * q)),
                                                  rel=0.01)


def test_model_channel_q_rises_with_the_gain_ota():
    low = channel.figures(ideal_channel(0.70))["q_pole"]
    high = channel.figures(ideal_channel(0.80))["q_pole"]
    assert high > low


def test_kt_over_c_on_an_integrator_loop():
    print("OTA-C integrator loop with its conductance's thermal noise")
    temp = 300.0
    ota = ideal_ota()
    cap = 2e-12
    net = Network()
    channel.add_mi_ota(net, "res", (GROUND, GROUND, "out", "out"), (GROUND, GROUND, "out", "out"), "out", ota)
    net.admittance("out", GROUND, c=cap)
    conductance = 2 * channel.gm_input(ota)
    corner = conductance / (2 * math.pi * cap)
    freq = np.logspace(math.log10(corner) - 4, math.log10(corner) + 4, 4000)
    current = np.full(len(freq), math.sqrt(4 * BOLTZMANN * temp * conductance))
    density = channel.output_noise(net, freq, {"out": current}, "out")
    power = np.trapezoid(density ** 2, freq)
    assert power == pytest.approx(BOLTZMANN * temp / cap, rel=0.03)


REAL_VCM = {"g": 15e-9, "c": 3e-12, "f_pole": 6e3, "g_slow": 1.5e-9, "f_slow": 20.0}


def test_vcm_noise_current_gives_its_open_circuit_voltage():
    # the vcm deck refers bias_ref's noise to a current source at vcm, v_oc |Y_vcm|; into vcm alone it is v_oc again
    freq = np.logspace(1, 4, 7)
    s = 2j * math.pi * freq
    y_vcm = 15e-9 / (1 + s / (2 * math.pi * 6e3)) + s * 3e-12 + 1.5e-9 / (1 + s / (2 * math.pi * 20))
    v_oc = 1e-6 / np.sqrt(freq)
    net = Network()
    channel.add_vcm(net, REAL_VCM)
    current = channel.table_density(freq, v_oc * np.abs(y_vcm), freq)
    assert channel.output_noise(net, freq, {"vcm": current}, "vcm") == pytest.approx(v_oc, rel=1e-6)


def test_vcm_noise_reaches_the_input_through_a_real_vcm():
    params = ideal_channel(0.714)
    params["vcm"] = dict(REAL_VCM, noise_f=[1.0, 1e6], noise_i=[1e-14, 1e-14])
    share = stretch.noise_shares(params)["vcm"]
    params["vcm"]["noise_i"] = [2e-14, 2e-14]
    assert stretch.noise_shares(params)["vcm"] == pytest.approx(2 * share, rel=1e-6)
    # an ideal vcm takes the same current to ground
    ideal = ideal_channel(0.714)
    ideal["vcm"]["noise_i"] = [1e-14, 1e-14]
    assert stretch.noise_shares(ideal)["vcm"] < 1e-3 * share


def test_ota_parameters_recover_a_known_follower():
    gm_b, f_pole, g_out, c_out, c_div, c_bulk, load = 100e-9, 8e3, 2e-9, 0.3e-12, 1e-12, 0.4e-12, 1e-12
    freq = np.logspace(1, 4, 31)
    s = 2j * math.pi * freq
    y_div = s * c_div
    ratio = y_div / (2 * y_div + s * c_bulk)
    y_load = g_out + s * c_out + s * load
    drive = gm_b / (1 + s / (2 * math.pi * f_pole)) * ratio / y_load
    current = -y_div * (1 - ratio)
    found = ota_parameters(freq, drive, ratio, current, 1 / y_load, ([10.0, 1e4], [1e-6, 1e-7]))
    assert found["gm_b"] == pytest.approx(gm_b, rel=0.01)
    assert found["f_pole"] == pytest.approx(f_pole, rel=0.01)
    assert found["g_out"] == pytest.approx(g_out, rel=0.01)
    assert found["c_out"] == pytest.approx(c_out, rel=0.01)
    assert found["c_div"][0] == pytest.approx(c_div, rel=0.01)
    assert found["c_bulk"][0] == pytest.approx(c_bulk, rel=0.01)


def test_vcm_parameters_recover_a_known_admittance():
    freq = np.logspace(1, 4, 31)
    y = 15e-9 / (1 + 1j * freq / 6e3) + 2j * math.pi * freq * 3e-12 + 1.5e-9 / (1 + 1j * freq / 20)
    found = vcm_parameters(freq, 1 / y)
    assert found["g"] == pytest.approx(15e-9, rel=0.01)
    assert found["c"] == pytest.approx(3e-12, rel=0.01)
    assert found["f_pole"] == pytest.approx(6e3, rel=0.02)
    assert found["g_slow"] == pytest.approx(1.5e-9, rel=0.02)
    assert found["f_slow"] == pytest.approx(20, rel=0.02)


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_round_trip(tmp_path):
    data = ideal_channel(0.75)
    parameters.save(tmp_path / "p.json", data)
    assert parameters.load(tmp_path / "p.json")["ota"]["gain"]["gm_b"] == pytest.approx(1.5 * GM_B)


def test_parameter_file_missing_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        parameters.load(tmp_path / "none.json")


def test_parameter_file_missing_key_fails(tmp_path):
    data = ideal_channel(0.75)
    del data["ota"]["res"]["g_out"]
    with pytest.raises(ModelError, match="g_out"):
        parameters.load(write(tmp_path / "p.json", data))
    data = ideal_channel(0.75)
    del data["vcm"]
    with pytest.raises(ModelError, match="vcm"):
        parameters.load(write(tmp_path / "p.json", data))
    data = ideal_channel(0.75)
    del data["vcm"]["noise_i"]
    with pytest.raises(ModelError, match="noise_i"):
        parameters.load(write(tmp_path / "p.json", data))


def test_parameter_file_garbled_value_fails(tmp_path):
    data = ideal_channel(0.75)
    data["ota"]["int1"]["gm_b"] = "80n"
    with pytest.raises(ModelError, match="gm_b"):
        parameters.load(write(tmp_path / "p.json", data))
    data = ideal_channel(0.75)
    data["ota"]["int1"]["c_div"] = [1e-12, 1e-12]
    with pytest.raises(ModelError, match="c_div"):
        parameters.load(write(tmp_path / "p.json", data))
    data = ideal_channel(0.75)
    data["vcm"]["noise_i"] = [1e-14, -1e-14]
    with pytest.raises(ModelError, match="positive"):
        parameters.load(write(tmp_path / "p.json", data))
    (tmp_path / "q.json").write_text("{ not json")
    with pytest.raises(ModelError, match="JSON"):
        parameters.load(tmp_path / "q.json")


def test_parameter_file_negative_gm_fails(tmp_path):
    data = ideal_channel(0.75)
    data["ota"]["fol2"]["gm_b"] = -GM_B
    with pytest.raises(ModelError, match="positive"):
        parameters.load(write(tmp_path / "p.json", data))


def test_complex_table_reads_wrdata():
    freq, (first, second) = complex_table(CASES / "model_drive.txt", 2)
    assert list(freq) == [10.0, 100.0, 1000.0]
    assert first[1] == 60 - 30j
    assert second[2] == pytest.approx(0.42 - 1e-4j)


def test_complex_table_wrong_columns_fail():
    with pytest.raises(ModelError, match="columns"):
        complex_table(CASES / "model_drive.txt", 3)


def test_complex_table_garbled_fails(tmp_path):
    text = (CASES / "model_drive.txt").read_text().replace("6.0e+01", "six")
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ModelError, match="not a number"):
        complex_table(tmp_path / "bad.txt", 2)
    with pytest.raises(ModelError, match="missing"):
        complex_table(tmp_path / "none.txt", 2)


def test_named_values_read_a_log():
    text = (CASES / "model_blocks.log").read_text()
    values = named_values(text, ["offset_int1", "ibias_int1"])
    assert values["offset_int1"] == pytest.approx(-0.000601231)
    assert values["ibias_int1"] == pytest.approx(-1.63987e-8)
    assert log_errors(text) == []


def test_named_values_missing_or_garbled_fail():
    good = (CASES / "model_blocks.log").read_text()
    with pytest.raises(ModelError, match="offset_fol1"):
        named_values(good, ["offset_fol1"])
    bad = (CASES / "model_failed.log").read_text()
    with pytest.raises(ModelError, match="ibias_int1"):
        named_values(bad, ["ibias_int1"])
    assert log_errors(bad) == ["Error: no such vector inoise_spectrum"]


def test_model_figures_fail_without_ringing():
    data = copy.deepcopy(ideal_channel(0.75))
    data["ota"]["gain"]["gm_b"] = 1e-15
    with pytest.raises(ModelError):
        channel.figures(data)


def test_transistor_q_reads_the_samples_and_marks_the_unmeasured():
    from model.mc200 import transistor_q

    found = transistor_q(CASES / "model_values.csv", "ss_0C")
    assert sorted(found) == [1, 2, 3]
    assert found[1] == pytest.approx(4.25)
    assert math.isnan(found[2])
    assert transistor_q(CASES / "model_values.csv", "ff_70C") == {1: 5.5}


def test_transistor_q_missing_fails(tmp_path):
    from model.mc200 import transistor_q

    with pytest.raises(ModelError, match="missing"):
        transistor_q(tmp_path / "values.csv", "ss_0C")
    with pytest.raises(ModelError, match="no q_mismatch"):
        transistor_q(CASES / "model_values.csv", "tt_27C")


def test_summary_worst_in_either_order():
    from model.mc200 import summary

    for values in ([2.0, 9.5, math.nan], [9.5, math.nan, 2.0]):
        found = summary(np.array(values))
        assert found["max"] == 9.5 and found["min"] == 2.0
        assert found["over"] == 1 and found["failed"] == 1


def test_draw_keeps_the_samples_spread():
    from model.mc200 import deviations, draw

    nominal = ideal_channel(0.8)
    rng = np.random.default_rng(1)
    samples = {}
    for number in range(40):
        sample = copy.deepcopy(nominal)
        sample["ota"]["gain"]["gm_b"] *= math.exp(0.03 * rng.standard_normal())
        sample["ota"]["res"]["offset"] += 0.02 * rng.standard_normal()
        samples[number] = sample
    sets, table = draw(nominal, samples, count=2000, seed=2)
    drawn = np.array([deviations(nominal, params) for params in sets])
    gain = 4 * parameters.OTAS.index("gain")
    res = 4 * parameters.OTAS.index("res")
    assert np.std(drawn[:, gain]) == pytest.approx(np.std(table[:, gain], ddof=1), rel=0.1)
    assert np.std(drawn[:, res + 3]) == pytest.approx(np.std(table[:, res + 3], ddof=1), rel=0.1)
    assert np.std(drawn[:, gain + 1]) < 1e-6


def test_spice_numbers_with_suffixes():
    from model.netlist import spice_number

    assert spice_number("30f") == pytest.approx(30e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2p") == pytest.approx(2e-12)
    assert spice_number("1.5e-9") == pytest.approx(1.5e-9)
    with pytest.raises(ModelError):
        spice_number("{vdd}")


def test_subcircuits_read_capacitors_and_devices():
    from model.netlist import read_subcircuits

    cells = read_subcircuits(CASES / "model_cells.spice")
    assert sorted(cells) == ["lead", "well"]
    lead = cells["lead"]
    assert lead.ports == ["in", "out", "fb", "vss"]
    assert lead.capacitors() == [("fb", "in", pytest.approx(7.09191e-15)), ("x", "vss", pytest.approx(1.5e-12))]
    mims = lead.instances("sky130_fd_pr__cap_mim_m3_1")
    assert [m.nodes for m in mims] == [["bp", "in"], ["x", "vss"]]
    assert mims[1].params["w"] == "32"
    assert [e.nodes for e in lead.instances("mi_ota")] == [["in", "vss", "fb", "vss", "out"]]
    assert cells["well"].ports == ["a", "b"]


def test_subcircuits_missing_or_unclosed_fail(tmp_path):
    from model.netlist import read_subcircuits, subcircuit

    with pytest.raises(ModelError, match="missing"):
        read_subcircuits(tmp_path / "none.spice")
    (tmp_path / "open.spice").write_text(".subckt a x y\nc1 x y 1p\n")
    with pytest.raises(ModelError, match="no .ends"):
        read_subcircuits(tmp_path / "open.spice")
    with pytest.raises(ModelError, match="no subcircuit"):
        subcircuit(CASES / "model_cells.spice", "channel")


def test_unequal_divider_takes_each_inputs_own_mim():
    # the deck drives inp1 (1 pF MIM, 0.05 pF coupling); inp2's MIM is half size; the bulk's own C is 0.2 pF
    pf = 1e-12
    measured_total = 1.05 * pf + 0.55 * pf + 0.2 * pf
    ota = {"c_div": [1.05 * pf] * 4, "c_bulk": [measured_total - 2 * 1.05 * pf] * 2}
    found = apply_schematic_divider(ota, [1.0 * pf, 0.5 * pf, 1.0 * pf, 1.0 * pf])
    assert found["c_div"] == pytest.approx([1.05 * pf, 0.55 * pf, 1.05 * pf, 1.05 * pf], rel=1e-9)
    assert found["c_bulk"] == pytest.approx([0.2 * pf, 0.2 * pf], rel=1e-9)
    # equal dividers change nothing
    same = apply_schematic_divider(ota, [1.0 * pf] * 4)
    assert same["c_div"] == ota["c_div"] and same["c_bulk"] == ota["c_bulk"]


def test_cell_caps_place_mim_units_and_wire_loads_on_the_model_nets():
    lead = read_subcircuits(CASES / "model_cells.spice")["lead"]
    pf = 1e-12
    caps = cell_caps(lead, {(22.0, 22.0): 1 * pf, (32.0, 32.0): 2 * pf}, 40 * pf)
    assert caps == [("fb", "in", pytest.approx(7.09191e-15)), ("x", "vss", 1.5 * pf), ("bp", "in", 1 * pf),
                    ("x", "vss", 2 * pf)]
    # nets the model lacks are ground; a capacitor within one model net drops out
    placed = on_model_nets(caps, {"in": "ap1", "fb": "ap1", "x": "x2", "bp": "int2.bp"})
    assert placed == [["x2", GROUND, 1.5 * pf], ["int2.bp", "ap1", 1 * pf], ["x2", GROUND, 2 * pf]]
    with pytest.raises(KeyError):
        cell_caps(lead, {(22.0, 22.0): 1 * pf}, 40 * pf)


def test_lead_core_takes_the_drawn_dividers():
    # the schematic's divider is 1 pF of MIM and 0.05 pF of coupling; the drawn units measure 0.9 pF each
    pf = 1e-12
    core = read_subcircuits(CASES / "model_lead_core.spice")["allpass_inv"]
    measured = {"c_div": [1.05 * pf] * 4, "c_bulk": [0.5 * pf] * 2}
    otas = {"int1": dict(measured), "fol1": dict(measured)}
    unit_c = {(22.0, 22.0): 0.9 * pf, (32.0, 32.0): 2 * pf}
    schematic = {"mi_ota": [1 * pf] * 4, "mi_ota_fol": [1 * pf] * 4}
    caps = lead_core(core, otas, unit_c, schematic, {"mi_ota": 0.2 * pf, "mi_ota_fol": 0.1 * pf})
    for name, c_bulk in (("int1", 0.3 * pf), ("fol1", 0.4 * pf)):
        assert otas[name]["c_div"] == pytest.approx([0.95 * pf] * 4, rel=1e-9)
        assert otas[name]["c_bulk"] == pytest.approx([c_bulk] * 2, rel=1e-9)
    # the divider units are in the OTAs; the all-pass units sit on x1; xint_dp to vss is all ground
    assert caps == [["fol1.bn", GROUND, 0.1 * pf], ["out", "ap1", pytest.approx(5e-15)], ["x1", GROUND, 2 * pf],
                    ["x1", GROUND, 2 * pf]]


def test_lead_core_missing_unit_or_bulk_fails(tmp_path):
    pf = 1e-12
    unit_c = {(22.0, 22.0): 0.9 * pf, (32.0, 32.0): 2 * pf}
    schematic = {"mi_ota": [1 * pf] * 4, "mi_ota_fol": [1 * pf] * 4}

    def otas():
        return {name: {"c_div": [1.05 * pf] * 4, "c_bulk": [0.5 * pf] * 2} for name in ("int1", "fol1")}

    # the follower's spare capacitor returns to vss: a core that has it on vcm no longer matches
    text = (CASES / "model_lead_core.spice").read_text().replace("X8 xfol_bn vss", "X8 xfol_bn vcm")
    (tmp_path / "core.spice").write_text(text)
    core = read_subcircuits(tmp_path / "core.spice")["allpass_inv"]
    with pytest.raises(ModelError, match="no MIM between vss and xfol_bn"):
        lead_core(core, otas(), unit_c, schematic, {"mi_ota": 0.2 * pf, "mi_ota_fol": 0.2 * pf})
    core = read_subcircuits(CASES / "model_lead_core.spice")["allpass_inv"]
    with pytest.raises(ModelError, match="not positive"):
        lead_core(core, otas(), unit_c, schematic, {"mi_ota": 0.2 * pf, "mi_ota_fol": 0.6 * pf})


def test_block_deck_measures_each_ota_in_its_own_cell(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    cells = read_subcircuits(CASES / "model_block_cells.spice")
    lines = blocks_deck(cells, 13, 5, [(22.0, 22.0)], [(350.0, 80.0)]).splitlines()
    # each input's capacitor and pseudo-resistor on one net, so that the input current is g_R + sC_B
    for name, cell in (("fol1", "mi_ota_fol"), ("int1", "mi_ota")):
        pins = f"in_{name} vcm fb_{name} vcm " * 2
        assert f"xo_{name} {pins}out_{name} ibo_{name} vb vcm pu vdd 0 {cell}" in lines
    assert sum(line.endswith(" mi_ota_fol") for line in lines) == 2
    assert sum(line.endswith(" mi_ota") for line in lines) == 4
    assert any("vstart.inc" in line for line in lines) and not any("0.714" in line for line in lines)


def test_call_fails_on_a_port_the_deck_does_not_connect():
    cells = read_subcircuits(CASES / "model_block_cells.spice")
    nets = {port: port for port in cells["mi_ota"].ports}
    assert call(cells, "mi_ota", "x1", nets).split()[-1] == "mi_ota"
    with pytest.raises(ModelError, match="extra"):
        call(cells, "old_ota", "x1", nets)


def test_stretch_scales_only_the_allpass_capacitors():
    params = ideal_channel(0.714)
    params["caps"].append(["out", "0", 1e-12])
    scaled = stretch.scale_allpass(params, 2.0)
    assert scaled["caps"] == [["x1", "0", 2 * C_AP], ["x2", "0", 2 * C_AP], ["out", "0", 1e-12]]
    f0 = channel.figures(params)["f0_hz"]
    assert channel.figures(scaled)["f0_hz"] == pytest.approx(f0 / 2, rel=0.01)
    with pytest.raises(ModelError):
        stretch.scale_allpass(params, 0.0)


def test_stretch_finds_the_capacitor_for_a_centre():
    params = ideal_channel(0.714)
    f0 = channel.figures(params)["f0_hz"]
    found, factor = stretch.at_centre(params, f0 / 3)
    assert factor == pytest.approx(3.0, rel=0.01)
    assert channel.figures(found)["f0_hz"] == pytest.approx(f0 / 3, rel=0.005)


def test_stretch_shares_add_up_to_the_total_noise():
    params = ideal_channel(0.714)
    params["ota"]["gain"]["noise_v"] = [3e-6, 3e-6]
    shares = stretch.noise_shares(params)
    total = channel.figures(params)["vn_uvrms"]
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(total, rel=0.01)
    # the gain OTA sits at the input: at three times the density it gives the largest share
    assert max(shares, key=shares.get) == "gain"


def test_stretch_restores_q_through_the_gain_ota():
    # ideal OTAs: Q = (1 + x)/(2(1 - x)) with x proportional to the gain OTA's gm
    params = ideal_channel(0.6)
    target = channel.figures(ideal_channel(0.714))["q"]
    found, factor = stretch.at_q(params, target)
    assert factor == pytest.approx(0.714 / 0.6, rel=0.01)
    assert channel.figures(found)["q"] == pytest.approx(target, rel=0.005)
    assert found["ota"]["gain"]["noise_v"][0] == pytest.approx(params["ota"]["gain"]["noise_v"][0] / math.sqrt(factor))
    assert params["ota"]["gain"]["gm_b"] == GM_B * 2 * 0.6
