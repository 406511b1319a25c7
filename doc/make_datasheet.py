"""Tables of the datasheet from the last sign-off run and the pending list."""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import make_plots  # noqa: E402
from measure import io  # noqa: E402

DATASHEET = "doc/datasheet.md"
CONFIGS = ("signoff/aaf.limits.toml", "signoff/aaf.toml")
RUN_DIR = "build/signoff/aaf"
STATUS = {"pass": "met", "fail": "not met", "open": "not met", "info": "reported"}
MODEL_FIGURES = ("code", "f0_transistor_mhz", "f0_model_mhz", "q_transistor", "q_model",
                 "f3db_transistor_mhz", "f3db_model_mhz", "f0_error_pct", "alpha_dc", "alpha_pole_mhz")


class DatasheetError(Exception):
    """An input of the tables is missing or garbled."""


def rows_of(root):
    rows = []
    for name in CONFIGS:
        with open(os.path.join(root, name), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def values_of(root):
    out = {}
    path = os.path.join(root, RUN_DIR, "spec", "values.csv")
    try:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                out.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return out


def number(value):
    return f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} ... {number(row['max'])}"
    if "min" in row:
        return f">= {number(row['min'])}"
    if "max" in row:
        return f"<= {number(row['max'])}"
    return "none"


def typical(values):
    tt = [(where, v) for where, v in values if where.split()[0] == "tt"]
    if not tt:
        return ""
    for where, v in tt:
        if where in ("tt", "tt temp=27"):
            return number(v)
    return " / ".join(f"{number(v)} ({re.search(r'temp=(-?[0-9.]+)', where).group(1)} C)"
                      if "temp=" in where else number(v) for where, v in tt)


def stretch_status(row, values):
    if "min" not in row and "max" not in row:
        return "reported"
    inside = all(row.get("min", -float("inf")) <= v <= row.get("max", float("inf")) for v in values)
    return "met" if inside else "not met"


def drawn_view(root):
    """Which leaf cells the filter's benches simulate from their extracted layout."""
    with open(os.path.join(root, "signoff/aaf.toml"), "rb") as handle:
        config = tomllib.load(handle)
    leaves = config.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not leaves:
        raise DatasheetError("signoff/aaf.toml: no library cells")
    if set(leaves) <= set(drawn):
        return "every leaf extracted"
    if not drawn:
        return "every leaf schematic"
    return ", ".join(drawn) + " extracted, " + ", ".join(c for c in leaves if c not in drawn) + " schematic"


def view(row, drawn):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return f"model and transistors, {drawn}"
    if bench == "sampler":
        return "bench's ADC sampler"
    return f"transistors, {drawn}"


def characteristics(root, report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = values_of(root)
    drawn = drawn_view(root)
    lines = ["| Characteristic | Limit | Min | Typ (tt) | Max | Unit | Status | Bench, view |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows_of(root):
        name = row["name"]
        got = values.get(name, [])
        if name in items:
            status = STATUS.get(items[name]["status"], items[name]["status"])
            if items[name].get("pending"):
                status += ", listed"
        elif row.get("stretch") and got:
            # stretch rows gate nothing, so the report judges none of them
            status = stretch_status(row, [v for _, v in got]) + " (stretch)"
        else:
            raise DatasheetError(f"row {name} is not in the run's report")
        cells = ([number(min(v for _, v in got)), typical(got), number(max(v for _, v in got))]
                 if got else ["", "", ""])
        lines.append(f"| {row.get('about', name)} | {limit(row)} | " + " | ".join(cells) +
                     f" | {row.get('unit', '')} | {status} | {row['figure'].split('.')[0]}, {view(row, drawn)} |")
    return lines


def model_table(root):
    lines = ["| Corner | Code | f0 transistors (MHz) | f0 model (MHz) | Error (%) | Q transistors | Q model "
             "| -3 dB transistors (MHz) | -3 dB model (MHz) | alpha DC | alpha pole (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in make_plots.CORNERS:
        path = os.path.join(root, RUN_DIR, "spec", "model", corner, "command.log")
        try:
            text = open(path).read()
        except OSError:
            raise DatasheetError(f"{path}: missing; the model bench did not run at {corner}") from None
        f = io.printed_figures(text)
        missing = [k for k in MODEL_FIGURES if k not in f]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        lines.append(f"| {corner} | {int(f['code'])} | {f['f0_transistor_mhz']:.3f} | {f['f0_model_mhz']:.3f} "
                     f"| {f['f0_error_pct']:+.2f} | {f['q_transistor']:.3f} | {f['q_model']:.3f} "
                     f"| {f['f3db_transistor_mhz']:.3f} | {f['f3db_model_mhz']:.3f} | {f['alpha_dc']:.4f} "
                     f"| {f['alpha_pole_mhz']:.1f} |")
    return lines


def pending(root):
    lines = []
    with open(os.path.join(root, "signoff/pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                lines.append(f"- `{key}`: {reason}")
    return lines


def replace_block(text, name, lines, source):
    begin, end = f"<!-- begin {name} -->", f"<!-- end {name} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise DatasheetError(f"{DATASHEET}: no block {name}")
    body = [begin, f"*Written by `make datasheet` (doc/make_datasheet.py) from {source}.*", ""] + lines + [end]
    return pattern.sub(lambda _: "\n".join(body), text)


def main():
    root = ROOT
    try:
        report = make_plots.read_report(os.path.join(root, RUN_DIR, "report.json"))
        changed = make_plots.check_inputs(root, report)
        if changed:
            raise DatasheetError("sources changed since the last sign-off run: " + ", ".join(changed))
        run = f"the last `signoff run signoff/aaf.toml` (verdict {report['verdict']})"
        path = os.path.join(root, DATASHEET)
        text = open(path).read()
        text = replace_block(text, "characteristics", characteristics(root, report), run)
        text = replace_block(text, "model", model_table(root), run + ", bench model")
        text = replace_block(text, "pending", pending(root), "signoff/pending")
    except (DatasheetError, make_plots.InputError, OSError) as error:
        print(f"make_datasheet: error: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as handle:
        handle.write(text)
    print(f"make_datasheet: wrote the tables of {DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
