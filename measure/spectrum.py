"""Tone and distortion from sampled records."""
import numpy as np


def _record(samples, minimum=16):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < minimum:
        raise ValueError(f"need a 1-D record of at least {minimum} samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a value that is not finite")
    return x


def _coherent(samples, fs, f_fund):
    """One-sided magnitudes of a record that holds whole periods of f_fund, and its bin."""
    x = _record(samples)
    n = x.size
    cycles = f_fund * n / fs
    k = int(round(cycles))
    if k < 1 or abs(cycles - k) > 1e-6 or 2 * k >= n:
        raise ValueError(f"record of {n} samples at {fs} Hz is not coherent with {f_fund} Hz")
    magnitude = np.abs(np.fft.rfft(x - x.mean())) * 2.0 / n
    if magnitude[k] <= 0:
        raise ValueError("no fundamental in the record")
    return magnitude, k


def tone(samples, fs, f_fund, harmonics=9):
    """Fundamental amplitude and THD (dBc) of a coherently sampled record.

    The record must hold a whole number of periods of f_fund, so no window is
    used. Harmonics that alias onto DC or onto the fundamental are not counted.
    """
    spectrum, k = _coherent(samples, fs, f_fund)
    n = np.asarray(samples).size
    fundamental = spectrum[k]
    power = 0.0
    for h in range(2, harmonics + 1):
        b = (h * k) % n
        if b > n // 2:
            b = n - b
        if b in (0, k):
            continue
        power += spectrum[b] ** 2
    thd_db = 10.0 * np.log10(max(power, 1e-30) / fundamental ** 2)
    return fundamental, thd_db


def sample_at(t, v, instants):
    """Values of a waveform (t, v) at the given instants, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.size < 2 or t.shape != v.shape or np.any(np.diff(t) < 0):
        raise ValueError("waveform time must rise and match its values")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, t, v)


def held_spectrum(samples, fs, f_fund):
    """Bin frequencies and magnitudes in dBc of a coherent record, and its spurious-free range.

    The spurious-free range is the fundamental over the largest other bin,
    DC left out. No window is used, as in tone().
    """
    magnitude, k = _coherent(samples, fs, f_fund)
    n = np.asarray(samples).size
    dbc = 20.0 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[k])
    others = np.delete(dbc[1:], k - 1)
    return np.arange(magnitude.size) * fs / n, dbc, float(-others.max())
