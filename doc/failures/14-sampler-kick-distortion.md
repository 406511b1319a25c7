# Held THD limited by the sampler's kick

**Seen.** Held THD at tt was -39.2 dBc and -37.3 dBc at -20 C, while the same filter driving a plain 2 pF reached -71 dBc at node B and -60 dBc at the output.

**Cause.** Each track phase connects 2 pF reset to the ADC's vdd/2 onto the output, a step of up to 0.2 V. The kick reaches g of the output conveyor through M9's gate-source capacitance, and the M5 diode, in weak inversion, rectifies it into a net charge on node B, which is high impedance. Node B then carries mostly second harmonic (-42 dBc).

**Attempts.**
1. Half the current in M7 with M9 twice as wide, for more room under vdd at g: node B -42.1 dBc, no change.
2. Twice the class-AB source strength: node B -40.3 dBc, no change (reverted).
3. A MIM capacitor from g to y so the kick reaches y linearly: 0.5 pF gave -47.7 dBc at node B and -40.1 dBc held at tt; 1.5 pF gave -42.5 dBc. 0.5 pF is kept.

**Status.** Open: the THD row stays on the pending list. An output stage that holds X3 through the kick, or an isolating stage in front of the sampler, is the next step.
