"""Held THD of the ADC sampler alone."""
import os

import numpy as np

from measure import io, spectrum

FS = 10e6
F_TONE = 100e3
FIRST_READ = 10.07e-6
SAMPLES = 400


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("post_sampler: 400 held values from 10.07 us", flush=True)
    t, hp, hn = io.read_table(os.path.join(folder, "sampler.dat"), 3).T
    held = spectrum.sample_at(t, hp - hn, FIRST_READ + np.arange(SAMPLES) / FS)
    _, thd = spectrum.tone(held, FS, F_TONE)
    io.figure("thd_dbc", thd)


if __name__ == "__main__":
    main()
