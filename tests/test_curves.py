"""Datasheet curve readers on known files, and their failures."""
import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from ostap import curves
from ostap.tables import MeasurementError


def test_code_sweep_reads_known_band_pass():
    sweep = curves.read_codes(CASES / "curves", "fcode")
    assert list(sweep) == [0, 15]
    freq, magnitude = sweep[15]
    assert list(freq) == [20.0, 100.0, 200.0, 400.0, 2000.0]
    # centre gain 2.5 of a Q 3 band-pass at 200 Hz, and its value an octave above
    assert magnitude[2] == pytest.approx(2.5, rel=1e-9)
    assert magnitude[3] == pytest.approx(2.5 * (2 / 3) / math.hypot(3, 2 / 3), rel=1e-9)
    assert curves.gain_db(magnitude)[2] == pytest.approx(7.9588, abs=1e-4)
    assert sweep[0][1][0] > sweep[15][1][0]


def test_codes_sort_by_number_not_name(tmp_path):
    for code in (63, 7, 31):
        shutil.copy(CASES / "curves" / "fcode_15", tmp_path / f"qcode_{code}")
    assert list(curves.read_codes(tmp_path, "qcode")) == [7, 31, 63]


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        curves.read_codes(CASES / "curves_garbled", "fcode")


def test_missing_sweep_and_run_fail(tmp_path):
    with pytest.raises(MeasurementError):
        curves.read_codes(tmp_path, "fcode")
    with pytest.raises(MeasurementError):
        curves.run_folder(tmp_path, "fcode", "tt_27C")


def test_gain_of_a_dead_output_fails():
    with pytest.raises(MeasurementError):
        curves.gain_db([0.5, 0.0, 0.2])


@pytest.mark.parametrize("line, band", [("150.5 217.25", (150.5, 217.25)), ("217.25 150.5", None),
                                        ("150.5", None), ("150.5 nan", None)])
def test_band_edges(tmp_path, line, band):
    (tmp_path / "band.txt").write_text(line + "\n")
    if band is None:
        with pytest.raises(MeasurementError):
            curves.read_band(tmp_path)
    else:
        assert curves.read_band(tmp_path) == band


def write_tone(path, freq, amplitude, second):
    time = np.linspace(0, 12 / freq, 12 * 400 + 1)
    source = amplitude / 2 * np.sin(2 * np.pi * freq * time)
    output = 0.45 + 2.5 * source + second * 2.5 * amplitude / 2 * np.cos(4 * np.pi * freq * time)
    with open(path, "w") as handle:
        for point, out, src in zip(time, output, source):
            handle.write(f"{point:.12e} {out:.12e} {point:.12e} {src:.12e}\n")


def test_thd_points_sorted_by_amplitude_with_known_distortion(tmp_path):
    (tmp_path / "tone.txt").write_text("200 2.5\n")
    write_tone(tmp_path / "thd_60", 200.0, 0.06, 0.03)
    write_tone(tmp_path / "thd_5", 200.0, 0.005, 0.002)
    points = curves.thd_points(tmp_path)
    assert [amplitude for amplitude, _ in points] == [5, 60]
    assert points[0][1] == pytest.approx(0.2, rel=1e-3)
    assert points[1][1] == pytest.approx(3.0, rel=1e-3)


def test_thd_without_runs_fails(tmp_path):
    (tmp_path / "tone.txt").write_text("200 2.5\n")
    with pytest.raises(MeasurementError):
        curves.thd_points(tmp_path)


def test_code_plot_is_small(tmp_path):
    path = tmp_path / "curve.png"
    curves.plot_codes(curves.read_codes(CASES / "curves", "fcode"), "fcode", "test", "run", path)
    assert 0 < path.stat().st_size < 100e3
    assert path.read_bytes()[16:24] == (600).to_bytes(4, "big") + (400).to_bytes(4, "big")


def test_run_folder_with_parameters_in_its_name(tmp_path):
    base = tmp_path / "qcode" / "spec" / "curve_qcode"
    (base / "tt_27C_fcode_15.0").mkdir(parents=True)
    assert curves.run_folder(tmp_path, "qcode", "tt_27C").name == "tt_27C_fcode_15.0"
    (base / "tt_27C").mkdir()
    with pytest.raises(MeasurementError):
        curves.run_folder(tmp_path, "qcode", "tt_27C")


def test_code_summary_of_known_band_passes():
    freq = 20 * 10 ** (np.arange(0, 3.0, 0.001))
    def band_pass(f0, q):
        s = 1j * freq / f0
        return np.abs((s / q) / (s * s + s / q + 1))
    lines = curves.code_summary({1: (freq, band_pass(200, 3)), 2: (freq, 2 * band_pass(400, 2))}, "qcode")
    assert lines[0].startswith("qcode 1: f0 200.0 Hz, q 3.00, gain 0.00 dB")
    assert lines[1].startswith("qcode 2: f0 400.0 Hz, q 2.00, gain 6.02 dB")


def test_code_summary_without_a_band_fails():
    freq = np.array([20.0, 100.0, 1000.0])
    with pytest.raises(MeasurementError):
        curves.code_summary({0: (freq, np.array([1.0, 1.0, 1.0]))}, "fcode")
