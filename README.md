# robias

robias is a 2.4 GHz linear power-amplifier driver macro for IHP SG13G2. A
cascode of npn13G2 devices drives 50 ohm through an external coil of Q 10.
An adaptive bias (envelope detector, V-to-I converter, current injected into
the base of the lower device) raises the mean collector current under drive, so the
1-dB compression point moves out without a higher idle current. At power-up
a successive-approximation search in SystemVerilog trims the quiescent
current of the output stage to 6 mA.

## 1. Block diagram

The signal path and the bias loop are shown below.

```
 rfin ─┬─ C_in ─┬─ Q1 ── c1 ─┬─ Q2 ───────────── rfout ── coil to vcc, C_out to 50 ohm
       │       R_b          └─ Q2c (cal only) ── isense ─► comparator ─► comp
       │        │             b2: C_f from rfout, C_b2 to gnd, R_b2 to vb2    │
  env_detector  bias ◄── bias_driver (Q_rep, follower) ◄── x ◄── idac ◄── code ◄── sar
       │                                                                       ▲
       └─ env ─► vtoi ── i_inj ─► R_iso ─► Q1's base              clk, rst_n, ready
                 inj_on, inj_rng[1:0]      iref ─► ref_mirror ─► every bias current, ready
```

## 2. Results

The robias datasheet gives every figure at every corner
with the run that made it, and the curves against drive (section 7), the
calibration range and step (section 8), harmonics (section 10), the layout
(section 11) and the open rows (section 12). The short table below gives
the main rows, each with its run. output_stage and bias_driver are
simulated from their extracted layouts (capacitance only) and every other
block from its schematic with estimated wire loads, with self-heating on
every device. Where four values are given they are typ, slow_hot,
slow_cold and fast_cold. The RF rows hold with injection enabled at
inj_rng 2.

| Row                      | Limit            | Result                              | Bench       | Design, run |
|--------------------------|------------------|-------------------------------------|-------------|-------------|
| S21, trimmed core        | at least 12 dB   | 17.9, 16.1, 19.5, 19.8 dB           | sparam      | previous, Y |
| gain shift at 7 dBm out  | at most 1 dB     | +0.35, +0.48, -0.45, +0.65 dB       | compression | current, A2 |
| OP1dB, trimmed core      | (7 dBm)          | 11.55, 10.03, 10.67, 12.54 dBm      | compression | current, A2 |
| gain rise to OP1dB       | at most 0.5 dB   | 0.405, 0.491, 0, 0.877 dB (misses at fast_cold) | compression | current, A2 |
| Iq after calibration     | 5.52 to 6.48 mA  | 5.917 to 5.987 mA nominal, 5.913 to 6.036 mA over 32 mismatch runs | calibration | previous, Y |
| calibration time         | at most 128      | 86.2 cycles at every corner         | calibration | previous, Y |
| quiescent power          | under 26 mW      | 14.8 mW at typ                      | calibration | previous, Y |
| OP1dB, live calibration  | at least 7 dBm   | 12.63 dBm at typ                    | function    | previous, Y |
| gain, live calibration   | at least 12 dB   | 17.9, 16.0, 19.4, 19.9 dB           | function    | previous, Y |
| adaptive gain, model     | at least 1.5 dB  | 11.40, 12.55, 11.65, 2.28 dB        | model       | current, 18:48 |
| model against transistors | at most 0.5 dB  | 0.19, 0.14, 0.18, 0.25 dB           | model       | current, 18:48 |
| IMD3, model (stretch)    | below -30 dBc    | -29.8, -26.0, -32.6, -32.2 dBc      | model       | current, 18:48 |
| search bench, reset test | no failure       | 0 failures in 608 cases, 0 unknown outputs | sar_tb, sar_reset | previous, Y |
| search flow slack        | not negative     | setup 8.66 / 9.46 ns, hold 0.36 / 0.12 ns (slow / fast), 0 route violations | sar_flow | previous, Y |

The current design injects into Q1's base, linear in the detector
difference above a threshold, with R_b of 8.75 kohm. Run A2 is `make
adaptive` at the four corners on the current design's extracted core,
started 2026-12-24 17:24 UTC. The rows marked 18:48 come from the whole
run on a clean clone of commit d08e81a (started 2026-12-24 18:48 UTC). It
ended SIGNOFF FAIL: inj_zero_drive read 13 to 23 nA at the output device
before vtoi's series switch, not the current into Q1's base, and a pending
row stood for the stretch row IMD3, which fails nothing (design notes
13.13). Both were mended after the run. It took 81.8 minutes on 8 cores
and 445 CPU minutes.

Run Y is the whole sign-off run of 2026-12-24 on a clean clone with an
empty HOME (`bash .ci/run`, started 02:21 UTC, commit "vtoi: a 0.25 pF
bypass on the gain sensor's base"). It was made on the previous design,
whose vtoi injected into x above a dead zone, with R_b of 1.79 kohm, and
its figures describe that design. Run Y ended SIGNOFF OPEN. Every row was
measured at every corner and sample, and the only row of the specification
that missed was the adaptive gain at typ and fast_cold, after three
recorded attempts (design notes 3.4), which the current design meets at
every corner. The planted faults were caught. The run took 38.9 minutes on
8 cores (229.8 CPU minutes), against the 30 minutes and 180 CPU minutes
aimed at, so the sign-off time stays open.

## 3. Pins

The macro has one ground and two supplies. Logic pins swing between gnd and
vddl.

| Pin          | Direction | Domain     | Function                                         |
|--------------|-----------|------------|--------------------------------------------------|
| vcc          | supply    | 1.8 V ±5%  | RF stage and analog bias                         |
| vddl         | supply    | 1.2 V ±5%  | search logic, DAC switches, comparator output    |
| gnd          | ground    |            | common ground                                    |
| rfin         | input     | RF         | from the input match                             |
| rfout        | output    | RF         | collector of Q2, to the output coil              |
| iref         | input     | analog     | 20 µA reference current sunk by the macro        |
| clk          | input     | vddl       | 20 MHz calibration clock                         |
| rst_n        | input     | vddl       | reset, active low, whose release starts the search |
| inj_en       | input     | vddl       | injection enable                                 |
| inj_rng[1:0] | input     | vddl       | injection range (output units of 1, plus 1 for bit 0 and 2 for bit 1; about 0.14 mA/V of detector difference into Q1's base at range 2 at typ). The RF figures (gain at 7 dBm output, OP1dB, PAE) hold at inj_rng 2. At inj_rng 0 OP1dB falls below 7 dBm. Compression at inj_rng 1 and 3 is not characterised on this design. |
| cal_done     | output    | vddl       | calibration complete                             |

rst_n must be held low until vcc, vddl and iref are within their ranges. If
vcc later falls below the ready threshold (1.40 to 1.63 V over the corners), the search returns
its outputs to the reset state (code 32, cal_done low) and stays there until
the next rst_n pulse. Calibration assumes no RF drive. The threshold holds
while iref stays at 20 µA as vcc moves, from a source on a supply other
than vcc. With an iref source on vcc, whose current falls with vcc, ready
stays high well below the threshold at 105 C, so a falling vcc is not
detected.

## 4. Running

On a fresh machine, the first command runs the main job, the whole circuit
from power-up with a live search and then a stepped 2.4 GHz drive at the
typical corner, and prints its figures. The second installs what the
project uses and passes the tests.

```
make function
bash .ci/run
```

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout with the kit's PCells (for the drawn core), Icarus Verilog 13 (for
the search in d_cosim, its bench and the model), OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME` (for the search's flow), Python 3
with numpy and pytest, and the sign-off command
`signoff`, which the project uses as its sign-off. `make test` runs the
tests of the project's own measurement code, prints the open items in
`signoff/pending`, builds the layout and runs `signoff run` whole on each
configuration in signoff/ (robias.toml, then output_stage.toml and
bias_driver.toml). The last line of each run is its verdict, and only
`SIGNOFF PASS` is signed off. Until every item of `signoff/pending` is
closed the run of robias.toml ends `SIGNOFF OPEN`.

Other targets are given below.

| Target                   | Action                                                    |
|--------------------------|-----------------------------------------------------------|
| `make sar`               | compiles the search for d_cosim into build/sar            |
| `make bench NAME=sparam` | one bench at one corner (`CORNER=typ` by default)         |
| `make layout`            | draws output_stage and bias_driver into build/layout      |
| `make layout-png`        | pictures of both drawn blocks in doc/                     |
| `make adaptive CORNER=X` | compression with injection enabled and disabled, written to doc/adaptive_X.csv |
| `make model CORNER=X`    | model bench at one corner; its fitted parameters go to model/params |
| `make model-records`     | gain, AM-PM, current and two-tone spectrum of the model at every corner, in doc/model_X.csv |
| `make dac-records`       | stage current at every DAC code, in doc/dac_X.csv          |
| `make plots`             | the datasheet's pictures from the committed records (installs matplotlib) |
| `make sar-tb`, `make sar-reset`, `make sar-flow` | the search's Icarus bench, reset test and OpenROAD flow |
| `make unit`              | tests of the measurement scripts                          |

## 5. Files

The sources are arranged as follows.

| Folder      | Contents                                                        |
|-------------|-----------------------------------------------------------------|
| cells/      | one SPICE subcircuit for each analog block                       |
| top/        | analog core, search in d_cosim, and the macro that joins them    |
| rtl/        | search logic (sar.sv)                                            |
| tb/         | Icarus bench and reset test of the search                        |
| flow/sar/   | OpenROAD flow of the search: configuration, constraints, script  |
| model/      | real-number model, its fit and its fitted parameters             |
| models/     | coil model (Q 10 at 2.4 GHz, with its own DC resistance)         |
| layout/     | KLayout script of the drawn core and its picture script          |
| benches/    | ngspice decks, fixtures and the drive-sweep measurement          |
| signoff/    | sign-off configurations, locked limits and the open items        |
| review/     | crossing corners and a fault check, run by hand outside CI       |
| doc/        | datasheet, design review, design notes, records and pictures     |
| scripts/    | record and plot generators, search build                         |
| tests/      | tests of the measurement code, their inputs and planted faults   |
