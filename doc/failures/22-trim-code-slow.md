# Trim pinned at code 0 at the slow corner

**Seen.** At slow the trim search picks code 0: the f0 error after trim is -2.8 % on the committed top cell before note 19 and -5.8 % after it, against 3.5 %; the codes are 7 at tt and 22 at fast (`signoff sim signoff/aaf.toml ac --corner slow|tt|fast -j 2`, schematic). Code 0 lies outside the codes 1 to 30 that leave room for mismatch. Over 30 mismatch samples at slow, -20 C the f0 error after trim spans -6.9 to -4.0 % and no sample passes `mc_yield`, against 27 of 30 before note 19 (`signoff sim signoff/aaf.toml mc --corner slow --samples 30 -j 2`).

**Cause.** The conveyors' lag raised f0 by several percent. With less lag, f0 at slow, code 0 fell from -2.8 % to -5.8 %, and the array's smallest value cannot bring it up.

**Status.** Open; the trim array's fixed capacitor needs re-centring for the lag of note 19.
