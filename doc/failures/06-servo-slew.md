# Servo slewing against its crossover

**Seen.** Start-up of `vls` was slow, or the servo's phase margin fell, depending on the capacitance on `vls`.

**Cause.** The gain from `vls` to the replica node makes slew rate and crossover trade hard.

**Fix.** A degeneration resistor between the OTA's split tails and 2.4 pF on `vls`. The full sign-off run (`signoff run signoff/aaf.toml`) reads 71.1 deg at worst (fast, -20 C) with `vls` loaded by the three conveyors, and every start-up run, `vls` included, settles within 3.87 us.
