# aaf: 2 MHz CCII anti-aliasing filter on SKY130

aaf is a second-order Butterworth low-pass filter, f0 = 2 MHz and Q = 0.707, for an on-die supply-noise monitor. It takes the sense node through a 1 kOhm source referred to a half-supply signal ground and drives the 2 pF sampling capacitor of a 10 MS/s ADC. The filter is the voltage-mode universal biquad of three CCII+ current conveyors wired as a low-pass. Each conveyor is a class-AB flipped voltage follower with a diode level shifter, low-voltage cascode mirrors and Z mirrors that cancel the bias current. A beta-multiplier bias, a two-stage Miller signal-ground buffer and a five-bit MIM capacitor trim complete it. It runs from 1.62 to 1.98 V over -20 to 105 C and needs no clock or reference.

Everything is transistor-level SPICE on sky130 (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po, cap_mim_m3_1). The conveyor is drawn in Magic from the kit's device generators (`layout/ccii.tcl`), extracted with its wiring capacitance, and simulated from that extraction in all three instances; the bias, the signal-ground buffer, the trim arrays and the top cell stay schematic with estimated wire loads.

## Block diagram

```
            R2 = 40k                       R1 = 16.5k
 in ──Y1[CCII1]X1──/\/\──┐      A ──Y2[CCII2]X2──/\/\──┐
           Z1 ──► A      │               Z2 ──► B      │
       A ──C1 (trim)── vcm       B ──C2 (trim)── vcm   │
                         └─────────────────────────────┤
                                                       X3 ──6.4k── out ──────► ADC sampler
                               B ──Y3[CCII3]X3─────────┘    vcm ──6.4k── vcm_adc ──► (2 pF each side)
                                         Z3 ──► vss

 each conveyor's d9 ── Rz ── Cc ── vss   (0.29 pF on CCII1 and CCII2, 0.8 pF on CCII3)
 vdd ── bias (beta multiplier, start-up, level-shift servo with a filtered reference) ──► ib1 ib2 ib3 ibuf vls
 vdd ── vcm_buf (vdd/2 divider, two-stage Miller follower) ──► vcm
```

With C1 = C2 = C, f0 = 1/(2 pi sqrt(R1 R2) C) and Q = sqrt(R1 C2 / (R2 C1)). The conveyors' residual lag (about 0.13 rad at 2 MHz over alpha1, alpha2, beta2 and beta3) subtracts from 1/Q, so R1 is 8.6 kOhm rather than 10 kOhm, with R2 at 20 kOhm: Q would be 0.64 with ideal conveyors and is 0.70 to 0.73 with these (design review, finding C3). The output is `out - vcm`. The ADC samples `out` and `vcm_adc` on two matching capacitors, so its reading is the difference of the two held values. `vcm_adc` is `vcm` through a second 6.4 kOhm resistor of the same size, placed beside Riso, so both sides of the sampler see the same RC and supply ripple on `vcm` cancels near 10 MHz, where it aliases into the passband. The level-shift servo compares the replica's drain with a 10/13 tap of vdd that a 2.8 pF capacitor filters at 265 kHz, so each conveyor's d9 holds its DC level while the supply ripples at 1 MHz.

## Results

Every figure below is from the last `signoff run signoff/aaf.toml` (run by `make test`, the CI job) with the conveyor extracted from its layout, at the corners tt (1.8 V), slow (ss, 1.62 V, res and cap high) and fast (ff, 1.98 V, res and cap low), each at -20 and 105 C unless the row says otherwise; the same figures print from `signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2`. The Monte Carlo rows are 100 samples at slow, -20 C. The datasheet's table (`doc/datasheet.md`, written by `make datasheet`) gives min, typical and max of each.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Gain at 10 kHz | -0.5 ... +0.2 dB | -0.17 / -0.19 dB (-20 / 105 C) | -0.20 dB (slow, 105 C) | met |
| f0 error after one trim at 27 C | +/-3.5 % | -0.99 % (code 14) | -0.99 % (tt); -0.98 % (slow, code 4) | met |
| f0 error with the 27 C code, over temperature | +/-15 % | +1.8 / -6.2 % (-20 / 105 C) | -6.4 % (slow, 105 C) | met |
| f0 error at code 13 before trim (reported) | none | +1.2 % | -20.7 ... +34.3 % (slow ... fast) | reported |
| Passband peaking | 0.5 dB | 0 dB | 0 dB | met |
| THD, 400 mVpp at 100 kHz, held samples | -40 dBc | -49.4 dBc (-20 C) | -45.3 dBc (slow, -20 C) | met |
| Sampled passband gain at 100 kHz | -0.5 ... +0.2 dB | -0.06 dB (27 C) | -0.43 dB (slow, 105 C), +0.14 dB (fast, -20 C) | met |
| Monte Carlo yield, 100 samples, slow, -20 C | 0.99 | | 1.00 | met |
| Input-referred offset, 3 sigma, same samples | +/-25 mV | | -18.5 mV | met |
| Phase margin, signal-ground buffer | 55 deg | 78.8 deg (105 C) | 73.1 deg (fast, 105 C) | met |
| Phase margin, worst conveyor loop | 45 deg | 51.2 deg (105 C) | 50.3 deg (fast, 105 C) | met |
| Bias settled after a 0 to 1.62 V ramp | 5 us | 4.42 us (-20 C) | 4.81 us (slow, -20 C) | met |
| Supply current at 1.8 V, 27 C | 600 uA | 300.1 uA | | met |
| Model f0 against transistors, same corner and code | +/-3 % | +0.21 % | -0.72 % (slow) | met |
| Output noise, 1 kHz to 2 MHz (stretch) | 120 uV | 323 uV (105 C) | 323 uV (tt, 105 C) | open |
| Supply rejection at 1 MHz (stretch) | 30 dB | 22.2 dB (105 C) | 21.9 dB (slow, 105 C) | open |

The project's own rows, from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| Fitted Q of the filter | 0.67 ... 0.75 | 0.731 (slow, -20 C); 0.705 at fast | met |
| Gate of M9 below vdd - 0.18 V (swing plus 3 sigma offset) | 0 mV | -73.2 mV (slow, -20 C) | open |
| Drain of M9 inside its window | 0 mV | 53.4 mV (slow, 105 C) | met |
| Y-current change of the input conveyor over the swing | 25 nA | 33.1 nA (slow, -20 C) | open |
| Held THD of the ADC sampler model alone, slow | -60 dBc | -92.6 dBc | met |
| Phase margin of the level-shift servo | 55 deg | 63.2 deg (fast, -20 C) | met |
| Fitted alpha of CCII1 and CCII2 at DC (model bench) | 0.99 ... 1.01 | 0.9972 (fast) | met |
| Fitted alpha pole of CCII1 and CCII2 (model bench) | 60 MHz | 18.3 MHz (slow) | open |
| Supply rejection at 9.9 MHz (stretch) | 30 dB | 16.3 dB (slow, 105 C) | open |
| -90 degree crossing at the chosen code (reported) | none | 1.54 MHz at tt, 27 C, where the fitted pole frequency is 1.98 MHz | reported |

The drawn conveyor alone (`signoff run signoff/ccii.toml`): 223.1 x 119.1 um, DRC clean in KLayout's deck and Magic's full rules, LVS matched, and its X offset from Y within +/-10 mV at every corner.

## The conveyor's model

`model/ccii.va` is a continuous-time Verilog-A CCII+ (OpenVAF): beta with one pole, the X port as rx + s lx, alpha with one pole, the Z port's R and C and the Y port's G and C. The `model` bench (a command bench of `signoff/aaf.toml`) runs the conveyor's block bench (`benches/ccii_ac.sp`, the extracted conveyor at each instance's bias and load), fits it with `model/fit.py`, writes one parameter file per corner, and runs the filter on three model conveyors with the kit's resistors and capacitors at the code that the transistor filter chose at 27 C. From the same `signoff run`:

| Corner | Code | f0 transistors / model (MHz) | Q transistors / model | -3 dB transistors / model (MHz) | f0 error |
|---|---|---|---|---|---|
| tt, 27 C | 14 | 1.980 / 1.984 | 0.716 / 0.706 | 1.977 / 1.957 | +0.21 % |
| slow, -20 C | 4 | 2.040 / 2.025 | 0.731 / 0.722 | 2.085 / 2.050 | -0.72 % |
| fast, 105 C | 29 | 1.899 / 1.904 | 0.705 / 0.694 | 1.856 / 1.839 | +0.27 % |

The X port's inductance (about 45 uH on CCII1 and CCII2) and the Y port's capacitance (0.16 to 0.20 pF, which adds to C1 and C2) are what the model needs to land within 1 %; alpha's and beta's poles set its Q. The model carries no offset, slew, swing limit, noise or mismatch. `make sweeps` runs every trim code, steps of 200 mV and a held record of 5000 samples on the model filter at each corner, with records in `doc/records/` and the parameter files in `model/params/`. The planted slip `tests/faults/m10z_copy_short.patch` (M10Z's source resistor drawn 5 % long) takes the fitted alpha to 0.980 at every corner in the fault check of the same run, which the alpha row catches, while the model and the transistors still agree on f0 (design review, finding C11).

Per block at tt, 27 C (`idle` bench, split from the top cell's own wiring): bias 27.0 uA, signal-ground buffer 87.4 uA, CCII1 49.2 uA, CCII2 49.3 uA, CCII3 87.2 uA.

f0 is the pole frequency of a biquad fitted to the response from 1 kHz to 5 MHz, so zeros from the X ports and the conveyors' lag do not move it; the -90 degree crossing falls about 22 % lower (design review, finding R2). The crossings of the ranges (slow transistors with low passives and the reverse, fast transistors at low supply) are recorded in `doc/crossings.md`; start-up misses its 5 us there at fast transistors with high passives, -20 C (5.31 us with the filtered servo reference).

Rows marked open stand in `signoff/pending` with their reason and best figure. The signoff verdict of this version is therefore not PASS.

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

`make tt` runs the ac, transient and idle benches at the typical corner with `signoff sim`. `make test` runs `python3 -m pytest -q tests`, draws the conveyor (`make layout`), then runs `signoff run` on `signoff/ccii.toml` (the drawn conveyor: DRC, LVS, extraction, its own row and a planted layout fault) and on `signoff/aaf.toml` (the filter with the extracted conveyor), and prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossings of the ranges, outside CI. `make layout-png` redraws `doc/ccii_layout.png`.

The project needs the `signoff` command, the project's sign-off tool, which judges every row of the specification over corners and mismatch and plants the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice, OpenVAF (for the conveyor model), Magic, Netgen, KLayout, Python 3 with NumPy and pytest (matplotlib for `make plots`), and the sky130A kit under `PDK_ROOT`.

## Trim

The trim has five pins, `t4..t0` (t4 is the MSB), where the requirement asked for three. Three pins of about 5.5 % cannot hold f0 within 3.5 % at the slow and fast corners, because resistor and capacitor spread and the conveyors' lag together move f0 by -21 % to +34 % at the nominal code (design review, finding D6). The same code drives C1 and C2, so Q does not move with it. Each step adds 136 fF to a fixed 4.12 pF; a pin at vdd switches its weight in. The array is centred on the schematic conveyor's capacitance at A and B, at codes 3, 12 and 26 at slow, tt and fast (`signoff sim signoff/aaf.toml ac --corner CORNER -j 2`, schematic); the codes in the table below are from the extracted conveyor at the full impedance level.

| Corner | Code chosen at 27 C | f0 at code 13 |
|---|---|---|
| slow | 4 | -20.7 % |
| tt | 14 | +1.2 % |
| fast | 29 | +34.3 % |

The code is found once at 27 C and then held over temperature. The table is from `signoff sim signoff/aaf.toml ac --corner CORNER -j 2` with the conveyor extracted. At tt, code 14 reads -1.0 % and code 13 +1.2 %, so the search picks either one as the last few tenths of a percent move.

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
| `circuit/` | one subcircuit a file: `ccii`, `cap_array`, `bias`, `vcm_buf`, and the top `aaf` |
| `layout/` | the conveyor's Magic Tcl script and its notes |
| `benches/` | ngspice decks, one a bench, and the ADC sampler model in `benches/lib/` |
| `model/` | the conveyor's Verilog-A model (`ccii.va`), its fit (`fit.py`), the model bench and the sweeps on the model filter, their records writer, and the fitted parameter files in `model/params/` (written by `make sweeps`) |
| `measure/` | Python measurement code: THD from held samples, the biquad fit and trim search, loop gain from two probe runs, settling time, and the scripts that print each bench's figures |
| `tests/` | pytest tests on known-answer cases in `tests/cases/` (written by `tests/cases/make_cases.py`), and the planted faults in `tests/faults/` |
| `signoff/` | `aaf.toml`, the locked `aaf.limits.toml` it includes, `ccii.toml` for the drawn conveyor, and the open list `pending` |
| `doc/` | the datasheet (`datasheet.md`, its tables written by `make datasheet`), its plots (`doc/plots/`, by `make plots`), the model's sweep records (`doc/records/`), the design review, the offset, noise and supply-rejection rankings, the crossings, the layout picture, and one note for each design failure met |
