bias alone: sink currents into the conveyors' reference diodes
.include circuit/bias.spice

Vdd vdd 0 {vdd}
Xbias ib1 ib2 ib3 ibuf vls vdd 0 bias

* each ib sink loaded as a conveyor loads it: MB0's pfet diode (64/8)
* with M3's and M3Z's gates (2 x 128/8), through a 0 V source that reads
* the sink's current
XL1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8
Vi1 l1 ib1 0
XL2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8
Vi2 l2 ib2 0
XL3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8
Vi3 l3 ib3 0
XG1 vdd ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=8 nf=32
XG2 vdd ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=8 nf=32
XG3 vdd ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=8 nf=32
* the buffer's MB0 (4/1) on ibuf
XLB lb lb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
Vib lb ibuf 0
* vls drives the three conveyors' level-shift pfets (2 x 80/2 each)
XLS vdd vls vdd vdd sky130_fd_pr__pfet_01v8 W=480 L=2 nf=48

.control
op
let ib1_ua = 1e6 * i(vi1)
let ib3_ua = 1e6 * i(vi3)
let ibuf_ua = 1e6 * i(vib)
let vls_v = v(vls)
let ib3_v = v(ib3)
echo "ib1_ua = $&ib1_ua"
echo "ib3_ua = $&ib3_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "vls_v = $&vls_v"
echo "ib3_v = $&ib3_v"
* the start-up assists at rest: each pull-down's gate (a) near vss, each
* copy's drain (k) near vdd
let amax = 1e9 * max(max(v(xbias.a1), v(xbias.a2)), max(v(xbias.a3), v(xbias.av)))
let kmin = min(min(v(xbias.k1), v(xbias.k2)), min(v(xbias.k3), v(xbias.kv)))
echo "assist_gate_max_nv = $&amax"
echo "assist_k_min_v = $&kmin"
* the bias's own supply current, assists included
let idd_ua = -1e6 * i(vdd) - ib1_ua - 1e6 * i(vi2) - ib3_ua - ibuf_ua
echo "idd_ua = $&idd_ua"
.endc
.end
