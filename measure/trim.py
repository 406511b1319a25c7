"""Trim search and the filter's figures from the code sweeps of a bench."""
import os

from measure import io, netlist, response

F_TARGET = 2.0e6
CODES = range(32)
NOMINAL_CODE = 13
FIT_BAND = (1e3, 5e6)
# the fitted form: the pole pair, the real pole that Riso and the sampler's 2 pF add
# after X3 (near 10 MHz), and one pole more over three zeros for the X ports and the
# conveyors' lag; the pair is kept (row f0_fit_band: it moves little with the band)
FIT_POLES, FIT_ZEROS = 4, 3
# the filter's small-signal sweep, as the ac bench (benches/ac.sp) runs it, for the trim
# search of the other benches and the model filter: ngspice spreads the points so
# that the sweep ends on its stop frequency, so every search fits on the same grid
AC = "ac dec 20 1k 25meg"


def ac_lines(table):
    """Control lines: the response from in to the ADC's reading, (hp - hn) / (in - vcm), written as a table."""
    return [AC, "let h = (v(hp) - v(hn)) / (v(in) - v(vcm))", f"wrdata {table} h"]


def code_sweep(tag, codes=CODES):
    """Control lines: each code set on the trim pins' sources et0..et4, its response written as ac_TAG_cN."""
    lines = []
    for code in codes:
        lines += [f"alter et{n} gain = {bit}" for n, bit in enumerate(netlist.trim_bits(code))]
        lines += ac_lines(f"ac_{tag}_c{code}") + ["destroy"]
    return lines


def sweep(folder, tag, codes=CODES):
    """Responses of each code written by a bench as ac_TAG_cN."""
    out = {}
    for code in codes:
        t = io.read_table(os.path.join(folder, f"ac_{tag}_c{code}"), 3)
        out[code] = (t[:, 0], t[:, 1] + 1j * t[:, 2])
    return out


def pole_frequency(freq, h, band=FIT_BAND):
    """f0, Q and DC gain of the response's lowest complex pole pair, fitted over band."""
    inside = (freq >= band[0]) & (freq <= band[1])
    return response.fit_poles(freq[inside], h[inside], FIT_POLES, FIT_ZEROS)


def choose_code(responses):
    """Code whose pole frequency lies nearest the target, with every code's f0."""
    f0 = {code: pole_frequency(*responses[code])[0] for code in responses}
    best = min(f0, key=lambda code: abs(f0[code] - F_TARGET))
    return best, f0


def error_pct(f0):
    return 100.0 * (f0 / F_TARGET - 1.0)
