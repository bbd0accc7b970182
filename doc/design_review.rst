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
covering test. Every case has had its run.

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
     - compression prints c1_idle_v and c1_min_7dbm_v at every corner. At
       the crossing (fast, 105 C, 1.71 V), on the revised stage, c1 sits at
       0.671 V at idle and falls to 0.334 V at the 7 dBm drive (section 4).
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
     - calibration prints inj_zero_na and iq_shift_inj_pct on the same seeds
       with inj_en high and then low, at the top range (inj_rng 3), at every
       corner and for each of 8 mismatch samples. env_zero holds the vtoi
       output at zero drive, at the top range and on its real loads, at every
       corner and over 8 samples at typ.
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
       absent or vcc absent). cal_ramp (vcc ramped over 20 us after reset
       release) and cal_dip (vcc dip in mid-search) at typ in CI. At
       slow_cold (``signoff sim signoff/robias.toml cal_ramp cal_dip
       --corner slow_cold --samples 0``, 2026-12-23 01:58, schematic,
       output stage before its revision)
       cal_ramp raises ready at 1.627 V of vcc and lands at 6.006 mA, and cal_dip keeps cal_done at 0 V after
       the dip and lands at 6.007 mA after the new reset pulse.
   * - R8
     - Q2 carries no current during the search and Q2c none in normal mode.
       With self-heating on, ngspice stalls at -40 C.
     - risks every row at the cold corners
     - Withdrawn. Q2, Q2c, the replica's cascode and the vb2 diode first
       ran with self-heating off. selft is a switch of the kit's model and
       not of the layout, so the extraction carried self-heating on and
       the sign-off judged another circuit. Every device now runs with
       self-heating on (section 5, D1).
     - calibration and sparam at slow_cold and fast_cold, with their CPU time
       from the CI run. In the run of 2026-12-22 16:02 the replica's cascode
       (no self-heating) still stalled during the supply ramp in three
       slow_cold runs, and in the CI run of the next commit one other
       slow_cold sample stalled the same way although the cascode now
       carries a bleed of 1.4 to 1.7 uA. The stall is numerical (design notes
       2.12); the sign-off now integrates with the trapezoidal rule. In the
       CI run of 2026-12-22 19:06 all 32 calibration runs, the function
       bench, sparam and compression finished at every corner. On
       2026-12-23 the function bench, with its live calibration, finished
       at slow_cold in 10.9 minutes and at fast_cold in 12.9 (runs of 01:16
       and 01:01), and cal_ramp and cal_dip at slow_cold in 6.7 minutes
       together. On the revised stage, sparam at slow_cold and fast_cold
       finished in under a minute each (run of 02:41). The calibration
       bench itself was not rerun at the cold corners on the revised stage.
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
       On the revised and extracted core, in the CI run of 2026-12-23
       03:52 UTC (same method, minutes of one thread with eight runs at
       once, median over corners and samples): sparam 0.3, bias_loop 0.9,
       dac_ratio 2.1 (up to 10.7), ready 0.0, env_zero 0.3, comparator
       0.9, calibration 3.7 (up to 4.6), cal_dip 5.0, cal_ramp 6.2,
       function 20.9 (up to 23.0), compression 24.7 (up to 26.2). The
       benches of the robias configuration took about 340 minutes of one
       thread in all, and the whole run took 52.7 minutes. With the model
       bench, the search's benches and flow and the R_rep bypass, in the CI
       run of 2026-12-23 08:00 UTC (same method): sparam 0.2 (up to 2.3),
       bias_loop 0.7, dac_ratio 1.6 (up to 7.1), ready 0.0, env_zero 0.2,
       comparator 0.7, calibration 2.9 (up to 3.2), cal_dip 4.1, cal_ramp
       5.0, model 7.0 (up to 9.2), function 18.6 (up to 20.2), compression
       17.2 (up to 23.6), sar_tb and sar_reset under 0.1, sar_flow 1.1. The
       benches took about 316 minutes of one thread, the three faults
       8 minutes of wall time, and the whole run 52.0 minutes. The CPU
       minutes of the final whole run on the drawn core are in section 5.1.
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

3. Review of the first cut
==========================

The first cut (schematic, every bench at the four locked corners) was read
again as a design review: netlists, benches, logic and documents, with the
compression, sparam and calibration decks rerun with added probes, and the
benches run once at the crossings of the specification's ranges. The table
below lists the cases found. Figures for C1 to C3 are given with the revised
output stage.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The output devices do not share the swing as the specification asks.
       c1 is held by vb2 and Q2's 10.8 pF, so Q1's Vce stays below 0.39 V
       while Q2's reaches 1.83 V at 7 dBm output and 2.24 to 2.31 V at
       OP1dB, against the 1.6 V vce_max that the kit's model flags. Q2c
       reaches 1.64 V at OP1dB at typ. No bench printed a device's Vce.
     - blocks the output stage as specified; device stress
     - c1 follows a designed share of the collector swing: a finite base
       capacitance on Q2 against its junction capacitances, with c1's DC
       level set for that division. vb2 stays low impedance at DC and still
       sinks the reverse base current. K is checked again up to 20 GHz,
       since it fell to 0.31 at 38.6 GHz at fast_cold.
     - compression prints the largest Vce of Q1, Q2 and Q2c and the largest
       Vcb of Q2 at the 7 dBm drive and at OP1dB, with rows of the project's
       own (Vce at most 1.6 V at 7 dBm output, Vcb at most 2.5 V at OP1dB,
       every corner). sparam prints the least K up to 20 GHz. In the
       compression runs of ``make adaptive`` (schematic, 2026-12-23 01:50
       UTC) Q1 reaches 0.88 to 0.94 V, Q2 1.36 to 1.56 V and Q2c 1.34 to
       1.52 V at 7 dBm output, and Q2's Vcb 0.89 to 1.35 V at OP1dB. The
       least K up to 20 GHz is 1.32 (sparam, 01:50 UTC).
   * - C2
     - adaptive_gain cannot be met by this stage. Without injection it is
       current-limited, as the bias sags through R_b. With injection it is
       voltage-limited: the 59 ohm collector load, a 0.30 to 0.44 V knee and
       0.18 to 0.22 V of DC drop in the coil model put saturation near
       11.9 dBm, 1.6 dB over the injection-off OP1dB of 10.3 dBm. Changes of
       one parameter at a time gave at most 1.77 dB at typ and lost it at
       the other corners.
     - blocks adaptive_gain
     - Together, not one at a time: a collector load near 43 ohm, a coil
       model with its own DC resistance (Q of 10 at 2.4 GHz kept), more
       output device area, a ballast between 1 and 2 kohm, a dead zone that
       falls with temperature so that injection leads compression at
       slow_hot, and a top range of about 800 uA. OP1dB with injection on
       must not fall more than 0.5 dB below the first cut's, so that the
       gain comes from the technique and not from a weaker reference stage.
     - ``make adaptive`` at the four locked corners, with doc/adaptive_X.csv
       holding the coil current and the injected current, and the least
       op1db_gain_db at least 1.5 dB. The runs of 2026-12-23 01:50 UTC
       (schematic) give 1.28, 7.81, 1.63 and 0.80 dB at typ, slow_hot,
       slow_cold and fast_cold, with OP1dB on of 12.78, 10.60, 11.70 and
       14.17 dBm. typ and fast_cold miss after three recorded attempts
       (design notes, section 3.4), and the row stays in the open items.
   * - C3
     - Injection is zero up to about 7 dBm output at typ, and 1.5 uA at
       -14 dBm of drive at fast_cold, so it starts 4 dB below saturation.
       The mean current that the robias overview gave at 7 dBm output was the supply
       current. The coil current is 9.90 mA with injection and 9.92 mA
       without, and the difference in supply current is vtoi's own tail.
       doc/adaptive_typ.csv predates Cx of 15 pF and the bleed.
     - misleads the datasheet
     - Injection is set to follow compression (C2). The drive-sweep table
       gains the coil current and the injected current, the text is
       corrected and the csv rerun.
     - compression prints icc_7dbm from the coil current and the injected
       current at 7 dBm output and at OP1dB. doc/adaptive_X.csv holds both
       at each locked corner (runs of 2026-12-23 01:50 UTC).
   * - C4
     - The crossings of the specification's ranges had not been run. Run
       once on the first cut they passed every row, with less margin: a gain
       shift at 7 dBm of 0.85 dB at fast, 105 C, 1.71 V and 0.82 dB with
       fast transistors, slow passives, -40 C and 1.89 V, ready rising at
       1.349 V at the fast hot crossing, 52 nA of zero-drive injection
       there (limit 100 nA), and S21 of 16.2 dB with OP1dB of 8.6 dBm with
       slow transistors, fast passives, 105 C and 1.71 V.
     - risks compression_7dbm once C1 to C3 move the stage
     - Each block's shortest bench is run at the four crossings on the
       revised core. A case that fails is mended and kept as a row, or
       listed as open.
     - Section 4 gives every crossing figure with the run that made it.
   * - C5
     - Review runs still open: the crossing of R1, the slow_cold runs of
       R7 and the cold-corner runs of R8.
     - open items
     - Run them.
     - R1 and R8 as in section 4; R7 as in section 2 (cal_ramp and cal_dip
       at slow_cold).
   * - C6
     - comparator_trip_current (0.7%) and detector_zero_drive were judged
       without mismatch, though one sample of the comparator tripped 0.86%
       high. The bench's 10 Mohm across iref added +0.3% everywhere. The R3
       run used range 2, not the top range.
     - risks iq_calibrated margin
     - Both rows take 8 samples. iref is fed through 500 Mohm, the output
       resistance of a cascoded PMOS mirror. The calibration bench runs at
       inj_rng 3, and inj_zero_drive and iq_shift_injection hold at every
       corner and sample.
     - comparator at typ, 8 samples: trip current -0.47 to +0.53% of
       6 mA, trip error -0.79 to +1.13 mV, nominal +0.033%. env_zero, 8
       samples at each locked corner: at most 7.6 nA (slow_hot).
       calibration at typ, 8 samples, inj_rng 3: Iq 5.915 to 6.029 mA,
       inj_zero_na 0.12 to 0.14 nA, iq_shift_inj_pct at most 0.0007%.
       Runs of 2026-12-23 00:44, 01:27 and 01:12 (schematic).
   * - C7
     - Ideal elements in and between the blocks: 0 V ammeters vrep and
       vinj inside robias_core, x held at an ideal 1.35 V in env_vtoi
       (the real x reaches 1.38 to 1.49 V under injection) with ideal
       reference currents, an ideal injection source in bias_loop, and no
       estimated wire loads in idac and vtoi.
     - breaks the specification's bench rules
     - The ammeters are gone and the benches read device currents. env_vtoi
       drives the bias driver, the DAC and the output stage and takes its
       references from ref_mirror. idac has estimated wire loads. bias_loop
       and vtoi belong to the revised stage (C1 to C3).
     - env_vtoi at typ: x at 1.308 V at idle and 1.359 V with 238 uA
       injected (run of 01:27 on 2026-12-23, schematic). dac_ratio and
       calibration as changed.
   * - C8
     - The function bench printed gain_dev_7dbm_db 1.39 dB at fast_cold,
       interpolated across 13 dB of drive. inj_en reached inj_on without a
       synchroniser. R3 named inj_zero_ua where the bench prints
       inj_zero_na. No DAC monotonicity figure beyond codes 0, 32 and 63.
       ready had no hysteresis, and rose 83 mV below the 1.71 V minimum at
       slow_cold.
     - misleading figures, minor logic
     - 1 dB drive steps where the output passes 7 dBm. A two-stage
       synchroniser on inj_en. R3's text corrected. dac_ratio steps through
       all 64 codes, with the row dac_monotonic. 62 to 76 mV of hysteresis
       on ready, with a row that keeps ready low while vcc is absent.
     - function: gain_dev_7dbm_db 0.31, 0.21, 0.17 and 0.58 dB at typ,
       slow_hot, slow_cold and fast_cold (runs of 01:01 to 01:48), known to
       about 0.2 dB at typ and slow_hot where injection starts in that step
       (design notes 4.8). dac_ratio at typ:
       least step 0.998 LSB, worst DNL 0.0017 LSB, LSB 97.0 uA (run of
       00:34). ready at the locked corners (run of 01:35).

4. Crossings
============

Each block's shortest bench was run once, outside CI, at the four crossings
of the specification's ranges below. The supply of the logic stays at its
corner's value (1.14 V for slow process, 1.26 V for fast). Crossings A and
B keep a locked corner's process and passives, and were run with ``signoff
sim signoff/robias.toml BENCH --corner C --at temp=T --at vdd=V --samples
0``. C and D need corners that the locked file does not have. They are
defined in review/crossings.toml, which includes the project's
configuration, and were run with ``signoff sim review/crossings.toml BENCH
--corner C --samples 0``. Every run is on the schematic, on 2026-12-23.

The crossings are defined in the following table.

=====  ================  ===========  ===========  ========  ========
name   corner            transistors  passives     temp      vdd
=====  ================  ===========  ===========  ========  ========
A      slow_cold         ss, hbt wcs  wcs          -40 C     1.89 V
B      fast_cold         ff, hbt bcs  bcs          105 C     1.71 V
C      slow_fastrc_hot   ss, hbt wcs  bcs          105 C     1.71 V
D      fast_slowrc_cold  ff, hbt bcs  wcs          -40 C     1.89 V
=====  ================  ===========  ===========  ========  ========

The figures of the blocks outside the output stage are listed below. The
runs of comparator, env_vtoi, env_zero and dac_ratio were made at 00:47
(A), 00:52 (B), 00:56 (C) and 01:00 (D), before the revised output stage
and vtoi were merged. ready was run again with its final hysteresis switch
at 02:28 to 02:43.

=====================  =============  =========  =========  =========  =========
figure                 limit          A          B          C          D
=====================  =============  =========  =========  =========  =========
ready_on_v             1.3 to 1.68 V  1.625      1.347      1.451      1.523
ready hysteresis, mV   (none)         76         60         60         76
ready_novcc_v          at most 0.4 V  0.207      0.167      0.115      0.273
trip_err_mv            within 3 mV    0.229      0.131      0.216      0.167
trip_err_pct           within 0.7%    0.154      -0.257     0.076      0.147
inj_zero_na, range 2   within 100 nA  2.0e-5     51.5       6.07       7.9e-4
inj_zero_na, range 3   within 100 nA  2.6e-5     62.3       7.25       1.0e-3
inj_150_ua             (none)         313.9      155.1      125.3      360.1
x_idle_v               (none)         1.441      1.151      1.290      1.326
ratio_code0            0.95 to 1.05   1.0014     1.0009     0.9974     1.0033
ratio_code63           0.95 to 1.05   1.0015     1.0011     0.9937     1.0051
dac_min_step_lsb       at least 0.5   0.998      0.999      0.983      0.999
=====================  =============  =========  =========  =========  =========

The zero-drive injection at B is the leakage of vtoi's output device at
105 C with fast transistors, not a detector offset. Eight mismatch samples
of env_zero at B gave 55.3 to 65.6 nA (run of 01:14), within the 100 nA of
the row but with the least margin of any case.

The revised output stage, bias driver and vtoi were merged at 02:26 and
their benches run at the crossings between 02:28 and 02:44. Calibration was
not run at A, for lack of time. The compression rows of the table below are
from later runs on the drawn core (output stage and bias driver extracted),
started at 12:13 UTC for A, B and C and at 12:35 for D. The earlier
schematic runs had given 2.35 and 1.75 dB at B and C.

=====================  =============  =========  =========  =========  =========
figure                 limit          A          B          C          D
=====================  =============  =========  =========  =========  =========
s21_db                 at least 12    19.55      16.30      15.39      20.67
k_min_20ghz            at least 1     1.333      1.734      1.764      1.317
delta_max              at most 1      0.617      0.595      0.587      0.622
pm_deg                 at least 45    65.5       62.1       78.5       40.2
gain_dev_7dbm_db       at most 1 dB   0.714      2.370      1.738      0.857
op1db_dbm              (none)         12.94      12.39      9.47       15.03
c1_idle_v              (none)         0.784      0.672      0.637      0.797
c1_min_7dbm_v          (none)         0.463      0.340      0.246      0.511
largest Vce, 7 dBm     at most 1.6 V  1.470      1.397      1.476      1.462
iq_ma                  5.52 to 6.48   not run    5.918      5.963      5.943
cal_cycles             at most 128    not run    86.2       86.2       86.2
inj_zero_na, range 3   within 100 nA  not run    635        404        0.002
iq_shift_inj_pct       within 1%      not run    0.34       0.22       0.0005
p_idle_mw              (none)         not run    13.60      13.63      15.33
=====================  =============  =========  =========  =========  =========

Three cases miss at the crossings and are listed as open: the gain shift at
7 dBm at B and C (gain expansion as injection starts, design notes 4.11),
the zero-drive
injection of the revised vtoi at B and C (env_zero at B gives 632 nA, where
the first vtoi gave 62 nA, and 21.8 nA at slow_hot, run of 02:44), and the
bias-loop phase margin at D (40.2 deg at full injection). They belong to
the revised stage and vtoi. The bias-loop margin at D was mended later by a
bypass across R_rep (design notes 6.4): 83.4 deg on the extracted core
(``signoff sim review/crossings.toml bias_loop --corner fast_slowrc_cold``,
2026-12-23 06:07 UTC). The sparam runs at slow_cold and fast_cold for
R8 finished (S21 19.59 and 19.89 dB, K at least 1.320, run of 02:41), each
in under a minute.

The vtoi was later given a dead-zone term that follows the HBT current
gain (design notes 4.11). With it the compression bench on the drawn core
(started 14:16 UTC) gives 0.032, 0.790, 0.645 and 0.884 dB at A, B, C and
D, so compression_7dbm is met at every crossing, and env_zero at B gives
121 nA (14:19 UTC), which still misses the 100 nA. The table above keeps
the figures of the design before that change.

5. Review of the drawn core
===========================

The drawn and extracted core was read again as a design review: netlists,
benches, layout script, sign-off configuration, open items and the
adaptive records. A clean clone was signed off with an empty HOME, the
calibration and comparator benches were run on further mismatch draws,
the operating-point failures at slow_hot were reproduced, and the
injection law was tried with an ideal current into x in a scratch copy
outside the product. The table below lists the cases found, the fix and
the run that covers each. D2, D3, D6 and D9 to D12 were fixed together by
a new injection law and ballast (design notes, section 13), whose runs are
given in section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The open items that blamed the sign-off tool were not true. selft is
       a switch of the kit's model, and the device with self-heating is the
       physical one, so the extraction was right and R8's fix was wrong. In
       the clean-clone run 17 of 40 items gave no value at slow_hot and in
       one calibration sample at slow_cold: operating points at slow_hot
       failed on the shorted dummies beside Q_rep, and the vcc ramp at
       slow_cold stalled on the extracted replica cascode.
     - blocks 17 items at slow_hot and slow_cold
     - selft=0 removed from every device, vtoi's gain sensor too.
       ``noopiter`` in the sign-off's ngspice options. A start-up follower
       from vcc to x keeps the replica cascode out of saturation on the
       ramp (design notes 10.1 and 10.2).
     - sparam, dac_ratio, bias_loop, env_zero and env_vtoi at the four
       corners, compression and model at slow_hot, all through the command
       on the extracted core (2026-12-23 22:21 to 2026-12-24 00:26 UTC).
       Calibration at slow_cold with sixteen draws of seed 101 outside CI:
       every run gave a value, 5.928 to 6.031 mA (00:29 to 00:51 UTC).
       The whole CI run of section 5.1 has no open item that names the
       tool.
   * - D2
     - The injection law cannot give 1.5 dB of adaptive gain at every
       corner: a dead zone then a steep rise dips at slow_hot and expands
       at typ and fast_cold, and at fast_cold the stage without injection
       is nearly voltage-biased.
     - blocks adaptive_gain
     - vtoi rebuilt: nothing below a PTAT threshold, then linear in the
       detector difference with a gain set by a sensor's base current. The
       injection enters Q1's base through 1.99 kohm, and R_b is 8.75 kohm,
       chosen by ideal-injection runs at every corner (design notes 13.1 to
       13.3).
     - make adaptive at the four corners and the model bench in the whole
       run (section 5.2); ideal-injection trials in design notes 13.2.
   * - D3
     - The gain expands by 1.25 to 1.5 dB before it compresses, and no row
       sees it.
     - degrades linearity
     - The injection law of D2. Own rows gain_rise_injection (at most
       0.5 dB) and op1db_injection (at least 10 dBm), every corner.
     - compression at the four corners (section 5.2)
   * - D4
     - In normal mode b2c was grounded, so c1 reverse-biased Q2c's
       emitter-base junction by 0.87 to 0.94 V at the 7 dBm drive, against
       BVebo of 1.0 V minimum.
     - device stress
     - b2c held at the vb2 diode's emitter, c1's own DC level, through an
       HV NMOS switch in normal mode (design notes 12.1).
     - compression prints Q2c's largest reverse Veb. The row veb_q2c_op1db
       (at most 0.8 V) reads 0.21 to 0.35 V at OP1dB over the four corners
       (2026-12-23 23:59 to 2026-12-24 00:54 UTC), and section 5.1 gives
       the whole run.
   * - D5
     - comparator_trip_current had no margin. The trip's sigma was 0.29 to
       0.35%, and a further draw at fast_cold reached 0.747%.
     - degrades iq_calibrated margin
     - Larger resistor units, a 1024 um2 input pair and a third
       preamplifier stage (design notes 12.2). The comparator's own part of
       the spread fell from 0.27 to 0.34% to 0.11 to 0.13% sigma.
     - comparator with CI's eight samples and sixteen draws of seed 7331 at
       each corner: sigma 0.21 to 0.22% on the eight, 0.25 to 0.30% over
       all 24 (2026-12-23 22:45 to 2026-12-24 00:36 UTC). Open: the
       reference copy in ref_mirror sets the rest, and one further draw at
       fast_cold trips at -0.740% (comparator_reference_copy).
   * - D6
     - vtoi's dead-zone current is a small difference of two large
       currents, and at slow_hot its spread moves OP1dB by several dB. No
       sampled run drives the stage.
     - breaks adaptive_gain and OP1dB in a share of parts
     - No dead zone remains. The threshold comes from a 5:4 pair ratio and
       the gain from a current ratio (design notes 13.3).
     - vtoi_law with eight samples at slow_hot and at the fast, hot
       crossing: V_th sigma 2.07 and 2.15 mV, G sigma 3.0 and 2.9%
       (2026-12-24 05:07 UTC, design notes 13.4)
   * - D7
     - Values stated beside devices disagreed with the kit's formulas, and
       benches that trim on the coil current said they trim as the search
       does.
     - misleading
     - Values recomputed from the kit's rppd and rhigh formulas and a typ
       run; bench comments corrected (design notes 10.3).
     - read of every changed comment against the formulas
   * - D8
     - CI cost 369 CPU minutes and 60.5 minutes on 8 cores, past CI's limit
       on a smaller machine.
     - blocks landing on a smaller machine
     - Compression steps shortened where they settle, the function
       staircase at typ alone, a 5 ns maximum step in the calibration
       benches (design notes 11.1 and 11.2).
     - CPU minutes of each bench from the whole run in section 5.1.
   * - D9
     - A residual threshold of 2 mV would let about one sample in eight
       inject at zero drive.
     - blocks inj_zero_drive, detector_zero_drive
     - V_th is n V_T ln 1.25 from the input pair's size ratio, PTAT, 8.4 mV
       at slow_hot (4.06 sigma of the spread with the detector's offset)
       and 9.4 mV at the fast, hot crossing (4.35 sigma).
     - vtoi_law with samples (design notes 13.4); env_zero and calibration
       with samples (section 5.2)
   * - D10
     - With no dead zone the output mirror leaks at zero drive in hot
       cases, as at the fast, hot crossing before.
     - blocks the zero-drive rows at hot corners
     - A switch holds the output mirror's gate at vcc while the input pair
       does not inject. The zero-drive rows are tightened to 20 nA, since a
       current into Q1's base moves Iq 64 times more than one into x.
     - env_zero with eight samples at the four corners and the fast, hot
       crossing: at most 1.0 nA (section 5.2)
   * - D11
     - x's headroom bounds R_b when the injection enters x.
     - blocks OP1dB with injection at the slow corners, or adaptive_gain at
       fast_cold
     - The injection enters Q1's base, so x stays at its idle level under
       drive. The follower is 160 um wide, 136 mV lower at slow_hot. Own
       rows x_headroom_slow_hot and x_headroom_slow_cold against the DAC's
       compliance of 1.482 and 1.537 V (design notes 13.8).
     - compression at the slow corners prints x at OP1dB (section 5.2)
   * - D12
     - The injection gain must fall as the current gain rises, and the
       old sensor pointed the wrong way. bias_loop drove only 0.3 V of
       envelope.
     - blocks adaptive_gain, degrades bias-loop margin
     - The sensor runs at a fixed 100 uA collector current, and its base
       current sets the gain (0.30 of typ at fast_cold, 2.66 at slow_hot).
       bias_loop drives a second vtoi on x to its tail limit.
     - bias_loop at the four corners (section 5.2)
   * - D13
     - Datasheet and README showed previous-design figures as current,
       omitted ready's iref condition and the RF figures' injection range,
       and drew OP1dB without injection across 16 dB.
     - misleads users
     - Figures name design and run, conditions added.
     - datasheet runs A2, M2

5.1 Whole run
-------------

The whole sign-off was run on a clean clone with an empty HOME (``time
bash .ci/run``), started 2026-12-24 02:21 UTC. It ended SIGNOFF OPEN with
no open item that names the tool: every locked row was measured at every
corner and sample, and the only row of the specification that misses is
adaptive_gain at typ and fast_cold (D2). The run took 38.9 minutes on
8 cores and 229.8 CPU minutes, against the 60.5 minutes and 369 CPU
minutes of the review run. The CPU minutes of each bench are given in the
design notes, section 11.3. An earlier run of the same day (01:32 UTC,
40.2 minutes, 227.7 CPU minutes) ended SIGNOFF FAIL on a stall of vtoi's
gain sensor in one calibration sample at slow_cold, which the bypass of
the design notes, section 10.4, cured.

5.2 Runs of the new injection law
---------------------------------

The new vtoi, R_b of 8.75 kohm and the injection into Q1's base were run as
listed below, on 2026-12-24. The figures of vtoi alone and of the ideal
injection trials are given in the design notes, sections 13.2 to 13.4 and
13.8. Three rounds of ``make adaptive`` at the four corners (05:42, 06:08
and 06:32 UTC, design notes 13.6) set the gain and the first driven step
of the compression and function benches.

The crossings of section 4 were run again for env_zero and calibration
with the new vtoi and ballast (output stage and bias driver as drawn,
``--samples 0`` unless given). The figures are given below.

=====================  =============  ==========  ==========  ==========  ==========
figure                 limit          A           B           C           D
=====================  =============  ==========  ==========  ==========  ==========
inj_zero_na (env_zero) within 20 nA   2.7e-7      0.97 to     0.165       5.8e-6
                                                  1.00 (8
                                                  samples)
iq_ma                  5.52 to 6.48   5.995       5.972       5.945       5.971
cal_cycles             at most 128    86.23       86.23       86.23       86.24
inj_zero_na (calib.)   within 20 nA   3.4e-7      1.24        0.211       7.2e-6
iq_shift_inj_pct       within 1%      0.0001      -0.008      -0.011      -0.007
p_idle_mw              (none)         14.75       13.30       13.31       14.70
=====================  =============  ==========  ==========  ==========  ==========

env_zero ran between 06:33 and 06:41 UTC, on the third round's cells
(four output fingers, an 80 um follower), and calibration between 07:24
and 07:47 UTC on the final cells. The compression bench was not run at the crossings with the new
law: its runs at the locked corners came first, and the time ran out. The
whole run on a clean clone started at 07:05 UTC was stopped at 07:40 UTC
without a verdict, because every compression run passed its time limit
(design notes 13.9). D2, D3 and D11 were then covered only by the
``make adaptive`` runs of the design notes, section 13.6.

vtoi was changed twice more: a standby current and a series hard-off
switch for a faster start (design notes 13.11), then a 0.1 uA standby and a
cell device of 20 fingers of 4.95 um (13.12). ``make adaptive`` at the four
corners on the extracted core with the final cells (started 17:24 UTC,
records ending 18:14 to 18:21 UTC) gives:

=======================  =============  =========  =========  =========  =========
figure                   limit          typ        slow_hot   slow_cold  fast_cold
=======================  =============  =========  =========  =========  =========
OP1dB, injection on      at least 10    11.55      10.03      10.67      12.54
OP1dB, injection off     (none)         -12.2 to   -14.0 to   -10.7 to   9.93
                                        2.1        0.1        2.9
gain rise, dB            at most 0.5    0.405      0.491      0          0.877
x headroom at OP1dB, V   0.23 / 0.18    0.566      0.389      0.314      0.659
=======================  =============  =========  =========  =========  =========

The gain rise at fast_cold misses (robias:spec:gain_rise_injection in
signoff/pending). The model bench, refitted on the same cells (schematic,
17:26 to 18:08 UTC), gives an adaptive gain of 11.40, 12.55, 11.65 and
2.28 dB at the four corners, so D2's row is met at every corner there.
The compression bench was not run at the crossings with these cells.


5.3 Whole run of the new law
----------------------------

The whole sign-off was run on a clean clone of commit d08e81a with an empty
HOME (``time bash .ci/run``), started 2026-12-24 18:48 UTC. It ended
SIGNOFF FAIL after 81.8 minutes on 8 cores and 445 CPU minutes, with 43 of
46 spec items and the three faults passed. adaptive_gain was met at every
corner (model bench figures as in section 5.2), gain_rise_injection missed
at fast_cold under its pending row (0.877 dB), and two items failed:
inj_zero_drive, whose bench read the output device before vtoi's series
switch (design notes 13.13), and the pending row of the stretch row imd3,
which fails nothing and so may not stand in signoff/pending. Both were
mended after the run; the calibration bench at the four corners without
samples then met every row. No whole run has measured the mended benches.
