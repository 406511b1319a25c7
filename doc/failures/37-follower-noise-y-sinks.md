# Y-side noise of the conveyors above its budget

**Seen.** `python3 -m measure.noise_rank --corner tt --temp 105 --top 200` (schematic) reads 304.5 uVrms at the output. The conveyors' Y-side devices (M5, M7, M1, M1C, M9, MB0 to MB6 of all three), summed in power, give 129.8 uV: CCII2 111.2 uV, CCII3 50.4 uV, CCII1 44.0 uV. The architecture's budget for the followers' part is 60 uV. Before the native followers (note 35) the same sum read 129.8 uV, of 309.3 uV.

**Cause.** Most of it is current noise, not voltage noise. CCII2's Y sink M1 (67.2 uV) and its nfet reference MB2 (69.4 uV), fed by MB1 (29.9 uV), put the ib/4 sink's noise current into node A, and R2 (40 kOhm) turns it into voltage at `out`. CCII3's pair puts the same current into B (31 uV each). The followers' own voltage noise is smaller: CCII1's M5 35.2 uV, M7 18.3 uV, M9 13.4 uV. M1 and MB2 are nfets of L = 2 um near moderate inversion, so their noise current per uA is high.

**Probe.** Beyond the three recorded attempts, and not kept: M1, MB2 and MB6 at L = 8 um (same W, so the M1 to MB2 and MB6 to MB2 ratios hold). Part (b) fell to 107.0 uV (CCII2's pair 51.0 and 49.2 uV), and the total to 296.6 uV (same command). The gate window read 37.9 mV and the Y current 21.7 nA at slow, -20 C, and 24.2 nA at fast, -20 C (`signoff sim signoff/aaf.toml ccii_dc --corner slow|fast -j 2`, schematic). Start-up, ac, transient and stability were not run on it.

**Status.** Open at 129.8 uV. The next steps are the probe above and a smaller I5 (ib/8, with M5 half as wide so M5 and M9 keep one density), which halves the sinks' noise power and also lowers g. Both cost Y-current flatness and offset, and need the ccii_dc, follow and Monte Carlo benches.
