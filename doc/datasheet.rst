=========================================================
datasheet.rst: 1 GHz transmit-clock PLL on SKY130
=========================================================

1. Design
=========

salientpll is an integer-N charge-pump PLL that makes the transmit clock of a SKY130 serializer. A
50 MHz reference and a feedback divide of 18, 20 or 22 give 0.9, 1.0 or 1.1 GHz from one 1.8 V
supply (1.71 to 1.89 V) over −40 to 125 °C.

The detection chain has no dead zone. The tristate PFD keeps both pump switches on for a minimum
pulse sized at the slow corner, and the current-steering pump keeps its sources running and steers
them between the filter and a dummy node that a replica buffer holds at the control voltage. Small
phase errors are therefore corrected linearly. The pump's unit current is a fraction of VDD over a
resistor matched to the filter's resistor, so Icp·R holds over process and temperature.

The ring oscillator has three lightly starved stages at twice the minimum channel length. Its
range is set by a 5-bit bank of switched MIM capacitors and its fine tuning by the control voltage.
The divider is a TSPC 4/5 prescaler with program and swallow counters (N = 4P + S).

2. Blocks and ports
===================

Each leaf block is an xschem schematic in ``xschem/``. The divider and the analog core above them
are SPICE in ``spice/``. Every port below is in addition to ``vdd`` and ``vss``, and every control
is a rail-to-rail level.

=========== =========================================================== ==========================================
Block       Ports                                                       Function
=========== =========================================================== ==========================================
bias        en, ibias_cp, ibias_vco                                     Beta multiplier with start-up, 10 µA outputs
pfd         ref, fdiv, en, up, upb, dn, dnb                             Tristate PFD, reset through a sized delay
cp          up, upb, dn, dnb, icp[4:0], boost, ibias, en, out           Icp = Iu·(12 + icp), ×4 with boost
lf          vctl, preset[1:0], boost                                    R + C1 in parallel with C2, preset ladder
vco         vctl, band[4:0], en, ibias, ck                              Three starved stages, 32 MIM bands
outbuf      ck, out                                                     Tapered inverter chain into 100 fF
presc45     ck, mc, rst, pck                                            TSPC ÷4/÷5
pcount      pck, p[3:0], rst, fdiv, load                                TSPC program counter
scount      pck, s[1:0], load, rst, mc                                  TSPC swallow counter
divider     ck, p[3:0], s[1:0], rst, fdiv                               N = 4P + S
pll_core    ref, fdiv, out, band, icp, boost, preset, p, s, enables     The whole analog loop
=========== =========================================================== ==========================================

The divide settings are listed below.

==== === === =========
N    P   S   Output
==== === === =========
18   4   2   0.9 GHz
20   5   0   1.0 GHz
22   5   2   1.1 GHz
==== === === =========

3. Results
==========

The table gives every row of the specification at the three sign-off corners. Each figure comes
from the schematic netlists with junction areas and estimated wire loads, through the bench named
beside it, as run by ``make check`` (``signoff run signoff/pll.toml``). The static phase error is
the worst of 12 fixed-seed mismatch samples at vctl of 0.3, 0.5 and 0.7·VDD, and the dead-zone gain
is the range over those three voltages. Rows of the model and the logic are not built yet and are
listed in ``signoff/pending``. The rows ``search_low``, ``search_high`` and ``search_step`` are the
project's own: they hold the reach of the band search at its 0.5·VDD preset.

================ ================= ============= ============= ============= ========= ==========
Row              Limit             tt            ss_hot        ff_cold       Bench     Source
================ ================= ============= ============= ============= ========= ==========
range_low        ≤ 0.9 GHz         0.570         0.404         0.822         vco       schematic
range_high       ≥ 1.1 GHz         1.534         1.196         1.992         vco       schematic
band_overlap     ≥ 5 %             12.07         10.32         13.25         vco       schematic
static_phase     ≤ 60 ps           35.0          52.2          27.2          pfdcp     schematic
dead_zone        50 to 150 %       108 to 125    106 to 127    113 to 128    pfdcp     schematic
lock_typical     ≤ 100 ps          25.8          (not judged)  (not judged)  loop      schematic
lock_corners     ≤ 100 ps          25.8          57.1          4.4           loop      schematic
lock_start       ≥ 1000 ps         1309          1298          1320          loop      schematic
spur             ≤ −35 dBc         −62.5         −57.6         −70.0         loop      schematic
power            ≤ 14 mW           2.73          (not judged)  (not judged)  loop      schematic
search_low       ≤ 0.927 GHz       0.624         0.440         0.905         vco       schematic
search_high      ≥ 1.067 GHz       1.430         1.120         1.858         vco       schematic
search_step      ≤ 6 %             3.94          4.62          3.24          vco       schematic
bandwidth        1.75 to 3.25 MHz  pending                                   model     model
phase_margin     ≥ 55°             pending                                   model     model
relock           ≤ 1000 ns         pending                                   model     model
jitter           ≤ 12 ps           pending                                   model     model
agreement        ≤ 20 %            pending                                   loop      model
logic and flow   see the limits    pending                                   logic     RTL
================ ================= ============= ============= ============= ========= ==========

4. Loop parameters
==================

The ``loop`` bench measures the blocks at each corner before its lock run, picks the band and pump
code, and presets vctl at the voltage of lock. The crossover and phase margin below are computed
at N = 20 from the measured impedance at vctl (filter with pump and ring attached), the measured
pump currents and the ring's gain at lock, with the sampling lag included. They stand for the model
rows until the model is built. All figures in the table come from the ``loop`` bench on the
schematics.

=================================== ========== ========== ==========
Quantity                            tt         ss_hot     ff_cold
=================================== ========== ========== ==========
Band at lock                        20         28         6
Ring gain at lock (MHz/V)           266        253        366
Pump code and Icp (µA)              16, 83.0   20, 75.2   7, 71.1
Crossover fc (MHz)                  2.49       2.49       2.52
Phase margin (°)                    57.5       55.9       57.3
CPU time of the loop job (minutes)  9.6        6.9        9.0
=================================== ========== ========== ==========

The ring bench and the divider bench give the ranges below. The divider must count right at 1.2
times the highest frequency that the band search can probe, which is band 31 at 0.5·VDD.

============================================ ========== ========== ==========
Quantity (schematic)                         tt         ss_hot     ff_cold
============================================ ========== ========== ==========
Ring gain at 0.45 to 0.55·VDD (MHz/V)        360        327        368
Largest band step (%)                        3.94       4.62       3.24
Band 0 at 0.5·VDD (GHz)                      0.624      0.440      0.905
Band 31 at 0.5·VDD (GHz)                     1.430      1.120      1.858
Divider fmax, every N exact (GHz)            3.2 (grid) 2.5        3.2 (grid)
Ring power near 1 GHz (mW)                   1.45       1.10       1.94
Buffer power into 100 fF (mW)                0.61       0.56       0.68
============================================ ========== ========== ==========

The divider figures come from ``make bench BENCH=divider`` (``benches/divider.sp``), whose
frequency grid stops at 3.2 GHz. Its count is exact for N = 18, 20 and 22 at every corner, and the
first ``fdiv`` edge comes exactly N ``ck`` cycles after the release of ``rst``.

5. Control logic
================

The control logic (``pll_ctrl``, SystemVerilog, clocked by ``ref``) is not built yet, so the loop
is run with its controls driven from the testbench. It must keep to the rules below, each of
which closes a failing case found in review.

* Band search and gain calibration run with the divider counting, the PFD held in reset and vctl
  preset by the filter's ladder (0.5·VDD for the search, 0.45 and 0.55·VDD for the gain). The pump
  never drives vctl during calibration, and vctl stays within 0.35 to 0.65·VDD.
* A write of P or S is a mode change. Lock is cleared, and band search and calibration run again.
* A calibration-valid flag is cleared by reset, by a recalibration and by a write of P or S, and is
  set when gain calibration ends. A wake from standby without it runs band search and calibration
  before the loop is closed. A standby entered during a search leaves the flag clear.
* While locked, the count difference of each 128-cycle window is carried into the next. Loss of
  lock is flagged, and lock cleared, when the carried difference reaches two counts, so a steady
  error of 0.7% is caught as surely as a large jump.
* On wake the divider's ``rst`` must fall close to a ``ref`` edge, so that its first counted
  ``ck`` edge, which can fall anywhere in one ring period, lands centred on the next ``ref`` edge.
  With ``rst`` 300 ps after the edge, the first pump pulse reaches 1.07 ns for about 10% of ring
  phases at tt (``benches/wake.sp``, phase sweep).
* The held band must stay inside the control window over temperature and supply after
  calibration. The drift budget and its compensation through ``ibias_vco`` are still open.

6. Changes from the SiGe BiCMOS original
========================================

The loop follows the 10 and 20 GHz synthesizers of M. Sié, "Monolithic microwave frequency
synthesizers at 10 and 20 GHz in 0.25 and 0.35 µm SiGe BiCMOS technologies" (doctoral thesis,
chapters 2 to 4), with the changes below.

* The ECL 4/5 prescaler and programmable divider (chapter 2) are replaced by TSPC cells. CMOS at
  1.8 V has no fast bipolar pair, and TSPC flip-flops reach the 1.3 to 2.6 GHz needed here with no
  static current.
* The LC oscillators of chapter 4 are replaced by a three-stage ring with switched MIM bands. The
  ring needs no inductor and is far smaller than a tank at 1 GHz. Its wider spread over corners is
  taken up by the bands and a calibration, and its higher phase noise by the wide loop bandwidth.
* The PFD keeps its delayed reset against the dead zone (chapter 3, section 3.1.4). The XOR filter
  of the reset spikes is not used, because a current-steering pump whose sources stay on gives
  equal up and down charge at balance.
* The pump's simple mirrors (chapter 3, section 3.2) become cascoded steering with a replica-held
  dummy branch, so that up and down currents match over the control window. Its current scales
  with VDD over a resistor matched to the filter, so the crossover holds over corners.
* The loop bandwidth is 2.5 MHz, a twentieth of the 50 MHz reference, against about 0.4 MHz in the
  original, because relock from standby must finish within 1 µs.

7. Runs at the crossings
========================

Each block's shortest bench was run once outside CI at the crossings of the ranges, with plain
ngspice and a header written like the sign-off one. The table lists the results, all on the
schematics.

============ ==================================================== =============================================
Block        Condition                                            Result
============ ==================================================== =============================================
bias         ss, 1.71 V, −40 °C and ff, 1.71 V, 125 °C            Starts at both ramps, 6.19 and 17.30 µA out
vco          ss, 1.71 V, −40 °C, res and cap high                 0.407 to 1.245 GHz, overlap 9.5%, step 5.04%
vco          ff, 1.71 V, 125 °C, res and cap low                  0.638 to 1.485 GHz, overlap 11.5%
vco          ss, 1.71 V, 125 °C, res and cap low                  0.564 to 1.263 GHz, overlap 10.0%
vco          ff, 1.89 V, −40 °C, res and cap high                 0.595 to 1.889 GHz, overlap 12.4%, step 5.03%
pfdcp        ss, 1.71 V, −40 °C                                   static phase 9.3 to 10.0 ps, gain 92 to 102%
pfdcp        ff, 1.71 V, 125 °C                                   static phase 0.9 to 14.0 ps, gain 111 to 120%
divider      ss, 1.71 V, −40 °C and ff, 1.71 V, 125 °C            Exact to 2.3 and 3.2 GHz
============ ==================================================== =============================================

The bias output falls to 6.19 µA at the slow and cold crossing. The ring and pump keep working
there, but the spread is wide and belongs to the beta multiplier itself. The lock run was not run
at the crossings.

8. Open items
=============

Every row, cell and fault not met or not built yet is listed in ``signoff/pending`` with its
reason, and CI prints that list. The planted fault that removes the detector's reset delay is not
caught. Without its delay chain the detector's own reset loop still keeps t_on at 151 to 248 ps,
over three times the pump's turn-on of 44 to 75 ps, so no dead zone appears. The pump is not slowed
to catch it.
