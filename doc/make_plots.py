"""Datasheet plots."""
import argparse
import csv
import hashlib
import json
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import io, post_transient, response, spectrum, trim  # noqa: E402

CONFIG = "signoff/aaf.toml"
LIMITS = "signoff/aaf.limits.toml"
RUN = f"signoff run {CONFIG}"
SIGNOFF_DIR = "build/signoff/aaf"
SWEEP_DIR = "build/sweeps"
PLOT_DIR = "doc/plots"
# the drawn blocks' pictures, by make layout-png, and the names the captions give them
BLOCK_NAMES = {"ccii": "conveyor", "bias": "bias", "vcm_buf": "signal-ground buffer",
               "cap_pair": "capacitor pair"}
LAYOUT_PNGS = {cell: f"doc/{cell}_layout.png" for cell in BLOCK_NAMES}

CORNERS = ("tt", "slow", "fast")
TRIM_TEMP = 27
MC_CORNER = "slow"
HELD_CORNER = "slow"
STEP_CORNER = "tt"
MARKED_ROWS = ("f0_trimmed", "offset")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}

SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000
MAX_LAYOUT_PX = 1000

# printed figures carry six significant digits: half a unit of the sixth is at most 5e-6 of the value
PRINTED_RTOL = 5e-6


class InputError(Exception):
    """An input that a plot needs is missing or garbled."""


def _path(root, relative):
    return os.path.join(root, relative)


def _open_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None


def _agrees(a, b):
    return abs(a - b) <= PRINTED_RTOL * max(abs(a), abs(b)) + 1e-9


# readers of the sign-off run

def read_report(path):
    """report.json of a whole sign-off run, with its verdict."""
    try:
        report = json.loads(_open_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict) or not {"name", "verdict", "checks", "inputs"} <= report.keys():
        raise InputError(f"{path}: not a sign-off report (name, verdict, checks or inputs missing)")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise InputError(f"{path}: verdict {report['verdict']}, not that of a whole run")
    if not isinstance(report["inputs"], dict) or "spec" not in report["checks"]:
        raise InputError(f"{path}: no spec check or no input list")
    return report


def check_inputs(root, report):
    """Names of the run's source files that have changed since the run."""
    changed = []
    for relative, digest in sorted(report["inputs"].items()):
        if relative.startswith("build/"):
            continue
        try:
            with open(_path(root, relative), "rb") as handle:
                now = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(relative)
    return changed


def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    text = _open_text(path)
    lines = text.splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header {header}, expected row,where,value,unit,netlist")
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise InputError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"{path}:{number}: value is not finite")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def row_values(rows, name, path):
    """{where: value} of one row of values.csv; a row that is absent raises."""
    found = {}
    for row, where, value, _, _ in rows:
        if row == name:
            found.setdefault(where, []).append(value)
    if not found:
        raise InputError(f"{path}: no row {name}")
    return found


def run_folder(where):
    """Run folder of a values.csv place: 'tt temp=27' is tt_temp_27."""
    match = re.fullmatch(r"(\w+) temp=(-?\d+)", where)
    if not match:
        raise InputError(f"place {where!r} names no corner and temperature")
    return f"{match.group(1)}_temp_{match.group(2)}"


def read_figures(path):
    """Figures printed as 'name = number' in a run's log."""
    figures = {}
    for number, line in enumerate(_open_text(path).splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise InputError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise InputError(f"{path}: no figure {name}")
    return figures[name]


def read_sweep(folder, tag):
    """Every code's response written by the ac bench as ac_TAG_cN."""
    try:
        return trim.sweep(folder, tag)
    except OSError as error:
        raise InputError(f"{error.filename}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise InputError(str(error)) from None


def netlist_kind(folder):
    """Cells of a run that were extracted from layout, and those simulated from schematic."""
    path = os.path.join(folder, "cells.spice")
    extracted, schematic = [], []
    for line in _open_text(path).splitlines()[1:]:
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise InputError(f"{path}: names no cell")
    return extracted, schematic


def read_limits(path):
    """Corners by name, and the (min, max) of the rows that the plots mark."""
    try:
        limits = tomllib.loads(_open_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    for name in CORNERS:
        if name not in corners:
            raise InputError(f"{path}: no corner {name}")
    bounds = {}
    for spec in limits.get("spec", []):
        if spec.get("name") in MARKED_ROWS:
            if "min" not in spec or "max" not in spec:
                raise InputError(f"{path}: row {spec['name']} has no min and max")
            bounds[spec["name"]] = (float(spec["min"]), float(spec["max"]))
    for name in MARKED_ROWS:
        if name not in bounds:
            raise InputError(f"{path}: no row {name}")
    return corners, bounds


# readers of the model's sweeps

def read_held_spectrum(path):
    """Held spectrum: frequency_hz, magnitude_dbc."""
    table = _table(path, 2)
    if np.any(table[:, 0] < 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: frequency must be non-negative and rising")
    return table[:, 0], table[:, 1]


def read_step(path):
    """Step record: time_s, v_in_minus_vcm, v_out_minus_vcm."""
    table = _table(path, 3)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: time must be rising")
    return table[:, 0], table[:, 1], table[:, 2]


def _table(path, columns):
    try:
        table = io.read_table(path, columns)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise InputError(str(error)) from None
    if len(table) < 2:
        raise InputError(f"{path}: fewer than two rows")
    return table


# gathering the data of each plot

def describe_netlist(extracted, schematic):

    def listed(cells):
        words = [BLOCK_NAMES.get(cell, cell) for cell in cells]
        return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]

    parts = []
    if extracted:
        parts.append(f"the {listed(extracted)} from {'its' if len(extracted) == 1 else 'their'} extracted layout")
    if schematic:
        parts.append(f"the {listed(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return "Transistor level, with " + ", and ".join(parts) + "."


def corner_label(name, corner):
    words = [] if corner["process"] == name else [corner["process"]]
    words.append(f"{corner['vdd']:g} V")
    if "res" in corner:
        words.append(f"res and cap {corner['res']}" if corner.get("cap") == corner["res"] else
                     f"res {corner['res']}, cap {corner.get('cap', 'typical')}")
    return f"{name} ({', '.join(words)})"


def gather_trim(root, rows, values_path, corners):
    """Each corner's code sweep at 27 C, its chosen code and the run's own figures."""
    trimmed = row_values(rows, "f0_trimmed", values_path)
    untrimmed = row_values(rows, "f0_untrimmed", values_path)
    data = {}
    for name in CORNERS:
        where = f"{name} temp={TRIM_TEMP}"
        if where not in trimmed or where not in untrimmed:
            raise InputError(f"{values_path}: f0_trimmed or f0_untrimmed has no value at {where}")
        folder_name = run_folder(where)
        # the run folder holds the cells; the deck's own folder (ac/) its sweeps (measure/deck.py)
        folder = _path(root, f"{SIGNOFF_DIR}/spec/ac/{folder_name}")
        print(f"make_plots: reading the ac code sweep in {folder_name}/ac", flush=True)
        responses = read_sweep(os.path.join(folder, "ac"), str(TRIM_TEMP))
        code, f0 = trim.choose_code(responses)
        error = trim.error_pct(f0[code])
        nominal = trim.error_pct(f0[trim.NOMINAL_CODE])
        if not (_agrees(error, trimmed[where][0]) and _agrees(nominal, untrimmed[where][0])):
            raise InputError(f"{folder}: f0 error {error:.6g} % at code {code} and {nominal:.6g} % at code "
                             f"{trim.NOMINAL_CODE} disagree with values.csv ({trimmed[where][0]:.6g}, "
                             f"{untrimmed[where][0]:.6g}); the folder is not that run's")
        data[name] = {"folder": f"ac/{folder_name}/ac", "code": code, "f0": f0, "error": error,
                      "response": responses[code], "netlist": netlist_kind(folder),
                      "corner": corner_label(name, corners[name])}
    return data


def gather_mc(root, rows, values_path, corners):
    """Offset and f0 of every Monte Carlo sample, as each run printed them."""
    offset_rows = row_values(rows, "offset", values_path)
    yield_rows = row_values(rows, "mc_yield", values_path)
    if len(offset_rows) != 1 or len(yield_rows) != 1:
        raise InputError(f"{values_path}: offset or mc_yield is not one Monte Carlo run")
    (where, bounds), = offset_rows.items()
    match = re.fullmatch(rf"{MC_CORNER}, 3sigma of (\d+) samples", where)
    if not match or len(bounds) != 2:
        raise InputError(f"{values_path}: offset place {where!r} is not a 3 sigma run at {MC_CORNER}")
    count = int(match.group(1))
    (_, (yield_value,)), = yield_rows.items()

    base = _path(root, f"{SIGNOFF_DIR}/spec/mc")
    print(f"make_plots: reading {count} Monte Carlo samples in mc/{MC_CORNER}_sample_*", flush=True)
    samples = {"offset": [], "trimmed": [], "span": [], "code": [], "passed": []}
    for index in range(1, count + 1):
        # a command bench (measure/deck.py): the deck's figures and post_mc's, in the one log
        log = os.path.join(base, f"{MC_CORNER}_sample_{index}", "command.log")
        printed = read_figures(log)
        samples["offset"].append(figure(printed, "offset_mv", log))
        samples["trimmed"].append(figure(printed, "mc_f0_trim_error_pct", log))
        samples["span"].append(figure(printed, "mc_f0_error_pct", log))
        samples["passed"].append(figure(printed, "pass", log))
        code = re.search(r"^post_mc: code (\d+),", _open_text(log), re.M)
        if not code:
            raise InputError(f"{log}: no chosen code")
        samples["code"].append(int(code.group(1)))
    extracted = netlist_kind(os.path.join(base, f"{MC_CORNER}_sample_1"))
    samples = {key: np.array(value) for key, value in samples.items()}

    offset = samples["offset"]
    low, high = offset.mean() - 3 * offset.std(ddof=1), offset.mean() + 3 * offset.std(ddof=1)
    if not (_agrees(low, min(bounds)) and _agrees(high, max(bounds))):
        raise InputError(f"{base}: offset mean +/- 3 sigma {low:.6g} ... {high:.6g} mV disagrees with "
                         f"values.csv ({min(bounds):.6g} ... {max(bounds):.6g}); the folders are not that run's")
    if not _agrees(samples["passed"].mean(), yield_value):
        raise InputError(f"{base}: yield {samples['passed'].mean():.6g} disagrees with values.csv ({yield_value:.6g})")
    samples.update(count=count, three_sigma=(low, high), netlist=extracted,
                   corner=corner_label(MC_CORNER, corners[MC_CORNER]),
                   temp=_run_temp(os.path.join(base, f"{MC_CORNER}_sample_1", "header.spice")))
    return samples


def _run_temp(deck):
    match = re.search(r"^\.temp\s+(-?[\d.]+)", _open_text(deck), re.M)
    if not match:
        raise InputError(f"{deck}: no .temp line")
    return float(match.group(1))


def check_layout_png(path):
    """Width and height of the layout picture."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(24)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    if len(head) < 24 or head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise InputError(f"{path}: not a PNG")
    width, height = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    if width > MAX_LAYOUT_PX:
        raise InputError(f"{path}: {width} px wide, more than {MAX_LAYOUT_PX}; run `make layout-png`")
    return width, height


def gather_held(root, rows, values_path):
    """The transistor filter's held samples where the THD row reads its worst, and their spectrum."""
    thd = row_values(rows, "thd", values_path)
    where = max(thd, key=lambda place: max(thd[place]))
    worst = max(thd[where])
    folder_name = run_folder(where)
    relative = f"{SIGNOFF_DIR}/spec/transient/{folder_name}/transient/tran.dat"
    print(f"make_plots: reading the held samples in {relative}", flush=True)
    table = _table(_path(root, relative), 6)
    t, vin, vcm, out, hp, hn = table.T
    try:
        instants = post_transient.FIRST_READ + np.arange(post_transient.SAMPLES) / post_transient.FS
        held = spectrum.sample_at(t, hp - hn, instants)
        _, thd_db = spectrum.tone(held, post_transient.FS, post_transient.F_TONE)
        freq, dbc, free = spectrum.held_spectrum(held, post_transient.FS, post_transient.F_TONE)
    except ValueError as error:
        raise InputError(f"{relative}: {error}") from None
    if abs(thd_db - worst) > 1e-3:
        raise InputError(f"{relative}: THD {thd_db:.4f} dBc disagrees with values.csv ({worst:.4f}); "
                         f"the folder is not that run's")
    return {"where": where, "file": relative, "freq": freq, "dbc": dbc, "thd": thd_db, "free": free}


def model_inputs(root):
    """Files of the model plots, by plot."""
    return {
        "model_held_spectrum": _path(root, f"{SWEEP_DIR}/{HELD_CORNER}/held_spectrum.txt"),
        "model_step": _path(root, f"{SWEEP_DIR}/{STEP_CORNER}/step.txt"),
    }


# drawing

def _new_figure(rows=1, columns=1, **options):
    from matplotlib import pyplot

    return pyplot.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)


def _save(fig, root, name):
    from matplotlib import pyplot

    path = _path(root, f"{PLOT_DIR}/{name}")
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise RuntimeError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"make_plots: wrote {PLOT_DIR}/{name} ({size // 1000} kB)", flush=True)


def draw_response(root, data):
    from matplotlib.ticker import MultipleLocator

    fig, (magnitude, phase) = _new_figure(2, 1, sharex=True)
    for name in CORNERS:
        freq, h = data[name]["response"]
        label = f"{name}, code {data[name]['code']}"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(h)), color=COLOURS[name], label=label)
        phase.semilogx(freq, response.phase_deg(h), color=COLOURS[name])
    for axes in (magnitude, phase):
        axes.axvline(trim.F_TARGET, color="grey", linestyle=":", linewidth=1)
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.set_ylim(-60, 5)
    magnitude.legend(loc="lower left", fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.yaxis.set_major_locator(MultipleLocator(180))
    _save(fig, root, "filter_response.png")


def draw_trim(root, data, limit):
    fig, axes = _new_figure()
    low, high = (trim.F_TARGET * (1 + bound / 100) / 1e6 for bound in limit)
    axes.axhspan(low, high, color="0.88", label=f"2 MHz, {_band(limit, '%')}")
    axes.axhline(trim.F_TARGET / 1e6, color="grey", linewidth=1)
    for name in CORNERS:
        codes = np.array(sorted(data[name]["f0"]))
        f0 = np.array([data[name]["f0"][code] for code in codes]) / 1e6
        code = data[name]["code"]
        axes.plot(codes, f0, color=COLOURS[name], marker=".", markersize=4, linewidth=1,
                  label=f"{name}, chosen code {code}")
        axes.plot(code, data[name]["f0"][code] / 1e6, color=COLOURS[name], marker="o", markersize=9,
                  markerfacecolor="none")
    axes.set_xlabel("trim code")
    axes.set_ylabel("fitted pole frequency f0 (MHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    _save(fig, root, "f0_trim.png")


def _band(limit, unit):
    low, high = limit
    if low == -high:
        return f"+/-{high:g} {unit}"
    return f"{low:g} ... {high:g} {unit}"


def draw_mc(root, samples, bounds):
    fig, (offset_axes, f0_axes) = _new_figure(1, 2)
    offset = samples["offset"]
    offset_axes.hist(offset, bins=20, color="tab:blue", edgecolor="white", linewidth=0.5)
    offset_axes.axvline(offset.mean(), color="black", linewidth=1, label="mean")
    for index, edge in enumerate(samples["three_sigma"]):
        offset_axes.axvline(edge, color="black", linestyle="--", linewidth=1,
                            label="mean +/-3 sigma" if index == 0 else None)
    for index, edge in enumerate(bounds["offset"]):
        offset_axes.axvline(edge, color="tab:red", linestyle=":", linewidth=1,
                            label=f"{_band(bounds['offset'], 'mV')}, 3 sigma limit" if index == 0 else None)
    offset_axes.set_xlabel("output offset, out - vcm (mV)")
    offset_axes.set_ylabel("samples")
    offset_axes.legend(fontsize=7, loc="upper left")

    edges = np.histogram_bin_edges(np.concatenate([samples["trimmed"], samples["span"]]), bins=24)
    f0_axes.hist(samples["trimmed"], bins=edges, color="tab:green", alpha=0.8, label="27 C, own code")
    f0_axes.hist(samples["span"], bins=edges, histtype="step", color="black",
                 label=f"{samples['temp']:g} C, same code")
    for index, edge in enumerate(bounds["f0_trimmed"]):
        f0_axes.axvline(edge, color="tab:red", linestyle=":", linewidth=1,
                        label=f"{_band(bounds['f0_trimmed'], '%')}, limit at {TRIM_TEMP} C" if index == 0 else None)
    f0_axes.set_xlabel("f0 error after trim (%)")
    f0_axes.legend(fontsize=7, loc="upper left")
    for axes in (offset_axes, f0_axes):
        axes.grid(True, linewidth=0.3)
    _save(fig, root, "mc_offset_f0.png")


def draw_held_spectrum(root, freq, magnitude, name):
    fig, axes = _new_figure()
    axes.plot(freq / 1e6, magnitude, color="tab:blue", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("magnitude (dBc)")
    axes.grid(True, linewidth=0.3)
    _save(fig, root, name)


def draw_step(root, time, vin, vout):
    fig, axes = _new_figure()
    axes.plot(time * 1e6, 1e3 * vin, color="grey", linewidth=1, label="in - vcm")
    axes.plot(time * 1e6, 1e3 * vout, color="tab:blue", linewidth=1, label="held reading")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    _save(fig, root, "model_step.png")


# captions

def caption_trim_runs(data):
    folders = ", ".join(f"`{data[name]['folder']}`" for name in CORNERS)
    return f"`{RUN}`, bench ac, run folders {folders} under `{SIGNOFF_DIR}/spec/`"


def caption_netlist(data):
    kinds = {describe_netlist(*data[name]["netlist"]) for name in CORNERS}
    if len(kinds) != 1:
        raise InputError("the three ac runs simulated different netlists")
    return kinds.pop()


def captions_transistor(data, samples, layout_sizes, bounds):
    corners = "; ".join(f"{data[name]['corner']} at code {data[name]['code']}, "
                        f"f0 {data[name]['error']:+.2f} %" for name in CORNERS)
    netlist = caption_netlist(data)
    fit = f"{trim.FIT_BAND[0] / 1e3:g} kHz to {trim.FIT_BAND[1] / 1e6:g} MHz"
    offset = samples["offset"]
    low, high = samples["three_sigma"]
    span = samples["span"]
    trimmed = samples["trimmed"]
    mc_folder = f"`mc/{MC_CORNER}_sample_1` to `mc/{MC_CORNER}_sample_{samples['count']}`"
    return [
        ("filter_response.png",
         f"Magnitude and phase of the filter from its input pin (in - vcm, behind the 1 kOhm source) to "
         f"the ADC's sampling capacitors (hp - hn) at {TRIM_TEMP} C. Each corner is at the trim code chosen "
         f"at {TRIM_TEMP} C: {corners}. The dotted line is 2 MHz. {netlist} "
         f"From {caption_trim_runs(data)}."),
        ("f0_trim.png",
         f"f0, the lowest complex pole pair of {trim.FIT_ZEROS} zeros over {trim.FIT_POLES} poles fitted from "
         f"{fit}, against trim code at {TRIM_TEMP} C at tt, "
         f"slow and fast. The code that the trim search chooses is circled, and the 2 MHz target is shaded "
         f"with its {_band(bounds['f0_trimmed'], '%')} band. Codes chosen: "
         + ", ".join(f"{name} {data[name]['code']}" for name in CORNERS) + f". {netlist} "
         f"From {caption_trim_runs(data)}."),
        ("mc_offset_f0.png",
         f"Monte Carlo at {samples['corner']}, {samples['count']} samples with fixed seeds, at "
         f"{samples['temp']:g} C. Left: output offset (out - vcm, the input at vcm), mean "
         f"{offset.mean():+.2f} mV, mean +/-3 sigma {low:+.2f} ... {high:+.2f} mV (dashed), "
         f"against the specification's {_band(bounds['offset'], 'mV')} (dotted). Right: f0 error "
         f"after each sample's own trim at {TRIM_TEMP} C ({trimmed.min():+.2f} ... {trimmed.max():+.2f} %, "
         f"limit {_band(bounds['f0_trimmed'], '%')} dotted) and "
         f"with that code at {samples['temp']:g} C ({span.min():+.2f} ... {span.max():+.2f} %). The codes "
         f"chosen span {samples['code'].min()} to {samples['code'].max()}. "
         f"{int(samples['passed'].sum())} of {samples['count']} samples keep gain and f0 within the "
         f"specification's limits. {describe_netlist(*samples['netlist'])} From `{RUN}`, bench mc, "
         f"run folders {mc_folder} under `{SIGNOFF_DIR}/spec/`."),
    ] + [
        (LAYOUT_PNGS[cell],
         f"Layout of the {BLOCK_NAMES[cell]} cell {cell}, drawn in Magic from the kit's device generators "
         f"({width} x {height} px). Drawn by `make layout-png` from `build/layout/{cell}.gds`, "
         f"which `make layout` writes; not redrawn here.")
        for cell, (width, height) in layout_sizes.items()
    ]


SWEEP_RUN = "`make sweeps` (`signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run`)"


def sweep_header(path):
    """The first comment line of a sweep file, which says where the model was fitted."""
    with open(path) as handle:
        first = handle.readline()
    if not first.startswith("#"):
        raise InputError(f"{path}: no header line naming the model's corner")
    return first.lstrip("# ").split(":")[0].strip()


def caption_held_transistor(held, corners):
    name, temp = held["where"].split(" temp=")
    return ("held_spectrum.png",
            f"Spectrum of {post_transient.SAMPLES} held samples (hp - hn) of a 400 mVpp, 100 kHz tone into the "
            f"ADC sampler, where the THD row reads its worst: {corner_label(name, corners[name])}, {temp} C, "
            f"at the code chosen at {TRIM_TEMP} C. THD {held['thd']:.1f} dBc, spurious-free range "
            f"{held['free']:.1f} dB. Transistor level, the same netlist as the ac bench. "
            f"From `{RUN}`, bench transient, file `{held['file']}`.")


def caption_held(relative, header):
    return ("model_held_spectrum.png",
            f"Spectrum of the held samples (hp - hn) of a 400 mVpp, 100 kHz tone: {header}. "
            f"From the model, three model conveyors fitted to the extracted conveyor at that corner, "
            f"with the kit's resistors and capacitors, the trim arrays, bias and buffer as transistors "
            f"and the ADC sampler; the model carries no conveyor distortion and no mismatch. "
            f"From {SWEEP_RUN}, file `{relative}`.")


def caption_step(relative, header):
    return ("model_step.png",
            f"Response to a 200 mV step at the input and back: the input (in - vcm) and the ADC's "
            f"reading (hp - hn, each held value drawn until the next read, 100 ns apart): {header}. "
            f"From the model. "
            f"From {SWEEP_RUN}, file `{relative}`.")


def write_captions(root, report, captions, missing):
    lines = ["# Plot captions", "",
             f"Every plot is drawn by `make plots` (or `make plots-transistor` for the transistor plots alone) "
             f"from the run folders of the last whole sign-off run, `{RUN}` (verdict {report['verdict']}, "
             f"signoff {report.get('version', 'unknown')}).", ""]
    for name, text in captions:
        lines += [f"## {os.path.basename(name)}", "", f"`{name}`" if "/" in name else f"`{PLOT_DIR}/{name}`",
                  "", text, ""]
    if missing:
        lines += ["## Not drawn", ""]
        lines += [f"- {text}" for text in missing]
        lines.append("")
    with open(_path(root, f"{PLOT_DIR}/captions.md"), "w") as handle:
        handle.write("\n".join(lines))
    print(f"make_plots: wrote {PLOT_DIR}/captions.md", flush=True)


def replace_model_captions(root, captions):
    """captions.md with the model plots' sections and 'Not drawn' entries replaced, the rest kept."""
    path = _path(root, f"{PLOT_DIR}/captions.md")
    head, *sections = _open_text(path).rstrip("\n").split("\n## ")
    model = set(model_inputs(root))
    kept, not_drawn = [], []
    for section in sections:
        title, _, body = section.partition("\n")
        if title == "Not drawn":
            not_drawn = [line for line in body.strip().splitlines()
                         if not any(line.startswith(f"- {name}.png") for name in model)]
        elif os.path.splitext(title)[0] not in model:
            kept.append(section)
    for name, text in captions:
        kept.append(f"{name}\n\n`{PLOT_DIR}/{name}`\n\n{text}\n")
    if not_drawn:
        kept.append("Not drawn\n\n" + "\n".join(not_drawn) + "\n")
    with open(path, "w") as handle:
        handle.write("\n## ".join([head] + kept).rstrip("\n") + "\n")
    print(f"make_plots: wrote the model plots' captions in {PLOT_DIR}/captions.md", flush=True)


def draw_model(root):
    """The model plots alone, from the sweeps' files (make sweeps); the transistor plots are left as they are."""
    files = model_inputs(root)
    try:
        for path in files.values():
            if not os.path.exists(path):
                raise InputError(f"{os.path.relpath(path, root)} is missing: run `make sweeps`")
        held = read_held_spectrum(files["model_held_spectrum"])
        step = read_step(files["model_step"])
        captions = [caption_held(os.path.relpath(files["model_held_spectrum"], root),
                                 sweep_header(files["model_held_spectrum"])),
                    caption_step(os.path.relpath(files["model_step"], root), sweep_header(files["model_step"]))]
        draw_held_spectrum(root, *held, "model_held_spectrum.png")
        draw_step(root, *step)
        replace_model_captions(root, captions)
    except (InputError, RuntimeError) as error:
        print(f"make_plots: error: {error}", file=sys.stderr)
        return 1
    print("make_plots: done", flush=True)
    return 0


def remove_stale(root, drawn):
    folder = _path(root, PLOT_DIR)
    for name in sorted(os.listdir(folder)):
        if name.endswith(".png") and name not in drawn:
            os.remove(os.path.join(folder, name))
            print(f"make_plots: removed {PLOT_DIR}/{name}, not drawn by this run", flush=True)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the last sign-off run.")
    parser.add_argument("--transistor-only", action="store_true",
                        help="draw the transistor plots alone and leave out the model's")
    parser.add_argument("--model-only", action="store_true",
                        help="draw the model plots alone from the sweeps and keep the transistor plots")
    options = parser.parse_args(argv)
    if options.model_only:
        return draw_model(root)

    try:
        # read and check every transistor input before drawing
        report_path = _path(root, f"{SIGNOFF_DIR}/report.json")
        values_path = _path(root, f"{SIGNOFF_DIR}/spec/values.csv")
        report = read_report(report_path)
        changed = check_inputs(root, report)
        if changed:
            raise InputError(f"{report_path}: the run predates changes to {', '.join(changed)}; "
                             f"run `{RUN}` again")
        rows = read_values(values_path)
        corners, bounds = read_limits(_path(root, LIMITS))
        data = gather_trim(root, rows, values_path, corners)
        samples = gather_mc(root, rows, values_path, corners)
        held = gather_held(root, rows, values_path)
        layout_sizes = {cell: check_layout_png(_path(root, path)) for cell, path in LAYOUT_PNGS.items()}

        # read the model's sweeps that exist
        model = {}
        missing = []
        for name, path in model_inputs(root).items():
            relative = os.path.relpath(path, root)
            state = "exists" if os.path.exists(path) else "is missing"
            if options.transistor_only:
                missing.append(f"{name}.png, from the model: left out by `make plots-transistor` "
                               f"(`{relative}` {state}).")
            elif not os.path.exists(path):
                missing.append(f"{name}.png, from the model: `{relative}` is missing.")
            else:
                print(f"make_plots: reading {relative}", flush=True)
                model[name] = read_held_spectrum(path) if name == "model_held_spectrum" else read_step(path)

        captions = captions_transistor(data, samples, layout_sizes, bounds)
        captions.append(caption_held_transistor(held, corners))
    except InputError as error:
        print(f"make_plots: error: {error}", file=sys.stderr)
        return 1

    # draw, then drop the plots that this run did not draw
    try:
        os.makedirs(_path(root, PLOT_DIR), exist_ok=True)
        draw_response(root, data)
        draw_trim(root, data, bounds["f0_trimmed"])
        draw_mc(root, samples, bounds)
        draw_held_spectrum(root, held["freq"], held["dbc"], "held_spectrum.png")
        files = model_inputs(root)
        if "model_held_spectrum" in model:
            draw_held_spectrum(root, *model["model_held_spectrum"], "model_held_spectrum.png")
            captions.append(caption_held(os.path.relpath(files["model_held_spectrum"], root),
                                         sweep_header(files["model_held_spectrum"])))
        if "model_step" in model:
            draw_step(root, *model["model_step"])
            captions.append(caption_step(os.path.relpath(files["model_step"], root),
                                         sweep_header(files["model_step"])))
    except RuntimeError as error:
        print(f"make_plots: error: {error}", file=sys.stderr)
        return 1
    remove_stale(root, {name for name, _ in captions})
    write_captions(root, report, captions, missing)

    if missing and not options.transistor_only:
        for text in missing:
            print(f"make_plots: not drawn: {text}", file=sys.stderr)
        print("make_plots: error: model plots missing (make plots-transistor draws the transistor plots alone)",
              file=sys.stderr)
        return 1
    print("make_plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
