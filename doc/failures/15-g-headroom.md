# Gate of M9 close to vdd at the top of the swing

**Seen.** In `signoff sim signoff/aaf.toml ccii_dc --corner tt` at -20 C, the worst conveyor left only 7.9 mV of the project's window (g at most vdd - 0.18 V with Y at vcm + 0.23 V).

**Cause.** VGS5 of the level shifter (W=24 L=0.5 at 5 uA) plus the swing leaves M7 little Vsd.

**Fix.** M7 and the Y sink carry ib/4 instead of ib/2, and M9 is twice as wide (W=192) at the same current, so M5 and M9 keep one current density at about 23 mV less VGS. This alone did not move the held THD (see the kick note). The full sign-off run still reads -73.8 mV at slow, -20 C, and the row stays open.
