# Held THD limited by the sampler's kick

**Seen.** With X3 wired straight to the ADC pin, held THD was -39.2 dBc at tt and -33.8 dBc at slow, -20 C (`signoff run signoff/aaf.toml`, first full run), while the same filter driving a plain 2 pF reached -71 dBc at node B in a development transient.

**Cause.** Each track phase connects 2 pF, reset to the ADC's vdd/2, onto the output: a step of up to 0.2 V. The kick reaches g of the output conveyor through M9's gate-source capacitance, and the M5 diode, in weak inversion, rectifies it into a net charge on node B, which is high impedance. Node B then carried mostly second harmonic (-42 dBc).

**Attempts.**
1. Half the current in M7 with M9 twice as wide, for more room under vdd at g: node B -42.1 dBc, no change.
2. Twice the class-AB source strength: node B -40.3 dBc, no change (reverted).
3. A MIM capacitor from g to y so the kick reaches y linearly: 0.5 pF gave -47.7 dBc at node B and -40.1 dBc held at tt; 1.5 pF gave -42.5 dBc at node B. 0.5 pF is kept.
4. A res_high_po resistor between X3 and the ADC pin, so the kick reaches X3 as a bounded current. At 3.4 kOhm held THD was -57 dBc at tt in a development transient. The value sets a balance: a small resistor leaves an overshoot of the kick in the held sample (held gain up to +0.27 dB at slow, -20 C, with 4.8 kOhm, `signoff sim signoff/aaf.toml transient --corner slow`), a large one leaves the RC unsettled after 50 ns. 5.5 kOhm (tau 11 ns) is kept.

**Status.** Closed at the three corners: the full sign-off run reads -45.5 dBc held THD and +0.10 dB sampled gain at worst (slow, -20 C).
