# Level-shift source and sink did not match

**Seen.** With the bias block's servo driving `vls`, every conveyor latched with X near 1.75 V and d9 at the rail, and the filter's operating point sat at the supply (`ccii_dc` printed 893 mV of X offset at tt, -20 C). On the bench with a hand-set `vls`, M9 carried 13.7 uA instead of 20 uA and the Z output was off by about 3.5 uA.

**Cause.** The level-shift pfet at d9 (W=4 L=2) ran at Vsd = 0.23 vdd with Vsg near 1.35 V, at the edge of triode, while the pfet that sets the sink at fb ran saturated at Vsd near 1.1 V. The sink took up to 20 % more than the source gave, and the difference came out of M9. The servo's replica had the same asymmetry, so the shift that it set was not the conveyors' shift. With too large a drop across RLS, fb could not rise far enough to turn M10 on against M11, and the follower loop latched.

**Fix.** The level-shift pfets are W=80 L=2, which keeps them near weak inversion and saturated at Vsd = 0.23 vdd. The branch that sets the sink runs through a copy of RLS and a diode of M10's drop, so its pfet sees the same Vsd as the one at d9. The replica in `bias` is built the same way. Source and sink now agree within 0.2 % (7.245 and 7.260 uA at tt, 27 C, on a development bench of one conveyor with the real bias).
