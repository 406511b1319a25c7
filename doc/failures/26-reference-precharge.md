# Precharge of the filtered servo reference

**Seen.** The servo's 10/13 tap was filtered at 100 kHz by 1.1 MOhm in series and 1.35 pF to vss, with a pfet across the 1.1 MOhm that was meant to conduct until the multiplier ran. Start-up then read 8 us at slow, -20 C with either control of the bypass (the record length, `signoff sim signoff/aaf.toml startup --corner slow -j 2`, extracted conveyor), because `vls` had not settled by the end of the record. The filtered reference was at 0.23 V when the ramp ended at 1 us and at 1.19 V of its 1.246 V at 8 us (ngspice on the bench's deck, `vref` and `vtap` saved).

**Cause.** Two controls were tried for the bypass. An inverter on the start-up branch's node `s` never switched, since the weak pull-up lifts `s` to only 0.56 V before n1 rises and MS2 pulls it down. A gate node held low by 0.2 pF and charged by a small copy of MP after start-up did stay low, but the pfet still carried under 1 uA at 1.0 V source-gate. At ss, -20 C the pfet threshold is near 1 V, which is why MP itself needs 1.19 V at 2.5 uA. The tap sits at 1.0 to 1.25 V, so no pfet switch there turns fully on, and no nfet passes 1.25 V from a 1.62 V gate. A precharge would need a second, switched low-impedance divider and an inverter.

**Fix.** The capacitor sits directly on the tap and is sized for the start-up time instead of being precharged. The tap's own 214 kOhm with 2.8 pF gives 265 kHz, tau 0.6 us. With 3.7 pF start-up read 5.33 us at slow, -20 C. With 2.8 pF it reads 4.81 us and with 2.0 pF 4.90 us. The held output sets each of these figures, read once every 100 ns, and `vls` settles by 3.97 us with 2.8 pF. Supply rejection at 1 MHz at slow, 105 C is 22.0, 21.9 and 21.7 dB for the three values (`signoff sim signoff/aaf.toml startup|psrr --corner slow -j 2`, extracted conveyor). The 100 kHz precharged filter gave 22.0 dB, so the corner above 265 kHz is not what limits the row.
