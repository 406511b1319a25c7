# Off trim bits leave floating bottom plates

**Seen.** A bit that is switched out leaves its bottom plate floating on the switch's drain junction, which sees the swing through the MIM capacitor. With the array alone driven at 100 kHz on its development bench, the current THD at code 0 was -42.7 dB at fast and -51 dB at slow.

**Cause.** The junction capacitance is nonlinear, and nothing holds the floating plate.

**Fix.** None yet. A pull-down driven by the inverted trim bit needs complementary trim pins or a supply pin on the array. In a development transient of the whole filter at tt, code 31 (no floating plate) and code 13 gave the same distortion at node B, so this is not what limits THD now.
