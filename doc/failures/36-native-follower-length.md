# Native followers at 1 um and above lift Q

**Seen.** With the native level shifter and follower at twice the minimum length (M5 12/1.8, M9 96/1.8, one current density with 6/0.9), the gate window fell from +36.6 to -13.0 mV at slow, -20 C. At 1.35 um (9/1.35, 72/1.35) it read -13.0 mV too (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`, schematic). At half the density (24/1.8, 192/1.8) the window read +9.4 mV. That size raised the Y-to-X gain from 0.971 to 0.997 at fast, 105 C, brought the X offset from 7.6 to 2.0 mV (the conveyor's follow bench, schematic) and the gain at 10 kHz from -0.22 to -0.04 dB at tt, 27 C. But Q rose to 0.760 at tt and 0.783 at slow, and slow needed code 0 with -1.5 % left (`signoff sim signoff/aaf.toml ac --corner tt|slow -j 2`). With XCG at 0.24 pF, Q at slow was still 0.757 (code 2).

**Cause.** The kit's native model changes bin at 1 um: in the 0.9 to 1 um bin the threshold is about 50 mV lower and the output resistance much lower than at 1 um and above. That bin gives the short device its window and its Vds-dependent VGS (Y-to-X gain 0.971). At 1.8 um the density must halve to keep the window, so M9's gate area grows eightfold to 346 um², and the follower's lag at 2 MHz raises Q, since R1 already counts on the conveyors' lag (note 23).

**Attempt 3.** The sizes above, with XCG at 1 pF and at 0.24 pF.

**Status.** Not kept, and the native follower as a whole was not kept either, since the specification allows only nfet_01v8, nfet_01v8_lvt and pfet_01v8 (note 35).
