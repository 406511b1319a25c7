# A fixed servo reference against the d9 window

**Seen.** The level-shift servo held the replica's drain at 10/13 of vdd, so every conveyor's d9 followed the supply ripple. At 1 MHz d9 of CCII1 carried -11.8 dB of it and supply rejection read 13.8 dB at slow, 105 C (`signoff sim signoff/aaf.toml psrr --corner slow -j 2`, extracted conveyor). A reference taken from the bias instead, a fixed level near 1.38 V, was checked against the d9 window before it was drawn.

**Cause.** The window of every d9 is X + 0.1 V at the top of the swing to vdd - 0.15 V, and the room on each side was read from the ccii_dc bench's deck with its two margins echoed (`signoff sim signoff/aaf.toml ccii_dc --corner slow|fast -j 2`, then ngspice on its deck, extracted conveyor). At slow, 105 C (tap 1.246 V) d9 can rise by 128.6 mV, which CCII3 limits because its d9 sits 0.15 V above the other two. d9 can fall by 53.4 mV, limited by CCII2. At fast, 105 C (tap 1.523 V) d9 can rise by 201.3 mV and fall by 151.8 mV. A fixed level must therefore lie between 1.371 and 1.375 V. That window is 4 mV wide before the level's own spread, which for a gate-source voltage is of the order of 100 mV over process and temperature.

**Fix.** The divider stays and is filtered to vss, so its DC level, and with it every d9 margin, does not move. The d9 window reads 53.4 mV at worst (slow, 105 C) before and after (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`, extracted conveyor). Its start-up is covered in the note Precharge of the filtered servo reference.
