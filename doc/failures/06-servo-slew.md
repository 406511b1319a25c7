# Servo slewing against its crossover

**Seen.** Start-up of `vls` was slow, or the servo's phase margin fell, depending on the capacitance on `vls`.

**Cause.** The gain from `vls` to the replica node makes slew rate and crossover trade hard.

**Fix.** A degeneration resistor between the OTA's split tails and 2.4 pF on `vls`. The stability bench reads 72.9 deg at tt, -20 C, with `vls` loaded by the three conveyors, and the start-up bench settles `vls` by 2.9 us.
