"""Decks that command benches write and run through ngspice."""
import os
import re
import subprocess


def inline_includes(text, root="."):
    """Deck text with each .include of a project file replaced by that file."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            with open(os.path.join(root, words[1])) as handle:
                out.append(handle.read().rstrip("\n"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def with_header(deck, header, cells):
    """A project deck made whole: its title, the corner's header, the cells, its body."""
    title, _, body = deck.partition("\n")
    return f"{title}\n.include {header}\n{cells}\n{inline_includes(body)}"


def without_control(text):
    """Deck text with its .control blocks taken out: the circuit alone."""
    out, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            out.append(line)
    return "\n".join(out) + "\n"


def before_control(text, lines):
    """Deck text with lines put in before its first .control block, or before .end."""
    body = text.splitlines()
    words = [line.strip().lower() for line in body]
    at = words.index(".control") if ".control" in words else words.index(".end")
    return "\n".join(body[:at] + list(lines) + body[at:]) + "\n"


def nodesets(path):
    """The .nodeset lines of a file that ngspice's wrnodev wrote, one .ic line a node; raises on any other line."""
    out = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("*"):
                continue
            m = re.match(r"^\.ic (v\([^)]+\)) = (\S+)$", line.strip())
            if not m:
                raise ValueError(f"{path}:{number}: not a node voltage: {line.strip()[:60]}")
            out.append(f".nodeset {m.group(1)}={float(m.group(2)):.9g}")
    if not out:
        raise ValueError(f"{path}: no node voltages")
    return out


def operating_point(work, name, text, temp):
    """The circuit of a deck solved once at temp (C), its node voltages returned as .nodeset lines.

    The filter's operating point takes ngspice's dynamic gmin stepping from its
    start (about 430 iterations, 2 to 3 s), and each ac analysis starts one, so
    a trim search of 32 codes spent most of its time there. From its own
    solution as a nodeset an operating point takes a few iterations, at any
    code. A nodeset only starts Newton's iteration: each analysis still
    converges on the circuit's own equations.
    """
    table = f"{name}.ic"
    control = [".control", f"option temp={temp:g}", "op", f"wrnodev {table}", ".endc"]
    _ngspice(work, name, before_control(without_control(text), control))
    return nodesets(os.path.join(work, table))


def run(folder, name, text, first=(), settle_at=None):
    """Write name.sp in its own folder and run it; raises when ngspice fails.

    first: control lines that must run before the circuit is read (pre_osdi).
    settle_at: a temperature (C) at which the circuit is solved once first
    (name_op.sp), the deck then running from that operating point
    (operating_point), for decks that start many analyses.
    ngspice takes its settings (one thread, the kit's behaviour) from the
    init file that signoff names in SPICE_USERINIT_DIR, so none is written here.
    """
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    if settle_at is not None:
        text = before_control(text, operating_point(work, f"{name}_op", text, settle_at))
    if first:
        title, _, body = text.partition("\n")
        text = "\n".join([title, ".control", *first, ".endc", body])
    _ngspice(work, name, text)
    return work


def _ngspice(work, name, text):
    """name.sp written in work and run there in batch mode; raises when ngspice fails."""
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        failed = re.search(r"^(Error|.*fatal|.*singular matrix|.*Timestep too small)", handle.read(),
                           re.IGNORECASE | re.MULTILINE)
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
