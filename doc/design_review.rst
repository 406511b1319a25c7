Design review
=============

The plan of the filter was reviewed twice before and during the first cut, by
reading the requirement and the plan and working concrete cases through them,
and once more on the landed first cut. The first review found D1 to D9, the
second R1 to R3, the review of the first cut C1 to C11, the review of the
brief as built E1 to E12, and the review after half the impedance level F1
to F8; G1 was found on the signed-off filter. Each finding is shown
closed by the run named beside it, or stays on the pending list
(``signoff/pending``) with its figure. In the first two tables the figures are
the first cut's, from ``signoff run signoff/aaf.toml`` on the schematic with
estimated wire loads, unless the row names another command. The third table
gives the present design's figures, with the conveyor extracted from its
layout in all three instances, and supersedes the first two where a figure
moved.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - D1
     - d9 on a stack of VGS tied to vss leaves M9 out of saturation at tt and fast.
     - Serious
     - A res_high_po level shift carrying a current from ``vls``; a servo in
       ``bias`` holds a replica node at 10/13 of vdd. The pfets at d9 and in the
       sink reference see the same Vsd, so source and sink match.
     - ``ccii_dc`` ``d9_margin_mv`` 66.4 mV at worst (slow, 105 C). Closed.
   * - D2
     - A kit T-gate sampler does not conduct at the top of the swing at slow.
     - Serious
     - Bench sampler is a bootstrapped nfet_01v8.
     - ``sampler`` ``thd_dbc`` -92.6 dBc at slow, ideal source. Closed.
   * - D3
     - Resetting 2 pF to the filter's vcm kicks the whole filter.
     - Serious
     - The sampler resets to the ADC's own vdd/2; stability runs in track and
       in hold. The kick that is left reaches X3 through 5.5 kOhm.
     - ``transient`` ``thd_dbc`` -45.5 dBc at worst (slow, -20 C) beside
       ``thd_out_dbc``; buffer margin 70.8 deg at worst over both phases. Closed.
   * - D4
     - CCII3's current pushes g above vdd - 0.18 V at slow.
     - Serious
     - One cell sized for CCII3; M9 wide, in weak inversion; M7 and the Y
       sink at ib/4 with M9 twice as wide.
     - ``ccii_dc`` ``g_margin_mv`` -73.8 mV at slow, -20 C. Open, listed.
       THD at slow is met (-45.5 dBc).
   * - D5
     - f0 as the -3 dB point, and lags counted per conveyor.
     - Serious
     - f0 is the natural frequency of the fitted pole pair (see R2);
       ``f3db_mhz`` and ``q`` are printed.
     - ``ac`` peaking 0.20 dB at worst (slow, -20 C, Q 0.77). Closed.
   * - D6
     - The trim had no range left at slow.
     - Serious
     - Five bits, LSB 61.6 fF, C_fix 2.17 pF, centred on the measured codes.
     - ``ac`` ``code`` 3 (slow), 13 (tt), 29 (fast), two or more from either
       end. Closed.
   * - D7
     - The offset budget left out CCII2's Y current.
     - Serious
     - Budget split three ways; devices ranked by their own share; the
       Z-path pairs M10 and M11 of each conveyor degenerated, the level-shift
       current a quarter of the first cut's.
     - ``mc`` ``offset_mv`` 3 sigma -17.0 mV (``signoff sim signoff/aaf.toml
       mc --corner slow -j 2``); ranking in the offset ranking page. Closed.
   * - D8
     - Start-up could pass with a dead bias, and its fault go uncaught.
     - Serious
     - Settling judged against the design's own operating point; worst of a
       plain ramp and one from the multiplier's zero state.
     - ``startup`` ``settle_us`` 3.87 us at worst; the ``no_startup`` fault
       fails the row at every corner. Closed.
   * - D9
     - A supply split sized at slow but judged at tt.
     - Serious
     - Budget split with margin; per-block currents printed.
     - ``idle`` ``idd_ua`` 351.8 uA at tt (bias 38.9, buffer 87.4, CCII1 62.2,
       CCII2 62.2, CCII3 101.2). Closed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - Supply noise reaches the ADC through vcm while the figures subtract
       vcm; the buffer has no bandwidth budget and no bench loads vcm with the
       ADC.
     - Serious
     - The ADC model samples ``vcm`` on a matching 2 pF capacitor in every
       bench, and every figure is taken from the difference of the two held
       (or tracking) capacitors. Supply rejection is read there at 1 MHz and
       at 9.9 MHz.
     - ``psrr`` ``psrr_db`` 5.7 dB and ``psrr_10m_db`` 2.8 dB at worst (slow,
       -20 C). The case held. Both are stretch rows, open and listed.
   * - R2
     - X-port capacitance adds zeros, so the -90 degree crossing is not f0.
     - Serious
     - f0 is the lowest complex pole pair of three zeros over four poles
       fitted from 1 kHz to 5 MHz (G1); the trim search and every f0
       figure use it. The crossing is printed beside it as ``f90_mhz``.
     - At tt the crossing is 1.52 MHz where the fitted pole frequency is
       2.00 MHz: the case held, with the conveyors' lag, not the zeros,
       dominating. ``tests/test_measure.py`` checks the fit on a biquad with
       zeros at 13 and 27 MHz. Closed.
   * - R3
     - The level-shift servo's loop has no stability check.
     - Serious
     - The stability bench breaks the servo at its OTA input with ``vls``
       loaded by all three conveyors, in both sampler phases, at every
       corner and both temperatures; ``settle_us`` includes ``vls``.
     - ``stability`` ``pm_servo_deg`` 71.1 deg at worst (fast, -20 C),
       against the project's own 55 deg row. Closed.

Review of the first cut
-----------------------

Figures in this table are from ``signoff sim signoff/aaf.toml BENCH --corner
CORNER -j 2`` at tt, slow and fast, each at -20 and 105 C, with the conveyor
extracted from its layout (capacitance only), unless the row says otherwise.
C7 and C8 belong to the supply-rejection work and C11 to the conveyor's
model; their figures are from the same commands after that work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - C1
     - Offset 3 sigma 45.9 mV against 25 mV, from CCII1's copied currents.
     - Serious
     - Devices ranked by their own share (``make offset-rank``, offset
       ranking page): M11/M11Z and M10/M10Z held 92 % of the variance. M10
       and M10Z degenerated by 5 kOhm with lvt cascodes, M12 and the replica
       M10R to match; M11, M11Z and M17 at 2.25 times the area with 15 kOhm;
       level-shift sinks W=8 L=16.
     - ``mc`` (``-j 6``, 100 samples, slow): ``offset_mv`` 3 sigma -16.5 mV,
       yield 1.00. Closed.
   * - C2
     - Output noise 738 uV against the 120 uV stretch row.
     - Stretch
     - Same devices as C1; ranked again after it (``make noise-rank``, noise
       ranking page).
     - ``noise`` 322 uVrms (tt, 105 C). Open, listed; no device holds more
       than 9 % of the noise power.
   * - C3
     - The conveyors' lag raised Q to 0.77 to 0.80 at every corner.
     - Serious
     - Per-instance d9 compensation through a cell port (0.29 pF with 8 kOhm
       on CCII1 and CCII2, 0.8 pF on CCII3), XCG 2.3 pF, faster class-AB
       diodes; each transfer's phase measured on the ``ccii_ac`` bench. The
       residual lag, about 0.13 rad over four transfers, is designed into R1
       (16.5 kOhm with R2 at 40 kOhm). Project row ``q`` 0.67 to 0.75.
     - ``ac`` ``q`` 0.705 (fast) to 0.730 (slow); 0.698 to 0.741 at the
       crossings (crossings page). Closed. ``ccii_ac`` alpha bandwidth 23.2 MHz
       at tt against its 60 MHz budget, listed.
   * - C4
     - Gate of M9 73.8 mV above its window at slow, -20 C.
     - Serious
     - M5/M9 density, length and M7's current tried (three attempts in the
       failure notes); the window closes only where M9's transit frequency
       falls to about 12 MHz and Q to 1.32.
     - ``ccii_dc`` ``g_margin_mv`` -73.2 mV (slow, -20 C). Open, listed with
       its attempts. Held THD is -45.1 dBc at worst (``transient``, slow,
       -20 C) against -40 dBc.
   * - C5
     - Stale pending rows for alpha, beta, gm9 and the Z balance.
     - Minor
     - Measured on the settled, extracted conveyor with ``ccii_ac``.
     - alpha 23.2 MHz, beta 0.976 to 0.979, Z balance -71 nA (CCII1, tt);
       gm9 is no longer probed in the drawn cell. Each row renewed or
       removed in ``signoff/pending``.
   * - C6
     - Follower-loop margin 48.7 deg at slow, -20 C, little left for layout.
     - Serious
     - RLS bypass XCB is a MIM; compensation per instance (C3).
     - ``stability`` ``pm_conveyor_deg`` 53.9 deg on the schematic before the layout and
       50.3 deg extracted at worst (fast, 105 C); 48.5 deg at the crossing
       ss with low passives. Closed.
   * - C9
     - The level-shift current alone exceeds the offset and noise budgets.
     - Serious
     - Level-shift resistors four times longer, so the servo sets about a
       quarter of the current (1.9 uA at tt), bypassed by a MIM.
     - The level-shift pairs fall out of the top shares of the offset
       ranking; ``mc`` as C1. Closed.
   * - C10
     - alpha and the follower margin cannot both hold with one 2.3 pF at d9.
     - Serious
     - d9 is a cell port with its compensation in the top cell; MIM bypass on
       RLS; M10/M10Z matched by degeneration, not area.
     - ``stability`` as C6; ``ac`` ``q`` as C3. Closed, with alpha's
       bandwidth listed.
   * - C7
     - The supply ripple comes through the servo's reference, not through
       ``vcm``; near 9.9 MHz ``out`` passes Riso and 2 pF while the ADC's
       ``vcm`` does not.
     - Stretch
     - The servo's 10/13 tap is filtered to vss by 2.8 pF (265 kHz), sized
       for the start-up time instead of precharged; a fixed bias-derived
       level was ruled out, since the d9 windows at both supplies leave it
       1.371 ... 1.375 V. The ADC's reference line ``vcm_adc`` is ``vcm``
       through a resistor matched to Riso, a new port; both are 6.4 kOhm,
       which re-centres the sampled gain. Failure notes 25 to 28.
     - ``psrr`` of ``signoff run signoff/aaf.toml`` (slow, 105 C): 13.8 -> 21.9 dB at 1 MHz, 3.7 -> 16.3 dB at
       9.9 MHz; ripple at CCII1's d9 at 1 MHz -11.8 -> -22.1 dB;
       ``ccii_dc`` d9 window 53.4 mV unchanged; ``startup`` 4.81 us (slow,
       -20 C). Both stretch rows stay open, listed with their residue.
   * - C8
     - A quiet ``vcm`` would fail start-up and bring back the sampler's kick.
     - Withdrawn fix
     - ``vcm`` stays at vdd/2 at every frequency; no filter on the
       signal-ground divider. The 9.9 MHz path is closed at the ADC's side by
       the matched ``vcm_adc`` line instead (C7).
     - ``startup`` row met as C7; ``transient`` sampled gain with the
       matched line -0.426 ... +0.145 dB.
   * - C11
     - The planted faults named for the model could not fail their rows.
     - Serious
     - The model bench prints the fitted alpha of CCII1 and CCII2 (DC and
       pole) at each corner, with the project rows ``model_alpha_dc``
       (0.99 ... 1.01) and ``model_alpha_pole`` (60 MHz, the budget). The
       planted slip draws M10Z's source resistor 5 % long, so the Z copy of
       M10 carries less of its signal current; the "alpha forced to 1" fault
       left the pending list.
     - ``model`` bench of ``signoff run signoff/aaf.toml`` (``make test``):
       alpha DC 0.9973 (tt), 0.9973 (slow), 0.9972 (fast); ``f0_error_pct``
       +0.21, -0.72, +0.27 %. In the same run's fault check (the slip applied
       to a copy, the layout rebuilt) alpha DC reads 0.9798, 0.9797, 0.9798
       and the row fails, while ``f0_error_pct`` stays +0.20, -0.72,
       +0.27 %, as the finding foresaw. Closed; the pole row stays open
       (21.6 MHz at tt, 18.3 MHz at slow).

Review of the brief as built
----------------------------

Held on the landed version with the conveyor model and the datasheet. The
figures in this table are from the whole ``signoff run signoff/aaf.toml``
of the version that closes them (conveyor extracted, every other block
schematic), worst over tt, slow and fast at -20 and 105 C, unless the row
names another command. E4, E7 and E8 were closed or left open with the
drawing of the other blocks, and their figures are from runs with every
leaf extracted (the three conveyors, the bias, the buffer and the
capacitor pair). E12 belongs to the fourth-order cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - E1
     - The conveyors' current noise through R2 sets the output noise, six
       times the passive floor: 322.7 uV at tt, 105 C against the stretch
       row's 120 uV.
     - Stretch row
     - A noise budget in three parts (``make noise-budget``,
       doc/noise_budget.md), then half the impedance level (R2 20 kOhm,
       R1 7.9 kOhm, arrays doubled and re-centred) with less capacitance on
       d9 (lvt fb gates at L = 1, 1 pF XCB, a smaller d9 capacitor on
       CCII2) and a quieter Z path (more degeneration on M10 and M10Z, a
       degenerated level-shift sink). Six recorded attempts, failure notes
       29 to 31 and 38 to 41.
     - ``noise`` 154.7 uV at tt, 105 C and 160.8 uV at slow, 105 C. Open,
       listed as ``noise_stretch`` with the budget's parts: current into A
       and B 133 uV, followers 51 uV, passive floor 38 uV (schematic).
   * - E2
     - The supply path left after the filtered reference was not traced.
     - Stretch row
     - ``make psrr-rank`` (doc/psrr_ranking.md) moves each block's and
       each device's vdd connection, body included, onto a quiet supply in
       a copy. The filter passes the half-supply ripple that ``vcm``
       carries by design at about -19 dB, and the bias and each conveyor
       bring nearly the whole ripple and cancel. The buffer's load is split
       to vdd and vss; a bias-line capacitor that reached 24.6 dB at
       9.9 MHz was taken out again for start-up. Notes 32 to 34.
     - ``psrr`` 22.7 dB at 1 MHz and 16.5 dB at 9.9 MHz (slow, 105 C),
       against 21.9 and 16.3 dB before. Open, listed.
   * - E3
     - THD at slow, -20 C, -45.3 dBc, was put on CCII1's follower at its g
       window.
     - Moderate
     - Traced on development decks (note 35): X1 carries a third of the
       held second harmonic, and the sampler's kick, which reaches node B
       through M9's gate capacitance and XCG, the rest. The g window is
       M9's own VGS; dynamic-threshold followers closed it only at -20 C,
       and native followers are outside the specification's device list.
       Half the impedance level doubles the capacitance at B, which halves
       the kick there.
     - ``transient`` -46.4 dBc at slow, -20 C (row -40 dBc; plan -50).
       ``ccii_dc`` g window -82.5 mV there: open, listed with its attempts.
   * - E4
     - Start-up kept 4 % of its limit: 4.81 us at slow, -20 C against
       5 us, 5.31 us at the crossing ff with res and cap high, from the
       gate charge on each conveyor's ``ib`` line.
     - Moderate
     - An assist in the bias on each ``ib`` line and on ``vls``: a copy
       pfet (1/8 of MB0 on each ``ib`` line, two fingers of MPR on ``vls``)
       against a weak sink on n1, an inverter and a pull-down nfet that
       pulls the line while its copy carries less than its sink and turns
       off once bias is up. The ``ib`` lines keep their gate area (F6).
       Failure note 43 (the first copies stayed half on at fast, 105 C).
     - ``signoff sim signoff/aaf.toml startup --corner C -j 2``: 3.11 /
       3.21 us at tt, 3.58 / 3.71 us at slow, 2.66 / 2.76 us at fast
       (-20 / 105 C); ``signoff sim benches/crossings.toml startup
       --corner X -j 2``: 3.03 / 3.16 us (ss_cold), 2.66 / 2.76 us
       (ff_hot_low), 2.54 / 2.68 us (ss_rc_low), 3.73 / 3.70 us
       (ff_rc_high), against the goal of 4 us. The CI job's
       ``signoff run signoff/aaf.toml`` (commit eb62ee3) reads the same
       corner figures, and its ``no_startup`` fault (MS3 cut from the
       schematic and the layout) still fails the row. Closed.
   * - E5
     - The datasheet's held spectrum was the model's.
     - Minor
     - ``make plots`` draws the transistor filter's held samples where the
       THD row reads its worst, from the sign-off run's transient, and
       checks the THD against the run's values; the model's spectrum is
       drawn apart as model_held_spectrum.png.
     - doc/plots/held_spectrum.png and its caption. Closed.
   * - E6
     - The transient, noise and supply-rejection benches ran at code 13.
     - Moderate
     - Each runs through ``measure/trimmed.py``: a trim search at 27 C,
       then its deck at that code, which it prints.
     - ``transient``, ``noise``, ``psrr`` and ``stopband`` print
       ``code``: 3, 13 and 28 at slow, tt and fast, as ``ac``. Closed.
   * - E7
     - Two pending rows could not be reproduced: ``vcm_buf_kick`` quoted
       52.5 ns from a bench that no longer existed.
     - Minor
     - ``benches/vcm_kick.sp`` puts 0.4 pC (200 uA for 2 ns) into ``vcm``
       at a track start; ``measure/post_kick.py`` takes the time until
       ``vcm`` stays within 0.1 % of the undisturbed run, the worse sign;
       ``make kick`` runs it at every corner, and the project row
       ``vcm_buf_kick`` (50 ns) judges it. Three attempts at 50 ns
       (failure notes 48 to 50) were not kept.
     - ``signoff sim signoff/aaf.toml kick --corner slow -j 2``: 79.2 /
       75.0 ns (-20 / 105 C); the CI job's ``signoff run`` (commit
       eb62ee3): 59.3 / 57.1 ns at tt, 46.6 / 44.7 ns at fast. The row
       stays open on the pending list with those figures and their
       command; every pending figure names a command.
   * - E8
     - A switched-out trim plate held at ``vcm`` or ``vss`` is switched
       in.
     - Serious
     - The capacitor pair ties a switched-out bit's bottom plate to its own
       top plate through a transmission gate; floating and tied were both
       run from the drawn cell (doc/trim_plates.md).
     - ``signoff sim signoff/aaf.toml trim_change --corner tt`` (runs
       with the bias and buffer from their schematics): 15 -> 16
       moves the held output 37.0 mV tied against 182.3 mV floating,
       settling 0.35 against 0.65 us; THD at slow, -20 C -46.31 dBc tied
       against -46.46 dBc floating; largest trim step 3.82 % tied against
       3.43 % floating (7 -> 8, tt). Tied kept. With every leaf extracted,
       the CI job's ``signoff run signoff/aaf.toml`` (commit eb62ee3)
       reads the ``trim_change`` row at 0.45 us at worst (slow) against
       2 us. Closed.
   * - E9
     - The class-AB peak current does not grow with the impedance level.
     - Serious
     - The level was taken to two, not four (the peak near f0 at slow,
       -20 C needs about 16 uA against about 23 uA available, estimated in
       doc/noise_budget.md from an operating point run by hand), and the
       ``stopband`` bench drives 400 mVpp at 8 MHz and at 1.6 MHz at slow,
       -20 C into the sampler, with the project row ``stopband_level`` on
       the held tone against the small-signal response (within 1 dB).
     - ``stopband`` level error 0.66 dB at 8 MHz and 0.13 dB at 1.6 MHz;
       the largest other held bin is 34.5 dB below the 1.6 MHz input tone.
       Met.
   * - E10
     - The noise plan left out the followers' own voltage noise.
     - Moderate
     - Its own part (b) in the budget, ranked by device.
     - ``make noise-budget`` (tt, 105 C, schematic): 51.2 uV against the
       plan's 60 uV. Met.
   * - E11
     - The X port passes the input to the output in the stopband.
     - Serious
     - Project rows ``alias_8_12`` (23 dB) and ``alias_18_22`` (30 dB) on
       the ac bench at the chosen code; CCII3 at 1.25 units of current with
       1.6 pF on its d9 for the upper band (note 41).
     - ``ac`` 25.0 dB over 8-12 MHz (slow, -20 C) and 30.7 dB over
       18-22 MHz (fast, -20 C). Met.

Review after half the impedance level
-------------------------------------

The findings F1 to F8 were held on the version after half the impedance
level. F8 was closed with the drawing of the capacitor pair (E8 above, the
tie of a switched-out bit's bottom plate). F1 to F7 are worked here, on the
version with every leaf drawn; each figure names its run. The psrr, start-up,
supply-current and offset figures are from ``signoff run signoff/aaf.toml -j
5`` on commit 505ac71 (every leaf extracted), worst of -20 and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - F1
     - Supply rejection no longer comes from R2: 22.7 dB at 1 MHz and
       16.5 dB at 9.9 MHz (slow, 105 C) after half the impedance level,
       20.9 and 15.7 dB with every leaf drawn.
     - Serious
     - The three paths, each read first (``benches/psrr.sp`` prints
       ``vcm``, its distance from vdd/2, ``vls``, each ``ib`` line's
       source-gate ripple and the reading from a ripple on ``vcm``
       alone; ``python3 -m measure.node_caps`` each loop node's
       capacitance to vdd and vss). A and B carried 353 and 307 fF more to
       vss than to vdd (slow, code 3): three of C1's and of C2's fixed
       units now return to vdd (failure notes 62, 68). The reference
       conveyor on ``vcm_adc`` lifted 9.9 MHz by 8 to 10 dB but took the
       18-22 MHz alias row to 29.6 dB at fast and the current to 455 uA,
       and was taken out (failure note 64). The bias sinks' ripple, F6.
       The ranking on the landed circuit (doc/psrr_ranking.md, "After the
       kept changes") names the buffer's M6 for 9.9 MHz.
     - ``psrr`` 25.1 dB at slow, 105 C (27.9 dB at tt, 31.1 dB at fast; 20.9 dB at slow before); ``psrr_near_nyquist`` 16.2 dB at slow, 105 C (18.0 dB at tt, 20.4 dB at fast; 15.7 dB before). Open
       (``psrr_stretch``, ``psrr_near_nyquist_stretch``), with the
       attempts of failure notes 58 to 64 and 68.
   * - F2
     - The model's records and sweeps were the previous version's.
     - Moderate
     - ``make sweeps`` reads the 27 C trim search only, steps 4 us apart
       and a held record of four tone periods (it repeats within 6 uV a
       period), with KLU (failure note 66); one ngspice thread a corner,
       the three side by side.
     - ``make sweeps`` on commit 505ac71 ran to its end in about 13 min
       beside a whole sign-off; doc/records, model/params and the model
       plots are from it; ``model_sweeps_records`` left the list. Closed.
   * - F3
     - The supply ranking page described a capacitor that was taken out.
     - Minor
     - ``make psrr-rank`` rerun on the landed circuit; "After the kept
       changes" rewritten from it.
     - ``make psrr-rank``: -40.2 / -17.9 dB at slow, 105 C and -37.2 /
       -19.4 dB at tt, 105 C, on the schematic. Closed.
   * - F4
     - Start-up kept 2.4 % of its limit, from the gate charge on each
       ``ib`` line.
     - Moderate
     - Assists on ib1, ib2, ib3 and ``vls`` that turn off once the bias is
       up (E4); the sinks' filters have a window that shorts them while
       the multiplier's copy is outside 0.9 to 1.1 of its final current.
     - ``startup`` 3.69 us at slow, 105 C, 3.47 us at tt, 3.67 us at fast (limit 5 us, the project's aim 4 us); the crossings 2.73 to 3.68 us (doc/crossings.md); the planted ``no_startup`` fault still fails
       the row. Met.
   * - F5
     - The fourth order does not fit 600 uA with a reference conveyor.
     - Serious
     - No reference conveyor is used (F1), so the second order draws
       348.4 uA at tt against the 350 uA that the plan allows without one;
       the fourth order's budget is its own cell's (aaf4, not built).
     - ``idle`` 348.4 uA at tt. Open for aaf4.
   * - F6
     - Cutting the ``ib`` lines' gate area for start-up makes their
       ripple worse; the sinks carried 0.2 to 0.6 of their current per
       volt of supply at 1 MHz (drawn).
     - Serious
     - The lines keep their gate area. The sinks copy a separate
       reference (MN1S, fed by MPQ) through a low-pass into 16 pF of lvt
       gate, and are cascoded from a filtered gate (failure notes 58 to
       60); ``benches/bias_sinks.sp`` prints each sink's ripple.
     - ``signoff run signoff/bias.toml``: ib1 and ib2 0.049 per volt at
       worst (limit 0.1), met; ib3 0.069 per volt at slow, -20 C (limit
       0.05), open (``bias:spec:sink_ripple_ib3``; p's wiring, failure
       note 61).
   * - F7
     - A reference conveyor's own errors reach the reading unfiltered.
     - Moderate
     - Measured with the reference conveyor in (bias from its
       schematic): Monte Carlo offset -19.6 mV 3 sigma against -16.0 mV
       without. Not used (F1), so its offset and noise are not in the
       product.
     - ``mc`` -14.24 mV 3 sigma (mean -3.4 mV, sigma 3.6 mV) without it. Closed by not using it.

Found on the signed-off filter
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - G1
     - The biquad fit read f0 4 to 5 % low past Riso's pole.
     - Serious
     - Pole pair of three zeros over four poles (failure note 70).
     - ``signoff run signoff/aaf.toml``: f0 after trim -0.65 % at worst (tt, code 15).
       Closed.
