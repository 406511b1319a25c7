"""Figures of the ac bench: trim at 27 C, response at the run temperature."""
import os

from measure import io, response, trim

# bands that fold onto 0-2 MHz at 10 MS/s
ALIAS_BANDS = {"atten_8_12_db": (8e6, 12e6), "atten_18_22_db": (18e6, 22e6)}
# upper edges of the fit bands (from 1 kHz) over which the pole frequency should barely move
BAND_EDGES = (2e6, 3e6, 5e6, 10e6, 20e6)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("post_ac: reading code sweeps at 27 C and at the run temperature", flush=True)
    code, f0_27 = trim.choose_code(trim.sweep(folder, "27"))
    freq, h = trim.sweep(folder, "run")[code]
    f0, q, _ = trim.pole_frequency(freq, h)
    io.figure("code", code)
    io.figure("f0_trim_error_pct", trim.error_pct(f0_27[code]))
    io.figure("f0_untrimmed_error_pct", trim.error_pct(f0_27[trim.NOMINAL_CODE]))
    io.figure("f0_error_pct", trim.error_pct(f0))
    io.figure("gain_db", response.gain_db(freq, h, 1e4))
    io.figure("peaking_db", response.peaking_db(freq, h))
    io.figure("q", q)
    io.figure("f3db_mhz", response.f3db(freq, h) / 1e6)
    io.figure("f90_mhz", response.phase_crossing(freq, h, -90.0) / 1e6)
    spread = [trim.pole_frequency(freq, h, (trim.FIT_BAND[0], edge))[0] for edge in BAND_EDGES]
    io.figure("f0_band_spread_pct", 100.0 * (max(spread) - min(spread)) / trim.F_TARGET)
    for name, band in ALIAS_BANDS.items():
        io.figure(name, response.attenuation_db(freq, h, band))


if __name__ == "__main__":
    main()
