bias alone: sink currents into the conveyors' reference diodes
.include circuit/bias.spice

Vdd vdd 0 {vdd} ac 1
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
let ib2_ua = 1e6 * i(vi2)
let ib3_ua = 1e6 * i(vi3)
let ibuf_ua = 1e6 * i(vib)
let vls_v = v(vls)
let ib3_v = v(ib3)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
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
* the sink filter's bypass at rest: MBQ's gate near vss
let kq_v = v(xbias.kq)
echo "bypass_gate_v = $&kq_v"
* the sinks' drains under their cascodes
let x3_v = v(xbias.x3)
echo "sink_drain_v = $&x3_v"
* the bias's own supply current, assists included
let idd_ua = -1e6 * i(vdd) - ib1_ua - ib2_ua - ib3_ua - ibuf_ua
echo "idd_ua = $&idd_ua"

* keep each sink's current for the ac part
set idc1 = "$&i(vi1)"
set idc2 = "$&i(vi2)"
set idc3 = "$&i(vi3)"
set idcb = "$&i(vib)"

* supply ripple, 1 V, at 1 MHz and 9.9 MHz: each sink's current ripple
* over its own current, n1's ripple, each line's source-gate ripple and
* vls's ripple
ac lin 1 1e6 1e6
let ripple_ib1_1m = mag(i(vi1)) / $idc1
let ripple_ib2_1m = mag(i(vi2)) / $idc2
let ripple_ib3_1m = mag(i(vi3)) / $idc3
let ripple_ibuf_1m = mag(i(vib)) / $idcb
let n1_1m_db = db(v(xbias.n1))
let sg1_1m_db = db(v(vdd) - v(ib1))
let sg2_1m_db = db(v(vdd) - v(ib2))
let sg3_1m_db = db(v(vdd) - v(ib3))
let vls_1m_db = db(v(vls))
echo "ripple_ib1_1m = $&ripple_ib1_1m"
echo "ripple_ib2_1m = $&ripple_ib2_1m"
echo "ripple_ib3_1m = $&ripple_ib3_1m"
echo "ripple_ibuf_1m = $&ripple_ibuf_1m"
let ripple_ib12_1m = max(ripple_ib1_1m, ripple_ib2_1m)
echo "ripple_ib12_1m = $&ripple_ib12_1m"
echo "n1_1m_db = $&n1_1m_db"
echo "sg1_1m_db = $&sg1_1m_db"
echo "sg2_1m_db = $&sg2_1m_db"
echo "sg3_1m_db = $&sg3_1m_db"
echo "vls_1m_db = $&vls_1m_db"

ac lin 1 9.9e6 9.9e6
let ripple_ib1_10m = mag(i(vi1)) / $idc1
let ripple_ib2_10m = mag(i(vi2)) / $idc2
let ripple_ib3_10m = mag(i(vi3)) / $idc3
let ripple_ibuf_10m = mag(i(vib)) / $idcb
let n1_10m_db = db(v(xbias.n1))
let sg1_10m_db = db(v(vdd) - v(ib1))
let sg2_10m_db = db(v(vdd) - v(ib2))
let sg3_10m_db = db(v(vdd) - v(ib3))
let vls_10m_db = db(v(vls))
echo "ripple_ib1_10m = $&ripple_ib1_10m"
echo "ripple_ib2_10m = $&ripple_ib2_10m"
echo "ripple_ib3_10m = $&ripple_ib3_10m"
echo "ripple_ibuf_10m = $&ripple_ibuf_10m"
echo "n1_10m_db = $&n1_10m_db"
echo "sg1_10m_db = $&sg1_10m_db"
echo "sg2_10m_db = $&sg2_10m_db"
echo "sg3_10m_db = $&sg3_10m_db"
echo "vls_10m_db = $&vls_10m_db"
.endc
.end
