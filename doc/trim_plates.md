# Switched-out trim plates: floating or tied

The fixed units' bottom plates sit on `vcm` (`bot`), except three of each capacitor's on vdd, which balance A's and B's capacitance to the rails (the supply-rejection ranking, "Capacitance at the loop nodes"); the trim bits' plates are switched. A trim bit that is switched out leaves its bottom plate off `vcm`. Held at `vcm` or `vss` it would still be switched in (design review E8): the unit would sit between A and an AC ground as when its switch is on. Two choices remain, and the product takes the second:

- **Floating** (the project before the capacitor pair): the plate sits on the weight switch's off drain, and only junction leakage sets its level.
- **Tied**: a tie switch joins the plate to its own top plate while the bit is out, so no voltage stands across the unit. It is a transmission gate (nfet_01v8_lvt gated by the inverted pin, pfet_01v8 by the pin; 4 um each for bit 4, 2 um for bit 3, 1 um below), with one minimum inverter a bit for both capacitors (`circuit/cap_pair.spice`).

## Why the plates matter

When a floating bit is switched in, its plate carries a charge that is not the filter's. Design review F8 read the plates at 0.16 to 0.17 V while A and `vcm` sit at 0.90 V, so each unit switched in brings about 0.73 V of foreign charge: the held output jumped 207 mV for 15 -> 16 at tt. A tied plate has no charge across the unit while out, so switching in brings only the error between no charge and the charge the unit would hold had it always been in, C_bit (v(A) - vcm), at most about 0.2 V times C_bit at full scale; switching out dumps the same charge back through the tie. Either way the transient decays with the filter's own poles.

## Figures

Each figure names the command that printed it. "Schematic" rows ran the capacitor pair from its netlist before it was drawn (30 fixed units, the tie one 1 um nfet); "drawn" rows ran the extracted cell of `signoff run signoff/cap_pair.toml` (24 fixed units, the tie a transmission gate). The floating version is the same cell and netlist with the tie switches left out, run from a copy of the project (`build/cap/float_proj` for the schematic rows, `build/cap/float2` for the drawn ones, not committed).

### Code change in operation (`benches/trim_change.sp`)

400 mVpp at 100 kHz, the code changed by +1 and back at the code picked at 27 C, and 15 -> 16 -> 15; held samples compared with an undisturbed run at the new code. Excursion: largest held difference; settling: to within 4 mV (1 % of full scale).

| Version | Command, corner | Code | +1 / back: excursion, settling | 15 -> 16 | 16 -> 15 | d9, largest change | ib1 / ib2 / ib3 / vls |
|---|---|---|---|---|---|---|---|
| floating, schematic | `signoff sim signoff/aaf.toml trim_change --corner tt --at temp=27`, tt 27 C | 13 | 20.3 mV, 0.35 us / 0.75 mV, 0.05 us | 137.9 mV, 0.55 us | 4.6 mV, 0.15 us | 161 mV | 0.25 / 0.41 / 0.49 / 0.35 mV |
| tied, schematic | same | 13 | 3.4 mV, 0.05 us / 2.9 mV, 0.05 us | 31.5 mV, 0.35 us | 34.4 mV, 0.35 us | 41 mV | 0.07 / 0.07 / 0.46 / 0.07 mV |
| floating, drawn | `signoff sim signoff/aaf.toml trim_change --corner tt`, tt -20 C | 13 | 26.5 mV, 0.35 us / 1.3 mV, 0.05 us | 182.3 mV, 0.65 us | 8.1 mV, 0.25 us | 215 mV | 0.83 / 1.25 / 1.29 / 0.38 mV |
| floating, drawn | same, tt 105 C | 13 | 21.9 mV, 0.35 us / 1.1 mV, 0.05 us | 155.1 mV, 0.65 us | 7.5 mV, 0.25 us | 180 mV | 0.33 / 0.36 / 1.30 / 0.39 mV |
| tied, drawn | same, tt -20 C | 12 | 2.3 mV, 0.05 us / 1.0 mV, 0.05 us | 37.0 mV, 0.35 us | 41.1 mV, 0.35 us | 48 mV | 0.08 / 0.11 / 0.29 / 0.08 mV |
| tied, drawn | same, tt 105 C | 12 | 2.0 mV, 0.05 us / 1.1 mV, 0.05 us | 38.7 mV, 0.35 us | 40.7 mV, 0.35 us | 43 mV | 0.08 / 0.07 / 1.09 / 0.09 mV |
| tied, drawn | `signoff sim signoff/aaf.toml trim_change --corner slow`, slow -20 C | 3 | 11.5 mV, 0.25 us / 11.0 mV, 0.25 us | 39.7 mV, 0.45 us | 44.5 mV, 0.45 us | 48 mV | 0.09 / 0.16 / 0.27 / 0.08 mV |
| tied, drawn | same, slow 105 C | 3 | 12.2 mV, 0.35 us / 11.9 mV, 0.25 us | 40.8 mV, 0.45 us | 45.8 mV, 0.45 us | 40 mV | 0.08 / 0.09 / 1.14 / 0.09 mV |
| tied, drawn | `signoff sim signoff/aaf.toml trim_change --corner fast`, fast -20 C | 28 | 1.3 mV, 0.05 us / 0.89 mV, 0.05 us | 39.0 mV, 0.25 us | 45.0 mV, 0.25 us | 45 mV | 0.08 / 0.09 / 0.27 / 0.08 mV |
| tied, drawn | same, fast 105 C | 28 | 1.2 mV, 0.05 us / 0.98 mV, 0.05 us | 38.5 mV, 0.35 us | 43.3 mV, 0.25 us | 43 mV | 0.08 / 0.07 / 1.06 / 0.09 mV |

The row `trim_change` (max 2 us) reads 0.45 us at worst over the three corners and two temperatures (slow). These rows ran with the bias and the buffer from their schematics. With every leaf extracted, the `signoff run signoff/aaf.toml` of the CI job on commit eb62ee3 reads 0.35 / 0.35 us at tt (code 12), 0.45 / 0.45 us at slow (code 3) and 0.25 / 0.35 us at fast (code 28), -20 / 105 C; the largest held excursion is 45.9 mV (slow, 105 C, the MSB change), and the largest disturbance of a bias line is 1.13 mV on ib3 (fast, 105 C), with ib1, ib2 and vls under 0.16 mV (the bench's `ib3_mv` and the others, from the run folders' command.log). The floating plates' error is large where a bit comes in that has been out since the start, its plate at the level leakage set (bit 4 at 15 -> 16, bit 1 at 13 -> 14), and small where a bit comes back after 3 us out, nearly as it left (16 -> 15); the tied plates' error is the same on both edges, and at most about a quarter of the floating one. F8's 207 mV was read with the input at `vcm` on main's two schematic arrays; this bench runs the tone and changes the code 1 us into the run, so its floating figures are not the same reading, but they show the same foreign charge. The settling steps are the held samples' 0.1 us.

### THD (`signoff sim signoff/aaf.toml transient --corner slow`)

The THD row's worst place, slow -20 C; the row reads -46.4 dBc there in main.

| Version | Code | THD of the held samples | THD at `out` |
|---|---|---|---|
| floating, schematic | 3 | -46.35 dBc | -50.78 dBc |
| tied, schematic | 3 | -46.42 dBc | -50.87 dBc |
| floating, drawn | 4 | -46.46 dBc | -50.93 dBc |
| tied, drawn | 3 | -46.31 dBc | -50.68 dBc |

Within 0.15 dB of each other: the conveyors set THD, and the floating plates' junctions (failure note 12) and the tie switches' do not show.

### Trim steps (f0 of each code at 27 C, tt)

From the trim search that the trim-change bench runs first (`measure.trimmed`, `ac_27_cN` files in its folder, read with `measure.trim.sweep` and `choose_code`); the bench prints the codes around its own (`f0_cN_mhz`, `step_cN_cM_pct`). A step is f0(code) / f0(code + 1) - 1.

| Version | f0 at code 0 / 31 | Steps, smallest to largest | At 7 -> 8 | At 15 -> 16 | Around the picked code |
|---|---|---|---|---|---|
| floating, schematic | 2.832 / 1.455 MHz | 1.56 ... 3.16 % | 2.55 % | 2.09 % | 2.23, 2.17 % (12, 13, 14) |
| tied, schematic | 2.841 / 1.454 MHz | 1.55 ... 3.16 % | 2.61 % | 2.16 % | 2.22, 2.19 % (12, 13, 14) |
| floating, drawn | 2.820 / 1.473 MHz | 1.32 ... 3.43 % | 3.43 % | 2.78 % | 2.01, 2.03 % (12, 13, 14) |
| tied, drawn | 2.711 / 1.463 MHz | 1.12 ... 3.82 % | 3.82 % | 3.26 % | 2.21, 1.76 % (11, 12, 13) |

Every step is positive in each version. Drawn, a switched-out bit's bottom-net wiring adds to C: wholly when the plate is tied to A, in series with the unit when it floats. That wiring is larger, relative to the bit, for the small bits, so where a large bit comes in and the small ones go out (7 -> 8, 15 -> 16) the step grows: 3.82 % at most for the tied plates (7 -> 8) against 3.43 % for floating ones at tt. For the tied plates the largest step is 7 -> 8 at every corner: 3.70 % at slow, 3.82 % at tt, 3.95 % at fast (the trim searches of `signoff sim signoff/aaf.toml trim_change --corner slow`, `tt`, `fast`); half of it, 2.0 %, is what the trim could leave there, inside the +/-3.5 % of the f0-after-trim row. The codes that the corners picked while the trim search fitted a biquad (failure note 70; they now pick 5, 15 and 30) sat on smaller steps, each at its own corner: slow code 3 between 2.45 and 3.25 % (f0 -0.01 % at 27 C), tt code 12 between 2.21 and 1.76 % (+0.66 %), fast code 28 between 1.59 and 1.22 % (-0.58 %).

## The choice

Tied, in the netlist and in the drawn cell. It takes the code-change error from 182 to 41 mV and the settling from 0.65 to 0.35 us at tt (drawn), and the disturbance on each conveyor's d9 from 215 to 48 mV, with THD unchanged and the bias lines moved by less. It costs larger steps at the major carries (3.82 against 3.43 % at tt) and ten transmission gates and five inverters. A bit's plate is also fixed at DC while out, where a floating one sits wherever leakage puts it.

Break before make: the inverter flips at vdd/2, so on the rising pin the nfet tie lets go as soon as the inverted pin falls below the plate plus its threshold and the pfet tie once the pin passes vcm - |Vtp|, before the weight switch closes at vcm + Vtn; on the falling pin the weight switch opens first. `signoff sim signoff/cap_pair.toml tie` (`benches/cap_pair_tie.sp`, the MSB of the extracted cell at vcm + 0.2 V) writes the waveforms and prints how far the plate is from A after it was switched out: 8.2 mV after 0.3 us and 0.57 mV after 0.5 us at slow, below 0.1 uV at tt and fast (failure note 57: one nfet alone was in weak inversion at slow).
