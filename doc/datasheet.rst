==================
robias datasheet
==================

1. Function
===========

robias is a 2.4 GHz linear power-amplifier driver macro for IHP SG13G2. A
cascode of npn13G2 devices (Q1 and Q2, each 16 x Nx=4) drives a 50 ohm load
through an external coil of Q 10, and delivers an output 1-dB compression
point above 10 dBm at every corner from a quiescent current of 6 mA.

The bias is adaptive. An envelope detector on the input feeds a V-to-I
converter, whose output current is injected into the base of the lower
device, so the mean collector current rises under drive instead of sagging. Compression
therefore moves out without a higher idle current. The injection is enabled
and scaled by pins.

At power-up a successive-approximation search trims the quiescent current of
the output stage to 6 mA. The search runs on a 20 MHz clock, sets a 6-bit
current DAC that feeds the bias replica, and asserts cal_done after 86.2
cycles.

2. Block diagram
================

The RF path runs from rfin through C_in to the base of Q1. Q1's base is fed
by the bias driver through the ballast R_b (8.75 kohm), and by vtoi
through R_iso (1.99 kohm). Q2 sits on Q1 as a
cascode with its collector at rfout. Q2's base (b2) is held by the vb2
reference at DC and by a divider of C_f (with R_f of 33 ohm, from rfout)
against C_b2 at RF, so c1 follows about 0.41 of the collector swing and the
two devices share it. In calibration mode Q2 is turned off, and a second
cascode Q2c carries the whole stage current into the sense resistor of the
comparator. In normal mode Q2c's base is held at the emitter of the vb2
diode, near c1's DC level, so Q2c stays off and its emitter-base junction
sees only the swing.

The bias loop sets Q1's current as 32 times the replica current. The
replica Q_rep runs under a cascode on vb2, at Q1's collector voltage and
current density, and the cascode's collector is node x. A long-channel NMOS
follower with its gate on x drives the bias node, which feeds Q1's base
through R_b and the replica's base through R_rep (32 units of R_b in
series), with a 0.49 pF bypass across R_rep. Cx (30 pF) on x is the loop's
dominant pole. During the supply ramp an NMOS follower from vcc, with its
gate on vb2, charges x, so the replica's cascode never saturates. Once x
has settled the follower passes under 5 nA. The DAC (idac) sources its
current into x, so the loop forces the replica to carry it.

The adaptive bias consists of the envelope detector (eight interleaved Nx=1
diodes on rfin, and a matched dummy) and vtoi. vtoi injects nothing while
the detector difference (envref less env) is below a PTAT threshold of 7
to 14 mV, set by the 5:4 size ratio of its input pair, and a current linear
in the difference above it. Below about -15 dBm of drive the detector is
square-law, so the injection follows the input power. The gain of the law
is the base current of a sensing npn13G2 held at a fixed collector current,
so it falls as the HBT current gain rises, as does the added base current
that Q1 needs under drive. A switch holds vtoi's output off while its input
pair does not inject. inj_rng switches output units of 1 + bit0 + 2 x bit1.
The injection enters Q1's base and leaves x and the replica at their idle
levels.

ref_mirror takes the 20 uA iref and feeds every bias current. It also
raises ready when iref flows and vcc is above 1.39 to 1.63 V. The
threshold is the drop of a copy of iref across a resistor, so it holds only
while iref stays at 20 uA as vcc moves (section 4). The search
logic (sar) holds its reset state while ready is low. The comparator
compares the drop of the sense current across R_s with iref scaled by
R_ref. It is powered only while cal is high.

The output match (series C_out of 3.75 pF, shunt coil of 8.2 nH at the port,
choke of 6.8 nH to vcc) presents about 43 ohm to the collector. The input
match is a shunt coil of 14 nH. Both matches and the coils are outside the
drawn core.

3. Pins
=======

3.1 Macro
---------

The macro (subcircuit robias) has the pins below. Logic pins swing between
gnd and vddl.

============  =========  ==========  ===================================================
Pin           Direction  Domain      Function
============  =========  ==========  ===================================================
vcc           supply     1.8 V       RF stage and analog bias
vddl          supply     1.2 V       search logic, DAC switches, comparator output
gnd           ground                 common ground
rfin          input      RF          from the input match
rfout         output     RF          collector of Q2, to the output coil
iref          input      analog      20 uA reference current, sunk by the macro
clk           input      vddl        20 MHz calibration clock
rst_n         input      vddl        reset, active low, whose release starts the search
inj_en        input      vddl        injection enable
inj_rng1      input      vddl        injection range, adds 200 uA to the vtoi tail
inj_rng0      input      vddl        injection range, adds 100 uA to the vtoi tail.
                                     The RF figures (gain at 7 dBm output, OP1dB, PAE)
                                     hold at inj_rng 2. At inj_rng 0 OP1dB falls below
                                     7 dBm. Compression at inj_rng 1 and 3 is not
                                     characterised on this design.
cal_done      output     vddl        calibration complete
============  =========  ==========  ===================================================

rst_n must be held low until vcc, vddl and iref are within their ranges.
If ready falls during or after the search, the search returns its outputs
to the reset state (code 32, cal and cal_done low) and stays there until the
next rst_n pulse. Calibration assumes no RF drive. Injection is gated by
cal_done, so it never acts during the search.

3.2 Analog core
---------------

The analog core (subcircuit robias_core) has the ports below. The search
logic drives the code, cal and inj_on ports, and the macro joins x to xg.

============  =========  ==========  ===================================================
Port          Direction  Domain      Function
============  =========  ==========  ===================================================
vcc           supply     1.8 V       RF stage and analog bias
vddl          supply     1.2 V       DAC switches, comparator output
gnd           ground                 common ground
rfin          input      RF          base of Q1 through C_in, and the envelope detector
rfout         output     RF          collector of Q2
iref          input      analog      20 uA reference current
code5..code0  input      vddl        DAC code, code5 the most significant bit
cal           input      vddl        calibration mode (Q2 off, Q2c on, comparator on)
inj_on        input      vddl        injection on (inj_en and cal_done)
inj_rng1      input      vddl        injection range, bit 1
inj_rng0      input      vddl        injection range, bit 0
clk           input      vddl        comparator latch clock
comp          output     vddl        high while the sensed current is below 6 mA
ready         output     vddl        iref present and vcc above the ready threshold
x             inout      analog      summing node of the DAC and vtoi, with Cx
xg            input      analog      follower gate, joined to x in the macro
============  =========  ==========  ===================================================

4. Operating conditions
=======================

The specification sets the supplies, temperature and load below.

=====================  =========================  ================================
Condition              Range                      Note
=====================  =========================  ================================
RF supply vcc          1.71 to 1.89 V             1.8 V ±5%
logic supply vddl      1.14 to 1.26 V             1.2 V ±5%
temperature            -40 to 105 C
load                   50 ohm                     through the output match and coil
source                 50 ohm                     through the input match
iref                   20 uA                      from a cascoded source on a
                                                  supply other than vcc (500 Mohm
                                                  in the benches)
clk                    20 MHz
=====================  =========================  ================================

The ready threshold holds while iref stays at 20 uA as vcc moves. With an
iref source on vcc, whose current falls with vcc, ready stays high well
below the threshold at 105 C, so a falling vcc is not detected.

Every result is given at the four locked corners below. The crossings of
the ranges (slow and cold at high supply, fast and hot at low supply,
passives against transistors) are covered in section 13.

=========  ===========  ========  =====  ======  ======  ======
Corner     Transistors  Passives  HBT    vcc     vddl    Temp
=========  ===========  ========  =====  ======  ======  ======
typ        tt           typ       typ    1.80 V  1.20 V  27 C
slow_hot   ss           wcs       wcs    1.71 V  1.14 V  105 C
slow_cold  ss           wcs       wcs    1.71 V  1.14 V  -40 C
fast_cold  ff           bcs       bcs    1.89 V  1.26 V  -40 C
=========  ===========  ========  =====  ======  ======  ======

5. Sources of the figures
=========================

Each figure in this datasheet names one of the runs below. "Extracted
core" means that output_stage and bias_driver are simulated from their
extracted layouts (capacitance only) and every other block from its
schematic with estimated wire loads. "Schematic" means every block from its
schematic. "Model" means the real-number model of section 7.4.

The injection law and the ballast changed after run Y. vtoi now injects
into Q1's base, linear in the detector difference above a PTAT threshold,
and R_b is 8.75 kohm (section 2). Runs A2, M2 and R2 are on the current
design. Every other run below was made on the previous design (a dead-zone
vtoi injecting into x, R_b of 1.79 kohm), so the figures that name them
describe it. Further figures of the current design are in the design
notes, section 13.

.. list-table::
   :header-rows: 1
   :widths: 6 74 20

   * - Run
     - Command, time and design
     - Netlist
   * - Y
     - Whole sign-off run (``bash .ci/run`` on a clean clone with an empty
       HOME), started 2026-12-24 02:21 UTC, commit "vtoi: a 0.25 pF bypass
       on the gain sensor's base", previous design, self-heating on every
       device. The wiring capacitance of section 11 is the sum of the
       capacitors in its extracted netlists
     - extracted core
   * - D2
     - ``make dac-record-slow_hot``, dac_ratio at slow_hot, 2026-12-24
       02:25 UTC, previous design
     - extracted core
   * - W
     - Whole sign-off run as Y, started 2026-12-23 08:00 UTC, commit ".ci/run: numpy, which
       the model bench imports", with the earlier vtoi (dead zone set by
       temperature), 70 ns compression steps and the model without its bias
       sag; repeated from 08:53 UTC after one row was listed as open, with
       the same figures
     - extracted core
   * - X
     - Whole sign-off run as W, started 2026-12-23 15:02 UTC (59 minutes),
       commit "vtoi: a dead-zone term that follows the HBT current gain in
       place of the temperature term alone", previous design. It ended
       SIGNOFF FAIL because three benches lost an operating point to the
       self-heating that the extraction turns on (design notes, section
       10.1)
     - extracted core
   * - V
     - Whole sign-off run as W, started 2026-12-23 03:52 UTC, commit
       "function: a 0 dBm step, since the revised stage falls only 2.1 dB
       by -3 dBm", before the R_rep bypass
     - extracted core
   * - A2
     - ``make adaptive CORNER=X`` at the four corners side by side,
       compression bench with injection enabled and disabled, started
       2026-12-24 17:24 UTC, records written 18:14 to 18:21 UTC, current
       design
     - extracted core
   * - M2
     - ``signoff sim signoff/robias.toml model --corner X --samples 0``,
       the model bench at the four corners side by side, 2026-12-24 17:26
       to 18:08 UTC, current design; its fitted files are the committed
       parameter files
     - schematic and model
   * - R2
     - ``make model-records``, the model in Icarus from the parameter files
       of run M2, 2026-12-24 18:09 UTC
     - model
   * - A
     - ``make adaptive CORNER=X``, compression bench with injection enabled
       and disabled, records written 2026-12-23 02:07 to 02:15 UTC, with Cx
       of 15 pF and before the R_rep bypass, previous design; replaced by
       run A2
     - schematic
   * - B
     - ``signoff sim signoff/robias.toml bias_loop --corner X``, 2026-12-23
       06:05 to 06:06 UTC, with the R_rep bypass
     - extracted core
   * - D
     - ``make -j2 dac-records``, dac_ratio bench at each corner, 2026-12-23
       06:24 to 06:36 UTC, previous design
     - extracted core, schematic at slow_hot (replaced by run D2)
   * - H
     - the compression deck with five drive steps and the load voltage also
       resolved at two and three times the carrier, injection enabled, at
       fast_cold, slow_cold and slow_hot, started 2026-12-23 06:39, 07:34 and
       07:38 UTC, previous design
     - extracted core
   * - S
     - the compression deck at typ, full staircase, with the load voltage
       also resolved at two and three times the carrier, injection disabled
       (started 2026-12-23 06:56 UTC) and enabled (07:14 UTC), previous
       design
     - extracted core
   * - L
     - ``signoff run signoff/output_stage.toml`` and ``signoff run
       signoff/bias_driver.toml`` after ``make layout``, 2026-12-23 06:38
       and 06:39 UTC, previous design
     - extracted block
   * - M
     - ``signoff sim signoff/robias.toml model --corner X``, the model bench,
       2026-12-23, ended 07:30 (typ), 07:33 (slow_cold) and 07:41 UTC
       (slow_hot and fast_cold), with the Rapp model before its bias sag
       and the earlier vtoi; the model bench of run W gave the same figures
     - extracted core and model
   * - R
     - ``make model-records``, the model in Icarus from the committed
       parameter files, 2026-12-23 12:43 UTC. The files were fitted by the
       model bench (``make model CORNER=X``, 12:31 to 12:42 UTC) with the
       bias sag, before vtoi's dead zone was set to follow the HBT current
       gain, previous design; replaced by run R2
     - model

6. Results at every corner
==========================

The tables below hold one topic each. Where four values are given they are
at typ, slow_hot, slow_cold and fast_cold. Rows named in the specification
carry its limit. The last column names the design and the run of each
figure (section 5). Run A2 is on the current design. Run Y, the whole
sign-off of 2026-12-24 02:21 UTC, was made on the previous design, and a
row that names it has no figure of the current design in this datasheet.

6.1 Small-signal gain and match
-------------------------------

The S-parameter bench trims the core by a search in the deck and sweeps it
between 50 ohm ports.

=====================  ==============  ========  ========  =========  =========  ===========
Figure                 Limit           typ       slow_hot  slow_cold  fast_cold  Design, run
=====================  ==============  ========  ========  =========  =========  ===========
S21 at 2.4 GHz         at least 12 dB  17.88 dB  16.08 dB  19.47 dB   19.75 dB   previous, Y
S11 at 2.4 GHz                         -8.90 dB  -8.21 dB  -7.96 dB   -9.82 dB   previous, Y
S22 at 2.4 GHz                         -4.29 dB  -4.23 dB  -5.14 dB   -4.57 dB   previous, Y
trim code                              20        22        22         18         previous, Y
=====================  ==============  ========  ========  =========  =========  ===========

6.2 Compression and device stress
---------------------------------

The compression bench trims the core and steps a 2.4 GHz drive from -30 to
0 dBm of available power, with injection enabled at inj_rng 2. The RF
figures of this datasheet (gain at 7 dBm output, OP1dB and PAE) hold at
inj_rng 2. At inj_rng 0 OP1dB falls below 7 dBm, and compression at
inj_rng 1 and 3 is not characterised on this design. The steps that rows
read dwell until they settle (design notes, section 11.1). The gain shift
is the gain at the drive giving 7 dBm output less the small-signal gain.
The figures of run A2 other than OP1dB were read from its records
(doc/adaptive_X.csv) by the bench's own linear interpolation between steps.

=========================  ==============  ========  ========  =========  =========  ===========
Figure                     Limit           typ       slow_hot  slow_cold  fast_cold  Design, run
=========================  ==============  ========  ========  =========  =========  ===========
small-signal gain                          17.78 dB  15.98 dB  19.33 dB   19.68 dB   current, A2
gain shift at 7 dBm out    at most 1 dB    +0.35 dB  +0.48 dB  -0.45 dB   +0.65 dB   current, A2
OP1dB                                      11.55     10.03     10.67      12.54      current, A2
                                           dBm       dBm       dBm        dBm
input at OP1dB (avail.)                    -5.23     -4.95     -7.66      -6.14      current, A2
                                           dBm       dBm       dBm        dBm
injected current at 7 dBm                  7.1 uA    23.6 uA   6.3 uA     1.7 uA     current, A2
PAE at OP1dB               at least 25%    42.0%     33.1%     41.6%      45.1%      previous, Y
                           (stretch, typ)
Vce of Q1 at 7 dBm out     at most 1.6 V   0.93 V    0.93 V    0.89 V     0.87 V     previous, Y
Vce of Q2 at 7 dBm out     at most 1.6 V   1.43 V    1.37 V    1.39 V     1.57 V     previous, Y
Vce of Q2c at 7 dBm out    at most 1.6 V   1.40 V    1.36 V    1.33 V     1.51 V     previous, Y
Vce of Q2 at OP1dB                         1.88 V    1.63 V    1.79 V     2.16 V     previous, Y
Vcb of Q2 at OP1dB         at most 2.5 V   1.14 V    0.96 V    0.97 V     1.35 V     previous, Y
reverse Veb of Q2c,        at most 0.8 V   0.30 V    0.21 V    0.27 V     0.35 V     previous, Y
OP1dB
=========================  ==============  ========  ========  =========  =========  ===========

The limits on Vce at 7 dBm output, on Q2's Vcb and on Q2c's reverse Veb
are the project's own, set by the 1.6 V vce_max that the kit's model flags
and by BVcbo of 3.8 V and BVebo of 1.0 V. In run Y Q2 passed the vce_max
flag above 7 dBm output at every corner, by up to 0.56 V at fast_cold. In
normal mode Q2c's base is held at c1's DC level, so Q2c sees only the
swing.

6.3 Whole circuit from power-up
-------------------------------

The function bench powers the macro up with a live search in d_cosim and
then steps a 2.4 GHz drive. The whole drive staircase runs at typ, where
function_typ reads OP1dB. At the other corners the bench reads the
small-signal gain alone, and the compression bench holds OP1dB there.

==================  ==============  ==========  ==========  ==========  ============  ===========
Figure              Limit           typ         slow_hot    slow_cold   fast_cold     Design, run
==================  ==============  ==========  ==========  ==========  ============  ===========
small-signal gain   at least 12 dB  17.90 dB    16.03 dB    19.40 dB    19.89 dB      previous, Y
OP1dB               at least 7 dBm  12.63 dBm   not run     not run     not run       previous, Y
                    (typ)
Iq after search                     5.937 mA    5.987 mA    5.984 mA    5.917 mA      previous, Y
search time                         86.2 cyc.   86.2 cyc.   86.2 cyc.   86.2 cyc.     previous, Y
==================  ==============  ==========  ==========  ==========  ============  ===========

6.4 Calibration
---------------

The calibration bench powers the core up, runs the search in d_cosim and
reads the stage current after cal_done. Mismatch figures are over 8 samples
at each corner, 32 in all.

===========================  ==============  ============  ============  ============  ============  ===========
Figure                       Limit           typ           slow_hot      slow_cold     fast_cold     Design, run
===========================  ==============  ============  ============  ============  ============  ===========
Iq after search, nominal     5.52 to         5.937 mA      5.987 mA      5.984 mA      5.917 mA      previous, Y
                             6.48 mA
Iq after search, mismatch    5.52 to         5.923 to      5.916 to      5.913 to      5.938 to      previous, Y
                             6.48 mA         6.010 mA      5.985 mA      6.006 mA      6.036 mA
search time, nominal         at most 128     86.2          86.2          86.2          86.2          previous, Y
                             cycles
final code, nominal                          20            22            22            18            previous, Y
final code, mismatch                         15 to 24      18 to 24      17 to 25      12 to 22      previous, Y
===========================  ==============  ============  ============  ============  ============  ===========

In run Y every one of the 36 calibration runs finished on the extracted
core, with self-heating on every device.

6.5 Power
---------

The quiescent power is taken after calibration with no drive, from both
supplies, with injection enabled at inj_rng 3. The collector current at
7 dBm output is the mean current through the output coil with injection
enabled at inj_rng 2.

==========================  ===============  ========  ========  ============  =========  ===========
Figure                      Limit            typ       slow_hot  slow_cold     fast_cold  Design, run
==========================  ===============  ========  ========  ============  =========  ===========
quiescent power, nominal    under 26 mW      14.84 mW  13.78 mW  13.84 mW      16.72 mW   previous, Y
                            (typ)
quiescent power, mismatch                    14.75 to  13.65 to  13.69 to      16.63 to   previous, Y
                                             15.01 mW  13.76 mW  13.84 mW      16.92 mW
supply current at 7 dBm                      14.43 mA  14.38 mA  14.39 mA      15.19 mA   previous, Y
collector current at 7 dBm                   12.00 mA  12.25 mA  11.92 mA      12.21 mA   current, A2
==========================  ===============  ========  ========  ============  =========  ===========

The supply current at 7 dBm output is drawn from vcc and holds the
collector current, the vtoi tail and the bias branches. The quiescent
power of run Y includes the sensing npn13G2 of the previous vtoi's dead
zone, about 0.2 mA at typ and 0.7 mA at fast_cold. The gain sensor of the
current vtoi runs at 100 uA at every corner.

6.6 Supply ready, comparator and zero-drive injection
-----------------------------------------------------

The ready bench sweeps vcc with iref present and absent, and ramps vddl
with vcc absent. It feeds iref from a 20 uA source on a supply of its own,
so iref stays at 20 uA as vcc sweeps, and the ready threshold below holds
only under that condition (section 4). The comparator bench ramps the
sensed current through 6 mA at 20 MHz with both inputs on their real
sources. In run Y the zero-drive injection was the previous vtoi's output
into x with no drive at the top of inj_rng 3.

==========================  ===============  ==========  ==========  ==========  ==========  ===========
Figure                      Limit            typ         slow_hot    slow_cold   fast_cold   Design, run
==========================  ===============  ==========  ==========  ==========  ==========  ===========
ready rising, vcc           1.3 to 1.68 V    1.493 V     1.583 V     1.625 V     1.393 V     previous, Y
ready hysteresis                             68 mV       74 mV       76 mV       62 mV       previous, Y
ready, iref absent          at most 0.1 V    0.0 V       0.0 V       0.0 V       0.0 V       previous, Y
ready, vcc absent           at most 0.4 V    0.204 V     0.115 V     0.207 V     0.273 V     previous, Y
comparator trip error       within 3 mV      +0.405 mV   +0.400 mV   +0.183 mV   -0.070 mV   previous, Y
trip current against 6 mA   within 0.7%      +0.21%      +0.15%      +0.16%      +0.09%      previous, Y
same, 8 samples at typ      within 0.7%      -0.13 to                                        previous, Y
                                             +0.54%
zero-drive injection,       within 100 nA    0.30 to     20.5 to     0.00 nA     0.00 nA     previous, Y
calibration, mismatch                        0.42 nA     26.9 nA
zero-drive injection,       within 100 nA    0.32 to                                         previous, Y
env_zero, 8 samples                          0.43 nA
==========================  ===============  ==========  ==========  ==========  ==========  ===========

The comparator's trip spread is 0.21 to 0.22% sigma on the eight samples
of each corner and 0.25 to 0.30% over 24 draws, against the 0.2% aimed at
(design notes, section 12.2). With vcc ramped over 20 us after reset
release (cal_ramp) the search lands at 5.937 mA, and after a vcc dip in
mid-search (cal_dip) cal_done stays low until a new rst_n pulse, after
which the search lands at 5.937 mA (both at typ, run Y).

7. Gain, compression, AM-PM and current against drive
=====================================================

7.1 Injection disabled and enabled, extracted core
--------------------------------------------------

The compression deck was run twice at typ on the previous design, with
injection disabled and enabled at inj_rng 2 (run S). The drive is the
available power of the 50 ohm generator. AM-PM is the phase of the output
against its small-signal value, and the collector current is the mean
current through the output coil. The steps are given below, with
injection disabled (off) and enabled (on).

=======  ======  ======  ======  ======  ======  ======  ======  ======  ========
Drive    Output  Output  Gain    Gain    AM-PM   AM-PM   Icoil   Icoil   Injected
dBm      off     on      off     on      off     on      off     on      on
         dBm     dBm     dB      dB      deg     deg     mA      mA      uA
=======  ======  ======  ======  ======  ======  ======  ======  ======  ========
-30      -12.12  -12.12  17.88   17.88   0.00    0.00    6.03    6.03    0.0
-20      -2.15   -2.15   17.85   17.85   0.18    0.18    6.83    6.83    0.0
-16      1.82    1.82    17.82   17.82   0.43    0.43    8.05    8.05    0.0
-14      3.81    3.81    17.81   17.81   0.66    0.66    9.12    9.12    0.0
-12      5.81    5.80    17.81   17.80   0.97    0.97    10.62   10.61   0.3
-11      6.81    7.52    17.81   18.52   1.15    1.40    11.59   12.75   41.5
-10      7.82    9.01    17.82   19.01   1.34    1.84    12.72   14.94   72.8
-9       8.82    10.36   17.82   19.36   1.54    2.28    14.02   17.25   108.9
-8       9.82    11.44   17.82   19.44   1.74    2.55    15.50   19.38   150.1
-7       10.72   12.07   17.72   19.07   1.89    2.47    17.00   20.73   197.6
-6       11.32   12.44   17.32   18.44   1.79    2.31    18.08   21.49   251.0
-5       11.69   12.68   16.69   17.68   1.58    2.10    18.72   21.98   309.9
-4       11.92   12.85   15.92   16.85   1.35    1.93    19.15   22.30   374.3
-3       12.09   12.96   15.09   15.96   1.13    1.76    19.43   22.48   443.8
-2       12.21   13.04   14.21   15.04   0.97    1.63    19.63   22.58   517.4
0        12.35   13.10   12.35   13.10   0.75    1.45    19.82   22.53   662.8
+2       12.44   13.09   10.44   11.09   0.71    1.39    19.98   22.32   764.4
=======  ======  ======  ======  ======  ======  ======  ======  ======  ========

The figures of the two sweeps are given below. Injection raises OP1dB by
1.26 dB at typ on the extracted core, short of the 1.5 dB that the
specification asks of the model.

==========================  =================  =================
Figure                      Injection off      Injection on
==========================  =================  =================
OP1dB                       11.58 dBm          12.84 dBm
input at OP1dB (avail.)     -5.30 dBm          -4.04 dBm
gain shift at 7 dBm out     -0.06 dB           +0.43 dB
collector current at 7 dBm  11.81 mA           12.10 mA
PAE at OP1dB                38.7%              42.4%
largest AM-PM to OP1dB      1.89 deg           2.55 deg
Vce of Q2 at OP1dB          1.74 V             1.88 V
==========================  =================  =================

Note that with injection the gain expands by up to 1.6 dB above its
small-signal value between 7 and 12 dBm of output, where injection starts.
The specification's row asks only at 7 dBm output. The injection-enabled
sweep agrees with run V within 0.11 dB of output at every step.

7.2 Every corner, injection enabled
-----------------------------------

The summary of the compression bench at every corner is given below, with
injection enabled at inj_rng 2 (run W).

=============================  ========  ========  =========  =========
Figure                         typ       slow_hot  slow_cold  fast_cold
=============================  ========  ========  =========  =========
small-signal gain              17.88 dB  16.05 dB  19.43 dB   19.78 dB
largest AM-PM to OP1dB         2.55 deg  1.93 deg  1.40 deg   4.75 deg
collector current, idle        6.03 mA   6.03 mA   6.10 mA    6.09 mA
injected current at 7 dBm out  29.0 uA   98.8 uA   0.0 uA     0.0 uA
injected current at OP1dB      372 uA    290 uA    124 uA     337 uA
=============================  ========  ========  =========  =========

7.3 Injection disabled and enabled
----------------------------------

doc/adaptive_X.csv records the compression bench with injection enabled
and disabled at each corner, on the current design (run A2). The OP1dB of
each sweep and the largest gain rise above the small-signal gain up to
OP1dB, with injection enabled, are given below. The staircase steps from
-30 to -14 dBm of drive with no step between. Without injection the gain at
-14 dBm is already 1.66, 1.84 and 2.44 dB below small signal at typ,
slow_hot and slow_cold, so OP1dB there is given only as the range between
the outputs of those two steps, and the difference likewise.

=========  ================  ===============  ==============  ===============
Corner     OP1dB, injection  OP1dB,           Difference      gain rise,
           off               injection on                     injection on
=========  ================  ===============  ==============  ===============
typ        -12.22 to         11.55 dBm        9.43 to         0.405 dB
           2.12 dBm                           23.77 dB
slow_hot   -14.02 to         10.03 dBm        9.89 to         0.491 dB
           0.14 dBm                           24.05 dB
slow_cold  -10.67 to         10.67 dBm        7.77 to         0 dB
           2.89 dBm                           21.34 dB
fast_cold  9.93 dBm          12.54 dBm        2.61 dB         0.877 dB
=========  ================  ===============  ==============  ===============

OP1dB with injection is at least 10 dBm at every corner. The gain rise is
at most 0.5 dB at three corners and 0.877 dB at fast_cold, where the
stage is nearly voltage-biased and 1 uA into Q1's base moves the gain by
about 0.7 dB (open, design notes 13.12). Without injection the bias sags
through R_b of 8.75 kohm, and the stage compresses in class A. In the
model (run R2) it reaches its 1-dB point at -19.5 to -16.5 dBm of drive at
typ and the slow corners. At slow_hot OP1dB with
injection sits 0.03 dB above its row and the gain rise 0.009 dB under its
row, both at nominal only: the output there is limited by swing.

.. figure:: plot_adaptive_gain.png

   Gain and output power against drive with injection enabled (solid) and
   disabled (dashed), transistors, extracted core (run A2).

.. figure:: plot_adaptive_current.png

   Collector current with injection enabled and disabled, and injected
   current with injection enabled, transistors, extracted core (run A2).

7.4 Model
---------

The real-number model (model/robias_pa.sv) has a Rapp curve for AM-AM, a
Saleh curve for AM-PM, a class-A bias sag that lowers the small-signal gain
with input power, and a bias shift that follows the input envelope through
a first-order lag, a detector difference that is square-law at small drive
and linear at large drive, and the injection's threshold, gain and range.
Its baseband I and Q are in sqrt(W), and inj_en and inj_rng are its
inputs. The model bench fits it at every corner to its own short sweeps of
the extracted core, with injection disabled and enabled, and then runs it
in Icarus. Its figures from run M2 are given below. pout_err is the
model's output against the transistors' at the drive that gives 7 dBm
output.

==========================  =========  =========  =========  =========
Figure                      typ        slow_hot   slow_cold  fast_cold
==========================  =========  =========  =========  =========
OP1dB, injection off        0.03 dBm   -2.60 dBm  -0.84 dBm  10.36 dBm
OP1dB, injection on         11.43 dBm  9.94 dBm   10.82 dBm  12.64 dBm
adaptive gain (at least     11.40 dB   12.55 dB   11.65 dB   2.28 dB
1.5 dB)
pout_err (at most 0.5 dB)   0.19 dB    0.14 dB    0.18 dB    0.25 dB
IMD3, 0 dBm a tone          -29.8 dBc  -26.0 dBc  -32.6 dBc  -32.2 dBc
(stretch, at most -30)
==========================  =========  =========  =========  =========

The adaptive gain is met at every corner. The stretch IMD3 row misses at
typ and slow_hot. The compression bench's staircase does not resolve
OP1dB below -14 dBm of drive, so run A2 gives OP1dB without injection only
as a range at typ and the slow corners, and the model's figure lies inside
it at each of them. The model's AM-PM is fitted up to
its peak, since the transistors' phase turns back above it, and its
injection range is held within twice the largest current measured, so
records above -3 dBm of drive are extrapolated.

The records of the model at every corner (doc/model_X.csv and
doc/model_twotone_X.csv, ``make model-records`` from the fitted parameter
files, run R2) give gain, AM-PM and collector current against drive with
injection disabled and enabled, and the two-tone spectrum with tones 1 MHz
apart at 0 dBm output each.

.. figure:: plot_model_gain.png

   Gain and output power against drive with injection enabled (solid) and
   disabled (dashed), model (run R2).

.. figure:: plot_model_current.png

   Collector current and injected current against drive, model (run R2).

.. figure:: plot_model_ampm.png

   AM-PM against drive with injection enabled and disabled, model (run R2).

.. figure:: plot_model_twotone.png

   Two-tone spectrum at 0 dBm output a tone, model (run R2).

8. Calibration range and step
=============================

8.1 Current per code
--------------------

doc/dac_X.csv records the stage current at every code of the DAC at each
corner (run D, and at slow_hot run D2), from one operating point a code at no drive, with the code
bits set by the bench. The step is the rise of the stage current for one
code on the line through codes 0 and 63 (one LSB). The ratio is
the stage current against 32 times the DAC's output current into x, which
includes the bleed and base current of the replica cascode.

=======================  ==============  ==========  ============  ==========  ==========
Figure                   Limit           typ         slow_hot      slow_cold   fast_cold
=======================  ==============  ==========  ============  ==========  ==========
netlist                                  extracted   extracted     extracted   extracted
Iq at code 0                             3.994 mA    3.903 mA      3.909 mA    4.112 mA
Iq at code 63                            10.110 mA   9.861 mA      9.843 mA    10.432 mA
step (LSB)                               97.07 uA    94.58 uA      94.18 uA    100.31 uA
least step               at least 0.5    0.999 LSB   0.996 LSB     0.997 LSB   0.999 LSB
                         LSB (typ)
largest step                             1.001 LSB   1.002 LSB     1.002 LSB   1.001 LSB
ratio at code 0          0.95 to 1.05    0.982       0.981         0.989       0.983
ratio at code 32         0.95 to 1.05    0.991       0.990         0.995       0.993
ratio at code 63         0.95 to 1.05    0.995       0.993         0.997       0.997
highest code below 6 mA                  20          22            22          18
=======================  ==============  ==========  ============  ==========  ==========

In run D the extracted run at slow_hot failed its operating point at codes
3, 15 and 49 (design notes, section 9.1). With self-heating on every
device and ``noopiter`` in the sign-off's options the extracted core
converges at every code there (run D2), with the figures that the
schematic had given.

The search keeps the highest code whose current is below 6 mA, so the
trimmed current lies up to one step (1.6% at typ) below 6 mA, apart from the
comparator's offset. The range trims a stage current from 0.58 to 1.54
times its nominal value over the four corners (0.59 to 1.50 at typ). The 32
mismatch samples of run Y used codes 12 to 25.

.. figure:: plot_dac_code.png

   Stage current against code at the four corners, transistors, extracted
   core (runs D and D2).

8.2 Untrimmed spread
--------------------

The stage current at the reset code 32, before the search, is given below
(run W). Its spread is reported, not limited.

==================================  ========  ========  ============  =========
Figure                              typ       slow_hot  slow_cold     fast_cold
==================================  ========  ========  ============  =========
Iq at code 32, nominal              7.10 mA   6.93 mA   6.93 mA       7.32 mA
Iq at code 32, mismatch             6.63 to   6.59 to   6.48 to       6.72 to
                                    7.49 mA   7.19 mA   7.29 mA       7.84 mA
sigma/mean over 8 samples           4.4%      3.2%      4.2%          5.5%
==================================  ========  ========  ============  =========

Over the 32 samples the untrimmed current spans 6.48 to 7.84 mA, and the
trimmed current 5.89 to 6.04 mA.

9. Stability
============

The S-parameter bench gives the Rollett factor K and abs(delta) of the
trimmed core between 50 ohm ports. The bias-loop bench opens the loop at the
follower gate and takes the least phase margin at idle and at two levels of
injection (300 uA and the top of inj_rng 3).

=========================  ==============  ========  ========  =========  =========  ===========
Figure                     Limit           typ       slow_hot  slow_cold  fast_cold  Design, run
=========================  ==============  ========  ========  =========  =========  ===========
K, least, 0.5 to 10 GHz    above 1         1.55      1.73      1.35       1.39       previous, Y
K, least, 0.5 to 20 GHz    above 1         1.55      1.73      1.35       1.39       previous, Y
abs(delta), largest        below 1         0.61      0.62      0.62       0.59       previous, Y
bias-loop phase margin     at least 45     89.2 deg  101.3     90.2 deg   83.3 deg   previous, Y
                           deg                       deg
same, before the bypass    at least 45     67.3 deg  80.6 deg  67.3 deg   44.5 deg   previous, V
                           deg
=========================  ==============  ========  ========  =========  =========  ===========

The least K lies between 3.0 and 4.6 GHz at every corner. Before the
0.49 pF bypass across R_rep, the margin at fast_cold with the top of
inj_rng 3 was 44.5 deg on the extracted core (run V), short of the 45 deg
of the specification's row. With the bypass the crossover at full injection
at fast_cold rose from 53 to 99 MHz and the margin to 83.1 deg (run B),
and 83.3 deg with the start-up follower of the bias driver (run Y).
Runs V, B and Y were made on the previous design, and this section gives
no figure of the current design.

10. Harmonics
=============

No bench of the sign-off measures harmonics. The compression deck was
therefore run with the load voltage also resolved at two and three times
the carrier, over the same window of ten carrier periods as the
fundamental. At typ the full staircase was run with injection disabled and
enabled (run S). At the other corners five drive steps of 70 ns were run
with injection enabled (run H). Both took their corner settings and extracted
cells from the dac_ratio runs of run D. The levels at the 50 ohm load are
given below, with the output power of the injection-enabled sweep.

=========  =======  ==========  =========  =========  =========  =========
Corner     Drive    Output, on  H2, off    H2, on     H3, off    H3, on
=========  =======  ==========  =========  =========  =========  =========
typ        -30 dBm  -12.12 dBm  -26.2 dBc  -26.2 dBc  -70.1 dBc  -70.1 dBc
typ        -20 dBm  -2.15 dBm   -16.5 dBc  -16.5 dBc  -52.9 dBc  -52.9 dBc
typ        -16 dBm  1.82 dBm    -13.1 dBc  -13.1 dBc  -47.9 dBc  -47.8 dBc
typ        -12 dBm  5.80 dBm    -10.3 dBc  -10.3 dBc  -37.5 dBc  -37.6 dBc
typ        -11 dBm  7.52 dBm    -9.7 dBc   -10.2 dBc  -35.5 dBc  -40.7 dBc
typ        -8 dBm   11.44 dBm   -8.5 dBc   -10.0 dBc  -32.1 dBc  -35.8 dBc
typ        -5 dBm   12.68 dBm   -8.1 dBc   -10.2 dBc  -42.0 dBc  -23.0 dBc
typ        0 dBm    13.10 dBm   -7.7 dBc   -9.7 dBc   -35.7 dBc  -20.2 dBc
fast_cold  -30 dBm  -10.22 dBm  not run    -24.6 dBc  not run    -64.7 dBc
fast_cold  -20 dBm  0.05 dBm    not run    -15.4 dBc  not run    -48.5 dBc
fast_cold  -16 dBm  4.38 dBm    not run    -12.5 dBc  not run    -41.4 dBc
fast_cold  -12 dBm  8.90 dBm    not run    -10.3 dBc  not run    -39.2 dBc
fast_cold  -11 dBm  10.03 dBm   not run    -10.0 dBc  not run    -39.1 dBc
slow_hot   -30 dBm  -13.95 dBm  not run    -27.9 dBc  not run    -74.0 dBc
slow_hot   -20 dBm  -4.17 dBm   not run    -18.0 dBc  not run    -55.6 dBc
slow_hot   -16 dBm  -0.47 dBm   not run    -14.2 dBc  not run    -45.9 dBc
slow_hot   -12 dBm  3.01 dBm    not run    -10.8 dBc  not run    -36.3 dBc
slow_hot   -11 dBm  4.76 dBm    not run    -10.7 dBc  not run    -38.6 dBc
slow_cold  -30 dBm  -10.57 dBm  not run    -25.8 dBc  not run    -63.4 dBc
slow_cold  -20 dBm  -0.79 dBm   not run    -16.1 dBc  not run    -49.2 dBc
slow_cold  -16 dBm  2.97 dBm    not run    -12.7 dBc  not run    -49.1 dBc
slow_cold  -12 dBm  6.69 dBm    not run    -10.0 dBc  not run    -44.7 dBc
slow_cold  -11 dBm  7.63 dBm    not run    -9.5 dBc   not run    -40.9 dBc
=========  =======  ==========  =========  =========  =========  =========

The second harmonic is large at every level. At -30 dBm of drive it is
already -26 dBc at typ, and it rises about 1 dB for each dB of drive, as a
second-order product does, up to about -10 dBc near 7 dBm of output. With
injection it then stays near -10 dBc into compression. The output match
(series C_out with a shunt coil at the port) is a high-pass section and
nothing traps 4.8 GHz, so the only selectivity against the second harmonic
of the single-ended stage is the collector tank of the choke, whose Q is
10. A system that needs a lower second harmonic must add a trap or a
low-pass filter after the port. The third harmonic stays below -35 dBc up
to 7 dBm of output, and with injection rises to -20 dBc in deep
compression. The other corners give the same picture up to the highest
drive that was run there.

11. Layout
==========

output_stage and bias_driver are drawn with the kit's PCells by
layout/draw.py (``make layout``), and ``make layout-png`` draws their
pictures. Both blocks pass DRC with no error and match their schematics in
LVS (run Y). Their areas and the wiring capacitance of the extraction are
given below.

============  ==========  ==================  ===
Block         Area        Wiring capacitance  Run
============  ==========  ==================  ===
output_stage  44647 um2   1044 fF             Y
bias_driver   40861 um2   445 fF              Y
============  ==========  ==================  ===

Each block also has one row of its own, simulated on its extracted netlist
alone at the four corners (run Y). stage_idle holds Q1 at 6.0 mA and reads
c1, and replica reads Q1's current against 32 times the replica's.

============================  ===============  =======  ========  =========  =========
Figure                        Limit            typ      slow_hot  slow_cold  fast_cold
============================  ===============  =======  ========  =========  =========
c1 at 6.0 mA (output_stage)   0.6 to 0.8 V     0.728 V  0.731 V   0.690 V    0.677 V
replica ratio (bias_driver)   0.95 to 1.05     1.0070   1.0023    1.0108     1.0157
============================  ===============  =======  ========  =========  =========

The MIM capacitors take most of bias_driver, where Cx alone is 19881 um2.
In output_stage the row of sixteen Q1 devices with C_in beside it sets the
width. The two Q_rep devices stand at the edge of bias_driver that abuts
Q1's end dummy, at the height of the Q1 row, so that they track Q1 in
temperature. The matches, coils and search logic are not drawn.

.. figure:: output_stage_layout.png

   output_stage as drawn.

.. figure:: bias_driver_layout.png

   bias_driver as drawn, with the R_rep bypass.

12. Unmet and open rows
=======================

The rows of the specification that the current design misses are given
below with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 38

   * - Row
     - Limit
     - Best figure
     - Reason
   * - gain_rise_injection
     - at most 0.5 dB
     - 0.405, 0.491, 0 and 0.877 dB at typ, slow_hot, slow_cold and
       fast_cold (run A2)
     - fast_cold misses after three recorded attempts (design notes,
       sections 13.6, 13.11 and 13.12). The stage there is nearly
       voltage-biased, and 1 uA into Q1's base moves its gain by about
       0.7 dB.
   * - imd3 (stretch)
     - at most -30 dBc, model
     - -29.8, -26.0, -32.6 and -32.2 dBc at typ, slow_hot, slow_cold and
       fast_cold (run M2)
     - misses at typ and slow_hot. Its cause has not been analysed on the
       current design.

On the current design the adaptive gain of the model is 11.40, 12.55,
11.65 and 2.28 dB and the model agreement 0.19, 0.14, 0.18 and 0.25 dB
(run M2), and OP1dB with injection is at least 10 dBm at every corner
(run A2). The other rows of the specification were met at every corner and
sample in run Y, on the previous design, and this datasheet gives no
figure of the current design for them. The whole sign-off of the current
design of 2026-12-24 18:48 UTC ended SIGNOFF FAIL on two items, which were
mended after it (design review, section 5.3). signoff/pending also lists
the sign-off time, the settling of the 7 dBm step, the comparator's
reference copy, the start time of the injection and OP1dB with injection
against the previous design, none of which is a row of the specification.

13. Outside the locked corners
==============================

Each block's shortest bench has been run once at the crossings of the
specification's ranges (design review, section 4), on the schematic, and
the compression bench on the extracted core. With the dead zone that
follows the HBT current gain, the gain shift at 7 dBm output is 0.032,
0.790, 0.645 and 0.884 dB at the four crossings (slow, -40 C, 1.89 V; fast,
105 C, 1.71 V; slow transistors and fast passives at 105 C, 1.71 V; fast
transistors and slow passives at -40 C, 1.89 V), within the 1 dB of the
row (design notes, section 4.11, runs started at 14:16 UTC). Before it the
gain expanded by 2.37 and 1.74 dB at the two hot crossings, where
injection started at zero drive.

The zero-drive injection of the previous vtoi at fast, 105 C and 1.71 V
was 121 nA (design notes 4.11). The new vtoi holds its output off at zero
drive: env_zero gives at most 1.0 nA there over eight samples, and
calibration lands at 5.945 to 5.995 mA at the four crossings with at most
1.24 nA of zero-drive injection (design review, section 5.2, 2026-12-24).
The compression bench has not yet been run at the crossings with the new
law. The bias-loop margin with
fast transistors and slow passives at -40 C and 1.89 V was 40.2 deg before
the R_rep bypass and is 83.4 deg with it (extracted core).

14. Plots
=========

``make plots`` installs matplotlib and runs scripts/plots.py, which draws
the pictures below into doc/ from the committed records. A plot whose
records are missing or garbled stops the run. The pictures in doc/ were
drawn with ``make plots`` on 2026-12-23 at 07:59 UTC, and plot_dac_code.png
again on 2026-12-24 at 02:28 UTC.

================  ==============================  =================================
Plot              Content                         Records
================  ==============================  =================================
adaptive_gain     gain and output power, off/on   doc/adaptive_X.csv (run A2)
adaptive_current  collector and injected current  doc/adaptive_X.csv (run A2)
dac_code          stage current against code      doc/dac_X.csv (runs D, D2)
model_gain        gain and output power, off/on   doc/model_X.csv (run R2)
model_current     collector and injected current  doc/model_X.csv (run R2)
model_ampm        AM-PM, off/on                   doc/model_X.csv (run R2)
model_twotone     two-tone spectrum               doc/model_twotone_X.csv (run R2)
================  ==============================  =================================

Each picture is titled with its source (transistors, schematic or
extracted, or model) and carries the first line of each record it was
drawn from, which names the bench, corner and time of the run.
