"""Settling time after the supply ramp, against the design's own operating point."""
import os

import numpy as np

from measure import io, settle, spectrum

SIGNALS = ["multiplier gate n1", "ib3 pin", "vls", "vcm", "out, as held by the ADC"]
TOLERANCE = 0.01
READ_OFFSET = 70e-9
PERIOD = 100e-9


def settled_at(t, v, target, name, run):
    """Settling time, or the record length where the signal ends outside the band."""
    band = TOLERANCE * abs(target)
    if abs(v[-1] - target) > band:
        print(f"post_startup: {run} ramp: {name} ends at {v[-1]:.4f} V, not {target:.4f} V; "
              f"counted as the record length, {t[-1] * 1e6:.2f} us", flush=True)
        return t[-1]
    time = settle.settle_time(t, v, target, band)
    print(f"post_startup: {run} ramp: {name} settles to {target:.4f} V at {time * 1e6:.3f} us", flush=True)
    return time


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = len(SIGNALS)
    reference = io.read_table(os.path.join(folder, "start_ref.dat"), columns + 1)[0, 1:]
    if np.any(np.abs(reference) < 0.05):
        raise ValueError(f"operating point looks dead: {reference}")
    worst = 0.0
    for run in ("plain", "forced"):
        table = io.read_table(os.path.join(folder, f"start_{run}.dat"), columns + 1)
        t = table[:, 0]
        for k, name in enumerate(SIGNALS[:-1]):
            worst = max(worst, settled_at(t, table[:, k + 1], reference[k], name, run))
        reads = np.arange(READ_OFFSET, t[-1], PERIOD)
        held = spectrum.sample_at(t, table[:, columns], reads)
        worst = max(worst, settled_at(reads, held, reference[-1], SIGNALS[-1], run))
    io.figure("settle_us", worst * 1e6)


if __name__ == "__main__":
    main()
