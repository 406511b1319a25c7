# Sampled gain above its row at fast, -20 C

**Seen.** With the degenerated Z path, R1 at 16.5 kOhm and the extracted conveyor, the held passband gain at 100 kHz read +0.256 dB at fast, -20 C against +0.2 dB, and +0.174 dB at fast, 105 C (`signoff sim signoff/aaf.toml transient --corner fast -j 2`, extracted conveyor). The small-signal gain at 10 kHz was -0.17 dB there (`ac`), so the excess came from sampling. The schematic read +0.143 dB at the same corner (`--schematic`), R1 back at 20 kOhm +0.237 dB, and the design before the offset work -0.143 dB.

**Cause.** Each track starts the ADC's 2 pF at the ADC's own mid-supply, so X3 delivers a charge that scales with the signal. What X3's follower loop does not absorb within the track comes through R1 and R2 from X2 and X1 and is copied by their Z outputs onto C1 and C2, which raises the next samples. M10's degeneration lowers the shunt gm at X and the drawn cell's d9 and x capacitance slows the loop, so more of the kick goes that way. The cause was inferred from these runs and was not traced node by node.

**Fix.** Riso 6.6 kOhm instead of 5.5 kOhm, which lowers the kick's peak current and leaves a settling error of the opposite sign. At 6.2 kOhm the gain read +0.174 / +0.074 dB at fast and -0.167 / -0.342 dB at slow; at 6.6 kOhm +0.122 / +0.012 dB at fast, -0.029 / -0.184 dB at tt and -0.263 / -0.448 dB at slow (-20 / 105 C, `signoff sim signoff/aaf.toml transient --corner fast|tt|slow -j 2`, extracted conveyor). Held THD is -45.1 dBc at worst (slow, -20 C). The margin is 0.08 dB at fast and 0.05 dB at slow; the next step is a kick path that does not reach C1 and C2.
