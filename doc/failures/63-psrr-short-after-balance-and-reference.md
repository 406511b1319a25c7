# Supply rejection still short of 30 dB at slow and tt with the balance and the reference conveyor

**Seen.** With A and B balanced to vdd and the sampler's reference side through a fourth conveyor (tried, failure note 64), supply rejection reads 26.0 / 23.9 dB at 1 / 9.9 MHz at slow, 29.1 / 26.8 dB at tt and 32.6 / 30.5 dB at fast (the worse of -20 and 105 C, `signoff sim signoff/aaf.toml psrr --corner CORNER -j 2 --out build/psrr_b_CORNER`, the bias from its schematic, the other leaves extracted). The rows ask 30 dB at every corner. With the balance alone, which is what is kept, they read 24.0 / 15.7, 26.2 / 17.6 and 29.0 / 20.0 dB (`--out build/psrr_a_bs_CORNER`; 23.9 / 16.1, 26.3 / 17.9 and 29.4 / 20.2 dB with the bias drawn).

**Cause.** Two paths are left, read on the deck that the slow run wrote with the buffer replaced by an ideal vdd/2 (26.8 / 29.6 dB). At 1 MHz it is the bias lines: `ib3` and `ib4` pass -27.6 dB of the ripple to their pfets' source-gate voltage at slow 105 C (-24.3 dB for ib3 with the bias drawn), and each conveyor's Z copies carry that into A, B and the reference (design review F6). At 9.9 MHz it is `vcm`, -11.3 dB from vdd/2 there, through the filter's response to `vcm` alone (-18.5 dB): the filter follows `vcm` only as far as A's and B's capacitance returns to `vcm`, and the balance puts more of it on the rails.

**Fix.** Not in this change. The sinks' current ripple is cut at its source in the bias (design review F6), which was redrawn (failure notes 58 to 61); the fourth sink `ib4` left again with the reference conveyor (failure note 64). For 9.9 MHz, return A's and B's wiring to `vcm` rather than to the rails in the pair's layout (its switched-out bottom plates and top-plate tracks, shielded by `bot`), which lowers the filter's response to `vcm`, and hold the buffer's output nearer vdd/2 above its loop's bandwidth (the split load, a larger share to vdd).

**The buffer's split load, tried after.** With the reference conveyor out, the balance in the pair and the drawn bias, the buffer taken from its schematic (development copies of the configuration, not kept), `signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/pv` read at slow, 105 C: 25.13 / 16.58 dB at 1 / 9.9 MHz with the 2 + 2 pF split; 25.11 / 16.33 dB with 1 pF to vdd and 3 pF to vss; 25.15 / 16.73 dB with 3 pF to vdd and 1 pF to vss. The split moves the 9.9 MHz figure by 0.2 dB either way, so it is not the lever; the ranking on the landed circuit (doc/psrr_ranking.md, "After the kept changes") points at the buffer's output pfet M6 instead.
