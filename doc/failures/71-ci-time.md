# The CI job ran past its 120 minutes

**Seen.** The CI job on commit 163088e did not finish within its 7200 s. On an 8-core machine (AMD EPYC, family 23, 8 MiB of L3 cache), `.ci/run` on a fresh clone of 5f4d50a took about 142 min, of which the filter's sign-off (`signoff run signoff/aaf.toml`) took 137 min: 125 min of benches, with the stopband run at slow, -20 C cut at its 30 minutes, then the planted faults. The other configurations took about 2 min together. Read from that sign-off's run folders, in CPU minutes: Monte Carlo about 400 (100 samples of 4 to 5 min), transient about 150 (7 runs of 19 to 25 min), trim change about 90, ccii_dc about 60, kick about 42, ac about 40.

**Cause.** Two things, and the order of the benches.

- The filter's operating point does not converge by Newton's iteration from ngspice's start: every analysis fell to dynamic gmin stepping, about 430 iterations and 2 to 3 s (`.option acct` on a Monte Carlo sample's deck: 529 iterations, 2.28 s, of a 4.75 s run). An ac analysis of 88 points took about 0.6 s after it. The ac deck starts 64 analyses (each trim code at the run temperature and at 27 C), and every trim search 32, so most of their time went to the operating point. Raising the iteration limit (itl1 = 1000) did not make Newton converge; the same deck with its own solution as a `.nodeset` converged in 6 iterations, and from the solution at code 0 and -20 C the operating points at code 31, code 15 and 27 C took 30 iterations together.
- ngspice's default solver, Sparse 1.3, spent 17 % of a transient in factoring. With KLU the same 3 us of the transient bench at tt took 37.3 s against 49.3 s, with the same 7,548 iterations, 2,661 timepoints and 82 rejected.
- signoff queues a bench's runs at the first row that uses it, the locked rows first and then the project's, and runs eight at a time; the stopband bench, one run of two long transients, has only a row of the project's, stood near the end and began at minute 95. (The sign-off of 950f305, with the benches listed in another order, still started ac, transient and Monte Carlo first, the order of the locked rows; it was stopped there.)

**Runs.** Each figure is from `signoff sim signoff/aaf.toml BENCH --corner CORNER`, compared with the same run in the sign-off of 5f4d50a.

1. The ac deck run from an operating point solved at the run temperature: at tt, 105 C the 27 C analyses fell back to gmin stepping (all 32); a solution at 105 C is no start for 27 C.
2. Solved at 27 C (the trim temperature) instead: no gmin stepping at tt, nor at slow; at fast, -20 C, 16 of the 33 analyses at -20 C still fell back. The figures agreed with the sign-off's within its numerical tolerance: the same codes (tt 15, slow 5, fast 30), f0 after trim -0.64936 % against -0.649362 % (tt), -0.57294 % against -0.572391 % (fast); alias 18-22 MHz 31.0377 dB against 31.0422 dB at fast, 27 C, the largest difference; offsets within 0.7 uV. Four Monte Carlo samples at slow (`--samples 4`): the same offsets within 0.3 uV, the same codes and pass, mc_f0_error_pct 2.85484 against 2.85583 % (sample 1); about 100 s a sample with four runs at once, against 4 to 5 min before.
3. KLU for every simulation (`[spice] options = "klu"`): the ac bench failed ("doAnalyses: out of memory"), since ngspice's KLU cannot take a `.nodeset` ("KLU mode cannot create a new element"). KLU is therefore set in the four long transient decks only (transient, stopband, kick, trim change), none of which has a nodeset.
4. A nodeset for ccii_dc's dc sweeps: every sweep point converged without gmin stepping (67 iterations for 5 points, against 3,301), but `v(out)` read 0.54 mV higher at the first point. The two starts reach different solutions of the same circuit there, so ccii_dc keeps its start and its time; which node is so weakly held is not traced.

5. With KLU, the four long benches at once, eight runs on the 8 cores (`signoff sim signoff/aaf.toml stopband --corner slow`, and transient, kick and trim_change at tt, started together): the stopband run took 21.3 min, its first transient 10.8 min beside the others (15.4 min beside the sign-off's runs before); transient runs 14.7 to 15.3 min (19 to 25 min before); trim change 10.2 and 11.0 min; kick 5.7 and 6.2 min. Every figure agreed with the sign-off of 5f4d50a to four digits or more: transient at tt, 27 C gain -0.21427 dB and THD -51.546 dBc (-0.214265, -51.5458); kick recovery 58.99 and 57.237 ns (58.9904, 57.2368); trim change settling 0.35 us at both temperatures, excursion 41.705 mV (41.7044). The stopband level error read 0.69763 dB; the sign-off of 5f4d50a has no figure for it (its run was cut).

**Fix.** `measure/spice.py` solves a deck's circuit once at a given temperature (`operating_point`, ngspice's `wrnodev`) and runs the deck with that solution as its nodeset. The trim search of `measure/trimmed.py` runs so, solved at 27 C, and the ac and Monte Carlo benches run `benches/ac.sp` so through `measure/deck.py`, a command bench in place of the deck bench; the deck is unchanged. The transient, stopband, kick and trim-change decks set `.options klu`. The project's own rows in `signoff/aaf.toml` are listed with the benches of the longest runs first (stopband, trim change, ccii_dc, kick). No circuit, limit, row, corner, sample count or analysis changed.

**Status.** Closed by the fix; the CI job on a fresh clone is the check of its time.
