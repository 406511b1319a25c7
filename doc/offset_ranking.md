# Offset ranking

The filter's DC offset at `out - vcm` is the sum of many small threshold and resistor errors, and a few devices carry most of it. The ranking gives each device's own share, so that you size the devices that matter and leave the rest alone.

## Method

`measure/offset_rank.py` copies the schematic with a zero-volt source in series with every fet's gate and with every res_high_po. It runs the filter's operating point at the slow corner (ss, 1.62 V, -20 C, res and cap high, mismatch off) with the input at `vcm` through 1 kOhm and trim code 0, as the ac bench has it. It then steps each source by 1 mV, one at a time, and reads the change of `out - vcm`.

A gate step stands for a threshold shift. The device's share is its gain to the output times its own threshold sigma, taken from the kit's simulated mismatch coefficients over sqrt(W·L) (3.356 mV·um for nfet_01v8 with the kit's size terms, 5.456 for nfet_01v8_lvt, 5.856 for pfet_01v8). A resistor's share is its gain to the output times its voltage times its relative sigma (body 2.06 %·um and head 6.3 %·um^0.5 of the kit's res_high_po). The shares add as RSS.

Run it with:

```
make offset-rank
```

which runs `python3 -m measure.offset_rank --corner slow` and prints the table. It takes about 70 s for about 220 operating points. `--corner tt`, `--temp` and `--vdd` move the operating point. It is a design aid and not part of CI. All figures are from the schematic.

The method is linear. For seeds 1 to 5 of the Monte Carlo run, the sum of each device's drawn threshold shift times its gain agreed with the simulated offset within 2.4 mV (for example -20.2 against -18.8 mV). The RSS is the expected sigma over all draws, and the 100 fixed seeds of the sign-off's run are one sample of it. On the design before the changes below, the RSS gave 11.8 mV and those seeds gave a sigma of 14.2 mV, because the same sum over the seeds' own draws gives 13.5 mV. Allow about 20 % between the RSS and the fixed-seed figure.

## Before

Design at the commit that made the level-shift resistors four times longer (`make offset-rank`, schematic). The offset without mismatch is -2.87 mV and the RSS of every share is 11.77 mV (3 sigma 35.3 mV). The fixed-seed Monte Carlo read a 3-sigma offset of -47.1 mV (mean -4.6 mV, sigma 14.2 mV, `signoff sim signoff/aaf.toml mc --corner slow -j 2`).

| Rank | Device | Model, W/L | Sigma | Gain to out | Share, mV | Of RSS |
|---|---|---|---|---|---|---|
| 1 | xc1.xm11z | pfet_01v8 8/1 | 2.070 mV | -2.822 | 5.843 | 24.6 % |
| 2 | xc1.xm11 | pfet_01v8 8/1 | 2.070 mV | +2.804 | 5.806 | 24.3 % |
| 3 | xc1.xm10 | nfet_01v8 16/2 | 0.596 mV | +9.190 | 5.477 | 21.6 % |
| 4 | xc1.xm10z | nfet_01v8 16/2 | 0.596 mV | -9.159 | 5.458 | 21.5 % |
| 5 | xc1.xm5 | nfet_01v8_lvt 24/0.5 | 1.575 mV | -0.964 | 1.518 | 1.7 % |
| 6 | xc2.xm1 | nfet_01v8 4.13/2 | 1.232 mV | -0.935 | 1.151 | 1.0 % |
| 7 | xc2.xmb2 | nfet_01v8 4/2 | 1.254 mV | +0.910 | 1.141 | 0.9 % |
| 8 | xc1.xmlsm | nfet_01v8 8/4 | 0.596 mV | +1.837 | 1.094 | 0.9 % |
| 9 | xc1.xmlsn | nfet_01v8 8/4 | 0.596 mV | -1.795 | 1.069 | 0.8 % |
| 10 | xc1.xm3 | pfet_01v8 128/8 | 0.183 mV | +5.332 | 0.976 | 0.7 % |
| 11 | xc1.xm3z | pfet_01v8 128/8 | 0.183 mV | -4.733 | 0.866 | 0.5 % |
| 12 | xc1.xmlsd | pfet_01v8 80/2 | 0.463 mV | -1.683 | 0.779 | 0.4 % |
| 13 | xc1.xmlsp | pfet_01v8 80/2 | 0.463 mV | +1.325 | 0.614 | 0.3 % |
| 14 | xc1.xm9 | nfet_01v8_lvt 192/0.5 | 0.557 mV | +0.981 | 0.546 | 0.2 % |

The four Z-path devices of CCII1 carry 92 % of the variance. M11 and M11Z are short and small pfets (2.07 mV sigma). M10 and M10Z have a small sigma, but they run at gm/Id near 17 and their gain to the output is 9.2 mV per mV. The level-shift pairs are small already, because the longer RLS sets about a quarter of the first cut's current (1.91 against 7.25 uA at tt, 27 C; 1.36 uA at slow, -20 C).

## After

Design with M10, M10Z, M12 and the replica M10R degenerated, M11, M11Z and M17 degenerated at 2.25 times the area, and long level-shift sinks (`make offset-rank`, schematic). The offset without mismatch is -3.07 mV and the RSS of every share is 4.91 mV (3 sigma 14.7 mV). The fixed-seed Monte Carlo reads a 3-sigma offset of -17.0 mV (sigma 4.4 mV, `signoff sim signoff/aaf.toml mc --corner slow -j 2`).

| Rank | Device | Model, W/L | Sigma | Gain to out | Share, mV | Of RSS |
|---|---|---|---|---|---|---|
| 1 | xc1.xm10z | nfet_01v8 16/2 | 0.596 mV | -3.689 | 2.198 | 20.0 % |
| 2 | xc1.xm10 | nfet_01v8 16/2 | 0.596 mV | +3.673 | 2.189 | 19.8 % |
| 3 | xc1.xm11z | pfet_01v8 12/1.5 | 1.380 mV | -1.162 | 1.604 | 10.7 % |
| 4 | xc1.xm11 | pfet_01v8 12/1.5 | 1.380 mV | +1.156 | 1.595 | 10.5 % |
| 5 | xc1.xm5 | nfet_01v8_lvt 24/0.5 | 1.575 mV | -0.964 | 1.518 | 9.5 % |
| 6 | xc2.xm1 | nfet_01v8 4.13/2 | 1.232 mV | -0.938 | 1.155 | 5.5 % |
| 7 | xc2.xmb2 | nfet_01v8 4/2 | 1.254 mV | +0.913 | 1.145 | 5.4 % |
| 8 | xc1.xm3 | pfet_01v8 128/8 | 0.183 mV | +5.336 | 0.976 | 3.9 % |
| 9 | xc1.xm3z | pfet_01v8 128/8 | 0.183 mV | -4.750 | 0.869 | 3.1 % |
| 10 | xc1.xmlsd | pfet_01v8 80/2 | 0.463 mV | -1.408 | 0.652 | 1.8 % |
| 11 | xc1.xrs10z | res_high_po 2.85/44 | 0.135 mV series | +4.569 | 0.616 | 1.6 % |
| 12 | xc1.xrs10 | res_high_po 2.85/44 | 0.135 mV series | -4.540 | 0.612 | 1.6 % |
| 13 | xc1.xm9 | nfet_01v8_lvt 192/0.5 | 0.557 mV | +0.981 | 0.546 | 1.2 % |
| 14 | xc1.xmlsp | pfet_01v8 80/2 | 0.463 mV | +1.108 | 0.513 | 1.1 % |

Most of the offset without mismatch comes from M3 and its Z copy. M3's drain sits at d9, 0.40 V below vdd at slow, -20 C, while M3Z's cascode holds it 0.20 V below, so M3 carries 0.11 uA (1.4 %) more, about 4 mV at the output. The Monte Carlo row reads the mean plus or minus three sigma, so this part adds to its figure.

M10 and M10Z still lead. Their degeneration is held at 5 kOhm (gm·R near 1.5) because the conveyor's gm at X falls with it, and the filter's Q follows. At 10 kOhm the pair's share falls to 1.4 mV each, but Q reaches 0.96 and the peaking 0.67 dB at slow, -20 C (`signoff sim signoff/aaf.toml ac --corner slow -j 2`). Gate area on `fb` would lower the share without that cost in Q, and costs phase margin instead.

## What is left outside the conveyor's Z path

Three devices that the ranking puts in the top seven set the conveyor's input and Y port and are tuned for headroom and phase at the same time. They are not changed here.

| Device | Share after | Size that would halve it |
|---|---|---|
| CCII1 M5 (Y-to-X level shifter, nfet_01v8_lvt 24/0.5) | 1.52 mV | 48/1 with M9 at 384/1 to keep their ratio; the larger M9 loads X and g |
| CCII2 M1 (Y-current sink, nfet_01v8 4.13/2) | 1.16 mV | 8.26/4, with MB2 at 8/4 |
| CCII2 MB2 (its reference, nfet_01v8 4/2) | 1.15 mV | 8/4 |
