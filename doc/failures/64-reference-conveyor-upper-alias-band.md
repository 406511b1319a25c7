# The reference conveyor took the upper alias band below its row at fast

**Seen.** With a fourth conveyor (a copy of CCII3, Y on `vcm`, its own `ib4` sink) driving `vcm_adc` through the matched 6.4 kΩ, supply rejection rose from 24.0 / 15.7 to 26.0 / 23.9 dB at 1 / 9.9 MHz at slow, from 26.2 / 17.6 to 29.1 / 26.8 dB at tt and from 29.0 / 20.0 to 32.6 / 30.5 dB at fast, but the least attenuation over 18 to 22 MHz read 29.4 dB at fast, -20 C, against its 30 dB row (`signoff sim signoff/aaf.toml ac --corner fast -j 2 --out build/ac_b_fast`, the bias from its schematic); the same bench with A and B balanced and no reference conveyor read 30.7 dB (`--out build/ac_a_fast`). Slow met the row at 30.5 dB. With CCII1's faster d9 network (8 kΩ, 0.29 pF) in place of CCII3's on the reference, fast read 29.3 dB, so its lag is not the cause.

**Cause.** Not settled. The reading is `out` against `vcm_adc`, and `vcm_adc` now comes from a conveyor that shares `vls` with the three in the loop and whose X follows `vcm`, which the signal's own return current through C1 and C2 moves near 20 MHz. Either reaches `vcm_adc` in the ac bench's reading where the 6.4 kΩ from `vcm` carried `vcm` alone. Its other costs were within their budgets (432.5 µA at tt, -19.6 mV 3σ offset against -16.0 mV, noise +1.0 µV, start-up 3.73 µs).

**Fix.** Not kept: `vcm` reaches `vcm_adc` through the 6.4 kΩ as before, and the bias keeps four sinks. Before it comes back, read `vls` and `vcm` at 20 MHz in the ac bench with it in, and try it on a level-shift line of its own.

**Probed again with the bias and the pair drawn.** On the merged version (the bias with the filtered cascoded sinks and `ib4` drawn, three fixed units of C1 and C2 on vdd, every leaf extracted), supply rejection read 28.5 / 26.4 dB at 1 MHz and 25.3 / 25.1 dB at 9.9 MHz (slow, -20 / 105 C, `signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/psrr_m1_slow`), the 18 to 22 MHz band 29.64 / 29.85 dB at fast, -20 / 105 C (`signoff sim signoff/aaf.toml ac --corner fast -j 2 --out build/ac_m1_fast`), and the supply current 455.1 uA at tt against the 450 uA that the plan allows with a reference (`signoff sim signoff/aaf.toml idle --corner tt -j 2`; bias 55.5 uA, the reference 106.5 uA). Development copies, not kept, each changing one thing on that version:

| Change | Figure |
|---|---|
| the reference's compensation capacitor 1.5 and 2 times CCII3's (34.7 and 40 um square) | 18 to 22 MHz 29.69 and 29.71 dB at fast, -20 C |
| the buffer's split load 8 pF instead of 4 pF (buffer from its schematic) | 29.51 dB at fast, -20 C |
| the reference's sink at four units instead of five (bias from its schematic) | 9.9 MHz 21.7 dB at slow, 105 C (25.0 dB with five): the reference must carry CCII3's current to match its lag |
| MPQ at three units and MPC at one (bias from its schematic) | 450.1 uA at tt, start-up 5.36 us at slow, 105 C |
| the bias's replica M10R and its feed MPF at half size, RS10R at twice its resistance (bias from its schematic) | 449.3 uA at tt; start-up and the d9 margin as before (3.76 us, 55.2 mV at slow, 105 C) |

So neither the reference's lag nor `vcm`'s stiffness moves the upper band by more than 0.1 dB, and the cause stays open. The reference is left out, and with it `ib4` (the bias is back to four sinks, redrawn).

