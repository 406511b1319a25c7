# Servo replica starved at slow

**Seen.** On the bias block's development bench, with a quarter-size replica of M10 (W=2 L=1 at 6 uA), the replica's M10 carried 0.9 uA at tt and nothing at slow, and d9 in the conveyors sat 81 to 219 mV above the servo's own node.

**Cause.** The same source and sink mismatch as in the level-shift note: the sink in the replica took more than the pfet gave, and the difference was taken from M10r.

**Fix.** M10r is half of M10 (W=4 L=1 nf=2) fed 11.5 uA, so it stays at M10's current density, and the replica's sink branch now matches its source. d9 of the output conveyor sits 15 mV above the servo node at tt on a development bench of one conveyor with the real bias.
