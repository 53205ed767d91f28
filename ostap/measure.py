"""Measurements on the channel's responses."""
import math

import numpy as np

from .tables import MeasurementError


def _check_curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise MeasurementError("curve needs matching arrays of at least 5 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("curve scale is not increasing")
    return x, y


def _crossing(x, y, level, start, step):
    """Interpolated x where y falls through level, walking from index start by step."""
    index = start
    while 0 <= index + step < len(y):
        following = index + step
        if y[following] <= level < y[index] or y[following] < level <= y[index]:
            fraction = (y[index] - level) / (y[index] - y[following])
            return x[index] + fraction * (x[following] - x[index])
        index = following
    return None


def peak_and_band(freq, magnitude):
    """Peak frequency, peak gain and the -3 dB edges of a band-pass magnitude."""
    freq, magnitude = _check_curve(freq, magnitude)
    if np.any(freq <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("frequency and magnitude must be positive")
    logf = np.log10(freq)
    gain_db = 20 * np.log10(magnitude)
    top = int(np.argmax(gain_db))
    if top == 0 or top == len(gain_db) - 1:
        raise MeasurementError("peak at the edge of the sweep")

    # fit a parabola through the top three points on a log axis
    y0, y1, y2 = gain_db[top - 1:top + 2]
    x0, x1, x2 = logf[top - 1:top + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 ** 2 * (y0 - y1) + x1 ** 2 * (y2 - y0) + x0 ** 2 * (y1 - y2)) / denominator
    if a < 0:
        c = y0 - a * x0 ** 2 - b * x0
        x_peak = -b / (2 * a)
        peak_db = c - b ** 2 / (4 * a)
    else:
        x_peak, peak_db = x1, y1

    edge_lo = _crossing(logf, gain_db, peak_db - 3.0103, top, -1)
    edge_hi = _crossing(logf, gain_db, peak_db - 3.0103, top, 1)
    if edge_lo is None or edge_hi is None:
        raise MeasurementError("a -3 dB edge lies outside the sweep")
    return 10 ** x_peak, 10 ** (peak_db / 20), 10 ** edge_lo, 10 ** edge_hi


def band_q(freq, magnitude):
    """Centre frequency, Q (peak over -3 dB bandwidth) and centre gain in dB."""
    f_peak, gain, f_lo, f_hi = peak_and_band(freq, magnitude)
    return f_peak, f_peak / (f_hi - f_lo), 20 * math.log10(gain)


def stopband(freq, magnitude, centre_db, low=1e3, high=20e3):
    """Centre gain in dB minus the largest gain from low to high, and where that gain lies.

    The edges are interpolated on a log axis.
    """
    freq, magnitude = _check_curve(freq, magnitude)
    if np.any(freq <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("frequency and magnitude must be positive")
    if not math.isfinite(centre_db):
        raise MeasurementError("centre gain is not finite")
    if not 0 < low < high:
        raise MeasurementError("stop band needs 0 < low < high")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    logf = np.log10(freq)
    gain_db = 20 * np.log10(magnitude)
    inside = (freq > low) & (freq < high)
    candidates = np.concatenate(([low, high], freq[inside]))
    gains = np.concatenate((np.interp(np.log10([low, high]), logf, gain_db), gain_db[inside]))
    top = int(np.argmax(gains))
    return centre_db - float(gains[top]), float(candidates[top])


def nearest_code(codes, frequencies, target):
    """The code whose frequency lies nearest the target; a tie goes to the lower code."""
    if len(codes) == 0 or len(codes) != len(frequencies):
        raise MeasurementError("codes and frequencies must match and not be empty")
    if len(set(codes)) != len(codes):
        raise MeasurementError("a code appears twice")
    pairs = sorted(zip(codes, frequencies))
    best = min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))
    return best[0], best[1]


def gain_error_db(gain_a, gain_b):
    """Magnitude of the difference of two gains, in dB."""
    if not (gain_a > 0 and gain_b > 0):
        raise MeasurementError("gains must be positive")
    return abs(20 * math.log10(gain_a / gain_b))


def relative_error_pct(value, reference):
    """Magnitude of the relative error, in percent."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise MeasurementError("relative error needs finite values and a reference that is not 0")
    return 100 * abs(value - reference) / abs(reference)


def uniform_cycles(time, signal, freq, cycles, points=256):
    """The last whole cycles of a transient, resampled on a uniform grid."""
    time, signal = _check_curve(time, signal)
    if not freq > 0:
        raise MeasurementError("tone frequency must be positive")
    span = cycles / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"transient shorter than {cycles} cycles")
    grid = time[-1] - span + np.arange(cycles * points) * (span / (cycles * points))
    return np.interp(grid, time, signal)


def harmonics(samples, cycles, count):
    """Amplitudes of harmonics 1..count of a record holding exactly `cycles` cycles."""
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / len(samples)
    bins = [cycles * order for order in range(1, count + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasurementError("too few samples for the harmonics asked for")
    return np.abs(spectrum[bins])


def thd_pct(samples, cycles, count=9):
    """Total harmonic distortion over harmonics 2..count, in percent of the fundamental."""
    amplitude = harmonics(samples, cycles, count)
    if amplitude[0] <= 0:
        raise MeasurementError("no fundamental")
    return 100 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / amplitude[0]


def ringing_peaks(time, signal):
    """Times and magnitudes of the local extremes of a ringing signal about zero."""
    time, signal = _check_curve(time, signal)
    magnitude = np.abs(signal)
    inner = np.arange(1, len(signal) - 1)
    is_peak = (magnitude[inner] >= magnitude[inner - 1]) & (magnitude[inner] > magnitude[inner + 1])
    index = inner[is_peak]
    # one extreme per half cycle: keep the largest between sign changes
    peaks = []
    for position in index:
        if peaks and np.sign(signal[position]) == np.sign(signal[peaks[-1]]):
            if magnitude[position] > magnitude[peaks[-1]]:
                peaks[-1] = position
        else:
            peaks.append(position)
    peaks = np.array(peaks, dtype=int)
    return time[peaks], magnitude[peaks]


def _damped_sine(time, sigma, omega, a, b, offset):
    return np.exp(-sigma * time) * (a * np.sin(omega * time) + b * np.cos(omega * time)) + offset


def _damped_sine_fit(time, signal, peak_time, peak_size, floor_ratio, min_r2):
    """Decay rate and ringing frequency of a short ringing, from one damped sine fitted to the record."""
    from scipy.optimize import curve_fit

    # the pulse's own feedthrough can make the first extreme, so a longer ringing is fitted from its second
    if len(peak_time) >= 3:
        peak_time, peak_size = peak_time[1:], peak_size[1:]

    # start from the peaks: their spacing gives the frequency, their ratio the decay
    spacing = peak_time[1] - peak_time[0]
    omega = math.pi / spacing
    sigma = math.log(peak_size[0] / peak_size[1]) / spacing
    origin = peak_time[0]
    span = time - origin
    window = (span >= 0) & (span <= math.log(1 / floor_ratio) / max(sigma, omega / 50) + spacing)
    span, values = span[window], signal[window]
    basis = np.column_stack([np.exp(-sigma * span) * np.sin(omega * span),
                             np.exp(-sigma * span) * np.cos(omega * span), np.ones_like(span)])
    a, b, offset = np.linalg.lstsq(basis, values, rcond=None)[0]
    try:
        (sigma, omega, a, b, offset), _ = curve_fit(_damped_sine, span, values, p0=[sigma, omega, a, b, offset],
                                                    maxfev=4000)
    except RuntimeError as error:
        raise MeasurementError(f"damped sine fit did not converge: {error}") from error
    residual = np.sum((values - _damped_sine(span, sigma, omega, a, b, offset)) ** 2)
    spread = np.sum((values - np.mean(values)) ** 2)
    r2 = 1 - residual / spread if spread > 0 else 0.0
    if not 2 / 3 < omega * spacing / math.pi < 3 / 2:
        raise MeasurementError("damped sine fit left the ringing frequency of the peaks")
    if r2 < min_r2:
        raise MeasurementError(f"ringing does not fit one damped sine (R2 {r2:.4f} < {min_r2})")
    return sigma, omega / (2 * math.pi), r2


def decay_fit(time, signal, start, floor_ratio=1e-2, min_peaks=9, min_r2=0.98):
    """Decay rate, ringing frequency, Q and 40 dB decay time of ringing after `start`.

    With at least min_peaks peaks above floor_ratio of the largest, the peaks are fitted with one
    exponential; the default fits the first 40 dB, where the slow tails of the bulk dividers are
    still far below the ringing. A shorter (low-Q) ringing gets one damped sine fitted to the record.
    Raises MeasurementError when the ringing grows, stalls (decays by less than floor_ratio over the
    record), has fewer than two peaks, or is not one exponential.
    """
    time, signal = _check_curve(time, signal)
    keep = time > start
    peak_time, peak_size = ringing_peaks(time[keep], signal[keep])
    if len(peak_size) == 0:
        raise MeasurementError("no ringing after the pulse")
    first = int(np.argmax(peak_size))
    if len(peak_size) > 1 and (first == len(peak_size) - 1 or np.polyfit(peak_time, np.log(peak_size), 1)[0] >= 0):
        raise MeasurementError("ringing does not decay: its largest peak is the last, or the peaks grow")
    peak_time, peak_size = peak_time[first:], peak_size[first:]
    above = peak_size > floor_ratio * peak_size[0]
    decayed = not np.all(above)
    if decayed:
        last = int(np.argmin(above))
        peak_time, peak_size = peak_time[:last], peak_size[:last]
    if len(peak_size) < 2:
        raise MeasurementError(f"{len(peak_size)} ringing peak, at least 2 needed")

    if len(peak_size) >= min_peaks:
        method = "peaks"
        slope, intercept = np.polyfit(peak_time, np.log(peak_size), 1)
        fitted = slope * peak_time + intercept
        residual = np.sum((np.log(peak_size) - fitted) ** 2)
        spread = np.sum((np.log(peak_size) - np.mean(np.log(peak_size))) ** 2)
        r2 = 1 - residual / spread if spread > 0 else 0.0
        sigma = -slope
        f_ring = (len(peak_time) - 1) / (2 * (peak_time[-1] - peak_time[0]))
        if r2 < min_r2 and sigma > 0:
            raise MeasurementError(f"peaks do not fit one exponential (R2 {r2:.4f} < {min_r2})")
    else:
        method = "damped sine"
        sigma, f_ring, r2 = _damped_sine_fit(time[keep], signal[keep], peak_time, peak_size, floor_ratio, min_r2)
    if sigma <= 0:
        raise MeasurementError(f"ringing does not decay (sigma {sigma:.3g} 1/s)")
    if not decayed and sigma * (time[-1] - peak_time[0]) < math.log(1 / floor_ratio):
        raise MeasurementError(f"ringing does not decay by {-20 * math.log10(floor_ratio):.0f} dB within the record")
    return {
        "sigma": sigma,
        "f_ring": f_ring,
        "q": math.pi * f_ring / sigma,
        "t40_ms": 1000 * math.log(100) / sigma,
        "r2": r2,
        "peaks": len(peak_size),
        "method": method,
    }


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two injections at one break (Tian's method).

    A 0 V source sits in the loop wire with its + node on the probe node x.
    Run 1 drives that source (ac 1), run 2 a current source into x (ac 1).
    Each run gives v(x) and the source's current from + to - (ngspice i()).
    """
    v1, i1, v2, i2 = (np.asarray(array, dtype=complex) for array in (v_voltage, i_voltage, v_current, i_current))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """Worst phase margin in degrees over every unity crossing of a loop gain, and its frequency.

    The loop gain is a return ratio (positive at low frequency for negative feedback).
    Where loops interact it can cross unity more than once; each crossing counts.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(freq) < 2 or freq.shape != loop_gain.shape:
        raise MeasurementError("loop gain needs matching arrays of at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))) or np.any(loop_gain == 0):
        raise MeasurementError("loop gain holds a value that is not finite or zero")
    log_magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    worst = None
    for index in np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        wrapped = math.degrees(math.atan2(math.sin(phase_at), math.cos(phase_at)))
        margin = 180 - abs(wrapped)
        f_cross = math.exp(math.log(freq[index]) + fraction * (math.log(freq[index + 1]) - math.log(freq[index])))
        if worst is None or margin < worst[0]:
            worst = (margin, f_cross)
    if worst is None:
        raise MeasurementError("loop gain does not cross unity inside the sweep")
    return worst
