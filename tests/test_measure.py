"""Measurements on synthetic signals with known answers."""
import math

import numpy as np
import pytest

from ostap import measure
from ostap.tables import MeasurementError


def band_pass(freq, f0, q, gain):
    s = 1j * np.asarray(freq) / f0
    return np.abs(gain * (s / q) / (s ** 2 + s / q + 1))


def test_peak_and_band_of_a_second_order_band_pass():
    freq = np.logspace(np.log10(20), np.log10(2000), 801)
    f_peak, gain, f_lo, f_hi = measure.peak_and_band(freq, band_pass(freq, 200, 3, 2.5))
    assert f_peak == pytest.approx(200, rel=1e-4)
    assert gain == pytest.approx(2.5, rel=1e-4)
    assert f_lo * f_hi == pytest.approx(200 ** 2, rel=1e-3)
    assert f_hi - f_lo == pytest.approx(200 / 3, rel=1e-3)
    assert f_lo < f_peak < f_hi


def test_band_q_of_a_wide_and_a_narrow_band():
    freq = np.logspace(1, 4, 1201)
    for q in (0.9, 3.0, 9.0):
        f0, measured_q, gain_db = measure.band_q(freq, band_pass(freq, 400, q, 2.0))
        assert f0 == pytest.approx(400, rel=1e-3)
        assert measured_q == pytest.approx(q, rel=2e-3)
        assert gain_db == pytest.approx(20 * math.log10(2.0), abs=1e-3)


@pytest.mark.parametrize("low, high", [(20, 150), (300, 2000)])
def test_peak_at_the_sweep_edge_fails(low, high):
    freq = np.logspace(np.log10(low), np.log10(high), 201)
    with pytest.raises(MeasurementError):
        measure.peak_and_band(freq, band_pass(freq, 200, 3, 2.5))


def test_band_edge_outside_the_sweep_fails():
    freq = np.logspace(np.log10(180), np.log10(2000), 401)
    with pytest.raises(MeasurementError):
        measure.peak_and_band(freq, band_pass(freq, 200, 3, 2.5))


def test_garbled_curves_fail():
    freq = np.logspace(1, 3, 101)
    magnitude = band_pass(freq, 100, 3, 1)
    with pytest.raises(MeasurementError):
        measure.peak_and_band(freq[::-1], magnitude[::-1])
    broken = magnitude.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.peak_and_band(freq, broken)
    with pytest.raises(MeasurementError):
        measure.peak_and_band(freq[:3], magnitude[:3])


def channel(freq, f0, q):
    """The ideal channel: x/(1+x) (s + w0)^2 / (s^2 + s w0/q + w0^2) with x = (2q - 1)/(2q + 1)."""
    s = 1j * np.asarray(freq) / f0
    x = (2 * q - 1) / (2 * q + 1)
    return np.abs(x / (1 + x) * (s + 1) ** 2 / (s ** 2 + s / q + 1))


def test_stopband_of_the_ideal_channel():
    freq = np.logspace(np.log10(20), np.log10(30e3), 1300)
    magnitude = channel(freq, 200, 3)
    _, _, centre_db = measure.band_q(freq[freq <= 2e3], magnitude[freq <= 2e3])
    # the skirt falls towards the 2Q floor, so the stop band's largest gain is at 1 kHz
    expected = 20 * math.log10(channel(200, 200, 3) / channel(1e3, 200, 3))
    depth, where = measure.stopband(freq, magnitude, centre_db)
    assert depth == pytest.approx(expected, abs=0.01)
    assert depth == pytest.approx(14.89, abs=0.01)
    assert where == pytest.approx(1e3)
    assert 20 * math.log10(channel(200, 200, 3) / channel(1e6, 200, 3)) == pytest.approx(20 * math.log10(6), abs=0.01)


@pytest.mark.parametrize("depths", [(5.8, 9.0), (9.0, 5.8)])
def test_stopband_takes_the_largest_resonance_in_both_orders(depths):
    freq = np.logspace(np.log10(20), np.log10(30e3), 1300)
    main = band_pass(freq, 200, 3, 2.5)
    places = (2e3, 10e3)
    bumps = [band_pass(freq, f, 20, 2.5 * 10 ** (-depth / 20)) for f, depth in zip(places, depths)]
    magnitude = np.maximum(main, np.maximum(*bumps))
    depth, where = measure.stopband(freq, magnitude, 20 * math.log10(2.5))
    assert depth == pytest.approx(5.8, abs=0.01)
    assert where == pytest.approx(places[depths.index(5.8)], rel=0.01)


@pytest.mark.parametrize("low, high", [(20, 15e3), (1.5e3, 30e3)])
def test_stopband_needs_the_whole_stop_band(low, high):
    freq = np.logspace(np.log10(low), np.log10(high), 801)
    with pytest.raises(MeasurementError, match="does not cover"):
        measure.stopband(freq, channel(freq, 200, 3), 8.0)


def test_stopband_of_a_garbled_curve_fails():
    freq = np.logspace(np.log10(20), np.log10(30e3), 801)
    magnitude = channel(freq, 200, 3)
    broken = magnitude.copy()
    broken[400] = np.nan
    with pytest.raises(MeasurementError):
        measure.stopband(freq, broken, 8.0)
    with pytest.raises(MeasurementError):
        measure.stopband(freq[::-1], magnitude[::-1], 8.0)
    with pytest.raises(MeasurementError):
        measure.stopband(freq, -magnitude, 8.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_both_orders(order):
    codes = [14, 15, 16, 17][::order]
    peaks = [188.0, 197.0, 205.0, 214.0][::order]
    assert measure.nearest_code(codes, peaks, 200.0) == (15, 197.0)
    assert measure.nearest_code(codes, peaks, 202.0) == (16, 205.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_tie_goes_to_the_lower_code(order):
    codes = [10, 11][::order]
    peaks = [195.0, 205.0][::order]
    assert measure.nearest_code(codes, peaks, 200.0) == (10, 195.0)


def test_nearest_code_rejects_bad_lists():
    with pytest.raises(MeasurementError):
        measure.nearest_code([], [], 200)
    with pytest.raises(MeasurementError):
        measure.nearest_code([1, 2], [100.0], 200)
    with pytest.raises(MeasurementError):
        measure.nearest_code([3, 3], [190.0, 210.0], 200)


def test_error_figures_are_magnitudes():
    assert measure.gain_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.relative_error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert measure.relative_error_pct(99.0, 100.0) == pytest.approx(1.0)
    assert measure.relative_error_pct(-0.99, -1.0) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        measure.gain_error_db(-1.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.relative_error_pct(1.0, 0.0)
    with pytest.raises(MeasurementError):
        measure.relative_error_pct(float("nan"), 1.0)


def tone(time, freq, amplitudes, phase=0.3):
    return sum(a * np.sin(2 * np.pi * freq * k * time + phase * k) for k, a in enumerate(amplitudes, 1))


def test_thd_of_known_harmonics_on_a_nonuniform_grid():
    freq = 177.0
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 12 / freq, 40000))
    signal = 0.4 + tone(time, freq, [0.05, 0.0005, 0.00025])
    samples = measure.uniform_cycles(time, signal, freq, 10)
    assert measure.thd_pct(samples, 10) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.01)
    assert measure.harmonics(samples, 10, 1)[0] == pytest.approx(0.05, rel=1e-3)


def test_thd_of_a_pure_tone_is_small():
    freq = 200.0
    time = np.linspace(0, 10 / freq, 20001)
    samples = measure.uniform_cycles(time, tone(time, freq, [1.0]), freq, 10)
    assert measure.thd_pct(samples, 10) < 1e-3


def test_short_record_fails():
    time = np.linspace(0, 3 / 200, 1000)
    with pytest.raises(MeasurementError):
        measure.uniform_cycles(time, np.sin(2 * np.pi * 200 * time), 200, 10)


def damped(time, sigma, freq, amplitude=0.01):
    return amplitude * np.exp(-sigma * time) * np.sin(2 * np.pi * freq * time)


def test_decay_fit_of_a_damped_sine_after_a_spike():
    q, freq = 4.5, 200.0
    sigma = math.pi * freq / q
    time = np.linspace(0, 0.125, 62501)
    signal = damped(time, sigma, freq)
    signal[time < 0.0005] += 0.2
    fit = measure.decay_fit(time, signal, 0.0006)
    assert fit["q"] == pytest.approx(q, rel=0.005)
    assert fit["t40_ms"] == pytest.approx(1000 * math.log(100) / sigma, rel=0.005)
    assert fit["t40_ms"] == pytest.approx(32.98, abs=0.05)
    assert fit["f_ring"] == pytest.approx(freq, rel=0.002)


@pytest.mark.parametrize("q", [2.0, 9.0])
def test_decay_fit_tells_low_from_high_q(q):
    sigma = math.pi * 200 / q
    time = np.linspace(0, 0.125, 62501)
    assert measure.decay_fit(time, damped(time, sigma, 200), 0.0)["q"] == pytest.approx(q, rel=0.01)


def test_growing_ringing_fails():
    time = np.linspace(0, 0.125, 62501)
    with pytest.raises(MeasurementError, match="does not decay"):
        measure.decay_fit(time, damped(time, -20, 200), 0.0)


def test_stalled_ringing_fails():
    time = np.linspace(0, 0.125, 62501)
    with pytest.raises(MeasurementError, match="does not decay"):
        measure.decay_fit(time, damped(time, 2, 200), 0.0)


def test_one_peak_without_ringing_fails():
    time = np.linspace(0, 0.125, 62501)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.decay_fit(time, 0.01 * time / 0.002 * np.exp(1 - time / 0.002), 0.0)


@pytest.mark.parametrize("q", [0.8, 1.5, 2.5])
def test_low_q_ringing_gets_a_damped_sine_fit(q):
    freq = 180.0
    sigma = math.pi * freq / q
    time = np.linspace(0, 0.1, 50001)
    signal = damped(time, sigma, freq) + 3e-5 * np.exp(-time / 0.5)
    fit = measure.decay_fit(time, signal, 0.0)
    assert fit["method"] == "damped sine"
    assert fit["q"] == pytest.approx(q, rel=0.01)
    assert fit["f_ring"] == pytest.approx(freq, rel=0.01)
    assert fit["t40_ms"] == pytest.approx(1000 * math.log(100) / sigma, rel=0.01)


def test_low_q_fit_rejects_two_frequencies():
    time = np.linspace(0, 0.1, 50001)
    signal = damped(time, math.pi * 180 / 1.5, 180) + damped(time, math.pi * 900 / 6, 900, 0.005)
    with pytest.raises(MeasurementError, match="fit"):
        measure.decay_fit(time, signal, 0.0)


def test_slow_tail_far_below_the_ringing_keeps_the_fit():
    q, freq = 4.5, 200.0
    sigma = math.pi * freq / q
    time = np.linspace(0, 0.125, 62501)
    signal = damped(time, sigma, freq) + 0.01 * 3e-3 * np.exp(-time / 0.5)
    assert measure.decay_fit(time, signal, 0.0)["q"] == pytest.approx(q, rel=0.01)


def test_two_decays_fail_the_fit():
    time = np.linspace(0, 0.125, 62501)
    signal = damped(time, 400, 200, 1.0) + damped(time, 30, 200, 0.05)
    with pytest.raises(MeasurementError, match="one exponential"):
        measure.decay_fit(time, signal, 0.0)


def two_port(loop, source_impedance, load_impedance, inject_voltage, inject_current):
    """v(x), i(break) of a loop broken at x: driver -loop*v(x) behind source_impedance, load at x."""
    matrix = np.array([[-1 / source_impedance, -loop / source_impedance, 1],
                       [0, -1 / load_impedance, -1],
                       [-1, 1, 0]], dtype=complex)
    rhs = np.array([0, -inject_current, inject_voltage], dtype=complex)
    driver_node, x, current = np.linalg.solve(matrix, rhs)
    return x, current


def test_tian_loop_gain_matches_the_return_ratio():
    rng = np.random.default_rng(7)
    for _ in range(20):
        loop = complex(rng.normal(), rng.normal()) * 30
        source = complex(abs(rng.normal()), rng.normal())
        load = complex(abs(rng.normal()), rng.normal())
        v1, i1 = two_port(loop, source, load, 1, 0)
        v2, i2 = two_port(loop, source, load, 0, 1)
        expected = loop * load / (source + load)
        assert measure.tian_loop_gain(v1, i1, v2, i2) == pytest.approx(expected, rel=1e-9)


def two_pole(freq, dc_gain, pole_1, pole_2):
    s = 1j * np.asarray(freq)
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_phase_margin_of_two_pole_loops():
    freq = np.logspace(0, 7, 2801)
    for dc_gain, pole_2 in ((1000, 1e5), (100, 1e3)):
        loop = two_pole(freq, dc_gain, 10.0, pole_2)
        pm, f_cross = measure.phase_margin(freq, loop)
        fine = np.logspace(0, 7, 700001)
        magnitude = np.abs(two_pole(fine, dc_gain, 10.0, pole_2))
        index = np.argmin(np.abs(magnitude - 1))
        expected = 180 - math.degrees(math.atan(fine[index] / 10) + math.atan(fine[index] / pole_2))
        assert pm == pytest.approx(expected, abs=0.05)
        assert f_cross == pytest.approx(fine[index], rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_crossing(order):
    # three unity crossings, at phases of -30, -65 and -100 degrees, in either order
    magnitude = np.array([2.0, 0.5, 2.0, 0.5])
    phase = np.radians([-30.0, -30.0, -100.0, -100.0][::order])
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    pm, f_cross = measure.phase_margin(freq, magnitude * np.exp(1j * phase))
    assert pm == pytest.approx(80.0)
    assert f_cross == pytest.approx(math.sqrt(1000.0 * 100.0) if order == 1 else math.sqrt(10.0))


def test_loop_gain_without_a_crossing_fails():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(MeasurementError):
        measure.phase_margin(freq, two_pole(freq, 1000, 1e6, 1e7))
    broken = two_pole(freq, 1000, 10, 100)
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.phase_margin(freq, broken)
