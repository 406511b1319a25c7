# Start-up pull-up had no model

**Seen.** ngspice found no model for the start-up pull-up pfet at L=40.

**Cause.** The kit's pfet models end at L=20.

**Fix.** Two W=0.42 L=20 pfets in series, which leaves 0.27 uA of keep-alive current.
