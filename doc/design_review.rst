===========================================================
design_review.rst: review findings and the runs behind them
===========================================================

1. Review of the plan
=====================

The plan was reviewed twice before circuit work, against the specification alone, and the first
closed loop on transistors, the self-calibrating loop and the drawn and sequenced loop were each
reviewed once more. Each finding below is a concrete failing case,
its severity, the change made, and the test or run that shows it. The status column gives the
state of the runs named, as fixed, partly or open, with the figure and its source. Every open case
is also listed in ``signoff/pending``.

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
     - R ≈ 15 kΩ, C1 ≈ 24 pF, C2 of 0.2 pF with the pump and ring on vctl, Kvco 250 to 400 MHz/V,
       Icp = Iu·(12 + icp).
     - ``model.bw_mhz`` and ``model.pm_deg`` at N = 18, 20 and 22, at the lock point and at both
       ends of the residual window, every corner.
     - Fixed. 2.33 to 2.81 MHz and 64.7 to 68.9° (model bench, schematic blocks)
   * - 2
     - Calibrating Icp·Kvco/C leaves fc to follow the kit's R·C spread (×1.33 at ss_hot), so a
       perfect calibration still gives 3.2 to 3.6 MHz there.
     - Misses two limits
     - Iu = α·VDD/Rref with Rref matched to the filter's R, so Icp·R holds by construction, and
       the logic measures Kvco·VDD.
     - Model rows at every corner. Logic bench cold starts at N = 18, 20 and 22 on the measured
       tt, ss_hot and ff_cold parameter files, icp within one step of ideal.
     - Fixed. Logic bench icp within one step of ideal at every corner and N on the measured
       files, with the gain target at 161, and model rows met at every corner (logic and model
       benches, model)
   * - 3
     - The gain calibration could not count with the divider held, and a 32-cycle pump drive
       pushed vctl into the rail at ss_hot.
     - Blocks the product
     - vctl preset to 0.45 and 0.55·VDD with the divider running and the PFD in reset.
     - Model assertion on 0.35 to 0.65·VDD during calibration, and the logic bench's window
       monitor in every count window.
     - Fixed. No assertion in the model bench at three corners, no window failure in the logic
       bench on the measured files
   * - 4
     - Relock from mid-rail took 1.0 µs at tt and up to 1.64 µs at ss_hot.
     - Misses a limit
     - Wake boost: Icp × 4 and R / 2.75 for 36 reference cycles (finding 19), band steps of 4%
       or less.
     - ``model.relock_ns`` on each side of each target band, every corner.
     - Fixed. 260 to 620 ns from standby exit in the model at the three corners, 620 ns at worst
       (model bench in the sign-off run of ``.ci/run``)
   * - 5
     - A PFD left running through standby drove the pump for 20 ns at wake and slipped a cycle.
     - Misses a limit
     - PFD held in reset with the pump, and enabled at the falling ``ref`` edge after the
       divider's release.
     - Transistor wake bench (``benches/wake.sp``), the loop bench's wake from standby, and the
       logic bench's standby and wake cases.
     - Open. First pulse 499 ps at tt at the bench's ring phase and 1.25 ns at the worst one on
       the extracted detector and pump (wake bench and scratch copies). With the detector's
       reference delayed 300 ps the worst is 0.95 ns, and a 2% band residual takes it to 1.35 ns
       (``signoff/attempts/review_5_wake_phase.md``)
   * - 6
     - A divide change while locked moved vctl past 0.7·VDD with lock still asserted.
     - Costs margin
     - A write of P or S clears lock and reruns band search and calibration.
     - Logic bench, divide change from 20 to 22 while locked.
     - Fixed. Lock drops, calibration reruns, vctl stays within 0.3 to 0.7·VDD (logic bench,
       model)
   * - 7
     - The ring span missed 1.1 GHz at ss_hot, and ff_cold left f_low no margin.
     - Misses a limit
     - Span at tt of 0.49 to 1.46 GHz, counters correct at 1.25 times band 31 at 0.7·VDD.
     - ``vco`` rows and the divider rows at every corner.
     - Fixed. Every divider count exact at 1.25 times the top band (divider bench, schematic)
   * - 8
     - At 150 MHz/V a 6% band step left 4.3% overlap at ss_hot.
     - Misses a limit
     - Kvco of 250 MHz/V or more and band steps of 4% or less.
     - ``vco.overlap_pct`` at every corner.
     - Fixed for the overlap, 13.5% or more (vco bench, schematic). Steps reach 4.07% at tt and
       5.00% at ss_hot against the 4% target
   * - 9
     - The switch to the two-run scheme timed the transistor run alone, not the whole job.
     - Costs margin
     - The loop job's work is bounded by a goal on the wake run's Newton iterations.
     - ``loop.lock_iterations`` under a goal of 295,000, and ``loop.cpu_minutes`` printed.
     - Partly. 252,729 to 295,573 iterations, over the 295,000 goal at ff_cold, and 24 to 29 CPU
       minutes a corner in the sign-off run of ``.ci/run`` (loop bench)
   * - 10
     - A 600 ps reset pulse at 5% mismatch used the whole static phase budget.
     - Costs margin
     - t_on of 400 ps or less, currents matched within 3%, preset leakage bounded.
     - ``pfdcp.static_phase_ps`` with 12 samples at every corner, ``pump.match_pct`` and
       ``lf.leak_ps``.
     - Partly. Match 0.55% and leakage 0.25 ps at worst. Worst of 12 samples 49.2 ps at ss_hot
       against 60, over the 40 ps design target (pfdcp bench, schematic); tt and ff_cold samples
       run only in CI
   * - 11
     - A ring at −90 dBc/Hz at 1 MHz misses the 9 ps stretch row at ff_cold.
     - Costs margin
     - Ring L(1 MHz) of −92 dBc/Hz or better at tt.
     - ``model.rj_ps`` and ``ring_l1m_dbc`` from the noise budget, phase noise by source in
       ``doc/phase_noise.png``.
     - Open. −84.7 dBc/Hz at tt. Jitter 9.2, 11.6 and 6.6 ps at tt, ss_hot and ff_cold, which
       meets 12 ps and misses the 9 ps stretch at tt and ss_hot (noise budget, schematic, estimate)

3. Second review
================

The second review worked four more cases through the plan. None was simulated by the review
itself. The table gives each case and what was run here.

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
     - Rows ``search_low``, ``search_high`` and ``search_step``, and ``model.relock_ns`` with the
       measured residual on each side.
     - Fixed. Band 31 at 0.5·VDD settles at 1.127 GHz at ss_hot, 5.6% over the row (vco bench,
       last 100 of 400 cycles). Steps reach 5.24%, inside the 6% row but over the 4% target
   * - R2.2
     - A band calibrated cold and held while the die warms can drift out of the control window,
       because nothing bounds the ring's drift after calibration.
     - Loses lock in the field
     - Compensate the held band's drift in the ring's converter (one ibias unit against a
       full-drive device), and run a case calibrated at one extreme that holds lock at the other.
     - Ring runs at tt, −40 and 125 °C, 1.71 and 1.89 V (outside CI, schematic). Logic-bench
       wakes of the held band on a ring moved by that drift after standby.
     - Partly. Lock at 0.44 to 0.63·VDD with a half-step residual at tt (ring runs). In the logic
       bench the held band relocks at the end of window 5 with no ``lol``, at 0.605·VDD with the
       ring 3.8% slower at N = 18 and at 0.379·VDD with it 4.0% faster at N = 22, on the ss_hot
       file whose bands there sit −0.97% and +2.12% from the target (model). The drift itself is
       not run at ss or ff, nor rerun on the current converter. A supply change after
       calibration moves the ring 15 to 22%, and within the held band's reach the loop locks
       outside the control window with no ``lol`` (``supply_drift`` in ``signoff/pending``)
   * - R2.3
     - Standby can wake on a band never calibrated for the current divide ratio (a P or S write
       in standby, or standby during the first search).
     - Loses lock in the field
     - A calibration-valid flag, cleared by reset, recalibration or a P/S write, set after gain
       calibration. A wake without it runs band search and calibration first.
     - Logic bench, a P/S write in standby and standby during a search.
     - Fixed. Both cases pass (logic bench, model)
   * - R2.4
     - A steady frequency error just under 1% gives window counts of 127 or 128, so loss of lock
       is never flagged while the divider slips a cycle every 143 reference cycles.
     - Loses lock in the field
     - Carry the count difference from window to window while locked, and flag loss of lock when
       the sum reaches two.
     - Logic bench, ±0.7% steady error. The planted fault ``logic_carry_dropped`` removes the
       carry.
     - Fixed. ``lol`` after 2 windows (logic bench, model). The fault gives 4 failures

4. Review of the first loop
===========================

The first closed loop on transistors was reviewed by reading its netlists, benches and logs and by
short runs of single blocks. It found seven faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 12
     - The ring's tuning was S-shaped. Band 20 at tt ran from 33 to 411 MHz/V over the window, so
       a lock near 0.3·VDD dropped the crossover to 0.3 to 0.7 MHz and the margin to 25°.
     - Misses two limits
     - vctl drives a lightly degenerated native NMOS in square law, mirrored into the tails with
       a floor current.
     - Rows ``ring_gain`` and ``ring_gain_spread``, and the model's bandwidth and margin at the
       lock point and both window ends with the local slope.
     - Partly. Gain 397, 339 and 254 MHz/V at 0.3, 0.5 and 0.7·VDD (tt, band 22). Spread 25.1% at
       tt and 27.5% at ff_cold against 25%, 22.2% at ss_hot (vco bench, six Kvco runs at one step).
       Model rows at every corner in section 3 of the datasheet
   * - 13
     - The margin at ss_hot had no headroom. The ring's load behind its vctl gate added about
       0.3 pF to C2, which the 100 MHz fit did not see, and the boosted margin was 45 to 48°.
     - Misses a limit
     - C2 of 0.2 pF sized with the pump and ring attached. The ring loads vctl only with its
       converter's gates (about 20 fF). Kvco is the local slope at lock.
     - ``model.pm_deg`` at every corner and N, boosted margin printed.
     - Fixed. 64.7° or more, and 54.7 to 59.5° in boost, the lowest at ff_cold (model bench)
   * - 14
     - The pump's boost was neither matched nor simulated (ratio 3.1 to 3.9, mismatch to −32% at
       ss_hot, code 20).
     - Misses a limit
     - A boost array of three times the normal one, with its own cascodes and switches.
     - Pump bench rows ``boost_match``, ``boost_ratio_low`` and ``boost_ratio_high``, boosted
       tables in every parameter file, and the rows ``boost_static_phase`` and
       ``boost_dead_zone`` of the ``pfdcp_boost`` bench.
     - Fixed. Ratio 3.989 to 4.000 and match within 0.95% at every corner (pump bench). The
       boost switches now take the detector's outputs through pass gates (finding 25), and the
       boosted chain's static phase is 44.4 ps at worst and its dead-zone gain 102.8 to 117.7%
       at every corner and vfrac (``pfdcp_boost``, extracted, nominal, sign-off run of
       ``.ci/run`` on ``240deca``)
   * - 15
     - The divider's count was never judged, so a divider counting 19 or 21 passed every lock row.
     - Misses a limit
     - Divider rows at N = 18, 20 and 22 at lock and at the top clock, and the wake runs at all
       three N.
     - Divider rows and ``lock_ratio``.
     - Fixed. Every count exact, ratio error −0.0081 at worst (divider and loop benches)
   * - 16
     - No bench woke the blocks that wake. vctl dropped 127 mV when the ring was enabled, and the
       pump needed 69 to 140 ns.
     - Misses a limit
     - The ring's converter and the pump's bias run in standby, and only the tail gates and the
       boost switches are gated. The lock run is the wake itself.
     - Loop bench wake from standby, ``wake.cp_on_ns``, and the model's wake ratio and t_cp_on.
     - Fixed. Pump on 0.32 to 0.57 ns at every corner (wake bench), the transistor lock run is a
       wake from standby at every corner (loop bench), and the model carries the measured wake
       ratio and pump delay
   * - 17
     - The lock run started at the lock voltage with ref leading, and the replica buffer sank only
       10 µA, so fdiv leading let the dummy node run away.
     - Costs margin
     - Start from the mid-rail preset with an error of 1.2 ns or more of either sign and a fixed
       length. The buffer sinks 800 µA while ``en`` is high, 200 µA in standby.
     - The lock run itself, and ``pfdcp.dummy_residual_mv`` on a down-first pulse.
     - Fixed. Starts of 1255 to 1938 ps, fdiv leading at ss_hot (loop bench). Dummy within
       60.1 mV a period after the pulse at every corner and vfrac (pfdcp bench, nominal)
   * - 18
     - The leaf sheets were written by a table writer and did not read as drawings.
     - Costs margin
     - The writer is removed and the sheets are drawn and edited directly.
     - Reading the sheets.
     - Fixed

5. Review of the self-calibrating loop
======================================

The loop with its model, logic and corners was reviewed by reading its netlists, benches, logic,
model and sign-off logs. It found five faults. Relock figures are timed from ``stby`` falling at
the logic's pin, just after a reference edge, three reference cycles before the ring is enabled.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 19
     - Relock waited for boost to end. Boost fell 40 cycles after the wake edge and its fall
       kicked the detector error by a few hundred picoseconds, because the replica buffer's extra
       600 µA sink was switched by ``boost`` and the filter's R/2 switch had no dummies. Relock
       was 1000 ns at ss_hot and timed from the ring's enable. In boost, R/2·C1 (250 ns) set the
       tail of a half-band residual.
     - Misses a limit
     - The replica's extra sink is switched by ``en`` (597 µA, 1.07 mW at tt). The filter's
       switch has half-size dummies on C1's side. The boost-off table drives the real filter.
       Boost keeps R/2.75 in place of R/2 (R1 and R2 at 0.35 and 0.65 of R), chosen by a model
       sweep of the gear. The boost length is the boosted loop's own settling with the ten
       judged cycles, 36 reference cycles (``BOOST`` reset value). Relock is timed from ``stby``.
     - ``table_boost_off.sp`` in the model bench, ``lf.boost_charge_fc``, ``make boost-sweep``,
       ``model.relock_ns`` at every corner and N, and ``loop.relock_ns`` of the transistor wake of
       each corner's worst model case.
     - Fixed. Boost-off charge −0.7 to −1.5 fC at the edge, against 12.6 to 29 fC (``make
       params``, schematic). Model relock 260 to 480, 460 to 620 and 300 to 380 ns at tt, ss_hot and
       ff_cold (model bench). Transistor wakes of each corner's worst model case 540, 600 and
       520 ns against the model's 540, 580 and 480 ns from the same start (loop bench). Boosted
       margin 51 to 60° (model). All from the sign-off run of ``.ci/run``, schematic
   * - 20
     - The model was least trusted where relock is worst. Boosted pulses took vctl out of the
       window, where the ring table was held flat and the pump's output node took about 45% of the
       charge, and no transistor run covered that case.
     - Costs margin
     - The pump's output capacitance while each switch conducts is measured over the pump grid
       (``table_pump_cap.sp``, 249 to 263 fF for the boosted up branch at the mid tap) and added
       to C2 while it drives. The ring rows of the bands in reach run from 0.05 to 0.95·VDD. The
       loop bench wakes each corner's worst model case (N = 22 band 26 at tt, N = 18 band 27 at
       ss_hot, N = 18 band 3 at ff_cold).
     - ``loop.agree_pct`` at every corner, on that wake.
     - Partly. Agreement 26.9, 30.7 and 11.8% at tt, ss_hot and ff_cold against 20 (loop bench in
       the sign-off run of ``.ci/run``, five attempts in ``signoff/attempts/agreement.md``). At
       ss_hot the transistors' error grows for five cycles before it turns, the model's for three
   * - 21
     - The detector drove its pump unevenly. ``up`` and ``upb`` came from 2/1 inverters and
       ``dn`` and ``dnb`` from 8/4 ones, into 8 to 14 fF of pump gates each, so the turn-on edges
       spread over 60 ps at ss_hot and 10 fF of wire a line raised the static phase error from
       32.1 to 48.3 ps (nominal, code 0, 0.3·VDD).
     - Misses a limit once drawn
     - Every output is one 8/4 stage behind a 3/1.5 predriver or the pass gate, from a 4/3 q
       inverter. The turn-on edges fall within 13 ps of one another at ss_hot and 1 ps at ff_cold.
     - ``make pfdcp-wires``, the pfdcp bench at ss_hot with its 12 samples, with 10 fF a line and
       with 11 and 9 fF each way. Then the extracted netlist with its samples.
     - Partly. Worst of 12 samples 49.3 ps at ss_hot with the sheet's wires (pfdcp bench in the
       sign-off run of ``.ci/run``), 52.4 ps with 10 fF a line and 52.8 ps with 2 fF of imbalance
       (``make pfdcp-wires``, before the replica buffer's change), against 60. On the extracted
       detector and pump it rose to 60.6 ps, and with the steering switches widened to 9 and
       4.5 µm it is 55.9 ps at ss_hot, 42.1 at tt and 38.4 at ff_cold (pfdcp bench,
       ``signoff/pfdcp.toml``, ``signoff/attempts/static_phase.md``). The 40 ps aim is missed by
       the pump's own switching offset
   * - 22
     - ``lol`` fired only while ``lock`` was set and tracking had no time limit, so a loop that
       never locked sat in tracking with ``lock``, ``lol`` and ``cal_fail`` all low.
     - Loses lock in the field
     - The window difference is carried from the close on, locked or not, and ``lol`` (with
       recalibration when enabled) fires at the limit or when lock has not come within
       ``ACQUIRE`` windows (0xE, reset value 16; every close in the logic bench locks at window 5).
     - Logic-bench cases: a ring 1.2 times slower after standby at N = 20, and a count that gains
       and loses an edge in alternate windows.
     - Fixed. ``lol`` at the end of window 1, then band 27 found and lock at window 5 with vctl at
       0.53·VDD. The hunting count gives ``lol`` at window 6 (logic bench, model). A ring 1.2
       times faster locks in the held band at 0.26·VDD, outside the window, which the logic
       cannot see. That case runs in the logic bench as a miss listed in ``signoff/pending``
       (``vctl_window_lock``, three attempts in ``signoff/attempts/vctl_window_lock.md``)
   * - 23
     - Only the ring's NMOS side is starved, so it is pushed by its supply at 2.6 to 3 times its
       control gain, and the noise budget had no supply term.
     - Costs margin in the field
     - The ring bench prints its pushing. The noise budget measures it at the lock point and counts
       an assumed 20 nV/√Hz regulated rail through it. A starved PMOS side or a regulated ring supply
       follows once the specification is built.
     - ``vco.pushing_mhz_v`` at every corner and the supply term of ``model.rj_ps``.
     - Open. 876, 850 and 919 MHz/V at tt, ss_hot and ff_cold (vco bench, schematic). The supply
       adds 2.1 ps to the jitter estimate at ss_hot (model bench, estimate). Listed in
       ``signoff/pending``
   * - 24
     - The drawn detector's reset pulse is 627 ps at ss_hot, 467 ps at tt and 358 ps at ff_cold,
       against 372, 278 and 214 ps on the sheet and the 400 ps budget of finding 10. The wiring of
       ``q_up``, ``q_dn`` and ``rst`` (11.2, 13.5 and 9.6 fF, which run from the flops at the row's
       ends to the reset logic in its middle) slows the reset path. Without the detector's wiring
       the pulse is 381 ps at ss_hot.
     - Costs margin
     - Place the reset gates beside the flops or size the reset path for the drawn wires, then
       check the static phase again, because a shorter pulse alone raised the worst sample.
     - The model bench's detector table (``t_reset``) and ``pfdcp.static_phase_ps`` with its samples.
     - Open. The delay chain takes 223 ps of the pulse at ss_hot. Delay inverters four times and
       qb pull-ups twice as wide give 387 ps, but raise the nominal static phase at ss_hot from
       39.6 to 50.3 ps, so they are not adopted (eight attempts in
       ``signoff/attempts/reset_pulse.md``, scratch copies, extracted). Listed in
       ``signoff/pending``

6. Review of the drawn and sequenced loop
=========================================

The loop with its drawn detector and pump, its logic in the transistor wake and its stock flow was
reviewed by a clean-clone sign-off run, by reading the changed sheets, benches, logic, constraints
and model, and by transistor wake runs that the project's benches did not make at the time. It
found six faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 25
     - Relock was judged only near mid-rail, where the boosted chain happened to be matched. A
       held band whose ring drifted locks anywhere in 0.3 to 0.7·VDD, and there the boosted chain
       was off by +131.5 ps (0.3·VDD) to −270 ps (0.7·VDD). A wake at ss_hot, N = 18, with its
       lock point at 0.36·VDD relocked in 920 ns on transistors against 620 ns in the model.
     - Misses a limit
     - The boost switches take the detector's own outputs through pass gates held by ``boost``
       and ``en``, so they switch on the same edges as the normal pair. The model takes the
       chain's charge at zero offset, boosted and not, against vctl and code
       (``table_zero_offset.sp``). Its relock cases add a held band moved to lock at 0.3 and
       0.7·VDD at every N and start sign. The loop bench wakes the band nearest the model's worst
       case that its run can judge.
     - ``boost_static_phase`` and ``boost_dead_zone`` (``pfdcp_boost`` bench) at every corner and
       vfrac; ``model.relock_ns`` over the window; the loop bench's wake;
       ``make relock-window``.
     - Partly. The boosted chain reads 44.4 ps at worst (ss_hot, 0.7·VDD, code 0) and a dead-zone
       gain of 102.8 to 117.7% at every corner and vfrac (``pfdcp_boost``, extracted, nominal).
       The worst model relock over the window is 1424, 1884 and 884 ns at tt, ss_hot and ff_cold,
       each with the held band locked at 0.7·VDD, where the wake's frequency step of 8 to 10%
       drives the boosted vctl to the rail (model bench). The transistor wakes relock in 782, 621
       and 559 ns (bands 17, 27 and 1 at N = 18, lock points 0.59, 0.43 and 0.55·VDD), against
       722, 581 and 539 ns in the model from the same start (loop bench). Relock is listed in
       ``signoff/pending`` until the held band is re-centred (finding 28)
   * - 26
     - The model disagreed on large boosted pulses. Boosted Icp·R is wider than the window, so
       the first pulses take vctl out of it, where the pump delivers 0.56 to 0.79 of its table's
       charge and the ring lags vctl by about 14%. Agreement was 42.2, 33.9 and 30.9%.
     - Misses a limit
     - Pump charge per pulse into the real filter against width and starting vctl, normal and
       boosted, and the ring's lag from a vctl step, in the model.
     - ``loop.agree_pct`` at every corner.
     - Open. 34.5, 9.6 and 31.6% at tt, ss_hot and ff_cold on the wakes of finding 25 (loop
       bench, extracted detector and pump). The pulse-charge tables and the ring's lag are not
       built. Listed in ``signoff/pending``
   * - 27
     - The logic's delays to the analog controls were assumed (0.3 ns in the model, 0.19 ns in
       the wake run's bridges), and the constraint on those ports did not bound the delay after
       the edge, which moves the first ``fdiv`` edge one for one.
     - Costs margin
     - Report each control's routed clock-to-output at every flow view, bound it in the
       constraints and give the bound to the model and the wake run, or retime the divider's
       release on ``ref`` at the analog side.
     - Flow figures of each control's clock-to-output; ``model.relock_ns`` on them.
     - Open. Not built yet. A query of the routed block of the sign-off run on ``240deca``
       (OpenSTA on the flow's final database, parasitics and constraints, outside the flow
       bench) puts the controls 2.5 to 4.0 ns after their reference edge at the slow views and
       0.9 to 1.2 ns at the fast view, clock tree included, against the 0.3 ns that the model
       assumes
   * - 28
     - The host could not see the relock. ``lock`` came five count windows after the close,
       12.8 µs, although the loop relocks within 1 µs. A loop locked outside the control window
       was not flagged, and nothing kept the held band centred, so the wake's frequency step grew
       with drift.
     - Fails the product's concern
     - A lock monitor (phase window on ``up`` and ``dn`` and a vctl window comparator), lock after
       a set count of in-window cycles, ``lol`` outside the window, and a held band stepped
       towards mid-rail at standby entry.
     - ``loop.lock_ns`` from the transistor wake at every corner; logic-bench cases.
     - Open. Not built yet. The relock cases of finding 25 show what re-centring is worth: relock
       stays within 1 µs from 0.30 to 0.60·VDD and misses beyond about 0.62·VDD
       (``doc/relock_window.txt``)
   * - 29
     - The logic was timed at one slow view, ss 1.60 V at 100 °C. At 1.60 V SKY130 cells can be
       slower cold, and ss at −40 °C was not timed.
     - Costs margin
     - The stock flow times ss, 1.60 V, −40 °C as a third view, with its own setup and hold rows.
     - ``flow_setup_slow_cold`` and ``flow_hold_slow_cold``.
     - Fixed. Setup slack 1.280 ns and hold slack 0.643 ns at the slow and cold view, with
       1.394 and 0.626 ns at the slow view (``flow/run.sh`` on one core, routed logic)
   * - 30
     - CI took 4886 s of its 7200 on eight cores. The static phase row ran twice on the same
       extracted blocks, and the stock flow, started last, ran alone on one core for 18 minutes.
     - Blocks landing
     - The static phase row is held once, in ``signoff/pfdcp.toml``, with its one-point fault row
       beside it, and the loop's rows start the flow and the transistor loop first.
     - The CI wall time.
     - Fixed. The whole of ``.ci/run`` took 1609 s on eight cores on a clean clone of
       ``240deca``, with the flow's 732 s on one core overlapping the other benches. The sign-off
       is still estimated at about 195 CPU minutes against the 120 CPU-minute aim, which stands in
       ``signoff/pending`` (``loop_cost``)

7. Runs behind the findings
===========================

The wake bench was also run with the detector left enabled through standby, in a scratch copy of
the bench, to show the case of finding 5. The pump then drove for 20.4 to 20.9 ns after wake and
vctl sat 0.69 to 0.78 V above mid-rail at the three corners, against a first pulse of 253 to 516 ps
and a vctl step of 12 mV or less with the detector held.

A sweep of the ring's phase at wake (tt, standby cut to three cycles) moved the first ``fdiv`` edge
from 0.2 ns before to 0.8 ns after the reference edge, so the first pulse ranged from 294 ps to
1.07 ns. The divider counts from the first ``ck`` edge after its release, and the release comes
300 ps after the reference edge. On the extracted detector and pump the ends of that range give
641 ps and 1.25 ns, because the drawn reset pulse is longer. Centring the range by 300 ps, by a
delay in the detector's reference path, gives 0.95 ns with the bench's ideal ring, and a 2% band
residual moves the first edge a further 0.4 ns (wake bench, scratch copies at tt,
``signoff/attempts/review_5_wake_phase.md``).

The fault ``lf_boost_gate_swapped`` swaps the gates of the filter's boost pair. In scratch
admittance runs of the loop bench's deck with the pump code of the good filter, it drops the
crossover to 1.39 to 1.54 MHz at every corner and the margin to 53.1° at tt and 46.6° at ff_cold,
so the bandwidth row catches it.

The fault ``lf_c1_single_unit`` leaves C1 at one MiM unit, about 4 pF in place of 24 pF, and tests
the margin check of finding 13. In the model bench at tt on a patched scratch copy of the sheets,
the margin fell from 66.6 to 67.0° to 34.3 to 34.9° and the boosted margin from 56.3 to 56.4° to
15.6°, while the crossover rose from 2.40 to 2.62 MHz to 2.92 to 3.12 MHz and relock fell from
260 to 500 ns to 120 to 440 ns (``make bench BENCH=model CORNER=tt``, clean and patched, model
on the extracted detector and pump and the other blocks' schematics). Of the model's rows only
the two margin rows changed their verdict. The fault is aimed at ``phase_margin_typical`` in
``signoff/pll.toml``, the same 55° bound at tt alone, so that it costs one model bench run.

The fault ``pfd_no_reset_delay`` removes the detector's reset delay chain. The drawn detector
still resets in 236 to 404 ps without it (detector table, extracted), so the dead-zone gain stays
107.8 to 119.7% at ±10 ps, and at ff_cold 106.4 to 115.7% at ±5 ps and 111.4 to 132.9% at ±2 ps
(pfdcp bench, nominal, patched scratch copies). The shorter overlap does raise the static phase
at ss_hot and 0.3·VDD, to 77.6 ps worst of 12 samples against 60 ps, so the fault is aimed at
``static_phase_worst_point`` in ``signoff/pfdcp.toml``, the static phase bound at that point alone,
which costs 12 runs (``signoff/attempts/pfd_no_reset_delay.md``).
