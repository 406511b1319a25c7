# Sampled gain at slow with the matched vcm line

**Seen.** With the ADC's reference taken through `vcm_adc` and Riso at 6.6 kOhm, the held passband gain at 100 kHz read -0.303 / -0.485 dB at slow, -0.056 / -0.213 dB at tt and +0.115 / +0.006 dB at fast (-20 / 105 C). Before, with the reference sampled straight from `vcm`, it read -0.263 / -0.448, -0.029 / -0.184 and +0.122 / +0.012 dB. The row's margin at slow, 105 C fell from 52 to 15 mdB (`signoff sim signoff/aaf.toml transient --corner slow|tt|fast -j 2`, extracted conveyor).

**Cause.** The shift is largest where the sampler's RC is slowest (slow, res and cap high). The likely path is the sampler's kick, which returns through C1 and C2 into `vcm`. Sampled straight from `vcm`, part of that disturbance was common to both held values. Through 6.6 kOhm and 2 pF it no longer is. This was inferred from the corners and was not traced node by node.

**Fix.** Riso and the matched resistor are both 6.4 kOhm (w=0.69, l=12.30), which moves every held gain up and centres the spread in the row again. The gain now reads -0.249 / -0.426 dB at slow, -0.013 / -0.165 dB at tt and +0.145 / +0.041 dB at fast, a margin of 74 mdB at slow and 55 mdB at fast. Held THD is -45.3 dBc at slow, -20 C, and supply rejection at 9.9 MHz drops by 0.2 dB to 16.3 dB at slow, 105 C (`signoff sim signoff/aaf.toml transient|psrr --corner slow|tt|fast -j 2`, extracted conveyor).
