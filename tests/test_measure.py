"""Known-answer tests of the measurement code."""
import json
import math
import os

import numpy as np
import pytest

from measure import (io, loop, netlist, noise_budget, noise_rank, offset_rank, post_stopband, response, settle,
                     spectrum, spice, trim, trimmed)

CASES = os.path.join(os.path.dirname(__file__), "cases")
ANSWERS = json.load(open(os.path.join(CASES, "answers.json")))


def table(name, columns):
    return io.read_table(os.path.join(CASES, name), columns)


def complex_response(name):
    t = table(name, 3)
    return t[:, 0], t[:, 1] + 1j * t[:, 2]


def test_tone_reads_amplitude_and_thd():
    t = table("sine_harmonics.txt", 2)
    amplitude, thd = spectrum.tone(t[:, 1], 10e6, 100e3)
    assert amplitude == pytest.approx(ANSWERS["sine"]["amplitude"], rel=1e-3)
    assert thd == pytest.approx(ANSWERS["sine"]["thd_db"], abs=0.05)


def test_tone_refuses_incoherent_record():
    t = table("sine_harmonics.txt", 2)
    with pytest.raises(ValueError):
        spectrum.tone(t[:-7, 1], 10e6, 100e3)


def test_tone_refuses_nan():
    x = table("sine_harmonics.txt", 2)[:, 1].copy()
    x[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.tone(x, 10e6, 100e3)


def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert spectrum.sample_at(t, v, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError):
        spectrum.sample_at(t, v, [2.5])


@pytest.mark.parametrize("case, rel", [("biquad_zeros", 1e-3), ("biquad_real_pole", 5e-3)])
def test_fit_finds_pole_pair(case, rel):
    """The pair despite the X ports' zeros, and behind the real pole after X3."""
    f, h = complex_response(f"{case}.txt")
    f0, q, dc = trim.pole_frequency(f, h)
    assert f0 == pytest.approx(ANSWERS[case]["f0"], rel=rel)
    assert q == pytest.approx(ANSWERS[case]["q"], rel=rel)
    assert dc == pytest.approx(1.0, rel=1e-3)


def test_biquad_form_reads_pole_pair_low_behind_real_pole():
    """The form that the trim used before, two poles over two zeros, trades the real pole against the pair."""
    f, h = complex_response("biquad_real_pole.txt")
    band = (f >= trim.FIT_BAND[0]) & (f <= trim.FIT_BAND[1])
    f0, _, _ = response.fit_poles(f[band], h[band], poles=2, zeros=2)
    assert f0 < 0.97 * ANSWERS["biquad_real_pole"]["f0"]


@pytest.mark.parametrize("edge", [2e6, 3e6, 5e6, 10e6, 20e6])
def test_pole_pair_barely_moves_with_fit_band(edge):
    f, h = complex_response("biquad_real_pole.txt")
    f0, _, _ = trim.pole_frequency(f, h, (trim.FIT_BAND[0], edge))
    assert f0 == pytest.approx(ANSWERS["biquad_real_pole"]["f0"], rel=5e-3)


def test_fit_refuses_response_without_complex_pair():
    f = np.logspace(3, 7, 81)
    s = 2j * np.pi * f
    h = 1 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 3e6)))
    with pytest.raises(ValueError):
        trim.pole_frequency(f, h)


def test_phase_crossing_is_not_pole_frequency_with_zeros():
    f, h = complex_response("biquad_zeros.txt")
    crossing = response.phase_crossing(f, h, -90.0)
    assert crossing > 1.05 * ANSWERS["biquad_zeros"]["f0"]


def test_phase_crossing_of_plain_biquad_is_f0():
    f, h = complex_response("biquad_q141.txt")
    assert response.phase_crossing(f, h, -90.0) == pytest.approx(2e6, rel=2e-3)


def test_peaking_q_and_f3db_of_high_q_biquad():
    f, h = complex_response("biquad_q141.txt")
    answer = ANSWERS["biquad_q141"]
    assert response.peaking_db(f, h) == pytest.approx(answer["peaking_db"], abs=0.05)
    assert response.f3db(f, h) == pytest.approx(answer["f3db"], rel=5e-3)
    f0, q, _ = trim.pole_frequency(f, h)
    assert q == pytest.approx(answer["q"], rel=1e-3)
    assert f0 == pytest.approx(answer["f0"], rel=1e-3)


def test_gain_at_low_frequency_and_outside_sweep():
    f, h = complex_response("biquad_q141.txt")
    assert response.gain_db(f, h, 1e4) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        response.gain_db(f, h, 1e3)


def test_response_refuses_falling_frequency():
    f, h = complex_response("biquad_q141.txt")
    with pytest.raises(ValueError):
        response.fit_poles(f[::-1], h[::-1], trim.FIT_POLES, trim.FIT_ZEROS)


def test_loop_phase_margin_from_probe_runs():
    t = table("loop_twopole.txt", 7)
    f = t[:, 0]
    va, vb, il = t[:, 1] + 1j * t[:, 2], t[:, 3] + 1j * t[:, 4], t[:, 5] + 1j * t[:, 6]
    gain = loop.return_ratio(va, vb, il, 1.0)
    pm, fc = loop.phase_margin(f, gain)
    assert pm == pytest.approx(ANSWERS["loop"]["pm_deg"], abs=0.3)
    assert fc == pytest.approx(ANSWERS["loop"]["fc"], rel=0.01)


def test_loop_voltage_run_alone_is_wrong():
    t = table("loop_twopole.txt", 7)
    f = t[:, 0]
    va, vb = t[:, 1] + 1j * t[:, 2], t[:, 3] + 1j * t[:, 4]
    pm, _ = loop.phase_margin(f, -va / vb)
    assert abs(pm - ANSWERS["loop"]["pm_deg"]) > 1.0


def test_loop_refuses_gain_below_unity():
    f = np.logspace(3, 6, 10)
    with pytest.raises(ValueError):
        loop.phase_margin(f, 0.5 / (1 + 1j * f / 1e4))


def test_worst_picks_smallest_in_both_orders():
    assert loop.worst({"ccii1": 62.0, "ccii3": 48.0}) == ("ccii3", 48.0)
    assert loop.worst({"ccii3": 48.0, "ccii1": 62.0}) == ("ccii3", 48.0)
    with pytest.raises(ValueError):
        loop.worst({})


def test_settle_time_of_exponential():
    t = table("exp_settle.txt", 2)
    answer = ANSWERS["settle"]
    got = settle.settle_time(t[:, 0], t[:, 1], answer["target"], answer["tolerance"])
    assert got == pytest.approx(answer["time"], rel=0.01)


def test_settle_refuses_dead_waveform():
    t = table("exp_settle.txt", 2)
    with pytest.raises(ValueError):
        settle.settle_time(t[:, 0], 0 * t[:, 1], 1.2, 0.012)


def test_settle_from_above():
    t = np.linspace(0, 1, 101)
    v = 1 + np.exp(-t / 0.1)
    assert settle.settle_time(t, v, 1.0, 0.01) == pytest.approx(0.1 * np.log(100), rel=0.02)


def test_read_table_refuses_garbled_and_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(ValueError):
        io.read_table(bad, 2)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("1 2\n3\n")
    with pytest.raises(ValueError):
        io.read_table(ragged, 2)
    with pytest.raises(OSError):
        io.read_table(tmp_path / "none.txt", 2)


def test_figure_refuses_nan(capsys):
    with pytest.raises(ValueError):
        io.figure("gain_db", float("nan"))
    io.figure("gain_db", -0.125)
    assert capsys.readouterr().out.strip() == "gain_db = -0.125"


def test_reroute_instance_keeps_nodes_and_refuses_missing():
    lines = [".subckt top a b vss", "Xc3 b x3 vss ccii", "Xbuf m v v vcm_buf", ".ends top"]
    out = netlist.reroute_instance(lines, "Xc3", "ccii_open", ["pa", "pb"])
    assert out[1] == "Xc3 b x3 vss pa pb ccii_open"
    out = netlist.reroute_instance(out, "Xbuf", "vcm_buf", nodes={1: "pb"})
    assert out[2] == "Xbuf m pb v vcm_buf"
    with pytest.raises(ValueError):
        netlist.reroute_instance(lines, "Xc4", "ccii_open")


def test_idle_split_gives_each_block_its_own_supply_pin():
    from measure import idle
    top = "\n".join([".subckt aaf in out vcm_adc vcm vdd vss",
                     "Xbias ib1 ib2 ib3 ibuf vls vdd vss bias",
                     "Xbuf vmid vcm vcm ibuf vdd vss vcm_buf",
                     "Xc1 in x1 a ib1 vls d1 vdd vss ccii",
                     "Xc2 a x2 b ib2 vls d2 vdd vss ccii",
                     "Xc3 b x3 vss ib3 vls d3 vdd vss ccii",
                     ".ends aaf"])
    text, ports = idle.split_top(top)
    lines = text.splitlines()
    assert ports == ["vdd_bias", "vdd_vcm_buf", "vdd_ccii1", "vdd_ccii2", "vdd_ccii3"]
    assert lines[0] == ".subckt aaf_split in out vcm_adc vcm vdd vss " + " ".join(ports)
    assert lines[4] == "Xc2 a x2 b ib2 vls d2 vdd_ccii2 vss ccii"
    with pytest.raises(ValueError):
        idle.split_top(top.replace("Xc3 b x3 vss ib3 vls d3 vdd vss", "Xc3 b x3 vss ib3 vls d3 vss vss"))
    with pytest.raises(ValueError):
        idle.split_top(top.replace("Xc2 ", "Xc9 "))


def test_idle_figures_refuse_a_missing_value(tmp_path):
    from measure import idle
    log = tmp_path / "idle.log"
    log.write_text("figure idd = -3.1e-04\nfigure vdd_bias = 2.7e-05\n")
    assert idle.read_figures(log, ["idd", "vdd_bias"])["idd"] == pytest.approx(-3.1e-4)
    with pytest.raises(ValueError):
        idle.read_figures(log, ["idd", "vdd_ccii1"])


def test_offset_rank_probes_gates_and_resistors():
    lines = [".subckt cell a b vss", "XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2",
             "XR1 a b vss sky130_fd_pr__res_high_po w=2.85 l=44", "XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
             ".ends cell"]
    out, devices = offset_rank.probed(lines)
    assert "XM1 a b__xm1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2" in out
    assert "v_xm1 b__xm1 b dc 0" in out
    assert "v_xr1 b__xr1 b dc 0" in out and "vr_xr1 a a__xr1 dc 0" in out
    assert [d["name"] for d in devices] == ["xm1", "xr1"]
    assert devices[1]["ends"] == ("a__xr1", "b__xr1")


def test_offset_rank_sigma_follows_the_kit():
    assert offset_rank.sigma_vth("pfet_01v8", 16, 2) == pytest.approx(5.856e-3 / math.sqrt(32))
    assert offset_rank.sigma_vth("nfet_01v8_lvt", 24, 0.5) == pytest.approx(5.456e-3 / math.sqrt(12))
    # nfet_01v8 scales its draw by the size terms of its threshold
    assert offset_rank.sigma_vth("nfet_01v8", 16, 2) == pytest.approx(0.596e-3, rel=2e-3)


def test_offset_rank_ranks_shares_and_refuses_missing_steps():
    devices = {"xdut.xc1.xm10": {"kind": "fet", "model": "nfet_01v8", "w": 16, "l": 2},
               "xdut.xc1.xm11": {"kind": "fet", "model": "pfet_01v8", "w": 8, "l": 1}}
    text = "base 0.001\nstep xdut.xc1.xm10 0.00101\nstep xdut.xc1.xm11 0.00095\n"
    base, rows = offset_rank.parse(text, devices)
    assert base == pytest.approx(1e-3)
    assert [row[0] for row in rows] == ["xdut.xc1.xm11", "xdut.xc1.xm10"]
    assert rows[0][2] == pytest.approx(-0.05)
    assert rows[1][4] == pytest.approx(0.01 * offset_rank.sigma_vth("nfet_01v8", 16, 2))
    with pytest.raises(ValueError):
        offset_rank.parse("base 0.001\nstep xdut.xc1.xm10 0.00101\n", devices)


def test_noise_rank_sums_sources_of_a_device():
    text = "\n".join(["onoise_total = 5.0e-06",
                      "onoise_total.m.xdut.xc1.xm10.msky130_fd_pr__nfet_01v8 = 3.0e-06",
                      "onoise_total.m.xdut.xc1.xm10.msky130_fd_pr__nfet_01v8.id = 2.9e-06",
                      "onoise_total_r.xdut.xr1.rbody = 3.0e-06",
                      "onoise_total_r.xdut.xr1.rhead = 4.0e-06",
                      "onoise_total_r.xdut.xr1.rbody_thermal = 3.0e-06"])
    total, rows, bench = noise_rank.parse(text)
    assert total == pytest.approx(5e-6)
    assert rows == [("xr1", pytest.approx(5e-6)), ("xc1.xm10", pytest.approx(3e-6))]
    assert bench == []
    with pytest.raises(ValueError):
        noise_rank.parse("no noise here\n")


def test_noise_rank_keeps_the_benchs_own_sources_out_of_the_ranking():
    text = "\n".join(["onoise_total = 5.0e-06", "onoise_total_rsrc = 3.0e-06",
                      "onoise_total_rsrc_thermal = 3.0e-06", "onoise_total_r.xdut.xr1.rbody = 4.0e-06",
                      "onoise_total.m.xadc.xmsp.msky130_fd_pr__nfet_01v8 = 1.0e-06",
                      "onoise_total.m.xadc.xmsp.msky130_fd_pr__nfet_01v8.id = 1.0e-06"])
    total, rows, bench = noise_rank.parse(text)
    assert total == pytest.approx(5e-6)
    assert rows == [("xr1", pytest.approx(4e-6))]
    assert bench == [("rsrc", pytest.approx(3e-6)), ("xadc.xmsp", pytest.approx(1e-6))]
    table = noise_rank.table(total, rows, bench, "tt", 10)
    assert "5.0 uVrms, of which the bench's own sources (rsrc, xadc.xmsp) 3.2 uVrms, 40.0 % of the power" in table
    assert "| 1 | xr1 | 4.0 | 64.0 % |" in table
    with pytest.raises(ValueError):
        noise_rank.parse("onoise_total = 5.0e-06\nonoise_total_rsrc = garbled\n")


def test_filter_fixture_sets_trim_bits_lsb_first_and_ports_before_cell():
    lines = netlist.filter_fixture(13, "aaf_open", ["pa", "pb"], source_ac=True, sampler_args="track=0")
    assert lines[1] == "Vsig sp vcm dc 0 ac 1"
    assert lines[3:8] == [f"Et{n} t{n} 0 vdd 0 {b}" for n, b in enumerate([1, 0, 1, 1, 0])]
    assert lines[8] == "Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 pa pb aaf_open"
    assert lines[9] == "Xadc out vcm_adc hp hn vdd 0 adc_sampler track=0"
    plain = netlist.filter_fixture(2)
    assert plain[1] == "Vsig sp vcm dc 0"
    assert plain[4] == "Et1 t1 0 vdd 0 1" and plain[3] == "Et0 t0 0 vdd 0 0"
    assert plain[8:] == ["Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf", "Xadc out vcm_adc hp hn vdd 0 adc_sampler"]


def test_held_spectrum_finds_tone_and_largest_spur():
    t, x = table("sine_harmonics.txt", 2).T
    freq, dbc, sfdr = spectrum.held_spectrum(x, 10e6, 100e3)
    k = int(np.argmin(abs(freq - 100e3)))
    assert dbc[k] == pytest.approx(0.0, abs=1e-9)
    assert dbc[2 * k] == pytest.approx(-46.0, abs=0.01)
    assert sfdr == pytest.approx(46.0, abs=0.01)


def test_held_spectrum_refuses_incoherent_record():
    t, x = table("sine_harmonics.txt", 2).T
    with pytest.raises(ValueError):
        spectrum.held_spectrum(x[:-7], 10e6, 100e3)


def test_attenuation_of_first_order_low_pass_is_its_low_edge():
    f = np.logspace(3, np.log10(25e6), 200)
    h = 1 / (1 + 1j * f / 1e6)
    expected = 10 * math.log10(1 + 8.0 ** 2) - 10 * math.log10(1 + 0.01 ** 2)
    assert response.attenuation_db(f, h, (8e6, 12e6)) == pytest.approx(expected, abs=0.02)


def test_attenuation_takes_the_band_maximum_in_both_orders():
    f = np.logspace(3, np.log10(25e6), 200)
    falling = 1 / (1 + 1j * f / 1e6)
    rising = 0.1 * (1 + 1j * f / 1e6)
    assert response.attenuation_db(f, falling, (8e6, 12e6)) == pytest.approx(18.13, abs=0.02)
    # a rising response: its worst lies at the band's high edge, above the reference
    assert response.attenuation_db(f, rising, (8e6, 12e6)) == pytest.approx(-21.6, abs=0.05)


def test_attenuation_refuses_a_band_outside_the_sweep():
    f = np.logspace(3, 7.3, 100)
    h = 1 / (1 + 1j * f / 1e6)
    with pytest.raises(ValueError):
        response.attenuation_db(f, h, (18e6, 22e6))


def test_trim_sweeps_run_the_ac_benchs_analysis():
    # one sweep line for the ac bench's deck and every deck written in Python, so one frequency grid
    deck = open(os.path.join(os.path.dirname(CASES), "..", "benches", "ac.sp")).read()
    assert [line.strip() for line in deck.splitlines() if line.strip().startswith("ac ")] == [trim.AC]
    lines = trim.code_sweep("27", [5])
    assert lines[:5] == [f"alter et{n} gain = {b}" for n, b in enumerate([1, 0, 1, 0, 0])]
    assert lines[5:] == trim.ac_lines("ac_27_c5") + ["destroy"]
    assert lines[5] == trim.AC


def test_trimmed_deck_sets_the_code_and_refuses_a_missing_pin():
    deck = "\n".join(["title"] + [f"Et{n} t{n} 0 vdd 0 0" for n in range(5)] + [".end"])
    lines = trimmed.at_code(deck, 22).splitlines()
    assert [line.split()[-1] for line in lines[1:6]] == ["0", "1", "1", "0", "1"]
    with pytest.raises(ValueError):
        trimmed.at_code("title\nEt0 t0 0 vdd 0 0\n.end\n", 3)


def test_operating_point_deck_keeps_the_circuit_and_drops_the_control():
    deck = "title\nV1 a 0 1\n.control\nac dec 20 1k 25meg\n.endc\nR1 a 0 1k\n.end\n"
    assert spice.without_control(deck) == "title\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    lines = spice.before_control(deck, [".nodeset v(a)=1"]).splitlines()
    assert lines[:4] == ["title", "V1 a 0 1", ".nodeset v(a)=1", ".control"]
    assert spice.before_control("title\nR1 a 0 1k\n.end\n", ["*x"]).splitlines() == ["title", "R1 a 0 1k", "*x", ".end"]


def test_nodesets_read_wrnodev_and_refuse_other_lines(tmp_path):
    # wrnodev's form, as ngspice 45 wrote it for the ac bench
    path = tmp_path / "op.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                    ".ic v(vdd) = 1.62\n.ic v(xdut.xbias.n1) = 0.806874\n")
    assert spice.nodesets(path) == [".nodeset v(vdd)=1.62", ".nodeset v(xdut.xbias.n1)=0.806874"]
    path.write_text("* header only\n")
    with pytest.raises(ValueError, match="no node voltages"):
        spice.nodesets(path)
    path.write_text(".ic v(vdd) = 1.62\n.ic i(vdd) = 3\n")
    with pytest.raises(ValueError, match="not a node voltage"):
        spice.nodesets(path)


def test_stopband_alias_and_worst_error():
    assert post_stopband.alias(8e6) == pytest.approx(2e6)
    assert post_stopband.alias(1.6e6) == pytest.approx(1.6e6)
    assert post_stopband.alias(18e6) == pytest.approx(2e6)
    assert post_stopband.worst([0.2, -0.7]) == -0.7
    assert post_stopband.worst([-0.7, 0.9]) == 0.9


def test_stopband_held_level_of_a_known_record():
    t = np.arange(0, 26e-6, 1e-9)
    vin = 0.2 * np.sin(2 * np.pi * 8e6 * t)
    held = 0.02 * np.sin(2 * np.pi * 8e6 * t) + 0.001 * np.sin(2 * np.pi * 3 * 8e6 * t)
    table_ = np.column_stack([t, vin + 0.9, np.full_like(t, 0.9), held + 0.9, np.full_like(t, 0.9)])
    level, spur = post_stopband.held_level(table_, 8e6)
    assert level == pytest.approx(-20.0, abs=0.05)
    assert spur == pytest.approx(20 * math.log10(0.001 / 0.2), abs=0.1)


def test_stopband_small_signal_point_and_refusals():
    point = np.array([[8e6, 0.06, -0.02]])
    assert post_stopband.small_signal_db(point, 8e6) == pytest.approx(20 * math.log10(math.hypot(0.06, 0.02)))
    with pytest.raises(ValueError):
        post_stopband.small_signal_db(point, 1.6e6)
    with pytest.raises(ValueError):
        post_stopband.small_signal_db(np.vstack([point, point]), 8e6)


def test_noise_budget_assigns_each_conveyor_by_node():
    assert noise_budget.part("xc1.xm10z") == ("a", "xc1")
    assert noise_budget.part("xc2.xm1") == ("a", "xc2")
    assert noise_budget.part("xc1.xm1") == ("b", "xc1")
    assert noise_budget.part("xc3.xm10") == ("b", "xc3")
    assert noise_budget.part("xc3.xm9") == ("b", "xc3")
    assert noise_budget.part("xbias.xmpr") == ("a", "bias")
    assert noise_budget.part("xcap.xsa4") == ("c", "top")
    assert noise_budget.part("rsrc") == ("c", "top")
    with pytest.raises(ValueError):
        noise_budget.part("xc4.xm10")


def test_noise_budget_groups_and_sorts_in_both_orders():
    rows = [("xc1.xm3", 3e-6), ("xc1.xm10", 4e-6), ("xr2a", 1e-6), ("xc2.xm5", 2e-6)]
    for order in (rows, rows[::-1]):
        parts = noise_budget.budget(order)
        assert parts["a"] == {"xc1": [("xc1.xm10", 4e-6), ("xc1.xm3", 3e-6)]}
        assert parts["b"] == {"xc2": [("xc2.xm5", 2e-6)]}
        assert noise_budget.rss(v for _, v in parts["a"]["xc1"]) == pytest.approx(5e-6)


def test_psrr_rank_moves_every_vdd_terminal_body_included():
    from measure import psrr_rank
    lines = [".subckt cell a b vdd vss", "XM1 a b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1",
             "XM2 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1", "XM3 a b a vdd sky130_fd_pr__pfet_01v8 W=8 L=1",
             "XR1 vdd a vss sky130_fd_pr__res_high_po w=0.35 l=10", "XC1 b vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
             ".ends cell"]
    out, moved = psrr_rank.split_cell(lines, "cell", "cell__x1")
    assert moved == ["xm1", "xm3", "xr1", "xc1"]
    assert out[0] == ".subckt cell__x1 a b vdd vss"
    assert "XM1 a b vdd__xm1 vdd__xm1 sky130_fd_pr__pfet_01v8 W=8 L=1" in out
    assert "XM3 a b a vdd__xm3 sky130_fd_pr__pfet_01v8 W=8 L=1" in out
    assert "XM2 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1" in out
    assert "XC1 b vdd__xc1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in out
    assert "v_xr1 vdd__xr1 vss dc {vdd} ac 1" in out
    with pytest.raises(ValueError):
        psrr_rank.split_cell([line for line in lines if "vdd" not in line.split()[1:5]] + [".ends cell"],
                             "cell", "cell__x1")


def test_psrr_rank_groups_extracted_fingers_and_wires():
    from measure import psrr_rank
    lines = [".subckt ccii d9 ib vdd vss", "X9 vdd ib d9 vdd sky130_fd_pr__pfet_01v8 w=8 l=8",
             "X40 d9 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8", "X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8",
             "Cw17 d9 vdd 3.7e-14", ".ends ccii"]
    out, moved = psrr_rank.split_cell(lines, "ccii", "ccii__xc1", group=True)
    assert moved == ["pfet_01v8__d9__ib", "pfet_01v8__vdd", "c__d9"]
    assert "X40 d9 ib vdd__pfet_01v8__d9__ib vdd__pfet_01v8__d9__ib sky130_fd_pr__pfet_01v8 w=8 l=8" in out
    assert sum(line.startswith("v_pfet_01v8__d9__ib ") for line in out) == 1
    assert "Cw17 d9 vdd__c__d9 3.7e-14" in out


PSRR_CASES = ["case full 0 0.1 0", "case full 1 0 0.2", "case block:bias 0 0.05 0", "case block:bias 1 0 0.4",
              "case block:ccii1 0 0.2 0", "case block:ccii1 1 0 0.1"]


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_rank_reads_and_ranks_in_either_order(order):
    from measure import psrr_rank
    results = psrr_rank.parse("\n".join(["noise before", *PSRR_CASES[::order]]), ["full", "block:bias", "block:ccii1"])
    assert results["block:bias"] == (0.05, 0.4j)
    rows = psrr_rank.rank(results, "block:")
    assert [row[0] for row in rows] == ["bias", "ccii1"]
    quiet, change, own = rows[0][1][0]
    assert quiet == pytest.approx(-26.02, abs=0.01)
    assert change == pytest.approx(-6.02, abs=0.01)
    assert own == pytest.approx(-26.02, abs=0.01)
    assert rows[0][1][1][1] == pytest.approx(6.02, abs=0.01)
    assert [row[0] for row in psrr_rank.rank(results, "block:", sort=1)] == ["ccii1", "bias"]


def test_psrr_rank_refuses_missing_and_garbled_cases():
    from measure import psrr_rank
    names = ["full", "block:bias", "block:ccii1"]
    with pytest.raises(ValueError):
        psrr_rank.parse("\n".join(PSRR_CASES[:-1]), names)
    with pytest.raises(ValueError):
        psrr_rank.parse("\n".join(PSRR_CASES + ["case full 0 0.1"]), names)
    with pytest.raises(ValueError):
        psrr_rank.parse("\n".join(PSRR_CASES[:-1] + ["case block:ccii1 1 0 nan"]), names)
    with pytest.raises(ValueError):
        psrr_rank.parse("\n".join(PSRR_CASES[:-1] + ["case block:ccii1 1 0 0.1x"]), names)
    with pytest.raises(ValueError):
        psrr_rank.parse("\n".join(PSRR_CASES + ["case full 0 0.1 0"]), names)
