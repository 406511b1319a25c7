# The biquad fit read the pole pair 4 to 5 % low

**Seen.** The trim search and every f0 figure took f0 from a biquad, two zeros over two poles, fitted to the response from `in` to the ADC's reading from 1 kHz to 5 MHz. On the ac bench's responses at tt, 27 C, code 12 (every leaf extracted), that fit read 2.065, 2.046, 2.009, 1.963 and 1.927 MHz over bands from 1 kHz to 2, 3, 5, 10 and 20 MHz. Fits with one pole more (two zeros over three poles) read the pair at 2.097 to 2.107 MHz, and fits with two more (three zeros over four poles) at 2.092 to 2.096 MHz, over the same bands. The chosen codes (tt 12, slow 3, fast 27) therefore held the pair about 5 % above 2 MHz. The f0-after-trim row passed because the trim search and the row used the same fit.

**Cause.** Riso (6.4 kOhm) into the sampler's 2 pF adds a real pole near 10 MHz after X3. A biquad has no term for it, so the least-squares fit trades it against the pair and reads f0 low, by an amount that depends on the band. Two zeros over three poles on the same response finds the pair at 2.1 MHz with Q 0.71, the extra pole at 9.8 MHz and a right-half-plane pair of zeros at 3.5 +/- 7.0j MHz. The known-answer case `tests/cases/biquad_real_pole.txt` is that response: the biquad form reads it 4.3 % low, and the pair's fit finds it within 0.5 % over every band.

**Runs.**

1. The pair of two zeros over three poles as the estimate, and the trim search still on the biquad (commit 3fe5427): `signoff sim signoff/aaf.toml ac --corner tt -j 3` printed f0_trimmed +4.83 % at code 12, a miss against +/-3.5 %.
2. The trim search on the pair of two zeros over three poles (commit 9156afc and the first start of the whole sign-off, stopped after its ac bench): codes tt 15, slow 5, fast 30, f0 after trim -0.62, -0.43 and -0.35 %. The new row f0_fit_band (the pair's f0 over fit bands that end on 2, 3, 5, 10 and 20 MHz, within 1 %) missed at fast, -20 C (1.09 %) and slow, -20 C (1.07 %): over the 20 MHz band the conveyors' lag enters, which that form has no term for.
3. Three zeros over four poles (commit 5940124): on the same responses, refitted, the band spread fell to 0.32 % at most. `signoff run signoff/aaf.toml -j 5` on that commit: codes tt 15, slow 5, fast 30; f0 after trim -0.65 % (tt), -0.49 % (slow), -0.57 % (fast); f0_fit_band 0.32 % at worst (slow, -20 C).

**Fix.** `measure.trim.pole_frequency` fits three zeros over four poles from 1 kHz to 5 MHz (`measure.response.fit_poles`) and returns the lowest complex pair: the pair, the real pole after X3, and one pole and zero more for the X ports and the conveyors' lag. The trim search, the f0 rows over temperature, the pre-trim spread, Q, the Monte Carlo trim, the model bench (transistors and model) and the model sweeps all take it. No circuit, layout or limit changed.

**Status.** Closed. The -3 dB frequency now lies 5 to 7 % below f0 at the chosen codes, because of the same real pole. The array's range is no longer centred on the codes: at the crossing of slow transistors with low resistors and capacitors the trim takes code 31, the last (doc/crossings.md).
