"""Trim change in operation (command bench): held-output excursion and settling for each change.

The code C is found at 27 C first (measure.trimmed). Two schedules then
change the code while the 100 kHz tone runs, C -> C+1 -> C and
15 -> 16 -> 15, and a steady run at each code they visit gives the
undisturbed held output. benches/trim_change.sp states the definitions.
Six runs of at most 7 us of one ngspice thread each.
"""
import os

import numpy as np

from measure import io, netlist, spectrum, spice, trim, trimmed

DECK = "benches/trim_change.sp"
FS = 10e6
READ_OFFSET = 70e-9
EDGE = 10e-9
FIRST_CHANGE = 1.02e-6
WINDOW = 3e-6
FULL_SCALE = 0.4
BAND = 0.01 * FULL_SCALE
MSB_PAIR = (15, 16)
# probes after hp and hn in trim.dat, as the deck writes them
PROBES = ("ib1", "ib2", "ib3", "vls", "d9_1", "d9_2", "d9_3")


def schedules(code):
    """Each schedule's name and (time, code) steps, the first at t = 0."""
    def steps(codes):
        return [(0.0, codes[0])] + [(FIRST_CHANGE + n * WINDOW, c) for n, c in enumerate(codes[1:])]
    lo, hi = MSB_PAIR
    up = code + 1 if code < 31 else code - 1
    return {"lsb": steps([code, up, code]), "msb": steps([lo, hi, lo])}


def stop_time(steps):
    return steps[-1][0] + WINDOW if len(steps) > 1 else FIRST_CHANGE + WINDOW


def pwl(steps, bit):
    """PWL of one pin's 0/1 control: level held, then a linear EDGE to the next."""
    points = [(0.0, netlist.trim_bits(steps[0][1])[bit])]
    for t, code in steps[1:]:
        level = netlist.trim_bits(code)[bit]
        points += [(t, points[-1][1]), (t + EDGE, level)]
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def deck(text, steps, tstop):
    lines = text.splitlines()
    for bit in range(5):
        lines = netlist.replace_instance(lines, f"Vc{bit}", f"Vc{bit} c{bit} 0 pwl({pwl(steps, bit)})")
    out = "\n".join(lines) + "\n"
    if "{tstop}" not in out:
        raise ValueError(f"{DECK} has no {{tstop}} in its tran line")
    return out.replace("{tstop}", f"{tstop:.6g}")


def run(folder, header, cells, name, steps, tstop):
    text = spice.with_header(deck(open(DECK).read(), steps, tstop), header, cells)
    print(f"trim_change: {name}, codes {' -> '.join(str(c) for _, c in steps)}, {tstop * 1e6:.2f} us", flush=True)
    work = spice.run(folder, name, text)
    table = io.read_table(os.path.join(work, "trim.dat"), 10)
    return table[:, 0], table[:, 1] - table[:, 2], table[:, 3:]


def held(t, v, start, stop):
    """Held samples and their instants from start to stop."""
    first = int(np.ceil((start - READ_OFFSET) * FS - 1e-6))
    last = int(np.floor((stop - READ_OFFSET) * FS + 1e-6))
    instants = READ_OFFSET + np.arange(first, last + 1) / FS
    instants = instants[(instants > start) & (instants <= min(stop, t[-1]))]
    return instants, spectrum.sample_at(t, v, instants)


def settling(instants, error, start):
    """Time from start to the first sample after which every sample stays within BAND; the window if none."""
    outside = np.abs(error) > BAND
    if outside[-1]:
        return None
    if not outside.any():
        return instants[0] - start
    return instants[np.nonzero(outside)[0][-1] + 1] - start


def compare(changed, steady, steps, label):
    """Figures of each change of one schedule against the steady runs."""
    t, v, probes = changed
    out = []
    for n in range(1, len(steps)):
        start, code = steps[n]
        stop = steps[n + 1][0] if n + 1 < len(steps) else stop_time(steps)
        ts, vs, ps = steady[code]
        instants, got = held(t, v, start, stop)
        _, want = held(ts, vs, start, stop)
        error = got - want
        settle = settling(instants, error, start)
        window = (t >= start) & (t <= stop)
        probe_err = [np.max(np.abs(probes[window, k] - np.interp(t[window], ts, ps[:, k]))) for k in range(len(PROBES))]
        name = f"{steps[n - 1][1]}_to_{code}"
        excursion = np.max(np.abs(error))
        note = "" if settle is not None else f", not within {1e3 * BAND:.0f} mV by the window's end"
        settled = f"{1e6 * settle:.3f}" if settle is not None else f">{1e6 * WINDOW:.1f}"
        probed = ", ".join(f"{p} {1e3 * e:.2f}" for p, e in zip(PROBES, probe_err))
        print(f"trim_change: {label} {steps[n - 1][1]} -> {code}: excursion {1e3 * excursion:.1f} mV, "
              f"settled after {settled} us{note}; {probed} mV", flush=True)
        out.append((name, excursion, WINDOW if settle is None else settle, probe_err))
    return out


def main():
    folder, header, cells = io.command_bench("trim_change")
    code = trimmed.choose(folder, header, cells)
    io.figure("code", code)
    # the trim steps around the codes it changes, from the same search:
    # f0 at 27 C of each code, and each step as a share of f0
    _, f0 = trim.choose_code(trim.sweep(os.path.join(folder, "trim"), "27"))
    for c in sorted({max(code - 1, 0), code, min(code + 1, 31), *MSB_PAIR}):
        io.figure(f"f0_c{c}_mhz", f0[c] / 1e6)
    for lo in sorted({max(code - 1, 0), min(code, 30), MSB_PAIR[0]}):
        io.figure(f"step_c{lo}_c{lo + 1}_pct", 100.0 * (f0[lo] / f0[lo + 1] - 1.0))
    plans = schedules(code)
    # each steady run as long as the last window that compares with it
    length = {}
    for steps in plans.values():
        for n, (_, c) in enumerate(steps[1:], 1):
            end = steps[n + 1][0] if n + 1 < len(steps) else stop_time(steps)
            length[c] = max(length.get(c, 0.0), end)
    steady = {c: run(folder, header, cells, f"steady_c{c}", [(0.0, c)], length[c]) for c in sorted(length)}
    results = []
    for label, steps in plans.items():
        results += compare(run(folder, header, cells, f"change_{label}", steps, stop_time(steps)), steady, steps, label)
    for name, excursion, settle, _ in results:
        io.figure(f"excursion_{name}_mv", excursion, 1e3)
        io.figure(f"settle_{name}_us", settle, 1e6)
    io.figure("excursion_mv", max(r[1] for r in results), 1e3)
    io.figure("settle_us", max(r[2] for r in results), 1e6)
    for k, p in enumerate(PROBES[:4]):
        io.figure(f"{p}_mv", max(r[3][k] for r in results), 1e3)
    io.figure("d9_mv", max(max(r[3][4:]) for r in results), 1e3)


if __name__ == "__main__":
    main()
