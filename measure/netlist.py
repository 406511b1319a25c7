"""Small edits of SPICE subcircuits for loop probes."""
import re


def subckt(text, name):
    """Lines of one subcircuit, from .subckt to .ends, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:i + 1]
    raise ValueError(f"no subcircuit {name}")


def open_gates(lines, name, net, ports):
    """Copy of a subcircuit named name whose MOS gates on net move to net_open.

    The two probe nets are added to the ports, driving side first. Raises if
    no gate sat on the net, so a renamed net cannot pass unprobed.
    """
    out = []
    moved = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name] + words[2:] + ports))
            continue
        if words[0][0] in "xX" and len(words) > 5 and "fet" in words[5] and words[2] == net:
            words[2] = ports[1]
            moved += 1
        out.append(" ".join(words))
    if moved == 0:
        raise ValueError(f"no gate on net {net}")
    return out


def instance_words(lines, instance):
    """Words of one instance line; raises if it is not there."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            return words
    raise ValueError(f"no instance {instance}")


def reroute_instance(lines, instance, cell, extra=(), nodes=None):
    """Lines with one instance moved to another cell, its nodes kept.

    extra nets are appended to the instance's nodes, and nodes maps a node
    position to a new net. Raises if the instance is not there.
    """
    words = instance_words(lines, instance)
    connections = words[1:-1]
    for position, net in (nodes or {}).items():
        connections[position] = net
    new_line = " ".join([words[0]] + connections + list(extra) + [cell])
    return replace_instance(lines, instance, new_line)


def replace_instance(lines, instance, new_line):
    """Lines with one instance line replaced; raises if it is not there."""
    out = []
    found = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            out.append(new_line)
            found = True
        else:
            out.append(line)
    if not found:
        raise ValueError(f"no instance {instance}")
    return out


def trim_bits(code):
    """Levels of the trim pins t0..t4 for a code (t4 the MSB)."""
    return [(code >> n) & 1 for n in range(5)]


def filter_fixture(code, cell="aaf", ports=(), source_ac=False, sampler_args=""):
    """Bench lines around the top cell: supply, 1 kOhm source at vcm, trim pins, ADC sampler."""
    bits = trim_bits(code)
    lines = ["Vdd vdd 0 {vdd}", "Vsig sp vcm dc 0" + (" ac 1" if source_ac else ""), "Rsrc sp in 1k"]
    lines += [f"Et{n} t{n} 0 vdd 0 {b}" for n, b in enumerate(bits)]
    lines.append(" ".join(["Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0", *ports, cell]))
    lines.append(" ".join(["Xadc out vcm_adc hp hn vdd 0 adc_sampler", sampler_args]).rstrip())
    return lines
