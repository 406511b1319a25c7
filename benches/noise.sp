aaf output noise, sampler in track
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

Vdd vdd 0 {vdd}
Vsig sp vcm dc 0 ac 1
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
noise v(hp, hn) vsig dec 20 1k 2meg
setplot noise2
let out_noise_uvrms = 1e6 * onoise_total
echo "out_noise_uvrms = $&out_noise_uvrms"
.endc
.end
