# Trim pinned at code 0 at the slow corner

**Seen.** At slow the trim search picked code 0: the f0 error after trim was -2.8 % before the lag work of note 19 and -5.8 % after it, against 3.5 %; the codes were 7 at tt and 22 at fast (`signoff sim signoff/aaf.toml ac --corner slow|tt|fast -j 2`, schematic). Over 30 mismatch samples at slow, -20 C the f0 error after trim spanned -6.9 to -4.0 % and no sample passed `mc_yield` (`signoff sim signoff/aaf.toml mc --corner slow --samples 30 -j 2`). The drawn conveyor lowers f0 at slow by a further 2.5 % (code 0: -5.51 % extracted against -3.00 % on the schematic, before R1 was changed).

**Cause.** The conveyors' lag had raised f0 by several percent, and the first array was centred on it. With less lag, and with the extracted conveyors' Y, Z and wiring capacitance at A and B, the array's smallest value could not bring f0 up at slow. The slow-to-fast span also grew to about 27 codes of 61.6 fF, which left no room at either end.

**Fix.** LSB 68 fF (31 steps of 2.11 pF) and C_fix 2.04 pF, centred on the extracted conveyor with R1 at 16.5 kOhm (note 23). With Riso at 6.6 kOhm (note 24) the codes are 4 at slow, 13 at tt and 29 at fast, with f0 after trim -1.37, +0.83 and -0.28 % (`signoff sim signoff/aaf.toml ac --corner slow|tt|fast -j 2`, extracted conveyor). The largest step at slow is about 3 %, so the trim residue stays within 1.5 %. Over 100 mismatch samples the f0 error after trim spans -1.44 to +1.39 % and the yield is 1.00 (`signoff sim signoff/aaf.toml mc --corner slow -j 6`, extracted conveyor).
