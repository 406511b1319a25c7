# Crossings of the operating ranges

The sign-off corners put slow transistors with high resistors and capacitors at 1.62 V, -20 C, and fast transistors with low passives at 1.98 V, 105 C. The crossings below pair the extremes the other way. Each block's shortest bench was run once at each crossing, outside CI, with the conveyor extracted from its layout:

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

| Row | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Trim code at 27 C | 14 | 29 | 30 | 3 |
| f0 after trim, 27 C | -0.26 % | -0.52 % | +0.60 % | -0.94 % |
| f0 with that code, worst of -20 / 105 C | -5.68 % | -5.90 % | -5.01 % | -6.35 % |
| Gain at 10 kHz, worst | -0.21 dB | -0.21 dB | -0.21 dB | -0.18 dB |
| Q, worst | 0.715 | 0.716 | 0.699 | 0.741 |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB |
| Buffer phase margin, worst | 74.1 deg | 69.3 deg | 70.2 deg | 76.2 deg |
| Conveyor phase margin, worst | 50.2 deg | 51.2 deg | 48.5 deg | 54.1 deg |
| Servo phase margin, worst | 73.4 deg | 72.1 deg | 74.2 deg | 61.2 deg |
| Start-up, worst | 4.18 us | 3.78 us | 3.44 us | **5.33 us** |
| d9 window, worst | 45.2 mV | 46.0 mV | 23.5 mV | 167.7 mV |
| g window, worst | **-79.0 mV** | **-41.9 mV** | **-88.6 mV** | 151.6 mV |
| Y-current change, worst | **47.5 nA** | **32.7 nA** | **93.3 nA** | 16.6 nA |

Misses are in bold. The locked rows hold at every crossing except start-up at ff_rc_high: there the beta multiplier runs at its lowest current (high resistors), the multiplier itself is up after 1.36 us, but the conveyors' `ib` pins, which carry the gates of the large pfet mirrors, settle only at 4.36 us and the held output at 5.33 us (-20 C). The case stays on the pending list as `crossing_startup_ff_rc_high`; a faster charge of the `ib` nodes at start-up is the mend.

The g window and the Y-current change are open at the sign-off corners too and stay on the pending list. Both grow where the bias current is high against the transistors' speed (ss with low resistors), since the gate of M9 then sits higher above X.

The trim reaches codes 3 and 30 at the crossings against 4 and 29 at the sign-off corners, so the array's range covers them with one code to spare at each end.

After the servo's reference was filtered (2.8 pF on the 10/13 tap), start-up at ff_rc_high, -20 C read 5.31 us (`signoff sim benches/crossings.toml startup --corner ff_rc_high -j 2`, extracted conveyor); the other crossings were not run again.
