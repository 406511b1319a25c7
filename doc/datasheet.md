# aaf datasheet: 2 MHz anti-aliasing filter for a 10 MS/s ADC, SKY130

aaf is a second-order Butterworth low-pass filter (f0 = 2 MHz, Q = 0.707, unity gain) that you place in front of a 10 MS/s ADC in an on-die supply-noise monitor. It takes the sensed node through a 1 kOhm source referred to its own half-supply signal ground `vcm` and drives the ADC's 2 pF sampling capacitor. It needs no clock and no reference: a beta-multiplier bias with its own start-up, a signal-ground buffer and a five-bit capacitor trim are inside.

This page tells you how to connect it, trim it and read it, and what it does over process, supply and temperature. Every figure names the run that printed it and its view: transistors with every leaf **extracted** from its layout (the three conveyors, the bias, the signal-ground buffer and the capacitor pair; only the top cell's wiring is estimated loads), or the conveyor's **model**.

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
 vdd ── bias (beta multiplier, start-up, level-shift servo with a filtered reference) ──► ib1 ib2 ib3 ibuf vls
 vdd ── vcm_buf (vdd/2 divider, two-stage Miller follower) ──► vcm
```

The filter is the voltage-mode universal biquad of three CCII+ current conveyors wired as a low-pass. Each conveyor is a class-AB flipped voltage follower: Y to X is a follower with gain beta, and the current out of X is copied to Z with gain alpha. With C1 = C2 = C,

    f0 = 1 / (2 pi sqrt(R1 R2) C),    Q = sqrt(R1 C2 / (R2 C1)).

The filter runs at half the specification's impedance level (R2 20 kOhm rather than 40, C1 and C2 about 5.9 pF rather than 2.81), which halves the conveyors' current noise at the output. R1 is 7.9 kOhm, not the 10 kOhm of an ideal Butterworth at that level, because the conveyors' lag at 2 MHz (alpha of CCII1 and CCII2, beta of CCII2 and CCII3) lowers the damping; with it, Q lands at 0.697 to 0.719 (row q of the last `signoff run signoff/aaf.toml`, every leaf extracted).

## Ports

| Port | Direction | What you connect |
|---|---|---|
| in | input | the sensed node, through a source of about 1 kOhm, referred to vcm |
| out | output | the ADC's signal sampling switch; the filter drives it through 6.4 kOhm |
| vcm_adc | output | the ADC's reference sampling switch: `vcm` through a matched 6.4 kOhm, so that the ADC reads out - vcm_adc |
| vcm | output | signal ground at vdd/2: the reference of the source that drives `in` |
| t0..t4 | input | trim code, static CMOS levels (t4 is the MSB; a pin at vdd adds its capacitance) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 105 C |
| Input swing | 400 mVpp about vcm (THD row) |
| Source | 1 kOhm, referred to vcm |
| Load | the ADC's sampler: 2 pF on out and 2 pF on vcm_adc, 10 MS/s, track 50 ns of each 100 ns |
| Process corners signed off | tt at 1.8 V; slow: ss, 1.62 V, res and cap high; fast: ff, 1.98 V, res and cap low; each at -20 and 105 C unless a row says otherwise |

## Electrical characteristics

Min and max are over the corners and temperatures that each row names (the operating conditions above); typical is tt at 27 C, or tt at -20 and 105 C where the row runs only there. Status is the sign-off's: "listed" rows stand in the pending list with their reasons (below).

<!-- begin characteristics -->
*Written by `make datasheet` (doc/make_datasheet.py) from the last `signoff run signoff/aaf.toml` (verdict OPEN).*

| Characteristic | Limit | Min | Typ (tt) | Max | Unit | Status | Bench, view |
|---|---|---|---|---|---|---|---|
| Gain at 10 kHz | -0.5 ... 0.2 | -0.1901 | -0.1646 (-20 C) / -0.1806 (105 C) | -0.1591 | dB | met | ac, transistors, every leaf extracted |
| f0 error after one trim at 27 C | -3.5 ... 3.5 | -0.6494 | -0.6494 | -0.4888 | % | met | ac, transistors, every leaf extracted |
| f0 error with the 27 C code, across temperature | -15 ... 15 | -6.383 | 2.035 (-20 C) / -6.112 (105 C) | 2.556 | % | met | ac, transistors, every leaf extracted |
| f0 error at the nominal code before trim (pre-trim spread, reported) | none | -18.05 | 2.911 | 33.28 | % | reported (stretch) | ac, transistors, every leaf extracted |
| Passband peaking | <= 0.5 | 0 | 0 (-20 C) / 0 (105 C) | 0 | dB | met | ac, transistors, every leaf extracted |
| THD, 400 mVpp at 100 kHz into the sampling load | <= -40 | -54.61 | -51.75 (-20 C) / -51.42 (105 C) | -46.42 | dBc | met | transient, transistors, every leaf extracted |
| Sampled passband gain at 100 kHz, transient | -0.5 ... 0.2 | -0.4433 | -0.1881 (-20 C) / -0.2764 (105 C) | -0.1157 | dB | met | transient, transistors, every leaf extracted |
| Sampled passband gain at 100 kHz, transient, typical alone | -0.5 ... 0.2 | -0.2143 | -0.2143 | -0.2143 | dB | met | transient, transistors, every leaf extracted |
| Monte Carlo samples that keep gain and f0 within limits | >= 0.99 | 1 |  | 1 |  | met | mc, transistors, every leaf extracted |
| Input-referred offset, 3 sigma | -25 ... 25 | -14.24 |  | 7.379 | mV | met | mc, transistors, every leaf extracted |
| Phase margin of the signal-ground buffer under the filter load | >= 55 | 65.61 | 70.11 (-20 C) / 70.18 (105 C) | 73.88 | deg | met | stability, transistors, every leaf extracted |
| Phase margin of the worst conveyor follower loop | >= 45 | 52.73 | 53.42 (-20 C) / 53.13 (105 C) | 53.88 | deg | met | stability, transistors, every leaf extracted |
| Bias settling after a 0 to 1.62 V supply ramp in 1 us | <= 5 | 2.717 | 3.151 (-20 C) / 3.474 (105 C) | 3.686 | us | met | startup, transistors, every leaf extracted |
| Supply current at 1.8 V, 27 C | <= 600 | 348.4 | 348.4 | 348.4 | uA | met | idle, transistors, every leaf extracted |
| Model f0 against the transistors at the same corner and code | -3 ... 3 | -2.137 | -1.282 | -0.3728 | % | met | model, model and transistors, every leaf extracted |
| Output noise 1 kHz to 2 MHz, from .noise | <= 120 | 116.9 | 125.5 (-20 C) / 156.1 (105 C) | 162 | uV | not met (stretch) | noise, transistors, every leaf extracted |
| Supply rejection at 1 MHz | >= 30 | 25.36 | 30.35 (-20 C) / 28.16 (105 C) | 32.65 | dB | not met (stretch) | psrr, transistors, every leaf extracted |
| Gate of M9 below vdd - 0.18 V over the swing plus 3 sigma offset, worst conveyor | >= 0 | -86.53 | 18.97 (-20 C) / 107.7 (105 C) | 210.6 | mV | not met, listed | ccii_dc, transistors, every leaf extracted |
| Drain of M9 between X + 0.1 V and vdd - 0.15 V, worst conveyor | >= 0 | 59.81 | 125.9 (-20 C) / 96.67 (105 C) | 172.8 | mV | met | ccii_dc, transistors, every leaf extracted |
| Change of the input conveyor's Y current over the swing | <= 25 | 20.66 | 22.21 (-20 C) / 20.66 (105 C) | 34.24 | nA | not met, listed | ccii_dc, transistors, every leaf extracted |
| Q of the lowest complex pole pair fitted to the response at the chosen code | 0.67 ... 0.75 | 0.6969 | 0.7054 (-20 C) / 0.7069 (105 C) | 0.7191 |  | met | ac, transistors, every leaf extracted |
| Held THD of the bench's ADC sampler alone, ideal source, slow corner | <= -60 | -92.59 |  | -92.59 | dBc | met | sampler, bench's ADC sampler |
| Phase margin of the level-shift servo with vls loaded by three conveyors | >= 55 | 64.9 | 68.52 (-20 C) / 72.94 (105 C) | 75.72 | deg | met | stability, transistors, every leaf extracted |
| Fitted X-to-Z gain of CCII1 and CCII2 at DC, the one farthest from 1 (model bench) | 0.99 ... 1.01 | 0.9971 | 0.9974 | 0.9974 |  | met | model, model and transistors, every leaf extracted |
| Fitted X-to-Z pole of CCII1 and CCII2, the lower one (model bench) | >= 60 | 20.96 | 24.13 | 27.87 | MHz | not met, listed | model, model and transistors, every leaf extracted |
| Least attenuation over 8 to 12 MHz, which folds onto 0 to 2 MHz, at the chosen code | >= 23 | 25.85 | 26.31 (-20 C) / 27.89 (105 C) | 28.21 | dB | met | ac, transistors, every leaf extracted |
| Least attenuation over 18 to 22 MHz, which folds onto 0 to 2 MHz, at the chosen code | >= 30 | 30.92 | 31.22 (-20 C) / 31.51 (105 C) | 31.78 | dB | met | ac, transistors, every leaf extracted |
| Held level of a 400 mVpp tone at 8 MHz and 1.6 MHz against the small-signal response, the worse | -1 ... 1 | 0.6976 |  | 0.6976 | dB | met | stopband, transistors, every leaf extracted |
| Supply rejection at 9.9 MHz, aliased to 100 kHz by the ADC | >= 30 | 16.4 | 20.62 (-20 C) / 18.17 (105 C) | 23.28 | dB | not met (stretch) | psrr, transistors, every leaf extracted |
| Frequency of the -90 degree crossing, for comparison with the fitted pole frequency | none | 1.517 | 1.55 | 1.591 | MHz | reported (stretch) | ac, transistors, every leaf extracted |
| Spread of the fitted pole frequency over fit bands from 1 kHz to 2, 3, 5, 10 and 20 MHz, at the chosen code, in % of 2 MHz | <= 1 | 0.1483 | 0.1483 | 0.3243 | % | met | ac, transistors, every leaf extracted |
| Held output within 1 % of full scale (4 mV) of the undisturbed run after a trim change (the picked code +1 and back, 15 -> 16 -> 15) under a 400 mVpp 100 kHz tone, the slowest change | <= 2 | 0.25 | 0.35 (-20 C) / 0.35 (105 C) | 0.45 | us | met | trim_change, transistors, every leaf extracted |
| Time for vcm to come back within 0.1 % of its settled value after a 0.4 pC kick at a track start | <= 50 | 44.84 | 58.99 (-20 C) / 57.24 (105 C) | 77.49 | ns | not met, listed | kick, transistors, every leaf extracted |
<!-- end characteristics -->

## Trim procedure (27 C)

1. Power up and wait 5 us for the bias and the signal ground to settle: start-up takes at most 3.69 us at the signed-off corners (row startup, slow, 105 C) and 3.68 us at the crossings of the ranges (fast transistors with high resistors and capacitors: `signoff sim benches/crossings.toml startup --corner ff_rc_high -j 2`, doc/crossings.md). An assist in the bias pulls each `ib` line and `vls` until its bias is up, then turns off.
2. At 27 C, apply each trim code in turn and measure the response from `in` to the ADC's reading, for example with a swept tone or a chirp captured by the ADC. Fit it from 1 kHz to 5 MHz with one real pole more than a biquad, for the pole that Riso and the sampler's 2 pF add after X3 near 10 MHz, and one pole and one zero more for the X ports and the conveyors' lag (three zeros over four poles), and keep the complex pole pair: its natural frequency is f0. A biquad alone trades the real pole against the pair and reads f0 4 to 5 % low. The -90 degree crossing is not f0 either: the X ports' zeros, the conveyors' lag and the real pole after X3 pull it about 22 % lower.
3. Keep the code whose pole frequency lies nearest 2 MHz, and hold it over temperature. Raising the code lowers f0 by 2.8 % a step at code 0 and by 1.1 % at code 31 at tt (2.7 to 3.0 % and 1.1 to 1.2 % at the three corners: the model filter's sweep of every code, `make sweeps`, records in doc/records/).

The fixed part of each capacitor is 24 units (3.27 pF) with about 0.8 pF of the drawn pair's wiring, and each step adds one 136 fF unit. The same code drives C1 and C2, so Q does not move with it. A switched-out unit's bottom plate is tied to its own top plate, so a code change in operation settles the held output within 4 mV in 0.45 us at worst (row trim_change, slow). The codes that the transistor filter chooses are tt 15, slow 5 and fast 30, with f0 -0.65 %, -0.49 % and -0.57 % after trim (the last `signoff run signoff/aaf.toml`, bench ac, every leaf extracted); the spread before trim is -18.1 % to +33.3 % at code 13. At those codes the -3 dB frequency is 1.865 MHz (tt), 1.883 MHz (slow) and 1.854 MHz (fast) at 27 C, 5.4 to 6.8 % below f0, because of the real pole that Riso and the sampler add after X3. The crossings of the ranges take codes 4 to 31 (slow transistors with low resistors and capacitors take 31, the last; doc/crossings.md).

![f0 against trim code](plots/f0_trim.png)

*f0 against trim code at 27 C, the chosen codes circled: transistors, every leaf extracted, from the last `signoff run signoff/aaf.toml`, bench ac. Each plot's full caption, with its run folders, is in doc/plots/captions.md.*

## ADC interface

- The filter assumes the ADC tracks for 50 ns of each 100 ns (10 MS/s) on 2 pF, and holds for the rest. The sampled passband gain and THD rows are read from the held values.
- Sample `vcm_adc` on a capacitor matched to the one on `out` and read the difference: the filter's output is `out - vcm`, and its offset is quoted that way. `vcm_adc` is `vcm` through a resistor of the same size as Riso, placed beside it, so both sides of the sampler see the same RC and supply ripple on `vcm` cancels near 10 MHz, where it would alias into the passband.
- `out` leaves the output conveyor through a 6.4 kOhm isolation resistor (Riso). The sampler's charge kick at each track reaches the output conveyor as a bounded current through it, and the output settles within the track (time constant about 13 ns). The specification's plan named 5.5 kOhm; 6.4 kOhm centres the sampled gain between the slow and fast corners on the extracted conveyor with the matched `vcm_adc` line.
- Keep `vcm` itself unfiltered at vdd/2: a quiet `vcm` would miss the start-up time and bring back the sampler's kick (design review, finding C8).

![Magnitude and phase](plots/filter_response.png)

*Magnitude and phase from `in` to the ADC's reading at 27 C, each corner at its trimmed code: transistors, every leaf extracted, from the last `signoff run signoff/aaf.toml`, bench ac.*

## The conveyor's model

`model/ccii.va` is a continuous-time Verilog-A CCII+ (compile it with OpenVAF and load it with `pre_osdi`) that carries what the filter sees of each conveyor:

    V(x) = vmid + beta(s) (V(y) - vmid) + (rx + s lx) I(x)
    I(z) = alpha(s) I(x) + (V(z) - vmid) / rz + s cz V(z)
    I(y) = s cy V(y)
    beta(s)  = beta0 (1 + s/(2 pi fbz)) / ((1 + s/(2 pi fbp)) (1 + s/(2 pi fbeta)))
    alpha(s) = alpha0 / (1 + s/(2 pi falpha qalpha) + (s/(2 pi falpha))^2)

It is fitted at each corner from the extracted conveyor's block bench (`benches/ccii_ac.sp`, each instance at its own bias and load) by `model/fit.py`. alpha is the follower loop's closed-loop response, a pole pair near 21 to 27 MHz with Q about 1.2 to 1.4 for CCII1 and CCII2; beta carries a doublet near 2 MHz, where the level shifter's bypass capacitor takes over from its diode, and a far pole; both are fitted by linear least squares up to 8 MHz, with beta taken behind the X port. The X port (rx and lx) is matched to its impedance at 2 MHz, where its real part is about 1.8 times its DC value (CCII2 at tt: 182 against 103 Ohm, lx 26.3 uH). The Y port carries about 0.2 pF, which adds to C1 and C2. Each of these matters to f0 at half the impedance level (doc/failures, note 42). `make sweeps` leaves the parameter files in `model/params/`. The model has no offset, no slew or swing limit, no noise and no mismatch.

The filter on three model conveyors, with the kit's resistors and capacitors at the code the transistors chose, against the transistor filter at the same corner:

<!-- begin model -->
*Written by `make datasheet` (doc/make_datasheet.py) from the last `signoff run signoff/aaf.toml` (verdict OPEN), bench model.*

| Corner | Code | f0 transistors (MHz) | f0 model (MHz) | Error (%) | Q transistors | Q model | -3 dB transistors (MHz) | -3 dB model (MHz) | alpha DC | alpha pole (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 1.987 | 1.962 | -1.28 | 0.705 | 0.695 | 1.865 | 1.853 | 0.9974 | 24.1 |
| slow | 5 | 2.051 | 2.007 | -2.14 | 0.717 | 0.708 | 1.951 | 1.934 | 0.9974 | 21.0 |
| fast | 30 | 1.884 | 1.877 | -0.37 | 0.699 | 0.686 | 1.753 | 1.748 | 0.9971 | 27.9 |
<!-- end model -->

Sweeps and records on the model (`make sweeps`, records in doc/records/ with their date and command): every trim code's f0, Q and -3 dB frequency, four steps of 200 mV 4 us apart with their settling to 0.1 %, and a held record of 400 samples for THD and spurious-free range. The model has no noise, so its settled record repeats with the tone every 100 samples (within 3.1 to 4.8 uV), and four periods hold what a longer record would. The three corners run side by side, one ngspice thread each; `make sweeps` took about 17 minutes on this version, beside a whole sign-off.

| Model filter, chosen code | tt, 27 C | slow, -20 C | fast, 105 C |
|---|---|---|---|
| Held samples settled to 0.1 % after a 200 mV step, worst of four | 940 ns | 940 ns | 940 ns |
| THD of the held record, 400 mVpp at 100 kHz | -85.1 dBc | -82.2 dBc | -94.4 dBc |
| Spurious-free range of the held record | 85.3 dB | 84.1 dB | 95.0 dB |

The held samples are read every 100 ns, so the settling times are whole reads after the step. The model's THD is that of the trim arrays' switches and junctions, the poly resistors, the bias, the buffer and the sampler around linear conveyors; the transistor filter's own THD is the row in the table above (-46.4 dBc at worst).

![Model filter's held spectrum](plots/model_held_spectrum.png)

*Spectrum of the model filter's 400 held samples of a 400 mVpp, 100 kHz tone at slow, -20 C, code 5: model conveyors fitted to the extracted conveyor, the rest transistors and kit devices, from `make sweeps` (drawn by `make plots-model`). Its full caption is in doc/plots/captions.md.*

![Model filter's step](plots/model_step.png)

*The model filter's response to a 200 mV step at the input and back at tt, 27 C, code 15, as the ADC reads it (each held value drawn until the next read), from `make sweeps` (drawn by `make plots-model`).*

![Held spectrum](plots/held_spectrum.png)

*Spectrum of the held samples of a 400 mVpp, 100 kHz tone where the THD row reads its worst (slow, -20 C): transistors, every leaf extracted, from the last `signoff run signoff/aaf.toml`, bench transient. Its full caption is in doc/plots/captions.md.*

## Mismatch

![Monte Carlo](plots/mc_offset_f0.png)

*Output offset and f0 after trim over 100 Monte Carlo samples with fixed seeds at slow, -20 C: transistors, every leaf extracted, from the last `signoff run signoff/aaf.toml`, bench mc.*

## Layout

Every leaf is drawn in Magic from the kit's device generators by a short Tcl script (`layout/BLOCK.tcl`, `make layout`), DRC clean in KLayout's deck and Magic's full rules, LVS matched, and extracted with its wiring capacitance; each is signed off alone by `signoff run signoff/BLOCK.toml`, and the filter's figures on this page simulate the four extractions. The top cell, which places them and carries R1, R2 and the output resistors, is not drawn.

| Block | Size | Area | Pins, labelled on metal | Matching |
|---|---|---|---|---|
| conveyor (x3) | 224.6 x 122.3 um | 27,439 um² | y, x, z, ib, vls, d9, vdd, vss | level-shift pairs MLSP/MLSD and MLSN/MLSM (with their source resistors) in common centroid; M10 with M10Z in common centroid, their source resistors side by side; M3 with M3Z and M11 with M11Z interdigitated with dummies, each pair in one orientation |
| bias | 205.2 x 218.1 um | 44,744 um² | ib1, ib2, ib3, ibuf, vls, vdd, vss | CCII3's sink's odd unit at the centre of one array of unit fingers, between the multiplier's MN1 and a dummy, with MN2 (1:4), the sinks' reference MN1S and the output sinks in mirrored pairs about it; MP1/MP2 A S B S A with their copies MPQ and MPC beside them; replica level shifter as the conveyor's; servo pair and loads A B B A; the divider in one array |
| signal-ground buffer | 140.5 x 168.7 um | 23,686 um² | inp, inn, out, ib, vdd, vss | input pair A B B A between dummies; mirror A B A; the divider's halves interleaved in one array |
| capacitor pair | 199.1 x 221.2 um | 44,039 um² | a, b, bot, t0..t4, vdd, vss | C1 and C2 units in a 10 x 11 common-centroid checkerboard, each bit spread over the array, a ring of 46 dummies; three fixed units of each on vdd, which balance A's and B's capacitance to the rails; C1/C2 within 0.26 % of one at codes 0, 3, 13, 28 and 31 |

A switched-out trim bit's bottom plate is tied to its own top plate (doc/trim_plates.md): THD and the trim steps of both choices, from the drawn cell.

![Conveyor layout](ccii_layout.png)

![Bias layout](bias_layout.png)

![Signal-ground buffer layout](vcm_buf_layout.png)

![Capacitor pair layout](cap_pair_layout.png)

*Each cell as drawn by `make layout`, pictured by `make layout-png` (800 px wide, not to one scale).*

## What is not met

Copied from `signoff/pending`, with each row's reason and best figure:

<!-- begin pending -->
*Written by `make datasheet` (doc/make_datasheet.py) from signoff/pending.*

- `aaf:spec:ccii_g_window`: gate of M9 86.5 mV above vdd - 0.18 V at the top of the swing plus 3 sigma (slow, -20 C), 2.9 mV below it at slow, 105 C (signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2, every leaf extracted); the window is M9's VGS (0.465 V lvt at slow, -20 C against 0.40 V); recorded attempts in doc/failures 15, 20, 35 and 36 (M7 at ib/4 with M9 twice as wide; M5 240/0.6 with M9 1920/0.6; L = 0.75; bodies of M5 and M9 on g; native followers, which the specification's device list excludes)
- `aaf:spec:ccii_y_current`: Y current of the input conveyor changes by 34.2 nA over the swing (slow, -20 C) against 25 nA, from M7 leaving saturation with the g window (signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2, every leaf extracted); attempts in doc/failures 9, 20 and 35
- `aaf:spec:model_alpha_pole`: fitted X-to-Z pole pair of CCII1 and CCII2 at 21.0 MHz at slow and 24.1 MHz at tt (signoff sim signoff/aaf.toml model --corner slow -j 1, every leaf extracted) against the 60 MHz budget: the follower loop's own closed-loop pair with M10's degeneration for offset; Q, f0 and the model's f0 row are met with it
- `noise_stretch`: stretch row: output noise 156.1 uVrms from 1 kHz to 2 MHz at tt, 105 C and 162.0 uV at slow, 105 C (signoff run signoff/aaf.toml -j 5 on commit 5940124, every leaf extracted, at the codes of the pole-pair trim, 15 and 5; the bias's new sink reference and filters add under 1 uV each, make noise-rank) against 120 uV; half the impedance level took it from 323 uV; the budget (make noise-budget, schematic) puts 133 uV in current noise into A and B, led by CCII1's M3, M3Z and M10/M10Z with their resistors, 51 uV in the followers and 38 uV in the passive floor; attempts in doc/noise_budget.md and doc/failures 29 to 31 and 38 to 40
- `psrr_stretch`: stretch row: supply rejection at 1 MHz 25.4 dB at slow, 105 C, 28.2 dB at tt, 105 C, met at fast (31.6 dB) (signoff run signoff/aaf.toml -j 5 on commit 5940124, every leaf extracted; 20.9 dB at slow before) against 30 dB; kept: A and B balanced to the rails by three fixed units of C1 and C2 on vdd (+3 to +4 dB, failure notes 62 and 68), the bias sinks filtered and cascoded (failure notes 58 to 61); tried and not kept: the sampler's reference conveyor (28.5 / 26.4 dB at slow, but the 18-22 MHz alias row at fast and 455 uA, failure note 64), the buffer's load split (failure note 63); make psrr-rank reads 40.2 dB at slow on the schematic, where the bias's and CCII1's near-whole ripple cancel; the drawn wiring undoes most of that cancellation (doc/psrr_ranking.md, "After the kept changes"); the ib3 sink ripple (bias:spec:sink_ripple_ib3) is the open part of the bias lines' path
- `psrr_near_nyquist_stretch`: stretch row: supply rejection at 9.9 MHz 16.4 dB at slow, 105 C, 18.2 dB at tt and 20.6 dB at fast, 105 C (signoff run signoff/aaf.toml -j 5 on commit 5940124, every leaf extracted; 15.7 dB at slow before) against 30 dB; vcm is about 13 dB from vdd/2 there and a ripple on vcm alone reaches the reading at about -16 dB; the reference conveyor on vcm_adc read 25.1 dB at slow and 28 to 33 dB elsewhere but took the 18-22 MHz alias row to 29.6 dB at fast and the supply current to 455 uA (failure note 64), and was taken out; the balance of A and B does not move it, nor the buffer's load split (failure notes 63, 68); make psrr-rank names the buffer's output pfet M6 (-7.5 dB with its source quiet) and CCII3's M7 and M3Z as the next levers, not tried
- `ccii_beta`: Y-to-X gain beta of CCII1 and CCII2 is 0.982 at DC behind the X port, with a doublet at 2.04 and 2.11 MHz (CCII1, tt) that takes it 3.4 % lower above f0 (signoff sim signoff/aaf.toml model --corner tt -j 1 prints c1_beta_dc, c1_fbp_mhz and c1_fbz_mhz), against the 0.995 budget, from M9's channel-length modulation and the level shifter's bypass; the gain row is met with -0.19 dB at worst
- `ccii_x_port`: CCII2's X port at 2 MHz is 182 Ohm and 26.3 uH at tt, 378 Ohm or 4.8 % of R1, against the plan's 3 % (signoff sim signoff/aaf.toml model --corner tt -j 1 prints c2_rx_ohm and c2_lx_uh, both taken at 2 MHz); the fb gates' and XCB's share of d9's capacitance was cut (doc/failures 38, 39), and Q and the alias rows are met with it
- `ccii_m3_cascode`: M3Z has a cascode (M3ZC) that M3 lacks; d9 sits about 0.2 V below vdd, so a cascode from pcas has no room and would need its own bias; not tried (doc/psrr_ranking.md)
- `ccii_offset_next`: the next offset shares after the Z path are CCII1's M5 and CCII2's Y pair M1 and MB2 on the schematic ranking (make offset-rank); not resized
- `ccii_xcg_plate`: XCG's bottom plate sits on y and adds about 22 fF from y to the substrate in the drawn cell (layout/README.md); the other orientation would move it to g
- `aaf:spec:vcm_buf_kick`: the signal-ground buffer's recovery from the sampler's 0.4 pC kick to 0.1 % reads 77.5 / 74.3 ns at slow, 59.0 / 57.2 ns at tt and 46.4 / 44.8 ns at fast (-20 / 105 C) against 50 ns (signoff sim signoff/aaf.toml kick --corner slow -j 2, every leaf extracted; make kick prints every corner); M7 sinks class A and the closed loop rings through the band; three recorded attempts in doc/failures 48 to 50 (compensation, a class-AB sink, class AB with a larger Cc), none kept; more current was not tried, as bias and buffer already draw 143 uA at tt (55.3 and 87.9 uA, signoff run signoff/aaf.toml idle row) against their 115 uA budget
- `bias_p_wiring`: the drawn bias's p net carries 143 fF of wiring, about 100 fF of it to nets that do not follow vdd, which takes MP2's VSG ripple at 1 MHz from -40.3 to -28.5 dB (slow, -20 C, signoff sim signoff/bias.toml sinks --corner slow and a copy of its extraction with the wiring capacitors taken out, not kept; doc/failures 44 and 61); the sinks see it through their filters (bias:spec:sink_ripple_ib3); MN1 and MN2 drawn under the pfets left about 60 fF and gave no gain; a p whose tracks do not span the sink array, or shielded by vdd, is not tried
- `ranking_schematic_codes`: make offset-rank, make noise-budget and make psrr-rank simulate the leaves from their schematics, while the capacitor pair's 24 fixed units are sized for its drawn wiring (about 0.8 pF a top plate); on the schematic the trim search therefore picks higher codes (9 at slow, 27 C, where the drawn pair took 3, both with the earlier biquad fit: doc/failures 55, signoff sim signoff/aaf.toml trim_change; the drawn pair now takes 5 with the pole-pair fit), so the rankings' shares are of a different operating point from the sign-off's; the rankings were not rerun with the leaves extracted
- `aaf4`: the fourth-order top cell, its configuration, rows, planted fault and overload bench are not built
- `bias:spec:sink_ripple_ib3`: ib3 current ripple per volt of supply at 1 MHz 0.069 at slow, -20 C, 0.065 at tt and fast, -20 C, 0.046 to 0.049 at 105 C (signoff run signoff/bias.toml -j 2, drawn, with the fourth sink taken out again) against 0.05; p's wiring (about 100 fF to nets that do not follow vdd) lets MP2's VSG follow the supply by -28.5 dB at 1 MHz, and the filters on the sinks' gate and cascode gate leave that much of it; RF at 100 um read 0.063 but held start-up to 4.25 us at fast, 105 C; three recorded attempts in doc/failures 61 (a bootstrap capacitor on p, an RC on the copies' gate, MN1 and MN2 under the pfets), each given up for start-up time or no gain
<!-- end pending -->
