aaf supply rejection, sampler in track
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

* ripple on the supply, source at vcm
Vdd vdd 0 dc {vdd} ac 1
Vsig sp vcm dc 0 ac 0
Rsrc sp in 1k
* current into vcm, ac 0 until the second analysis: the filter's
* response to a ripple on vcm alone, with the supply quiet
Ivcm 0 vcm dc 0 ac 0

* trim pins, set to the code chosen at 27 C
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0

Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

.control
* 1 V of ripple on the supply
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
* where the ripple enters, dB of the supply's (1 MHz, 9.9 MHz): vcm,
* vcm against vdd/2, vls, and each pfet line's source-gate voltage
let vcm_r = db(v(vcm))
let vcm_half = db(v(vcm) - v(vdd)/2)
let vls_r = db(v(xdut.vls))
let vls_sg = db(v(vdd) - v(xdut.vls))
let ib1_sg = db(v(vdd) - v(xdut.ib1))
let ib2_sg = db(v(vdd) - v(xdut.ib2))
let ib3_sg = db(v(vdd) - v(xdut.ib3))
meas ac vcm_ripple_db find vcm_r at=1meg
meas ac vcm_ripple_10m_db find vcm_r at=9.9meg
meas ac vcm_half_db find vcm_half at=1meg
meas ac vcm_half_10m_db find vcm_half at=9.9meg
meas ac vls_ripple_db find vls_r at=1meg
meas ac vls_ripple_10m_db find vls_r at=9.9meg
meas ac vls_sg_db find vls_sg at=1meg
meas ac vls_sg_10m_db find vls_sg at=9.9meg
meas ac ib1_sg_db find ib1_sg at=1meg
meas ac ib1_sg_10m_db find ib1_sg at=9.9meg
meas ac ib2_sg_db find ib2_sg at=1meg
meas ac ib2_sg_10m_db find ib2_sg at=9.9meg
meas ac ib3_sg_db find ib3_sg at=1meg
meas ac ib3_sg_10m_db find ib3_sg at=9.9meg
echo "vcm_ripple_db = $&vcm_ripple_db"
echo "vcm_ripple_10m_db = $&vcm_ripple_10m_db"
echo "vcm_half_db = $&vcm_half_db"
echo "vcm_half_10m_db = $&vcm_half_10m_db"
echo "vls_ripple_db = $&vls_ripple_db"
echo "vls_ripple_10m_db = $&vls_ripple_10m_db"
echo "vls_sg_db = $&vls_sg_db"
echo "vls_sg_10m_db = $&vls_sg_10m_db"
echo "ib1_sg_db = $&ib1_sg_db"
echo "ib1_sg_10m_db = $&ib1_sg_10m_db"
echo "ib2_sg_db = $&ib2_sg_db"
echo "ib2_sg_10m_db = $&ib2_sg_10m_db"
echo "ib3_sg_db = $&ib3_sg_db"
echo "ib3_sg_10m_db = $&ib3_sg_10m_db"

* supply quiet, 1 A into vcm: the held reading per volt on vcm
alter vdd acmag = 0
alter ivcm acmag = 1
ac dec 50 100k 20meg
let from_vcm = db((v(hp) - v(hn)) / v(vcm))
meas ac from_vcm_db find from_vcm at=1meg
meas ac from_vcm_10m_db find from_vcm at=9.9meg
echo "from_vcm_db = $&from_vcm_db"
echo "from_vcm_10m_db = $&from_vcm_10m_db"
.endc
.end
