# Filters on the sinks' gates held start-up beyond 4 us

**Seen.** A low-pass between the multiplier and the sinks (n1 to the sinks' gates through 371 kOhm into 2.4 pF) held the filter's start-up at slow, 105 C to 4.9 us, n1 itself creeping from 0.724 to 0.755 V over 5 us (`signoff sim` of a copy of `benches/startup.sp` with more nodes saved, schematic). A bypass switch driven by ib3's start-up assist was on for only 0.1 to 0.2 us. Later, with the filter on the separate reference: an RC on MPQ's gate against vdd took 6.7 to 7.5 us; a charge helper (eight units into n1s, switched by the comparator) gave a second operating point in which the helper stays half on and ib3 reads 8.25 uA; a 4 pF pfet gate from p to vdd, which halves p's ripple, took start-up to 5.1 to 5.7 us (2 pF: 4.6 to 5.0 us).

**Cause.** The filter's time constant (about 1 us) sits in series with the multiplier's own settling, and any capacitance on p or n1 slows the multiplier's loop itself. The helper fed the node that its comparator watches, so a partly-on helper could hold that node at the comparator's threshold.

**Fix.** A window: MNX and MNY, sink units with their cascodes, against MPX and MPY, 0.85 and 1.15 of MP1's current. Outside the window MBF or MBY shorts RF and MBV or MBVY shorts the cascode gate's RG, so the filters follow the multiplier, overshoot included, and take only the last 15 %. The switches carry no DC, so the window sets no current and there is one operating point. MPQ is four units, which charges MCF (16 pF) in about 1.5 us. Nothing is added on p or n1. Start-up at slow: 3.05 us at -20 C and 3.35 us at 105 C on the schematic. Drawn, with the window at 0.85 and 1.15 and RF at 100 um, the ramp from the zero state took 4.18 us at fast, 105 C: n1f is let go inside the window while the multiplier's own overshoot is still decaying, and RF into MCF (about 2 us there) takes the rest; a window at 0.9 and 1.1 gave 4.25 us. RF is therefore 75 um (3.66 us at fast, 105 C), at the cost of the ripple in note 61.
