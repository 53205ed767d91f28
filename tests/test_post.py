"""The post step end to end: files in a run folder, figures or a failure out."""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ostap.post import BULKS


def run_post(bench, folder):
    result = subprocess.run([sys.executable, "-m", "ostap.post", bench], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as handle:
        for index, point in enumerate(scale):
            handle.write(" ".join(f"{point:.10e} {vector[index]:.10e}" for vector in vectors) + "\n")


def band_pass(freq, f0, q, gain):
    s = 1j * np.asarray(freq) / f0
    return np.abs(gain * (s / q) / (s ** 2 + s / q + 1))


def test_ac(tmp_path):
    freq = np.logspace(np.log10(20), np.log10(30e3), 1300)
    # a resonance at 3.47 kHz, 5.8 dB below the centre and stronger than the centre's skirt there
    magnitude = np.maximum(band_pass(freq, 203.0, 2.9, 2.5), band_pass(freq, 3470.0, 20, 2.5 * 10 ** (-5.8 / 20)))
    write_wrdata(tmp_path / "ac.txt", freq, magnitude)
    code, figures, _ = run_post("ac", tmp_path)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(203.0, rel=1e-3)
    assert figures["q"] == pytest.approx(2.9, rel=3e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert figures["stopband_db"] == pytest.approx(5.8, abs=0.02)
    assert figures["stopband_peak_hz"] == pytest.approx(3470.0, rel=0.01)


def test_ac_that_stops_at_the_band_fails(tmp_path):
    freq = np.logspace(np.log10(20), np.log10(2000), 801)
    write_wrdata(tmp_path / "ac.txt", freq, band_pass(freq, 203.0, 2.9, 2.5))
    code, figures, error = run_post("ac", tmp_path)
    assert code != 0 and not figures
    assert "does not cover" in error


@pytest.mark.parametrize("content", [None, "", "1.0 2.0\n1.5 nan\n", "1.0 2.0 3.0\n", "1.0 abc\n"])
def test_ac_missing_or_garbled_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "ac.txt").write_text(content)
    code, figures, error = run_post("ac", tmp_path)
    assert code != 0 and not figures
    assert "FAILED" in error


def test_frange_keeps_low_and_high_apart(tmp_path):
    low = np.logspace(1, 3, 801)
    high = np.logspace(2, np.log10(5000), 801)
    write_wrdata(tmp_path / "ac_lo.txt", low, band_pass(low, 62.0, 3, 2.5))
    write_wrdata(tmp_path / "ac_hi.txt", high, band_pass(high, 650.0, 3, 2.5))
    code, figures, _ = run_post("frange", tmp_path)
    assert code == 0
    assert figures["f_lo_hz"] == pytest.approx(62.0, rel=1e-3)
    assert figures["f_hi_hz"] == pytest.approx(650.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_ftrim_picks_the_nearest_code(tmp_path, order):
    freq = np.logspace(np.log10(50), 3, 801)
    lines = []
    for code in list(range(12, 19))[::order]:
        f0 = 200.0 * 1.048 ** (code - 15) * 0.97
        write_wrdata(tmp_path / f"ftrim_{code}", freq, band_pass(freq, f0, 3, 2.5))
        lines.append(f"{code} ftrim_{code}")
    (tmp_path / "ftrim_codes.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("ftrim", tmp_path)
    assert code == 0
    assert figures["fcode"] == 16
    assert figures["f0_hz"] == pytest.approx(200.0 * 1.048 * 0.97, rel=1e-3)


def test_ftrim_with_a_missing_table_fails(tmp_path):
    (tmp_path / "ftrim_codes.txt").write_text("15 ftrim_15\n")
    code, _, error = run_post("ftrim", tmp_path)
    assert code == 1 and "missing" in error


def tone_files(folder, name, freq, gain, phase, vin_pp, start, cycles, harmonic=0.0):
    time = np.sort(np.concatenate([np.linspace(start, start + cycles / freq, 40 * cycles + 1),
                                   np.random.default_rng(1).uniform(start, start + cycles / freq, 500)]))
    time = np.unique(time)
    source = vin_pp / 2 * np.sin(2 * np.pi * freq * time)
    output = 0.406 + gain * vin_pp / 2 * np.sin(2 * np.pi * freq * time + phase) \
        + harmonic * np.sin(4 * np.pi * freq * time)
    write_wrdata(folder / name, time, output, source)


@pytest.mark.parametrize("gain_tran", [2.2, 2.8])
def test_thd_gain_error_is_a_magnitude(tmp_path, gain_tran):
    freq = 196.5
    (tmp_path / "tone.txt").write_text(f"{freq} 2.5\n")
    tone_files(tmp_path, "tran.txt", freq, gain_tran, 0.4, 0.02, 0.1, 10, harmonic=0.0005)
    code, figures, _ = run_post("thd", tmp_path)
    assert code == 0
    assert figures["gain_err_db"] == pytest.approx(abs(20 * math.log10(gain_tran / 2.5)), abs=0.005)
    assert figures["thd_pct"] == pytest.approx(100 * 0.0005 / (gain_tran * 0.01), rel=0.02)


def test_noise_figures(tmp_path):
    lines = ["inoise_total = 6.0e-05", "onoise_total = 1.5e-04",
             "inoise_total_m.xdut.xgain.xm1 = 3.0e-05", "inoise_total_m.xdut.xgain.xm1_id = 2.9e-05",
             "inoise_total_m.xdut.xgain.xm1_1overf = 0.5e-05", "inoise_total_r.xdut.rsens = 4.0e-05",
             "inoise_total.m.xdut.xres.xmp2.msky130_fd_pr__pfet_01v8_lvt = 3.5e-05",
             "inoise_total.m.xdut.xres.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf = 3.4e-05",
             "inoise_total_m.xdut.xres.xm2 = 1.0e-05"]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("noise", tmp_path)
    assert code == 0
    assert list(figures) == ["vn_uvrms", "noise_rsens_uvrms", "noise_xres_xmp2_uvrms",
                             "noise_xgain_xm1_uvrms", "noise_xres_xm2_uvrms"]
    assert figures["vn_uvrms"] == pytest.approx(60.0)
    assert figures["noise_rsens_uvrms"] == pytest.approx(40.0)
    assert figures["noise_xres_xmp2_uvrms"] == pytest.approx(35.0)
    assert figures["noise_xgain_xm1_uvrms"] == pytest.approx(30.0)


def test_noise_without_total_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("onoise_total = 1e-4\n")
    code, _, error = run_post("noise", tmp_path)
    assert code == 1 and "inoise_total" in error


@pytest.mark.parametrize("drift", [+0.002, -0.002])
def test_startup_error_and_bulk_steps(tmp_path, drift):
    op_lines = ["out 0.4060"] + [f"{node} 0.4060" for node in BULKS]
    late = ["out " + str(0.4060 + drift)] + [f"{node} {0.4060 + (0.003 if node == BULKS[5] else 0.0)}"
                                               for node in BULKS]
    (tmp_path / "startup_op.txt").write_text("\n".join(op_lines) + "\n")
    (tmp_path / "startup_1s.txt").write_text("\n".join(late) + "\n")
    (tmp_path / "tone.txt").write_text("200.0 2.5\n")
    tone_files(tmp_path, "tone_tran.txt", 200.0, 2.5, 0.0, 0.02, 1.0, 50)
    code, figures, _ = run_post("startup", tmp_path)
    assert code == 0
    assert figures["err_pct"] == pytest.approx(100 * 0.002 / 0.406, rel=1e-6)
    assert figures["bulk_step_ap2_int_n_mv"] == pytest.approx(3.0)
    assert figures["bulk_step_max_mv"] == pytest.approx(3.0)
    assert figures["gain_err_db"] < 0.01


def test_startup_with_a_missing_bulk_fails(tmp_path):
    (tmp_path / "startup_op.txt").write_text("out 0.406\n")
    (tmp_path / "startup_1s.txt").write_text("out 0.406\n")
    code, _, error = run_post("startup", tmp_path)
    assert code == 1 and "xdut" in error


def impulse_file(folder, sigma, freq):
    time = np.linspace(0, 0.125, 25001)
    source = np.where((time >= 0.005) & (time < 0.0055), 0.02, 0.0)
    after = np.clip(time - 0.0055, 0, None)
    output = 0.406 + np.where(time >= 0.005, 0.004, 0.0) * (time < 0.0055) \
        + 0.01 * np.exp(-sigma * after) * np.sin(2 * np.pi * freq * after) * (time >= 0.0055)
    write_wrdata(folder / "impulse.txt", time, output, source)


def test_impulse_q_and_t40(tmp_path):
    sigma = math.pi * 190.0 / 4.5
    impulse_file(tmp_path, sigma, 190.0)
    code, figures, _ = run_post("impulse", tmp_path)
    assert code == 0
    assert figures["q"] == pytest.approx(4.5, rel=0.01)
    assert figures["t40_ms"] == pytest.approx(1000 * math.log(100) / sigma, rel=0.01)


def test_impulse_low_q_is_measured(tmp_path):
    sigma = math.pi * 190.0 / 1.2
    impulse_file(tmp_path, sigma, 190.0)
    code, figures, _ = run_post("impulse", tmp_path)
    assert code == 0
    assert figures["q"] == pytest.approx(1.2, rel=0.01)
    assert figures["decay_peaks"] < 5


def test_impulse_stalled_fails(tmp_path):
    impulse_file(tmp_path, 1.0, 190.0)
    code, figures, error = run_post("impulse", tmp_path)
    assert code == 1 and not figures and "does not decay" in error


def test_impulse_growing_fails(tmp_path):
    impulse_file(tmp_path, -10.0, 190.0)
    code, figures, error = run_post("impulse", tmp_path)
    assert code == 1 and not figures and "does not decay" in error


def test_unknown_bench_and_no_folder_fail(tmp_path):
    assert run_post("nokit", tmp_path)[0] == 2
    assert run_post("ac", tmp_path / "absent")[0] == 2
