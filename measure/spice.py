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


def run(folder, name, text, first=()):
    """Write name.sp in its own folder and run it; raises when ngspice fails.

    first: control lines that must run before the circuit is read (pre_osdi).
    ngspice takes its settings (one thread, the kit's behaviour) from the
    init file that signoff names in SPICE_USERINIT_DIR, so none is written here.
    """
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    if first:
        title, _, body = text.partition("\n")
        text = "\n".join([title, ".control", *first, ".endc", body])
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
    return work
