# Supply rejection keeps rising past the capacitance balance, so the balance is not what sets it

**Seen.** With three of each capacitor's fixed units on vdd inside the pair, `python3 -m measure.node_caps build/psrr_cap_slow/spec/psrr/slow_temp_105` reads A at 619 fF to vdd and 470 fF to vss, B at 655 and 447 (slow, code 3): about a unit past balance. Two units balance them (A 450 / 470, B 486 / 447) but read 25.9 / 24.5 dB at 1 / 9.9 MHz at slow against 27.5 / 25.2 dB with three; four read 28.8 / 26.0, six 29.0 / 27.7, and the same order holds at tt and fast (the supply-rejection ranking, "Capacitance at the loop nodes", runs `build/psrr_nN_CORNER` with only the layout script's list of sites changed; the bias from its schematic). At six units the -20 C runs show a null at 1 MHz, 47.5 dB at slow and 52.2 dB at tt, while slow 105 C stays near 29 dB.

**Cause.** The capacitance to vdd does two things: it returns A's and B's capacitance to `vcm` for a ripple while `vcm` sits at vdd/2, which is the balance, and past balance it injects a ripple current of its own into A and B. That current cancels part of another path, the bias lines' ripple through the conveyors' Z copies (largest at slow 105 C) and `vcm`'s lag behind vdd/2 at 9.9 MHz (failure note 63). A cancellation of a current set by a transconductance with one set by a capacitance holds at one frequency and temperature, which is why the null sits at -20 C only.

**Fix.** Three units are kept. Two balance the capacitance but read 1.6 to 2.2 dB less at every corner; four and six gain more only by a deeper cancellation whose depth moves with temperature. Three sit about a unit past balance, so part of their gain over two is that same cancellation; it is kept because it holds at every corner and at both temperatures. The rest of the rejection is to be taken at its causes, the bias lines' ripple (design review F6) and `vcm`'s distance from vdd/2 (failure note 63), after which the count should be read again with `python3 -m measure.node_caps`.
