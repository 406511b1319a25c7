* Trimmed capacitor array, 4.12 pF fixed + 5-bit binary, LSB 136 fF
.subckt cap_array top bot t0 t1 t2 t3 t4 vss
* trim pin at vdd = weight in

* fixed part, 4 x 1.029 pF, centred so slow trims at code 3 and
* fast at 26 (tt 12) with the schematic conveyors at A and B
* (22.53+0.15)^2 um2 x 2 fF/um2 = 1.029 pF
XCF0 top bot sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53
XCF1 top bot sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53
XCF2 top bot sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53
XCF3 top bot sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53

* unit cap 136 fF, range for slow to fast with three codes spare
* (8.10+0.15)^2 um2 x 2 fF/um2
* switches: two 4 um fingers per unit cap
* L=0.35: least Ron*W, reverse short-channel at 0.15
* 4 um finger: Ron*Cu zero 190 MHz, slow, bot 0.9 V
* drain (weight side) on inner strips, 0.29 um each

* bit 0, 1 unit
XC0_0 top b0 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XS0 b0 t0 bot vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* bit 1, 2 units
XC1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XS1 b1 t1 bot vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* bit 2, 4 units
XC2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XS2 b2 t2 bot vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.35 nf=8
+ ad=4.64 as=5.80 pd=34.32 ps=42.90

* bit 3, 8 units
XC3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC3_7 top b3 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XS3 b3 t3 bot vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.35 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22

* bit 4, 16 units
XC4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_5 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_6 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_7 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_8 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_9 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XS4 b4 t4 bot vss sky130_fd_pr__nfet_01v8_lvt W=128 L=0.35 nf=32
+ ad=18.56 as=19.72 pd=137.28 ps=145.86

.ends cap_array
