* aaf filter top
.subckt aaf in out vcm_adc vcm t0 t1 t2 t3 t4 vdd vss

* bias and signal ground
Xbias ib1 ib2 ib3 ibuf vls vdd vss bias
Xbuf vmid vcm vcm ibuf vdd vss vcm_buf

* first conveyor, R2 and C1
Xc1 in x1 a ib1 vls d9_1 vdd vss ccii
* d9 compensation, 0.29 pF with an 8 kOhm zero
XRz1 d9_1 cz1 vss sky130_fd_pr__res_high_po w=0.35 l=8.6
XCc1 cz1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XR2a x1 r2m vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2b r2m x3 vss sky130_fd_pr__res_high_po w=0.69 l=20.12

* second conveyor, R1 and C2
Xc2 a x2 b ib2 vls d9_2 vdd vss ccii
* 0.09 pF with a 26 kOhm zero: less d9 capacitance, so the X port's
* inductance stays within 3 % of R1 at half the impedance level
XRz2 d9_2 cz2 vss sky130_fd_pr__res_high_po w=0.35 l=28
XCc2 cz2 vss sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
* R1 7.9 kOhm, not 10: Q 0.63 with ideal conveyors, and the
* conveyors' residual lag, extracted, lifts it to 0.69-0.72
XR1 x2 x3 vss sky130_fd_pr__res_high_po w=0.69 l=15.80

* C1 on A and C2 on B: one trimmed pair, units interleaved, one code;
* bottom plates switched to vcm, a switched-out bit's tied to its own
* top plate (doc/trim_plates.md)
Xcap a b vcm t0 t1 t2 t3 t4 vdd vss cap_pair
* A and B carry more capacitance to vss than to vdd (the Z port's nfet
* cascode, the Y port's wiring, the switched-out bits' bottom plates,
* Cw_a and Cw_b): 353 and 307 fF more, extracted, slow, code 3
* (measure/node_caps.py). Three fixed units of C1 and of C2 (408 fF)
* have their bottom plates on vdd inside the pair (circuit/cap_pair.spice),
* so the part to vdd matches the part to vss within about a unit and,
* with vcm at vdd/2, acts on a supply ripple as capacitance returned to
* vcm; a MIM to vdd here instead added to C1 and C2 and moved slow's trim
* code to 0 (failure note 62)

* output conveyor; its Z current is not used
Xc3 b x3 vss ib3 vls d9_3 vdd vss ccii
* 1.6 pF with a 12 kOhm zero: the sampler's kick settles within
* track, and d9 holds still near 20 MHz, where X3's impedance sets
* the upper alias band
XRz3 d9_3 cz3 vss sky130_fd_pr__res_high_po w=0.35 l=12.9
XCc3 cz3 vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* 6.4 kOhm to the ADC pin: the sampler's kick reaches X3 as a bounded
* current instead of a step, so the loop nodes stay clean (tau 13 ns);
* its value also centres the sampled gain between slow and fast
XRiso x3 out vss sky130_fd_pr__res_high_po w=0.69 l=12.30
* vcm to the ADC through the same 6.4 kOhm, placed beside Riso: the
* sampler's two sides see one RC, so most of the supply ripple on vcm
* cancels at 9.9 MHz
XRisv vcm vcm_adc vss sky130_fd_pr__res_high_po w=0.69 l=12.30

* wire estimates of the top cell; the conveyor's own are extracted
Cw_x1 x1 vss 30f
Cw_x2 x2 vss 30f
Cw_a a vss 50f
Cw_b b vss 50f
Cw_x3 x3 vss 50f
Cw_out out vss 100f
Cw_vcm_adc vcm_adc vss 100f
Cw_vcm vcm vss 200f
Cw_vls vls vss 100f
.ends aaf
