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


def fit_poles(freq, h, poles, zeros, iterations=12):
    """Fit H(s) = (b0 + ... + bm s^m) / (1 + a1 s + ... + an s^n), m = zeros, n = poles.

    Returns the frequency f0 and Q of the lowest complex pole pair, and the DC
    gain b0. The numerator takes the zeros that parasitic capacitance at the X
    ports adds; a pole beyond the pair (the output resistor into the sampler)
    needs a pole of its own in the form, since without one the fit trades it
    against the pair and reads f0 low by an amount that depends on the band.
    Sanathanan-Koerner iterations weight out the bias of a plain linear fit.
    """
    f, h = _response(freq, h, zeros + poles + 2)
    if poles < 2 or zeros < 0:
        raise ValueError("the fitted form needs two poles or more and no negative count of zeros")
    scale = 2 * np.pi * np.sqrt(f[0] * f[-1])
    s = 1j * f * 2 * np.pi / scale
    weight = np.ones_like(f)
    for _ in range(iterations):
        rows = np.column_stack([s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)])
        rows = rows / weight[:, None]
        rhs = h / weight
        coef, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]), np.concatenate([rhs.real, rhs.imag]),
                                   rcond=None)
        denominator = np.concatenate([[1.0], coef[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
    roots = np.roots(denominator[::-1])
    pairs = roots[(roots.imag > 0) & (roots.real < 0)]
    if pairs.size == 0:
        raise ValueError("fit found no stable complex pole pair")
    p = pairs[np.argmin(np.abs(pairs))]
    f0 = scale * abs(p) / (2 * np.pi)
    q = abs(p) / (-2 * p.real)
    return float(f0), float(q), float(coef[0])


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
