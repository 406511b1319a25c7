aaf supply current from a transient
.include circuit/aaf.spice
.include benches/lib/adc_sampler.spice

* filter under test, input at vcm, sampler running
Vdd vdd 0 {vdd}
Vsig sp vcm dc 0
Rsrc sp in 1k
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0
Xdut in out vcm t0 t1 t2 t3 t4 vdd 0 aaf
Xadc out vcm hp hn vdd 0 adc_sampler

* the same blocks wired as in aaf, each on its own supply, for the split
Vsb sb 0 {vdd}
Vsu su 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Xbias_s ib1s ib2s ib3s ibufs vlss sb 0 bias
Xbuf_s vmids vcms vcms ibufs su 0 vcm_buf
Rsrc_s vcms ins 1k
Xc1_s ins x1s as ib1s vlss s1 0 ccii
XR2a_s x1s r2ms 0 sky130_fd_pr__res_high_po w=0.69 l=41.35
XR2b_s r2ms x3s 0 sky130_fd_pr__res_high_po w=0.69 l=41.35
Xca1_s as vcms t0 t1 t2 t3 t4 0 cap_array
Xc2_s as x2s bs ib2s vlss s2 0 ccii
XR1_s x2s x3s 0 sky130_fd_pr__res_high_po w=0.69 l=41.35
Xca2_s bs vcms t0 t1 t2 t3 t4 0 cap_array
Xc3_s bs x3s 0 ib3s vlss s3 0 ccii
XRiso_s x3s outs 0 sky130_fd_pr__res_high_po w=0.69 l=10.6

.control
tran 2n 10u 0 5n
meas tran i_total avg i(vdd) from=5u to=10u
meas tran i_bias avg i(vsb) from=5u to=10u
meas tran i_buf avg i(vsu) from=5u to=10u
meas tran i_c1 avg i(vs1) from=5u to=10u
meas tran i_c2 avg i(vs2) from=5u to=10u
meas tran i_c3 avg i(vs3) from=5u to=10u
let idd_ua = -1e6 * i_total
let idd_bias_ua = -1e6 * i_bias
let idd_vcm_buf_ua = -1e6 * i_buf
let idd_ccii1_ua = -1e6 * i_c1
let idd_ccii2_ua = -1e6 * i_c2
let idd_ccii3_ua = -1e6 * i_c3
echo "idd_ua = $&idd_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_vcm_buf_ua = $&idd_vcm_buf_ua"
echo "idd_ccii1_ua = $&idd_ccii1_ua"
echo "idd_ccii2_ua = $&idd_ccii2_ua"
echo "idd_ccii3_ua = $&idd_ccii3_ua"
.endc
.end
