"""Phase margins of the filter's loops by double injection (command bench)."""
import os
import subprocess
import sys

from measure import io, loop, netlist

LOOPS = {
    "buffer": "vcm follower wire, at the buffer's inverting input",
    "ccii1": "first conveyor's follower loop, at fb",
    "ccii2": "second conveyor's follower loop, at fb",
    "ccii3": "output conveyor's follower loop, at fb",
    "servo": "level-shift servo, at the OTA input d_r",
}
CONDITIONS = [("track", 1, 0), ("track", 1, 31), ("hold", 0, 0), ("hold", 0, 31)]


def driving(name):
    """Top-level net on the driving side of a loop's probe."""
    return "vcm" if name == "buffer" else f"pa_{name}"


def probed_top(top, cells):
    """The top cell with a probe pair on every loop, and the opened cell copies."""
    ccii = netlist.subckt(cells, "ccii")
    bias = netlist.subckt(cells, "bias")
    extra = netlist.open_gates(ccii, "ccii_open", "fb", ["fb", "fb_open"])
    extra += netlist.open_gates(bias, "bias_open", "d_r", ["d_r", "d_r_open"])
    lines = netlist.subckt(top, "aaf")
    ports = ["pb_buffer"]
    for name in LOOPS:
        if name != "buffer":
            ports += [f"pa_{name}", f"pb_{name}"]
    lines[0] = lines[0].replace(" aaf ", " aaf_open ", 1) + " " + " ".join(ports)
    lines = netlist.reroute_instance(lines, "Xbias", "bias_open", ["pa_servo", "pb_servo"])
    lines = netlist.reroute_instance(lines, "Xbuf", "vcm_buf", nodes={1: "pb_buffer"})
    for n in (1, 2, 3):
        lines = netlist.reroute_instance(lines, f"Xc{n}", "ccii_open", [f"pa_ccii{n}", f"pb_ccii{n}"])
    return "\n".join(extra + lines) + "\n", ports


def deck(header, cells, top, sampler, track, code):
    opened, ports = probed_top(top, cells)
    text = [f"stability probes, sampler track={track}, code {code}",
            f".include {header}", cells, sampler, opened]
    text += netlist.filter_fixture(code, "aaf_open", ports, sampler_args=f"track={track}")
    for name in LOOPS:
        text.append(f"Vp_{name} pb_{name} {driving(name)} dc 0 ac 0")
        text.append(f"Ip_{name} 0 {driving(name)} dc 0 ac 0")
    text.append(".control")
    for name in LOOPS:
        text += [f"alter vp_{name} acmag=1", "ac dec 20 1k 2g",
                 "set wr_singlescale",
                 f"wrdata v_{name} v({driving(name)}) v(pb_{name})", "destroy",
                 f"alter vp_{name} acmag=0", f"alter ip_{name} acmag=1", "ac dec 20 1k 2g",
                 f"wrdata i_{name} -i(vp_{name})", "destroy", f"alter ip_{name} acmag=0"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def margins(folder):
    out = {}
    for name in LOOPS:
        v = io.read_table(os.path.join(folder, f"v_{name}"), 5)
        i = io.read_table(os.path.join(folder, f"i_{name}"), 3)
        if v.shape[0] != i.shape[0]:
            raise ValueError(f"{name}: the two probe runs differ in length")
        gain = loop.return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 3] + 1j * v[:, 4], i[:, 1] + 1j * i[:, 2], 1.0)
        out[name] = loop.phase_margin(v[:, 0], gain)
    return out


def main():
    folder, header, cells = io.command_bench("stability")
    top = open("circuit/aaf.spice").read()
    sampler = open("benches/lib/adc_sampler.spice").read()
    worst = {"buffer": [], "conveyor": [], "servo": []}
    for phase, track, code in CONDITIONS:
        tag = f"{phase}_c{code}"
        work = os.path.join(folder, tag)
        os.makedirs(work, exist_ok=True)
        path = os.path.join(work, "probe.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, cells, top, sampler, track, code))
        print(f"stability: {tag}: running ngspice", flush=True)
        with open(os.path.join(work, "probe.log"), "w") as log:
            run = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            sys.exit(f"stability: ngspice failed for {tag}, see {work}/probe.log")
        for name, (pm, fc) in margins(work).items():
            print(f"stability: {tag}: {name} phase margin {pm:.1f} deg at {fc / 1e6:.3g} MHz", flush=True)
            group = "conveyor" if name.startswith("ccii") else name
            worst[group].append(pm)
    io.figure("pm_buffer_deg", min(worst["buffer"]))
    io.figure("pm_conveyor_deg", min(worst["conveyor"]))
    io.figure("pm_servo_deg", min(worst["servo"]))


if __name__ == "__main__":
    main()
