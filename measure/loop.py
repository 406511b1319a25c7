"""Loop gain from a double-injection probe (Middlebrook, Tian)."""
import numpy as np


def return_ratio(va, vb, i_load, i_inject):
    """Loop gain T from the two probe runs.

    The probe sits in the loop wire, with a series voltage source between the
    driving side (va) and the loaded side (vb), and a current source into the
    driving side. Run 1 injects voltage: va and vb are read. Run 2 injects
    current i_inject: i_load is the part that flows on into the loaded side.
    Closed-loop quantities scale by 1 / (1 + T).
    """
    va, vb, i_load, i_inject = (np.asarray(x, dtype=complex) for x in (va, vb, i_load, i_inject))
    tv = -va / vb
    ti = (i_inject - i_load) / i_load
    return (tv * ti - 1) / (2 + tv + ti)


def phase_margin(freq, t):
    """Phase margin in degrees at the first unity crossing of |T|, with the crossing frequency."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("loop gain must be 1-D, finite and match its frequencies")
    m = 20 * np.log10(np.abs(t))
    if m[0] <= 0:
        raise ValueError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(m <= 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to unity inside the sweep")
    i = below[0]
    p = np.degrees(np.unwrap(np.angle(t)))
    p = p - 360.0 * np.round(p[0] / 360.0)
    x = np.interp(0.0, [m[i], m[i - 1]], [np.log(f[i]), np.log(f[i - 1])])
    phase = np.interp(x, [np.log(f[i - 1]), np.log(f[i])], [p[i - 1], p[i]])
    return float(180.0 + phase), float(np.exp(x))


def worst(figures):
    """Smallest of several named figures, with its name."""
    if not figures:
        raise ValueError("no figures to compare")
    name = min(figures, key=lambda k: figures[k])
    return name, figures[name]
