# Servo OTA input pair in triode

**Seen.** The first servo OTA had its input pair in triode.

**Cause.** Its pfet loads (W=2 L=2) needed Vsg near 1.3 V, which pulled the drains below the sources of an nfet pair whose inputs sit near 1.38 V.

**Fix.** Wide L=1 loads, long W=1 L=4 input devices and a symmetric OTA, so `vls` can swing down to about 0.1 V.
