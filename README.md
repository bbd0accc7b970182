# robias

robias is a 2.4 GHz linear power-amplifier driver macro for IHP SG13G2. A
cascode of npn13G2 devices drives 50 ohm through an external coil of Q 10.
An adaptive bias (envelope detector, V-to-I converter, current injected into
the bias replica) raises the mean collector current under drive, so the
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
       │                                                   ▲                   ▲
       └─ env ─► vtoi ── i_inj ────────────────────────────┘     clk, rst_n, ready
                 inj_on, inj_rng[1:0]      iref ─► ref_mirror ─► every bias current, ready
```

## 2. Results

The figures below come from the whole sign-off run of 2026-12-23 on a clean
clone with an empty HOME (`bash .ci/run`, started 03:52 UTC, commit
"function: a 0 dBm step, since the revised stage falls only 2.1 dB by
-3 dBm"). output_stage and bias_driver are simulated from their extracted
layouts (capacitance only), and every other block from its schematic with
estimated wire loads, so each figure below is from the extracted core.
Where four values are given they are typ, slow_hot, slow_cold and
fast_cold. That run ended SIGNOFF FAIL on three items that were then added to
signoff/pending: function_corners at fast_cold and calibration_time at
slow_cold (runs stalled because the extracted netlists lose selft=0, a
sign-off tool item), and the mirror-ratio rows at slow_hot (an operating
point that failed at one code). The whole run has not been repeated since
they were listed.

| Row                      | Limit            | Result                              | Bench       |
|--------------------------|------------------|-------------------------------------|-------------|
| S21 at 2.4 GHz           | at least 12 dB   | 17.9, 16.1, 19.5, 19.8 dB           | sparam      |
| K, least 0.5 to 10 GHz   | above 1          | 1.55, 1.73, 1.35, 1.39 (the same up to 20 GHz) | sparam |
| abs(delta), largest      | below 1          | 0.61, 0.62, 0.62, 0.59              | sparam      |
| gain shift at 7 dBm out  | at most 1 dB     | 0.47, 0.35, 0.76, 0.89 dB           | compression |
| OP1dB, trimmed core      | (7 dBm)          | 12.9, 10.6, 11.8, 14.3 dBm          | compression |
| Vce of Q2 at 7 dBm out   | at most 1.6 V    | 1.43, 1.36, 1.38, 1.57 V (Q1 0.87 to 0.94 V, Q2c at most 1.51 V) | compression |
| Vcb of Q2 at OP1dB       | at most 2.5 V    | 1.14, 0.97, 0.90, 1.38 V            | compression |
| PAE at OP1dB (stretch)   | at least 25%     | 42.4% at typ                        | compression |
| Iq after calibration     | 5.52 to 6.48 mA  | 5.90 to 6.04 mA over 32 mismatch runs | calibration |
| Iq at reset code 32      | reported         | 7.10, 6.93, not measured (stalled run), 7.32 mA at the nominal runs; 6.67 to 8.04 mA over 32 mismatch runs | calibration |
| calibration time         | at most 128      | 86.2 cycles; the nominal slow_cold run stalled (signoff/pending) | calibration |
| quiescent power          | under 26 mW      | 14.4 mW at typ                      | calibration |
| OP1dB, live calibration  | at least 7 dBm   | 12.67 dBm at typ                    | function    |
| gain, live calibration   | at least 12 dB   | 17.9, 16.0, 19.4 dB; fast_cold stalled | function    |
| bias-loop phase margin   | at least 45 deg  | 67.3, 80.6, 67.3, 44.5 deg (open at fast_cold) | bias_loop   |

The adaptive bias on transistors is recorded by `make adaptive CORNER=X` in
doc/adaptive_X.csv for the four locked corners (compression bench,
schematic, runs of 2026-12-23 started 01:50 UTC, before Cx was raised from
15 to 30 pF). The table below gives OP1dB with injection disabled and
enabled. The specification asks 1.5 dB of the model, which is not built
yet; on transistors typ and fast_cold fall short.

| Corner    | OP1dB, injection off | OP1dB, injection on | Gain    |
|-----------|----------------------|---------------------|---------|
| typ       | 11.50 dBm            | 12.78 dBm           | 1.28 dB |
| slow_hot  | 2.79 dBm             | 10.60 dBm           | 7.81 dB |
| slow_cold | 10.07 dBm            | 11.70 dBm           | 1.63 dB |
| fast_cold | 13.37 dBm            | 14.17 dBm           | 0.80 dB |

The collector current (coil current, i(vq)) rises from 6.0 mA at idle to
12.1 mA at 7 dBm output at typ, with 27 µA injected into the replica there
and 373 µA at OP1dB (compression bench of the same whole run). The supply
current at 7 dBm output is 14.2 mA, since it also holds the vtoi tail and
the bias branches.

The whole run took 52.7 minutes on 8 cores, against the 30 that the
specification aims at (CPU minutes of each bench in the design review, R9).
The extracted core roughly doubles the time of each calibration and
function run against the schematic (design notes 5.10).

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
| inj_rng[1:0] | input     | vddl       | injection range (vtoi tail of 100 µA, plus 100 µA for bit 0 and 200 µA for bit 1; about 800 µA into the replica at the top of range 3 at typ) |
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
