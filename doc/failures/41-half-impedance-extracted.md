# Half the impedance level on the extracted conveyor

**Seen.** With the conveyor redrawn to the half-impedance sizes (notes 38 to 40) and every bench on its extraction, the first whole run read Q 0.748 at slow, -20 C against the project's 0.75, the upper alias band 28.8 dB at fast, -20 C and 29.7 dB at tt, -20 C against 30 dB, start-up 5.02 us at slow, -20 C against the specification's 5 us, and the model's f0 3.52 % from the transistors' at tt against 3 % (`signoff run signoff/aaf.toml`). On the schematic the same design had read Q 0.72, 30.3 dB and 4.82 us.

**Cause.** The drawn cell adds about 0.03 to Q, as it did at the full impedance level (note 23), and its wiring capacitance on d9 and x slows CCII3's loop near 20 MHz, where X3's impedance (about 1.3 kOhm there, near 1/gm9, since the loop has little gain left) passes the input to the output through R2. Start-up ended on the held output, which dives by 0.64 V when the servo brings `vls` into place at about 3.5 us and then recovers through twice the capacitance at A and B. The model's f0 error is note 42.

**Fix.** Each step was read on the extracted conveyor with `signoff sim signoff/aaf.toml ac --corner fast -j 3` (upper band, worst of -20 and 105 C) and at slow for Q:

| Step | Upper band, fast | Q, slow | Q, fast |
|---|---|---|---|
| first run (R1 8.6 kOhm, CCII3 at 1 unit, its d9 capacitor 0.8 pF) | 28.8 dB | 0.748 | 0.727 |
| R1 7.9 kOhm, CCII3's d9 capacitor 1.2 pF | 29.3 dB | | 0.698 |
| R1 7.9 kOhm, CCII3 at 1.25 units | 29.9 dB | | 0.692 |
| both, and 1 pF from R2's midpoint to vcm | 30.5 dB | 0.764 | 0.722 |
| both, without the midpoint capacitor | 30.4 dB | 0.713 | 0.694 |
| and CCII3's d9 capacitor 1.6 pF (kept) | 30.7 dB | | 0.697 |

The midpoint capacitor also raised the 8-12 MHz band by 3 dB, but its lag lifted Q at slow past the row, so it was not kept. More current in CCII3 would starve its M3 at fast (note 40). The servo's OTA runs at twice its current with twice its degeneration, so `vls` arrives earlier at the same loop gain: start-up 4.995 -> 4.881 us at slow, -20 C and the servo's margin 59.2 -> 74.9 deg at fast, -20 C (`signoff sim signoff/aaf.toml startup --corner slow -j 2`, `... stability --corner fast -j 2`); four times the current gave 4.869 us and was not kept. CCII3's bias-line capacitor went out again (note 34).

**Status.** Met on the extracted conveyor with the margins above; the upper alias band keeps 0.7 dB at fast, and start-up 0.12 us at slow, -20 C, which the start-up work on the bias is to widen.
