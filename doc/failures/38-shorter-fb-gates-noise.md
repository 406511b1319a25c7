# Less d9 capacitance at half the impedance level met the bounds but not the noise aim

**Seen.** At half the impedance level (note 29) the gates on fb at L=1 instead of 2 (M10 and M10Z 16/1, M12 4/1, and the replica M10R 8/1) took CCII2's X port inductance from 32.4 to 23.5 uH at tt, but raised the output noise from 175.4 to 182.5 uVrms, M10's share from 50.0 to 62.4 uV (`make noise-budget`, schematic). With XCB at 1 pF instead of 0.5 pF (w=l=22.2), MLSN and MLSM at 4/20 instead of 8/16, CCII2's d9 capacitor at 0.15 pF (w=l=8.5) with a 16 kOhm zero resistor (l=16.6), CCII3's zero resistor at 16 kOhm (l=17.2) and R1 at 8.6 kOhm (l=17.20), CCII2's X port read 2.77, 2.91 and 2.69 % of R1 at tt, slow and fast (`signoff sim signoff/aaf.toml model --corner tt|slow|fast -j 2`, rx and lx over R1 at each corner), and the noise 171.1 uVrms at tt, 105 C, code 12 (`make noise-budget`). With the array's fixed part at 4 x 1.029 pF (w=l=22.53) the codes were 12, 3 and 26 at tt, slow and fast, Q 0.702 to 0.718, and the alias attenuation at least 25.5 dB over 8-12 MHz and 30.8 dB over 18-22 MHz (`signoff sim signoff/aaf.toml ac --corner tt|slow|fast -j 2`, then a development script on the ac run's tables, below 0 dB (the ac bench now prints these figures itself)). The follower loops kept 57.4 deg at worst (`signoff sim signoff/aaf.toml stability --corner tt|slow|fast -j 2`), and the supply current read 299.3 uA at tt (`signoff sim signoff/aaf.toml idle --corner tt -j 2`).

**Cause.** The X port's inductance is d9's capacitance over gm9 times the shunt transconductance, and d9 carries fb's gate capacitance through XCB. M10 and M10Z were about 0.34 pF of gate on fb, as much as the d9 capacitor and the drains on d9 together, so a shorter L removed a quarter of the inductance. But the shunt's output noise is mostly flicker noise, which grows as the gate area falls: half the area gives twice its power. XCB at twice fb's capacitance passes more of d9's swing to fb and shows d9 less of fb. CCII3's larger zero resistor keeps its loop gain near 20 MHz, where its X impedance sets the upper alias band.

**Attempt.** Note 39: more degeneration on the shunt and on the level-shift sink.

**Status.** Kept as the base of the next attempts; the noise aim of 150 uV is missed.
