======================
robias design review
======================

1. Method
=========

The architecture was reviewed before design work by reading and hand
calculation. Each reviewer had only the requirements and the architecture,
and reported only faults that could be shown with a concrete failing case.
A second reading of the architecture added cases S1 and S2. Nothing was
simulated in either review. The fixes are built into the first cut of the
circuit, and the last column names the bench or run that covers each case.

2. Findings
===========

The table below lists every case found, with its severity, the fix and the
covering test. "Not yet run" means the fix is built but the run that would
show it has not been made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A vb2 taken from a divider of vcc leaves c1 to follow Q2's Vbe. From
       slow_cold to slow_hot c1 rises by about 0.14 V, which costs about
       1 dBm of swing at slow_hot, or saturates Q1 at slow_cold.
     - blocks compression_7dbm and function_typ
     - vb2 is a diode at Q2's current density over an rppd drop fed from
       ref_mirror, so c1 = I x R. The diode carries about 1 mA, which keeps
       the source resistance near 0.45 kohm and lets it sink Q2's reverse base
       current. Bypass 10.8 pF on Q2's base.
     - compression prints c1_idle_v and c1_min_7dbm_v at every corner. The
       crossing run (fast, 105 C, 1.71 V) is not yet run.
   * - R2
     - The knee ignored the ohmic drops of re, rcx and rci at the current
       peak (0.46 V at 24 mA with 4 x Nx=4 devices at -40 C), and the coil's
       DC drop.
     - risks compression_7dbm
     - Q1 and Q2 each 8 x Nx=4. Output match set for about 62 ohm at the
       collector.
     - compression prints rfout_min_7dbm_v and c1_min_7dbm_v at every corner.
   * - R3
     - Single detector and dummy HBTs have a Vbe offset of sigma 3.7 to
       4.7 mV, which vtoi turns into injection at zero drive, a shift of the
       calibrated current that the search never sees.
     - blocks iq_calibrated with injection on
     - Detector and dummy each 8 interleaved Nx=1 instances. vtoi output is
       held at zero below a dead zone set by a ref_mirror current.
     - calibration prints inj_zero_ua and iq_shift_inj_pct on the same seeds
       with inj_en high and then low; env_vtoi prints the output at zero
       drive.
   * - R4
     - A replica with its collector at x runs 4 to 6 K hotter than Q1, so Q1
       carries only 0.85 to 0.92 of the mirror ratio and the DAC range runs
       out.
     - risks iq_calibrated
     - Q_rep sits under an Nx=1 cascode on vb2. The DAC spans 0.64 to 1.60 x
       I_nom.
     - dac_ratio prints Iq/(32 I_rep) at codes 0, 32 and 63; calibration
       prints the final code.
   * - R5
     - Latch kickback with unequal source impedances (tens of ohm against
       kilo-ohms) biases every decision toward a higher code.
     - risks iq_calibrated
     - A static NMOS preamplifier ahead of the clocked latch.
     - comparator bench, both inputs through their real sources, sensed
       current ramped through 6 mA at 20 MHz.
   * - R6
     - R_s and R_ref of different widths have unequal shares of rppd's
       contact term, so their ratio moves about 2.5% over corners.
     - degrades iq_calibrated margin
     - R_s and R_ref are parallel and series connections of one rppd unit.
     - comparator bench trip current at every corner.
   * - R7
     - The search could run before vcc and iref are valid and freeze a code
       of 0 or 63.
     - risks iq_calibrated in the product
     - ready from ref_mirror (iref flowing, vcc above 1.40 to 1.63 V over
       the corners), synchronised in the logic, holds the search in reset.
     - ready bench at every corner (threshold, and ready low with iref
       absent). cal_ramp (vcc ramped over 20 us after reset release) and
       cal_dip (vcc dip in mid-search) at typ. The slow_cold runs are not
       yet made.
   * - R8
     - Q2 carries no current during the search and Q2c none in normal mode.
       With self-heating on, ngspice stalls at -40 C.
     - risks every row at the cold corners
     - Q2, Q2c, the replica's cascode and the vb2 diode run with
       self-heating off.
     - calibration and sparam at slow_cold and fast_cold, with their CPU time
       from the CI run. In the run of 2026-12-22 16:02 the replica's cascode
       (no self-heating) still stalled during the supply ramp in three
       slow_cold runs, and in the CI run of the next commit one other
       slow_cold sample stalled the same way although the cascode now
       carries a bleed of 1.4 to 1.7 uA. The stall is numerical (design notes
       2.12); the sign-off now integrates with the trapezoidal rule. In the
       CI run of 2026-12-22 19:06 all 32 calibration runs, the function
       bench, sparam and compression finished at every corner.
   * - R9
     - The vtoi tail was missing from the power budget, and the model bench
       needs about 9 CPU minutes.
     - degrades margin
     - Budgets recomputed.
     - p_idle_mw at typ with inj_en high: 14.5 mW. CPU minutes of one run
       of each bench in the CI run of 2026-12-22 19:06 (one thread, eight
       runs at once, median over corners and samples, from the times of
       each run's deck and log): sparam 0.1, bias_loop 0.0, dac_ratio 0.0,
       ready 0.0, comparator 0.7, env_vtoi 2.6, calibration 2.3, cal_dip
       3.1, cal_ramp 3.5, compression 9.4 (up to 11.7), function 12.9 (up
       to 15.9). The whole run took 31 minutes (185 CPU minutes), against
       the 25 planned. The run of 16:02 under Gear integration took 53.
   * - S1
     - ready rises near 1.6 V, below the 1.71 V supply minimum. With rst_n
       already released and a slow vcc ramp, the search runs and freezes a
       code at 1.6 V, where the DAC mirror is short of headroom, and nothing
       repeats it at the final supply.
     - risks iq_calibrated in the product
     - rst_n must be held low until vcc, vddl and iref are within their
       ranges (pin rule). Once ready has fallen, the logic holds its reset
       outputs until a new rst_n pulse and does not restart by itself.
       The ready threshold, found at 1.76 V at slow_cold, is now 1.40 to
       1.63 V over the corners.
     - cal_dip at typ: cal_done stays low after the dip until rst_n is
       pulsed, and the new search lands within the limit. ready at every
       corner. cal_ramp at typ breaks the pin rule on purpose and still
       lands within the limit.
   * - S2
     - The bias-loop phase margin was asked only at idle. Injection raises
       the replica current 2 to 3 times, and with it the loop's crossover,
       where the margin is least.
     - blocked bias_loop_pm at fast_cold in the state the adaptive bias
       creates
     - The bench takes the margin at idle and at the top code with 300 uA
       (near OP1dB at range 2) and 600 uA (the most that vtoi gives) of
       injection, and reports the least. It showed 43 deg at fast_cold with
       600 uA, so Cx on x was raised from 7.4 to 15 pF.
     - bias_loop (pm_deg is the least of the three).
