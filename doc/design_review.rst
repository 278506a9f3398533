Design review
=============

1 Plan review
-------------

The plan was reviewed before any design work against the specification
alone. Each finding below was shown with a failing case, and the plan was
changed before the circuits were drawn. The table gives the case, its
severity, the fix, and the test or run that covers it. The last column says
whether that test or run exists in the current build.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Covered
   * - DR1
     - high
     - Bands spanning 370 to 1150 MHz at tt leave almost no margin at 500 MHz
       (ff_cold) and 800 MHz (ss_hot) once the extracted ring runs at 0.45 to
       0.8 of its schematic and the MIM capacitance moves.
     - Band map sized on the extracted ring with 10 % margin (450 MHz or
       less at ff_cold, 880 MHz or more at ss_hot, about 330 to 1300 MHz at
       tt). Fine range at least 15 % for the 9.4 % largest step.
     - dco bench at every corner (band_cover_low, band_cover_high,
       band_overlap); extracted dco_core later.
     - schematic
   * - DR2
     - high
     - A lock point two fine codes from the bottom of a band clamps the DAC
       after a 0.2 % drift in standby.
     - The band search climbs from the lowest band, stops one band past the
       target and keeps the target at least 12.5 % of the fine range from
       either DAC end.
     - dco bench rows lock_code_margin_500 and lock_code_margin_800; model
       relock at ff_cold with plus and minus 0.2 % drift.
     - dco bench
   * - DR3
     - high
     - Benches holding only the DCO miss the gate, divider and retimer loads,
       which move the top band and the phase spacing.
     - Every analog bench instantiates agrquad_analog, with matched dummies on
       the three phases that do not drive the divider.
     - dco and loop benches through agrquad_analog; quadrature bench later.
     - dco, loop
   * - DR4
     - high
     - The half cycle from the falling-edge TDC capture to the fine register
       held decode, multiply, add and clamp, far over 5 ns at the slow corner.
     - The next code for every possible reading is prepared in the full cycle
       before; the half cycle only selects.
     - loop_filter structure and its cocotb benches; the flow at the slow
       corner later.
     - RTL only
   * - DR5
     - medium
     - The plan counted the half-cycle capture twice, so its gains gave
       4.0 MHz instead of 4.6 MHz.
     - Loop written as G C(z) z^-2 / (1 - z^-1), alpha 0.17 and beta 0.005.
     - model/loop_model.py known-answer tests; loop bench row
       model_agreement.
     - yes
   * - DR6
     - high
     - An error taken about the middle of the lock code limit-cycles over
       50 ps peak-to-peak at ss_hot.
     - Error formed about a TDC threshold and a 10-bit fine DAC.
     - loop_filter arithmetic; loop bench rows deterministic_jitter and
       lock_typical; model sweep later.
     - loop at tt
   * - DR7
     - medium
     - Cold start with the fine search at the wrong N and a free-running
       restart leaves up to 2 ns of error against a 90 ps TDC range.
     - Fine search at the final N, aligned restart, gain measured only with
       the TDC in range.
     - logic bench case at N = 5 on ff_cold parameters.
     - not built
   * - DR8
     - medium
     - A sign worth 6 codes slews slower than a 0.2 % drift after standby.
     - The sign counts as 12 codes beyond the range, and the restart offset is
       held within half a DCO period at 800 MHz.
     - loop_filter arithmetic; standby bench restart offset and model relock
       later.
     - RTL only
   * - DR9
     - medium
     - Standby, lock and registers clocked by the reference alone hang when
       the reference stops.
     - ref_lost raised from the released request and the stopped ring;
       standby during holdover taken in the clk_div domain.
     - logic bench cases.
     - not built
   * - DR10
     - medium
     - An asynchronous reset clamps the ring mid-pulse and leaves the gates
       open through the next start-up.
     - Reset clears gate_en at once; the ring is clamped only after the last
       gate reports closed; the gates are cleared while the ring is clamped.
     - standby bench with reset at eight points of a period and a power-up
       with the gate latches open.
     - not built
   * - DR11
     - medium
     - A 1 us loop run at 6 ps steps with about 620 MOSFETs passes the
       30-minute limit; the standby budget kept the whole bias.
     - Loop run of 0.7 us, the two-run split where a corner passes 30
       minutes; in standby only the bias core and a three-flop wake detector.
     - loop bench wall time and MOSFET count (README); standby current later.
     - loop at tt

2 Second review of the plan
---------------------------

A second reading of the plan and the specification gave six further cases.
Each was checked with the shortest run that shows it, or, for a part not yet
built, carried as a rule of that part and an open item in signoff/pending.

CASES_TABLE
