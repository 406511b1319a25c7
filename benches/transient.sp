aaf transient, 100 kHz tone into the ADC sampler
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice
* KLU solves the long transient in about 3/4 of Sparse 1.3's time, with the
* same iterations (doc/failures/71-ci-time.md); it takes no .nodeset
.options klu

* supply, 400 mVpp tone 1 kOhm from vcm
Vdd vdd 0 {vdd}
Vsig sp vcm dc 0 sin(0 0.2 100k)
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
save v(in) v(vcm) v(out) v(hp) v(hn)
tran 1n 50.1u 0 2n
set wr_singlescale
wrdata tran.dat v(in) v(vcm) v(out) v(hp) v(hn)
.endc
.end
