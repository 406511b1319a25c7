# Smaller d9 capacitors did not make the follower fast enough

**Seen.** At half the impedance level (note 29) with every bias current as today, CCII2's d9 capacitor at 0.15 pF instead of 0.29 pF and CCII3's at 0.2 pF instead of 0.8 pF took CCII2's X port only from 32.3 to 27.4 uH, 360 Ohm at 2 MHz or 4.34 % of R1, while CCII3's fell to 15.6 uH, 2.59 % (`signoff sim signoff/aaf.toml model --corner tt -j 2`, schematic). The alias attenuation fell to 23.3 dB over 8-12 MHz and 28.4 dB over 18-22 MHz at tt, -20 C (a development script on the ac run's tables, below 0 dB (the ac bench now prints these figures itself) on `signoff sim signoff/aaf.toml ac --corner tt -j 2`), Q read 0.712 to 0.715, and the worst follower loop kept 55.1 deg (`signoff sim signoff/aaf.toml stability --corner tt -j 2`).

**Cause.** Most of d9's capacitance is the devices' own: M3's and MLSP's drains, M9's drain and the path through XCB to the gates on fb (M10, M10Z, M12). Halving the compensation capacitor removes only a sixth of the X port's inductance. A smaller capacitor also lets the loop's gain fall off later, so X3's impedance near 20 MHz rises and the upper alias band loses 1 dB more.

**Status.** Not kept; the circuit stays at the full impedance level. Three attempts are recorded (notes 29, 30 and 31). Half the impedance level needs CCII2 and CCII3 to have about twice the gm9 times shunt gm at no more noise current into A and B. Two ways remain untried: less d9 capacitance in the cell itself (M3 and MLSP narrower at longer L, a smaller XCB), and CCII3's current raised with the X-path headroom at fast traced first.
