# Faster CCII2 and CCII3 by current raised the noise and CCII3's rx

**Seen.** On top of half the impedance level (note 29), ib2 at twice its value (MO2 W=8 nf=4), ib3 at 1.5 times (MO3 W=12 nf=6) and CCII3's d9 capacitor at 0.4 pF instead of 0.8 pF brought CCII2's X port to 2.78, 2.93 and 2.83 % of R1 at tt, slow and fast, and the alias attenuation to at least 25.2 dB over 8-12 MHz and 30.2 dB over 18-22 MHz at every corner (`signoff sim signoff/aaf.toml ac|model --corner tt|slow|fast -j 2`, then a development script on the ac run's tables, below 0 dB (the ac bench now prints these figures itself), schematic). But CCII3's X port read 291.7 Ohm and 13.4 uH at fast, 4.76 % of R1 (3.07 % at tt), and the noise rose to 187.4 uVrms at tt, 105 C (`make noise-budget`). The supply current rose to 374.6 uA at tt, 27 C against the 350 uA aim (`signoff sim signoff/aaf.toml idle --corner tt -j 2`). Q read 0.694 to 0.740 and f0 with the 27 C code -9.05 % at slow, 105 C; the follower loops kept 61.1 deg at worst (fast, -20 C), the buffer 72.8 deg and the servo 60.7 deg (`signoff sim signoff/aaf.toml stability --corner tt|slow|fast -j 2`).

**Cause.** CCII2's Y sink (M1 and its reference MB2) sits on A, so its noise current grows with ib2: 34.8 to 51.4 uV for MB2. The bias's n1 node drives the larger sinks with the same gate noise (MN1 9.8 to 27.3 uV). CCII3 at 1.5 times its current raises its rx at fast from 88 to 292 Ohm, so one of its X-path devices loses its headroom there; which one was not traced.

**Attempt.** The follower loops kept 61 deg, 6 deg more than at the full impedance level, so the next step speeds CCII2 and CCII3 up by their d9 capacitors alone at their own current (note 31).

**Status.** Not kept.
