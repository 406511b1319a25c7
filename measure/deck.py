"""A project deck run as a command bench, from its circuit's own operating point.

The ac bench's deck starts 64 ac analyses (every trim code at the run
temperature and at 27 C), each from an operating point of its own; run here,
the circuit is solved once first and each analysis starts from that solution
(spice.operating_point). The deck and its figures are as signoff runs a deck.
"""
import argparse
import importlib
import os

from measure import io, spice

# solved at the trim temperature: from that solution the operating points at
# -20 and 105 C take a few iterations too at tt and slow (at fast, -20 C about
# half of them still fall back to gmin stepping), while one solved at 105 C
# sent every 27 C analysis back to it at tt (failure note 71)
SETTLE_TEMP = 27


def report(work, name, post, deck_path):
    """The figures that the deck printed in work/name.log, then the post script's, read in work."""
    printed = io.printed_figures(open(os.path.join(work, f"{name}.log")).read())
    for figure, value in printed.items():
        io.figure(figure, value)
    if post:
        os.environ["SIGNOFF_DIR"] = work
        importlib.import_module(post).main()
    elif not printed:
        raise RuntimeError(f"{deck_path} printed no figure")


def run_deck(deck_path, post, folder, header, cells):
    name = os.path.splitext(os.path.basename(deck_path))[0]
    text = spice.with_header(open(deck_path).read(), header, cells)
    print(f"deck: {deck_path} from its operating point at {SETTLE_TEMP} C", flush=True)
    report(spice.run(folder, name, text, settle_at=SETTLE_TEMP), name, post, deck_path)


def command_line(tool, run, description, argv=None):
    """A deck bench's command line, DECK [--post MODULE], run as run(deck, post, folder, header, cells)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("deck")
    parser.add_argument("--post", help="module whose main() reads the run folder")
    args = parser.parse_args(argv)
    folder, header, cells = io.command_bench(tool)
    run(args.deck, args.post, folder, header, cells)


def main(argv=None):
    command_line("deck", run_deck, __doc__, argv)


if __name__ == "__main__":
    main()
