* CCII+ current conveyor, class-AB flipped voltage follower
.subckt ccii y x z ib vls d9 vdd vss

* ib reference, L=8 sets all pfet ratios
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8
* nfet reference, ib/4
XMB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 nf=2
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
* ncas bias, weak diode
XMB3 ncas ib vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8
XMB4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12
* pcas bias, weak diode
XMB5 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=6
XMB6 pcas nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2

* I5 source, ib/4, L=8 for flat y current
XM7 g ib vdd vdd sky130_fd_pr__pfet_01v8 W=16.6 L=8 nf=2 ad=2.4 as=4.8 pd=17.2 ps=34.4
* level shifter, M9/8 at I9/8
XM5 g g y y sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=2 ad=3.48 as=6.96 pd=26 ps=52
* g to y bypass, 2.3 pF: g follows y past M7's drain capacitance,
* and kicks through M9's Cgs pass to y instead of through the M5 diode
XCG g y sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* I5 sink, cascoded, W trimmed to M7
XM1C y ncas n1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XM1 n1 nb vss vss sky130_fd_pr__nfet_01v8 W=4.13 L=2

* I9 source, 2 ib
XM3 d9 ib vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=8 nf=16 ad=18.6 as=20.9 pd=133 ps=150
* follower, weak inversion, 8 x M5
XM9 d9 g x x sky130_fd_pr__nfet_01v8_lvt W=192 L=0.5 nf=16 ad=27.8 as=27.8 pd=206 ps=206
* FVF shunt, carries I3 + I11 at idle
* 5.8k degeneration, gm*R near 1.5: the Z copy matches by the resistor,
* since gate area on fb costs the X port's inductance; more
* degeneration lowers gm at X too and raises the filter's Q
* lvt at L=1: half the gate capacitance on fb of 16/2, and about a
* third of its flicker noise into Z
XM10 n10 fb s10 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=2.32 pd=18.4 ps=18.4
XRS10 s10 vss vss sky130_fd_pr__res_high_po w=2.85 l=50.6
* M10 cascode, Vds equal to M10Z
* lvt gives M10 back the drain room that its degeneration takes
XM10C x ncas n10 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=18.4 ps=18.4

* level shift, as bias replica
* wide pfets stay saturated at Vsd = 0.23 vdd, so source and sink match
XMLSP d9 vls vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad=11.6 as=14.5 pd=86 ps=108
XRLS1 d9 rm1 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS2 rm1 rm2 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS3 rm2 rm3 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS4 rm3 fb vss sky130_fd_pr__res_high_po w=0.35 l=88.6
* sink reference: the same pfet as MLSP; three resistors, since the
* sink's degeneration lifts nls above fb, so the two Vsd stay close
XMLSD nlr vls vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8
XRLD1 nlr rd1 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLD3 rd2 nls vss sky130_fd_pr__res_high_po w=0.35 l=88.6
* long sink pair, 82k degeneration: it sinks 1.7 uA, and its noise
* current goes one to one into Z
XMLSN nls nls sln vss sky130_fd_pr__nfet_01v8 W=8 L=20
XRLN sln vss vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XMLSM fb nls slm vss sky130_fd_pr__nfet_01v8 W=8 L=20 ad=2.32 as=2.32 pd=17.2 ps=17.2
XRLM slm vss vss sky130_fd_pr__res_high_po w=0.35 l=88.6
* RLS bypass, 1 pF MIM: a gate cap is off at ss, -20 C
* larger than fb's 0.2 pF, so d9 carries less of fb's capacitance
XCB fb d9 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* class-AB: I15 = I4 - I10/4
* degenerated as M10, four times the resistor
XM12 h1 fb s12 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XRS12 s12 vss vss sky130_fd_pr__res_high_po w=0.69 l=48.9
* I4 reference, sets M11 idle
XMI4 h1 ib vdd vdd sky130_fd_pr__pfet_01v8 W=8.5 L=2 nf=5
* I15 diode, short L for speed
XM15 h1 h1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35
* gain 2
XM16 p17 h1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.35
XM17 p17 p17 s17 vdd sky130_fd_pr__pfet_01v8 W=6 L=1.5
XRS17 vdd s17 vss sky130_fd_pr__res_high_po w=0.69 l=66
* gain 2, M11 = 4 I15
* 15k degeneration and 2.25 x area: M11 and M11Z copy signal current
XM11 n11 p17 s11 vdd sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=2
XRS11 vdd s11 vss sky130_fd_pr__res_high_po w=1.41 l=66
* M11 cascode, Vsd equal to M11Z
* wide, so M11 keeps 40 mV above its Vdsat at slow, -20 C
XM11C x pcas n11 vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2

* Z: copy of M3
XM3Z n3z ib vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=8 nf=16 ad=18.6 as=20.9 pd=133 ps=150
XM3ZC z pcas n3z vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=18.4 ps=18.4
* Z: copy of M11
XM11Z n11z p17 s11z vdd sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=2
XRS11Z vdd s11z vss sky130_fd_pr__res_high_po w=1.41 l=66
XM11ZC z pcas n11z vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
* Z: copy of M10
XM10Z n10z fb s10z vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2
XRS10Z s10z vss vss sky130_fd_pr__res_high_po w=2.85 l=50.6
XM10ZC z ncas n10z vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=18.4 ps=18.4
.ends ccii
