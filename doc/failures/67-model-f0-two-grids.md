# The model bench compared f0 on two frequency grids

**Seen.** With the ac lines written once for the trim search and the model bench, the model bench's transistor filter at tt read f0 2.01375 MHz where it had read 2.00741 MHz, at the same code (12) and on the same netlist (`signoff sim signoff/aaf.toml model --corner tt -j 1`, every leaf extracted). Neither the `op` that the ac bench runs first nor reltol 1e-6 moved it.

**Cause.** The ac bench sweeps `ac dec 20 1k 25meg`, the trim search of the command benches and the model filter swept `ac dec 20 1k 20meg`. ngspice spreads a dec sweep so that it ends on its stop frequency, so the two grids hold different points below 5 MHz (a ratio of 1.1234 against 1.1220 a point), and the biquad fit from 1 kHz to 5 MHz, which the filter's further poles and zeros do not fit exactly, gives an f0 about 0.3 % apart on them. The model bench took the transistor filter from the ac bench's deck and the model filter from its own lines, so its f0 error carried the difference of the grids as well as that of the model: +1.54 % at tt, of which 0.13 % was the grid.

**Fix.** One sweep line, the ac bench's (`measure/trim.py`, with a test that benches/ac.sp runs the same line), for the trim search, the model bench's transistor and model filters and the model sweeps. The transistor figures are as before; the model filter reads f0 2.03582 MHz (2.03838), and the f0 error +1.42 % at tt (`signoff sim signoff/aaf.toml model --corner tt -j 1`). The trim search of the command benches now sees the ac bench's grid, so it chooses the code that the ac bench chooses.

**Status.** The fit's sensitivity to its points (0.3 % between two grids of 20 points a decade) is not reduced; slow and fast were not rerun. `measure/noise_budget.py` still writes its own trim search on the 20 MHz grid.
