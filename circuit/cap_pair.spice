* Trimmed capacitor pair C1 (top plate a) and C2 (top plate b), one code
* each: 24 fixed + 31 binary units of 136 fF, drawn from one unit
.subckt cap_pair a b bot t0 t1 t2 t3 t4 vdd vss
* trim pin at vdd = weight in; bottom plate to bot (vcm) through its switch
* a switched-out weight's bottom plate is tied to its own top plate
* (design review E8, F8; doc/trim_plates.md): no voltage across it while
* out, so it carries no foreign charge when switched back in; drawn, it
* still adds its bottom net's wiring to C (layout/README.md); held at vcm
* or vss it would be switched in

* unit: (8.10+0.15)^2 um2 x 2 fF/um2 = 136.1 fF, the LSB
* fixed part: 24 units = 3.27 pF (four 22.53 um plates before, 4.115 pF):
* the drawn pair adds about 0.8 pF of wiring to each top plate (extracted:
* the top-plate tracks, the bot shields between them, the switched-out
* bits' bottom-plate wiring), six units' worth, taken out of the fixed
* part so that the codes stay inside the array with the layout (slow 5,
* tt 15, fast 30 at 27 C; 31 at the crossing of ss with low passives);
* separate instances so each unit mismatches on its own
* three fixed units of each capacitor return to vdd, not bot: A and B
* carry more capacitance to vss than to vdd (the Z port's nfet cascode,
* the Y port's wiring, the switched-out bits' bottom plates, Cw_a and
* Cw_b), 353 and 307 fF more, extracted, slow, code 3 (measure/node_caps),
* about three units (408 fF, 0.46 pF at slow's high MIM). A part to vdd
* equal to the part to vss acts on a supply ripple as capacitance
* returned to vcm while vcm sits at vdd/2, as the buffer's split load
* does. Measured with them: A 619 fF to vdd / 470 to vss, B 655 / 447,
* past balance by about a unit; two units balance (450 / 470, 486 / 447)
* but read 1.6 dB less psrr at slow, four read 1.3 dB more
* (doc/psrr_ranking.md, failure note 68). For the signal vdd is ground as
* bot is, so C1, C2 and their ratio are unchanged: a MIM to vdd beside
* the pair instead added to C1 and C2 and moved slow's code to 0

* inverted trim pins for the tie switches' nfets, one inverter a bit for
* both caps; static pins, so minimum devices
XIN0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* weight switches as before: nfet_01v8_lvt, L=0.35 (least Ron*W, the
* reverse short-channel effect at 0.15), two 4 um fingers a unit, so the
* Ron*Cu zero is 190 MHz at slow with bot at 0.9 V, the same for every bit
* tie switches: an nfet (gate tkb) and a pfet (gate tk) of one finger
* each, a transmission gate: the nfet alone, its source near vcm and its
* body at vss, is in weak inversion at slow (1.62 V, -20 C) with the
* plate at vcm + 0.2 V and left the MSB's plate 0.1 V from a 1 us after
* it let go; with the pfet beside it, both 4 um wide for bit 4, 2 um for
* bit 3 and 1 um below (the width follows the plate), the MSB's plate is
* within 1 mV after 0.5 us there. Break before make on each edge: the
* pfet lets go once tk rises past vcm - |Vtp|, the nfet once tkb falls
* past the plate + Vtn, before the weight switch closes at vcm + Vtn
* (benches/cap_pair_tie.sp). Their junctions on a and b are the
* smallest the kit draws for each width.

* ---- C1, top plates on a
* fixed part, 24 units; the last three with their bottom plates on vdd
XCaF_0 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_1 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_2 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_3 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_4 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_5 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_6 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_7 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_8 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_9 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_10 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_11 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_12 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_13 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_14 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_15 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_16 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_17 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_18 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_19 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_20 a bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_21 a vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_22 a vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCaF_23 a vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
* bit 0, 1 unit
XCa0_0 a na0 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSa0 na0 t0 bot vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XTa0 na0 t0b a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa0 na0 t0 a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 2 units
XCa1_0 a na1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa1_1 a na1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSa1 na1 t1 bot vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XTa1 na1 t1b a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa1 na1 t1 a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2, 4 units
XCa2_0 a na2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa2_1 a na2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa2_2 a na2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa2_3 a na2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSa2 na2 t2 bot vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.35 nf=8
+ ad=4.64 as=5.80 pd=34.32 ps=42.90
XTa2 na2 t2b a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa2 na2 t2 a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3, 8 units
XCa3_0 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_1 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_2 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_3 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_4 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_5 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_6 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa3_7 a na3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSa3 na3 t3 bot vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.35 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XTa3 na3 t3b a vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa3 na3 t3 a vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 units
XCa4_0 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_1 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_2 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_3 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_4 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_5 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_6 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_7 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_8 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_9 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_10 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_11 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_12 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_13 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_14 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCa4_15 a na4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSa4 na4 t4 bot vss sky130_fd_pr__nfet_01v8_lvt W=128 L=0.35 nf=32
+ ad=18.56 as=19.72 pd=137.28 ps=145.86
XTa4 na4 t4b a vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa4 na4 t4 a vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- C2, top plates on b
* fixed part, 24 units; the last three with their bottom plates on vdd
XCbF_0 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_1 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_2 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_3 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_4 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_5 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_6 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_7 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_8 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_9 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_10 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_11 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_12 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_13 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_14 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_15 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_16 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_17 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_18 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_19 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_20 b bot sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_21 b vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_22 b vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCbF_23 b vdd sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
* bit 0, 1 unit
XCb0_0 b nb0 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSb0 nb0 t0 bot vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XTb0 nb0 t0b b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0 nb0 t0 b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 2 units
XCb1_0 b nb1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb1_1 b nb1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSb1 nb1 t1 bot vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XTb1 nb1 t1b b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1 nb1 t1 b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2, 4 units
XCb2_0 b nb2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb2_1 b nb2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb2_2 b nb2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb2_3 b nb2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSb2 nb2 t2 bot vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.35 nf=8
+ ad=4.64 as=5.80 pd=34.32 ps=42.90
XTb2 nb2 t2b b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb2 nb2 t2 b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3, 8 units
XCb3_0 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_1 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_2 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_3 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_4 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_5 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_6 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb3_7 b nb3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSb3 nb3 t3 bot vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.35 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XTb3 nb3 t3b b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb3 nb3 t3 b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 units
XCb4_0 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_1 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_2 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_3 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_4 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_5 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_6 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_7 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_8 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_9 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_10 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_11 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_12 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_13 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_14 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XCb4_15 b nb4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XSb4 nb4 t4 bot vss sky130_fd_pr__nfet_01v8_lvt W=128 L=0.35 nf=32
+ ad=18.56 as=19.72 pd=137.28 ps=145.86
XTb4 nb4 t4b b vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb4 nb4 t4 b vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cap_pair
