* bias: beta multiplier, current sinks and level-shift servo
.subckt bias ib1 ib2 ib3 ibuf vls vdd vss

* beta multiplier, 2.5 uA per branch
* long L: low CLM
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* K = 4 unit fingers
XMN2 p n1 ns vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4
* sets 2.5 uA at tt
XRS ns vss vss sky130_fd_pr__res_high_po w=0.35 l=34.7
* wide pfets: VSG 1.2 V at ss keeps MN2 saturated
XMP1 n1 p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
XMP2 p p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2

* start-up, off once n1 is up
* weak pull-up, 0.27 uA keep-alive
XMS1 s vss sm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20
XMS1B sm vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20
* pulls s low when running
XMS2 s n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4
* injector, pA after start
XMS3 p s vss vss sky130_fd_pr__nfet_01v8 W=1 L=1

* start-up assists, one per pfet-gate line (ib1, ib2, ib3, vls): a
* scaled copy of the line's pfet sources into k against a weak sink
* on n1; while the copy carries less than the sink (line still high),
* k falls, the inverter lifts a and an nfet pulls the line down; once
* the copy passes the sink, k sits at vdd, a at vss, and the assist
* draws only its sink's current. The lines' gate area stays (F6).
* ib lines: 1/8 of MB0 (W 64, L 8), same L so the same VSG; ib3's
* line carries 2.5 times ib1's, so its copy passes the sink sooner
XMAS1 k1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8
XMAS2 k2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8
XMAS3 k3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8
* vls: two fingers of MPR (W 80, L 2, nf 8), 1/4 of its current;
* one finger left its assist half on at fast, 105 C, 1.62 V (note 43)
XMASV kv vls vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2
* sinks, 0.11 to 0.24 uA each over the corners (MN1's unit current at
* 0.42/14 against 2/4): a quarter of ib1's copy at its final current,
* and all that each assist draws once the bias is up
XMAR1 k1 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=14
XMAR2 k2 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=14
XMAR3 k3 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=14
XMARV kv n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=14
* inverters, minimum size: k and a drive one gate each
XMAP1 a1 k1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMAN1 a1 k1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMAP2 a2 k2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMAN2 a2 k2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMAP3 a3 k3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMAN3 a3 k3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMAPV av kv vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMANV av kv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
* pull-downs, gate at vdd while on: tens of uA, against the 5 to 13 uA
* sinks that otherwise slew a line's 2,900 um2 of L = 8 gate; pA off
XMA1 ib1 a1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
XMA2 ib2 a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
XMA3 ib3 a3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
XMAV vls av vss vss sky130_fd_pr__nfet_01v8 W=1 L=1

* sink reference: MPQ copies four times MP1's current into MN1S, four
* sink units, whose cascode holds their drain where the sinks' cascodes
* hold theirs; the sinks copy it at any drain voltage, triode included
* (about 0.15 V at slow, -20 C, where ib3's line leaves 0.33 V)
XMPQ n1s p vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=8
XMN1SC n1s vcnf xs vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
XMN1S xs n1s vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=4

* cascode gate: a cascode unit's VGS over RC, so the drains sit at
* I x RC, 0.16 V at slow, -20 C and 0.3 V at fast, 105 C; two units,
* so that MCV charges within the start-up
XMPC vcn p vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4
XMCD vcn vcn xc vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XRC xc vss vss sky130_fd_pr__res_high_po w=0.35 l=37.5
* the cascodes' gate vcnf: vcn through RG and RG2 into MCV, a pole
* near 140 kHz. MPC copies MP2's VSG ripple as MPQ does, and the sinks'
* drains follow vcnf at about 1.4 of their current per volt in triode.
XRG vcn rg vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG2 rg vcnf vss sky130_fd_pr__res_high_po w=0.35 l=100
XMCV vss vcnf vss vss sky130_fd_pr__nfet_01v8 W=80 L=8 nf=8

* sinks' gate n1f: n1s through RF into MCF, a pole near 100 kHz. MP2's
* VSG carries the multiplier's own supply ripple (MN2's drain and p's
* wiring follow vdd) and MPQ copies it into n1s. MCF (about 16 pF, lvt
* so that it is inverted at 0.7 V) also divides down what the wiring
* couples into n1f from the lines.
XRF n1s n1f vss sky130_fd_pr__res_high_po w=0.35 l=75
XMCF vss n1f vss vss sky130_fd_pr__nfet_01v8_lvt W=240 L=8 nf=12

* start-up of n1f and vcnf: MBF or MBY shorts RF, and MBV or MBVY RG,
* while a unit on n1f carries under 0.9 or over 1.1 of MP1's current:
* MNX and MNY are sink units with their cascodes against MPX and MPY,
* 0.9 and 1.1 of MP1. The filters then follow the multiplier, overshoot
* included, and take only the last 10 % (the thresholds' mismatch is
* about 2.7 % sigma by estimate). The switches have no DC across them,
* so the window sets no current.
XMPX kq p vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=2 nf=2
XMNXC kq vcnf xx vss sky130_fd_pr__nfet_01v8 W=2 L=1
XMNX xx n1f vss vss sky130_fd_pr__nfet_01v8 W=4 L=4
XMPY ky p vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=2 nf=2
XMNYC ky vcnf xy vss sky130_fd_pr__nfet_01v8 W=2 L=1
XMNY xy n1f vss vss sky130_fd_pr__nfet_01v8 W=4 L=4
XMIP kyb ky vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMIN kyb ky vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMBF n1s kq n1f vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMBY n1s kyb n1f vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMBV vcn kq vcnf vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMBVY vcn kyb vcnf vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5

* output sinks, units of MN1S: twice MN1's W at its L, the lower
* density keeps them nearer saturation at 0.15 V
XMO1 x1 n1f vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2
XMO2 x2 n1f vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2
* CCII3 at 1.25 units: its gm9 sets X3's impedance near 20 MHz, where
* the input passes to the output through R2; more starves M3 at fast
XMO3 x3 n1f vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=5
XMO4 x4 n1f vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2
* cascodes: the lines follow vdd, so alone each sink's drain
* conductance gave 0.065 to 0.086 of its current per volt; W/L 2 a
* unit, narrow for little gate-drain capacitance from the lines
XMO1C ib1 vcnf x1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMO2C ib2 vcnf x2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMO3C ib3 vcnf x3 vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5
XMO4C ibuf vcnf x4 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2

* replica of the conveyor level shifter
* same as conveyor
XMPR d_r vls vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8
XRLS1 d_r rm1_r vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS2 rm1_r rm2_r vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS3 rm2_r rm3_r vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRLS4 rm3_r fb_r vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XMPS dp vls vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8
XRSD1 dp rsd1 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRSD2 rsd1 rsd2 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRSD3 rsd2 rsd3 vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XRSD4 rsd3 ds vss sky130_fd_pr__res_high_po w=0.35 l=88.6
XMNS ds ds vss vss sky130_fd_pr__nfet_01v8 W=8 L=4
XMNK fb_r ds vss vss sky130_fd_pr__nfet_01v8 W=8 L=4
* half of M10, degenerated to match fb of CCII1 and CCII2
* lvt 8/1, its resistor 1.15 x longer with RS10's
XM10R fb_r fb_r s10r vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2
XRS10R s10r vss vss sky130_fd_pr__res_high_po w=1.41 l=34.85
* 12 uA feed, 4.8 x MP1
XMPF fb_r p vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=2 nf=8

* reference 10/13 of vdd, 1.4 uA
XRD1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD3 r2 vref vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD4 vref r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD13 r12 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* reference filter to vss, 214 kOhm and 2.8 pF, 265 kHz
* d9 holds the tap's DC level, so supply ripple at 1 MHz no longer
* drives d9's capacitance through M9 into Z; tau 0.6 us lets the tap
* follow the supply ramp within the start-up time without a precharge
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* servo OTA, symmetric, split-tail degenerated
* 2.2 uA per side: vls slews into place before the filter's own
* start-up ends; the doubled degeneration keeps gm, so the margin holds
XMT1 ta n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4
XMT2 tb n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=4
* halves gm, no DC drop; 300 um in three lengths of the divider's
* 100 um, so it folds into the divider's array
XRDG1 ta g1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRDG2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRDG3 g2 tb vss sky130_fd_pr__res_high_po w=0.35 l=100
* long pair: high VGS, low gm/Id; two fingers each, drawn A B B A
XM1 oa vref ta vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2
XM2 ob d_r tb vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2
* wide loads: low VSG, pair stays saturated
XMLA oa oa vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2
XMLB ob ob vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2
* 1:2 output mirrors
XMOP vls ob vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4
XMCA oc oa vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2
XMCN oc oc vss vss sky130_fd_pr__nfet_01v8 W=2 L=4
XMON vls oc vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2
* dominant pole, 2.4 pF to vdd
* 14k in series: a zero near the 3.6 MHz crossing at ff, -20 C
XRV vls cv vss sky130_fd_pr__res_high_po w=0.35 l=15
XCV cv vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34
.ends bias
