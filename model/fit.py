"""Fit of the conveyor model to its block benches.

alpha is the follower loop's closed-loop response, a pole pair with some
peaking; beta carries a doublet near f0 (the level shifter's bypass takes
over from its diode) and a far pole. Both are fitted by linear least squares
on h0/h over the band up to four times f0, with h0 the value at its low end.
The X port is matched to its value at f0, where its real part is well above
its DC value. The Y and Z ports take their DC values and a capacitance from
the imaginary part:

    h0/alpha = 1 + s/(wa qa) + s^2/wa^2
    h0/beta  = (1 + s/wp)(1 + s/wb) / (1 + s/wz)
    z(jw0)   = r + jw0 l             ->  r and l from z at f0
    y(jw)    = g + jw c              ->  c  from Im(y) = w c
"""
import os

import numpy as np

from measure import io

# band of the fits: the low end gives the DC values, the top is twice f0
BAND = (1e3, 4e6)
# alpha and beta up to four times f0, where the loop's pair shows
LOOP_BAND = (1e3, 8e6)
F0 = 2e6
# a response with no s^2 term (or a pair of lower Q) is kept as its one pole: a pair of this Q
Q_ONE_POLE = 0.01
INSTANCES = (1, 2, 3)
# names in the model card, in the order of model/ccii.va
PARAMETERS = ("beta0", "fbeta", "fbz", "fbp", "rx", "lx", "alpha0", "falpha", "qalpha", "rz", "cz", "cy", "gy")


def _band(freq, values, band):
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"fewer than 4 points in the band {band[0]:g} ... {band[1]:g} Hz")
    return freq[keep], values[keep]


def _slope(w, im):
    """Least-squares k in im = k w."""
    return float(np.sum(w * im) / np.sum(w * w))


def _least_squares(columns, rhs):
    """Real coefficients k of columns @ k = rhs, both parts of the complex equations."""
    rows = np.vstack([columns.real, columns.imag])
    coef, *_ = np.linalg.lstsq(rows, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return coef


def _low_end(h):
    h0 = float(h[0].real)
    if h0 <= 0:
        raise ValueError(f"low-frequency value {h0:g} is not positive")
    return h0


def pole_pair(freq, h, band=LOOP_BAND):
    """h0, natural frequency and Q of h = h0 / (1 + s/(wa qa) + s^2/wa^2)."""
    f, h = _band(freq, h, band)
    h0 = _low_end(h)
    s = 2j * np.pi * f
    a1, a2 = _least_squares(np.column_stack([s, s * s]), h0 / h - 1)
    if a1 <= 0:
        raise ValueError("the response leads: no pole to fit")
    a2 = max(a2, (Q_ONE_POLE * a1) ** 2)
    return h0, float(1 / (2 * np.pi * np.sqrt(a2))), float(np.sqrt(a2) / a1)


def doublet_pole(freq, h, band=LOOP_BAND):
    """h0, fz, fp and fb of h = h0 (1 + s/wz) / ((1 + s/wp)(1 + s/wb)), fp the lower pole."""
    f, h = _band(freq, h, band)
    h0 = _low_end(h)
    s = 2j * np.pi * f
    b = h0 / h
    tz, tsum, tprod = _least_squares(np.column_stack([-b * s, s, s * s]), b - 1)
    disc = tsum * tsum - 4 * tprod
    if tz <= 0 or tsum <= 0 or tprod <= 0 or disc < 0:
        raise ValueError(f"no doublet and real pole pair fits (tz {tz:g}, sum {tsum:g}, product {tprod:g})")
    tp = (tsum + np.sqrt(disc)) / 2
    tb = tprod / tp
    return h0, float(1 / (2 * np.pi * tz)), float(1 / (2 * np.pi * tp)), float(1 / (2 * np.pi * tb))


def at_f0(freq, h, f0=F0):
    """A response's complex value at f0, interpolated; raises outside the sweep."""
    f = np.asarray(freq, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:g} Hz lies outside the sweep")
    return complex(np.interp(f0, f, h.real), np.interp(f0, f, h.imag))


def series_rl(freq, z, f0=F0):
    """r and l of z = r + jwl through z's value at f0."""
    value = at_f0(freq, z, f0)
    r = value.real
    lx = value.imag / (2 * np.pi * f0)
    if r <= 0 or lx < 0:
        raise ValueError(f"X port r = {r:g} Ohm, l = {lx:g} H is not passive")
    return r, lx


def shunt_gc(freq, y, band=BAND):
    """g and c of y = g + jwc."""
    f, y = _band(freq, y, band)
    c = _slope(2 * np.pi * f, y.imag)
    if c < 0:
        raise ValueError(f"port capacitance {c:g} F is negative")
    return float(y[0].real), c


def _complex(table, column):
    return table[:, column] + 1j * table[:, column + 1]


def read_instance(folder, n):
    """Responses of one conveyor from the block bench's tables."""
    beta_t = io.read_table(os.path.join(folder, f"beta_c{n}"), 7)
    alpha_t = io.read_table(os.path.join(folder, f"alpha_c{n}"), 5)
    z_t = io.read_table(os.path.join(folder, f"zport_c{n}"), 3)
    freq = alpha_t[:, 0]
    for name, t in (("beta", beta_t), ("zport", z_t)):
        if t.shape[0] != alpha_t.shape[0] or not np.allclose(t[:, 0], freq):
            raise ValueError(f"{name}_c{n} and alpha_c{n} are on different frequencies")
    return {
        "freq": freq,
        "beta_loaded": _complex(beta_t, 1),
        "y_adm": _complex(beta_t, 3),
        "x_out": _complex(beta_t, 5),
        "alpha": _complex(alpha_t, 1),
        "x_imp": _complex(alpha_t, 3),
        "z_adm": _complex(z_t, 1),
    }


def fit_instance(r):
    """Model parameters of one conveyor from its responses."""
    f = r["freq"]
    rx, lx = series_rl(f, r["x_imp"])
    # beta behind the X port: add back the drop of the load current on it
    beta = r["beta_loaded"] + r["x_imp"] * r["x_out"]
    beta0, fbz, fbp, fbeta = doublet_pole(f, beta)
    alpha0, falpha, qalpha = pole_pair(f, r["alpha"])
    gz, cz = shunt_gc(f, r["z_adm"])
    gy, cy = shunt_gc(f, r["y_adm"])
    if gz <= 0:
        raise ValueError(f"Z port conductance {gz:g} S is not positive")
    # beta0 and alpha0 are the values at the band's low end, so they are beta and alpha at DC;
    # the X port's DC resistance is kept beside rx, which is matched at f0
    return {"beta0": beta0, "fbeta": fbeta, "fbz": fbz, "fbp": fbp, "rx": rx, "lx": lx, "alpha0": alpha0,
            "falpha": falpha, "qalpha": qalpha, "rz": 1.0 / gz, "cz": cz, "cy": cy, "gy": gy,
            "rx_dc": float(r["x_imp"][0].real)}


def fit_folder(folder):
    return {n: fit_instance(read_instance(folder, n)) for n in INSTANCES}


def model_card(name, p):
    values = " ".join(f"{k}={p[k]:.6g}" for k in PARAMETERS)
    return f".model {name} ccii_va {values}"


def write_parameters(path, fits, where):
    """One parameter file: a model card for each conveyor instance."""
    lines = [f"* conveyor model parameters at {where}",
             "* generated by model/fit.py from the block bench benches/ccii_ac.sp"]
    lines += [model_card(f"ccii_c{n}", fits[n]) for n in sorted(fits)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of each instance from a file written by write_parameters."""
    fits = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] != ".model" or len(words) < 3 or words[2] != "ccii_va":
                raise ValueError(f"{path}: not a model card: {line.strip()[:60]}")
            values = dict(w.split("=", 1) for w in words[3:])
            if sorted(values) != sorted(PARAMETERS):
                raise ValueError(f"{path}: {words[1]} does not carry every parameter")
            fits[int(words[1].rsplit("c", 1)[1])] = {k: float(v) for k, v in values.items()}
    if sorted(fits) != list(INSTANCES):
        raise ValueError(f"{path}: not one card for each of the three conveyors")
    return fits
