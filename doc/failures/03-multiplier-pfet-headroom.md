# Beta-multiplier pfets out of headroom at 1.62 V

**Seen.** The first multiplier pfets (W=4 L=4) needed Vsg near 1.4 V, which pushed MN2 into triode at 1.62 V.

**Cause.** Too high a current density in long pfets.

**Fix.** W=10 L=2 nf=2.
