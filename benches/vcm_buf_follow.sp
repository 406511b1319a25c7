vcm_buf follower: vcm's error from vdd/2, the buffer alone on its filter load
.include circuit/vcm_buf.spice

* supply; the bias cell's 5 uA sink on ib (ibuf)
Vdd vdd 0 {vdd}
Ib ib 0 5u
* follower wire out -> inn as in the top cell
Xdut vmid vcm vcm ib vdd 0 vcm_buf
* real load: C1 and C2 (about 6.3 pF each at code 13) to the conveyors'
* nodes A and B, held at vdd/2 here; Risv and the ADC's 2 pF on vcm_adc
Vh half 0 {vdd/2}
Cc1 vcm half 6.3p
Cc2 vcm half 6.3p
Rsv vcm vcm_adc 6.4k
Cadc vcm_adc 0 2p

.control
op
let vcm_error_mv = 1000 * (v(vcm) - v(vdd) / 2)
let tap_error_mv = 1000 * (v(vmid) - v(vdd) / 2)
let buffer_offset_mv = 1000 * (v(vcm) - v(vmid))
let supply_ua = -1e6 * i(vdd)
echo "vcm_error_mv = $&vcm_error_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
