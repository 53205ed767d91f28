"""Simulator behaviour the benches lean on, checked with plain ngspice."""
import math
import tomllib

import pytest

from conftest import ROOT, run_ngspice
from ostap import measure
from ostap.post import post_noise, post_stab
from ostap.tables import read_named

BOLTZMANN = 1.380649e-23


def project_init():
    config = tomllib.loads((ROOT / "signoff" / "ostap.toml").read_text())
    return config["spice"]["init"]


def test_default_op_falls_back_to_transient(tmp_path):
    code, log = run_ngspice("no_op.sp", tmp_path)
    assert "Transient op finished successfully" in log
    assert "could not be simulated" not in log


def test_project_init_makes_a_failed_op_fail(tmp_path):
    code, log = run_ngspice("no_op.sp", tmp_path, project_init())
    assert "Error in command 'optran'" not in log, "the project's optran line is rejected by ngspice"
    assert "Transient op" not in log
    assert code != 0 or "operating point could not be simulated" in log


def test_noise_totals_are_rms_volts(tmp_path):
    run_ngspice("noise_resistor.sp", tmp_path)
    values = read_named(tmp_path / "noise.txt")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * 1000)
    assert values["inoise_total"] == pytest.approx(expected, rel=0.005)
    figures = post_noise(tmp_path)
    assert figures["vn_uvrms"] == pytest.approx(1e6 * expected, rel=0.005)
    assert figures["noise_r1_uvrms"] == pytest.approx(1e6 * expected, rel=0.005)


def test_noise_referred_to_a_current_source_is_the_norton_current(tmp_path):
    # the model's vcm deck reads bias_ref's noise this way: 4kT/R of a resistor, in A/rtHz
    from model.results import real_table

    run_ngspice("noise_current_source.sp", tmp_path)
    freq, (density,) = real_table(tmp_path / "noise.txt", 1)
    assert list(freq) == pytest.approx([100, 1000])
    assert density == pytest.approx([math.sqrt(4 * BOLTZMANN * 300.15 / 1e6)] * 2, rel=0.005)


def test_tian_loop_gain_of_a_known_loop(tmp_path):
    run_ngspice("tian_loop.sp", tmp_path)
    figures = post_stab(tmp_path)

    # return ratio of the case: both stages invert once, the loads include 10 Mohm at x
    freq = [10 ** (k / 1000) for k in range(0, 8001)]
    s = [2j * math.pi * f for f in freq]
    stage_one = [10e-6 / (1 / 100e3 + sk * 1e-9) for sk in s]
    stage_two = [10e-6 / (1 / 1e6 + 1 / 10e6 + sk * 10e-12) for sk in s]
    loop_gain = [a * b for a, b in zip(stage_one, stage_two)]
    expected_pm, expected_fc = measure.phase_margin(freq, loop_gain)
    assert 20 < expected_pm < 80
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert figures["fc_single_hz"] == pytest.approx(expected_fc, rel=0.01)
    assert figures["t_dc_single_db"] == pytest.approx(20 * math.log10(abs(loop_gain[0])), abs=0.05)
