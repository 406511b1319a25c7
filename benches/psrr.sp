aaf supply rejection, sampler in track
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

* ripple on the supply, source at vcm
Vdd vdd 0 dc {vdd} ac 1
Vsig sp vcm dc 0 ac 0
Rsrc sp in 1k

* trim pins, set to the code chosen at 27 C
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0

Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

.control
ac dec 50 100k 20meg
let ripple = db(v(hp) - v(hn))
meas ac ripple_1m find ripple at=1meg
meas ac ripple_10m find ripple at=9.9meg
let d9_ripple = db(v(xdut.d9_1))
meas ac d9_ripple_db find d9_ripple at=1meg
let psrr_db = -ripple_1m
let psrr_10m_db = -ripple_10m
echo "psrr_db = $&psrr_db"
echo "psrr_10m_db = $&psrr_10m_db"
echo "d9_ripple_db = $&d9_ripple_db"
.endc
.end
