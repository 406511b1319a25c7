# Signal-ground buffer lost margin with the sampler in hold

**Seen.** `signoff sim signoff/aaf.toml stability --corner tt` read 50.4 deg for the buffer at tt, -20 C, with the sampler in hold and trim code 0, at a crossover of 97 MHz.

**Cause.** C1 and C2 hang on the high-impedance nodes A and B, so at high frequency they float with them and load `vcm` very little. In hold the buffer drove not much more than wiring.

**Fix.** A 4 pF MIM load inside `vcm_buf` on its output. The full sign-off run reads 75.3 deg at tt and 70.8 deg at worst (fast, -20 C).
