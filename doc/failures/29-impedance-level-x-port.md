# Half the impedance level left the X ports and the stopband short

**Seen.** With R1 and R2 halved (R1 8.3 kOhm at l=16.50, R2 2 x 10 kOhm at l=20.12, w=0.69), both trim arrays doubled (fixed part 4 x 1.063 pF at w=l=22.90, unit 136 fF at w=l=8.10, each switch at twice its W and nf) and the conveyors unchanged, the output noise fell from 308.3 to 175.4 uVrms at tt, 105 C (`make noise-budget`, schematic), with part (a) from 299.6 to 162.4 uV and the passives from 50.1 to 39.7 uV. The trim array stayed centred: code 14 at tt as before. Q rose from 0.694-0.696 to 0.720-0.722 at tt, and the alias attenuation at code 14 fell to 23.3 dB over 8-12 MHz and 29.4 dB over 18-22 MHz at -20 C, against 30 dB for the upper band (`signoff sim signoff/aaf.toml ac --corner tt -j 2`, then a development script on the ac run's tables, below 0 dB (the ac bench now prints these figures itself) on its run folder). CCII2's X port read 105 Ohm and 32.3 uH, 420 Ohm at 2 MHz or 5.06 % of R1, and CCII3's 88 Ohm and 23.7 uH, 3.75 % (`signoff sim signoff/aaf.toml model --corner tt -j 2`), against the 3 % bound.

**Cause.** The X port's impedance does not scale with R1 and R2. Its inductance is the d9 capacitance over gm9 times the shunt transconductance of M10 and the class-AB chain, and it passes `Vin * Zx3 / R2` straight to `out` in the stopband, so halving R2 doubles that floor. Near 20 MHz the follower loop has little gain left, so the floor there is set by CCII3's gm9 and not by its inductance at 2 MHz.

**Attempt.** See the next note: CCII2 and CCII3 made faster by current and a smaller d9 capacitor.

**Status.** Not kept alone; the bounds on the X port and the upper alias band are missed.
