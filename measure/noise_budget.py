"""Output noise budget of the filter in three parts."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from measure import netlist, noise_rank, offset_rank, trim

CONVEYORS = ("xc1", "xc2", "xc3")

# follower core: voltage noise from Y to X in every conveyor
FOLLOWER = {"xm5", "xm9"}

# Y-port current sources and their nb reference
Y_SIDE = {"xm7", "xm1", "xm1c", "xmb1", "xmb2"}

# top-cell passives, trim switches, source and sampler
PASSIVE_TOP = re.compile(r"^(xr1|xr2a|xr2b|xriso|xrisv|xrz\d|rsrc)$|^(xcap|xadc)\.")

PARTS = {
    "a": "current noise into A and B",
    "b": "followers' own Y-to-X voltage noise",
    "c": "passives, source and sampler in the transistor deck",
    "d": "signal-ground buffer",
}

# ideal noiseless stand-ins of the design-aid deck, ports as the real cells
IDEAL = """* ideal conveyor: X follows Y, Z copies the X current
.subckt ccii_ideal y x z ib vls d9 vdd vss
Ex xi vss y vss 1
Vx xi x dc 0
Fz vss z Vx 1
Gib ib vss ib vss 1m
Gd9 d9 vss d9 vss 1m
.ends ccii_ideal
* ideal signal ground, vdd/2
.subckt vcm_ideal inp inn out ib vdd vss
Eout out vss vdd vss 0.5
Ginp inp vss inp vss 1m
.ends vcm_ideal
* bias lines held by conductances
.subckt bias_ideal ib1 ib2 ib3 ibuf vls vdd vss
G1 ib1 vss ib1 vss 1m
G2 ib2 vss ib2 vss 1m
G3 ib3 vss ib3 vss 1m
G4 ibuf vss ibuf vss 1m
G5 vls vss vls vss 1m
.ends bias_ideal"""


def part(path):
    """Budget part and conveyor of one noise source, from its instance path.

    CCII1's and CCII2's X and Z paths copy their noise into Z, so it enters
    A or B as a current. The Y-port sources of CCII2 and CCII3 sit on A and
    B, so their noise is a current there too; CCII1's sit on the input behind
    the 1 kOhm source and 1/gm5, so theirs is a voltage that X1 follows.
    M5 and M9 are the followers' own voltage noise, and so is CCII3's X and
    Z path, whose Z current is not used and whose X noise is a current into
    the follower's low output impedance.
    """
    words = path.split(".")
    if words[0] in CONVEYORS and len(words) == 2:
        conveyor, device = words
        if device in FOLLOWER:
            return "b", conveyor
        if device in Y_SIDE:
            return ("b" if conveyor == "xc1" else "a"), conveyor
        return ("b" if conveyor == "xc3" else "a"), conveyor
    if words[0] == "xbias":
        return "a", "bias"
    if words[0] == "xbuf":
        return "d", "buffer"
    if PASSIVE_TOP.match(path):
        return "c", "top"
    raise ValueError(f"no budget part for {path}")


def budget(rows):
    """Power of every part, conveyor and device: {part: {conveyor: [(device, V)]}}, largest first."""
    out = {}
    for path, volts in rows:
        name, group = part(path)
        out.setdefault(name, {}).setdefault(group, []).append((path, volts))
    for groups in out.values():
        for devices in groups.values():
            devices.sort(key=lambda row: -row[1])
    return out


def rss(values):
    return math.sqrt(sum(v * v for v in values))


def table(total, parts, floor, where, code, top):
    lines = [f"Output noise 1 kHz to 2 MHz at {where}, code {code}: {1e6 * total:.1f} uVrms (schematic).", "",
             "| Part | Group | Noise, uVrms | Largest devices, uVrms |", "|---|---|---|---|"]
    for name in sorted(parts):
        groups = parts[name]
        part_total = rss(v for devices in groups.values() for _, v in devices)
        lines.append(f"| ({name}) {PARTS[name]} | all | {1e6 * part_total:.1f} | |")
        for group in sorted(groups, key=lambda g: -rss(v for _, v in groups[g])):
            devices = groups[group]
            listed = ", ".join(f"{p.split('.', 1)[-1]} {1e6 * v:.1f}" for p, v in devices[:top])
            lines.append(f"| | {group} | {1e6 * rss(v for _, v in devices):.1f} | {listed} |")
    lines += ["", f"Passive floor, ideal noiseless conveyors, ideal vcm, same code: {1e6 * floor[0]:.1f} uVrms."]
    lines += [f"  {p} {1e6 * v:.1f}" for p, v in floor[1][:top]]
    return "\n".join(lines) + "\n"


def ideal_top():
    """Top cell with ideal conveyors, bias and signal-ground buffer."""
    lines = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    for name in CONVEYORS:
        lines = netlist.reroute_instance(lines, name, "ccii_ideal")
    lines = netlist.reroute_instance(lines, "xbias", "bias_ideal")
    return netlist.reroute_instance(lines, "xbuf", "vcm_ideal")


def trim_deck(model_lines):
    """Every code's response at the models' temperature, written as ac_27_cN."""
    cells = []
    for cell in offset_rank.CELLS:
        cells += netlist.subckt(open(f"circuit/{cell}.spice").read(), cell)
    top = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    sampler = open("benches/lib/adc_sampler.spice").read()
    text = ["trim search", *model_lines, *cells, *top, sampler, *netlist.filter_fixture(0, source_ac=True)]
    text += [".control", *trim.code_sweep("27")]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def ngspice(text, work, name):
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(offset_rank.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise ValueError(f"ngspice exit {run.returncode} on {name}\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=105)
    parser.add_argument("--code", type=int, help="trim code; by default searched at 27 C")
    parser.add_argument("--top", type=int, default=6)
    args = parser.parse_args()

    entry = offset_rank.corner(args.corner)
    vdd = entry["vdd"]
    models = offset_rank.models(entry, args.temp, vdd)
    try:
        with tempfile.TemporaryDirectory() as work:
            code = args.code
            if code is None:
                print(f"noise_budget: trim search at {args.corner}, 27 C", file=sys.stderr, flush=True)
                ngspice(trim_deck(offset_rank.models(entry, 27, vdd)), work, "trim.sp")
                code, f0 = trim.choose_code(trim.sweep(work, "27"))
                print(f"noise_budget: code {code}, f0 error {trim.error_pct(f0[code]):+.2f} % at 27 C",
                      file=sys.stderr, flush=True)
            print(f"noise_budget: .noise at {args.corner}, {vdd:g} V, {args.temp:g} C", file=sys.stderr, flush=True)
            stdout = ngspice(noise_rank.deck(models, code), work, "noise.sp")
            total, rows, bench = noise_rank.parse(stdout)
            rows += bench
            parts = budget(rows)

            print("noise_budget: .noise with ideal conveyors", file=sys.stderr, flush=True)
            stdout = ngspice(noise_rank.deck(models, code, ideal_top(), IDEAL.splitlines()), work, "floor.sp")
            floor_total, floor_rows, floor_bench = noise_rank.parse(stdout)
            floor_rows += floor_bench
            floor_rows.sort(key=lambda row: -row[1])
    except ValueError as error:
        sys.exit(f"noise_budget: {error}")
    where = f"{args.corner}, {vdd:g} V, {args.temp:g} C"
    print(table(total, parts, (floor_total, floor_rows), where, code, args.top), end="")


if __name__ == "__main__":
    main()
