"""Figures of a measured small-signal response H(f)."""
import numpy as np


def _response(freq, h, minimum=4):
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < minimum:
        raise ValueError("frequency and response must be 1-D, equal and long enough")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("response holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    return f, h


def gain_db(freq, h, at):
    """|H| in dB at one frequency, interpolated on a log axis."""
    f, h = _response(freq, h, 2)
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(f), 20 * np.log10(np.abs(h))))


def phase_deg(h):
    """Unwrapped phase in degrees, starting near 0."""
    p = np.degrees(np.unwrap(np.angle(h)))
    return p - 360.0 * np.round(p[0] / 360.0)


def phase_crossing(freq, h, deg=-90.0):
    """First frequency where the phase falls through deg."""
    f, h = _response(freq, h, 2)
    p = phase_deg(h)
    below = np.nonzero(p <= deg)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"phase never falls through {deg} deg inside the sweep")
    i = below[0]
    x = np.interp(deg, [p[i], p[i - 1]], [np.log(f[i]), np.log(f[i - 1])])
    return float(np.exp(x))


def fit_biquad(freq, h, iterations=8):
    """Fit H(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2).

    Returns the pole frequency f0, Q and the DC gain b0. The numerator takes
    the zeros that parasitic capacitance at the X ports adds, so f0 stays the
    pole frequency. Sanathanan-Koerner iterations weight out the bias of a
    plain linear fit.
    """
    f, h = _response(freq, h, 5)
    scale = 2 * np.pi * np.sqrt(f[0] * f[-1])
    s = 1j * f * 2 * np.pi / scale
    weight = np.ones_like(f)
    for _ in range(iterations):
        rows = np.column_stack([np.ones_like(s), s, s ** 2, -h * s, -h * s ** 2])
        rows = rows / weight[:, None]
        rhs = h / weight
        a = np.vstack([rows.real, rows.imag])
        b = np.concatenate([rhs.real, rhs.imag])
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        b0, b1, b2, a1, a2 = coef
        weight = np.abs(1 + a1 * s + a2 * s ** 2)
    if a2 <= 0 or a1 <= 0:
        raise ValueError("fit found no stable complex pole pair")
    f0 = scale / (2 * np.pi * np.sqrt(a2))
    q = np.sqrt(a2) / a1
    return float(f0), float(q), float(b0)


def peaking_db(freq, h):
    """Largest rise of |H| above its value at the lowest frequency."""
    f, h = _response(freq, h, 2)
    m = 20 * np.log10(np.abs(h))
    return float(max(0.0, m.max() - m[0]))


def f3db(freq, h):
    """First frequency where |H| falls 3 dB below its value at the lowest frequency."""
    f, h = _response(freq, h, 2)
    m = 20 * np.log10(np.abs(h)) - 20 * np.log10(np.abs(h[0]))
    below = np.nonzero(m <= -3.0)[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB inside the sweep")
    i = below[0]
    return float(np.exp(np.interp(-3.0, [m[i], m[i - 1]], [np.log(f[i]), np.log(f[i - 1])])))


def attenuation_db(freq, h, band, reference=1e4):
    """Least attenuation over a band, in dB below |H| at the reference frequency.

    The band's edges are interpolated on a log axis, so a coarse sweep still
    sees them.
    """
    f, h = _response(freq, h, 2)
    low, high = band
    if not (f[0] <= reference <= f[-1] and f[0] <= low < high <= f[-1]):
        raise ValueError(f"band {low}-{high} Hz or reference {reference} Hz lies outside the sweep")
    inside = (f > low) & (f < high)
    points = [gain_db(f, h, low), gain_db(f, h, high)] + list(20 * np.log10(np.abs(h[inside])))
    return float(gain_db(f, h, reference) - max(points))
