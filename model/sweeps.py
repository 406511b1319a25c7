"""Sweeps on the model filter: every trim code, steps and a held record (command bench)."""
import os

import numpy as np

from measure import io, spectrum, spice, trim, trimmed
from model import bench

FS = 10e6
F_TONE = 100e3
# held reads at k * 100 ns + 70 ns from 10 us on. The tone's period is 100
# clock periods and the model has no noise, so once settled the record
# repeats every 100 samples (held_repeat_uv prints by how much it does not)
# and more periods add only bins between the harmonics: four periods, 400
# samples, as the transistor filter's transient bench reads
FIRST_READ = 10e-6 + 70e-9
SAMPLES = 400
PERIOD_SAMPLES = round(FS / F_TONE)
# steps of 200 mV at the input, 4 us apart, 1 ns edges: the held samples settle
# to 0.1 % within 1 us and lie within 5 uV of their final value from 1.5 us on
# (slow, -20 C, with the steps 10 us apart)
STEP = 0.2
STEP_AT = (2.03e-6, 6.03e-6, 10.03e-6, 14.03e-6)
STEP_TO = (STEP, 0.0, -STEP, 0.0)
STEP_END = 18e-6
SETTLE_SHARE = 1e-3


def code_sweep_analysis():
    return ["set wr_singlescale"] + trim.code_sweep("model")


def step_source():
    points = ["0 0"]
    level = 0.0
    for at, to in zip(STEP_AT, STEP_TO):
        points += [f"{at:.6g} {level:g}", f"{at + 1e-9:.6g} {to:g}"]
        level = to
    return f"Vsig sp vcm dc 0 pwl({' '.join(points)})"


# 0.1 % of a 200 mV step is 0.2 mV on a 0.9 V level: the default reltol
# of 1e-3 leaves about 0.2 mV of timestep noise on the held samples, and
# 1e-4 still 80 uV after a step; at 1e-5 the steps are about 0.14 ns, some
# 4,800 time points a microsecond, most of the run. KLU gives the same held
# samples as the default solver within 5 uV and takes a sixth less time.
RELTOL = 1e-5


def transient(stop):
    nodes = "v(in) v(vcm) v(out) v(hp) v(hn)"
    return [f"option reltol={RELTOL:g} klu", f"save {nodes}", f"tran 1n {stop:.6g} 0 2n",
            "set wr_singlescale", f"wrdata tran.dat {nodes}"]


def held(t, hp, hn, instants):
    return spectrum.sample_at(t, hp - hn, instants)


def step_settling(t, hp, hn):
    """Settling of the held samples after each step to 0.1 % of the step, in ns."""
    times = []
    for i, at in enumerate(STEP_AT):
        end = STEP_AT[i + 1] if i + 1 < len(STEP_AT) else STEP_END
        first = np.ceil((at - 70e-9) / 100e-9) * 100e-9 + 70e-9
        instants = np.arange(first, end - 1e-9, 100e-9)
        values = held(t, hp, hn, instants)
        final = values[-10:].mean()
        if np.ptp(values[-10:]) > SETTLE_SHARE * STEP:
            raise ValueError(f"step {i + 1}: the held samples still move at the end of the step")
        outside = np.nonzero(np.abs(values - final) > SETTLE_SHARE * STEP)[0]
        settled = instants[outside[-1] + 1] if outside.size else instants[0]
        times.append((settled - at) * 1e9)
    return times


def step_record(t, vin, hp, hn, vcm, grid=5e-9):
    """The first step up and back on a uniform grid from 1 us: the input, and the ADC's
    reading (hp - hn at each read instant, held until the next)."""
    instants = np.arange(1e-6, STEP_AT[2] - 30e-9, grid)
    reads = np.arange(0.9e-6 + 70e-9, instants[-1] + 1e-9, 100e-9)
    values = held(t, hp, hn, reads)
    last = np.searchsorted(reads, instants, side="right") - 1
    return np.column_stack([instants, spectrum.sample_at(t, vin - vcm, instants), values[last]])


def main():
    folder, header, cells, where = bench.run_context()
    osdi = bench.compile_model(folder)
    first = [f"pre_osdi {osdi}"]
    # the transistor filter's code at 27 C: the code sweep and the records are at that code
    code = trimmed.choose(folder, header, cells)
    fits, parameters = bench.fit_at_corner(folder, header, cells, where)
    bench.print_fits(fits)
    io.figure("code", code)

    print("sweeps: every code on the model filter", flush=True)
    work = spice.run(folder, "codes", bench.model_deck(header, cells, parameters, code, code_sweep_analysis()),
                     first=first)
    rows = [(c, *bench.filter_figures(freq, h)) for c, (freq, h) in trim.sweep(work, "model").items()]
    np.savetxt(os.path.join(folder, "codes.txt"), rows, fmt=["%d", "%.6e", "%.5f", "%.6e"],
               header=f"model filter at {where}, code chosen by the transistor trim at 27 C: {code}\n"
                      "code f0_hz q f3db_hz")
    io.figure("f0_code0_mhz", rows[0][1] / 1e6)
    io.figure("f0_code31_mhz", rows[-1][1] / 1e6)
    io.figure("f0_at_code_mhz", rows[code][1] / 1e6)
    io.figure("q_at_code", rows[code][2])
    io.figure("f3db_at_code_mhz", rows[code][3] / 1e6)

    print("sweeps: steps of 200 mV on the model filter", flush=True)
    work = spice.run(folder, "step", bench.model_deck(header, cells, parameters, code,
                                                      transient(STEP_END), source=step_source()), first=first)
    t, vin, vcm, out, hp, hn = io.read_table(os.path.join(work, "tran.dat"), 6).T
    settle = step_settling(t, hp, hn)
    for i, ns in enumerate(settle, 1):
        io.figure(f"settle_step{i}_ns", ns)
    io.figure("settle_ns", max(settle))
    np.savetxt(os.path.join(folder, "step.txt"), step_record(t, vin, hp, hn, vcm), fmt="%.6e",
               header=f"model filter at {where}, code {code}: time_s v_in_minus_vcm v_out_minus_vcm "
                      "(out as the ADC reads it, hp - hn held from each read)")

    print(f"sweeps: held record of {SAMPLES} samples, 400 mVpp at 100 kHz", flush=True)
    stop = FIRST_READ + SAMPLES / FS + 30e-9
    work = spice.run(folder, "held", bench.model_deck(header, cells, parameters, code, transient(stop),
                                                      source="Vsig sp vcm dc 0 sin(0 0.2 100k)"), first=first)
    t, vin, vcm, out, hp, hn = io.read_table(os.path.join(work, "tran.dat"), 6).T
    instants = FIRST_READ + np.arange(SAMPLES) / FS
    samples = held(t, hp, hn, instants)
    source = spectrum.sample_at(t, vin - vcm, instants)
    # by how much one period of the record differs from the next
    repeat = np.abs(samples[PERIOD_SAMPLES:] - samples[:-PERIOD_SAMPLES]).max()
    amplitude, thd = spectrum.tone(samples, FS, F_TONE)
    source_amplitude, _ = spectrum.tone(source, FS, F_TONE)
    freq, dbc, sfdr = spectrum.held_spectrum(samples, FS, F_TONE)
    # DC left out: the record's mean is removed
    np.savetxt(os.path.join(folder, "held_spectrum.txt"), np.column_stack([freq, dbc])[1:], fmt="%.6e",
               header=f"model filter at {where}, code {code}, {SAMPLES} held samples: frequency_hz magnitude_dbc")
    os.remove(os.path.join(work, "tran.dat"))
    io.figure("held_gain_db", 20 * np.log10(amplitude / source_amplitude))
    io.figure("thd_dbc", thd)
    io.figure("sfdr_db", sfdr)
    io.figure("held_repeat_uv", 1e6 * repeat)


if __name__ == "__main__":
    main()
