# aaf datasheet: 2 MHz anti-aliasing filter for a 10 MS/s ADC, SKY130

aaf is a second-order Butterworth low-pass filter (f0 = 2 MHz, Q = 0.707, unity gain) that you place in front of a 10 MS/s ADC in an on-die supply-noise monitor. It takes the sensed node through a 1 kOhm source referred to its own half-supply signal ground `vcm` and drives the ADC's 2 pF sampling capacitor. It needs no clock and no reference: a beta-multiplier bias with its own start-up, a signal-ground buffer and a five-bit capacitor trim are inside.

This page tells you how to connect it, trim it and read it, and what it does over process, supply and temperature. Every figure names the run that printed it and its view: transistors with the conveyor **extracted** from its layout (the bias, buffer, trim arrays and top-level wiring are schematic with estimated wire loads), or the conveyor's **model**.

## Block diagram

```
            R2 = 40k                       R1 = 16.5k
 in ──Y1[CCII1]X1──/\/\──┐      A ──Y2[CCII2]X2──/\/\──┐
           Z1 ──► A      │               Z2 ──► B      │
       A ──C1 (trim)── vcm       B ──C2 (trim)── vcm   │
                         └─────────────────────────────┤
                                                       X3 ──6.6k── out ──► ADC sampler
                               B ──Y3[CCII3]X3─────────┘           (2 pF; vcm on a second 2 pF)
                                         Z3 ──► vss

 each conveyor's d9 ── Rz ── Cc ── vss   (0.29 pF on CCII1 and CCII2, 0.8 pF on CCII3)
 vdd ── bias (beta multiplier, start-up, level-shift servo) ──► ib1 ib2 ib3 ibuf vls
 vdd ── vcm_buf (vdd/2 divider, two-stage Miller follower) ──► vcm
```

The filter is the voltage-mode universal biquad of three CCII+ current conveyors wired as a low-pass. Each conveyor is a class-AB flipped voltage follower: Y to X is a follower with gain beta, and the current out of X is copied to Z with gain alpha. With C1 = C2 = C,

    f0 = 1 / (2 pi sqrt(R1 R2) C),    Q = sqrt(R1 C2 / (R2 C1)).

R1 is 16.5 kOhm, not the 20 kOhm of an ideal Butterworth, because the conveyors' lag at 2 MHz (alpha of CCII1 and CCII2, beta of CCII2 and CCII3, about 0.13 rad in all) lowers the damping; with it, Q lands at 0.70 to 0.73.

## Ports

| Port | Direction | What you connect |
|---|---|---|
| in | input | the sensed node, through a source of about 1 kOhm, referred to vcm |
| out | output | the ADC's sampling switch; the filter drives it through 6.6 kOhm |
| vcm | output | signal ground at vdd/2; the ADC's second sampling capacitor, so that the ADC reads out - vcm |
| t0..t4 | input | trim code, static CMOS levels (t4 is the MSB; a pin at vdd adds its capacitance) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 105 C |
| Input swing | 400 mVpp about vcm (THD row) |
| Source | 1 kOhm, referred to vcm |
| Load | the ADC's sampler: 2 pF on out and 2 pF on vcm, 10 MS/s, track 50 ns of each 100 ns |
| Process corners signed off | tt at 1.8 V; slow: ss, 1.62 V, res and cap high; fast: ff, 1.98 V, res and cap low; each at -20 and 105 C unless a row says otherwise |

## Electrical characteristics

Min and max are over the corners and temperatures that each row names (see the specification's corners above); typical is tt at 27 C, or tt at -20 and 105 C where the row runs only there. Status is the sign-off's: "listed" rows stand in the pending list with their reasons (below).

<!-- begin characteristics -->
<!-- end characteristics -->

## Trim procedure (27 C)

1. Power up and wait 5 us for the bias and the signal ground to settle.
2. At 27 C, apply each trim code in turn and measure the pole frequency of the response from `in` to the ADC's reading, for example with a swept tone or a chirp captured by the ADC. Fit a biquad to the response from 1 kHz to 5 MHz; the -90 degree crossing is not the pole frequency, since the X ports and the conveyors' lag add zeros that pull it about 22 % lower.
3. Keep the code whose pole frequency lies nearest 2 MHz, and hold it over temperature. Raising the code lowers f0 by about 1.6 % to 2.8 % a step.

The fixed part of each array is 2.04 pF and each step adds 68 fF. The same code drives C1 and C2, so Q does not move with it. The codes that the transistor filter chooses are tt 13, slow 4 and fast 29 (`signoff run signoff/aaf.toml`, bench ac); the spread before trim is -21 % to +34 % at code 13.

![f0 against trim code](plots/f0_trim.png)

*f0 against trim code.* See doc/plots/captions.md for the run of each plot.

## ADC interface

- The filter assumes the ADC tracks for 50 ns of each 100 ns (10 MS/s) on 2 pF, and holds for the rest. The sampled passband gain and THD rows are read from the held values.
- Sample `vcm` on a capacitor matched to the one on `out` and read the difference: the filter's output is `out - vcm`, and its offset is quoted that way.
- `out` leaves the output conveyor through a 6.6 kOhm isolation resistor (Riso). The sampler's charge kick at each track reaches the output conveyor as a bounded current through it, and the output settles within the track (time constant about 13 ns). The specification's plan named 5.5 kOhm; 6.6 kOhm centres the sampled gain between the slow and fast corners on the extracted conveyor.

![Magnitude and phase](plots/filter_response.png)

*Magnitude and phase at the three corners with their trimmed codes.*

## The conveyor's model

`model/ccii.va` is a continuous-time Verilog-A CCII+ (compile it with OpenVAF and load it with `pre_osdi`) that carries what the filter sees of each conveyor:

    V(x) = vmid + beta0 / (1 + s/(2 pi fbeta)) (V(y) - vmid) + (rx + s lx) I(x)
    I(z) = alpha0 / (1 + s/(2 pi falpha)) I(x) + (V(z) - vmid) / rz + s cz V(z)
    I(y) = gy (V(y) - vmid) + s cy V(y)

It is fitted at each corner from the extracted conveyor's block bench (`benches/ccii_ac.sp`, each instance at its own bias and load) by `model/fit.py`; `make sweeps` leaves the parameter files in `model/params/`. The X port is inductive (lx about 45 uH for CCII1 and CCII2 at tt: its loop gain falls with frequency), and the Y port carries about 0.17 pF, which adds to C1 and C2; both matter to f0. The model has no offset, no slew or swing limit, no noise and no mismatch.

The filter on three model conveyors, with the kit's resistors and capacitors at the code the transistors chose, against the transistor filter at the same corner:

<!-- begin model -->
<!-- end model -->

Sweeps and long records on the model (`make sweeps`, records in doc/records/): every trim code's f0, Q and -3 dB frequency, steps of 200 mV with their settling to 0.1 %, and a held record of 5000 samples for THD and spurious-free range.

![Model step response](plots/model_step.png)

*Step response of the model filter.*

![Held spectrum](plots/held_spectrum.png)

*Held spectrum of a 400 mVpp, 100 kHz tone on the model filter at slow.*

## Mismatch

![Monte Carlo](plots/mc_offset_f0.png)

*Monte Carlo histograms of the output offset and of f0 after trim, 100 samples at slow, -20 C.*

## Layout

The conveyor is drawn in Magic from the kit's device generators by a short Tcl script (`layout/ccii.tcl`, `make layout`): 223.1 x 119.1 um (26,557 um2), DRC clean in KLayout's deck and Magic's full rules, LVS matched (48 devices, 8 ports), and extracted with its wiring capacitance (`signoff run signoff/ccii.toml`). Its pins, labelled on metal: y, x, z, ib, vls, d9, vdd, vss. The matching: the level-shift pairs MLSP/MLSD and MLSN/MLSM in common centroid, M10 with M10Z in common centroid with their source resistors side by side, M3 with M3Z and M11 with M11Z interdigitated with dummies, each pair in one orientation. The bias, the signal-ground buffer, the trim arrays and the top cell are not drawn yet.

![Conveyor layout](ccii_layout.png)

*The conveyor cell as drawn.*

## What is not met

Copied from `signoff/pending`, with each row's reason and best figure:

<!-- begin pending -->
<!-- end pending -->
