# Gate window of M9 set by the follower's threshold

**Seen.** On the schematic conveyor, `signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2` read a gate window of -73.0 mV and a Y-current change of 33.0 nA at -20 C (6.8 mV and 25.2 nA at 105 C), and `signoff sim signoff/aaf.toml transient --corner slow -j 2` read a held THD of -45.1 dBc at -20 C (-46.8 dBc at `out` before the sampler).

**Cause.** Three parts, at slow, -20 C, from development copies of the ccii_dc and transient decks with device currents and internal nodes saved:

- Over the sweep of +/-0.23 V, CCII1's M7 falls from 0.958 to 0.909 uA while its cascoded sink holds 0.926 uA, most of it in the top 90 mV where M7's Vsd falls from 0.22 to 0.13 V; CCII3's M7 falls from 1.93 to 1.69 uA (Vsd 0.11 V at the top).
- A 0.2 V tone through the DC transfer gives 0.28 mV of second harmonic at X1: 0.12 mV from VGS5 (M7's falling current) and 0.16 mV from VGS9 (M9's Vds shrinks as X nears d9). X3 adds 0.15 mV more at DC, CCII2's Y current through R2.
- In the transient, the held second harmonic is 1.05 mV (-45.4 dBc): X1 0.30 mV, X3 0.86 mV, `out` 0.86 mV. With the sampler replaced by a plain 2 pF, X3 reads 0.53 mV (-51.4 dBc) and X1 0.31 mV. The sampler's kick, which reaches CCII3's g through M9's gate capacitance (note 14), is the largest part. CCII1's Y-to-X path is a third of it.

The window itself is M9's gate-source voltage: g = X + VGS9, so at slow the row needs VGS9 at most vdd/2 - 0.41 V = 0.40 V. The lvt follower reads 0.465 V at CCII1's 7.4 uA and 0.489 V at CCII3's 14.8 uA (single-device deck, 192/0.5, source at 1.0 V, ss, -20 C). No size of the Y side moves that, and lower current density costs M9's transit frequency (note 20).

**Attempt 1.** Dynamic-threshold followers: the bodies of M5 and M9 tied to g. The gate window read +9.4 mV and the Y current 20.7 nA at -20 C, but at 105 C the forward-biased source junctions draw about 0.1 uA from g (single-device deck, ss, 105 C): X offset -21.7 mV and Y-current change 48.9 nA (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`, schematic). Not kept.

**Attempt 2.** M5 and M9 as native 5 V nfets (nfet_05v0_nvt, 6/0.9 and 48/0.9), bodies at vss. In CCII1 at slow, -20 C, VGS9 is 0.32 V at vcm and 0.35 V at the top of the sweep, where the lvt follower read 0.46 and 0.47 V. Its gm is 0.23 mS on 23 fF of gate capacitance, where the lvt device had 0.22 mS on 353 fF (development copy of the ccii_dc deck). The two body effects cancel, since M5 and M9 carry one current density at nearly one source voltage. XCG is 1 pF: above gm5/XCG, g follows y without M5's body effect, so X lags. At 2.3 pF, f0 fell 6 % and slow needed code 1. At 0.5 pF, Q fell to 0.678 at fast. At 1 pF the codes are 3, 13 and 29 (slow, tt, fast), and Q is 0.690 to 0.725. Schematic figures, each from `signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2`:

| Figure | slow -20 C | slow 105 C | before |
|---|---|---|---|
| gate window (ccii_dc) | +36.6 mV | +132.8 mV | -73.0 / +6.8 mV |
| Y-current change (ccii_dc) | 21.9 nA | 21.0 nA | 33.0 / 25.2 nA |
| held THD (transient) | -51.5 dBc | -53.7 dBc | -45.1 / -48.1 dBc |
| sampled gain (transient) | -0.33 dB | -0.46 dB | -0.24 / -0.40 dB |

After the change, at slow, -20 C, CCII1's M7 stays above 0.24 V of Vsd and falls linearly from 0.966 to 0.940 uA. The two body effects (0.28 mV of second harmonic in VGS5, 0.23 mV in VGS9) leave 0.05 mV at X1 through the DC transfer. In the transient the second harmonic is 0.045 mV at X1 (-72.8 dBc), 0.38 mV at `out` and 0.49 mV held (-51.8 dBc). With a plain 2 pF in place of the sampler, `out` reads 0.07 mV (-69.1 dBc). What is left is the kick: node B carries 0.44 mV of second harmonic with the sampler and 0.02 mV without it (the same development copies).

**Status.** Not kept. The native nfet is not among the devices that the specification allows (nfet_01v8, nfet_01v8_lvt and pfet_01v8), so the cell keeps its lvt M5 and M9, and both rows stay open with these attempts and those of notes 15 and 20 recorded. The attempt did show where the held distortion comes from: with X1's own second harmonic taken out, the sampler's kick at node B is what remains, so the kick's path (X3, M9's gate capacitance, g, XCG, B) is where THD at slow, -20 C is worked next. A lower impedance level doubles the capacitance at B, which halves the kick's voltage there.
