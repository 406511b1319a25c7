# The model sweeps ran past their 30-minute limit

**Seen.** `make sweeps` stopped at its 30-minute limit when it ran beside the whole sign-off on the version before half the impedance level (design review, finding F2). Alone on this version, with the three corners side by side (`signoff sim signoff/aaf.toml model_sweeps -j 3`), the slow corner took 65 s for the transistor filter's ac sweeps, 4 s for the block bench, 7 s for the model filter's 32 codes and 478 s for the 42 us step transient; its 510 us held record had not ended when the run was stopped after 17 minutes.

**Cause.** The transients run at reltol 1e-5, which the step's 0.2 mV settling band needs: ngspice takes steps of about 0.14 ns, some 4,800 time points a microsecond at about 2.5 ms each, 70 % of it the devices' loading (the bias, buffer, trim switches and sampler stay transistors). At that rate the held record of 5000 samples after 10 us would have taken about 95 minutes. The transistor filter's ac deck also ran all 32 codes at the run temperature, which the sweeps never read.

**Fix.** The work is cut by counts, with the same accuracy: the trim search at 27 C alone; the four steps 4 us apart instead of 10 (the held samples settle within 0.84 us and lie within 5 uV of their final value from 1.5 us on, slow, -20 C); a held record of 400 samples, four periods of the tone as the transistor filter's transient bench reads, since the model has no noise and its settled record repeats every 100 samples (the bench prints by how much: 3 to 5 uV); KLU for the transients, which gives the same held samples within 5 uV and takes a sixth less time. `make sweeps` then takes 643 s (634 s in a first run of the same code): the corners' sweeps end after 10 min 7 s (tt), 9 min 24 s (slow) and 10 min 32 s (fast); at slow the trim search takes 35 s, the block bench 3 s, the codes 8 s, the steps 169 s and the held record 349 s. The settling times are those of the longer steps, 840 ns at slow as before the cut; the records are in doc/records/.

**Status.** Met: it ends within about a third of its limit. It was not timed beside the whole sign-off. reltol 1e-4 would halve the time points but moves the held samples after a step by up to 80 uV (tt), so it was not taken.
