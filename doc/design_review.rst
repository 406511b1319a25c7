Design review
=============

The plan of the filter was reviewed twice before and during the first cut, by
reading the requirement and the plan and working concrete cases through them.
The first review found D1 to D9, the second R1 to R3. Each finding is shown
closed by the run named beside it, or stays on the pending list
(``signoff/pending``) with its figure. Figures are from ``signoff run
signoff/aaf.toml`` on the schematic with estimated wire loads, unless the row
names another command.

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
     - f0 is the pole frequency of a fitted biquad (see R2); ``f3db_mhz`` and
       ``q`` are printed.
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
     - f0 is the pole frequency of H(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s +
       a2 s^2) fitted from 1 kHz to 5 MHz; the trim search and every f0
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
