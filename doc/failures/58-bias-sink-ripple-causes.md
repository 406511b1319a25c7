# The bias sinks carried a third of their current per volt of supply ripple

**Seen.** With an ac part added to `benches/bias_sinks.sp` (the bias alone, each sink loaded as a conveyor loads it, 1 V of ripple on vdd), the drawn bias gave these relative sink current ripples at 1 MHz (`signoff sim signoff/bias.toml sinks --corner X -j 2`, extracted):

| Corner | ib1 | ib2 | ib3 | ibuf | n1 |
|---|---|---|---|---|---|
| slow, -20 C | 0.322 | 0.314 | 0.436 | 0.596 | -26.9 dB |
| slow, 105 C | 0.227 | 0.222 | 0.307 | 0.417 | -26.6 dB |
| tt, -20 C | 0.287 | 0.280 | 0.369 | 0.492 | -27.9 dB |
| tt, 105 C | 0.209 | 0.204 | 0.267 | 0.356 | -27.2 dB |
| fast, -20 C | 0.267 | 0.260 | 0.329 | 0.421 | -28.5 dB |
| fast, 105 C | 0.195 | 0.190 | 0.239 | 0.306 | -27.6 dB |

against 0.1 per volt on ib1 and ib2 and 0.05 on ib3. The schematic bias gave 0.135 (ib1) and 0.198 (ib3) with n1 at -35.6 dB (slow, -20 C, `--schematic`).

**Cause.** The multiplier's own current ripple, made larger by the drawn wiring, shared by every sink on n1. At slow, -20 C, on the extracted netlist with chosen capacitors removed: all wiring capacitance removed, 0.151 (ib1) and 0.219 (ib3), n1 at -34.3 dB; only the capacitors that touch p removed, 0.194 and 0.264; only n1's, 0.253 and 0.344; junction areas set to zero as well as no wiring, 0.134 and 0.196. The capacitive coupling from the lines through the sinks' gate-drain capacitance is small: 0.7 fF for MO1 and 4.2 fF for MO3, about -49 dB on n1. In the schematic the multiplier's loop takes p's ripple into n1: p follows vdd, MN2's drain conductance with about 1 V of ripple on it gives 166 nA per volt (less 90 nA through its body term as ns moves), MP1's gives 42 nA, and MP1 mirrors the sum into MN1. Each sink adds its own drain conductance, its line following vdd: 0.065 of its current per volt for MO1 at 0.40 V and 0.086 for MO3 at 0.33 V (gm/Id 11.6 at slow, -20 C). ib3 reads worse than ib1 because its diode carries 2.5 times the current against the same gate area, so more of the sink's ripple reaches the diode and less the gate capacitance. p's wiring is failure note 44.

**Fix.** The sinks no longer sit on n1: they copy a separate reference, four sink units (MN1S) fed by MPQ, through a low-pass (RF into MCF, 16 pF of lvt gate), and they are cascoded (note 59). The cascodes' gate is low-passed the same way (RG, RG2 into MCV), and a window comparator shorts both filters at start-up (note 60). Drawn: ib1 and ib2 0.032 to 0.050 per volt, ib3 and ib4 0.047 to 0.072 (`signoff run signoff/bias.toml -j 2`); ib3 and ib4 still miss 0.05 at -20 C and at slow, 105 C (note 61).
