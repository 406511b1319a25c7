aaf trim change in operation, 100 kHz tone into the ADC sampler
* Run by measure.trim_change (the trim_change command bench), which first
* finds the code C chosen at 27 C, then writes one copy of this deck for
* each code schedule: C -> C+1 -> C (one step up and one down at the
* picked code) and 15 -> 16 -> 15 (every bit flips), and a steady run at
* each code that a schedule visits (the undisturbed runs). The runs are
* alike up to the first change, so the start-up needs no settling before
* it: the first change comes at 1 us, the next 3 us later.
* It replaces the five control sources Vc0..Vc4 by the schedule's PWL.
*
* Figures (measure.trim_change): for each change, the excursion is the
* largest |held - held of the undisturbed run at the new code| over the
* held samples from the change to the next one (mV); the settling time
* runs from the start of the pins' edge to the first held sample after
* which every held sample of the window stays within 1 % of full scale
* (4 mV of the 400 mVpp tone) of the undisturbed run. A window of 3 us
* that ends outside that band counts as 3 us. The bias lines ib1, ib2,
* ib3 and vls and each conveyor's d9 are compared with the undisturbed run
* in the same way (largest difference over the window, mV).
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice
* KLU solves the long transient in about 3/4 of Sparse 1.3's time, with the
* same iterations (doc/failures/71-ci-time.md); it takes no .nodeset
.options klu

* supply, 400 mVpp tone 1 kOhm from vcm
Vdd vdd 0 {vdd}
Vsig sp vcm dc 0 sin(0 0.2 100k)
Rsrc sp in 1k

* trim pins: a 0/1 control each, scaled to the supply; the schedule's
* PWL gives every pin of a change the same 10 ns edge
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Bt0 t0 0 V = v(c0) * v(vdd)
Bt1 t1 0 V = v(c1) * v(vdd)
Bt2 t2 0 V = v(c2) * v(vdd)
Bt3 t3 0 V = v(c3) * v(vdd)
Bt4 t4 0 V = v(c4) * v(vdd)

Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

.control
save v(hp) v(hn) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.vls) v(xdut.d9_1) v(xdut.d9_2) v(xdut.d9_3)
tran 1n {tstop} 0 2n
set wr_singlescale
wrdata trim.dat v(hp) v(hn) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.vls) v(xdut.d9_1) v(xdut.d9_2) v(xdut.d9_3)
.endc
.end
