# Level-shift servo margin under its row at fast, -20 C

**Seen.** `pm_servo` reads 52.2 deg at fast, -20 C against 55 deg (`signoff sim signoff/aaf.toml stability --corner fast -j 2`, schematic), both on the committed top cell before the conveyor work of note 18 and after it (52.23 deg); 56.1 deg at tt, -20 C.

**Cause.** Not traced. The servo drives vls into three conveyors' level-shift pfets; the last change to the level shift made its resistors four times longer.

**Status.** Open. The servo, the replica and the level shift are outside the conveyor work recorded here and are being reworked for offset.
