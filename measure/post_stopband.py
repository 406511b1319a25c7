"""Figures of the stopband bench: each full-scale tone's held level against the small-signal response."""
import os

import numpy as np

from measure import io, spectrum

FS = 10e6
FIRST_READ = 5e-6 + 70e-9
SAMPLES = 200
TONES = {"8m": 8e6, "1m6": 1.6e6}


def alias(f, fs=FS):
    """Frequency at which a tone lands after sampling at fs."""
    return abs(f - fs * round(f / fs))


def held_level(table, f_tone):
    """Held tone over the sampled source tone in dB, and the largest other held bin over the source tone."""
    t, vin, vcm, hp, hn = table.T
    instants = FIRST_READ + np.arange(SAMPLES) / FS
    f_held = alias(f_tone)
    held = spectrum.sample_at(t, hp - hn, instants)
    source = spectrum.sample_at(t, vin - vcm, instants)
    held_amplitude, _ = spectrum.tone(held, FS, f_held)
    source_amplitude, _ = spectrum.tone(source, FS, f_held)
    _, dbc, free = spectrum.held_spectrum(held, FS, f_held)
    level = 20 * np.log10(held_amplitude / source_amplitude)
    return level, level - free


def small_signal_db(table, f_tone):
    """|H| in dB from a one-point ac table at the tone; raises if the point is elsewhere."""
    if len(table) != 1 or abs(table[0, 0] / f_tone - 1) > 1e-6:
        raise ValueError(f"the ac table holds no single point at {f_tone} Hz")
    return float(20 * np.log10(abs(table[0, 1] + 1j * table[0, 2])))


def worst(errors):
    """The error farthest from zero, sign kept."""
    return max(errors, key=abs)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("post_stopband: held levels of the 8 MHz and 1.6 MHz tones", flush=True)
    errors = []
    for tag, f_tone in TONES.items():
        small = small_signal_db(io.read_table(os.path.join(folder, f"ac_{tag}"), 3), f_tone)
        level, spur = held_level(io.read_table(os.path.join(folder, f"tran_{tag}"), 5), f_tone)
        io.figure(f"held_{tag}_db", level)
        io.figure(f"small_signal_{tag}_db", small)
        io.figure(f"spur_{tag}_db", spur)
        errors.append(level - small)
        io.figure(f"level_error_{tag}_db", errors[-1])
    io.figure("level_error_db", worst(errors))


if __name__ == "__main__":
    main()
