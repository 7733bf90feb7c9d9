===========================================================
design_review.rst: review findings and the runs behind them
===========================================================

1. Review of the plan
=====================

The plan was reviewed twice before circuit work, against the specification alone. Each finding
below is a concrete failing case, its severity, the change made to the plan, and the test or run
that shows it. The status column says what the project runs now. A finding whose part is not built
yet keeps its rule in that part's description (the datasheet, section 5) and its case in
``signoff/pending``.

2. First review
===============

The first review found eleven faults. The table lists them in the order they were numbered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The loop-gain budget lost the 2π of fc = Icp·R·Kvco/(2π·N), which put fc near 1.5 MHz at
       N = 22 and far lower at weak Kvco, and the old code map spanned 2.75:1 where 3.26:1 is needed.
     - Blocks the product
     - R ≈ 15 kΩ, C1 ≈ 24 pF, C2 ≈ 0.8 pF, Kvco 250 to 400 MHz/V, Icp = Iu·(12 + icp).
     - ``loop`` prints ``fc_mhz`` and ``pm_deg_n20`` from the measured Kvco, Icp, R and C at every
       corner. The rows ``bandwidth`` and ``phase_margin`` wait for the model.
     - fc and phase margin printed at every corner (2.49 to 2.52 MHz, 55.9 to 57.5°); model rows pending
   * - 2
     - Calibrating Icp·Kvco/C leaves fc to follow the kit's R·C spread (×1.33 at ss_hot), so a
       perfect calibration still gives 3.2 to 3.6 MHz there.
     - Misses two limits
     - Iu = α·VDD/Rref with Rref matched to the filter's R, so Icp·R holds by construction, and
       the logic measures Kvco·VDD.
     - Pump cell with matched Rref; model rows and the logic-bench corner case wait for the
       model and logic.
     - Built in ``cp``; model rows pending
   * - 3
     - The gain calibration could not count with the divider held, and a 32-cycle pump drive
       pushed vctl into the rail at ss_hot.
     - Blocks the product
     - vctl preset to 0.45 and 0.55·VDD with the divider running and the PFD in reset.
     - Model assertion on 0.35 to 0.65·VDD during calibration (not built).
     - Pending
   * - 4
     - Relock from mid-rail took 1.0 µs at tt and up to 1.64 µs at ss_hot.
     - Misses a limit
     - Wake boost: Icp × 4 and R / 2 for 40 reference cycles, band steps of 4% or less.
     - Boost is built in ``cp`` and ``lf``. ``model.relock_ns`` waits for the model.
     - Boost built; relock pending
   * - 5
     - A PFD left running through standby drove the pump for 20 ns at wake and slipped a cycle.
     - Misses a limit
     - PFD held in reset while ``en`` is low and enabled after the divider's release edge.
     - Transistor wake bench (``benches/wake.sp``): pfd, cp, lf and divider, 50 reference cycles
       with ``en`` low, first pump pulse under 1 ns.
     - First pulse 253 to 516 ps at the aligned phase; up to 1.07 ns at other ring phases, open
   * - 6
     - A divide change while locked moved vctl past 0.7·VDD with lock still asserted.
     - Costs margin
     - A write of P or S clears lock and reruns band search and calibration.
     - Logic-bench case (not built).
     - Pending
   * - 7
     - The ring span missed 1.1 GHz at ss_hot, and ff_cold left f_low no margin.
     - Misses a limit
     - Span at tt of 0.60 to 1.70 GHz, counters correct to 1.2 times the highest probed frequency.
     - ``vco`` at all three corners, and ``benches/divider.sp`` at that frequency.
     - Met at every corner; divider exact to 2.5 GHz at ss_hot against 1.34 GHz needed
   * - 8
     - At 150 MHz/V a 6% band step left 4.3% overlap at ss_hot.
     - Misses a limit
     - Kvco of 250 MHz/V or more and band steps of 4% or less.
     - ``vco.overlap_pct`` at every corner.
     - Met, 10.3% or more at every corner
   * - 9
     - The switch to the two-run scheme timed the transistor run alone, not the whole job.
     - Costs margin
     - The loop job prints its CPU minutes under a goal of 20 a corner.
     - ``loop.cpu_minutes`` at each corner, in the datasheet.
     - 6.9 to 9.6 CPU minutes a corner, bounded by a goal of 20
   * - 10
     - A 600 ps reset pulse at 5% mismatch used the whole static phase budget.
     - Costs margin
     - t_on of 400 ps or less, currents matched within 3%, preset leakage bounded.
     - ``pfdcp.static_phase_ps``, 12 samples, every corner, vctl at 0.3, 0.5 and 0.7·VDD.
     - Met, 52 ps worst sample (ss_hot, 0.7·VDD)
   * - 11
     - A ring at −90 dBc/Hz at 1 MHz misses the 9 ps stretch row at ff_cold.
     - Costs margin
     - Ring L(1 MHz) of −92 dBc/Hz or better at tt.
     - ``model.rj_ps`` with phase noise by source (not built).
     - Pending

3. Second review
================

The second review worked four more cases through the plan. None was simulated by the review
itself. The table gives each case as it holds for the plan and what was run here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2.1
     - The ring can pass its range rows over the control window yet have no band within 3% of
       1.1 GHz at ss_hot or of 0.9 GHz at ff_cold with vctl at the 0.5·VDD preset of the band
       search, so calibration fails while every row passes.
     - Misses a limit in the field
     - Require 0.9 to 1.1 GHz at 0.5·VDD at every corner, with band steps within 4%.
     - ``vco`` prints ``f_mid_low_ghz`` and ``f_mid_high_ghz`` (bands 0 and 31 at 0.5·VDD) at
       every corner.
     - Fixed in the ring; relock with the actual residual pending
   * - R2.2
     - A band calibrated cold and held while the die warms can drift out of the control window,
       because nothing bounds the ring's drift after calibration.
     - Loses lock in the field
     - Budget held-band drift over temperature and supply inside the window, compensated through
       ``ibias_vco``; a case calibrated at one extreme that holds lock at the other.
     - Ring bench at tt with ``--at temp=-40`` and ``--at temp=125`` (schematic). The band
       calibrated for 1.0 GHz at −40 °C (band 20, 1.009 GHz at 0.5·VDD) still reaches 1.019 GHz at
       0.7·VDD at 125 °C, and at 1.1 GHz band 23 reaches 1.110 GHz. The held band stays in the
       window at tt with 1 to 2% to spare, which a half-step residual can use up. The case at the
       slow and fast corners needs the model and logic.
     - Open, listed
   * - R2.3
     - Standby can wake on a band never calibrated for the current divide ratio (a P or S write
       in standby, or standby during the first search).
     - Loses lock in the field
     - A calibration-valid flag, cleared by reset, recalibration or a P/S write, set after gain
       calibration; a wake without it runs band search and calibration first.
     - Logic-bench cases for both sequences (logic not built).
     - Pending
   * - R2.4
     - A steady frequency error just under 1% gives window counts of 127 or 128, so loss of lock
       is never flagged while the divider slips a cycle every 143 reference cycles.
     - Loses lock in the field
     - Carry the count difference from window to window while locked, and flag loss of lock when
       the sum reaches two.
     - Logic-bench case with a 0.7% steady error (logic not built).
     - Pending

4. Runs behind the findings
===========================

The wake bench was also run with the detector left enabled through standby, in a scratch copy of
the bench, to show the case of finding 5. The pump then drove for 20.4 to 20.9 ns after wake and
vctl sat 0.69 to 0.78 V above mid-rail at the three corners, against a first pulse of 253 to 516 ps
and a vctl step of 12 mV or less with the detector held.

A sweep of the ring's phase at wake (tt, standby cut to three cycles) moved the first ``fdiv`` edge
from 0.2 ns before to 0.8 ns after the reference edge, so the first pulse ranged from 294 ps to
1.07 ns. The divider counts from the first ``ck`` edge after its release, and the release comes
300 ps after the reference edge. The logic must centre that release on the reference edge.
