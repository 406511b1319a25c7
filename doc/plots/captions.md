# Plot captions

Every plot is drawn by `make plots` (or `make plots-transistor` for the transistor plots alone) from the run folders of the last whole sign-off run, `signoff run signoff/aaf.toml` (verdict OPEN, signoff 1.6c).

## filter_response.png

`doc/plots/filter_response.png`

Magnitude and phase of the filter from its input pin (in - vcm, behind the 1 kOhm source) to the ADC's sampling capacitors (hp - hn) at 27 C. Each corner is at the trim code chosen at 27 C: tt (1.8 V) at code 15, f0 -0.65 %; slow (ss, 1.62 V, res and cap high) at code 5, f0 -0.49 %; fast (ff, 1.98 V, res and cap low) at code 30, f0 -0.57 %. The dotted line is 2 MHz. Transistor level, with the bias, signal-ground buffer, conveyor and capacitor pair from their extracted layout. From `signoff run signoff/aaf.toml`, bench ac, run folders `ac/tt_temp_27`, `ac/slow_temp_27`, `ac/fast_temp_27` under `build/signoff/aaf/spec/`.

## f0_trim.png

`doc/plots/f0_trim.png`

f0, the lowest complex pole pair of 3 zeros over 4 poles fitted from 1 kHz to 5 MHz, against trim code at 27 C at tt, slow and fast. The code that the trim search chooses is circled, and the 2 MHz target is shaded with its +/-3.5 % band. Codes chosen: tt 15, slow 5, fast 30. Transistor level, with the bias, signal-ground buffer, conveyor and capacitor pair from their extracted layout. From `signoff run signoff/aaf.toml`, bench ac, run folders `ac/tt_temp_27`, `ac/slow_temp_27`, `ac/fast_temp_27` under `build/signoff/aaf/spec/`.

## mc_offset_f0.png

`doc/plots/mc_offset_f0.png`

Monte Carlo at slow (ss, 1.62 V, res and cap high), 100 samples with fixed seeds, at -20 C. Left: output offset (out - vcm, the input at vcm), mean -3.43 mV, mean +/-3 sigma -14.24 ... +7.38 mV (dashed), against the specification's +/-25 mV (dotted). Right: f0 error after each sample's own trim at 27 C (-1.28 ... +1.25 %, limit +/-3.5 % dotted) and with that code at -20 C (+1.49 ... +4.79 %). The codes chosen span 4 to 6. 100 of 100 samples keep gain and f0 within the specification's limits. Transistor level, with the bias, signal-ground buffer, conveyor and capacitor pair from their extracted layout. From `signoff run signoff/aaf.toml`, bench mc, run folders `mc/slow_sample_1` to `mc/slow_sample_100` under `build/signoff/aaf/spec/`.

## ccii_layout.png

`doc/ccii_layout.png`

Layout of the conveyor cell ccii, drawn in Magic from the kit's device generators (800 x 435 px). Drawn by `make layout-png` from `build/layout/ccii.gds`, which `make layout` writes; not redrawn here.

## bias_layout.png

`doc/bias_layout.png`

Layout of the bias cell bias, drawn in Magic from the kit's device generators (800 x 850 px). Drawn by `make layout-png` from `build/layout/bias.gds`, which `make layout` writes; not redrawn here.

## vcm_buf_layout.png

`doc/vcm_buf_layout.png`

Layout of the signal-ground buffer cell vcm_buf, drawn in Magic from the kit's device generators (800 x 961 px). Drawn by `make layout-png` from `build/layout/vcm_buf.gds`, which `make layout` writes; not redrawn here.

## cap_pair_layout.png

`doc/cap_pair_layout.png`

Layout of the capacitor pair cell cap_pair, drawn in Magic from the kit's device generators (800 x 888 px). Drawn by `make layout-png` from `build/layout/cap_pair.gds`, which `make layout` writes; not redrawn here.

## held_spectrum.png

`doc/plots/held_spectrum.png`

Spectrum of 400 held samples (hp - hn) of a 400 mVpp, 100 kHz tone into the ADC sampler, where the THD row reads its worst: slow (ss, 1.62 V, res and cap high), -20 C, at the code chosen at 27 C. THD -46.4 dBc, spurious-free range 46.7 dB. Transistor level, the same netlist as the ac bench. From `signoff run signoff/aaf.toml`, bench transient, file `build/signoff/aaf/spec/transient/slow_temp_-20/transient/tran.dat`.

## model_held_spectrum.png

`doc/plots/model_held_spectrum.png`

Spectrum of the held samples (hp - hn) of a 400 mVpp, 100 kHz tone: model filter at slow (ss, 1.62 V, -20 C), code 5, 400 held samples. From the model, three model conveyors fitted to the extracted conveyor at that corner, with the kit's resistors and capacitors, the trim arrays, bias and buffer as transistors and the ADC sampler; the model carries no conveyor distortion and no mismatch. From `make sweeps` (`signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run`), file `build/sweeps/slow/held_spectrum.txt`.

## model_step.png

`doc/plots/model_step.png`

Response to a 200 mV step at the input and back: the input (in - vcm) and the ADC's reading (hp - hn, each held value drawn until the next read, 100 ns apart): model filter at tt (tt, 1.8 V, 27 C), code 15. From the model. From `make sweeps` (`signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run`), file `build/sweeps/tt/step.txt`.
