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
(section 11) and the open rows (section 12). The short table below comes
from the whole sign-off run of 2026-12-24 on a clean clone with an empty
HOME (`bash .ci/run`, started 02:21 UTC, commit "vtoi: a 0.25 pF bypass on
the gain sensor's base"). output_stage and bias_driver are simulated from
their extracted layouts (capacitance only) and every other block from its
schematic with estimated wire loads, with self-heating on every device.
Where four values are given they are typ, slow_hot, slow_cold and
fast_cold.

| Row                      | Limit            | Result                              | Bench       |
|--------------------------|------------------|-------------------------------------|-------------|
| S21, trimmed core        | at least 12 dB   | 17.9, 16.1, 19.5, 19.8 dB           | sparam      |
| gain shift at 7 dBm out  | at most 1 dB     | 0.57, 0.41, 0.02, 0.89 dB           | compression |
| OP1dB, trimmed core      | (7 dBm)          | 12.8, 10.6, 12.4, 14.1 dBm          | compression |
| Iq after calibration     | 5.52 to 6.48 mA  | 5.917 to 5.987 mA nominal, 5.913 to 6.036 mA over 32 mismatch runs | calibration |
| calibration time         | at most 128      | 86.2 cycles at every corner         | calibration |
| quiescent power          | under 26 mW      | 14.8 mW at typ                      | calibration |
| OP1dB, live calibration  | at least 7 dBm   | 12.63 dBm at typ                    | function    |
| gain, live calibration   | at least 12 dB   | 17.9, 16.0, 19.4, 19.9 dB           | function    |
| adaptive gain, model     | at least 1.5 dB  | 11.40, 12.55, 11.65, 2.28 dB (*)    | model       |
| model against transistors | at most 0.5 dB  | 0.19, 0.14, 0.18, 0.25 dB (*)      | model       |
| IMD3, model (stretch)    | below -30 dBc    | -29.8, -26.0, -32.6, -32.2 dBc (*)  | model       |
| search bench, reset test | no failure       | 0 failures in 608 cases, 0 unknown outputs | sar_tb, sar_reset |
| search flow slack        | not negative     | setup 8.66 / 9.46 ns, hold 0.36 / 0.12 ns (slow / fast), 0 route violations | sar_flow |

The rows marked (*) come from the whole run on a clean clone of commit
d08e81a (started 2026-12-24 18:48 UTC), on the current design with the
injection into Q1's base; the others from the run of 02:21 UTC on the
previous design. The 18:48 run ended SIGNOFF FAIL: inj_zero_drive read
13 to 23 nA at the output device before vtoi's series switch, not the
current into Q1's base, and a pending row stood for the stretch row IMD3,
which fails nothing (design notes 13.13). Both are mended, and no whole run
has measured the mended benches. It took 81.8 minutes on 8 cores and
445 CPU minutes.

The 02:21 run ended SIGNOFF OPEN. Every row is measured at every corner and
sample, and the only row of the specification that misses is the adaptive
gain at typ and fast_cold, after three recorded attempts (design notes
3.4). Injection raises OP1dB there, but by less than 1.5 dB, since the
stage without injection is already near its swing limit. A new injection
law is planned (design review, section 5). The planted faults were caught.
The run took 38.9 minutes on 8 cores (229.8 CPU minutes), against the
30 minutes and 180 CPU minutes aimed at, so the sign-off time stays open.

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
| inj_rng[1:0] | input     | vddl       | injection range (output units of 1, plus 1 for bit 0 and 2 for bit 1; about 0.14 mA/V of detector difference into Q1's base at range 2 at typ) |
| cal_done     | output    | vddl       | calibration complete                             |

rst_n must be held low until vcc, vddl and iref are within their ranges. If
vcc later falls below the ready threshold (1.40 to 1.63 V over the corners), the search returns
its outputs to the reset state (code 32, cal_done low) and stays there until
the next rst_n pulse. Calibration assumes no RF drive.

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
