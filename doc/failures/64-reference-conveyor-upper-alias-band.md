# The reference conveyor took the upper alias band below its row at fast

**Seen.** With a fourth conveyor (a copy of CCII3, Y on `vcm`, its own `ib4` sink) driving `vcm_adc` through the matched 6.4 kΩ, supply rejection rose from 24.0 / 15.7 to 26.0 / 23.9 dB at 1 / 9.9 MHz at slow, from 26.2 / 17.6 to 29.1 / 26.8 dB at tt and from 29.0 / 20.0 to 32.6 / 30.5 dB at fast, but the least attenuation over 18 to 22 MHz read 29.4 dB at fast, -20 C, against its 30 dB row (`signoff sim signoff/aaf.toml ac --corner fast -j 2 --out build/ac_b_fast`, the bias from its schematic); the same bench with A and B balanced and no reference conveyor read 30.7 dB (`--out build/ac_a_fast`). Slow met the row at 30.5 dB. With CCII1's faster d9 network (8 kΩ, 0.29 pF) in place of CCII3's on the reference, fast read 29.3 dB, so its lag is not the cause.

**Cause.** Not settled. The reading is `out` against `vcm_adc`, and `vcm_adc` now comes from a conveyor that shares `vls` with the three in the loop and whose X follows `vcm`, which the signal's own return current through C1 and C2 moves near 20 MHz. Either reaches `vcm_adc` in the ac bench's reading where the 6.4 kΩ from `vcm` carried `vcm` alone. Its other costs were within their budgets (432.5 µA at tt, -19.6 mV 3σ offset against -16.0 mV, noise +1.0 µV, start-up 3.73 µs).

**Fix.** Not kept: `vcm` reaches `vcm_adc` through the 6.4 kΩ as before, and the bias keeps four sinks. Before it comes back, read `vls` and `vcm` at 20 MHz in the ac bench with it in, and try it on a level-shift line of its own.
