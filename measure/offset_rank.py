"""Offset share of each device in the filter."""
import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib

from measure import netlist

CELLS = ["ccii", "cap_pair", "bias", "vcm_buf"]
LIMITS = "signoff/aaf.limits.toml"
STEP = 1e-3
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# threshold mismatch of the simulated models, V*um
AVT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}

# res_high_po body and head mismatch, head resistance
RES_BODY = 2.06e-2
RES_HEAD = 6.3e-2
RES_HEAD_OHM = 345.8312


def corner(name):
    with open(LIMITS, "rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == name:
                return entry
    raise SystemExit(f"offset_rank: no corner {name} in {LIMITS}")


def models(entry, temp, vdd):
    """Model lines of one corner, mismatch off."""
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    if res != "nom" or cap != "nom":
        files += [f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {os.path.join(kit, name)}" for name in files]
    return lines + [f".temp {temp}", f".param vdd={vdd}"]


def parameter(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    raise ValueError(f"{words[0]} has no {key}")


def probed(lines):
    """Subcircuit lines with a zero source on every fet gate and at both ends of every resistor.

    A fet's v_NAME shifts its gate. A resistor's v_NAME, at its second end,
    stands for a change of its value, and vr_NAME gives its first end a node
    of its own. Returns the lines and, for each device, a dictionary.
    """
    out = []
    devices = []
    for line in lines:
        words = line.split()
        found = [w for w in words if w.startswith("sky130_fd_pr__")]
        if not words or words[0][0] not in "xX" or not found:
            out.append(line)
            continue
        model = found[0][len("sky130_fd_pr__"):]
        name = words[0].lower()
        device = {"name": name, "model": model}
        if "fet" in model:
            gate = words[2]
            words[2] = f"{gate}__{name}"
            out += [" ".join(words), f"v_{name} {gate}__{name} {gate} dc 0"]
            device["kind"] = "fet"
        elif model == "res_high_po":
            first, second = words[1], words[2]
            words[1], words[2] = f"{first}__{name}", f"{second}__{name}"
            out += [" ".join(words), f"vr_{name} {first} {first}__{name} dc 0",
                    f"v_{name} {second}__{name} {second} dc 0"]
            device.update(kind="res", ends=(words[1].lower(), words[2].lower()))
        else:
            out.append(line)
            continue
        device.update(w=parameter(words, "w"), l=parameter(words, "l"))
        devices.append(device)
    return out, devices


def sigma_vth(model, w, l):
    """Threshold sigma as the kit's continuous models draw it."""
    sigma = AVT[model] / math.sqrt(w * l)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def sigma_res(w, l, ohm):
    """Relative sigma of one res_high_po of the given total resistance."""
    head = RES_HEAD_OHM / (w + 0.1558)
    return math.hypot(RES_BODY / math.sqrt(w * l), RES_HEAD / math.sqrt(w) * head / ohm)


def step_source(prefix, name):
    """ngspice's name of a device's step source below an instance path."""
    return ".".join(["v"] + prefix.split(".") + [f"v_{name}"])


def circuit():
    """Probed cells and top, and every device instance as path -> device."""
    cells = []
    kinds = {}
    for cell in CELLS:
        lines, kinds[cell] = probed(netlist.subckt(open(f"circuit/{cell}.spice").read(), cell))
        cells += lines
    top_lines = netlist.subckt(open("circuit/aaf.spice").read(), "aaf")
    top, kinds["aaf"] = probed(top_lines)

    # every instance of every cell, below the bench's xdut
    prefixes = [("aaf", "xdut")]
    for line in top_lines:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() in CELLS:
            prefixes.append((words[-1].lower(), f"xdut.{words[0].lower()}"))
    devices = {}
    for cell, prefix in prefixes:
        for device in kinds[cell]:
            devices[f"{prefix}.{device['name']}"] = dict(device, prefix=prefix)
    return cells, top, devices


def deck(model_lines, cells, top, devices, code):
    """The filter at DC, input at vcm through 1 kOhm as on the ac bench, one op per step."""
    sampler = open("benches/lib/adc_sampler.spice").read()
    text = ["offset ranking, operating points", *model_lines, *cells, *top, sampler]
    text += netlist.filter_fixture(code)
    text += [".control", "set numdgt=12",
             "op", "let base = v(out) - v(vcm)", 'echo "base $&base"']

    # resistor voltages at the operating point
    for path, device in devices.items():
        if device["kind"] == "res":
            first, second = (f"{device['prefix']}.{end}" for end in device["ends"])
            text += [f"let vr = v({first}) - v({second})",
                     f"let ir = i({step_source(device['prefix'], device['name'])})",
                     f'echo "res {path} $&vr $&ir"']
    text.append("destroy all")

    # one step at a time
    for path, device in devices.items():
        name = step_source(device["prefix"], device["name"])
        text += [f"alter {name} dc = {STEP}", "op", "let shift = v(out) - v(vcm)",
                 f'echo "step {path} $&shift"', f"alter {name} dc = 0", "destroy all"]
    return "\n".join(text + [".endc", ".end"]) + "\n"


def parse(stdout, devices):
    """Rows of (path, device, sensitivity, share in V), largest share first."""
    base = None
    res = {}
    steps = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "base":
            base = float(words[1])
        elif len(words) == 4 and words[0] == "res":
            res[words[1]] = (float(words[2]), float(words[3]))
        elif len(words) == 3 and words[0] == "step":
            steps[words[1]] = float(words[2])
    if base is None or len(steps) != len(devices):
        raise ValueError(f"read {len(steps)} of {len(devices)} steps")
    rows = []
    for path, device in devices.items():
        gain = (steps[path] - base) / STEP
        if device["kind"] == "fet":
            sigma = sigma_vth(device["model"], device["w"], device["l"])
        else:
            volts, amps = res[path]
            ohm = abs(volts / amps) if abs(amps) > 1e-15 else float("inf")
            sigma = abs(volts) * sigma_res(device["w"], device["l"], ohm) if math.isfinite(ohm) else 0.0
            device = dict(device, ohm=ohm, volts=volts)
        rows.append((path, device, gain, sigma, abs(gain) * sigma))
    rows.sort(key=lambda row: -row[4])
    return base, rows


def table(base, rows, where, top):
    total = math.sqrt(sum(row[4] ** 2 for row in rows))
    lines = [f"Output offset at {where} without mismatch: {1e3 * base:.2f} mV. "
             f"RSS of every share: {1e3 * total:.2f} mV (3 sigma {3e3 * total:.1f} mV).", "",
             "| Rank | Device | Model, size | Sigma | Gain to out | Share, mV | Of RSS |",
             "|---|---|---|---|---|---|---|"]
    for rank, (path, device, gain, sigma, share) in enumerate(rows[:top], 1):
        size = f"{device['model']} {device['w']:g}/{device['l']:g}"
        spread = f"{1e3 * sigma:.3f} mV" if device["kind"] == "fet" else f"{1e3 * sigma:.3f} mV series"
        lines.append(f"| {rank} | {path.removeprefix('xdut.')} | {size} | {spread} | {gain:+.3f} "
                     f"| {1e3 * share:.3f} | {100 * (share / total) ** 2:.1f} % |")
    return "\n".join(lines) + "\n", total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--top", type=int, default=25)
    args = parser.parse_args()

    entry = corner(args.corner)
    temp = entry["temp"] if args.temp is None else args.temp
    vdd = entry["vdd"] if args.vdd is None else args.vdd
    cells, top, devices = circuit()
    text = deck(models(entry, temp, vdd), cells, top, devices, args.code)
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "rank.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        print(f"offset_rank: {len(devices)} steps at {args.corner}, {vdd:g} V, {temp:g} C", file=sys.stderr, flush=True)
        run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    try:
        if run.returncode != 0:
            raise ValueError(f"ngspice exit {run.returncode}")
        base, rows = parse(run.stdout, devices)
    except ValueError as error:
        sys.exit(f"offset_rank: {error}\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    text, total = table(base, rows, f"{args.corner}, {vdd:g} V, {temp:g} C", args.top)
    print(text, end="")


if __name__ == "__main__":
    main()
