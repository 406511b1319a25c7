aaf start-up from a supply ramp
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

* supply ramp 0 to vdd in 1 us; the operating point sees vdd
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vsig sp vcm dc 0
Rsrc sp in 1k
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0
Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

* multiplier held in its zero state until 1.2 us, armed by ehold's gain
Vhold hold 0 dc 0 pwl(0 1 1.2u 1 1.25u 0)
Ehold armed 0 hold 0 0
Sp xdut.xbias.p vdd armed 0 swhold
Sn xdut.xbias.n1 0 armed 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
* the design's own values at the final supply
op
set wr_singlescale
wrdata start_ref.dat v(xdut.xbias.n1) v(xdut.ib3) v(xdut.vls) v(vcm) v(out)
destroy

* plain ramp, then a ramp from the zero state
save v(xdut.xbias.n1) v(xdut.ib3) v(xdut.vls) v(vcm) v(hp)
tran 5n 8u 0 20n uic
wrdata start_plain.dat v(xdut.xbias.n1) v(xdut.ib3) v(xdut.vls) v(vcm) v(hp)
destroy
alter ehold gain=1
tran 5n 8u 0 20n uic
wrdata start_forced.dat v(xdut.xbias.n1) v(xdut.ib3) v(xdut.vls) v(vcm) v(hp)
.endc
.end
