# The one-pole conveyor model at half the impedance level

**Seen.** With R1 and R2 halved and C1 and C2 doubled, the model filter's f0 read 3.52 % (tt), 2.82 % (slow) and 3.51 % (fast) above the transistor filter's at the same code, against the specification's 3 % (`model` bench of `signoff run signoff/aaf.toml`, conveyor extracted). At the full impedance level it had read +0.21, -0.72 and +0.27 %.

**Cause.** Each one-pole transfer, fitted from its DC value and the imaginary part up to 4 MHz, misses what the block bench shows near f0 and above: the X port's real part is 1.7 times its DC value at 2 MHz (176 against 103 Ohm for CCII1 at tt), alpha rises to 1.005 at 2 MHz and 1.019 at 4 MHz (the follower loop's closed-loop peaking, a pole pair near 24 MHz with Q 1.15), and beta falls from 0.982 to 0.966 at 2 MHz with little phase (a doublet near 2 MHz, where the level shifter's bypass capacitor takes over from its diode). At half the impedance level the X port is twice the share of R1 and R2, so these errors weigh twice. A bench with a column for the Z current under a Y drive showed no direct Y-to-Z path (the Z current was alpha times the X current within 0.5 % up to 4 MHz). With the parameters perturbed one at a time, alpha's pole of CCII1 and CCII2 moved the model's f0 most (halved, -2.9 and +3.5 %).

**Attempt 1.** Every transfer matched to its value at 2 MHz, with one pole: +2.18 % at tt, then +3.30 % once CCII3 and R1 had changed (note 41). Not kept.

**Fix.** alpha as a pole pair and beta as a doublet with a far pole, both fitted by linear least squares on h0/h up to 8 MHz, and the X port matched at 2 MHz; the Verilog-A model carries them (`model/ccii.va`). The model's f0 then reads +1.61 % (tt), +1.45 % (slow) and +1.53 % (fast) from the transistors' (`signoff sim signoff/aaf.toml model --corner CORNER -j 1`, conveyor extracted).

**Status.** Met with 1.4 % to spare. About 1.5 % is left and was not traced; the Y and Z ports' real parts, which turn negative above 1 MHz on the block bench, are not in the model.
