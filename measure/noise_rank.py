"""Output noise of the filter by device."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from measure import netlist, offset_rank

CODE = 13
BAND = (1e3, 2e6)


def deck(model_lines, code=CODE, top=None, extra=()):
    """The noise bench: sampler in track, noise integrated per device.

    top replaces the top cell's lines and extra adds subcircuits, for design-aid variants.
    """
    cells = []
    for cell in offset_rank.CELLS:
        cells += netlist.subckt(open(f"circuit/{cell}.spice").read(), cell)
    if top is None:
        top = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    sampler = open("benches/lib/adc_sampler.spice").read()
    text = ["noise ranking", *model_lines, *cells, *extra, *top, sampler]
    text += netlist.filter_fixture(code, source_ac=True)
    text += [".control", "set numdgt=8",
             f"noise v(hp, hn) vsig dec 20 {BAND[0]:g} {BAND[1]:g} 1",
             "setplot noise2", "print all", ".endc", ".end"]
    return "\n".join(text) + "\n"


def device(name):
    """Instance path of a noise source from ngspice's name of it, or None for a partial source.

    A fet's own total ends in its model element (m.xdut.xc1.xm10.msky130_...),
    a resistor's in rbody or rhead; the partial sources carry a further suffix.
    A plain element of the bench (rsrc) has no instance path: its own total
    is its name alone.
    """
    parts = name.split(".")
    last = parts[-1]
    if len(parts) == 1:
        return last if re.fullmatch(r"[a-z][a-z0-9]*", last) else None
    if not (last.startswith("msky130") or last in ("rbody", "rhead")):
        return None
    return ".".join(p for p in parts[1:-1])


def parse(stdout):
    """Total output noise, then the filter's devices and the bench's own sources, each (path, Vrms), largest first.

    The bench's own sources (the 1 kOhm source resistor, the sampler's
    switches) are in the total but are not the filter's devices, so they
    are kept apart from its ranking.
    """
    total = None
    parts = {}
    for line in stdout.splitlines():
        match = re.match(r"\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)", line)
        if not match:
            continue
        value = float(match.group(2))
        if match.group(1) is None:
            total = value
            continue
        path = device(match.group(1))
        if path is not None:
            parts[path] = parts.get(path, 0.0) + value ** 2
    if total is None or not any(path.startswith("xdut.") for path in parts):
        raise ValueError("no onoise_total in the ngspice output")
    rows = sorted(((path, math.sqrt(power)) for path, power in parts.items()), key=lambda row: -row[1])
    filter_rows = [(path.removeprefix("xdut."), volts) for path, volts in rows if path.startswith("xdut.")]
    return total, filter_rows, [row for row in rows if not row[0].startswith("xdut.")]


def table(total, rows, bench, where, top):
    own = math.sqrt(sum(volts ** 2 for _, volts in bench))
    lines = [f"Output noise {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz at {where}: "
             f"{1e6 * total:.1f} uVrms, of which the bench's own sources ({', '.join(path for path, _ in bench)}) "
             f"{1e6 * own:.1f} uVrms, {100 * (own / total) ** 2:.1f} % of the power, not ranked.", "",
             "| Rank | Device | Noise, uVrms | Of total power |", "|---|---|---|---|"]
    for rank, (path, volts) in enumerate(rows[:top], 1):
        lines.append(f"| {rank} | {path} | {1e6 * volts:.1f} | {100 * (volts / total) ** 2:.1f} % |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args()

    entry = offset_rank.corner(args.corner)
    temp = entry["temp"] if args.temp is None else args.temp
    vdd = entry["vdd"]
    text = deck(offset_rank.models(entry, temp, vdd))
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "noise.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(offset_rank.SPICEINIT)
        print(f"noise_rank: .noise at {args.corner}, {vdd:g} V, {temp:g} C", file=sys.stderr, flush=True)
        run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    try:
        if run.returncode != 0:
            raise ValueError(f"ngspice exit {run.returncode}")
        total, rows, bench = parse(run.stdout)
    except ValueError as error:
        sys.exit(f"noise_rank: {error}\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    print(table(total, rows, bench, f"{args.corner}, {vdd:g} V, {temp:g} C", args.top), end="")


if __name__ == "__main__":
    main()
