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

The figures below come from the whole sign-off run of 2026-12-22 on a clean
clone (`bash .ci/run`, started 19:06 UTC, commit "Trapezoidal integration
against the Gear step bursts of the supply ramp"), on the schematic with
estimated wire loads. No block is extracted yet. Where four values are
given they are typ, slow_hot, slow_cold and fast_cold. That run ended
SIGNOFF OPEN: every row with a bench was met, and the open items are those
of signoff/pending.

| Row                      | Limit            | Result                              | Bench       |
|--------------------------|------------------|-------------------------------------|-------------|
| S21 at 2.4 GHz           | at least 12 dB   | 18.8, 16.9, 20.2, 20.9 dB           | sparam      |
| K, least 0.5 to 10 GHz   | above 1          | 1.75, 1.76, 1.40, 1.66              | sparam      |
| abs(delta), largest      | below 1          | 0.47, 0.51, 0.50, 0.42              | sparam      |
| gain shift at 7 dBm out  | at most 1 dB     | 0.23, 0.07, 0.12, 0.67 dB           | compression |
| OP1dB, trimmed core      | (7 dBm)          | 11.5, 9.6, 11.2, 13.2 dBm           | compression |
| PAE at OP1dB (stretch)   | at least 25%     | 42.1% at typ                        | compression |
| Iq after calibration     | 5.52 to 6.48 mA  | 5.99, 5.94, 6.02, 5.98 mA; 5.92 to 6.04 mA over 32 mismatch runs | calibration |
| Iq at reset code 32      | reported         | 7.16, 6.98, 6.97, 7.39 mA; spread 7.7%, 6.1%, 7.5%, 8.9% sigma/mean over 8 mismatch runs | calibration |
| calibration time         | at most 128      | 86.2 cycles                         | calibration |
| quiescent power          | under 26 mW      | 14.5 mW at typ                      | calibration |
| OP1dB, live calibration  | at least 7 dBm   | 11.50 dBm at typ                    | function    |
| gain, live calibration   | at least 12 dB   | 18.9, 16.9, 20.3, 21.0 dB           | function    |
| bias-loop phase margin   | at least 45 deg  | 71.6, 81.4, 75.0, 57.2 deg          | bias_loop   |

The adaptive bias on transistors at typ is recorded by `make adaptive` in
doc/adaptive_typ.csv (compression bench, schematic, 2026-12-22, made before
Cx was raised from 7.4 to 15 pF and before the bleed on the replica's
cascode). Injection raises OP1dB from 10.37 dBm to 11.61 dBm at inj_rng 2,
and the mean collector current at 7 dBm output from 11.7 mA to 12.1 mA.
The specification asks 1.5 dB of the model, which is not built yet.

The whole run took 31 minutes on 8 cores (185 CPU minutes), against 30.
Two later whole runs of the same circuit and benches (19:57 and 21:00 UTC)
took 30.2 and 29.9 minutes and gave the same figures.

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
the search in d_cosim), Python 3 with pytest, and the sign-off command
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
| `make unit`              | tests of the measurement scripts                          |

## 5. Files

The sources are arranged as follows.

| Folder      | Contents                                                        |
|-------------|-----------------------------------------------------------------|
| cells/      | one SPICE subcircuit for each analog block                       |
| top/        | analog core, search in d_cosim, and the macro that joins them    |
| rtl/        | search logic (sar.sv)                                            |
| models/     | coil model (Q 10 at 2.4 GHz, with its own DC resistance)         |
| layout/     | KLayout script of the drawn core and its picture script          |
| benches/    | ngspice decks, fixtures and the drive-sweep measurement          |
| signoff/    | sign-off configurations, locked limits and the open items        |
| review/     | crossing corners and a fault check, run by hand outside CI       |
| doc/        | design review, design notes, adaptive records, layout pictures   |
| tests/      | tests of the measurement code, their inputs and planted faults   |
