# The drawn bias's multiplier follows supply ripple 9 dB worse

**Seen.** With the bias drawn and its extraction simulated in the filter, the supply-rejection rows held (slow, 105 C: 22.64 dB at 1 MHz against 22.68 dB before, 16.92 dB at 9.9 MHz against 16.54 dB; `signoff sim signoff/aaf.toml psrr --corner slow`), but CCII1's d9 carried more of the ripple: -21.3 dB at 1 MHz against -25.9 dB with the schematic bias. At one code (3) for both, with the psrr deck extended to print inner nodes (a development copy of `benches/psrr.sp` run through a forced-code copy of `measure.trimmed`, not kept), at slow, 105 C, 1 MHz:

| Node | Schematic bias | Drawn, extracted | Drawn devices, no wiring capacitance |
|---|---|---|---|
| vdd - p (multiplier's pfet gates) | -40.4 dB | -30.9 dB | -39.0 dB |
| n1 (the sinks' gates) | -35.5 dB | -26.5 dB | -34.1 dB |
| vdd - vls | -60.5 dB | -45.0 dB | -55.3 dB |
| d_r | -21.5 dB | -13.6 dB | -20.8 dB |
| d9 of CCII1 | -25.9 dB | -21.3 dB | -25.8 dB |
| psrr row at 1 MHz / 9.9 MHz | 22.65 / 16.52 dB | 22.61 / 16.85 dB | 22.84 / 16.68 dB |

**Cause.** The wiring capacitance on p: the extraction with only the capacitors that touch p gives p -31.3 dB and d9 -23.1 dB; with only n1's, p -35.2 dB. p's wire is 83 fF in all, 21 fF of it to vss and 20 fF to vdd, the rest to ib3, ns, n1, fb_r and the assists' k2; p's capacitance to vss alone and the rest alone each take p from -39 to about -34.5 dB, so it is the total on p, not the side it faces, that slows the multiplier's loop at 1 MHz. p runs from the sink array (MN2's four drains, bottom row) through a metal3 trunk to MP1/MP2 and MPF in the fourth row and to MS3 in the second.

**Status.** Open: the filter's rows do not see it (the 1 MHz row moved by -0.04 dB at one code, the 9.9 MHz row by +0.33 dB), so nothing was changed. A shorter p (its channel tracks span the interdigitated sink array) is the layout's lever, for example MP1/MP2 and MPF in a row next to the array; the multiplier's own response to ripple at p is the circuit's.
