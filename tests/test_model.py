"""Known-answer tests of the conveyor model's fit."""
import json
import os
import shutil

import pytest

from model import bench, fit

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BLOCKS = os.path.join(CASES, "model_blocks")
ANSWERS = json.load(open(os.path.join(CASES, "answers.json")))["model_blocks"]


def test_fit_recovers_every_parameter():
    fits = fit.fit_folder(BLOCKS)
    for n, expected in ANSWERS.items():
        for name, value in expected.items():
            assert fits[int(n)][name] == pytest.approx(value, rel=1e-3), (n, name)


def test_beta_is_taken_behind_the_x_port():
    # the bench's beta is loaded by rx + s lx into 40 kOhm; the fit adds the drop back
    r = fit.read_instance(BLOCKS, 1)
    loaded = fit.doublet_pole(r["freq"], r["beta_loaded"])
    assert loaded[0] < ANSWERS["1"]["beta0"] * (1 - 1e-3)
    assert fit.fit_instance(r)["beta0"] == pytest.approx(ANSWERS["1"]["beta0"], rel=1e-4)


def test_pole_pair_refuses_a_lead_and_keeps_a_lone_pole():
    r = fit.read_instance(BLOCKS, 2)
    with pytest.raises(ValueError):
        fit.pole_pair(r["freq"], r["alpha"].conj())
    f = r["freq"]
    one_pole = 0.99 / (1 + 1j * f / 30e6)
    h0, fa, qa = fit.pole_pair(f, one_pole)
    # the pair's s coefficient is the lone pole's
    assert qa == pytest.approx(fit.Q_ONE_POLE)
    assert fa * qa == pytest.approx(30e6, rel=1e-3)
    assert h0 == pytest.approx(0.99, rel=1e-4)


def test_doublet_refuses_a_response_without_one():
    r = fit.read_instance(BLOCKS, 1)
    with pytest.raises(ValueError):
        fit.doublet_pole(r["freq"], r["beta_loaded"].conj())


def test_x_port_at_f0_refuses_a_sweep_short_of_f0():
    r = fit.read_instance(BLOCKS, 1)
    short = r["freq"] < 1e6
    with pytest.raises(ValueError):
        fit.series_rl(r["freq"][short], r["x_imp"][short])


def test_dc_values_kept_beside_the_parameters():
    fits = fit.fit_folder(BLOCKS)
    for n, expected in ANSWERS.items():
        # the pole pair lies far above 1 kHz: the DC value is its h0
        assert fits[int(n)]["alpha0"] == pytest.approx(expected["alpha0"], rel=1e-3)
        assert fits[int(n)]["rx_dc"] == pytest.approx(expected["rx"], rel=1e-3)


def test_alpha_and_beta_at_dc_printed_once_each(capsys):
    fits = fit.fit_folder(BLOCKS)
    bench.print_fits(fits)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert len(names) == len(set(names))
    for n in fits:
        assert [name for name in names if name.startswith(f"c{n}_beta")] == [f"c{n}_beta_dc"]
        assert [name for name in names if name.startswith(f"c{n}_alpha")] == [f"c{n}_alpha_dc"]


def test_parameter_file_round_trip(tmp_path):
    fits = fit.fit_folder(BLOCKS)
    path = tmp_path / "ccii_tt.lib"
    fit.write_parameters(path, fits, "tt")
    back = fit.read_parameters(path)
    for n in fits:
        for name in fit.PARAMETERS:
            assert back[n][name] == pytest.approx(fits[n][name], rel=1e-5)


def test_parameter_file_missing_a_parameter_fails(tmp_path):
    fits = fit.fit_folder(BLOCKS)
    path = tmp_path / "ccii_tt.lib"
    fit.write_parameters(path, fits, "tt")
    text = path.read_text().replace(" cz=", " cq=")
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.read_parameters(path)


def test_missing_table_fails(tmp_path):
    shutil.copytree(BLOCKS, tmp_path / "b")
    os.remove(tmp_path / "b" / "zport_c2")
    with pytest.raises(OSError):
        fit.fit_folder(tmp_path / "b")


def edited_blocks(tmp_path, name, edit):
    """A copy of the known-answer block tables with one table's lines edited."""
    shutil.copytree(BLOCKS, tmp_path / "b")
    path = tmp_path / "b" / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    return tmp_path / "b"


def test_garbled_table_fails(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace("e", "x", 1)
        return lines
    with pytest.raises(ValueError):
        fit.fit_folder(edited_blocks(tmp_path, "alpha_c3", garble))


def test_tables_on_other_frequencies_fail(tmp_path):
    with pytest.raises(ValueError):
        fit.fit_folder(edited_blocks(tmp_path, "beta_c1", lambda lines: lines[:-1]))


def test_model_top_replaces_each_conveyor_and_its_d9_network():
    top = open(os.path.join(os.path.dirname(CASES), "..", "circuit", "aaf.spice")).read()
    text = bench.model_top(top)
    words = [line.split() for line in text.splitlines() if line.split()]
    names = [w[0].lower() for w in words]
    assert ".subckt" == names[0] and words[0][1] == "aaf_model"
    for n in (1, 2, 3):
        assert f"nc{n}" in names and f"xc{n}" not in names
        assert f"xrz{n}" not in names and f"xcc{n}" not in names
    assert words[names.index("nc1")] == ["Nc1", "in", "x1", "a", "vdd", "vss", "ccii_c1"]
