# Noise ranking

The filter's output noise from 1 kHz to 2 MHz is set by a few current sources in CCII1 whose noise current reaches `out` through R2 (40 kOhm), as their mismatch does. This page ranks every device's own contribution so that you can see which ones to size next.

## Method

`measure/noise_rank.py` runs the noise bench's circuit (trim code 13, sampler in track, output `hp - hn`, input source `vsig` behind 1 kOhm) as one ngspice `.noise` analysis from 1 kHz to 2 MHz with a summary at every point, so that ngspice integrates each device's contribution in the `noise2` plot. The script adds the partial sources of each fet and resistor in power and ranks the filter's devices. The bench's own sources, the 1 kOhm source resistor and the sampler's four switches, are in the total but are not the filter's and are not ranked: their sum is printed after the total. KLU is not used, since it breaks `.noise`.

Run it with:

```
make noise-rank
```

which runs `python3 -m measure.noise_rank --corner tt --temp 105` (tt, 1.8 V, 105 C, where the specification's noise row read its worst case on the first cut). It is a design aid and not part of CI. All figures are from the schematic, and the total is the figure that the `noise` bench prints for the same corner.

## Totals

| Design | Total, uVrms | Command |
|---|---|---|
| First cut (level-shift current 7.25 uA at tt) | 738.5 | `make noise-rank` on that commit |
| Level-shift resistors four times longer | 489.5 | `make noise-rank` |
| M10, M11 and their copies degenerated, long level-shift sinks | 345.1 | `make noise-rank` |
| Half the impedance level, bench's own sources kept out of the ranking | 151.9, of which the source resistor and the sampler's switches 7.2 | `make noise-rank` on the commit that keeps them out |

The stretch row asks for 120 uVrms, so it stays open.

## Ranking, first cut

| Rank | Device | Noise, uVrms | Of total power |
|---|---|---|---|
| 1 | xc1.xmlsm | 268.3 | 13.2 % |
| 2 | xc1.xmlsn | 266.3 | 13.0 % |
| 3 | xc1.xm10 | 247.4 | 11.2 % |
| 4 | xc1.xm10z | 246.7 | 11.2 % |
| 5 | xc2.xmlsm | 166.1 | 5.1 % |
| 6 | xc2.xmlsn | 164.6 | 5.0 % |
| 7 | xc1.xmlsd | 158.6 | 4.6 % |
| 8 | xbias.xmcn | 153.5 | 4.3 % |
| 9 | xbias.xmpr | 110.8 | 2.3 % |
| 10 | xbias.xmon | 109.5 | 2.2 % |

## Ranking, level-shift resistors four times longer

| Rank | Device | Noise, uVrms | Of total power |
|---|---|---|---|
| 1 | xc1.xm10z | 240.5 | 24.1 % |
| 2 | xc1.xm10 | 240.4 | 24.1 % |
| 3 | xc1.xmlsm | 133.9 | 7.5 % |
| 4 | xc1.xmlsn | 132.8 | 7.4 % |
| 5 | xc1.xm3 | 88.3 | 3.3 % |
| 6 | xc2.xm10z | 86.2 | 3.1 % |
| 7 | xc2.xm10 | 86.0 | 3.1 % |
| 8 | xc1.xm3z | 79.8 | 2.7 % |
| 9 | xc2.xmlsm | 76.1 | 2.4 % |
| 10 | xc2.xmlsn | 75.2 | 2.4 % |

## Ranking, after

| Rank | Device | Noise, uVrms | Of total power |
|---|---|---|---|
| 1 | xc1.xmlsm | 104.0 | 9.1 % |
| 2 | xc1.xm10 | 102.6 | 8.8 % |
| 3 | xc1.xm10z | 102.4 | 8.8 % |
| 4 | xc1.xmlsn | 92.7 | 7.2 % |
| 5 | xc1.xm3 | 90.9 | 6.9 % |
| 6 | xc1.xm3z | 82.1 | 5.7 % |
| 7 | xc2.xmb2 | 71.5 | 4.3 % |
| 8 | xc2.xm1 | 68.8 | 4.0 % |
| 9 | xc1.xrs10z | 64.2 | 3.5 % |
| 10 | xc1.xrs10 | 64.0 | 3.4 % |

The noise is now spread over CCII1's current sources: the level-shift sink pair, M10 and M10Z with their degeneration resistors, M3 and M3Z, and CCII2's Y-current pair (M1, MB2). No single device holds more than a tenth of the power, so the next step down needs lower currents in CCII1 (each source's noise current falls with its current) rather than one more resize.
