# Minimum-length trim switches were slow

**Seen.** On the array's development bench, the nfet_01v8_lvt trim switch at L=0.15 had about twice the Ron-width product of one at L=0.35 (slow corner, bottom plate at 0.9 V).

**Cause.** Reverse short-channel effect: the threshold rises at minimum length.

**Fix.** L=0.35 with 4 um fingers, one finger per unit capacitor, so the switch zero is 190 MHz at slow and the same for every bit.
