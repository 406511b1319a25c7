# CCII3 at 1.5 times its current put its M3 at the edge of saturation at fast

**Seen.** With ib3 at 1.5 times (MO3 W=12 nf=6) on the design that the noise budget guide keeps, an ngspice `op` of the noise ranking's deck at code 26 (run by hand, schematic) read CCII3's M3 at Vsd 0.225 V against Vdsat 0.275 V at fast, 105 C, and M10C at 0.17 V against 0.144 V; at fast, -20 C M3 kept 0.28 V against 0.188 V. This is the rx of 292 Ohm at fast in note 30. At 1.25 times (MO3 W=10 nf=5) M3 kept 0.29 V against 0.253 V, CCII3's rx at fast read 120.7 Ohm against 84.7 Ohm (`signoff sim signoff/aaf.toml model --corner fast -j 2`), and the upper alias band rose from 30.3 to 31.5 dB at fast, -20 C (a development script on the ac run's tables, below 0 dB (the ac bench now prints these figures itself) on `signoff sim signoff/aaf.toml ac --corner fast -j 2`), with the supply current at 319.1 uA (`signoff sim signoff/aaf.toml idle --corner tt -j 2`). But the g window fell from 6.0 to -2.4 mV at slow, 105 C (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`), a row that is met at ib3 as it was.

**Cause.** Each conveyor's level shift drops the same voltage from d9 to fb, while fb is M10's gate voltage plus its degeneration drop at that conveyor's current. CCII3 runs at twice CCII1's current, so its fb, and so its d9, sits about 0.12 V higher at tt (d9 1.46 V against 1.34 V), and higher still at 1.5 times; M3's Vdsat grows with its current and with temperature. M9's gate of CCII3 rises with its current as well, which closes the g window at slow.

**Fix.** Not kept at either current. The upper alias band is held instead by CCII3's zero resistor at 12 kOhm (30.3 dB at fast, -20 C). A faster CCII3 by current would need its d9 and its g lowered, for example a level-shift drop of its own.

**Status.** Open; ib3 stays at twice ib1.
