"""Figures of one Monte Carlo sample: trim at 27 C, gain and f0 at the run temperature."""
import os

from measure import io, response, trim

GAIN_DB = (-0.5, 0.2)
F0_TRIMMED_PCT = 3.5
F0_SPAN_PCT = 15.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("post_mc: trim at 27 C, judge gain and f0 at the run temperature", flush=True)
    code, f0_27 = trim.choose_code(trim.sweep(folder, "27"))
    freq, h = trim.sweep(folder, "run")[code]
    gain = response.gain_db(freq, h, 1e4)
    trimmed = trim.error_pct(f0_27[code])
    span = trim.error_pct(trim.pole_frequency(freq, h)[0])
    print(f"post_mc: code {code}, gain {gain:.3f} dB, f0 {trimmed:.2f} % at 27 C, {span:.2f} % here", flush=True)
    ok = GAIN_DB[0] <= gain <= GAIN_DB[1] and abs(trimmed) <= F0_TRIMMED_PCT and abs(span) <= F0_SPAN_PCT
    io.figure("pass", 1 if ok else 0)
    io.figure("mc_gain_db", gain)
    io.figure("mc_f0_trim_error_pct", trimmed)
    io.figure("mc_f0_error_pct", span)


if __name__ == "__main__":
    main()
