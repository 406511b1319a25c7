# Supply-rejection ranking

The specification's stretch rows ask for 30 dB of supply rejection at 1 MHz and at 9.9 MHz (which the ADC aliases to 100 kHz). This page ranks where the supply ripple enters the held reading, so that you can see which block or device to change next.

## Method

`measure/psrr_rank.py` builds the psrr bench's circuit (trim code 13, sampler in track, reading `v(hp) - v(hn)`, 1 V of ripple on the supply) in its run folder from `circuit/` and never edits `circuit/`. In that copy each block of the filter (bias, vcm_buf, CCII1, CCII2, CCII3) is its own subcircuit, and every device terminal on vdd moves to a supply of that device's own: a DC source at vdd with 1 V of ripple. The sampler's supply and the trim pins, which the bench ties to vdd, get one such source each.

A device's vdd connection is every terminal that it has on vdd: a pfet's source, its body (the n-well) and any drain or gate there, a resistor's end, a capacitor's plate. A pfet whose body alone sits on vdd, such as a cascode, is therefore in the ranking too. The ranking then runs one ac analysis at 1 MHz and one at 9.9 MHz for each case:

- **quiet**: the held ripple with that block's or device's sources made ripple-free (ac 0), the others at full ripple;
- **change**: quiet against the full ripple, negative where the change helps;
- **own part**: what those sources alone bring, the full ripple minus quiet, as a complex number.

The deck is linear around one operating point, so the own parts add up to the full ripple. Two checks run on every call: the split circuit must read the same ripple as the unsplit psrr circuit within 0.05 dB, and with every source quiet the ripple must fall by at least 60 dB, so no vdd connection is left out. The unsplit deck also reads the ripple on `vcm`, its distance from vdd/2, and the held reading for a ripple on `vcm` alone: a source in series with the buffer's output, with the supply quiet.

Run it with:

```
make psrr-rank
```

which runs `python3 -m measure.psrr_rank --corner slow --temp 105` (slow, 105 C, the rows' worst case) and `python3 -m measure.psrr_rank --corner tt --temp 105`, each on the schematic, in about 40 s. `--extracted FILE` takes the conveyor from an extracted netlist, such as the `cells.spice` that `signoff sim signoff/aaf.toml psrr` writes into its run folder. Its fingers and wires carry numbers there, so devices are named by their model and the nodes they touch other than vdd (`pfet_01v8__d9__ib` is M3, `c__d9` the wiring from d9 to vdd); each run takes about 4 min. `--blocks` runs the block cases alone. It is a design aid and not part of CI.

## Before any change

Schematic, `python3 -m measure.psrr_rank --corner slow --temp 105`: -24.73 dB at 1 MHz, -16.87 dB at 9.9 MHz. The psrr bench reads -21.92 and -16.26 dB with the conveyor extracted; the same script with `--extracted` on that run's netlist reads the same. `vcm` carries -5.9 and -2.5 dB of the ripple, -29.5 and -12.1 dB away from vdd/2. A ripple on `vcm` alone reaches the held reading at -21.5 and -14.9 dB (extracted: -19.3 and -12.9 dB).

| Block quiet | 1 MHz quiet | change | own part | 9.9 MHz quiet | change | own part |
|---|---|---|---|---|---|---|
| vcm_buf | -34.0 | -9.22 | -27.4 | -31.0 | -14.13 | -17.4 |
| sampler | -24.7 | -0.00 | -103.2 | -16.8 | +0.02 | -68.2 |
| trim pins | -24.7 | +0.00 | -92.8 | -16.8 | +0.09 | -53.9 |
| ccii3 | -17.6 | +7.14 | -20.6 | -18.0 | -1.11 | -27.3 |
| ccii2 | -8.4 | +16.30 | -8.8 | -13.4 | +3.46 | -23.1 |
| ccii1 | -4.0 | +20.68 | -3.3 | -19.1 | -2.24 | -28.6 |
| bias | -3.0 | +21.76 | -3.6 | -18.7 | -1.81 | -31.0 |

All in dB. The bias alone (through `vls`, which follows vdd) and each conveyor alone bring nearly the whole ripple, and they cancel to -24.7 dB. Any one device's change therefore reads against that cancellation, and a large positive change says only that the device takes part in it.

Devices, the same run, the largest falls at each frequency:

| Device quiet | 1 MHz change | 9.9 MHz change |
|---|---|---|
| vcm_buf: XM3 (first-stage diode load) | -16.71 | -6.79 |
| ccii1: XRS17 (M17's degeneration) | -13.00 | +0.15 |
| vcm_buf: XCFU (tap filter to vdd) | -9.35 | -5.13 |
| bias: XMPS (replica sink's reference) | -4.53 | -0.96 |
| ccii1: XMB3 (ncas bias source) | -4.22 | +0.05 |
| ccii3: XM3Z (Z copy of M3, its Z on vss) | +0.80 | -15.09 |
| ccii3: XM7 (I5 source) | +19.45 | -6.24 |
| ccii2: XRS11Z (M11Z's degeneration) | +20.56 | -5.72 |

At tt, 105 C (`python3 -m measure.psrr_rank --corner tt --temp 105`, schematic, -24.41 and -18.07 dB) the same devices lead: bias XMPS -21.61 dB at 1 MHz, ccii1 XRS17 -12.34, vcm_buf XM3 -11.01 and XCFU -6.83; at 9.9 MHz ccii3 XM3Z -23.09, vcm_buf XM3 -8.99 and XCFU -6.75. With the conveyor extracted (`python3 -m measure.psrr_rank --corner slow --temp 105 --extracted build/.../cells.spice`), vcm_buf's M3 leads at 1 MHz (-14.86 dB) and is second at 9.9 MHz (-9.69 dB), after CCII3's M3Z fingers (-10.11 dB). Then come XCFU (-9.38 / -6.92 dB), CCII1's RS17 (-6.97 dB at 1 MHz) and MB3 (-5.07 dB), CCII2's M11Z (-4.71 dB) and CCII3's M7 (-6.73 dB at 9.9 MHz).

## Reading it

The buffer's XM3 and XCFU lead because, made quiet, they take `vcm` off vdd/2: with XM3 quiet `vcm` carries 0.14 of the ripple at 1 MHz instead of 0.50, and with XCFU quiet 0.02 (the deck of this script, with those sources' acmag set to 0 and `v(vcm)` printed). The filter passes a ripple on `vcm` at -19.3 dB (1 MHz) and -12.9 dB (9.9 MHz) with the conveyor extracted, so `vcm`'s half-supply ripple alone is about -25 and -15.5 dB at the reading, most of what the rows see. A quiet `vcm` is ruled out: it fails start-up and brings back the sampler's kick (design review, finding C8). That leaves two ways:

- lower the filter's response to `vcm`, which is the conveyors' follow of a common-mode step (beta of about 0.976, their lag) and the capacitance from A, B and the X nodes to vss rather than to `vcm`. A lower impedance level lowers it by the same factor;
- cancel it: the conveyors' bias devices on vdd (MB3, RS17, M3Z, M7) lead the list, because a bias line that lags the supply makes their currents carry a part of the ripple. A capacitor from an `ib` line to vss does that, at the cost of that line's start-up.

`vcm` itself is -12.1 dB away from vdd/2 at 9.9 MHz, because the buffer's output stage follows its supply above the loop's bandwidth. An ideal `vcm` at exactly vdd/2 gives -20.0 dB at 9.9 MHz against -16.9 dB on the schematic (ngspice on this script's unsplit deck with the buffer replaced by `Ebuf vcm vss vdd vss 0.5`), so the buffer alone cannot reach 30 dB either.

## Attempts from the ranking

Each figure is from `signoff sim signoff/aaf.toml psrr --corner CORNER -j 2` with the conveyor extracted (worst of -20 and 105 C, 1 MHz / 9.9 MHz):

| Design | slow | tt | fast | Note |
|---|---|---|---|---|
| Before | 21.9 / 16.3 | 22.2 / 17.3 | 22.5 / 19.0 | Supply rejection after the reference filter and the matched vcm line |
| Buffer's 4 pF load split to vdd and vss | 21.9 / 17.1 | 22.2 / 18.1 | 22.5 / 19.7 | The buffer's load split to vdd and vss |
| and 5.0 pF on ib1, 8.0 pF on ib3, to vss | 27.5 / 26.8 | 26.6 / 33.9 | 25.9 / 25.2 | Bias-line capacitors against start-up |
| and 6.1 pF on ib3 alone | 21.1 / 24.6 | 21.5 / 29.5 | 22.0 / 30.6 | CCII3's bias line alone |

## After the kept changes

Schematic, `python3 -m measure.psrr_rank --corner slow --temp 105` with the buffer's split load and 6.1 pF on ib3: -23.98 dB at 1 MHz and -29.42 dB at 9.9 MHz (the psrr bench with the conveyor extracted: -21.14 and -24.63 dB). At 1 MHz the list still starts with vcm_buf's XM3 (-12.81 dB) and XCFU (-7.76 dB), which C8 rules out, then CCII1's XRS17 (-12.33 dB), the bias's XMPS (-5.36 dB) and CCII1's XMB3 (-3.76 dB). At 9.9 MHz the buffer made quiet now raises the ripple by 9.12 dB, since the capacitor on ib3 cancels against `vcm`'s ripple. CCII1's MLSP and MLSD (-7.47 and -5.22 dB) and the bias's XMPS and XMCA (-3.91 and -3.81 dB) lead there. None of these was tried.
