"""Records of the model sweeps in doc/records/, failures too (make sweeps)."""
import datetime
import os
import shutil
import subprocess
import sys

import numpy as np

from measure import io
from model import sweeps

RUN = "build/sweeps/run/spec/model_sweeps"
COMMAND = "signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run"
LIMITS = """The model's limits: it is linear and continuous in time (no offset, no
slew, no swing limit, no noise), alpha is a pole pair and beta a doublet with
one far pole (model/ccii.va), and it has no mismatch. Distortion in these
records therefore comes from what stays transistors or kit devices around the
model conveyors (the trim arrays' switches and junctions, the poly resistors,
the bias and signal-ground buffer, the ADC sampler), never from the conveyors
themselves; the transistor filter's own THD is the transient bench's row."""


def commit():
    """The checkout's commit, and whether tracked files differ from it; read before any record is written."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    return f"{head or 'unknown'}{' with local changes' if dirty else ''}"


def record(corner, status, now, checkout):
    folder = os.path.join(RUN, corner)
    log_path = os.path.join(folder, "command.log")
    log = open(log_path).read() if os.path.isfile(log_path) else ""
    # the run's date is that of its log; the record's own, if there is none
    date = stamp(os.path.getmtime(log_path)) if log else now
    lines = [f"# Model sweeps at {corner}", "",
             "*Written by model/records.py (`make sweeps`) from the run folder below.*", "",
             f"Run ended {date} (UTC) at commit {checkout} by `make sweeps`, which ran", "",
             f"    {COMMAND}", "",
             f"and exited with status {status} (over the three corners). Run folder: `{folder}`.", ""]
    needed = ["codes.txt", "step.txt", "held_spectrum.txt", f"ccii_{corner}.lib"]
    missing = [n for n in needed if not os.path.isfile(os.path.join(folder, n))]
    f = io.printed_figures(log)
    if missing or "held_repeat_uv" not in f:
        tail = "\n".join(log.splitlines()[-20:]) or "(no command log)"
        lines += ["**The run failed**; missing: " + (", ".join(missing) or "none") + ". Last lines of its log:", "",
                  "```", tail, "```", ""]
        return "\n".join(lines) + "\n", False
    params = open(os.path.join(folder, f"ccii_{corner}.lib")).read()
    code = int(f["code"])
    lines += [LIMITS, "", "## Fitted conveyors", "",
              "Fitted by model/fit.py from the block bench (benches/ccii_ac.sp, conveyor extracted from its layout):", "",
              "```", params.rstrip(), "```", "",
              f"## Every trim code (chosen by the transistor trim at 27 C: {code})", "",
              "| code | f0 (MHz) | Q | -3 dB (MHz) |", "|---|---|---|---|"]
    for c, f0, q, f3 in np.loadtxt(os.path.join(folder, "codes.txt"), ndmin=2):
        mark = " (chosen)" if int(c) == code else ""
        lines.append(f"| {int(c)}{mark} | {f0 / 1e6:.3f} | {q:.3f} | {f3 / 1e6:.3f} |")
    lines += ["", f"## Steps of 200 mV at the input, {(sweeps.STEP_AT[1] - sweeps.STEP_AT[0]) * 1e6:g} us apart", "",
              "Held samples (hp - hn) after each step, settled to 0.1 % of the step (0.2 mV):", ""]
    for i, label in enumerate(["0 to +200 mV", "+200 mV to 0", "0 to -200 mV", "-200 mV to 0"], 1):
        lines.append(f"- {label}: {f[f'settle_step{i}_ns']:.0f} ns")
    lines += ["", "## Held record, 400 mVpp at 100 kHz", "",
              f"{sweeps.SAMPLES} held samples at 10 MS/s after 10 us: gain {f['held_gain_db']:.3f} dB, "
              f"THD {f['thd_dbc']:.1f} dBc, spurious-free range {f['sfdr_db']:.1f} dB. "
              f"Each period of the tone ({sweeps.PERIOD_SAMPLES} samples) repeats the one before within "
              f"{f['held_repeat_uv']:.1f} uV, so a longer record would add no content.", ""]
    return "\n".join(lines) + "\n", True


def stamp(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")


def main():
    status = int(sys.argv[1])
    date = stamp(datetime.datetime.now(datetime.timezone.utc).timestamp())
    # before the records and parameter files below change the checkout
    checkout = commit()
    os.makedirs("doc/records", exist_ok=True)
    ok_all = True
    for corner in ("tt", "slow", "fast"):
        text, ok = record(corner, status, date, checkout)
        with open(f"doc/records/sweeps_{corner}.md", "w") as handle:
            handle.write(text)
        print(f"records: doc/records/sweeps_{corner}.md ({'done' if ok else 'failed'})")
        if not ok:
            ok_all = False
            continue
        folder = os.path.join(RUN, corner)
        os.makedirs(f"build/sweeps/{corner}", exist_ok=True)
        for name in ("step.txt", "held_spectrum.txt", "codes.txt"):
            shutil.copy(os.path.join(folder, name), f"build/sweeps/{corner}/{name}")
        os.makedirs("model/params", exist_ok=True)
        shutil.copy(os.path.join(folder, f"ccii_{corner}.lib"), f"model/params/ccii_{corner}.lib")
    sys.exit(0 if ok_all else 1)


if __name__ == "__main__":
    main()
