"""Trim search and the filter's figures from the code sweeps of a bench."""
import os

import numpy as np

from measure import io, response

F_TARGET = 2.0e6
CODES = range(32)
NOMINAL_CODE = 13
FIT_BAND = (1e3, 5e6)


def sweep(folder, tag):
    """Responses of every code written by a bench as ac_TAG_cN."""
    out = {}
    for code in CODES:
        t = io.read_table(os.path.join(folder, f"ac_{tag}_c{code}"), 3)
        out[code] = (t[:, 0], t[:, 1] + 1j * t[:, 2])
    return out


def pole_frequency(freq, h):
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    return response.fit_biquad(freq[band], h[band])


def choose_code(responses):
    """Code whose pole frequency lies nearest the target, with every code's f0."""
    f0 = {code: pole_frequency(*responses[code])[0] for code in responses}
    best = min(f0, key=lambda code: abs(f0[code] - F_TARGET))
    return best, f0


def error_pct(f0):
    return 100.0 * (f0 / F_TARGET - 1.0)
