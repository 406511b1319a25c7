"""Recovery of vcm from the sampler's 0.4 pC kick (benches/vcm_kick.sp)."""
import os

import numpy as np

from measure import io, settle

KICK_START = 1.0e-6
TOLERANCE = 0.001


def recovery(folder, run, reference):
    """Time from the kick until vcm stays within the band about the run without the kick."""
    t, v = io.read_table(os.path.join(folder, f"kick_{run}.dat"), 2).T
    t_ref, v_ref = reference
    after = t >= KICK_START
    t, v = t[after], v[after]
    settled = np.interp(t, t_ref, v_ref)
    band = TOLERANCE * float(np.mean(settled))
    error = v - settled
    peak = float(np.max(np.abs(error)))
    if peak < 10 * band:
        raise ValueError(f"{run} kick moved vcm by {peak * 1e3:.3f} mV only: the kick is missing")
    time = settle.settle_time(t, error, 0.0, band) - KICK_START
    print(f"post_kick: kick {run}: peak {peak * 1e3:.2f} mV, within {band * 1e3:.3f} mV "
          f"after {time * 1e9:.2f} ns", flush=True)
    return time, peak


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    reference = io.read_table(os.path.join(folder, "kick_none.dat"), 2).T
    results = [recovery(folder, run, reference) for run in ("up", "down")]
    io.figure("recover_ns", max(r[0] for r in results), 1e9)
    io.figure("kick_peak_mv", max(r[1] for r in results), 1e3)


if __name__ == "__main__":
    main()
