# X-to-Z bandwidth and passband peaking

**Seen.** At ib = 2.5 uA the X-to-Z bandwidth was 11 MHz. In the filter this lag raised Q to 0.87 and the peaking to 0.55 dB at tt, -20 C, against 0.5 dB.

**Cause.** The 2.3 pF that makes d9 dominant sets the follower loop's crossover, and the Z copies follow that loop.

**Fix.** CCII1 and CCII2 run at ib = 5 uA (ib3 stays at 10 uA). Peaking fell to 0.13 dB and Q to 0.78 at tt, -20 C, for 52 uA more supply current. A compensation that gives both the 2 pF load and the small loads their margin without slowing alpha is left for the corner work.
