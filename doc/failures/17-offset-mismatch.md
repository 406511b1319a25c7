# Input-referred offset over budget

**Seen.** The Monte Carlo bench (100 samples, slow, -20 C) gave a 3-sigma offset of 77.7 mV against 25 mV.

**Cause.** Small devices in the Z-current path of the first conveyor, whose error reaches the output through R2 (40 kOhm): M10 and its Z copy (W=8 L=1), M11 and its Z copy (W=4 L=0.5), and the mirror that sinks the level-shift current (W=4 L=2), whose error flows into M9 but not into M3's Z copy.

**Attempts.**
1. Those devices at four times the area with the same W/L (M10 16/2, M11 8/1, level-shift sink 8/4, and the replica in `bias` to match): 45.9 mV (`signoff sim signoff/aaf.toml mc --corner slow`).

**Status.** Open and on the pending list. The next steps are the same scaling for the Y source and sink of the second conveyor and a per-device sensitivity run to find what is left.
