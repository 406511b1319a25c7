# The buffer's recovery from the sampler's kick: compensation alone

**Seen.** The pending row `vcm_buf_kick` quoted 52.5 ns from a bench that no longer existed (design review, E7). The bench `benches/vcm_kick.sp` puts 0.4 pC (200 uA for 2 ns) into `vcm` at a track start of the sampler. Its post script takes the time until `vcm` stays within 0.1 % of the run without the kick, the worse of the two signs. First figures, -20 / 105 C: 57.1 / 54.7 ns at tt with the buffer from its schematic (`signoff sim signoff/aaf.toml kick --corner tt`). With the buffer drawn and extracted (first cut of the cell): 78.3 / 73.9 ns at slow and 47.6 / 45.3 ns at fast (`signoff sim signoff/aaf.toml kick --corner slow,fast -j 2`). The row's limit is 50 ns.

**Cause.** The kick that lifts `vcm` recovers more slowly than the one that lowers it: 73.9 against 52.4 ns at slow, -20 C, schematic buffer. M7 sinks class A, 51 uA at slow, -20 C, while M6 can source far more. An undershoot of about 12 mV and a tail of about 17 ns follow. A kick ten times smaller shows the same shape (22 % undershoot, a 19 ns tail at slow), so the tail is the closed loop with its load and not only slew: C1 and C2 float with A and B, and Risv (6.4 kOhm) leads to the ADC's 2 pF.

**Attempt 1.** The compensation alone, which costs no current: XCC (Cc) and RZ. The method was ngspice on the deck that signoff wrote, with the buffer's subcircuit edited (schematic buffer, conveyor extracted). Recovery at slow, -20 C:

| Cc (MIM side) | RZ 5.4k | RZ 8.2k | RZ 10.9k | RZ 13.1k |
|---|---|---|---|---|
| 1.0 pF (22 um) | | | 73.9 ns | |
| 0.75 pF (19 um) | 69.9 ns | 53.7 ns | 56.9 ns | 61.1 ns |
| 0.53 pF (16 um) | 69.4 ns | 66.1 ns | | 46.6 ns |

At tt, -20 C with Cc at 1 pF, RZ from 2.2 to 21.8 kOhm gave 50.6 ns at best (5.4k) and 69.6 ns at 2.2k.

**Result.** Not kept. The figure depends on where a ring crosses the 0.81 mV band, not on a margin. The one point under 50 ns (46.6 ns) stands between neighbours at 66 to 69 ns, with half the Miller capacitance, whose phase margin was not measured. The compensation stays at 1 pF and 10.9 kOhm.
