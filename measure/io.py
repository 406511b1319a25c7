"""Reading the tables that the benches write with wrdata, the figures they print, and signoff's run environment."""
import os
import re
import sys

import numpy as np


def read_table(path, columns):
    """A wrdata file as an array of the given number of columns.

    A missing file, a line that is not numbers, a ragged row or a value that is
    not finite raises, so a broken run is never read as a figure.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            if len(values) != columns:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    table = np.array(rows, dtype=float)
    if table.size == 0:
        raise ValueError(f"{path}: no rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table


def printed_figures(text):
    """Figures that a bench printed as name = number, by name."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def figure(name, value, unit_scale=1.0):
    """Print one figure in the form the sign-off reads."""
    value = float(value) * unit_scale
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
    return value


def command_bench(tool):
    """A command bench's run folder, the kit's header and the cells' netlist, from signoff's environment.

    Outside signoff the variables are missing and the bench stops with a message, never a figure.
    """
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"{tool}: {missing} is not set; run through signoff")
    with open(netlist_path) as handle:
        return folder, header, handle.read()
