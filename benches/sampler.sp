Sampler check: 400 mVpp at 100 kHz through 1 kOhm, 10 MS/s
.include benches/lib/adc_sampler.spice

* supply and stimulus
Vdd vdd 0 {vdd}
Vsig sig 0 SIN({0.5*vdd} 0.2 100k)
Rsig sig inp 1k
Vcm inn 0 {0.5*vdd}

Xsmp inp inn hp hn vdd 0 adc_sampler

.options reltol=1e-4 method=gear
* saved from 10.07 us, so the 100 ns grid hits the read instants
.tran 100n 50u 10.07u 0.2n

.control
run
* resample at t = 10.07 us + k*100 ns, k = 0..399
linearize v(hp) v(hn)
set wr_singlescale
wrdata sampler.dat v(hp) v(hn)
let d = v(hp) - v(hn)
let n = length(d)
let rng = (vecmax(d) - vecmin(d))*1000
echo "held_samples = $&n"
echo "held_range_mv = $&rng"
.endc
.end
