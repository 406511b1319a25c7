# Noise budget

The filter's output noise from 1 kHz to 2 MHz splits into three parts with different causes, and each part falls with a different change to the design. This page shows how to print the three parts and what they read today. The ranking by device is in the noise ranking page.

| Part | What it is | Budget | How it scales |
|---|---|---|---|
| (a) | noise current into A and B, which reaches `out` through R2 (40 kOhm at DC) or through a band-pass with R1 | 60 uV | with the impedance level, and with each source's current over its effective overdrive |
| (b) | the followers' own Y-to-X voltage noise | 60 uV | not with the impedance level |
| (c) | the passive floor: R1, R2, Riso and its match, the source and the sampler with noiseless conveyors | 35 uV | R1 and R2 as the square root of the impedance level; Riso, its match and the source not at all |

The three add to 92 uV in power, under the 100 uV that the plan holds against the specification's 120 uV stretch row.

## Method

`measure/noise_budget.py` first finds the trim code at 27 C, as the ac bench does (`measure/trim.py`): every code's response on the ac bench's grid, the pole pair of each, and the code whose f0 lies nearest 2 MHz. The figures on this page were read while that search still fitted a biquad, which reads f0 4 to 5 % low (failure note 70), so each names its code; they were not read again. It then runs the noise ranking's `.noise` deck at that code and the requested corner and temperature, and sums each device's contribution into its part. A second `.noise` run replaces the three conveyors with ideal ones (X follows Y, Z copies the X current), the bias with conductances and the signal-ground buffer with an ideal vdd/2, and keeps the kit's resistors, the trim arrays with their switches, the 1 kOhm source and the sampler. That run is the passive floor (c). Its controlled sources exist only in this design-aid deck. Note that Q with ideal conveyors is 0.64 with today's R1, since R1 carries the conveyors' lag correction.

Run it with:

```
make noise-budget
```

which runs `python3 -m measure.noise_budget --corner tt --temp 105`. Add `--code N` to skip the search. It takes about 10 s. It is a design aid and not part of CI, and every figure is from the schematic conveyor.

## Assigning a device to a part

The rule follows the node where the device's noise current enters:

- CCII1's and CCII2's X and Z paths (M3, M3Z, M10, M10Z, M11, M11Z and their cascodes and resistors, the level shift MLSP, MLSD, RLS, RLD, MLSN, MLSM, the class-AB chain and the bias mirror MB0 and the cascode biases) go to (a). Any current that enters d9 or fb is copied one to one into Z, because the follower loop holds M10 and M10Z share its gate, so it enters A or B as a current.
- The Y-port sources (M7, M1, M1C and their nb reference MB1, MB2) of CCII2 and CCII3 go to (a), because Y2 sits on A and Y3 on B.
- CCII1's Y-port sources go to (b): Y1 sits on the input behind the 1 kOhm source, so their current is a voltage across the source and 1/gm5 that X1 follows.
- M5 and M9 of every conveyor go to (b).
- CCII3's X and Z path goes to (b), because Z3 is not used and its X noise is a current into the follower's low output impedance.
- The bias goes to (a), because its noise reaches `out` only through the conveyors' current sources.
- R1, R2, Riso, its match, the d9 compensation resistors, the trim switches, the source and the sampler are printed as passives of the transistor deck beside the ideal-conveyor floor (c), and the signal-ground buffer on its own line.

## Today

From `make noise-budget` on the schematic conveyor at tt, 1.8 V, 105 C, code 14 (the ac bench also chooses code 14 at tt with `signoff sim signoff/aaf.toml ac --corner tt -j 2`):

| Part | Group | Noise, uVrms | Largest devices, uVrms |
|---|---|---|---|
| total | | 308.3 | |
| (a) | all | 299.6 | |
| | CCII1 | 249.8 | M10Z 99.6, M10 99.5, M3 87.3, MLSM 87.2, M3Z 79.0, MLSN 78.6 |
| | CCII2 | 146.7 | MB2 68.9, M1 66.8, MLSM 44.9, MLSN 37.8, M3 37.6, M7 37.6 |
| | bias | 57.7 | MPR 23.9, MCN 20.9, MN1 17.8, MP2 17.0 |
| | CCII3 | 49.7 | MB2 31.7, M1 31.4, M7 16.7, MB1 14.0 |
| (b) | all | 52.9 | |
| | CCII1 | 41.1 | M5 32.6, M7 19.8, M9 13.7 |
| | CCII2 | 29.3 | M5 25.8, M9 13.8 |
| | CCII3 | 16.0 | M5 11.2, MLSM 6.5, MLSN 5.3, M9 5.2 |
| passives in the transistor deck | | 50.1 | R2 26.8 each half, R1 21.7, Riso 16.5, its match 16.5, source 5.7 |
| signal-ground buffer | | 3.2 | |
| (c) ideal-conveyor floor | | 48.1 | R2 26.0 each half, R1 19.3, Riso 16.5, its match 16.5, source 5.7 |

Part (a) holds 94 % of the power, and CCII1's X and Z paths hold two thirds of that. Part (b) is within its budget. The floor (c) misses its 35 uV at this impedance level, and only R1 and R2 in it fall as the level is lowered: at half the level it reads 38.1 uV, of which Riso, its match and the source are 24.0 uV.

## Impedance level and the other bounds

Lowering the impedance level by k divides (a) and the R1 and R2 share of (c) by k and by the square root of k. Four bounds hold k back, each read as below.

| Bound | How to read it |
|---|---|
| X port of CCII2 and CCII3, \|rx + j w Lx\| at 2 MHz within 3 % of R1 | `signoff sim signoff/aaf.toml model --corner CORNER -j 2` prints `c2_rx_ohm`, `c2_lx_uh`, `c3_rx_ohm`, `c3_lx_uh` |
| Alias attenuation, 23 dB over 8-12 MHz and 30 dB over 18-22 MHz at the chosen code | `signoff sim signoff/aaf.toml ac --corner CORNER -j 2` prints `atten_8_12_db` and `atten_18_22_db`, below the gain at 10 kHz |
| Class-AB peak from X1 and X2 at slow, -20 C, with 30 % margin, against about twice M10's idle current | a full-scale tone near f0 needs 0.245 V / R2 from X1 and 0.1 V / R1 from X2 |
| Capacitor current returned through `vcm` against the buffer's 65 uA class-A sink | the sum of the X1 and X2 peaks |

With today's circuit the schematic reads, at tt: CCII2's X port 105 Ohm and 32.3 uH, 420 Ohm or 2.53 % of R1, and CCII3's 88 Ohm and 23.7 uH, 311 Ohm or 1.87 % (`signoff sim signoff/aaf.toml model --corner tt -j 2`). The alias attenuation at code 14 is 24.3 and 32.9 dB at -20 C, 26.2 and 33.8 dB at 105 C (read below 0 dB from the ac run's tables at tt by a development script that the ac bench's own figures have replaced; the bench reads them below the gain at 10 kHz, about 0.17 dB less). M10 of CCII1 idles at 11.8 uA at slow, -20 C (an ngspice `op` of the noise ranking's deck at code 14, run by hand and not a make target), so X1 sources about 23.5 uA there, and the full-scale tone near f0 needs 12.2 uA x 1.3 = 15.9 uA at k = 2 with R2 at its typical value, and 23.9 uA at k = 3. The class-AB law therefore bounds k near 2.9 with today's CCII1 current.

## Attempts

Each attempt's figures are from the commands above on the schematic conveyor; the alias figures were read below 0 dB by the development script named above. The failure notes on the impedance level and on the faster conveyors keep their causes.

| Attempt | Change | Noise, tt 105 C | (a) / (b) / passives | X port CCII2 / CCII3, tt | Alias, worst at tt | Q at tt |
|---|---|---|---|---|---|---|
| today | | 308.3 uV, code 14 | 299.6 / 52.9 / 50.1 | 2.53 / 1.87 % | 24.3 / 32.9 dB | 0.694-0.696 |
| 1 | k = 2: R1, R2 halved, arrays doubled and re-centred, switches twice as wide | 175.4 uV, code 14 | 162.4 / 53.1 / 39.7 | 5.06 / 3.75 % | 23.3 / 29.4 dB | 0.720-0.722 |
| 2 | as 1, ib2 twice, ib3 1.5 times, CCII3's Cc 0.8 to 0.4 pF | 187.4 uV, code 13 | 176.3 / 49.7 / 39.3 | 2.78 / 3.07 % | 25.2 / 31.0 dB | 0.706-0.720 |
| 3 | as 1, CCII2's Cc 0.29 to 0.15 pF, CCII3's 0.8 to 0.2 pF, currents as today | 173.9 uV, code 13 | 161.0 / 52.3 / 39.5 | 4.34 / 2.59 % | 23.3 / 28.4 dB | 0.712-0.715 |
| 4 | as 1, M10, M10Z, M12 at L=1, XCB 1 pF, MLSN and MLSM 4/20, CCII2's Cc 0.15 pF with 16 kOhm, CCII3's Rz 16 kOhm, R1 8.6 kOhm, array re-centred | 171.1 uV, code 12 | 158.5 / 51.2 / 39.4 | 2.77 / 2.50 % | 25.7 / 31.1 dB | 0.709-0.710 |
| 5 | as 4, MLSN and MLSM degenerated by 82 kOhm, M10's degeneration 1.15 times, CCII2's Cc 0.09 pF with 26 kOhm, XCB 1.5 pF | 160.8 uV, code 12 | 147.3 / 51.1 / 39.4 | 2.71 / 2.67 % | 25.9 / 31.1 dB | 0.711-0.713 |
| 6, kept | as 5, M10, M10Z, M12 and M10R lvt, MLSN and MLSM 8/20, XCB 1 pF, CCII3's Rz 12 kOhm | 147.5 uV, code 12 | 132.6 / 51.2 / 39.4 | 2.72 / 2.68 % | 25.6 / 30.7 dB | 0.712-0.714 |

Attempts 1 to 3 met no set of bounds, so the first round kept the full impedance level. In attempt 2 the conveyors' follower loops kept 61.8 deg at tt against 55.2 deg today, and in attempt 3 they kept 55.1 deg (`signoff sim signoff/aaf.toml stability --corner tt -j 2`, schematic), so the loops themselves do not limit k. The X port and the upper alias band do: the inductance is mostly set by the devices' capacitance at d9 and by gm9 times the shunt transconductance, and the stopband floor near 20 MHz by CCII3's gm9. The figures of attempt 2 at slow and fast are in its failure note. Attempts 4 to 6 lower d9's capacitance in the cell itself and then the Z path's noise; their failure notes are those on the shorter fb gates, on the shunt's degeneration and on CCII3's current, and attempt 6 is kept.

## Half the impedance level, kept

R1 8.6 kOhm (l=17.20), R2 2 x 10 kOhm (l=20.12), each array's fixed part 4 x 1.029 pF and its unit 136 fF. In the conveyor, the gates on fb are lvt at L=1 (M10 and M10Z 16/1, M12 4/1, the replica M10R 8/1) with 1.15 times their degeneration, XCB is 1 pF, and the level-shift sink pair MLSN and MLSM is 8/20 with 82 kOhm each in its sources. CCII2's d9 capacitor is 0.09 pF with a 26 kOhm zero, and CCII3's zero resistor 12 kOhm; the bias currents are as at the full level.

From `make noise-budget` at tt, 1.8 V, 105 C, code 12, schematic:

| Part | Group | Noise, uVrms | Largest devices, uVrms |
|---|---|---|---|
| total | | 147.5 | |
| (a) | all | 132.6 | |
| | CCII1 | 103.5 | M3 48.0, M3Z 40.1, RS10Z 32.4, RS10 32.1, M10Z 30.6, M10 30.4 |
| | CCII2 | 70.2 | MB2 34.8, M1 33.8, M7 24.6, M3 22.2, M3Z 15.1, MB1 15.0 |
| | bias | 35.7 | MPR 18.6, MCN 14.6, MON 10.4, MCA 8.6 |
| | CCII3 | 25.9 | MB2 16.0, M1 15.9, M7 10.4, MB1 7.1 |
| (b) | all | 51.2 | CCII1's M5 32.8 |
| passives in the transistor deck | | 39.4 | R2 19.1 each half, Riso 16.5, its match 16.5, R1 15.1 |
| (c) ideal-conveyor floor | | 38.4 | |

The noise bench reads 147.1 uV at tt, 105 C (`signoff sim signoff/aaf.toml noise --corner tt -j 2`), against the 120 uV stretch row. The other bounds, each from `signoff sim signoff/aaf.toml BENCH --corner tt|slow|fast -j 2` on the schematic conveyor:

| Bound | Reads |
|---|---|
| CCII2's X port at 2 MHz, of R1 at each corner (model) | 2.72, 2.79 and 2.76 % at tt, slow and fast |
| Alias attenuation at the 27 C code (ac tables, development script, below 0 dB) | at least 25.5 dB over 8-12 MHz and 30.3 dB over 18-22 MHz (fast, -20 C) |
| Q (ac) | 0.706 to 0.721 |
| Codes (ac) | 12, 3 and 26 at tt, slow and fast |
| Follower loops (stability) | 55.2 deg at worst; the servo 56.7 deg at fast, -20 C, against 60.7 deg at the full level |
| Supply current (idle) | 300.8 uA at tt |
| Offset (`make offset-rank`) | RSS 4.27 mV at slow, -20 C, against 4.90 mV at the full level |
| Model f0 against the transistors (model) | 2.87, 2.09 and 2.82 % at tt, slow and fast, against 0.59 % at tt at the full level |

The model's row sits near its 3 % limit because the fitted X port, rx at DC plus s lx, misses the real part that the follower's X impedance gains near f0 (CCII2: 166 Ohm at 2 MHz against rx 103 Ohm at tt), and at half the impedance level that part weighs twice as much against R1 and R2.
