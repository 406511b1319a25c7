* vcm_buf: vdd/2 divider and two-stage Miller buffer
.subckt vcm_buf inp inn out ib vdd vss

* divider vdd/2, 8 x 151k, 1.5 uA
XRU1 vdd ru1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRU2 ru1 ru2 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRU3 ru2 ru3 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRU4 ru3 inp vss sky130_fd_pr__res_high_po w=0.35 l=150
XRL4 inp rl3 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRL3 rl3 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRL2 rl2 rl1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRL1 rl1 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
* tap filter 2 x 2 pF, split keeps the ratio at hf
XCFU vdd inp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCFL inp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* bias from the 5 uA sink on ib
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
XMB1 bn ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
* nfet unit, 5 uA
XMB2 bn bn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1

* first stage, 10 uA tail
XMT t bn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
* lvt pair, weak inversion, gm 113 uS
XM1 x inp t vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
XM2 y inn t vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
* 1/13 of M6 in its 4 um finger: no systematic offset;
* two fingers each, drawn A B A about shared sources
XM3 y y vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2
XM4 x y vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2

* second stage, 65 uA
* wide, short: gm 0.96 mS
XM6 out x vdd vdd sky130_fd_pr__pfet_01v8 W=104 L=0.5 nf=26
* 13 units of MB2, sink slew 65 uA
XM7 out bn vss vss sky130_fd_pr__nfet_01v8 W=26 L=1 nf=13

* Miller compensation, 1 pF
* 10.9k: LHP zero near p2
XRZ x xz vss sky130_fd_pr__res_high_po w=0.35 l=10
XCC xz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output load, 4 pF: C1 and C2 float with A and B at high frequency,
* so in hold the buffer would see little more than wiring
* split to vdd and vss as the tap, so that above the loop's bandwidth
* out leans to vdd/2 rather than to M6's source
XCLU vdd out sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCLL out vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends vcm_buf
