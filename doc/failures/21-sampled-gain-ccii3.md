# Sampled gain fell with a lighter d9 capacitor on CCII3

**Seen.** With 0.29 pF at d9 of CCII3 the sampled passband gain at slow was -0.33 dB at -20 C and -0.40 dB at 105 C, against -0.09 and -0.19 dB with the earlier 2.3 pF and 1.9 kOhm (`signoff sim signoff/aaf.toml transient --corner slow -j 2`, schematic). The small-signal gain at 10 kHz did not move (-0.18 dB, `ac`).

**Cause.** The ADC's capacitor starts each track at the ADC's own mid-supply, so the charge it draws through Riso scales with the signal; what is left of that kick at the end of track reads as gain. A lighter d9 recovers X3 less well from the kick. Cc3 0.8 pF gave -0.28 dB, 1.2 pF -0.27 dB, 2.3 pF -0.17 dB with the rest of the new conveyor; the series resistor made little difference (0.8 pF with 1.9 or 8 kOhm: -0.27 and -0.28 dB).

**Fix.** 0.8 pF with 8 kOhm at CCII3: -0.27 dB at -20 C and -0.35 dB at 105 C at slow, inside the -0.5 dB row; held THD -48.2 dBc at slow, -20 C against -47.0 dBc before (`signoff sim signoff/aaf.toml transient --corner slow -j 2`). At tt it reads -0.19 and -0.24 dB, at fast -0.14 and -0.18 dB (`--corner tt`, `--corner fast`). Q costs 0.0005 over 0.29 pF. The remaining 0.1 dB against 2.3 pF is not recovered.
