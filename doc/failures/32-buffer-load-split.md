# The buffer's load split to vdd and vss

**Seen.** The supply-rejection ranking (`python3 -m measure.psrr_rank --corner slow --temp 105`, schematic; `--extracted` with the psrr run's netlist for the extracted conveyor) puts the signal-ground buffer first at both frequencies: made quiet, it takes the held ripple from -24.7 to -34.0 dB at 1 MHz and from -16.9 to -31.0 dB at 9.9 MHz. `vcm` carries -5.9 and -2.6 dB of the ripple at slow, 105 C with the conveyor extracted, so at 9.9 MHz it is -12.1 dB away from vdd/2: the Miller output stage follows its own source above the loop's bandwidth.

**Attempt.** The buffer's 4 pF load (XCL, to vss) became 2 pF to vdd and 2 pF to vss (XCLU, XCLL), as the divider's tap filter is split, so that above the loop's bandwidth the output divides the supply by two. The loop sees the same 4 pF to AC ground. From `signoff sim signoff/aaf.toml psrr --corner CORNER -j 2`, conveyor extracted, -20 / 105 C:

| Corner | 1 MHz before | 1 MHz after | 9.9 MHz before | 9.9 MHz after |
|---|---|---|---|---|
| slow | 23.3 / 21.9 dB | 23.3 / 21.9 dB | 16.9 / 16.3 dB | 17.8 / 17.1 dB |
| tt | 22.9 / 22.2 dB | 22.9 / 22.2 dB | 18.1 / 17.3 dB | 18.9 / 18.1 dB |
| fast | 23.0 / 22.5 dB | 23.0 / 22.5 dB | 19.9 / 19.0 dB | 20.7 / 19.7 dB |

`vcm` at 9.9 MHz went from 0.743 to 0.698 of the ripple at slow, 105 C (ngspice on the unsplit deck of the ranking, extracted conveyor, `v(vcm)` printed). A capacitor from the first stage's output to vdd (1 and 4 pF) or to vss (0.5 and 1 pF) on top of it moved `vcm` and the held ripple both ways, by up to 4.9 dB worse (1 pF to vss), since the node sets the loop near 9.9 MHz.

**Cause.** The split holds only where the capacitors set the output's impedance, and at 9.9 MHz the loop and M6's gm still do. Even a `vcm` at exactly vdd/2 (an ideal source in the buffer's place) reads -20.0 dB at 9.9 MHz and no change at 1 MHz on the schematic, because the filter itself passes a ripple on `vcm` at -21.5 and -14.9 dB (-19.3 and -12.9 dB extracted).

**Status.** Falls short of both rows; the split stays, since it brings 0.7 to 0.9 dB at 9.9 MHz with every other row as before (stability, start-up, ac, transient, idle: see the note CCII3's bias line alone). A quiet `vcm` stays ruled out (design review, finding C8).
