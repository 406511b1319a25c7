cap_pair: tie switch of C1's MSB, plate back at its top plate after a switch-out
* a and b held at vcm + 0.2 V (the 400 mVpp tone's peak at A), bot at vcm
* (vdd/2). t4 rises at 10 ns (bit 4 in: its bottom plates go to bot) and
* falls at 110 ns (bit 4 out: the weight switch lets go, the tie switch
* closes and the plate returns to a). Figures: the MSB plate's distance
* from a 0.3 us and 0.5 us after t4 starts to fall (tie_err_300ns_mv,
* tie_err_500ns_mv), and its level with the bit in (in_err_mv, from vcm).
* Break before make shows in the waveform (wrdata tie.dat): on the rising
* edge t4b has fallen below the plate before t4 passes vcm + Vtn, and on
* the falling edge t4 is below vcm + Vtn before t4b rises past the plate.

Vdd vdd 0 {vdd}
Va a 0 {vdd/2 + 0.2}
Vb b 0 {vdd/2 + 0.2}
Vbot bot 0 {vdd/2}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 pwl(0 0 10n 0 20n {vdd} 110n {vdd} 120n 0)
Xdut a b bot t0 t1 t2 t3 t4 vdd 0 cap_pair

.control
tran 0.05n 700n
let e = abs(v(xdut.na4) - v(a)) * 1000
meas tran tie_err_300ns_mv find e at=410n
meas tran tie_err_500ns_mv find e at=610n
let ein = abs(v(xdut.na4) - v(bot)) * 1000
meas tran in_err_mv find ein at=100n
wrdata tie.dat v(t4) v(xdut.t4b) v(xdut.na4) v(a) v(bot)
.endc
.end
