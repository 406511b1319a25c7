# aaf datasheet: 2 MHz anti-aliasing filter for a 10 MS/s ADC, SKY130

aaf is a second-order Butterworth low-pass filter (f0 = 2 MHz, Q = 0.707, unity gain) that you place in front of a 10 MS/s ADC in an on-die supply-noise monitor. It takes the sensed node through a 1 kOhm source referred to its own half-supply signal ground `vcm` and drives the ADC's 2 pF sampling capacitor. It needs no clock and no reference: a beta-multiplier bias with its own start-up, a signal-ground buffer and a five-bit capacitor trim are inside.

This page tells you how to connect it, trim it and read it, and what it does over process, supply and temperature. Every figure names the run that printed it and its view: transistors with the conveyor **extracted** from its layout (the bias, buffer, trim arrays and top-level wiring are schematic with estimated wire loads), or the conveyor's **model**.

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

The filter runs at half the specification's impedance level (R2 20 kOhm rather than 40, C1 and C2 about 5.9 pF rather than 2.81), which halves the conveyors' current noise at the output. R1 is 7.9 kOhm, not the 10 kOhm of an ideal Butterworth at that level, because the conveyors' lag at 2 MHz (alpha of CCII1 and CCII2, beta of CCII2 and CCII3) lowers the damping; with it, Q lands at 0.697 to 0.719 (row q of the last `signoff run signoff/aaf.toml`, conveyor extracted).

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
| Gain at 10 kHz | -0.5 ... 0.2 | -0.203 | -0.1739 (-20 C) / -0.1922 (105 C) | -0.1678 | dB | met | ac, transistors, conveyor extracted |
| f0 error after one trim at 27 C | -3.5 ... 3.5 | -0.9934 | -0.9934 | 0.008831 | % | met | ac, transistors, conveyor extracted |
| f0 error with the 27 C code, across temperature | -15 ... 15 | -6.431 | 1.822 (-20 C) / -6.229 (105 C) | 2.686 | % | met | ac, transistors, conveyor extracted |
| f0 error at the nominal code before trim (pre-trim spread, reported) | none | -20.67 | 1.183 | 34.27 | % | reported (stretch) | ac, transistors, conveyor extracted |
| Passband peaking | <= 0.5 | 0 | 0 (-20 C) / 0 (105 C) | 0 | dB | met | ac, transistors, conveyor extracted |
| THD, 400 mVpp at 100 kHz into the sampling load | <= -40 | -51.39 | -49.37 (-20 C) / -51.39 (105 C) | -45.34 | dBc | met | transient, transistors, conveyor extracted |
| Sampled passband gain at 100 kHz, transient | -0.5 ... 0.2 | -0.4264 | -0.01299 (-20 C) / -0.1649 (105 C) | 0.1448 | dB | met | transient, transistors, conveyor extracted |
| Sampled passband gain at 100 kHz, transient, typical alone | -0.5 ... 0.2 | -0.0601 | -0.0601 | -0.0601 | dB | met | transient, transistors, conveyor extracted |
| Monte Carlo samples that keep gain and f0 within limits | >= 0.99 | 1 |  | 1 |  | met | mc, transistors, conveyor extracted |
| Input-referred offset, 3 sigma | -25 ... 25 | -18.48 |  | 10.6 | mV | met | mc, transistors, conveyor extracted |
| Phase margin of the signal-ground buffer under the filter load | >= 55 | 73.09 | 79.57 (-20 C) / 78.77 (105 C) | 84.07 | deg | met | stability, transistors, conveyor extracted |
| Phase margin of the worst conveyor follower loop | >= 45 | 50.35 | 51.66 (-20 C) / 51.2 (105 C) | 55.52 | deg | met | stability, transistors, conveyor extracted |
| Bias settling after a 0 to 1.62 V supply ramp in 1 us | <= 5 | 3.65 | 4.418 (-20 C) / 4.242 (105 C) | 4.814 | us | met | startup, transistors, conveyor extracted |
| Supply current at 1.8 V, 27 C | <= 600 | 300.1 | 300.1 | 300.1 | uA | met | idle, transistors, conveyor extracted |
| Model f0 against the transistors at the same corner and code | -3 ... 3 | -0.7249 | 0.2082 | 0.2651 | % | met | model, model and transistors, conveyor extracted |
| Output noise 1 kHz to 2 MHz, from .noise | <= 120 | 254.3 | 265.1 (-20 C) / 322.7 (105 C) | 322.7 | uV | not met (stretch) | noise, transistors, conveyor extracted |
| Supply rejection at 1 MHz | >= 30 | 21.92 | 22.86 (-20 C) / 22.22 (105 C) | 23.3 | dB | not met (stretch) | psrr, transistors, conveyor extracted |
| Gate of M9 below vdd - 0.18 V over the swing plus 3 sigma offset, worst conveyor | >= 0 | -73.18 | 32.99 (-20 C) / 117.7 (105 C) | 222 | mV | not met, listed | ccii_dc, transistors, conveyor extracted |
| Drain of M9 between X + 0.1 V and vdd - 0.15 V, worst conveyor | >= 0 | 53.44 | 134.4 (-20 C) / 107.3 (105 C) | 176.5 | mV | met | ccii_dc, transistors, conveyor extracted |
| Change of the input conveyor's Y current over the swing | <= 25 | 20.62 | 21.62 (-20 C) / 20.62 (105 C) | 33.11 | nA | not met, listed | ccii_dc, transistors, conveyor extracted |
| Pole Q of the biquad fitted to the response at the chosen code | 0.67 ... 0.75 | 0.7046 | 0.7168 (-20 C) / 0.7158 (105 C) | 0.7308 |  | met | ac, transistors, conveyor extracted |
| Held THD of the bench's ADC sampler alone, ideal source, slow corner | <= -60 | -92.59 |  | -92.59 | dBc | met | sampler, bench's ADC sampler |
| Phase margin of the level-shift servo with vls loaded by three conveyors | >= 55 | 63.17 | 67.78 (-20 C) / 74.87 (105 C) | 78.92 | deg | met | stability, transistors, conveyor extracted |
| Fitted X-to-Z gain of CCII1 and CCII2 at DC, the one farthest from 1 (model bench) | 0.99 ... 1.01 | 0.9972 | 0.9973 | 0.9973 |  | met | model, model and transistors, conveyor extracted |
| Fitted X-to-Z pole of CCII1 and CCII2, the lower one (model bench) | >= 60 | 18.34 | 21.55 | 24.63 | MHz | not met, listed | model, model and transistors, conveyor extracted |
| Supply rejection at 9.9 MHz, aliased to 100 kHz by the ADC | >= 30 | 16.26 | 18.06 (-20 C) / 17.3 (105 C) | 19.92 | dB | not met (stretch) | psrr, transistors, conveyor extracted |
| Frequency of the -90 degree crossing, for comparison with the fitted pole frequency | none | 1.513 | 1.541 | 1.587 | MHz | reported (stretch) | ac, transistors, conveyor extracted |
<!-- end characteristics -->

## Trim procedure (27 C)

1. Power up and wait 6 us for the bias and the signal ground to settle: start-up takes at most 4.88 us at the signed-off corners (row startup). Where fast transistors meet high resistors and capacitors at -20 C it read 5.31 us on the version before half the impedance level (`signoff sim benches/crossings.toml startup --corner ff_rc_high`), and was not run again.
2. At 27 C, apply each trim code in turn and measure the pole frequency of the response from `in` to the ADC's reading, for example with a swept tone or a chirp captured by the ADC. Fit a biquad to the response from 1 kHz to 5 MHz; the -90 degree crossing is not the pole frequency, since the X ports and the conveyors' lag add zeros that pull it about 22 % lower.
3. Keep the code whose pole frequency lies nearest 2 MHz, and hold it over temperature. Raising the code lowers f0 by 2.9 % a step at code 0 and by 1.5 % at code 31 (the model filter's sweep of every code, `make sweeps`, records in doc/records/).

The fixed part of each array is 4.12 pF and each step adds 136 fF. The same code drives C1 and C2, so Q does not move with it. The codes that the transistor filter chooses are tt 13, slow 3 and fast 28 (the last `signoff run signoff/aaf.toml`, bench ac, conveyor extracted); the spread before trim is -21.2 % to +31.7 % at code 13.

![f0 against trim code](plots/f0_trim.png)

*f0 against trim code at 27 C, the chosen codes circled: transistors, conveyor extracted, from the last `signoff run signoff/aaf.toml`, bench ac. Each plot's full caption, with its run folders, is in doc/plots/captions.md.*

## ADC interface

- The filter assumes the ADC tracks for 50 ns of each 100 ns (10 MS/s) on 2 pF, and holds for the rest. The sampled passband gain and THD rows are read from the held values.
- Sample `vcm_adc` on a capacitor matched to the one on `out` and read the difference: the filter's output is `out - vcm`, and its offset is quoted that way. `vcm_adc` is `vcm` through a resistor of the same size as Riso, placed beside it, so both sides of the sampler see the same RC and supply ripple on `vcm` cancels near 10 MHz, where it would alias into the passband.
- `out` leaves the output conveyor through a 6.4 kOhm isolation resistor (Riso). The sampler's charge kick at each track reaches the output conveyor as a bounded current through it, and the output settles within the track (time constant about 13 ns). The specification's plan named 5.5 kOhm; 6.4 kOhm centres the sampled gain between the slow and fast corners on the extracted conveyor with the matched `vcm_adc` line.
- Keep `vcm` itself unfiltered at vdd/2: a quiet `vcm` would miss the start-up time and bring back the sampler's kick (design review, finding C8).

![Magnitude and phase](plots/filter_response.png)

*Magnitude and phase from `in` to the ADC's reading at 27 C, each corner at its trimmed code: transistors, conveyor extracted, from the last `signoff run signoff/aaf.toml`, bench ac.*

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
| tt | 14 | 1.980 | 1.984 | +0.21 | 0.716 | 0.706 | 1.977 | 1.957 | 0.9973 | 21.6 |
| slow | 4 | 2.040 | 2.025 | -0.72 | 0.731 | 0.722 | 2.085 | 2.050 | 0.9973 | 18.3 |
| fast | 29 | 1.899 | 1.904 | +0.27 | 0.705 | 0.694 | 1.856 | 1.839 | 0.9972 | 24.6 |
<!-- end model -->

Sweeps and long records on the model (`make sweeps`, records in doc/records/ with their date and command): every trim code's f0, Q and -3 dB frequency, steps of 200 mV with their settling to 0.1 %, and a held record of 5000 samples for THD and spurious-free range. The records and the table below are from the version before half the impedance level, with the one-pole model; `make sweeps` has not been run on this version (it stopped at its 30-minute limit beside the whole sign-off), and the row stands in the pending list.

| Model filter, chosen code | tt, 27 C | slow, -20 C | fast, 105 C |
|---|---|---|---|
| Held samples settled to 0.1 % after a 200 mV step, worst of four | 940 ns | 940 ns | 940 ns |
| THD of the held record, 400 mVpp at 100 kHz | -82.9 dBc | -76.9 dBc | -91.4 dBc |
| Spurious-free range of the held record | 85.1 dB | 77.5 dB | 92.4 dB |

The held samples are read every 100 ns, so the settling times are whole reads after the step. The model's THD is that of the trim arrays' switches and junctions, the poly resistors, the bias, the buffer and the sampler around linear conveyors; the transistor filter's own THD is the row in the table above (-46.4 dBc at worst).

![Held spectrum](plots/held_spectrum.png)

*Spectrum of the held samples of a 400 mVpp, 100 kHz tone where the THD row reads its worst (slow, -20 C): transistors, conveyor extracted, from the last `signoff run signoff/aaf.toml`, bench transient. Its full caption is in doc/plots/captions.md.*

## Mismatch

![Monte Carlo](plots/mc_offset_f0.png)

*Output offset and f0 after trim over 100 Monte Carlo samples with fixed seeds at slow, -20 C: transistors, conveyor extracted, from the last `signoff run signoff/aaf.toml`, bench mc.*

## Layout

The conveyor is drawn in Magic from the kit's device generators by a short Tcl script (`layout/ccii.tcl`, `make layout`): 224.6 x 122.3 um (27,439 um2), DRC clean in KLayout's deck and Magic's full rules, LVS matched (52 devices, 8 ports), and extracted with its wiring capacitance (`signoff run signoff/ccii.toml`). Its pins, labelled on metal: y, x, z, ib, vls, d9, vdd, vss. The matching: the level-shift pairs MLSP/MLSD and MLSN/MLSM (with their source resistors) in common centroid, M10 with M10Z in common centroid with their source resistors side by side, M3 with M3Z and M11 with M11Z interdigitated with dummies, each pair in one orientation. The bias, the signal-ground buffer, the trim arrays and the top cell are not drawn yet.

![Conveyor layout](ccii_layout.png)

*The conveyor cell as drawn by `make layout` (`layout/ccii.tcl`), pictured by `make layout-png`.*

## What is not met

Copied from `signoff/pending`, with each row's reason and best figure:

<!-- begin pending -->
*Written by `make datasheet` (doc/make_datasheet.py) from signoff/pending.*

- `aaf:spec:ccii_g_window`: gate of M9 73.2 mV above vdd - 0.18 V at the top of the swing (slow, -20 C, worst conveyor, extracted); 6.7 mV at slow, 105 C; three recorded attempts (M7 at ib/4 with M9 twice as wide; M5 240/0.6 with M9 1920/0.6, which closed it at Q 1.32; L=0.75, 19 mV better at 41.7 deg); -88.6 mV at the crossing ss, res and cap low
- `aaf:spec:ccii_y_current`: Y current of the input conveyor changes by 33.1 nA over the swing (slow, -20 C, extracted) against 25 nA, from M7 leaving saturation with the g window; two recorded attempts; 93.3 nA at the crossing ss, res and cap low
- `noise_stretch`: stretch row: output noise 323 uVrms from 1 kHz to 2 MHz (tt, 105 C, extracted) against 120 uV; no device holds more than 9 % of the noise power on the schematic ranking
- `psrr_stretch`: stretch row: supply rejection at 1 MHz 21.9 dB (slow, 105 C, extracted) against 30 dB; the servo's reference is filtered at 265 kHz and no longer limits it (21.8 dB with an ideal reference); the residue is the conveyors' own supply paths against the servo, not traced to devices
- `psrr_near_nyquist_stretch`: stretch row: supply rejection at 9.9 MHz 16.3 dB (slow, 105 C, extracted) against 30 dB with the matched vcm_adc line; vcm carries -2.3 dB of the ripple there (the buffer's output stage follows vdd above its bandwidth) and out - vcm keeps -13 dB of it
- `ccii_beta`: Y-to-X gain beta is 0.976 to 0.979 as loaded (tt, extracted, ccii_ac bench) and 0.982 behind the X port (fitted, model bench, tt) against the 0.995 budget, from M9's channel-length modulation; the gain row is met with -0.20 dB at worst over the corners
- `aaf:spec:model_alpha_pole`: fitted X-to-Z pole of CCII1 and CCII2 is 21.6 MHz at tt and 18.3 MHz at slow (model bench, extracted conveyor; 23.2 MHz -3 dB on the ccii_ac bench) against the 60 MHz budget, since M10's degeneration for offset lowers the follower loop's gain; the Q row is met through R1
- `ccii_gm9`: gm of M9 in CCII3 was 0.42 mS at slow, -20 C on the schematic before the Z-path degeneration against the 0.6 mS budget; the drawn cell's devices are renumbered, so the bench no longer probes it; the follower loops keep 50.3 deg at worst (fast, 105 C, extracted)
- `ccii_m3_cascode`: M3Z has a cascode (M3ZC) that M3 lacks, so their drains sit 0.2 and 0.4 V below vdd; about 4 mV of the mean output offset and -71 nA of Z balance at tt (ccii_ac, extracted)
- `ccii_offset_next`: the next offset shares after the Z path are CCII1's M5 (1.5 mV) and CCII2's Y pair M1 and MB2 (1.2 mV each) on the schematic ranking; not resized
- `ccii_xcg_plate`: XCG's bottom plate sits on y and adds about 22 fF from y to the substrate in the drawn cell; the other orientation would move it to g
- `crossing_startup_ff_rc_high`: start-up takes 5.31 us at ff, 1.62 V ramp, -20 C, res and cap high against 5 us (signoff sim benches/crossings.toml startup --corner ff_rc_high, with the filtered servo reference; 5.33 us before it); the conveyors' ib nodes carry large pfet mirror gates that the bias sinks charge after the multiplier is up
- `cap_array_floating_plates`: a switched-out trim bit leaves its bottom plate floating on a nonlinear junction; needs complementary trim pins or a pull-down supply
- `vcm_buf_kick`: signal-ground buffer recovers from a 0.4 pC kick in 52.5 ns at tt against a 50 ns goal, on its own bench
<!-- end pending -->
