"""Capacitance of the filter's loop nodes to vdd and to vss, from a psrr run's netlists.

The top cell is laid out flat on the psrr bench's fixture at the run's
corner and trim code. Every top-level node of the filter is held at its
operating point by a 0 V source in series with 1 F to ground, which is open
at DC and a short at the read frequency; the blocks' inner nodes stay free,
and with every X and Y held no conveyor follows. Two ac runs at FREQ, 1 GHz,
where the capacitive current outweighs the conveyors' active paths:

- vdd: vdd and the lines that follow it (ib1..ib3, ibuf, vls) carry 1 V;
- vss: vss alone carries 1 V (the nfets' bodies, the substrate under
  every capacitor and wire, the inner lines of the nfet sinks with it).

The current out of each held node is its admittance to that rail: its
imaginary part over omega the capacitance (a pfet's n-well, a Y port's
p-well over deep n-well, a capacitor's plate on vdd count to vdd), its
real part the conveyors' active paths from that rail, printed beside it.
A part to vdd equal to the part to vss acts on a supply ripple as one
returned to vcm, when vcm sits at vdd/2.

    python3 -m measure.node_caps build/RUN/spec/psrr/slow_temp_105 [--aaf FILE]

The run folder is one that `signoff sim signoff/aaf.toml psrr` wrote
(header.spice, cells.spice, command.log with the chosen code).
"""
import argparse
import math
import os
import re
import sys

from measure import netlist, offset_rank, spice

FREQ = 1e9
NODES = ("a", "b", "x1", "x2", "x3")
SIGNAL = ("in", "x1", "x2", "x3", "a", "b", "vcm", "out", "vcm_adc")
SUPPLY = ("vls", "ib1", "ib2", "ib3", "ibuf")
RESULTS = "caps.txt"


def code_of(run):
    """The trim code that the run's trim search chose."""
    match = re.search(r"^code = (\d+)", open(os.path.join(run, "command.log")).read(), re.MULTILINE)
    if not match:
        raise ValueError(f"{run}: no trim code in command.log")
    return int(match.group(1))


def deck(run, aaf, code):
    """The flat filter with every top node held, one ac run per driven node."""
    body = netlist.subckt(open(aaf).read(), "aaf")[1:-1]
    nodes = {w.lower() for line in body if line.strip() and line[0] not in "*+." for w in line.split()[1:]}
    signal = [n for n in SIGNAL if n in nodes]
    supply = [n for n in SUPPLY if n in nodes]
    lines = ["node capacitance", f".include {os.path.abspath(os.path.join(run, 'header.spice'))}",
             f".include {os.path.abspath(os.path.join(run, 'cells.spice'))}", *body,
             open("benches/lib/adc_sampler.spice").read(),
             "Vdd vdd 0 dc {vdd} ac 0", "Vsig sp vcm dc 0", "Rsrc sp in 1k"]
    lines += [f"Et{n} t{n} 0 vdd 0 {b}" for n, b in enumerate(netlist.trim_bits(code))]
    lines.append("Xadc out vcm_adc hp hn vdd vss adc_sampler")
    lines.append("Vss vss 0 dc 0 ac 0")
    for n in (*signal, *supply):
        lines += [f"Vh_{n} {n} h_{n} dc 0 ac 0", f"Ch_{n} h_{n} 0 1"]
    lines += [".control", "set numdgt=8", f"echo \"start\" > {RESULTS}"]
    for case, driven in (("vdd", ["vdd", *supply]), ("vss", ["vss"])):
        source = lambda n: n if n in ("vdd", "vss") else f"vh_{n}"
        lines += [f"alter {source(n)} acmag = 1" for n in driven]
        lines.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
        for node in NODES:
            lines += [f"let c_re = real(i(vh_{node}))", f"let c_im = imag(i(vh_{node}))",
                      f"echo \"case {case} {node} $&c_re $&c_im\" >> {RESULTS}"]
        lines += [f"alter {source(n)} acmag = 0" for n in driven]
        lines.append("destroy")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse(text):
    """{(case, node): (conductance S, capacitance F)} from the results file."""
    out = {}
    omega = 2 * math.pi * FREQ
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "case":
            out[(words[1], words[2])] = (float(words[3]), float(words[4]) / omega)
    return out


def table(results):
    """One row a node: to vdd, to vss, their difference (fF), and the real parts (uS)."""
    rows = ["| node | to vdd, fF | to vss, fF | vss - vdd, fF | G from vdd, uS | G from vss, uS |",
            "|---|---|---|---|---|---|"]
    for node in NODES:
        gdd, cdd = results[("vdd", node)]
        gss, css = results[("vss", node)]
        rows.append(f"| {node} | {cdd * 1e15:.0f} | {css * 1e15:.0f} | {(css - cdd) * 1e15:.0f} | "
                    f"{gdd * 1e6:.2f} | {gss * 1e6:.2f} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a psrr run's corner folder (header.spice, cells.spice, command.log)")
    parser.add_argument("--aaf", default="circuit/aaf.spice", help="the top cell to lay flat")
    parser.add_argument("--out", default="build/node_caps")
    args = parser.parse_args(argv)
    code = code_of(args.run)
    text = deck(args.run, args.aaf, code)
    folder = os.path.abspath(os.path.join(args.out, os.path.basename(os.path.normpath(args.run))))
    work = os.path.join(folder, "caps")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(offset_rank.SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = work
    try:
        spice.run(folder, "caps", text)
        results = parse(open(os.path.join(work, RESULTS)).read())
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"node_caps: {error}")
    print(f"node_caps: {args.run}, code {code}, {FREQ / 1e6:g} MHz, capacitance in fF")
    print(table(results), end="")


if __name__ == "__main__":
    main()
