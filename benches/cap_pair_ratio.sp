cap_pair: C1 to C2 ratio of the drawn pair at the trim codes
* Equal AC currents into a and b, bot held at vcm (vdd/2) as in the
* filter, 1 GOhm from each top plate to bot for the DC level only (4e-5 of
* the plates' impedance at 1 MHz). For a series R-C branch the imaginary
* part of v/i is -1/(w C), so the switches' resistance drops out:
* C = -1 / (w Im v) and C1/C2 = Im v(b) / Im v(a).
* Codes: 0 and 31 (the ends) and 3, 13, 28 (the codes that the trim picks
* at slow, tt and fast today). Figures: c1_pf and c2_pf at each code, and
* ratio_err_pct = 100 (C1/C2 - 1) at each code, each judged by the row.

Vdd vdd 0 {vdd}
Vbot bot 0 {vdd/2}
Ia 0 a dc 0 ac 1u
Ib 0 b dc 0 ac 1u
Ra a bot 1G
Rb b bot 1G
Et0 t0 0 vdd 0 0
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 0
Et3 t3 0 vdd 0 0
Et4 t4 0 vdd 0 0
Xdut a b bot t0 t1 t2 t3 t4 vdd 0 cap_pair

.control
let w = 2 * pi * 1e6
* code 0
alter et0 gain = 0
alter et1 gain = 0
alter et2 gain = 0
alter et3 gain = 0
alter et4 gain = 0
ac lin 1 1meg 1meg
let c1 = -1e-6 / (w * imag(v(a))) * 1e12
let c2 = -1e-6 / (w * imag(v(b))) * 1e12
let e = 100 * (c1 / c2 - 1)
echo "c1_pf_c0 = $&c1"
echo "c2_pf_c0 = $&c2"
echo "ratio_err_pct = $&e"
destroy
* code 3
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 0
alter et3 gain = 0
alter et4 gain = 0
ac lin 1 1meg 1meg
let c1 = -1e-6 / (w * imag(v(a))) * 1e12
let c2 = -1e-6 / (w * imag(v(b))) * 1e12
let e = 100 * (c1 / c2 - 1)
echo "c1_pf_c3 = $&c1"
echo "c2_pf_c3 = $&c2"
echo "ratio_err_pct = $&e"
destroy
* code 13
alter et0 gain = 1
alter et1 gain = 0
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 0
ac lin 1 1meg 1meg
let c1 = -1e-6 / (w * imag(v(a))) * 1e12
let c2 = -1e-6 / (w * imag(v(b))) * 1e12
let e = 100 * (c1 / c2 - 1)
echo "c1_pf_c13 = $&c1"
echo "c2_pf_c13 = $&c2"
echo "ratio_err_pct = $&e"
destroy
* code 28
alter et0 gain = 0
alter et1 gain = 0
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
ac lin 1 1meg 1meg
let c1 = -1e-6 / (w * imag(v(a))) * 1e12
let c2 = -1e-6 / (w * imag(v(b))) * 1e12
let e = 100 * (c1 / c2 - 1)
echo "c1_pf_c28 = $&c1"
echo "c2_pf_c28 = $&c2"
echo "ratio_err_pct = $&e"
destroy
* code 31
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
ac lin 1 1meg 1meg
let c1 = -1e-6 / (w * imag(v(a))) * 1e12
let c2 = -1e-6 / (w * imag(v(b))) * 1e12
let e = 100 * (c1 / c2 - 1)
echo "c1_pf_c31 = $&c1"
echo "c2_pf_c31 = $&c2"
echo "ratio_err_pct = $&e"
.endc
.end
