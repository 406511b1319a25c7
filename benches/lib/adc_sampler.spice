* ADC sampling front end, bench model: 10 MS/s, 2 x 2 pF
.subckt adc_sampler inp inn hp hn vdd vss tdly=0 track=1
* held values are read at t = k*100ns + 70ns + tdly
* period 100 ns: track 0-50 ns, hold 50-100 ns, reset 82-96 ns
* operating point (ac, noise) in track, or in hold with track=0

* clocks, 0/1 logic, 1 ns edges
* track: rise 0-1 ns, fall 49-50 ns
Vtrk trk vss dc {track} PULSE(0 1 {tdly} 1n 1n 48n 100n)
* reset: rise 81-82 ns, fall 95-96 ns
Vrst rst vss dc 0 PULSE(0 1 {tdly+81n} 1n 1n 13n 100n)

* ADC's own mid-supply, reset level
Erm rm vss vdd vss 0.5

* bootstrapped gates: input + vdd in track, vss in hold
Bgp gp vss V = v(trk,vss)*(v(inp,vss)+v(vdd,vss))
Bgn gn vss V = v(trk,vss)*(v(inn,vss)+v(vdd,vss))
Bgr gr vss V = v(rst,vss)*(v(rm,vss)+v(vdd,vss))

* sampling switches, Ron about 200 Ohm at slow
XMSP inp gp hp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN inn gn hn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches to vdd/2
XMRP rm gr hp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN rm gr hn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitors
CHP hp vss 2p
CHN hn vss 2p
.ends adc_sampler
