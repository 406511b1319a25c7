# X-to-Z bandwidth and passband peaking

**Seen.** At ib = 2.5 uA the X-to-Z bandwidth was 11 MHz on the conveyor's development bench. In the filter this lag raised Q to 0.87 and the peaking to 0.55 dB at tt, -20 C, against 0.5 dB (`signoff sim signoff/aaf.toml ac --corner tt`).

**Cause.** The 2.3 pF that makes d9 dominant sets the follower loop's crossover, and the Z copies follow that loop.

**Fix.** CCII1 and CCII2 run at ib = 5 uA (ib3 stays at 10 uA). Peaking fell to 0.13 dB and Q to 0.78 at tt, -20 C, in the same bench; CCII1 and CCII2 draw 62.2 uA each at tt in the full sign-off run. A compensation that gives both the 2 pF load and the small loads their margin without slowing alpha is left for the corner work.
