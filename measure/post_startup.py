"""Settling time after the supply ramp, against the design's own operating point."""
import os

import numpy as np

from measure import io, settle

SIGNALS = ["multiplier gate n1", "ib3 pin", "vls", "vcm", "out"]
TOLERANCE = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = len(SIGNALS)
    reference = io.read_table(os.path.join(folder, "start_ref.dat"), columns + 1)[0, 1:]
    if np.any(np.abs(reference) < 0.05):
        raise ValueError(f"operating point looks dead: {reference}")
    worst = 0.0
    for run in ("plain", "forced"):
        table = io.read_table(os.path.join(folder, f"start_{run}.dat"), columns + 1)
        for k, name in enumerate(SIGNALS):
            target = reference[k]
            final = table[-1, k + 1]
            if abs(final - target) > TOLERANCE * abs(target):
                t = table[-1, 0]
                print(f"post_startup: {run} ramp: {name} ends at {final:.4f} V, not {target:.4f} V; "
                      f"counted as the record length, {t * 1e6:.1f} us", flush=True)
            else:
                t = settle.settle_time(table[:, 0], table[:, k + 1], target, TOLERANCE * abs(target))
                print(f"post_startup: {run} ramp: {name} settles to {target:.4f} V at {t * 1e6:.3f} us", flush=True)
            worst = max(worst, t)
    io.figure("settle_us", worst * 1e6)


if __name__ == "__main__":
    main()
