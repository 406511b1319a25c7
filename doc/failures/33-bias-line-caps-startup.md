# Bias-line capacitors against start-up

**Seen.** After the buffer's load split, the ranking's next entries are the conveyors' own bias devices on vdd: CCII1's RS17 (M17's degeneration, -7.0 dB at 1 MHz when quiet) and MB3 (the ncas source, gate on ib, -5.1 dB), and CCII3's M3Z and M7 (gates on ib, -10.1 and -6.7 dB at 9.9 MHz), all at slow, 105 C with the conveyor extracted (`python3 -m measure.psrr_rank --corner slow --temp 105 --extracted build/hB/base_psrr_slow/spec/psrr/slow_temp_105/cells.spice`). Made quiet, each of these makes a current that follows the supply, which cancels part of the filter's response to `vcm`'s half-supply ripple.

**Attempt.** A capacitor from an `ib` line to vss in the bias makes every pfet gate on that line lag the supply, which is the same current. Tried on each line, one at a time, at slow, 105 C: ib1 (CCII1) raises 1 MHz, ib3 (CCII3) raises 9.9 MHz, ib2 lowers 1 MHz and ibuf moves 9.9 MHz both ways over the corners. With the split load, 5.0 pF on ib1 and 8.0 pF on ib3 (`signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2`, conveyor extracted, -20 / 105 C):

| Corner | psrr 1 MHz | psrr 9.9 MHz | d9 of CCII1 at 1 MHz | start-up |
|---|---|---|---|---|
| slow | 27.5 / 28.0 dB | 30.1 / 26.8 dB | -2.6 / -2.5 dB | 5.151 / 4.945 us |
| tt | 26.6 / 26.6 dB | 38.8 / 33.9 dB | -4.2 / -3.8 dB | 4.572 / 4.256 us |
| fast | 26.1 / 25.9 dB | 25.2 / 28.7 dB | -6.8 / -6.0 dB | 3.971 / 3.643 us |

Every other row held at tt, slow and fast (stability: pm_buffer 73.1 deg, pm_conveyor 50.4 deg, pm_servo 63.2 deg at worst, fast; ac: gain -0.20 dB, Q 0.705 to 0.731; transient: THD -45.4 dBc and sampled gain -0.43 dB at slow; idle 300.1 uA; ccii_dc as before). Start-up missed its 5 us at slow, -20 C, where it read 4.81 us before.

**Cause.** The capacitor on ib1 is what delays start-up: with it alone start-up reads 5.147 us at slow, -20 C, with ib3's alone 4.788 us, and with 1.9 pF on ib1 still 5.131 us. The held output, not the bias, settles last (5.12 us against ib3's pin at 4.0 us); CCII1's currents set the filter's offset while their line settles. A start-up pull-down on ib1 (and ib3) from the start-up node s made it worse (5.24 to 5.37 us). The 1 MHz row also rests on a cancellation: d9 of CCII1 now carries -2.6 dB of the ripple where the filtered reference had it at -22 dB, and the capacitor's best value moves with corner (26 dB at fast against 28 dB at slow).

**Status.** Not kept. Supply rejection at 1 MHz needs the filter's response to `vcm` lowered at its source (the conveyors' follow of a common-mode step and the capacitance from A and B to vss), not a cancellation in CCII1's bias line.
