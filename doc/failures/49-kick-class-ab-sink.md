# The buffer's recovery from the kick: a class-AB sink

**Seen.** See note 48. At slow the kick that lifts `vcm` waits on M7's class-A sink (51 uA at slow, -20 C).

**Attempt 2.** A class-AB output at no extra current. M7's gate (g7) was moved off bn onto XRB (150 kOhm, 0.35 x 150 um) to bn, and XCB (2 pF MIM, 31 x 31 um) was added from x to g7. Above about 0.5 MHz the sink then follows M6's cut-off, and M7 keeps its DC current: 51 uA at slow, -20 C and 70 uA at 105 C, against F5's 47 uA. RZ went to 13.1 kOhm. On the schematic buffer (ngspice on the kick deck, as in note 48), recovery at slow was 45.0 / 44.2 ns (-20 / 105 C) and 38.4 ns at tt, -20 C. With RZ at 10.9 kOhm, a 1 or 2 pF XCB and XRB at 150, 300 or 450 kOhm gave 47.1 to 49.8 ns at slow, -20 C.

The first drawn cell put XCB's bottom plate on x. Its extraction put 85 fF from x to the substrate and 85 fF from x to g7, and slow read 53.8 / 53.0 ns (`signoff sim signoff/aaf.toml kick -j 2`, buffer extracted). With the top plate on x, and RZ turned so that x stays in the lower channels, x kept 22 fF to vss. The kick then read:

| Corner | -20 C | 105 C |
|---|---|---|
| tt | 43.0 ns | 42.1 ns |
| slow | 51.1 ns | 50.1 ns |
| fast | 35.3 ns | 34.3 ns |

Buffer phase margin, buffer extracted (`signoff sim signoff/aaf.toml stability --corner tt,slow -j 2`): 54.9 / 49.9 deg at tt, -20 / 105 C, and 61.7 / 56.2 deg at slow. The worst case is hold, code 0, where the crossover rose from 22 to 39 MHz. The drawn buffer without XCB read 71.6 / 70.5 deg at tt.

**Cause.** Through XCB, M7 adds its gm to M6's above XRB's corner. The output stage then moves the loop's crossover up as well as the sink's limit. The phase margin falls below the specification's 55 deg, and slow still misses 50 ns by about 1 ns.

**Result.** Not kept: the stability row would fail at tt, 105 C. The layout lesson is kept: a MIM's bottom plate stays off a node inside the Miller loop (layout/README.md, buffer section).
