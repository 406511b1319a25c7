"""Model bench: fit the conveyor model at the corner, then the filter on it against the transistors."""
import os
import subprocess
import sys

from measure import io, netlist, response, spice, trim, trimmed
from model import fit

# the fitted alpha of the conveyors whose Z current carries signal
SIGNAL_Z = (1, 2)


def compile_model(folder):
    """model/ccii.va compiled by OpenVAF into the run folder."""
    osdi = os.path.join(folder, "ccii.osdi")
    done = subprocess.run(["openvaf", "model/ccii.va", "-o", osdi], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(osdi):
        sys.exit(f"model: openvaf failed on model/ccii.va:\n{done.stdout}{done.stderr}")
    return os.path.abspath(osdi)


def model_top(top):
    """The top cell with its three conveyors replaced by model cards ccii_c1..3.

    Each conveyor's d9 network goes too: the block bench that the model is
    fitted from carries it, so its effect is in the fitted poles.
    """
    lines = netlist.subckt(top, "aaf")
    lines[0] = lines[0].replace(" aaf ", " aaf_model ", 1)
    for n in (1, 2, 3):
        y, x, z, _ib, _vls, _d9, vdd, vss = netlist.instance_words(lines, f"Xc{n}")[1:-1]
        lines = netlist.replace_instance(lines, f"Xc{n}", f"Nc{n} {y} {x} {z} {vdd} {vss} ccii_c{n}")
        for device in (f"XRz{n}", f"XCc{n}"):
            netlist.instance_words(lines, device)
            lines = [line for line in lines if not line.split() or line.split()[0].lower() != device.lower()]
    return "\n".join(lines) + "\n"


def model_deck(header, cells, parameters, code, analysis, source=None):
    """The filter on model conveyors at one code, with the kit's R and C and the sampler.

    source, when given, replaces the fixture's signal source line.
    """
    top = open("circuit/aaf.spice").read()
    sampler = open("benches/lib/adc_sampler.spice").read()
    text = [f"aaf on model conveyors, code {code}", f".include {header}", f".include {parameters}",
            cells, sampler, model_top(top)]
    fixture = netlist.filter_fixture(code, "aaf_model", source_ac=True)
    if source:
        fixture = netlist.replace_instance(fixture, "Vsig", source)
    text += fixture + [".control"] + analysis + [".endc", ".end"]
    return "\n".join(text) + "\n"


AC_MODEL = trim.ac_lines("ac_model")


def filter_figures(freq, h):
    f0, q, _ = trim.pole_frequency(freq, h)
    return f0, q, response.f3db(freq, h)


def fit_at_corner(folder, header, cells, where):
    """Block bench of the three conveyors, their fit and its parameter file."""
    deck = spice.with_header(open("benches/ccii_ac.sp").read(), header, cells)
    print("model: block bench of the three conveyors", flush=True)
    blocks = spice.run(folder, "blocks", deck)
    fits = fit.fit_folder(blocks)
    parameters = os.path.abspath(os.path.join(folder, f"ccii_{os.environ['SIGNOFF_CORNER']}.lib"))
    fit.write_parameters(parameters, fits, where)
    return fits, parameters


def transistor_trim(folder, header, cells):
    """The transistor filter's code chosen at 27 C, and its response at that code and the run temperature."""
    code = trimmed.choose(folder, header, cells)
    return code, trimmed.at_run_temperature(folder, header, cells, code)


def print_fits(fits):
    for n, p in sorted(fits.items()):
        io.figure(f"c{n}_beta_dc", p["beta0"])
        io.figure(f"c{n}_fbeta_mhz", p["fbeta"] / 1e6)
        io.figure(f"c{n}_fbz_mhz", p["fbz"] / 1e6)
        io.figure(f"c{n}_fbp_mhz", p["fbp"] / 1e6)
        io.figure(f"c{n}_rx_ohm", p["rx"])
        io.figure(f"c{n}_lx_uh", p["lx"] * 1e6)
        io.figure(f"c{n}_alpha_dc", p["alpha0"])
        io.figure(f"c{n}_falpha_mhz", p["falpha"] / 1e6)
        io.figure(f"c{n}_qalpha", p["qalpha"])
        io.figure(f"c{n}_rz_mohm", p["rz"] / 1e6)
        io.figure(f"c{n}_cz_ff", p["cz"] * 1e15)
        io.figure(f"c{n}_cy_ff", p["cy"] * 1e15)
        io.figure(f"c{n}_gy_ns", p["gy"] * 1e9)
        io.figure(f"c{n}_rx_dc_ohm", p["rx_dc"])
    worst = max((fits[n]["alpha0"] for n in SIGNAL_Z), key=lambda a: abs(a - 1.0))
    io.figure("alpha_dc", worst)
    io.figure("alpha_pole_mhz", min(fits[n]["falpha"] for n in SIGNAL_Z) / 1e6)


def run_context():
    """Run folder, header, cells and a name of the corner, from signoff's environment."""
    where = (f"{os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, "
             f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C)")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            open(os.environ["SIGNOFF_NETLIST"]).read(), where)


def main():
    folder, header, cells, where = run_context()
    osdi = compile_model(folder)
    code, (freq_t, h_t) = transistor_trim(folder, header, cells)
    fits, parameters = fit_at_corner(folder, header, cells, where)
    print(f"model: parameters written to {parameters}", flush=True)
    print_fits(fits)
    print(f"model: filter on model conveyors at code {code}", flush=True)
    work = spice.run(folder, "model", model_deck(header, cells, parameters, code, AC_MODEL),
                     first=[f"pre_osdi {osdi}"])
    t = io.read_table(os.path.join(work, "ac_model"), 3)
    freq_m, h_m = t[:, 0], t[:, 1] + 1j * t[:, 2]
    f0_t, q_t, f3_t = filter_figures(freq_t, h_t)
    f0_m, q_m, f3_m = filter_figures(freq_m, h_m)
    io.figure("code", code)
    io.figure("f0_transistor_mhz", f0_t / 1e6)
    io.figure("f0_model_mhz", f0_m / 1e6)
    io.figure("q_transistor", q_t)
    io.figure("q_model", q_m)
    io.figure("f3db_transistor_mhz", f3_t / 1e6)
    io.figure("f3db_model_mhz", f3_m / 1e6)
    io.figure("f0_error_pct", 100.0 * (f0_m / f0_t - 1.0))


if __name__ == "__main__":
    main()
