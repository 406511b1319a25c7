ccii follower: Y-to-X gain and X offset of one conveyor
.include circuit/bias.spice

* bias cell; unused sinks to vdd
Vdd vdd 0 {vdd}
Xbias ib1 ib2 ib3 ibuf vls vdd 0 bias
Vib2 ib2 vdd 0
Vib3 ib3 vdd 0
Vibuf ibuf vdd 0

* Y from vdd/2 through the filter's 1 kOhm source
Vs sp 0 {vdd/2}
Rsrc sp y 1k
Xdut y x z ib1 vls d9 vdd 0 ccii
* X: R2 to signal ground and the d9 compensation
Vh half 0 {vdd/2}
Rx x half 40k
XRz d9 cz 0 sky130_fd_pr__res_high_po w=0.35 l=2
XCc cz 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* Z held at signal ground
Vz z half 0

.control
op
let x_offset_mv = 1000 * (v(x) - v(sp))
echo "x_offset_mv = $&x_offset_mv"
let h = v(half)
let lo = h - 0.1
let hi = h + 0.1
set lo = "$&lo"
set hi = "$&hi"
dc vs $lo $hi 10m
let vx = v(x)
let vin = v(sp)
let n = length(vx) - 1
let gain_yx = (vx[n] - vx[0]) / (vin[n] - vin[0])
echo "gain_yx = $&gain_yx"
.endc
.end
