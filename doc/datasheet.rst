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

RESULTS_SECTION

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
