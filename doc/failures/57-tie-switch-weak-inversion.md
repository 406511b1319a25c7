# The nfet tie switch let a switched-out plate float at slow

**Seen.** On the schematic pair alone, in a deck of the form that `benches/cap_pair_tie.sp` now has (slow, 1.62 V, -20 C, `a` held at vcm + 0.2 V = 1.01 V, `bot` at vcm, t4 switched on for 100 ns and off again), C1's MSB plate came back from vcm towards `a` only slowly once its weight switch let go: 0.15 V short of `a` after 0.2 us, 0.10 V after 1 us, 50 mV after 5 us. At tt the same plate was within 10 mV after about 0.4 us.

**Cause.** The tie switch was one nfet_01v8_lvt, 1 um wide, with its source near vcm and its body at vss: with the gate at 1.62 V and the plate at 1.0 V it has about 0.6 V of gate drive against a threshold raised by 1 V of source-body bias, so it is in weak inversion. A plate that is held off `a` carries charge onto A when it does settle, over microseconds, and the tie is only a tie while the signal is low.

**Fix.** A transmission gate: a pfet_01v8 beside each nfet, gated by the trim pin itself, which conducts where the nfet does not; and the width follows the plate, 4 um for bit 4, 2 um for bit 3, 1 um below. The MSB's plate is then within 8.2 mV of `a` 0.3 us after the pin falls and 0.57 mV after 0.5 us at slow, and within 0.1 uV at tt and fast (`signoff sim signoff/cap_pair.toml tie`, extracted cell). Both still let go before the weight switch closes on either edge (the pfet once the pin rises past vcm - |Vtp|, the nfet once the inverted pin falls past the plate + Vtn; the weight switch closes only above vcm + Vtn).
