"""Supply rejection of the filter by block and by device."""
import argparse
import math
import os
import re
import sys

from measure import netlist, offset_rank, spice

CODE = 13
FREQS = (1e6, 9.9e6)
BLOCKS = {"xbias": "bias", "xbuf": "vcm_buf", "xc1": "ccii1", "xc2": "ccii2", "xc3": "ccii3",
          "xcap": "cap_pair"}

# bench-level supplies besides the blocks' devices
SAMPLER = "v_adc"
TRIM = "v_trim"

# ngspice's own notes can split a printed line, so cases go to a file
RESULTS = "ripple.txt"


def device_nodes(words):
    """Node words of a device line: between its name and its model, or a C or R element's two."""
    if words[0][0] in "cCrR":
        return words[1:3]
    for i, word in enumerate(words):
        if word.lower().startswith("sky130_fd_pr__"):
            return words[1:i]
    raise ValueError(f"{words[0]}: no sky130 model")


def label(words, nodes, group):
    """Name of a device's supply source: its instance name, or with group its model and other nodes.

    group is for an extracted cell, whose fingers and wires carry numbers:
    the fingers of one device share a model and nodes, so they share a label.
    """
    if not group:
        return words[0].lower()
    model = "c" if words[0][0] in "cC" else "r" if words[0][0] in "rR" else \
        next(w for w in words if w.lower().startswith("sky130_fd_pr__")).lower().removeprefix("sky130_fd_pr__")
    others = sorted({n.lower() for n in nodes if n.lower() != "vdd"}) or ["vdd"]
    return re.sub(r"[^a-z0-9_]", "_", "__".join([model] + others))


def split_cell(lines, cell, name, group=False):
    """Copy of a cell, named name, with each device's vdd terminals on a source of its own.

    Every terminal on vdd moves, the body included (a pfet's n-well, a
    resistor's or capacitor's end, a wire's capacitance). The source
    v_LABEL sits inside the copy at {vdd} from vss, ac 1. Returns the lines
    and the labels in order.
    """
    out = []
    added = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if words[1].lower() != cell.lower():
                raise ValueError(f"expected subcircuit {cell}, found {words[1]}")
            out.append(" ".join([".subckt", name] + words[2:]))
            continue
        device = words[0][0] in "cCrR" or (words[0][0] in "xX" and
                                            any(w.lower().startswith("sky130_fd_pr__") for w in words))
        if device and words[0].lower() != ".ends":
            nodes = device_nodes(words)
            if "vdd" in (w.lower() for w in nodes):
                tag = label(words, nodes, group)
                quiet = f"vdd__{tag}"
                words[1:1 + len(nodes)] = [quiet if w.lower() == "vdd" else w for w in nodes]
                out.append(" ".join(words))
                if tag not in added:
                    out.append(f"v_{tag} {quiet} vss dc {{vdd}} ac 1")
                    added.append(tag)
                continue
        out.append(line)
    if not added:
        raise ValueError(f"{cell}: no device on vdd")
    return out, added


def load_cells(extracted=None):
    """Each cell's lines from circuit/, the conveyor from an extracted netlist if given."""
    cells = {cell: netlist.subckt(open(f"circuit/{cell}.spice").read(), cell) for cell in offset_rank.CELLS}
    if extracted:
        cells["ccii"] = netlist.subckt(open(extracted).read(), "ccii")
    return cells


def circuit(extracted=None):
    """Split cells, the top with each block on its copy, and the sources by block."""
    cells = load_cells(extracted)
    top = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    split = {netlist.instance_words(top, instance)[-1].lower() for instance in BLOCKS}
    copies = []
    sources = {}
    for instance, block in BLOCKS.items():
        words = netlist.instance_words(top, instance)
        cell = words[-1].lower()
        lines, moved = split_cell(cells[cell], cell, f"{cell}__{instance}", group=bool(extracted) and cell == "ccii")
        copies += lines
        top = netlist.reroute_instance(top, instance, f"{cell}__{instance}")
        sources[block] = [offset_rank.step_source(f"xdut.{instance}", device) for device in moved]
    plain = [line for cell in offset_rank.CELLS if cell not in split for line in cells[cell]]
    sources["sampler"] = [SAMPLER]
    sources["trim"] = [TRIM]
    return plain + copies, top, sources


def fixture():
    """The psrr bench's fixture, with the sampler and the trim pins on supplies of their own."""
    lines = []
    for line in netlist.filter_fixture(CODE):
        words = line.split()
        if words[0] == "Vdd":
            line = "Vdd vdd 0 dc {vdd} ac 1"
        elif words[0].startswith("Et"):
            line = " ".join(words[:3] + ["vdd_trim"] + words[4:])
        elif words[0] == "Xadc":
            line = line.replace(" vdd ", " vdd_adc ")
        lines.append(line)
    return lines + [f"{SAMPLER} vdd_adc 0 dc {{vdd}} ac 1", f"{TRIM} vdd_trim 0 dc {{vdd}} ac 1"]


def probe(case, node="v(hp) - v(hn)"):
    """Control lines: the held ripple (or node) at each frequency, printed as one case line each."""
    lines = []
    for n, freq in enumerate(FREQS):
        lines += [f"ac lin 1 {freq:g} {freq:g}", f"let h = {node}",
                  "let hr = real(h)", "let hi = imag(h)", f'echo "case {case} {n} $&hr $&hi" >> {RESULTS}']
    return lines


def deck(model_lines, cases, extracted=None):
    """Split filter; one ac pair per case with that case's sources at acmag 0."""
    cells, top, _ = circuit(extracted)
    sampler = open("benches/lib/adc_sampler.spice").read()
    text = ["supply rejection ranking", *model_lines, *cells, *top, sampler, *fixture()]
    text += [".control", "set numdgt=12", *probe("full")]
    for case, quiet in cases.items():
        text += [f"alter {source} acmag = 0" for source in quiet]
        text += probe(case)
        text += [f"alter {source} acmag = 1" for source in quiet]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def reference_deck(model_lines, extracted=None):
    """The unsplit filter on the psrr bench's fixture, to check the split.

    It also reads the ripple on vcm, and the held ripple from a source in
    series with the buffer's output alone (the filter's response to vcm).
    """
    cells = [line for lines in load_cells(extracted).values() for line in lines]
    top = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    top = netlist.reroute_instance(top, "Xbuf", "vcm_buf", nodes={1: "vcm_b", 2: "vcm_b"})
    top.insert(-1, "Vvcm_inj vcm vcm_b dc 0 ac 0")
    sampler = open("benches/lib/adc_sampler.spice").read()
    lines = [line.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 dc {vdd} ac 1") for line in netlist.filter_fixture(CODE)]
    text = ["supply rejection, unsplit", *model_lines, *cells, *top, sampler, *lines]
    text += [".control", "set numdgt=12", *probe("unsplit"), *probe("vcm", "v(vcm)"),
             "alter vdd acmag = 0", "alter v.xdut.vvcm_inj acmag = 1", *probe("from_vcm")]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def cases_of(sources, devices=True):
    """Cases in order: every block, then every device (unless devices is False), then all quiet."""
    cases = {f"block:{block}": quiet for block, quiet in sources.items()}
    for block, quiet in sources.items():
        if devices and len(quiet) > 1:
            cases.update({f"device:{block}:{source.split('.')[-1].removeprefix('v_')}": [source]
                          for source in quiet})
    cases["all"] = [source for quiet in sources.values() for source in quiet]
    return cases


def parse(stdout, names):
    """Held ripple of each case at each frequency, {case: (h1, h2)} as complex numbers.

    Raises on a case or frequency missing, a number that does not read, or
    a case printed twice at one frequency.
    """
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "case":
            continue
        if len(words) != 5:
            raise ValueError(f"garbled line: {line.strip()}")
        try:
            index = int(words[2])
            value = complex(float(words[3]), float(words[4]))
        except ValueError:
            raise ValueError(f"garbled line: {line.strip()}") from None
        if not 0 <= index < len(FREQS) or (words[1], index) in found:
            raise ValueError(f"garbled line: {line.strip()}")
        if not all(math.isfinite(part) for part in (value.real, value.imag)):
            raise ValueError(f"not a number: {line.strip()}")
        found[(words[1], index)] = value
    missing = [f"{name} at {FREQS[n] / 1e6:g} MHz" for name in names for n in range(len(FREQS))
               if (name, n) not in found]
    if missing:
        raise ValueError(f"no ripple for {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    return {name: tuple(found[(name, n)] for n in range(len(FREQS))) for name in names}


def db(value):
    return 20 * math.log10(abs(value)) if abs(value) > 0 else -math.inf


def rank(results, prefix, sort=0):
    """Rows of (name, quiet dB, change dB, own part dB) at each frequency, largest fall first.

    quiet: the held ripple with the case's sources ripple-free; change:
    against the full ripple; own part: what those sources alone bring.
    sort: index of the frequency that orders the rows.
    """
    full = results["full"]
    rows = []
    for name, values in results.items():
        if not name.startswith(prefix):
            continue
        figures = [(db(values[n]), db(values[n]) - db(full[n]), db(full[n] - values[n])) for n in range(len(FREQS))]
        rows.append((name.removeprefix(prefix), figures))
    rows.sort(key=lambda row: (row[1][sort][1], row[0]))
    return rows


def table(rows, heading, top=None):
    lines = [f"| {heading} | 1 MHz quiet, dB | change, dB | own part, dB | 9.9 MHz quiet, dB | change, dB | own part, dB |",
             "|---|---|---|---|---|---|---|"]
    for name, figures in rows[:top]:
        cells = [f"{quiet:.1f} | {change:+.2f} | {own:.1f}" for quiet, change, own in figures]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def report(results, where, view, top):
    full, unsplit, quiet = results["full"], results["unsplit"], results["all"]
    vcm, from_vcm = results["vcm"], results["from_vcm"]
    out = [f"Held ripple v(hp) - v(hn) at {where}, {view}: {db(full[0]):.2f} dB at 1 MHz, "
           f"{db(full[1]):.2f} dB at 9.9 MHz (psrr {-db(full[0]):.1f} / {-db(full[1]):.1f} dB); "
           f"unsplit {db(unsplit[0]):.2f} / {db(unsplit[1]):.2f} dB; "
           f"every source quiet {db(quiet[0]):.1f} / {db(quiet[1]):.1f} dB.", "",
           f"vcm carries {db(vcm[0]):.1f} / {db(vcm[1]):.1f} dB of the ripple, {db(vcm[0] - 0.5):.1f} / "
           f"{db(vcm[1] - 0.5):.1f} dB away from vdd/2; the held reading takes {db(from_vcm[0]):.1f} / "
           f"{db(from_vcm[1]):.1f} dB of a ripple on vcm alone (a source in series with the buffer's output).", "",
           "Each block's vdd connection quiet (ranked at 1 MHz):", "",
           table(rank(results, "block:"), "Block"),
           f"Each device's vdd connection quiet, ranked at 1 MHz (top {top}):", "",
           table(rank(results, "device:"), "Device", top),
           f"Ranked at 9.9 MHz (top {top}):", "",
           table(rank(results, "device:", sort=1), "Device", top)]
    if not any(name.startswith("device:") for name in results):
        out = out[:-6]
    return "\n".join(out)


def check(results):
    """The split must read as the unsplit filter, and quiet every path."""
    for n, freq in enumerate(FREQS):
        if abs(db(results["full"][n]) - db(results["unsplit"][n])) > 0.05:
            raise ValueError(f"split and unsplit filters differ at {freq / 1e6:g} MHz")
        if db(results["all"][n]) > db(results["full"][n]) - 60:
            raise ValueError(f"ripple left with every source quiet at {freq / 1e6:g} MHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--top", type=int, default=15)
    parser.add_argument("--out", default="build/psrr_rank")
    parser.add_argument("--blocks", action="store_true", help="blocks only, no device cases")
    parser.add_argument("--extracted", help="netlist holding the extracted ccii subcircuit "
                        "(a signoff run folder's cells.spice); its devices are grouped by model and nodes")
    args = parser.parse_args()

    entry = offset_rank.corner(args.corner)
    temp = entry["temp"] if args.temp is None else args.temp
    vdd = entry["vdd"]
    models = offset_rank.models(entry, temp, vdd)
    _, _, sources = circuit(args.extracted)
    cases = cases_of(sources, devices=not args.blocks)
    folder = os.path.abspath(os.path.join(args.out, f"{args.corner}_{temp:g}"))
    stdout = ""
    print(f"psrr_rank: {len(cases)} cases at {args.corner}, {vdd:g} V, {temp:g} C in {folder}",
          file=sys.stderr, flush=True)
    try:
        for name, text in (("split", deck(models, cases, args.extracted)),
                           ("unsplit", reference_deck(models, args.extracted))):
            work = os.path.join(folder, name)
            os.makedirs(work, exist_ok=True)
            with open(os.path.join(work, ".spiceinit"), "w") as handle:
                handle.write(offset_rank.SPICEINIT)
            os.environ["SPICE_USERINIT_DIR"] = work
            if os.path.exists(os.path.join(work, RESULTS)):
                os.remove(os.path.join(work, RESULTS))
            spice.run(folder, name, text)
            stdout += open(os.path.join(work, RESULTS)).read()
        results = parse(stdout, ["full", "unsplit", "vcm", "from_vcm", *cases])
        check(results)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"psrr_rank: {error}")
    view = "conveyor extracted" if args.extracted else "schematic"
    print(report(results, f"{args.corner}, {vdd:g} V, {temp:g} C", view, args.top), end="")


if __name__ == "__main__":
    main()
