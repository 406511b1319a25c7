aaf small-signal response and trim search
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

* supply, source 1 kOhm from vcm + vsig
Vdd vdd 0 {vdd}
Vsig sp vcm dc 0 ac 1
Rsrc sp in 1k

* trim pins, static levels from the host
Et0 t0 0 vdd 0 0
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 0
Et3 t3 0 vdd 0 0
Et4 t4 0 vdd 0 0

Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm_adc hp hn vdd 0 adc_sampler

.control
* output offset at the run temperature, input at vcm
op
let offset_mv = 1000 * (v(out) - v(vcm))
echo "offset_mv = $&offset_mv"
destroy

* sweep every code at the run temperature, then at 27 C
foreach tag run 27
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b3 = floor($code / 8) - 2 * floor($code / 16)
    let b4 = floor($code / 16)
    alter et0 gain = $&b0
    alter et1 gain = $&b1
    alter et2 gain = $&b2
    alter et3 gain = $&b3
    alter et4 gain = $&b4
    ac dec 20 1k 25meg
    let h = (v(hp) - v(hn)) / (v(in) - v(vcm))
    wrdata ac_{$tag}_c$code h
    destroy
  end
  option temp=27
end
.endc
.end
