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

`make psrr-rank` on the landed circuit (the bias with its filtered, cascoded sinks; three fixed units of C1 and of C2 on vdd; `vcm` to `vcm_adc` through the matched 6.4 kΩ; every leaf from its schematic, output in `build/psrr_rank/`). The earlier version of this section described 6.1 pF on ib3, which was taken out for start-up (design review F3); it is replaced by this run.

Slow, 1.62 V, 105 C (`python3 -m measure.psrr_rank --corner slow --temp 105`): -40.22 dB at 1 MHz and -17.94 dB at 9.9 MHz. `vcm` carries -6.0 / -2.9 dB of the ripple and is -29.1 / -13.2 dB away from vdd/2; a ripple on `vcm` alone reaches the held reading at -17.7 / -16.1 dB. Tt, 1.8 V, 105 C: -37.24 / -19.37 dB; `vcm` -31.4 / -14.4 dB from vdd/2; from `vcm` alone -19.2 / -16.4 dB.

| Block quiet, slow 105 C | 1 MHz quiet | change | own part | 9.9 MHz quiet | change | own part |
|---|---|---|---|---|---|---|
| vcm_buf | -25.0 | +15.19 | -23.6 | -29.5 | -11.51 | -19.1 |
| cap_pair | -22.0 | +18.21 | -23.1 | -15.9 | +2.08 | -24.8 |
| ccii3 | -20.9 | +19.35 | -21.8 | -21.6 | -3.62 | -25.4 |
| ccii2 | -12.6 | +27.63 | -12.3 | -15.3 | +2.66 | -26.7 |
| bias | -5.3 | +34.88 | -5.5 | -20.0 | -2.02 | -31.0 |
| ccii1 | -4.9 | +35.29 | -4.8 | -19.1 | -1.19 | -32.2 |

At 1 MHz the schematic reads 40 dB, because the blocks' own parts (the bias and CCII1 each about -5 dB) cancel almost exactly; the largest falls with one device quiet are the bias's new copies of MP1's current, MPC (-13.2 dB), MPQ (-10.0 dB) and the start-up window's MPY and MPX (-8.1, -5.0 dB), then CCII2's RS17 (-6.1 dB) and MB5, CCII1's MB3 and CCII3's MB3 (about -4 dB each). With every leaf drawn the same circuit reads about 25 dB at slow, 105 C (the psrr rows), so the drawn wiring, not a single device, undoes most of that cancellation (the rankings run the schematic: `ranking_schematic_codes` on the pending list).

At 9.9 MHz the cancellation is weak and the ripple is set by `vcm`. The buffer made quiet lowers it by 11.5 dB; of its devices, the output pfet M6 (-7.5 dB) and the bias diode MB0 (-5.0 dB) lead, then the first stage's M3 (-2.3 dB) and the tap filter's XCFU (-2.2 dB). Among the conveyors CCII3's M7 (-5.7 dB) and M3Z (-5.4 dB) and CCII2's RS11Z (-3.6 dB) lead. At tt the 9.9 MHz list starts the same way: the buffer's M6 (-7.3 dB), CCII2's RS11Z (-6.0 dB), CCII3's M3Z (-5.4 dB) and the buffer's MB0 (-4.9 dB). The buffer's output stage follows its supply above the loop's bandwidth: with M6's source ripple-free `vcm` stays nearer vdd/2, which a different split of its load does not give (1 or 3 pF of the 4 pF to vdd moved the 9.9 MHz figure by 0.2 dB, failure note 63). The buffer's M6 is the next lever for the 9.9 MHz row and was not changed here.

## Capacitance at the loop nodes, and the sampler's reference side

Design review F1 names two of the three paths worked here: the capacitance at A and B that returns to vss instead of `vcm`, and the sampler's reference side, which took `vcm` with none of X3's lag. The psrr bench now prints where the ripple enters (dB of the supply's ripple, at 1 MHz and 9.9 MHz): `vcm` and its distance from vdd/2, `vls`, each `ib` line's source-gate ripple, and the held reading per volt of a ripple on `vcm` alone (a second ac analysis with the supply quiet and a current into `vcm`).

### Capacitance of each node to vdd and to vss

`python3 -m measure.node_caps RUN` lays the top cell flat on the psrr bench's fixture with the run's netlists (`cells.spice`), corner and trim code, and holds every top-level node at its operating point through 0 V and 1 F. With every X and Y held no conveyor follows, so driving vdd (with the lines that follow it: `ib1`..`ib4`, `ibuf`, `vls`), and then vss alone, reads each node's capacitance to that rail as the imaginary part of the current into its hold. It reads at 1 GHz, where the capacitive current outweighs the conveyors' active paths (at slow the figures agree within 5 % from 100 MHz to 3 GHz). A switched-in bit's bottom plate sits behind its switch (a 190 MHz zero), so at tt and fast, where more bits are in, part of their bottom-plate wiring is read as A's or B's; at slow (code 3, two bits in) that part is small.

Run `signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/psrr_base_slow` (every leaf drawn and extracted), then `python3 -m measure.node_caps build/psrr_base_slow/spec/psrr/slow_temp_105`, slow, 105 C, code 3, fF:

| node | to vdd | to vss | vss - vdd |
|---|---|---|---|
| A | 117 | 470 | 353 |
| B | 143 | 449 | 307 |
| x1 | 91 | 82 | -9 |
| x2 | 91 | 81 | -10 |
| x3 | 129 | 98 | -31 |

The extracted pair alone puts 83 fF (A) and 75 fF (B) of its top-plate wiring on vss and 4 to 5 fF on vdd. A switched-out bit's bottom plate is tied to its own top plate (design review F8), so its bottom-plate wiring (10 fF for bit 0 to 88 fF for bit 4, to vss) joins A or B: 164 fF on A at code 3. Then come Cw_a and Cw_b (50 fF each), the Z port's nfet cascode drain and the Y port's wiring (38 fF to vss, 12 fF to vdd). The X nodes are balanced within 31 fF, since M11C (pfet) and M10C (nfet) sit on each. Runs at tt (code 12) and fast (code 28) read A's excess to vss as 268 and 155 fF, B's as 224 and 116 fF: it falls as the code rises, since fewer bits are out.

A and B now each carry a MIM to vdd, top plate on the node, sized to slow's excess: `XCba` 13.2 µm square and `XCbb` 12.3 µm square, 0.40 and 0.35 pF at slow. The same command on the new top cell reads A at 520 fF to vdd and 470 fF to vss, B at 493 and 449 fF. A part to vdd equal to the part to vss acts on a supply ripple as capacitance returned to `vcm` while `vcm` sits at vdd/2, as the buffer's split load does.

That balance was new capacitance on A and B, on top of C1 and C2, so slow's trim moved to code 0 with none left below (failure note 62). It is now taken out of C1 and C2 instead: three of each capacitor's 24 fixed units have their bottom plates on `vdd` instead of `bot` (layout/README.md, capacitor pair, "Structure" and "Matching"), and `XCba` and `XCbb` are gone. For the signal `vdd` is ground as `vcm` is, so C1 and C2 keep their values and the codes return to 3 / 12 / 28. `python3 -m measure.node_caps build/psrr_cap_slow/spec/psrr/slow_temp_105` (bias from its schematic, other leaves drawn and extracted) reads A at 619 fF to vdd and 470 fF to vss, B at 655 and 447: three units (0.46 pF at slow's high MIM, with the `vdd` tracks beside the bit nets) are about a unit past balance. At tt (code 12) A reads 592 / 415 and B 621 / 391, at fast (code 28) A 537 / 306 and B 556 / 286, since fewer bits are out there.

The count was then tried at 2, 4 and 6 units a capacitor (the layout script with only its list of sites changed, point-symmetric pairs beside the centre; runs `build/psrr_nN_CORNER`, not committed), `signoff sim signoff/aaf.toml psrr --corner CORNER -j 2`, bias from its schematic, the worse of -20 and 105 C, 1 MHz / 9.9 MHz, dB:

| Units on vdd, each | A / B to vdd, fF (to vss 470 / 447), slow | slow | tt | fast | codes |
|---|---|---|---|---|---|
| 2 | 450 / 486 | 25.9 / 24.5 | 28.8 / 27.0 | 32.2 / 31.1 | 3 / 12 / 28 |
| 3 (the design) | 619 / 655 | 27.5 / 25.2 | 31.0 / 28.0 | 34.9 / 32.9 | 3 / 12 / 28 |
| 4 | 782 / 818 | 28.8 / 26.0 | 33.1 / 29.0 | 38.7 / 35.0 | 3 / 12 / 28 |
| 6 | 1110 / 1145 | 29.0 / 27.7 | 33.4 / 31.6 | 37.7 / 39.6 | 3 / 13 / 28 |

Two units balance the capacitance, yet supply rejection keeps rising past balance, and at 6 units the -20 C runs show a null at 1 MHz (47.5 dB at slow, 52.2 dB at tt) while 105 C stays near 29 dB at slow. Capacitance to vdd beyond balance therefore cancels part of another path (the bias lines' ripple, which is largest at slow 105 C, and `vcm`'s distance from vdd/2) rather than removing a cause, and how well it cancels moves with temperature; failure note 68. Three units keep the balance the design intends within about a unit and are kept; the count beyond that is a choice for the bias lines' treatment.

### The reference conveyor, tried and not kept

It lifts supply rejection at 9.9 MHz by 8 to 10 dB, but it takes the upper alias band below its row at fast, -20 C (failure note 64), so the top cell keeps `vcm` to `vcm_adc` through the matched 6.4 kΩ. As tried (commit d50c64f, with the bias's `ib4` in 020f02e): `Xc4` was a fourth instance of the drawn conveyor, Y on `vcm`, Z on vss as CCII3's, with CCII3's d9 network (12 kΩ, 1.6 pF). It drives `vcm_adc` through the 6.4 kΩ that went from `vcm` before, so the sampler's reference side lags `vcm` as `out` lags B. Its bias was a fifth sink in the bias cell, `ib4`, a copy of MO3, with a start-up assist copied from ib3's.

### Supply rejection

`signoff sim signoff/aaf.toml psrr --corner CORNER -j 2`, the worse of -20 and 105 C, 1 MHz / 9.9 MHz, dB. The bias cell was taken from its schematic in every column (the bias with `ib4` is not yet drawn), the other leaves drawn and extracted; each run finds its own trim code at 27 C.

| Design | slow | tt | fast | code slow / tt / fast |
|---|---|---|---|---|
| Before | 20.9 / 15.4 | 23.0 / 17.3 | 25.8 / 19.9 | 3 / 12 / 28 |
| (a) A and B balanced to vdd | 24.0 / 15.7 | 26.2 / 17.6 | 29.0 / 20.0 | 0 / 10 / 25 |
| (b) (a) and the reference conveyor | 26.0 / 23.9 | 29.1 / 26.8 | 32.6 / 30.5 | 0 / 10 / 25 |
| (c) (b) with the balance inside the pair (three fixed units of C1 and C2 on vdd, `XCba` and `XCbb` removed) | 27.5 / 25.2 | 31.0 / 28.0 | 34.9 / 32.9 | 3 / 12 / 28 |

Row (c) is `signoff sim signoff/aaf.toml psrr --corner CORNER -j 2 --out build/psrr_cap_CORNER`, the bias from its schematic as in the other rows. With the bias drawn (its layout has no `ib4`, so only for the first two rows): before 20.9 / 15.7, 23.1 / 17.5 and 26.0 / 19.9; (a) 23.9 / 16.1, 26.3 / 17.9 and 29.4 / 20.2. The balance buys 3 dB at 1 MHz at every corner and nothing at 9.9 MHz; the reference conveyor buys 8 to 10 dB at 9.9 MHz and 2 to 3.6 dB at 1 MHz. The rows are met at fast only in (b), with the reference conveyor, which is not kept (failure note 64); (c) as tried held it too. (c) gains 1.3 to 2.4 dB over (b) at every corner and frequency, with the trim back at the codes the pair was sized for; tt then meets the 1 MHz row (31.0 dB, limit 30) but not the 9.9 MHz row (28.0), and slow meets neither (27.5 / 25.2). `signoff sim signoff/aaf.toml ac --corner slow -j 2 --out build/ac_cap_slow` (bias from its schematic) picks code 3 with f0 -0.14 % after trim, Q 0.729 to 0.731 and 24.99 / 30.47 dB at 8-12 / 18-22 MHz, every ac row met.

Where the rest comes from, slow 105 C, (b), from the same runs' printed figures: `vcm` carries -6.0 dB of the ripple at 1 MHz and is -27.9 / -11.3 dB from vdd/2; the held reading takes -15.2 / -18.5 dB of a ripple on `vcm` alone; `ib3` and `ib4` pass -27.6 dB of the ripple to their pfets' source-gate voltage at 1 MHz, `ib1` and `ib2` -37.1 dB, `vls` -49.9 dB. With the buffer replaced by an ideal vdd/2 (ngspice on the deck that the slow run wrote, `build/psrr_b_slow/spec/psrr/slow_temp_105/psrr/psrr.sp`, with `Xbuf` on a node of its own and `Ebuf vcm vss vdd vss 0.50001` driving `vcm`; the second analysis, a ripple on `vcm` alone, then has nothing to read), (b) reads 26.8 / 29.6 dB: at 1 MHz the rest is the bias lines' ripple (design review F6), and at 9.9 MHz it is `vcm`'s distance from vdd/2 through the filter's response to `vcm`. The same ideal buffer without the reference conveyor (`Xc4` replaced by 0 V from `vcm` to `x4`) reads 24.2 / 18.9 dB, and without the balance 22.8 / 24.7 dB. On the same deck with the real buffer, twice the balance (18.7 and 17.4 µm square) reads 28.5 / 25.9 dB at slow, but slow would need a code below 0 (failure note 62).

What the reference conveyor and the balance cost, as tried, each bench once at the corner its row is worst at, the bias from its schematic, the other leaves extracted (`signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2 --out build/BENCH_b_CORNER`): supply current 432.5 µA at tt (the reference conveyor 105.7 µA of it, beside CCII3's 105.4 µA; 326.6 µA before), within the 450 µA that the architecture's supply-rejection budget allows with a reference; Monte Carlo offset at slow, -20 C, 100 samples, -19.6 mV 3σ (σ 5.17 mV; -16.0 mV before), now read against `vcm_adc`, where the reference's own offset lands, and yield 1.00; start-up 3.73 µs at slow, 105 C, the reference side as held the last to settle (3.71 µs before); THD -46.4 dBc at slow, -20 C, as before; sampled passband gain -0.448 dB at slow, 105 C (-0.43 dB before, limit -0.5 dB); output noise 163.8 µV at slow, 105 C (162.8 µV before; a stretch row, open before too); held level at 8 and 1.6 MHz +0.63 dB (slow, -20 C); the sampler alone -92.6 dBc; phase margins at fast 64.1 deg (buffer), 53.6 deg (worst conveyor) and 77.4 deg (servo, `vls` loaded by four conveyors). The ac bench at slow met every row (f0 +0.75 % at 27 C, Q 0.730, 8 to 12 MHz 25.0 dB, 18 to 22 MHz 30.5 dB); at fast, -20 C, the 18 to 22 MHz band read 29.4 dB against its 30 dB row (30.7 dB with the balance alone, `--out build/ac_a_fast`).
