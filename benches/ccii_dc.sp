aaf conveyor headroom windows, input swept at DC
.include circuit/aaf.spice

* at DC every conveyor's Y and X follow the input
Vdd vdd 0 {vdd}
Vin in 0 0.9
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 0
Et2 t2 0 vdd 0 1
Et3 t3 0 vdd 0 1
Et4 t4 0 vdd 0 0
Xdut in out vcm_adc vcm t0 t1 t2 t3 t4 vdd 0 aaf

.control
* input at vcm: follower offset
op
let vcm0 = v(vcm)
set vcm0 = $&vcm0
alter vin dc = $vcm0
op
let x_offset_mv = 1000 * (v(out) - v(in))
let supply = v(vdd)
set supply = $&supply
let lo_wide = $vcm0 - 0.23
let hi_wide = $vcm0 + 0.23
let lo_swing = $vcm0 - 0.2
let hi_swing = $vcm0 + 0.2
set lo_wide = "$&lo_wide"
set hi_wide = "$&hi_wide"
set lo_swing = "$&lo_swing"
set hi_swing = "$&hi_swing"
echo "x_offset_mv = $&x_offset_mv"

* windows over the swing plus 3 sigma of offset
dc vin $lo_wide $hi_wide 5m
let g1 = vecmax(v(xdut.xc1.g))
let g2 = vecmax(v(xdut.xc2.g))
let g3 = vecmax(v(xdut.xc3.g))
let g12 = (g1 + g2 + abs(g1 - g2)) / 2
let g_top = (g12 + g3 + abs(g12 - g3)) / 2
let g_margin_mv = 1000 * ($supply - 0.18 - g_top)
let l1 = vecmin(v(xdut.d9_1) - v(xdut.x1))
let l2 = vecmin(v(xdut.d9_2) - v(xdut.x2))
let l3 = vecmin(v(xdut.d9_3) - v(xdut.x3))
let l12 = (l1 + l2 - abs(l1 - l2)) / 2
let room_low = (l12 + l3 - abs(l12 - l3)) / 2 - 0.1
let h1 = vecmax(v(xdut.d9_1))
let h2 = vecmax(v(xdut.d9_2))
let h3 = vecmax(v(xdut.d9_3))
let h12 = (h1 + h2 + abs(h1 - h2)) / 2
let room_high = $supply - 0.15 - (h12 + h3 + abs(h12 - h3)) / 2
let d9_margin_mv = 1000 * (room_low + room_high - abs(room_low - room_high)) / 2
echo "g_margin_mv = $&g_margin_mv"
echo "d9_margin_mv = $&d9_margin_mv"

* Y-port current of the first conveyor over the swing
dc vin $lo_swing $hi_swing 5m
let iy = -i(vin)
let iy_change_na = 1e9 * (vecmax(iy) - vecmin(iy))
echo "iy_change_na = $&iy_change_na"
.endc
.end
