"""Settling time of a waveform against a target value."""
import numpy as np


def settle_time(t, v, target, tolerance):
    """Time after which v stays within target +/- tolerance to the end.

    Raises if the waveform ends outside the band, so a dead or wrong value is
    never read as settled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("waveform must be 1-D, finite and match its time")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    outside = np.abs(v - target) > tolerance
    if outside[-1]:
        raise ValueError(f"waveform ends at {v[-1]:.6g}, outside {target:.6g} +/- {tolerance:.3g}")
    if not outside.any():
        return float(t[0])
    i = np.nonzero(outside)[0][-1]
    edge = target + np.sign(v[i] - target) * tolerance
    share = (edge - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + share * (t[i + 1] - t[i]))
