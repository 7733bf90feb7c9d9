=================================================
failures.rst: design failures, causes and fixes
=================================================

1. Bias
=======

Each note gives what failed, its cause and the fix.

* The bias did not simulate at ss. The start-up pull-up at W 0.42 / L 20 µm fell in a model bin
  with a negative Pclm, and BSIM stopped. The pull-up was made L = 8 µm.
* Regular PMOS mirrors left no headroom. VSG was 1.3 V at 10 µA, so the cascodes sat in triode
  at 1.71 V and ss. The mirrors and cascodes were changed to lvt PMOS.
* The cascode bias diode was sized the wrong way. At W/L one quarter of the mirror it put 0.83 V
  across the mirrors. A stronger diode (W 2 / L 2) gives 0.26 to 0.57 V.
* The start-up bench showed a false 2% creep at ff_hot with a 2 ns maximum step while every node
  was steady. The creep was numerical, and the bench now steps at 0.5 ns at most.
* pfet_01v8_lvt at L = 0.15 µm has no model bin ("could not find a valid modelname"). The lvt
  PMOS devices use L = 0.35 µm.

2. Loop filter
==============

* xschem exited with code 10 on the filter. A label on the ladder gate's drain sat on the first
  ladder resistor's pin and shorted them. The device was moved.
* Presetting vctl took 2.8 µs at tt through regular-Vt transmission gates of several kΩ. The tap
  switches are lvt, and a second pass gate presets the top of C1 directly, which gives 577 ns.
* lvt pass gates leaked 95 nA into vctl at ff, 1.89 V and 125 °C. The ladder, gated at both ends,
  floated to vdd and the PMOS pass devices sat at VSG = 0. The ladder is now gated at the bottom
  only and the pass gates are NMOS alone, which leak 0.49 nA.
* A regular-Vt boost switch left R/2 plus 3.3 kΩ at ss and −40 °C. The switch is lvt, W 20 µm
  NMOS and 40 µm PMOS.

3. Divider
==========

* The first divider bench printed 20 for every N. ngspice's ``alterparam`` takes one assignment a
  command, so P and S kept their defaults. Each bit now has its own ``alterparam``.
* The frequency search of the divider bench did not end at ss_hot, because after a miss it kept
  retesting the same step. The search now stops one step short of its ceiling.
* A scratch prescaler deck ran with a zero time step, because ``.control`` can't read ``.param``
  values. The step is computed with ``let`` and passed with ``$&``.

4. Detector and pump
====================

* The pump's reference did not start. The enable pull-up on ``gate_up`` was gated by ``enb``
  instead of ``en`` and held the up sources off. It is gated by ``en`` now.
* A cascode-bias diode drawn at W = 0.33 µm fell below the minimum width and had no model. Its
  width was kept legal and its channel made longer.
* The pump could rest at zero current at ss_hot, because the up cascode bias came from the down
  current, which itself depends on the reference. A 0.2 µA start-up sink from ``ibias`` removes
  that state.
* The down sources sat in triode with 85 mV of Vds under a cascode bias set too high. A weak
  0.5/3 µm diode sets the bias now.
* t_on was 700 ps at tt and 950 ps at ss_hot. The delay chain had long channels and a
  high-threshold PMOS restored ``qb`` slowly against the evaluate stack. A minimum-length chain,
  an lvt ``qb`` pull-up and a stronger q inverter give 270, 360 and 210 ps at tt, ss_hot and
  ff_cold.
* The static phase error was 30 ps at tt because the up and dn edges were skewed at the pump's
  switches. The up drivers were halved and the dn drivers doubled, which gives 7 ps.
* With a 20 ps step limit the detector bench read ``dz_gain_pct`` as 59% against 109% when
  converged. The bench runs with ``trtol=1`` and a 50 ps step limit, which also cut a run to 11 s.
* One mismatch sample read 246%. The detector came out of the operating point with dn set and the
  dummy node railed for 100 ns. The bench now releases the detector's ``en`` 2 ns into the run.
* A single-stage dummy buffer had 12 to 26 mV of offset at 0.3·VDD, which gave 81 ps of static
  phase error at ss_hot. A two-stage buffer whose output stage matches the load's current density
  holds the offset under 2 mV.
* ``dz_gain_pct`` read 142.6% at ss_hot and 0.3·VDD with only 0.09 V across the down cascode.
  A lower cascode bias gives 127%.
* The pump took 195 ns to restart after ``en`` while its reference loop slewed from VDD. ``en``
  now gates only the array's gates, and the pump restarts in 69 ns.

5. Ring oscillator
==================

* The first ring reached only 0.75 GHz in band 31 at 0.7·VDD (tt). Its tails were biased from a
  vctl replica at about 120 µA, so it was heavily starved. Wide tails and light starving fixed it.
* With a PMOS enable header in every stage, band 31 topped out at 1.28 GHz (tt), because of the
  header's stack and the band switches' off capacitance. The header was removed (``en`` now gates
  vctl and the tail bias) and the switch width a unit was cut.
* The frequency fell as vctl rose. Kickback through the tails' gate-drain capacitance moved the
  undecoupled ``nb`` node. 0.2 pF of MIM on ``nb`` and ``vg`` holds them.
* Frequency sweeps printed stale values, because a failed ``.meas`` keeps its old value. Every
  measure now has a sentinel and one retry at double length, and a run that still finds no
  frequency prints no figure and exits 1.
* Kvco was 902 MHz/V near 1 GHz at tt, because the fixed tails were too weak against the vctl
  tails. Rebalancing the tails gave 404 MHz/V, and the step below gave 360 MHz/V.
* At ss, −40 °C and 1.71 V band 31 reached only 0.88 GHz at 0.5·VDD. A lone NMOS pass switch at
  ``ibias`` took the bias cell's output headroom. A CMOS pass gate fixed it.
* With the whole fixed drive from the bias current, Kvco spread from 122 MHz/V at ss_hot (1.2%
  overlap) to 850 MHz/V at ff_cold. A fixed current holds steady while the vctl tail follows
  mobility and threshold. Most of the fixed drive moved to an ``en``-gated tail at full gate drive,
  which tracks process like the vctl tail and gives 308 to 337 MHz/V over corners.
* Band 0 ran 0.94 GHz at 0.5·VDD at ff_cold, above the 0.927 GHz that the band search needs there.
  A fixed MIM load of about 12 fF a stage lowered the range, and it also cut the tt step from
  4.4% to 3.9%.
* The band overlap at ss_hot was 9.0% against the 10% target. Widening the vctl tail from 14 to
  17 µm gave 10.3%.

6. Closed loop and lock run
===========================

* The ring table's ``.meas`` ran out of interval on slow bands, because it counted a fixed
  number of edges. The table now writes ``ck`` with ``wrdata`` and counts edges in
  ``measure.py``, and a band too slow to measure is never chosen.
* With the pump on transistors the phase error stayed at 1.8 ns for seven cycles. The pump gives
  no current for about 140 ns after ``en`` rises, while its reference slews. The lock run keeps
  ``en_cp`` high from the operating point, and the PFD holds the pump off until it is enabled.
* The first whole-loop run started with only 168 ps of phase error. The first ``fdiv`` edge comes
  N ``ck`` edges after the divider's release, and ``ref`` led the release by only 1 ns. A 40 ns
  pre-run now finds the first ``fdiv`` edge and places ``ref`` 1.3 ns ahead of it.
* The band table took over 6 minutes with the whole 263-device divider loading the ring in 32
  runs. The prescaler alone loads the ring there now, with 5 fF for the counters.
* The first ss_hot and ff_cold lock runs missed, with 511 and 213 ps. The ring drifts for about
  150 ns after ``en`` while the bias recovers from the rail (at ff_cold band 0 from 1.02 to
  0.815 GHz), so tables taken at 30 to 45 ns were wrong. The ring is now enabled from the
  operating point and started by an ``.ic`` on its first stage.
* At ss_hot the lock run ended at 99.98 ps after 1 µs. The zero at fc/5.5 leaves a slow tail in
  proportion to the start error, which varied from 1.2 to 2.9 ns. The start error is set to
  1.3 ns and the run is 1.2 µs long, which gives 57.1 ps.
* The behavioural divider gave phase errors in 20 ps steps, because its edge fell on the time
  step. Its rising edge is now gated from ``ck``.

7. Wake bench
=============

* The first wake run stopped with "timestep too small" 6 ns after the clock started, and every
  measure failed because ``0.5*v(vdd)[0]`` needs a vector that was not saved. The bench runs with
  ``trtol=1`` and a 100 ps step limit, and takes the supply from a parameter. The step failure
  itself was not explained, and it has not come back at any corner.
* A 50 or 200 ps step limit at the default tolerance moved the pulse widths by up to 37 ps
  against a 5 ps reference. With ``trtol=1`` and 100 ps they agree within 3 ps.
