aaf signal-ground buffer: recovery of vcm from a 0.4 pC kick
* the row vcm_buf_kick (design review, E7); make kick runs it at every corner
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice
* KLU solves the long transient in about 3/4 of Sparse 1.3's time, with the
* same iterations (doc/failures/71-ci-time.md); it takes no .nodeset
.options klu

* The kick is the charge of the ADC's 2 pF moved 0.2 V (design review, D3):
* 0.4 pC as a current pulse into vcm, 200 uA for 2 ns (0.5 ns edges,
* 1.5 ns flat), starting at 1.0 us, which is a track start of the sampler
* (tracks start at k*100 ns). The same run is made three times: no kick,
* charge into vcm, charge out of vcm; the sampler clocks in each.
*
* Recovery time (post script): the time from the kick's start until
* vcm(kicked) - vcm(not kicked) stays within 0.1 % of vcm's own settled
* value (about 0.9 mV at 1.8 V), the worse of the two signs. The run
* without the kick is vcm's own settled value at each instant, so the
* sampler's own periodic disturbance of vcm is not counted as the kick's.

Vdd vdd 0 {vdd}
Vsig sp vcm dc 0
Rsrc sp in 1k
* trim code 13, as the start-up bench
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0
Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

* kick: gain 0 (none), 200u (into vcm) or -200u (out of vcm)
Vkp kp 0 dc 0 pulse(0 1 1u 0.5n 0.5n 1.5n 1)
Gkick 0 vcm kp 0 0

.control
save v(vcm)
set wr_singlescale
tran 0.1n 1.5u 0.9u 0.2n
wrdata kick_none.dat v(vcm)
destroy
alter gkick gain = 200u
tran 0.1n 1.5u 0.9u 0.2n
wrdata kick_up.dat v(vcm)
destroy
alter gkick gain = -200u
tran 0.1n 1.5u 0.9u 0.2n
wrdata kick_down.dat v(vcm)
.endc
.end
