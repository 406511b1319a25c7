# Crossings of the operating ranges

The sign-off corners put slow transistors with high resistors and capacitors at 1.62 V, -20 C, and fast transistors with low passives at 1.98 V, 105 C. The crossings below pair the extremes the other way. Each block's shortest bench was run once at each crossing, outside CI, with every leaf (the three conveyors, the bias, the buffer and the capacitor pair) extracted from its layout:

```
make crossings
```

which runs `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 2` for the benches `ccii_dc` (conveyor), `startup` (bias), `stability` (signal-ground buffer, conveyor loops and servo) and `ac` (trim array and the filter), and writes each log to `build/crossings/`. `benches/crossings.toml` adds the four corners to the filter's configuration. Every row is judged at -20 and 105 C as in CI; the start-up ramp goes to 1.62 V.

| Crossing | Process, supply, passives |
|---|---|
| ss_cold | ss, 1.62 V, res and cap nominal |
| ff_hot_low | ff, 1.62 V, res and cap low |
| ss_rc_low | ss, 1.62 V, res and cap low |
| ff_rc_high | ff, 1.98 V, res and cap high |

## Results

The `ac` rows (trim code to the 18 to 22 MHz attenuation) are from `signoff sim benches/crossings.toml ac --corner CROSSING -j 3` on commit 5940124, which takes f0 as the filter's pole pair (Trim, below); the other rows are from `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 2` on commit 505ac71 (the bias with its filtered, cascoded sinks, three fixed units of C1 and C2 on vdd), whose circuit and layout are this version's and whose benches do not trim. Each log is in `build/crossings/`; the runs are the loop of `make crossings` without its `make layout` step, as the drawn cells were already built.

| Row | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Trim code at 27 C | 15 | 30 | 31 | 4 |
| f0 after trim, 27 C | +0.58 % | -0.70 % | +0.91 % | -0.81 % |
| f0 with that code, worst of -20 / 105 C | -5.64 % | -6.71 % | -5.64 % | -5.98 % |
| Gain at 10 kHz, worst | -0.19 dB | -0.19 dB | -0.20 dB | -0.17 dB |
| Q, worst | 0.704 | 0.704 | 0.691 | 0.731 |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB |
| Least attenuation over 8 to 12 MHz | 26.2 dB | 26.6 dB | 26.4 dB | 26.1 dB |
| Least attenuation over 18 to 22 MHz | 31.0 dB | 30.6 dB | 30.6 dB | 31.8 dB |
| Buffer phase margin, worst | 70.0 deg | 66.7 deg | 65.1 deg | 73.9 deg |
| Conveyor phase margin, worst | 51.9 deg | 54.8 deg | 51.4 deg | 55.6 deg |
| Servo phase margin, worst | 73.0 deg | 71.9 deg | 68.7 deg | 65.8 deg |
| Start-up, worst | 3.16 us | 3.67 us | 2.73 us | 3.68 us |
| d9 window, worst | 42.1 mV | 46.7 mV | 28.2 mV | 132.1 mV |
| g window, worst | **-92.6 mV** | **-52.3 mV** | **-99.3 mV** | 141.2 mV |
| Y-current change, worst | **49.9 nA** | **35.1 nA** | **90.6 nA** | 17.0 nA |

Misses are in bold. Every locked row holds at every crossing, start-up included: the assists on the `ib` lines and `vls` (failure note 43) and the sink filters' start-up window (failure note 60) keep it within 3.68 us, against 5.33 us at ff_rc_high before the assists.

The g window and the Y-current change are open at the sign-off corners too and stay on the pending list. Both grow where the bias current is high against the transistors' speed (ss with low resistors), since the gate of M9 then sits higher above X.

## Trim

The trim reaches codes 4 and 31 at the crossings against 5 and 30 at the sign-off corners (`signoff run signoff/aaf.toml -j 5` on commit 5940124), with f0 the natural frequency of the filter's pole pair. At ss_rc_low, slow transistors with low resistors and capacitors, it takes code 31, the last, with f0 +0.91 % after trim: the array's range covers every crossing, with no code to spare at that end and four at the other. A fit of a biquad, which has no term for the real pole that Riso and the sampler add after X3, read f0 4 to 5 % low and put these codes about three lower (failure note 70).
