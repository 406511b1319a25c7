"""Figures of the transient bench from the ADC's held samples."""
import os

import numpy as np

from measure import io, spectrum

FS = 10e6
F_TONE = 100e3
FIRST_READ = 10e-6 + 70e-9
SAMPLES = 400


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("post_transient: sampling 400 held values after 10 us", flush=True)
    t, vin, vcm, out, hp, hn = io.read_table(os.path.join(folder, "tran.dat"), 6).T
    instants = FIRST_READ + np.arange(SAMPLES) / FS
    held = spectrum.sample_at(t, hp - hn, instants)
    source = spectrum.sample_at(t, vin - vcm, instants)
    output = spectrum.sample_at(t, out - vcm, instants)
    held_amplitude, held_thd = spectrum.tone(held, FS, F_TONE)
    source_amplitude, _ = spectrum.tone(source, FS, F_TONE)
    _, output_thd = spectrum.tone(output, FS, F_TONE)
    io.figure("gain_db", 20 * np.log10(held_amplitude / source_amplitude))
    io.figure("thd_dbc", held_thd)
    io.figure("thd_out_dbc", output_thd)
    io.figure("held_amplitude_mv", 1000 * held_amplitude)


if __name__ == "__main__":
    main()
