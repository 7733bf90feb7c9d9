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
* The phase margin at ss_hot was 55.9° with 0.68 pF of MIM in C2. The ring's tail gates and its
  ``vg`` capacitor sat behind a pass gate on vctl and added about 0.25 pF at the crossover, which
  the 100 MHz fit of C2 did not see. The ring now takes vctl on a native gate, and C2 is 0.2 pF,
  which gives 64.9° or more and 55.8° or more in boost (scratch admittance runs, schematic).
* The boost switch put net charge on C1 and C2 when boost fell, −28.7 fC at 0.3·VDD, +4.7 fC at
  0.5·VDD and +55.6 fC at 0.7·VDD at tt, and up to 60.1 fC at ff_cold (the filter bench's
  boost-edge run on the previous sheet, schematic). The NMOS (3 µm²) and PMOS (14 µm²) release unequal channel charge, and each
  follows vctl the opposite way, so no sizing of the pair alone balances it over the window. The
  boost-off table held vctl with an ideal source, so the model never saw this charge. Half-size
  dummies gated on the opposite phase now take the charge back, and the table runs on the real
  filter.
* With half-size dummies on both sides of the switch, vctl swung by up to 40 mV at the edge
  (tt, scratch run of the boost-edge deck). The pair ties mid to top until its last device opens,
  so most of its charge lands on C1, while the dummy on mid drew its share from C2 through R/2.
  All four dummies sit on C1's side, which leaves 0.23 fC or less net and a swing of 16 to 22 mV
  that lasts a few nanoseconds.

3. Divider
==========

* The first divider bench printed 20 for every N. ngspice's ``alterparam`` takes one assignment a
  command, so P and S kept their defaults. Each bit now has its own ``alterparam``.
* The frequency search of the divider bench did not end at ss_hot, because after a miss it kept
  retesting the same step. The search now stops one step short of its ceiling.
* A scratch prescaler deck ran with a zero time step, because ``.control`` can't read ``.param``
  values. The step is computed with ``let`` and passed with ``$&``.
* The divider bench searched for its highest clock in steps, took over 6 CPU minutes at tt and
  needed two figures that could fail. It now measures the ring's band 31 at 0.7·VDD and counts
  once at 1.25 times that frequency, in about 3 minutes.
* The divider's top-clock runs used a step of period/25 of a 1.5 to 2.5 GHz clock, half the lock
  runs' step in time. At period/12.5 the fdiv edges move by 2.05 ps or less (0.4% of the period)
  and every count is the same, so the top runs now use it. The lock runs keep period/25, because
  at ff_cold a step of period/12.5 there cost more Newton iterations than it saved.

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
  converged. The bench ran with ``trtol=1`` and a 50 ps step limit, which also cut a run to 11 s
  (that trtol line never took effect, see section 9).
* One mismatch sample read 246%. The detector came out of the operating point with dn set and the
  dummy node railed for 100 ns. The bench now releases the detector's ``en`` 2 ns into the run.
* A single-stage dummy buffer had 12 to 26 mV of offset at 0.3·VDD, which gave 81 ps of static
  phase error at ss_hot. A two-stage buffer whose output stage matches the load's current density
  holds the offset under 2 mV.
* ``dz_gain_pct`` read 142.6% at ss_hot and 0.3·VDD with only 0.09 V across the down cascode.
  A lower cascode bias gives 127%.
* The pump took 195 ns to restart after ``en`` while its reference loop slewed from VDD. ``en``
  now gates only the array's gates, and the pump restarts in 69 ns.
* The planted fault that removes the reset delay left the delay chain's wires and its
  ``both_delayed`` label on the sheet, so xschem reported two undriven nets and exited 10. The
  netlist was still written, so runs by hand went on, but the sign-off counted the build as failed.
  The patch now removes those wires too, and the patched sheet netlists with exit 0.
* The detector drove its pump unevenly. ``up`` and ``upb`` came from 2/1 inverters and ``dn``
  and ``dnb`` from 8/4 ones, so at ss_hot the up edges took 53 to 78 ps from 20 to 80% against 33
  to 56 ps, and ``dn`` switched on 48 ps after ``upb``. That skew cancelled part of the pump's own
  offset, but it rested on slow edges. With 10 fF of wire on each output the static phase error at
  ss_hot (code 0, 0.3·VDD, nominal) rose from 32 to 48 ps, and moving 2 fF from one pair to the
  other shifted it by 5.5 ps. Every output is now an 8/4 stage, behind a 3/1.5 predriver or the
  pass gate, and the q inverters are 4/3. The four turn-on edges fall within 13 ps of one another
  at ss_hot and 1 ps at ff_cold. The 10 fF now move the error by 1.8 ps, and the 2 fF shift by
  0.8 ps.
* The review's loads (18 fF on the up lines, 4 fF on the down lines) count only the switch gates.
  The pump's boost gating gates hang on all four lines too, and a swing of both lines of a pair
  drew 10, 11 to 14, 8 and 12 fF from ``up``, ``upb``, ``dn`` and ``dnb`` at ss_hot and 0.5·VDD,
  so one stage size serves all four.
* With the edges aligned the static phase error is still 32 ps at ss_hot, code 0 and 0.3·VDD, and
  3 to 24 ps elsewhere (nominal), always with ``fdiv`` late, because the pump delivers about 1 fC
  less up than down charge a cycle at zero offset. The error follows the timing of the complement
  lines against the true ones. In scratch runs complement edges about 20 ps late gave 25 ps and
  about 12 ps early gave 55 ps. This is the pump's switching offset and is left to the pump, so the
  worst of 12 samples stays at 50.2 ps at ss_hot against the 40 ps aim.
* The detector-and-pump bench took 33,500 to 39,200 Newton iterations a run, a quarter of them
  on rejected time points. It now runs at reltol 2e-4 and takes 26,500 to 31,000, and no per-cycle
  charge moves by more than 0.043 fC from a reltol 1e-5 run at five corner and vfrac points. An
  abstol of 1e-10 saved 2 to 3% more but moved one charge by 0.059 fC. A 2 ns step ceiling saved
  1.5%, and together with that abstol it moved the dead-zone gain at ff_cold by 3.7%. Neither is
  used.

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

* Band 31 at ss_hot reached only 1.075 GHz at mid-rail, and the model's calibration at N = 22 set
  ``cal_fail``. The converter and tails were not short of headroom (M4 at Vds 1.14 V against Vdsat
  0.64 V at 0.5·VDD). Band 31 was limited by the drain capacitance of the open band switches, which
  stays on every node through the MIM units. Wider pull-ups or stage switches slowed the ring, and
  more tail current raised band 0 at ff_cold by the same ratio. The switches of bits 2 and 4 are now
  half as wide, and band 31 settles at 1.127 GHz at ss_hot (vco bench, schematic).
* Halving the switch of bit 3 as well raised the tt gain spread from 25.08 to 25.22%, because bit 3
  is in circuit in the band nearest 1 GHz at tt. The bit 2 and 4 switches cost 0.16 point at ff_cold
  for the same reason (27.37 to 27.53%, same deck). Sharing the drain (nf = 2) kept the on
  resistance but reached only 1.115 GHz, and nf = 2 with more tail current gave 28.2% at ff_cold.
* The ring bench read band 31 in its first cycles. The plates behind open switches drift for
  hundreds of cycles, and band 31 runs up to 0.2% faster after 400 cycles than in its first
  cycles (0.4% slower after a wake from standby). The search rows now use 400-cycle runs read over
  the last 100 cycles. The script fails the bench if the window before differs by more than 0.1%.
* The first crossing run of the ring at ss_cold was voided by a failed measure. The settled runs
  are sized from the period of the first cycles, and at ss, 1.71 V and −40 °C the ring settles
  slower than it starts, so the first try stopped short of its 400th edge and left an error line
  before the longer retry. The settled runs are now 10% longer than the first cycles ask for.
* The gain spread moved by up to 0.8 point with the time step, because the gain is a difference of
  frequencies 0.05·VDD apart and the 0.3 and 0.7·VDD points came from sweep runs at period/50. The
  Kvco band now gets six runs at period/100 read over rises 10 to 40, within 0.06 point of a 5 ps
  step.
* The ring bench's sweep and Kvco runs were about a third longer than the edges they read. The
  sweep runs now end one estimated period after the ninth rise, and the Kvco runs take their
  length from the sweep's frequency at each control voltage. The figures are the same to the last
  printed digit, and the bench takes 8% fewer Newton iterations.
* The ring is pushed hard by its supply, 876 MHz/V at tt, 850 at ss_hot and 919 at ff_cold
  against a control gain of 283 to 339 MHz/V (vco bench, band nearest 1 GHz, vctl at 0.5·VDD).
  Only the NMOS side of each stage is starved, and the PMOS pull-ups sit on vdd. The bench now
  prints the pushing, and the noise budget counts supply noise through it (2.12 ps at ss_hot for an
  assumed 20 nV/√Hz). Starving the PMOS side as well, or a regulated ring supply, is not done and is
  listed in ``signoff/pending``.
* At the ss_cold crossing the ring bench stops in its supply pushing runs. At ss, 1.71 V and −40 °C
  the ring still drifts over its first 40 cycles, and the run at 1.685 V moved 1.4 to 1.6% between
  rises 10 to 25 and 25 to 40, so the script fails the bench (committed sheet, and scratch copies of
  the ring with a larger degeneration or a different floor). The noise budget's pushing runs stop at
  that crossing in the same way, and a scratch ring with twice the current stopped the ring bench at
  ss_hot (0.171%). The runs are not lengthened yet, so neither gives figures there.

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
* A 20-minute wake run locked 7% away from its own ring table, because the leaf netlists were
  rebuilt while it ran and its decks read different versions. Each run now copies the netlist it
  is given into its own folder, and every deck of the run includes that copy.
* When boost fell 40 cycles after wake, the detector error jumped from −15 to −242 ps at tt
  (−205 ps at ss_hot) and stayed over 100 ps for about 100 ns. The pump delivers about 44 fC
  (tt) and 69 fC (ss_hot) of extra charge into vctl, about 15 fC at the edge and the rest with the
  next pulses, measured with the pump alone and again by replaying the loop's own edges. The
  likely path is the switch of the replica buffer's boost sink, but the device was not isolated.
  The model now carries the charge. The circuit fix is open.

* The loop and model benches took 25.8 and 13.4 CPU minutes at tt. The detector, pump-on and
  boost-off decks stepped at 10 to 20 ps with the default tolerance, and their figures were
  limited by the Newton tolerance more than by the step. The loop bench also simulated four ring
  rows, three pump codes and five filter fractions for a comparison that reads one of each. Those
  decks now run at reltol 1e-4 with a 50 ps step, the boost-off deck lets boost fall at 235 ns
  instead of 395 ns, and the loop bench runs only what its comparison reads. The benches take 20.8
  and 11.0 CPU minutes (loop and model benches, tt, schematic).
* A longer step for the wake run did not keep its figures. Against a 10 ps, reltol 1e-4 run, a
  30 ps step moved the start error by 150 ps and the spur by 0.7 dB, and a 50 ps step by 296 ps
  and 1.0 dB, where the 20 ps step is 62 ps and 0.03 dB off. A 50 ps step at reltol 1e-4 ran
  longer than the 20 ps step, because the ring switches in every step. The wake run keeps its
  20 ps step (scratch runs of lock.sp at tt, schematic).
* A DC iteration limit of 200 cut the pump table's iterations by 64% in a scratch run without the
  sign-off's .spiceinit and raised them by 58% in the bench. The limit was left at its default.
* The crossing runs called ngspice without the sign-off's .spiceinit, so fingered devices took
  another model bin than in the sign-off (one ss_hot sample read 31.0 ps of static phase against
  49.2 ps). ``benches/crossings.py`` now writes the sign-off's .spiceinit into every run folder.
* The pump table's dc sweeps spent about 3 of the model bench's 10 CPU minutes at tt in gmin
  stepping, at nearly every point. In HSPICE compatibility mode ngspice solves each point of a dc
  sweep as a new operating point from the junction guess, and from there Newton and dynamic gmin
  stepping both fail on the pump's replica loop (through XMP_ref_cas). The deck now goes straight
  to source stepping, which cut the pump tables' iterations by 73% at tt, 38% at ss_hot and 59% at
  ff_cold. The currents moved by 5.6e-5 of their value at most (scratch runs of table_pump.sp,
  schematic).
* The model and loop benches ran their decks one after another (587 s and 1119 s at tt in CI),
  and the planted filter fault, which reruns the model bench at three corners two at a time, took
  934 s. The benches now run several decks at a time, with the ring table split into its mid-rail
  column and one run a band row. A row run reads the column from a binary rawfile, because a
  printed or ``.param`` value lost the last bits of the frequency that sets the row's step. The
  benches took 229 s and 1025 s at tt on a loaded machine, with the same figures except those from
  the pump rows, which moved in the fifth digit (``signoff sim``, tt, schematic).
* With three decks at a time in every model and loop job, the sign-off's first eight jobs ran
  about 18 processes on the 8 processors. The ring bench took 715 to 771 s, and the loop job at
  ff_cold, the longest, started at 586 s. A job now runs more than one deck only while the
  machine's run queue leaves a processor free, which it does in the planted faults and at the end
  of the spec rows, and in the next run the ring bench took 395 to 417 s and the loop job at
  ff_cold started at 395 s (two runs of ``.ci/run`` on clean clones).

* The wake runs had run the band nearest each target (bands 22, 31 and 3), so no transistor run
  covered the model's worst relock. The bench now wakes that case at every corner. At ss_hot
  (N = 18, band 27, +3.63% once the ring settles, code 12, ``fdiv`` leading by 1637 ps) the
  transistors relock 1060 ns after standby exit, as the model does from the same start, which
  misses the 1 µs relock. The error came within 100 ps 860 ns after standby exit, and the
  boost-off kick took it to −251 ps 100 ns later. The kick and the boost length are open in the
  pump, filter and logic, and the +3.6% pull-in alone misses the 650 ns aim (loop bench, ss_hot,
  schematic).
* The ss_hot spur had been read on a settling tail, where the error drifted from −62 to −32 ps
  over the judged cycles. The bench now fits a line to the judged errors and prints
  ``spur_settled = 0`` where it moves by 1 ps a cycle or more. On the new ss_hot case it moves
  by 4.2 ps a cycle and the spur reads −43.4 dBc, so the settled spur at ss_hot is not known.
* The model agreed within 51.3% with the ss_hot case above, against 27.1% in band 31. The model
  corrected the early boosted cycles up to 840 ps ahead of the transistors (at the ninth), with its
  vctl at 0.10 V against 0.31 V during the first pulse. With the pump's capacitance at vctl and the
  band's ring row from 0.05 to 0.95·VDD in the model, the same run gives 24.1% (loop bench,
  ss_hot, schematic, attempt 4 in ``signoff/attempts/agreement.md``).
* A wake run cut to the 650 ns relock aim (stop 870 ns after standby exit) judged the lock and the
  spur on the settling tail. The spur read −41.2 dBc at tt and −45.9 dBc at ff_cold (N = 22), and
  the ss_hot error still moved 1.8 ps a cycle, although every transistor wake had relocked by
  600 ns (loop bench, ``signoff sim``). The full run on the same sheets read −54.4 and −57.1 dBc
  with every error settled (sign-off run of ``.ci/run``). The run keeps the 1 µs relock limit from
  standby exit and the judged cycles.
* With ``pll_ctrl`` in the wake run through ``d_cosim``, ngspice cut ``trtol`` from 7 to 1 for
  the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), which it does for any XSPICE
  device. The deck sets ``xtrtol`` to 7, and the probe then took 21,133 Newton iterations against
  21,230 with the PWL sources (tt, schematic with the extracted detector and pump).
* ``d_cosim`` holds every output low through the operating point (scratch deck), where
  ``rst_div``, ``preset[1]`` and ``en_bias`` must be high. A ``dac_bridge`` with ``out_low`` above
  ``out_high`` inverts, but steps its output with no ramp (scratch deck). The bench wrapper sends these three active low,
  and a ``d_inverter`` ahead of each bridge restores them, high from the operating point on.

7. Wake bench
=============

* The first wake run stopped with "timestep too small" 6 ns after the clock started, and every
  measure failed because ``0.5*v(vdd)[0]`` needs a vector that was not saved. The bench runs with
  ``trtol=1`` and a 100 ps step limit, and takes the supply from a parameter. The step failure
  itself was not explained, and it has not come back at any corner.
* A 50 or 200 ps step limit at the default tolerance moved the pulse widths by up to 37 ps
  against a 5 ps reference. With ``trtol=1`` and 100 ps they agree within 3 ps.
* On the extracted detector and pump the first pump pulse at tt is 499 ps at the bench's own ring
  phase, but 1.25 ns when the first counted ring edge falls just after the divider's release,
  which puts the first ``fdiv`` edge 0.76 ns late (wake bench, scratch copies at the ends of the
  phase range). The release comes 300 ps after the reference edge, so the first edge lands from
  0.21 ns early to 0.76 ns late, and the detector's reset adds 0.43 to 0.49 ns to the pulse. The
  wake sequence is fixed, so the release is not moved. A 300 ps delay of the detector's reference
  gives 0.95 ns in the bench and is not built (``signoff/attempts/review_5_wake_phase.md``).

8. Ring converter and tails
===========================

* A linear control-to-current converter did not give a linear ring. vctl into a native NMOS
  degenerated by 10 kΩ of res_high_po gave a nearly straight current, yet the gain of band 16 at
  tt fell from 460 to 210 MHz/V across the window, because near 1 GHz the L = 0.3 µm stages run
  close to their unstarved speed and f grows only as I^0.4 to I^0.6. The degeneration was cut
  to a small fraction of that, and the native device's square law now bends the current up where
  the ring's f(I) bends down (22 to 28% gain spread).
* An lvt input device left the ring stopped at 0.3·VDD, because its Vgs at tens of µA was
  0.65 V. A native device (nfet_03v3_nvt) is still in strong inversion at 0.54 V.
* nfet_03v3_nvt at L = 1 µm stopped ngspice with "could not find a valid modelname". Its bins end
  at L = 0.908 µm, so L = 0.9 µm is used.
* A floor of four ibias units made the held band run 6.4% faster at 125 °C than at −40 °C
  (mid-rail, tt), because the beta-multiplier current rises 51% over that range while the native
  device's current falls. One ibias unit and a full-drive device whose current falls with
  temperature now share the floor, which gives +0.6% at 1.71 V and −3.8% at 1.89 V.
* Without the fixed MIM load the top band steps grew to 4.1% at tt and 5.0% at ss_hot, because
  each binary unit is a larger share of a smaller capacitance. The load was not restored, because
  band 31 at 0.5·VDD at ss_hot keeps only 0.7% over 1.067 GHz.
* At wake the ring's first period is 16 to 22% slow. The tail gates, parked at vss in standby,
  take their charge from ``vg`` through the tail-gate switch. A 0.45 pF capacitor on ``vg`` and the
  mirror restore it, and the ring is within 0.5% 8 to 17 ns after ``en``.
* The ring's phase noise rose 18 dB when its tails were fed from one mirror. The tail master
  (W 4 / L 0.3 µm) drove three W 45 µm tails at a ratio of 11.25, so its flicker current reached
  every stage eleven times larger and in phase (80% of L(1 MHz) at tt). The converter now runs at
  8 times the current with 8 parallel copies of every device, so the mirror ratio is 1.41 and the
  master has 8 times the area. L(1 MHz) at tt went from −77.6 to −84.7 dBc/Hz and the jitter
  estimate from 19.7 to 9.2 ps.
* ``mult`` on a kit resistor has no effect in simulation. The res_high_po subcircuits use it only
  for mismatch, and the ``m`` that xschem adds is not applied either, so a resistor with mult 8
  simulated at its single value. Parallel resistors are drawn as separate instances. Transistor
  ``mult`` works (8.0 times the current, checked).
* Widening the tail-gate switch to cut its noise stiffened ``vt`` and raised the gain spread
  (24.6% at 1×, 25.1% at 2×, 25.5% at 4×, tt). The switch is at 2×, which meets 12 ps at ss_hot
  and leaves the spread at 25.1% at tt, over the 25% row.
* A PMOS tail above each pull-up, gated from the converter's diode, raised the supply pushing
  from 876 to 1024 MHz/V at tt instead of lowering it (ring bench, scratch copy). The tail is too
  strong to fix the pull-ups' current, so they still see the supply, now through a series
  resistance (the tail's operating point over the cycle was not checked). The ring is unchanged
  (``signoff/attempts/supply_pushing.md``).
* A floor taken from the full-drive device alone kept the bias cell's noise out of the tails, but
  it grows at −40 °C and 1.89 V. With it, band 0 settled at 0.977 GHz at mid-rail at ff_cold and
  the gain fell to 197 MHz/V (ring bench, scratch copy). The floor keeps its split
  (``signoff/attempts/review_11.md``).

9. Boost array and replica buffer
=================================

* A symmetric OTA as replica buffer had up to 27 mV of random offset in one ss_hot sample, from
  its 1 µm² mirror devices. Every millivolt between dummy and out moves about 0.1 fC a pulse
  through the switch-node capacitance, so code 0 at ss_hot and 0.3·VDD gave 64 ps. The buffer is
  a two-stage amplifier again, with 16 µm² devices and a large sink.
* With all four switch gates driven through NAND and NOR gates with ``en``, the nominal static
  phase moved with vctl by up to 2 fC at code 0 (43 ps at ff_cold, 0.7·VDD), and the dead-zone
  gain scattered with mismatch. The detector drives the normal switches directly again, and
  gates steer only the boost array.
* At a 50 ps maximum step the charge a cycle near zero offset wandered by 0.3 to 1 fC, which at
  code 0 is 10 to 35 ps and swung ``dz_gain_pct`` from −71% to 249% between samples. Steps of 20
  and 25 ps still wandered. The detector-and-pump bench runs at a 10 ps maximum step, which costs
  about 2.7 times a transient.
* The same bench then read each cycle's charge 0.1 to 0.22 fC off a reltol 1e-5 run, even at its
  10 ps step, which gave a code 0 dead-zone gain of 84% at tt against 111%. The error came from the
  truncation-error tolerance across each pump pulse, not from the step limit. The deck's
  ``option trtol=1`` in its control section had no effect, because the ``reset`` before each code
  drops options set there. The deck sets ``.option reltol=1e-4 trtol=1`` and a 100 ps step limit
  now, which holds every charge within 0.06 fC of the reference at six corner points and three
  ss_hot samples, and takes a run at tt from 163 to 50 CPU seconds.
* Most of that error was the measurement, not the simulation. ``meas integ`` applies Simpson's
  rule wherever two or three steps are equal, and across the corners of a pump pulse at the step
  limit it read each cycle's charge up to 0.22 fC off (10 ps step, default tolerance, tt) and
  0.28 fC off (400 ps step, trtol 1, ff_cold). The trapezoidal integral of the same probe current
  was within 0.03 and 0.013 fC of the reference. The deck reads the charge off the running
  trapezoidal integral now, which allows a 1 ns step limit, one settle cycle and a 263 ns
  transient. A run takes 35% fewer Newton iterations, and every charge stays within 0.033 fC of a
  reltol 1e-5 run at all nine corner and vfrac points and two samples (scratch runs of pfdcp.sp
  with the sign-off's .spiceinit, schematic).
* The wake bench ran fifty standby cycles before the wake edge. It starts from the standby
  operating point, so five give the same first pulse, pump turn-on and control step (tt, within
  0.2 ps and 0.01 mV) in 213 CPU seconds against 385.
* The wake bench ran its ring and the divider's clock from the ring's enable, 40 ns before wake,
  and stopped 10 ns after the control step was read. At a 5 ps step, three standby cycles with
  both started 5 ns before wake and the run ended 1 ns after the control step give the same
  figures within 0.1 ps and 0.001 mV at tt, ss_hot and ff_cold. The bench now runs that way in
  39 to 40% fewer Newton iterations. At its own step the first offset moves by 1 to 3 ps, which is
  the step's own noise: against the 5 ps run it was off by up to 2.1 ps before and 1.2 ps after.
* The first ``cp_on_ns`` measure failed, because the normal current no longer depends on ``en``.
  The measuring pump holds boost high, so ``en`` admits the boost array and the current steps from
  Icp to 4·Icp.
* A DC match pump inside the detector-and-pump bench made each run 3.8 minutes, with gmin
  stepping at every point. The match sweep is a bench of its own (``benches/pump.sp``).
* The old pump's boost tapped Rref and ran its mirrors at four times their density, which gave a
  ratio of 3.1 to 3.9 and up to −38% mismatch at ss_hot, code 31, 0.7·VDD. The boost array has
  its own sources, cascodes and switches on the normal array's gates, and gives 4.000 within 0.55%.
* The buffer's extra 600 µA sink was switched by ``boost``. When boost fell, the output stage
  still sourced 800 µA, so 600 µA ran into the dummy node until the buffer caught up, and the next
  pulses carried the error onto vctl. The pump added 15.1 fC in the cycle of the edge and 15.8 fC
  over the nine cycles after it at tt, and 16.9 and 33.3 fC at ss_hot. The sink is switched by
  ``en`` now, which rises with boost at wake, and the same runs give −0.002 and 0.012 fC at tt and
  0.19 and 0.15 fC at ss_hot (``table_boost_off.sp`` at the N = 20 code with the corner's header,
  scratch runs, schematic).
* With 800 µA always in the output stage, its x16 device ran at four times the mirror load's
  current density, and the idle buffer's offset moved from −0.2 to −2.8 mV at mid-rail (tt). The
  nominal static phase at ss_hot rose by 4.6 ps at its worst point (code 0, 0.3·VDD, 32.1 to
  36.7 ps) and by 12 ps at code 0 and 0.7·VDD. The output device is x32 now and the mirror 5/3.2
  at the same 16 µm², which matches their densities at 800 µA. The offset is −1.3 to +0.3 mV over
  the window, and the nominal static phase at ss_hot is 31.7, 26.9 and 24.1 ps at 0.3, 0.5 and
  0.7·VDD against 32.1, 27.9 and 24.7 ps before (pfdcp bench, no samples, schematic).

* The boosted chain held fdiv up to 189 ps early at 0.7·VDD and 131.5 ps late at 0.3·VDD while
  its currents matched within 0.55%, because each boost switch was gated by a NAND or NOR from the
  detector's outputs and turned off late at one end of the window. Carrying the boost current
  through the normal switches instead, joined by static switches on ``boost`` and ``en``, left the
  9 µm up switch 0.28 V short at ss_hot and 0.7·VDD (boost_match 20 to 25%), and switches wide
  enough for five times the current raised the normal chain's static phase there to 88.6 ps
  (schematic, scratch copies). The boost switches now take the detector's own outputs through pass
  gates held by ``boost`` and ``en``, at 11 µm (up, standard pfet) and 3 µm (down), and the
  boosted chain reads 44.4 ps at worst at every corner and vfrac (``make pfdcp-boost``, extracted,
  nominal, ``signoff/attempts/boost_case.md``).
* With the boost gating removed, the operating point of the detector-and-pump benches at ff_cold
  failed every stepping method for one trial pump, and the transient started with vctl at 0.02 V.
  A ``.nodeset`` of the replica's dummy node at the bench's control voltage removes every such
  failure and leaves converged runs unchanged to 0.01 ps.
* The new pump moved the normal chain's worst static phase sample at ss_hot and 0.3·VDD from 55.9
  to 58.8 ps against 60, and at the ss, 1.71 V, −40 °C crossing from 58.1 to 61.0 ps, with its
  nominal figures within 1.5 ps of the old pump's. The pump's fixed-seed samples differ by up to
  2.59% between up and down currents, which sets the worst sample more than the boost design
  does. The crossing is listed in ``signoff/pending`` (``crossing_static_phase``).

10. Loop model
==============

* Model edge times were 2 ps off during boosted acquisition. The pump current was taken at the
  start of each 250 ps step, and the boosted pulses drive vctl to 1.33 V, where the up current
  falls steeply. The current is now taken at the midpoint of a trial step and the step is 50 ps
  while the pump drives, which agrees with a 5 ps step to 0.07 ps (synthetic parameter set).
* The model corrected the boosted acquisition about 120 ps a cycle faster than the transistor
  loop (agreement 20.8% at tt, 34.8% at ss_hot). The ring table reads each band 3 to 9 cycles
  after start, before the ring has settled, and in the wake run the ring settles 0.73% (tt) and
  1.49% (ss_hot) below the table. The model multiplies the table by ``ring_settled``, the wake
  run's settled frequency over the table's, and with the boost-off charge above the agreement
  becomes 6.9% at tt and 10.1% at ss_hot (model rerun against the saved loop runs).
* Long boosted pulses deliver less charge in the loop than the tables give (0.56 to 0.79 of the
  table in the first cycles at tt), because vctl swings about 0.5 V during the pulse. An extra
  C2 while the pump drives, from the measured up branch, gave 6.1% at tt but 20.7% at ss_hot,
  where the first pulses are down. It was taken out, and the down branch is not measured yet.
* The ff_cold agreement run drove the model's vctl to 1.890 V in the first cycle and fired the
  rails assertion, because the model held the pump current flat beyond the table's grid at
  0.95·VDD. Past the grid the up current now falls linearly to zero at VDD and the down current
  to zero at ground. Replayed against the saved transistor runs of the last CI, the assertion is
  gone and the agreement moves from 21.5 to 20.7% at ff_cold and 27.5 to 27.1% at ss_hot (tt
  unchanged). Every relock of the model bench at the three corners and the crossings is unchanged,
  and the two rail assertions of the ss_rc_low crossing are gone (model reruns with the saved
  parameter files).
* The model bench stopped at ss_hot. The calibration at N = 22 set ``cal_fail``, because band 31
  settles at 1.059 GHz at the mid-rail preset, 3.7% under 1.1 GHz, while the ring bench, which reads
  the ring in its first cycles, gives 1.075 GHz and passes ``search_high``. Not fixed: the ring
  needs more reach at its top band, and the ring bench should read the settled ring.
* At ff_cold a relock case ran in band 10, which the ring table holds at mid-rail only. The grid
  bands are chosen in the ring deck from the raw table, and the settled-frequency scaling applied
  afterwards moved band 9 under the target, so band 10 became the band above it. The gain rule gave
  code 0, vctl reached the rail and two model assertions fired. The deck now runs one more band
  either side of each target, and the ff_cold model bench passes (relock 80 to 300 ns).
* Timed from ``stby`` at the logic's pin instead of the ring's enable, relock grew by 60 ns and
  missed its row at ss_hot (1060 ns, N = 18, band 27, model bench). Every relock waits for boost to
  end and then recovers from the boost-off kick, so no boost length meets the row there while the
  kick stays (1020 ns at 32 cycles, ``make boost-sweep``). Open until the kick is removed from the
  pump and filter; with it at zero the worst is 780 ns. The kick was then removed in the pump and
  the filter (sections 2 and 9), and the model gives 620 ns at worst.
* The model still corrected the first boosted cycles faster than the transistors (agreement 31.5%
  at tt, 27.1% at ss_hot, 20.7% at ff_cold). The nodes behind the pump's conducting switch follow
  vctl and are handed to the replica when it opens, so they keep part of each pulse's charge, and
  the wide pulses take vctl past the ring table, where the model held the ring flat. The model
  now adds the measured capacitance behind each switch to C2 while it conducts (255 fF for the
  boosted up branch at mid-rail at tt) and runs its bands from 0.05 to 0.95·VDD. The loop bench
  gave 7.0, 12.2 and 7.6% on the wake cases of that time (N = 20, 22 and 18), and 26.9, 30.7 and
  19.6% once each corner woke its worst relock case on the mended sheets (sign-off run of
  ``.ci/run``, ``signoff/attempts/agreement.md``).
* With the kick at zero the worst relock was still 780 ns at ss_hot, 250 ns above the aim. The
  boosted pulses of the +3.56% case drive 4·Icp·R/2 = 2.1 V, so vctl sits near ground for most of
  each pulse, the down current and the ring's gain fall there, and C1 discharges only through
  R/2. A larger C2 bought 20 to 40 ns for 3 to 10° of boosted margin. R/2.75 in boost with the
  present current gives 600 ns and a boosted margin of 51 to 60° in the model. The filter now
  keeps R/2.75 in boost, and the ss_hot case relocks in 600 ns on transistors against 580 ns in the
  model from the same start (loop bench, ``signoff/attempts/relock.md``).

* Judged at lock points across the control window, relock misses its row where a drifted held
  band locks near 0.7·VDD: 1404, 1884 and 1221 ns at tt, ss_hot and ff_cold, against 480 to 620 ns
  for the mid-rail residual cases (model bench, pump before the boost change). The 8 to 10% step
  drives the boosted vctl to the top rail, where C1 charges only through R/2.75, and the boosted
  loop acquires it about 1.2 µs after ``stby`` whatever the boost length, current or preset tap.
  The limit holds from 0.30 to 0.60·VDD (``doc/relock_window.txt``). Open until the held band is
  re-centred at standby entry, which keeps the wake's step within about 5%.

11. Control logic
=================

* On the synthetic parameter set the bench's icp check failed in 13 places, each code 2 or 3
  steps from ideal. The synthetic pump tables give Iu·R = 0.0283·VDD, where the pump is built for
  VDD/40. The set stands in for the model's own tests only, and the bench runs on the measured
  corner files.
* On the measured corner files the bench reports three failures. At ff_cold, N = 20, the gain
  calibration picks icp 11 against an ideal 9, and in the override case at tt the loop does not
  lock within 1000 reference cycles. The causes are not found yet. The harness and the Python
  rule also differ by one code or one band now and then, from the phase of the count window.
* A cold start on a set with no band in reach closed the loop on band 31 and slipped for the
  whole bound of 12,000 cycles, which cost 154 CPU seconds. The harness stops as soon as a failed
  calibration parks.
* At N = 22 on the synthetic set the logic picked band 20 where band 21 is 0.2 MHz nearer. A
  128-cycle window cannot resolve 0.02 counts, so the harness accepts any band within one count
  of the nearest.
* Icarus 13 compares a ``case`` on a ``string`` wrongly, crashes on ``.atoi()`` or ``.atoreal()``
  called on an element of a string array, reads a ``"\r"`` literal as the letter r, and cannot pass
  a string parameter on from another parameter. The model and benches copy to a plain string
  first, use byte codes, and name the corner files as literals.

* The logic bench counted band 4 at ff_cold as 1.82 counts from the target where band 3 was 0.45
  counts from it. The bench computed its expected counts from the raw ring table while the model
  scales it by ``ring_settled``. The bench now scales the table the same way, which leaves band 4
  at 1.74 counts against 0.53, still one failure.
* That failure came from the count itself. A 128-cycle count reads one high or one low with the
  phase at which its window opens. Band 4 read 129 and band 3 read 127, and the tie went to band 4
  because the successive approximation had counted it first. The search now counts its result, and
  each band towards the target, over 512 cycles, steps on while each reads no farther on the same
  side, and keeps the nearer of the last two. On a hand-written set with the same two-band gap at
  every N, searched at eight settling times, the old rule failed 3 of 24 searches and the new one
  none (logic bench, model).
* With the search's new window phases, the gain calibration at ss_hot and N = 20 picked icp 16
  against an ideal 14. The gain target assumed a filter impedance of 0.967·R at 2.5 MHz, which
  holds for C2 = 0.8 pF. The measured C2 of 0.29 to 0.35 pF gives R within 1.2%, so every pick sat
  0.6 to 0.9 code high, and one count of ΔC took it past one step. The target is now 161 units of 8
  counts, and every pick on the measured files is within one step (logic bench, model).
* The bench expected ``cal_fail`` clear in every cold start. At ss_hot and N = 22 the old 128-cycle
  count met that only by reading band 31, 3.36 counts short, as 3 counts. The cold start now
  expects ``cal_fail`` from the kept band's error against the 3-count tolerance, and accepts either
  value within a quarter count of it.
* A loop that never locked stayed in tracking with ``lock``, ``lol`` and ``cal_fail`` all low,
  because the window difference was carried only while locked and tracking had no time limit. The
  difference is now carried from the close on, and ``lol`` also fires when lock has not come
  within ``ACQUIRE`` windows. The scaled-ring and hunting-count cases cover both rules (logic
  bench, model).
* Carried from the close as it stood, the first window would have fired ``lol`` on every close. A
  monitor on the window read −2 at every close of the bench, because the divider's first edge
  comes one period after its release and the count is read 1.5 periods late. Two counts are added
  to the first window's difference.
* The scaled-ring case first closed with boost on, and the model flagged boost falling while the
  pump drove. With the ring 1.2 times too fast the detector's pulses cross the falling edge where
  boost ends, and the logic cannot see them. The case runs with boost off. On a real wake onto a
  moved ring boost ends the same way, which costs nothing on a loop that is about to recalibrate.
* Once the ring rows ran from 0.05 to 0.95·VDD, the scaled-ring case failed. With the ring 1.2
  times faster, band 25 reaches 1.1 GHz at 0.259·VDD, so the loop locked there with no ``lol``.
  Scaled beyond the band's reach, 1.4 times faster or 1.2 times slower, the recalibration kept band
  14 or band 30, whose model rows hold only the mid-rail point. The model's ring stopped at both
  gain presets, ΔC read 0, ``icp`` was clipped to 0 with ``cal_fail``, and every ``lol`` restarted
  a calibration that ended the same way. The logic acted as specified. The case now runs at N = 20
  with the ring 1.2 times slower, which leaves band 22 at most 983.5 MHz, and locks in band 27
  (logic bench, model on the tt file).
* Timed from ``stby`` falling just after a rising edge, the bench's ss_hot wake relocks in 1020 ns
  with the 40-cycle boost (960 ns from ``en_vco``), 820 ns with 24 cycles and 1080 ns with 8 (logic
  bench, model on the measured files). The synchroniser and W take 100 ns before the loop closes,
  and the rest is the loop's own settling after boost. The logic bench no longer holds the wake to
  1 µs, which is the model bench's row, and requires the error to settle within 2 µs. The boost
  length and the boost-off kick are chosen with the model and the pump.
* A ring moved by a supply change after standby but still within the held band's reach relocks
  outside the control window at the end of window 5 with no ``lol``: 0.806·VDD on the ff_cold
  file with the ring 0.87 times as fast at N = 18, 0.195·VDD on the ss_hot file 1.15 times as
  fast at N = 22, and 0.259·VDD on the tt file 1.2 times as fast at N = 22 (logic bench, model,
  boost on). Once settled the count is exact wherever vctl sits, and the boosted acquisition never
  moves ``fdiv`` half a reference period, so no count rule sees it. The cases stay in the bench
  as misses listed in ``signoff/pending``, and a sense of vctl is not built
  (``signoff/attempts/vctl_window_lock.md``).

12. Noise budget
================

* The ring noise run at ff_cold stopped on NaN. ngspice reports NaN channel noise for a band
  switch held at exactly 0 V drain-source and leaves it out of the device total. The reader
  accepts NaN only in such an unused generator of a device whose total is finite, and the devices
  must still add up to the ngspice total within 2%.
* KLU gives wrong ``.noise`` figures, so the noise decks set ``option sparse``.
* Fingered devices (nf > 1) take their model bin from W/nf only under the kit's
  ``ngbehavior=hsa``. The noise decks run in folders of their own without it, and a native
  W 3.6 µm, nf = 8 device gave 266 µA there against 251 µA in the sign-off run. The ring uses
  ``mult`` instead of ``nf`` for this reason.

13. Layout and extraction
=========================

* The first run on the drawn pump gave 108.7 ps of static phase at ss_hot. Magic's extraction,
  merged to one device a finger group, wrote ``m`` alone, and the kit scales a device's mismatch by
  its ``mult`` parameter, so each merged group drew the mismatch of a single finger. ``make
  extract`` now writes ``mult`` equal to ``m``, as the sheets do, and the same layout gave 60.6 ps.
* Magic's and KLayout's DRC both passed while the pump's right vdd bus crossed the metal3 plate of
  the dummy capacitor. LVS found the vdd to vss short. The bus is kept clear of the plate.
* Extraction cost the static phase row its margin: 60.6 ps worst of 12 samples at ss_hot against
  49.3 ps on the sheets, with fdiv late in every sample. The up steering switch turns on from vctl,
  which leaves it 0.5 V of gate drive at 0.3·VDD, and the down switch is as weak at 0.7·VDD. The
  drawn switched nodes (24 fF and 16 fF) made both slower to take their current. The switches are
  now 9 µm (up) and 4.5 µm (down) wide, and the row is 55.9 ps (``signoff/attempts/static_phase.md``).
* A merged extraction, timed in wall seconds on the busy machine, looked 1.7 times slower a Newton
  iteration than the sheets. Rerun alone, the sheets took the same time, and the iteration counts
  were equal. Costs are compared by iterations and time points.
* The drawn detector's reset pulse was 627 ps at ss_hot against 372 ps on the sheet. Most of it
  is the delay chain, 223 ps drawn against 110 ps on the sheet, whose 0.84/0.42 µm inverters drive
  their own drops to the channel and the reset NAND's 2 µm gates. Delay inverters four times as
  wide and qb pull-ups twice as wide give 387 ps, but the shorter pulse raised the nominal static
  phase at ss_hot and 0.3·VDD from 39.6 to 50.3 ps, so the detector is unchanged
  (``signoff/attempts/reset_pulse.md``, detector table and pfdcp bench in scratch copies,
  extracted).
* Moving the reset NAND's dn input to the dn end of the reset logic, so that ``q_dn`` no longer
  crosses it, needed two more channel tracks. The longer drops to the lowered nfet row made the
  pulse 643 ps at ss_hot, 16 ps longer than before.
* The boosted detector and pump hold fdiv 131.5 ps late at 0.3·VDD and 189.2 ps early at 0.7·VDD
  at ss_hot, code 0, against 3.7 ps at mid-rail (``make pfdcp-boost``, extracted, nominal). The
  boost gating releases each boost switch through weak devices (0.84 µm NAND pull-ups on the up
  side, 0.42 µm NOR pull-downs on the down side), so the switch whose gate has further to travel
  at that end of the window stays on longer. At 2 and 1 µm the error at 0.3·VDD halves to 68.8 ps,
  but 165.2 ps is left at 0.7·VDD, and boost switches 1.5 times wider on top read worse (76.9 ps
  at 0.3·VDD, scratch copies, ss_hot). The boost switches were then driven from the detector's
  own outputs through pass gates, which gives 44.4 ps at worst (section 9,
  ``signoff/attempts/boost_case.md``).

14. Stock flow
==============

* The first run of ``flow/run.sh`` stalled in the floorplan's timing repair at -10.4 ns of setup
  slack at the slow corner. The platform maps every adder to a ripple chain of full-adder cells,
  and the window arithmetic behind the count synchroniser ran through three such chains in half a
  reference period (-12.85 ns on the synthesized netlist). The configuration leaves the adders to
  abc, which gives -3.66 ns on the synthesized netlist.
* The routed block then missed setup at the slow corner by 2.40 ns (flow bench). The count that
  ``fdiv_counter`` samples on the falling reference edge is decoded from Gray and used by the window
  arithmetic of ``pll_ctrl`` in rising-edge registers, so the path has half a period. The flow's
  repair cannot recover it. The synchroniser's second stage now takes the rising edge, so the
  decode and the arithmetic have a whole period at the same latency, and the routed slack is
  +1.38 ns (``signoff/attempts/flow_setup_slow.md``).
* At 40% utilisation and a placement density of 0.60 the detailed router began with 1,752
  violations and took 23.7 CPU minutes. A core at 25% and 0.45 began with fewer and took 16.0
  (four cores, same RTL), so the configuration uses the sparser core.
