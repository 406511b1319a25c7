"""Benches of the trimmed filter: trim search at 27 C, then the bench's deck at that code."""
import os

from measure import io, netlist, spice, trim
from measure.deck import command_line, report

TRIM_TEMP = 27


def sweep_deck(header, cells, codes=trim.CODES, temp=TRIM_TEMP):
    """Each code's response, written as ac_TAG_cN as the ac bench writes it.

    TAG is the temperature set here, or run at the corner's own (temp None).
    """
    tag = "run" if temp is None else f"{temp:g}"
    lines = [f"aaf responses at {'the run temperature' if temp is None else f'{temp:g} C'}",
             f".include {header}", cells, ".include circuit/aaf.spice", ".include benches/lib/adc_sampler.spice"]
    lines += netlist.filter_fixture(0, source_ac=True)
    lines += [".control"] + ([] if temp is None else [f"option temp={temp:g}"])
    lines += trim.code_sweep(tag, codes) + [".endc", ".end"]
    return spice.inline_includes("\n".join(lines) + "\n")


def choose(folder, header, cells):
    """The code whose pole frequency at 27 C lies nearest 2 MHz."""
    print("trimmed: every code at 27 C", flush=True)
    work = spice.run(folder, "trim", sweep_deck(header, cells), settle_at=TRIM_TEMP)
    code, f0 = trim.choose_code(trim.sweep(work, f"{TRIM_TEMP:g}"))
    print(f"trimmed: code {code}, f0 {trim.error_pct(f0[code]):+.2f} % at 27 C", flush=True)
    return code


def at_run_temperature(folder, header, cells, code):
    """The filter's response (freq, h) at one code and the run temperature."""
    print(f"trimmed: code {code} at the run temperature", flush=True)
    work = spice.run(folder, "run", sweep_deck(header, cells, [code], temp=None))
    return trim.sweep(work, "run", [code])[code]


def at_code(deck, code):
    """A bench deck with its trim pins Et0..Et4 set to a code; raises if a pin line is missing."""
    lines = deck.splitlines()
    for n, bit in enumerate(netlist.trim_bits(code)):
        lines = netlist.replace_instance(lines, f"Et{n}", f"Et{n} t{n} 0 vdd 0 {bit}")
    return "\n".join(lines) + "\n"


def run_bench(deck_path, post, folder, header, cells):
    """The deck at the chosen code; its printed figures, then the post script's."""
    code = choose(folder, header, cells)
    io.figure("code", code)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    text = spice.with_header(at_code(open(deck_path).read(), code), header, cells)
    print(f"trimmed: {deck_path} at code {code}", flush=True)
    report(spice.run(folder, name, text), name, post, deck_path)


def main(argv=None):
    command_line("trimmed", run_bench, __doc__, argv)


if __name__ == "__main__":
    main()
