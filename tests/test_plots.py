"""Readers of the datasheet plots."""
import importlib.util
import json
import os
import shutil

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ANSWERS = json.load(open(os.path.join(CASES, "answers.json")))

spec = importlib.util.spec_from_file_location("make_plots", os.path.join(HERE, "..", "doc", "make_plots.py"))
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)
InputError = make_plots.InputError


def write(path, text):
    path.write_text(text)
    return str(path)


# model sweeps

def test_held_spectrum_reads_known_case():
    freq, magnitude = make_plots.read_held_spectrum(os.path.join(CASES, "plot_held_spectrum.txt"))
    answer = ANSWERS["held_spectrum"]
    assert freq.size == answer["rows"]
    assert freq[np.argmax(magnitude)] == pytest.approx(answer["tone_hz"])
    assert magnitude[2] == pytest.approx(answer["h2_dbc"])


def test_held_spectrum_missing_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        make_plots.read_held_spectrum(str(tmp_path / "held_spectrum.txt"))


def test_held_spectrum_garbled_fails(tmp_path):
    with pytest.raises(InputError):
        make_plots.read_held_spectrum(write(tmp_path / "words.txt", "# f, dBc\n1e5 0\n2e5 minus62\n"))
    with pytest.raises(InputError):
        make_plots.read_held_spectrum(write(tmp_path / "three.txt", "1e5 0 0\n2e5 -62 0\n"))
    with pytest.raises(InputError, match="rising"):
        make_plots.read_held_spectrum(write(tmp_path / "falling.txt", "2e5 -62\n1e5 0\n"))
    with pytest.raises(InputError, match="not finite"):
        make_plots.read_held_spectrum(write(tmp_path / "nan.txt", "1e5 0\n2e5 nan\n"))


def test_step_garbled_case_fails():
    with pytest.raises(InputError, match="2 columns, expected 3"):
        make_plots.read_step(os.path.join(CASES, "plot_step_garbled.txt"))


def test_step_missing_or_unordered_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        make_plots.read_step(str(tmp_path / "step.txt"))
    with pytest.raises(InputError, match="rising"):
        make_plots.read_step(write(tmp_path / "back.txt", "0 0 0\n1e-7 0.1 0.01\n1e-7 0.1 0.02\n"))
    with pytest.raises(InputError, match="fewer than two"):
        make_plots.read_step(write(tmp_path / "one.txt", "0 0 0\n"))


def test_model_inputs_named_per_corner(tmp_path):
    files = make_plots.model_inputs(str(tmp_path))
    assert files["model_held_spectrum"].endswith(os.path.join("build", "sweeps", "slow", "held_spectrum.txt"))
    assert files["model_step"].endswith(os.path.join("build", "sweeps", "tt", "step.txt"))


def test_model_only_replaces_the_model_captions_and_keeps_the_rest(tmp_path):
    plots = tmp_path / "doc" / "plots"
    plots.mkdir(parents=True)
    (plots / "captions.md").write_text(
        "# Plot captions\n\nHead.\n\n## f0_trim.png\n\n`doc/plots/f0_trim.png`\n\nTrim text.\n\n"
        "## Not drawn\n\n- model_held_spectrum.png, from the model: missing.\n"
        "- model_step.png, from the model: missing.\n")
    for corner, name, text in (("slow", "held_spectrum.txt", "# model filter at slow, 400 held samples: f dbc\n"
                                                             "1e5 0\n2e5 -80\n"),
                               ("tt", "step.txt", "# model filter at tt, code 12: t in out\n0 0 0\n1e-7 0.2 0.1\n")):
        folder = tmp_path / "build" / "sweeps" / corner
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    assert make_plots.main(["--model-only"], root=str(tmp_path)) == 0
    text = (plots / "captions.md").read_text()
    assert text.startswith("# Plot captions\n\nHead.\n\n## f0_trim.png\n\n`doc/plots/f0_trim.png`\n\nTrim text.\n")
    assert "Not drawn" not in text
    assert "## model_held_spectrum.png" in text and "model filter at slow, 400 held samples" in text
    assert "400 held samples. From the model" in text and "\n\n## model_step.png\n\n" in text
    assert (plots / "model_step.png").is_file() and text.endswith("step.txt`.\n")
    # a second run replaces its own sections rather than adding to them
    assert make_plots.main(["--model-only"], root=str(tmp_path)) == 0
    assert (plots / "captions.md").read_text() == text


def test_model_only_without_sweeps_fails(tmp_path, capsys):
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    assert make_plots.main(["--model-only"], root=str(tmp_path)) == 1
    assert "make sweeps" in capsys.readouterr().err


# sign-off run

def held_run(tmp_path, h2_places):
    """A values.csv with THD at two places, and each place's transient record with a known H2."""
    fs, n = 10e6, 60_000
    t = np.arange(n) * 1e-9
    lines = ["row,where,value,unit,netlist"]
    for where, h2 in h2_places.items():
        held = 0.2 * np.sin(2 * np.pi * 1e5 * t) + 0.2 * h2 * np.sin(2 * np.pi * 2e5 * t)
        folder = tmp_path / "build/signoff/aaf/spec/transient" / make_plots.run_folder(where) / "transient"
        folder.mkdir(parents=True)
        zeros = np.zeros_like(t)
        np.savetxt(folder / "tran.dat", np.column_stack([t, zeros, zeros, zeros, held + 0.9, zeros + 0.9]))
        lines.append(f"thd,{where},{20 * np.log10(h2):.6f},dBc,schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return make_plots.read_values(str(path)), str(path)


def test_held_spectrum_of_the_worst_thd_in_both_orders(tmp_path):
    for order in ({"slow temp=-20": 0.01, "tt temp=105": 0.001}, {"tt temp=105": 0.001, "slow temp=-20": 0.01}):
        root = tmp_path / str(len(list(tmp_path.iterdir())))
        root.mkdir()
        rows, values = held_run(root, order)
        held = make_plots.gather_held(str(root), rows, values)
        assert held["where"] == "slow temp=-20"
        assert held["thd"] == pytest.approx(-40.0, abs=1e-3)
        others = np.where(held["freq"] == 1e5, -np.inf, held["dbc"])
        others[0] = -np.inf
        assert held["freq"][np.argmax(others)] == pytest.approx(2e5)
        assert held["free"] == pytest.approx(40.0, abs=1e-3)


def test_held_spectrum_of_another_run_fails(tmp_path):
    rows, values = held_run(tmp_path, {"slow temp=-20": 0.01})
    text = open(values).read().replace("-40.000000", "-45.000000")
    open(values, "w").write(text)
    with pytest.raises(InputError, match="disagrees"):
        make_plots.gather_held(str(tmp_path), make_plots.read_values(values), values)
    os.remove(tmp_path / "build/signoff/aaf/spec/transient/slow_temp_-20/transient/tran.dat")
    with pytest.raises(InputError, match="cannot read"):
        make_plots.gather_held(str(tmp_path), rows, values)

def sweep_folder(tmp_path):
    folder = tmp_path / "tt_temp_27"
    folder.mkdir()
    for code in range(32):
        shutil.copy(os.path.join(CASES, "biquad_zeros.txt"), folder / f"ac_27_c{code}")
    return folder


def test_sweep_reads_every_code(tmp_path):
    responses = make_plots.read_sweep(str(sweep_folder(tmp_path)), "27")
    assert sorted(responses) == list(range(32))
    freq, h = responses[31]
    assert abs(h[0]) == pytest.approx(1.0, rel=1e-3)


def test_sweep_missing_code_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    os.remove(folder / "ac_27_c17")
    with pytest.raises(InputError, match="ac_27_c17"):
        make_plots.read_sweep(str(folder), "27")


def test_sweep_garbled_code_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    with open(folder / "ac_27_c5", "a") as handle:
        handle.write("2.1e7 0.01\n")
    with pytest.raises(InputError, match="ac_27_c5"):
        make_plots.read_sweep(str(folder), "27")


def test_values_missing_or_garbled_fails(tmp_path):
    header = "row,where,value,unit,netlist\n"
    with pytest.raises(InputError, match="cannot read"):
        make_plots.read_values(str(tmp_path / "values.csv"))
    with pytest.raises(InputError, match="header"):
        make_plots.read_values(write(tmp_path / "header.csv", "row,value\ngain,-0.2\n"))
    with pytest.raises(InputError, match="not a number"):
        make_plots.read_values(write(tmp_path / "word.csv", header + "gain,tt temp=27,low,dB,schematic\n"))
    with pytest.raises(InputError, match="fields"):
        make_plots.read_values(write(tmp_path / "short.csv", header + "gain,tt temp=27,-0.2\n"))
    with pytest.raises(InputError, match="no rows"):
        make_plots.read_values(write(tmp_path / "empty.csv", header))


def test_values_rows_by_place(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "f0_trimmed,tt temp=27,0.83,%,schematic\nf0_trimmed,slow temp=27,-1.37,%,schematic\n"
                 'offset,"slow, 3sigma of 100 samples",-16.5,mV,schematic\n')
    rows = make_plots.read_values(path)
    assert make_plots.row_values(rows, "f0_trimmed", path) == {"tt temp=27": [0.83], "slow temp=27": [-1.37]}
    assert make_plots.row_values(rows, "offset", path) == {"slow, 3sigma of 100 samples": [-16.5]}
    with pytest.raises(InputError, match="no row q"):
        make_plots.row_values(rows, "q", path)


def test_run_folder_from_place():
    assert make_plots.run_folder("tt temp=27") == "tt_temp_27"
    assert make_plots.run_folder("slow temp=-20") == "slow_temp_-20"
    with pytest.raises(InputError):
        make_plots.run_folder("slow, 3sigma of 100 samples")


def test_report_missing_garbled_or_partial_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        make_plots.read_report(str(tmp_path / "report.json"))
    with pytest.raises(InputError, match="not JSON"):
        make_plots.read_report(write(tmp_path / "cut.json", '{"name": "aaf", "verdict": '))
    partial = {"name": "aaf", "verdict": "PARTIAL", "checks": {"spec": {}}, "inputs": {}}
    with pytest.raises(InputError, match="PARTIAL"):
        make_plots.read_report(write(tmp_path / "partial.json", json.dumps(partial)))
    with pytest.raises(InputError, match="not a sign-off report"):
        make_plots.read_report(write(tmp_path / "other.json", json.dumps({"verdict": "OPEN"})))


def test_report_sees_changed_source(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("title\n")
    report = {"inputs": {"bench.sp": "0" * 64, "build/layout/ccii.gds": "0" * 64}}
    assert make_plots.check_inputs(str(tmp_path), report) == ["bench.sp"]


def test_figures_missing_garbled_or_twice_fail(tmp_path):
    log = write(tmp_path / "post.log", "post_mc: code 4\npass = 1\nmc_f0_error_pct = 2.22\n")
    figures = make_plots.read_figures(log)
    assert figures == {"pass": 1.0, "mc_f0_error_pct": 2.22}
    with pytest.raises(InputError, match="no figure offset_mv"):
        make_plots.figure(figures, "offset_mv", log)
    with pytest.raises(InputError, match="not a number"):
        make_plots.read_figures(write(tmp_path / "word.log", "offset_mv = high\n"))
    with pytest.raises(InputError, match="twice"):
        make_plots.read_figures(write(tmp_path / "twice.log", "pass = 1\npass = 0\n"))
    with pytest.raises(InputError, match="cannot read"):
        make_plots.read_figures(str(tmp_path / "run.log"))


def test_netlist_kind_reads_cell_headers(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* ccii, extracted by Magic\n.subckt ccii\n"
                                          ".ends\n* bias\n.subckt bias\n.ends\n")
    assert make_plots.netlist_kind(str(tmp_path)) == (["ccii"], ["bias"])
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n.subckt ccii\n.ends\n")
    with pytest.raises(InputError, match="names no cell"):
        make_plots.netlist_kind(str(tmp_path))


def test_layout_png_garbled_fails(tmp_path):
    with pytest.raises(InputError, match="not a PNG"):
        make_plots.check_layout_png(write(tmp_path / "layout.png", "GDS"))
    with pytest.raises(InputError, match="cannot read"):
        make_plots.check_layout_png(str(tmp_path / "none.png"))


def png_head(width, height):
    return b"\x89PNG\r\n\x1a\n" + b"\x00\x00\x00\x0dIHDR" + width.to_bytes(4, "big") + height.to_bytes(4, "big")


def test_layout_png_size_and_width_limit(tmp_path):
    (tmp_path / "small.png").write_bytes(png_head(800, 427))
    assert make_plots.check_layout_png(str(tmp_path / "small.png")) == (800, 427)
    (tmp_path / "wide.png").write_bytes(png_head(1600, 853))
    with pytest.raises(InputError, match="1600 px wide"):
        make_plots.check_layout_png(str(tmp_path / "wide.png"))


def test_main_fails_without_a_run(tmp_path, capsys):
    assert make_plots.main(["--transistor-only"], root=str(tmp_path)) == 1
    assert "report.json: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
