# Q above its row after the offset work and the layout

**Seen.** With the degenerated Z path (note 17) and the faster conveyors (note 19) together, the fitted Q was 0.774 at tt, 0.784 at slow and 0.765 at fast against the project's 0.75 row (`signoff sim signoff/aaf.toml ac --corner tt|slow|fast -j 2`, schematic). The extracted conveyor then added 0.02 to 0.035 more: 0.739, 0.757 and 0.727 with R1 at 17.4 kOhm (same command, extracted conveyor).

**Cause.** M10's 5 kOhm degeneration lowers the shunt gm at X, so the follower's loop gain at 2 MHz falls and the conveyors' lag grows again. In the biquad the four lags (alpha1, alpha2, beta2, beta3) add up to about 0.13 rad at 2 MHz and subtract from 1/Q (`ccii_ac`: alpha -2.1 deg for CCII1 and CCII2, beta -1.7 and -1.4 deg for CCII2 and CCII3, tt). Halving them would need about twice the conveyor current, which doubles CCII1's copied-current error and so its offset share. In the drawn cell, d9 carries 157 fF of wiring and x 98 fF (`signoff run signoff/ccii.toml -j 2`, pex), which slows the follower loops further.

**Fix.** The residual lag is designed into the resistor ratio: R1 is 16.5 kOhm where R2 stays 40 kOhm, so Q with ideal conveyors would be 0.64, and the conveyors lift it to 0.705 to 0.730 at every corner, -20 and 105 C (`signoff sim signoff/aaf.toml ac --corner tt|slow|fast -j 2`, extracted conveyor, Riso 6.6 kOhm). R2, which carries the offset current to the output, is not changed. The lag is nearly the same at every corner (Q/Q_ideal 1.10 to 1.14), so the ratio holds over corners. A smaller d9 capacitor (0.21 pF on CCII1 and CCII2) also took Q at slow from 0.757 to 0.744, but at the cost of the follower margin, which the layout had already brought to 50.3 deg at fast, 105 C; it was not kept.
