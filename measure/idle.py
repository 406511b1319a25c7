"""Supply current of the filter and of each block, from a transient (command bench)."""
import os
import re
import subprocess
import sys

from measure import io, netlist

BLOCKS = {"Xbias": "bias", "Xbuf": "vcm_buf", "Xc1": "ccii1", "Xc2": "ccii2", "Xc3": "ccii3"}


def split_top(top):
    """The top cell with each block's vdd pin on a net of its own, added to the ports."""
    lines = netlist.subckt(top, "aaf")
    ports = []
    for instance, block in BLOCKS.items():
        words = netlist.instance_words(lines, instance)
        nodes = words[1:-1]
        if nodes.count("vdd") != 1:
            raise ValueError(f"{instance}: expected one vdd pin, found {nodes.count('vdd')}")
        ports.append(f"vdd_{block}")
        lines = netlist.reroute_instance(lines, instance, words[-1], nodes={nodes.index("vdd"): ports[-1]})
    lines[0] = lines[0].replace(" aaf ", " aaf_split ", 1) + " " + " ".join(ports)
    return "\n".join(lines) + "\n", ports


def deck(header, cells, top, sampler):
    split, ports = split_top(top)
    text = ["aaf supply current by block", f".include {header}", cells, sampler, split]
    text += netlist.filter_fixture(13, "aaf_split", ports)
    text += [f"Vi_{port} vdd {port} 0" for port in ports]
    text += [".control", "tran 2n 10u 0 5n", "meas tran i_total avg i(vdd) from=5u to=10u"]
    text += [f"meas tran i_{port} avg i(vi_{port}) from=5u to=10u" for port in ports]
    text.append("echo \"figure idd = $&i_total\"")
    text += [f"echo \"figure {port} = $&i_{port}\"" for port in ports]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n", ports


def read_figures(log_path, names):
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = re.match(r"figure (\S+) = (\S+)", line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"idle: no value for {', '.join(missing)} in {log_path}")
    return found


def main():
    folder, header, cells = io.command_bench("idle")
    top = open("circuit/aaf.spice").read()
    sampler = open("benches/lib/adc_sampler.spice").read()
    text, ports = deck(header, cells, top, sampler)
    path = os.path.join(folder, "idle.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print("idle: running ngspice, 10 us with the sampler clocked", flush=True)
    log_path = os.path.join(folder, "idle.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"idle: ngspice failed, see {log_path}")
    values = read_figures(log_path, ["idd"] + ports)
    total = -values["idd"]
    parts = sum(values[port] for port in ports)
    print(f"idle: blocks add up to {parts * 1e6:.2f} uA of {total * 1e6:.2f} uA", flush=True)
    io.figure("idd_ua", total, 1e6)
    for port in ports:
        io.figure(f"idd_{port[4:]}_ua", values[port], 1e6)


if __name__ == "__main__":
    main()
