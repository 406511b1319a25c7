# ib3 and ib4 still carry 0.06 of their current per volt at -20 C

**Seen.** With the sinks on a filtered, cascoded copy of the multiplier's current (notes 58 to 60), the drawn bias meets the ib1 and ib2 row (0.032 to 0.050 per volt at 1 MHz) but not ib3 and ib4: 0.072 at slow, -20 C, 0.066 and 0.067 at tt and fast, -20 C, 0.050 at slow, 105 C and 0.047 at tt and fast, 105 C, against 0.05 (`signoff run signoff/bias.toml -j 2`). With RF at 100 um instead of 75 um it read 0.063 at slow, -20 C and met the row at 105 C, but start-up then took 4.25 us at fast, 105 C (note 60).

**Cause.** p's wiring, as in note 44. At slow, -20 C (RF at 100 um), MP2's VSG follows 1 V of supply ripple by -28.5 dB at 1 MHz drawn and by -40.3 dB with every wiring capacitor taken out of the extraction; with only p's capacitors taken out, -38.8 dB and ib3 0.036. MPQ and MPC copy that ripple at gm/Id near 16: n1s moves -28 dB and vcn -18 dB. After the filters, n1f moves -46 dB (about 0.05 of a sink's current) and vcnf -34 dB, which the sinks' drains follow (-30 dB) and turn into current at about 1.4 per volt in triode; the two add to the 0.063 read then. The cell's p carries about 100 fF to nets that do not follow vdd.

**Tried.** A pfet gate from p to vdd: 2 pF gave 0.052 and 4 pF 0.046 on the extraction, but start-up took 4.6 to 5.7 us at slow (note 60). An RC on MPQ's and MPC's gate against vdd (a 280 kOhm nfet held on by vdd into 4 pF of pfet gate): 0.044 drawn with MCF at 16 pF, but the filter's lag held start-up to 7 to 8 us, and with MPC behind it vcn did not come up at all until pq had. MN1 and MN2 drawn under the pfets instead of in the sink array: p kept about 60 fF to such nets and ib3 read 0.065 to 0.068.

**Status.** Open, and listed in signoff/pending. What is left to try: a p whose channel tracks do not span the sink array (MN2 beside the pfets, with MN1 moved out of the sink array, which the sinks no longer need), p's tracks shielded by vdd, or a faster multiplier so that a bootstrap capacitor on p fits the start-up time.
