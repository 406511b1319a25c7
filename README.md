# aaf: 2 MHz CCII anti-aliasing filter on SKY130

aaf is a second-order Butterworth low-pass filter, f0 = 2 MHz and Q = 0.707, for an on-die supply-noise monitor. It takes the sense node through a 1 kOhm source referred to a half-supply signal ground and drives the 2 pF sampling capacitor of a 10 MS/s ADC. The filter is the voltage-mode universal biquad of three CCII+ current conveyors wired as a low-pass. Each conveyor is a class-AB flipped voltage follower with a diode level shifter, low-voltage cascode mirrors and Z mirrors that cancel the bias current. A beta-multiplier bias, a two-stage Miller signal-ground buffer and a five-bit MIM capacitor trim complete it. It runs from 1.62 to 1.98 V over -20 to 105 C and needs no clock or reference.

Everything is transistor-level SPICE on sky130 (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po, cap_mim_m3_1). Every leaf block is drawn in Magic from the kit's device generators by a short Tcl script each (`layout/ccii.tcl`, `layout/bias.tcl`, `layout/vcm_buf.tcl`, `layout/cap_pair.tcl`), extracted with its wiring capacitance, and simulated from that extraction in the filter: the three conveyors, the bias, the signal-ground buffer and the capacitor pair. The top cell, which places and wires them with R1, R2 and the two 6.4 kOhm output resistors, is not drawn: its wiring is estimated loads in `circuit/aaf.spice`.

## Block diagram

```
            R2 = 20k                       R1 = 7.9k
 in ──Y1[CCII1]X1──/\/\──┐      A ──Y2[CCII2]X2──/\/\──┐
           Z1 ──► A      │               Z2 ──► B      │
       A ──C1 (trim)── vcm       B ──C2 (trim)── vcm   │
                         └─────────────────────────────┤
                                                       X3 ──6.4k── out ──────► ADC sampler
                               B ──Y3[CCII3]X3─────────┘    vcm ──6.4k── vcm_adc ──► (2 pF each side)
                                         Z3 ──► vss

 each conveyor's d9 ── Rz ── Cc ── vss   (0.29 pF on CCII1, 0.09 pF on CCII2, 1.6 pF on CCII3)
 3 of C1's and 3 of C2's 24 fixed units return to vdd, not vcm: A and B see vdd as much as vss
 vdd ── bias (beta multiplier, start-up, filtered cascoded sinks, level-shift servo with a filtered reference) ──► ib1 ib2 ib3 ibuf vls
 vdd ── vcm_buf (vdd/2 divider, two-stage Miller follower) ──► vcm
```

With C1 = C2 = C, f0 = 1/(2 pi sqrt(R1 R2) C) and Q = sqrt(R1 C2 / (R2 C1)). The conveyors' residual lag (about 0.13 rad at 2 MHz over alpha1, alpha2, beta2 and beta3) subtracts from 1/Q, so R1 is 7.9 kOhm rather than 10 kOhm, with R2 at 20 kOhm: Q would be 0.63 with ideal conveyors and is about 0.69 to 0.72 with these, extracted (design review, finding C3). The output is `out - vcm`. The ADC samples `out` and `vcm_adc` on two matching capacitors, so its reading is the difference of the two held values. `vcm_adc` is `vcm` through a second 6.4 kOhm resistor of the same size, placed beside Riso, so both sides of the sampler see the same RC and supply ripple on `vcm` cancels near 10 MHz, where it aliases into the passband. The level-shift servo compares the replica's drain with a 10/13 tap of vdd that a 2.8 pF capacitor filters at 265 kHz, so each conveyor's d9 holds its DC level while the supply ripples at 1 MHz.

## Results

Every figure below is from the last `signoff run signoff/aaf.toml` (run by `make test`, the CI job) with every leaf (the three conveyors, the bias, the signal-ground buffer and the capacitor pair) extracted from its layout, at the corners tt (1.8 V), slow (ss, 1.62 V, res and cap high) and fast (ff, 1.98 V, res and cap low), each at -20 and 105 C unless the row says otherwise; the same figures print from `signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2`. The Monte Carlo rows are 100 samples at slow, -20 C. The datasheet's table (`doc/datasheet.md`, written by `make datasheet`) gives min, typical and max of each.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Gain at 10 kHz | -0.5 ... +0.2 dB | -0.16 / -0.18 dB (-20 / 105 C) | -0.19 dB (slow, 105 C) | met |
| f0 error after one trim at 27 C | +/-3.5 % | -0.65 % (code 15) | -0.65 % (tt); -0.49 % at slow (code 5), -0.57 % at fast (code 30) | met |
| f0 error with the 27 C code, over temperature | +/-15 % | +2.0 / -6.1 % (-20 / 105 C) | -6.4 % (slow, 105 C) | met |
| f0 error at code 13 before trim (reported) | none | +2.91 % | -18.1 ... +33.3 % (slow ... fast) | reported |
| Passband peaking | 0.5 dB | 0 dB | 0 dB | met |
| THD, 400 mVpp at 100 kHz, held samples | -40 dBc | -51.8 / -51.4 dBc (-20 / 105 C) | -46.4 dBc (slow, -20 C) | met |
| Sampled passband gain at 100 kHz | -0.5 ... +0.2 dB | -0.21 dB (27 C) | -0.44 dB (slow, 105 C), -0.12 dB (fast, -20 C) | met |
| Monte Carlo yield, 100 samples, slow, -20 C | 0.99 | | 1.00 | met |
| Input-referred offset, 3 sigma, same samples | +/-25 mV | | -14.2 mV (mean -3.4 mV, sigma 3.6 mV) | met |
| Phase margin, signal-ground buffer | 55 deg | 70.1 / 70.2 deg (-20 / 105 C) | 65.6 deg (fast, 105 C) | met |
| Phase margin, worst conveyor loop | 45 deg | 53.4 / 53.1 deg (-20 / 105 C) | 52.7 deg (slow, 105 C) | met |
| Bias settled after a 0 to 1.62 V ramp | 5 us | 3.15 / 3.47 us (-20 / 105 C) | 3.69 us (slow, 105 C) | met |
| Supply current at 1.8 V, 27 C | 600 uA | 348.4 uA | | met |
| Model f0 against transistors, same corner and code | +/-3 % | -1.28 % | -2.14 % (slow) | met |
| Output noise, 1 kHz to 2 MHz (stretch) | 120 uV | 125.5 / 156.1 uV (-20 / 105 C) | 162.0 uV (slow, 105 C) | open |
| Supply rejection at 1 MHz (stretch) | 30 dB | 30.4 / 28.2 dB (-20 / 105 C) | 25.4 dB (slow, 105 C); 31.6 dB at fast | open |

The project's own rows, from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| Q of the fitted pole pair | 0.67 ... 0.75 | 0.719 (slow, 105 C); 0.697 at fast | met |
| Least attenuation over 8 to 12 MHz at the chosen code | 23 dB | 25.9 dB (slow, -20 C) | met |
| Least attenuation over 18 to 22 MHz at the chosen code | 30 dB | 30.9 dB (fast, -20 C) | met |
| Held level of 400 mVpp at 8 MHz and 1.6 MHz against the small-signal response, slow, -20 C | +/-1 dB | +0.70 dB | met |
| Gate of M9 below vdd - 0.18 V (swing plus 3 sigma offset) | 0 mV | -86.5 mV (slow, -20 C) | open |
| Drain of M9 inside its window | 0 mV | 59.8 mV (slow, 105 C) | met |
| Y-current change of the input conveyor over the swing | 25 nA | 34.2 nA (slow, -20 C) | open |
| Held THD of the ADC sampler model alone, slow | -60 dBc | -92.6 dBc | met |
| Phase margin of the level-shift servo | 55 deg | 64.9 deg (fast, -20 C) | met |
| Fitted alpha of CCII1 and CCII2 at DC (model bench) | 0.99 ... 1.01 | 0.9971 (fast) | met |
| Fitted alpha pole pair of CCII1 and CCII2 (model bench) | 60 MHz | 21.0 MHz (slow) | open |
| Supply rejection at 9.9 MHz (stretch) | 30 dB | 16.4 dB (slow, 105 C); 18.2 dB at tt, 20.6 dB at fast | open |
| -90 degree crossing at the chosen code (reported) | none | 1.55 MHz at tt, 27 C, where f0 is 1.99 MHz | reported |
| Spread of f0 over fit bands from 1 kHz to 2, 3, 5, 10 and 20 MHz, chosen code, -20, 27 and 105 C | 1 % | 0.32 % (slow, -20 C) | met |
| Held output settled within 4 mV after a trim change (code +1 and back, 15 -> 16 -> 15) under a 400 mVpp, 100 kHz tone | 2 us | 0.45 us (slow); 0.35 us at tt | met |
| vcm back within 0.1 % after the sampler's 0.4 pC kick | 50 ns | 77.5 ns (slow, -20 C); 59.0 ns at tt, 46.4 ns at fast | open |

These figures are from `signoff run signoff/aaf.toml -j 5` on commit 5940124, every leaf extracted (the run before the CI job of this version, which runs the same command through `make test`); the transient, noise, supply-rejection and stopband benches each find their own trim code at 27 C before they run, as the ac and Monte Carlo benches do. Supply rejection against its causes is in `doc/psrr_ranking.md`; the bias sinks' ripple per volt of supply is `signoff run signoff/bias.toml`'s rows on commit 505ac71, whose bias is this version's (0.049 on ib1 and ib2, 0.069 on ib3 at slow, -20 C). Each drawn block alone is in the Layout section below.

## Layout

Every leaf is drawn in Magic by one short Tcl script (`layout/BLOCK.tcl`: a device table, rows, explicit wires, the kit's device generators; `layout/rows.tcl` holds the row-and-channel procs they share) and signed off alone by `signoff run signoff/BLOCK.toml` (run by `make test`): DRC clean in KLayout's deck and Magic's full rules, LVS matched, capacitance extracted, one row on the block alone over tt, slow and fast at -20 and 105 C, and a planted wire cut that LVS catches. The filter's benches simulate these four extractions (`[[cell]]` in `signoff/aaf.toml`). The figures below are from those runs in the CI job on a fresh clone of commit eb62ee3; `layout/README.md` gives each block's rows, wiring and extracted capacitance.

| Block | Size | Area | LVS | Its own row (worst over corners) | Matching |
|---|---|---|---|---|---|
| conveyor `ccii` (three instances) | 224.6 x 122.3 um | 27,439 um² | 49 devices, 8 ports | X offset from Y 4.61 mV (fast, 105 C), limit +/-10 mV | level-shift pairs MLSP/MLSD and MLSN/MLSM in common centroid with their source resistors; M10/M10Z in common centroid; M3/M3Z and M11/M11Z interdigitated with dummies |
| bias `bias` | 205.2 x 218.1 um | 44,744 um² | 104 devices, 7 ports | CCII3's `ib3` sink 9.35 uA (slow, -20 C), window 8.7 ... 19.8 uA; sink ripple per volt of supply at 1 MHz 0.049 on ib1 and ib2 (fast, -20 C, limit 0.1) and 0.069 on ib3 (slow, -20 C, limit 0.05, open) | one array of unit fingers with CCII3's sink's odd unit at its centre between the multiplier's MN1 and a dummy, MN2 (1:4), the sinks' reference MN1S and the four output sinks in mirrored pairs about it; MP1/MP2 A S B S A with their copies MPQ and MPC beside them; the replica level shifter ABBA as the conveyor's; the servo's pair and its loads A B B A; the divider in one array |
| signal-ground buffer `vcm_buf` | 140.5 x 168.7 um | 23,686 um² | 24 devices, 6 ports | `vcm` error from vdd/2 -0.18 mV (slow, -20 C), limit +/-10 mV | lvt input pair A B B A with end dummies; mirror A B A in M6's finger; the divider's halves A B B A A B B A in one array |
| capacitor pair `cap_pair` | 199.1 x 221.2 um | 44,039 um² | 150 devices, 10 ports | C1/C2 - 1 at codes 0, 3, 13, 28 and 31 -0.26 % at worst (fast, code 13), limit +/-1 % | C1 and C2 as a checkerboard of point-symmetric unit pairs in a 10 x 11 array, each bit spread by error diffusion, a ring of 46 dummy units; bottom-plate tracks mirrored between C1 and C2 in every channel; three fixed units of each on vdd, which balance A's and B's capacitance to the rails |

The four blocks' cells add up to 3 x 27,439 + 44,744 + 23,686 + 44,039 = 194,786 um² before the top cell's placement and wiring, which is not drawn. A switched-out trim bit's bottom plate is tied to its own top plate, not left floating (design review, finding E8): `doc/trim_plates.md` compares both from the drawn cell.

![Conveyor](doc/ccii_layout.png) ![Bias](doc/bias_layout.png)

![Signal-ground buffer](doc/vcm_buf_layout.png) ![Capacitor pair](doc/cap_pair_layout.png)

*The conveyor, the bias, the signal-ground buffer and the capacitor pair as drawn by `make layout`, pictured by `make layout-png` (each 800 px wide, not to one scale).*

## The conveyor's model

`model/ccii.va` is a continuous-time Verilog-A CCII+ (OpenVAF): beta with a doublet and a far pole, the X port as rx + s lx taken at 2 MHz, alpha as a pole pair (the follower loop's closed-loop response), the Z port's R and C and the Y port's C. The `model` bench (a command bench of `signoff/aaf.toml`) runs the conveyor's block bench (`benches/ccii_ac.sp`, the extracted conveyor at each instance's bias and load), fits it with `model/fit.py`, writes one parameter file per corner, and runs the filter on three model conveyors with the kit's resistors and capacitors at the code that the transistor filter chose at 27 C. From the same `signoff run`:

| Corner | Code | f0 transistors / model (MHz) | Q transistors / model | -3 dB transistors / model (MHz) | f0 error |
|---|---|---|---|---|---|
| tt, 27 C | 15 | 1.987 / 1.962 | 0.705 / 0.695 | 1.865 / 1.853 | -1.28 % |
| slow, -20 C | 5 | 2.051 / 2.007 | 0.717 / 0.708 | 1.951 / 1.934 | -2.14 % |
| fast, 105 C | 30 | 1.884 / 1.877 | 0.699 / 0.686 | 1.753 / 1.748 | -0.37 % |

At half the impedance level the X port weighs twice as much against R1 and R2, and the one-pole model read +3.5 % (failure note 42): the X port's real part near f0 (CCII2 at tt: 182 Ohm at 2 MHz against 103 Ohm at DC), alpha's peaking (a pole pair near 24 MHz with Q about 1.2 to 1.4) and beta's doublet near 2 MHz are what it needs to land within the 3 % of its row (-2.14 % at worst, slow; the -3 dB frequencies agree within 0.9 %). The Y port's capacitance (about 0.2 pF) adds to C1 and C2. The model carries no offset, slew, swing limit, noise or mismatch. `make sweeps` runs every trim code, steps of 200 mV and a held record of 400 samples on the model filter at each corner, side by side, in about 17 minutes beside a whole sign-off, with records in `doc/records/` and the parameter files in `model/params/`. The planted slip `tests/faults/m10z_copy_short.patch` (M10Z's source resistor drawn 5 % long) takes the fitted alpha to 0.978 at every corner in the fault check of the same run, which the alpha row catches, while the model and the transistors still agree on f0 (design review, finding C11).

Per block at tt, 27 C (`idle` bench of the same run, split from the top cell's own wiring): bias 55.3 uA, signal-ground buffer 87.9 uA, CCII1 49.5 uA, CCII2 49.5 uA, CCII3 106.2 uA.

f0 is the natural frequency of the filter's pole pair (the specification's 1/sqrt(R1 R2 C1 C2)), read from the response to the ADC's reading: three zeros over four poles fitted from 1 kHz to 5 MHz, of which the lowest complex pair is kept. The form gives the real pole that Riso and the sampler's 2 pF add after X3 (near 10 MHz), the X ports' zeros and the conveyors' lag terms of their own, so the pair moves by 0.32 % at most between fit bands that end on 2 and on 20 MHz (row f0_fit_band), where a biquad read it 4 to 5 % low (failure note 70). The same pole puts the -3 dB frequency 5 to 7 % below f0, and the -90 degree crossing falls about 22 % below it (design review, findings R2 and G1). The crossings of the ranges (slow transistors with low passives and the reverse, fast transistors at low supply) are recorded in `doc/crossings.md`, where every locked row holds.

Rows marked open stand in `signoff/pending` with their reason and best figure. The signoff verdict of this version is therefore not PASS.

## Impedance level

The specification names R1 = 20 kOhm, R2 = 40 kOhm and C1 = C2 = 2.81 pF. This version runs at half that impedance level: R2 is 20 kOhm, R1 is 7.9 kOhm (10 kOhm less the lag correction of finding C3), and each capacitor is about 5.9 pF at the typical code. f0 and Q do not depend on the level, but the noise currents of the conveyors' Z paths reach the output through R2 and R1, so they fall by half, and so do the R2 terms of offset and of supply ripple. The output noise at tt, 105 C fell from 323 uV to 154.7 uV (`noise` bench, conveyor extracted), and reads 157.0 uV with every leaf extracted; `make noise-budget` splits it into its parts (doc/noise_budget.md).

The level is bounded by what does not scale with it: the X port's impedance against R1 (CCII2: 182 Ohm and 26.3 uH at 2 MHz at tt, 378 Ohm or 4.8 % of R1 against the plan's 3 %, from `c2_rx_ohm` and `c2_lx_uh` of the `model` bench; Q stays within its row through R1), the input that reaches the output through X3's impedance over R2 in the stopband (the alias rows, 30.9 dB at worst over 18-22 MHz, every leaf extracted), the class-AB peak current from X1 for a full-scale tone (the `stopband` bench holds its level to 0.70 dB of the small-signal response at slow, -20 C), and the MIM area. To hold the upper alias band, CCII3 runs at 1.25 units of bias current with 1.6 pF on its d9, so the supply current rose from 300 to 326 uA at tt. The attempts are in doc/failures, notes 29 to 31 and 38 to 41.

## Use

On a fresh machine with the EDA tools and the sky130 kit installed (`PDK_ROOT`), from the repository's root:

```
make tt      # the filter at tt: f0 and trim code, gain, THD and supply current
make test    # measurement tests, then the whole sign-off (the CI job)
make offset-rank   # each device's share of the offset at slow, -20 C (design aid)
make noise-rank    # each device's output noise at tt, 105 C (design aid)
make noise-budget  # output noise in its three parts at the trimmed code, and the passive floor (design aid)
make psrr-rank     # held supply ripple with each block's, then each device's, vdd connection quiet, at slow and tt, 105 C (design aid)
make sweeps        # on the model filter at tt, slow, fast: every trim code, steps, a held record
make plots         # the datasheet's plots from the last signoff run and the sweeps
make datasheet     # the datasheet's tables from the last signoff run and signoff/pending
```

`make tt` runs the ac, transient and idle benches at the typical corner with `signoff sim`. `make test` runs `python3 -m pytest -q tests`, draws every block (`make layout`: one script a block under `layout/`), then runs `signoff run` on each block's own configuration (`signoff/ccii.toml`, `signoff/bias.toml`, `signoff/vcm_buf.toml`, `signoff/cap_pair.toml`: DRC, LVS, capacitance extraction, one row on the block alone and a planted layout fault each) and on `signoff/aaf.toml` (the filter with every leaf extracted), and prints `signoff/pending`. The filter's sign-off is most of that time: the ac and Monte Carlo benches run `benches/ac.sp`, and the trim searches their sweeps, from the circuit's operating point solved once (`measure/deck.py`, `measure/spice.py`), and the long transient decks use ngspice's KLU solver (failure note 71). `make kick` runs the signal-ground buffer's kick bench at every corner. `make crossings` runs each block's shortest bench at the crossings of the ranges, outside CI. `make layout-png` redraws each block's picture, `doc/BLOCK_layout.png`.

The project needs the `signoff` command, the project's sign-off tool, which judges every row of the specification over corners and mismatch and plants the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice, OpenVAF (for the conveyor model), Magic, Netgen, KLayout, Python 3 with NumPy, pytest and matplotlib (the plot tests and `make plots` draw with it; `.ci/run` installs all three), and the sky130A kit under `PDK_ROOT`.

## Trim

The trim has five pins, `t4..t0` (t4 is the MSB), where the requirement asked for three. Three pins of about 5.5 % cannot hold f0 within 3.5 % at the slow and fast corners, because resistor and capacitor spread and the conveyors' lag together move f0 by -18 % to +33 % at the nominal code (design review, finding D6). The same code drives C1 and C2, so Q does not move with it. Each step adds one 136 fF unit to 24 fixed units (3.27 pF) and about 0.8 pF of the drawn pair's wiring on each plate; a pin at vdd switches its weight in, and a switched-out weight's bottom plate is tied to its own top plate (`doc/trim_plates.md`).

| Corner | Code chosen at 27 C | f0 error at that code | f0 at code 13 |
|---|---|---|---|
| slow | 5 | -0.49 % | -18.1 % |
| tt | 15 | -0.65 % | +2.91 % |
| fast | 30 | -0.57 % | +33.3 % |

The code is found once at 27 C and then held over temperature; f0 is the natural frequency of the filter's pole pair (Results, above). The table is from the ac bench of the same `signoff run signoff/aaf.toml` (commit 5940124), every leaf extracted. At those codes the -3 dB frequency is 1.865 MHz at tt, 1.883 MHz at slow and 1.854 MHz at fast, 27 C, 5.4 to 6.8 % below f0, because of the real pole that Riso and the sampler add after X3. The codes sit one to five from the array's ends, and the crossings of the ranges reach 4 and 31 (doc/crossings.md). Every bench that trims (ac, transient, noise, supply rejection, stopband, trim change, Monte Carlo, model) searches with the same ac analysis (the ac deck's, which `measure/trim.py` writes for the others; a test keeps the two equal, failure note 67) and the same fit, so all take the same code at a corner. A code change while the filter runs settles the held output within 4 mV in 0.45 us at worst (slow; the `trim_change` row), and moves ib3 by 1.13 mV at most (fast, 105 C) and ib1, ib2 and `vls` by under 0.16 mV (the bench's `ib3_mv` and the others; doc/trim_plates.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | filter input, 1 kOhm source referred to vcm |
| out | output | to the ADC's sampling capacitor, through 6.4 kOhm |
| vcm_adc | output | to the ADC's reference sampling capacitor: `vcm` through a matched 6.4 kOhm |
| vcm | output | signal ground, vdd/2, the reference of the filter's source |
| t0..t4 | input | trim code, static levels (vdd = 1) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a file: `ccii`, `cap_pair`, `bias`, `vcm_buf`, and the top `aaf` |
| `layout/` | one Magic Tcl script a block (`ccii.tcl`, `bias.tcl`, `vcm_buf.tcl`, `cap_pair.tcl`), the row-and-channel procs they share (`rows.tcl`), and the layout notes with each block's matching (`layout/README.md`) |
| `benches/` | ngspice decks, one a bench, and the ADC sampler model in `benches/lib/` |
| `model/` | the conveyor's Verilog-A model (`ccii.va`), its fit (`fit.py`), the model bench and the sweeps on the model filter, their records writer, and the fitted parameter files in `model/params/` (written by `make sweeps`) |
| `measure/` | Python measurement code: THD from held samples, the pole-pair fit and trim search, loop gain from two probe runs, settling time, and the scripts that print each bench's figures |
| `tests/` | pytest tests on known-answer cases in `tests/cases/` (written by `tests/cases/make_cases.py`), and the planted faults in `tests/faults/` |
| `signoff/` | `aaf.toml`, the locked `aaf.limits.toml` it includes, one configuration for each drawn block (`ccii.toml`, `bias.toml`, `vcm_buf.toml`, `cap_pair.toml`), and the open list `pending` |
| `doc/` | the datasheet (`datasheet.md`, its tables written by `make datasheet`), its plots (`doc/plots/`, by `make plots`), the model's sweep records (`doc/records/`), the design review, the offset, noise and supply-rejection rankings, the crossings, the trim-plate choice (`trim_plates.md`), each block's layout picture, and one note for each design failure met |
