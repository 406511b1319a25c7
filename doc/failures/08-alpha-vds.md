# Current gain alpha of 0.90

**Seen.** On the conveyor's development bench, alpha = iz/ix was 0.897 at ib = 2.5 uA.

**Cause.** M10 and M11 had a different Vds from their Z copies, and drain-induced barrier lowering in weak inversion is strong.

**Fix.** Cascodes on M10 and M11 (M10C, M11C) give them the Vds of their cascoded Z copies. alpha is 0.995 at 2.5 uA and 0.997 at 10 uA.
