#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    transistor sweeps, model fit and model figures
# ==============================================================================

import concurrent.futures
import datetime
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import deck  # noqa: E402
import fit  # noqa: E402
import icarus  # noqa: E402
import measure  # noqa: E402
import pa  # noqa: E402
import twotone  # noqa: E402

# ---------------------------------------------------------------- sweeps
# R_b of 8.75 kohm recharges Q1's base against C_in with a time constant near
# 20 ns, and vtoi reaches half its current 33 to 69 ns after a 30 or 60 mV
# step of the detector difference (198 ns at 30 mV at fast_cold). Each step
# dwells 80 ns without injection and 120 ns with it, where 20 and 30 ns left
# the gain 0.3 to 0.6 dB short of settled and the injection-enabled
# staircase below the disabled one. Without a dead zone the steps can be
# 2 dB apart. The injection-enabled steps run from -13 dBm to past OP1dB,
# where the gain rise is read, and the lag is fitted on every window.
OFF_DRIVES = [-30.0, -16.0, -12.0, -8.0, -4.0, 0.0]
OFF_DWELL_S = 80e-9
OFF_WINDOWS_S = [70e-9]
ON_DRIVES = [-30.0, -13.0, -11.0, -9.0, -7.0, -5.0, -3.0]
ON_DWELL_S = 120e-9
ON_WINDOWS_S = [30e-9, 50e-9, 70e-9, 90e-9]
STEP_S = 20e-12
# The hard-off switch holds the output near 1 nA until the cell current
# passes twice its standby, where it steps to about 0.4 uA at typ; fast_cold
# injected 9.4 uA at most on this staircase (2026-12-24). Under the fit's
# smallest injection the staircase counts as one without injection.
NO_INJECTION_A = fit.SMALLEST_INJECTION_A
# The stage's bias moves by GAIN_INJ times the injected current, and
# GAIN_INJ was near 3.8e4 per ampere at typ (model bench, 2026-12-24), so a
# step that injects under 50 nA moves the gain by under 0.02 dB and counts as
# idle. 2 uA, the bound of the injection into x, moved it by 0.6 dB.
IDLE_INJECTION_A = 50e-9

# ---------------------------------------------------------------- model runs
DENSE_DRIVES = [round(-30.0 + 0.25 * index, 2) for index in range(137)]
SETTLED_DWELL_S = 400e-9
TONE_SPACING_HZ = 1e6
TONE_OUTPUT_DBM = 0.0


class BenchError(Exception):
    pass


def spice(folder, name, drives, dwell, injection, windows):
    """Writes and runs one sweep deck; returns its window table and the
    trimmed code and current."""
    table = os.path.join(folder, f"{name}_windows.txt")
    text = deck.sweep_deck(ROOT, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           drives, dwell, STEP_S, injection, windows, table)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}, see {log}")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)", line)]
    if errors or "timestep too small" in output:
        raise BenchError(f"ngspice reported errors on {name}: {(errors or ['timestep too small'])[0]}")
    trim = {}
    for key in ("trim_code", "iq_trim_ma"):
        match = re.search(rf"^{key} = ([-+0-9.eE]+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: the trim search printed no {key}")
        trim[key] = float(match.group(1))
    return measure.read_windows(table), trim


def settle(pout, ends, span):
    """Largest change of the output level over the last span of each step."""
    earlier = int(np.argmin(np.abs(ends - (ends[-1] - span))))
    return float(np.max(np.abs(pout[:, -1] - pout[:, earlier])))


def idle_steps(drives_off, pout_off, drives_on, pout_on, injected_on):
    """Drives and output levels of the injection-disabled staircase, with
    the steps of the enabled one that injected under IDLE_INJECTION_A and
    lie at drives the disabled one lacks."""
    merged = {float(drive): float(level) for drive, level in zip(drives_off, pout_off)}
    for drive, level, injected in zip(drives_on, pout_on, injected_on):
        if injected < IDLE_INJECTION_A and float(drive) not in merged:
            merged[float(drive)] = float(level)
    drives = sorted(merged)
    return np.array(drives), np.array([merged[drive] for drive in drives])


def fit_model(off, on):
    (drives_off, ends_off, off_columns), (drives_on, ends_on, on_columns) = off, on
    pout_off, phase_off = measure.levels(off_columns)
    pout_on, _ = measure.levels(on_columns)
    params = {}

    # AM-AM without injection, on both staircases
    drives_idle, pout_idle = idle_steps(drives_off, pout_off[:, -1], drives_on, pout_on[:, -1],
                                        on_columns["inj_a"][:, -1])
    amam = fit.fit_sag(drives_idle, pout_idle)
    params.update(amam)
    params["rapp_rms_db"] = amam["rms_db"]

    # AM-PM without injection
    amplitude_off = pa.dbm_to_amplitude(drives_off)
    drive_off = amplitude_off * params["GAIN"] * (1.0 - params["BIAS_SAG"] * pa.sag(amplitude_off, params))
    # The transistors' AM-PM peaks near OP1dB and turns back above it, at
    # slow_hot past zero, which a Saleh curve cannot follow, so it is fitted
    # up to the peak in the direction of its first rise.
    shift = measure.phase_shift(phase_off[:, -1])
    direction = 1.0 if shift[1] >= 0.0 else -1.0
    ampm_steps = max(int(np.argmax(direction * shift)) + 1, 4)
    params.update(fit.fit_saleh(drive_off[:ampm_steps] / params["SAT"],
                                measure.unwrap_from_first(phase_off[:ampm_steps, -1])))
    params["ampm_steps"] = ampm_steps
    params.update(fit.fit_self_bias(pa.dbm_to_amplitude(pout_off[:, -1]), off_columns["icoil_a"][:, -1]))

    # bias shift, on every window of the injection-enabled staircase
    amplitude_on = pa.dbm_to_amplitude(drives_on)
    middles = ends_on - deck.WINDOW_PERIODS / deck.CARRIER_HZ / 2.0
    if on_columns["inj_a"].max() < NO_INJECTION_A:
        # The model then injects nothing, as the circuit did, and its lag and
        # detector are left at nominal values, since nothing shows them.
        print(f"model_bench: at most {on_columns['inj_a'].max() * 1e6:.2f} uA injected, so the "
              "model is fitted without injection", file=sys.stderr)
        params.update({"DET_GAIN": 0.0, "DET_KNEE": 0.05, "INJ_THRESHOLD": 1.0, "INJ_GAIN": 0.0,
                       "INJ_RANGE": 1e-3, "LAG": 20e-9, "GAIN_INJ": 0.0, "SAT_INJ": 0.0,
                       "ICC_INJ": 0.0})
        injection = {"rms_ua": float(on_columns["inj_a"].max() * 1e6), "rms_mv": 0.0}
        return ({name: params[name] for name in pa.NAMES}, pout_off[:, -1], pout_on[:, -1],
                injection, params["ampm_steps"], params["rapp_rms_db"])
    detector = fit.fit_detector(amplitude_on, ON_DWELL_S, middles, on_columns["det_v"])
    params["DET_GAIN"], params["DET_KNEE"] = detector["DET_GAIN"], detector["DET_KNEE"]
    shift = fit.fit_bias_shift(amplitude_on, ON_DWELL_S, middles, on_columns["inj_a"],
                               {"DET_GAIN": params["DET_GAIN"], "DET_KNEE": params["DET_KNEE"]})
    params.update(shift)
    injection = {"rms_ua": shift["rms_ua"], "rms_mv": detector["rms_mv"]}
    envelope = pa.staircase_envelope(amplitude_on, ON_DWELL_S, [ends_on[-1]], params["LAG"])[:, 0]
    current = pa.injection(envelope, params)
    params.update(fit.fit_gain_shift(drives_on, pout_on[:, -1], current, params))
    level_on = pa.dbm_to_amplitude(pout_on[:, -1])
    params.update(fit.fit_icc_injection(on_columns["icoil_a"][:, -1], pa.self_bias(level_on, params),
                                        current))
    return ({name: params[name] for name in pa.NAMES}, pout_off[:, -1], pout_on[:, -1], injection,
            params["ampm_steps"], params["rapp_rms_db"])


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    figures = {}

    # transistor sweeps, injection off and on
    # The two runs share nothing, so they run side by side and the bench
    # takes the time of the longer one.
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweep_off = pool.submit(spice, folder, "sweep_off", OFF_DRIVES, OFF_DWELL_S, False, OFF_WINDOWS_S)
        sweep_on = pool.submit(spice, folder, "sweep_on", ON_DRIVES, ON_DWELL_S, True, ON_WINDOWS_S)
    off, trim_off = sweep_off.result()
    on, trim_on = sweep_on.result()
    figures["trim_code_off"] = trim_off["trim_code"]
    figures["trim_code_on"] = trim_on["trim_code"]
    figures["iq_trim_off_ma"] = trim_off["iq_trim_ma"]
    figures["iq_trim_on_ma"] = trim_on["iq_trim_ma"]
    figures["settle_off_db"] = settle(measure.levels(off[2])[0], off[1], 5e-9)
    figures["settle_on_db"] = settle(measure.levels(on[2])[0], on[1], 8e-9)

    # fit and parameter file
    params, pout_off, pout_on, injection, ampm_steps, rapp_rms = fit_model(off, on)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    params_path = os.path.join(folder, f"{corner}.svh")
    pa.write_parameters(params_path, params, f"generated by benches/model_bench.py from the model "
                        f"bench at {corner} (extracted core), {stamp} UTC")
    figures["lag_ns"] = params["LAG"] * 1e9
    figures["rapp_rms_db"] = rapp_rms
    figures["inj_fit_rms_ua"] = injection["rms_ua"]
    figures["inj_max_ua"] = float(on[2]["inj_a"].max() * 1e6)
    figures["det_fit_rms_mv"] = injection["rms_mv"]
    figures["det_max_mv"] = float(on[2]["det_v"].max() * 1e3)
    figures["inj_threshold_mv"] = params["INJ_THRESHOLD"] * 1e3

    # transistor figures; OP1dB on the staircases is for comparison only
    test_drive = measure.test_drive(ON_DRIVES, pout_on)
    figures["test_drive_dbm"] = test_drive
    try:
        op1db_off_tr, _ = measure.op1db(OFF_DRIVES, pout_off)
        op1db_on_tr, _ = measure.op1db(ON_DRIVES, pout_on)
    except measure.MeasureError as error:
        print(f"model_bench: transistor OP1dB not found: {error}", file=sys.stderr)
    else:
        figures["op1db_off_tr_dbm"] = op1db_off_tr
        figures["op1db_on_tr_dbm"] = op1db_on_tr
        figures["op1db_gain_tr_db"] = op1db_on_tr - op1db_off_tr
        figures["gain_rise_tr_db"] = measure.gain_rise(ON_DRIVES, pout_on)

    # model on the transistors' staircases
    binary = icarus.build(os.path.join(folder, "icarus"), params_path)
    work = os.path.dirname(binary)
    _, level, phase_on, _, _ = icarus.sweep(binary, work, "model_on", ON_DRIVES, ON_DWELL_S, True)
    model_on = pa.amplitude_to_dbm(level)
    _, level, phase_off, _, _ = icarus.sweep(binary, work, "model_off", OFF_DRIVES, OFF_DWELL_S, False)
    model_off = pa.amplitude_to_dbm(level)
    phase_off_tr = measure.levels(off[2])[1][:, -1]
    phase_on_tr = measure.levels(on[2])[1][:, -1]
    _, figures["ampm_rms_off_deg"] = measure.agreement(
        model_off[:ampm_steps], pout_off[:ampm_steps], phase_off[:ampm_steps], phase_off_tr[:ampm_steps])
    shift_off = measure.phase_shift(phase_off)
    shift_off_tr = measure.phase_shift(phase_off_tr)
    figures["ampm_rms_off_all_deg"] = float(np.sqrt(np.mean((shift_off - shift_off_tr) ** 2)))
    figures["ampm_fit_steps"] = ampm_steps
    shift_on = measure.phase_shift(phase_on)
    shift_on_tr = measure.phase_shift(phase_on_tr)
    figures["ampm_rms_on_deg"] = float(np.sqrt(np.mean((shift_on - shift_on_tr) ** 2)))
    transistor_at_test = measure.at_drive(ON_DRIVES, pout_on, test_drive)
    model_at_test = measure.at_drive(ON_DRIVES, model_on, test_drive)
    figures["pout_test_tr_dbm"] = transistor_at_test
    figures["pout_test_model_dbm"] = model_at_test
    figures["pout_err_db"] = abs(model_at_test - transistor_at_test)
    figures["pout_err_signed_db"] = model_at_test - transistor_at_test
    figures["pout_rms_on_db"] = float(np.sqrt(np.mean((model_on - pout_on) ** 2)))
    figures["pout_rms_off_db"] = float(np.sqrt(np.mean((model_off - pout_off) ** 2)))

    # model, settled: compression with and without injection
    _, level, _, _, _ = icarus.sweep(binary, work, "dense_on", DENSE_DRIVES, SETTLED_DWELL_S, True)
    dense_on = pa.amplitude_to_dbm(level)
    op1db_on, _ = measure.op1db(DENSE_DRIVES, dense_on)
    _, level, _, _, _ = icarus.sweep(binary, work, "dense_off", DENSE_DRIVES, SETTLED_DWELL_S, False)
    op1db_off, _ = measure.op1db(DENSE_DRIVES, pa.amplitude_to_dbm(level))
    figures["op1db_on_dbm"] = op1db_on
    figures["op1db_off_dbm"] = op1db_off
    figures["op1db_gain_db"] = op1db_on - op1db_off
    figures["gain_rise_db"] = measure.gain_rise(DENSE_DRIVES, dense_on)

    # model, two tones at 0 dBm output each
    samples, step, tone_dbm = twotone.at_output(binary, work, "twotone", params, TONE_OUTPUT_DBM,
                                                TONE_SPACING_HZ, True)
    figures["imd3_dbc"], _, _ = measure.imd3(samples, step, TONE_SPACING_HZ)
    figures["imd3_tone_in_dbm"] = tone_dbm
    figures["cpu_min"] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                          + resource.getrusage(resource.RUSAGE_SELF).ru_utime) / 60.0

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
        print(f"{name} = {value:.4f}")
    for name in pa.NAMES:
        print(f"# {name} {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, deck.DeckError, fit.FitError, icarus.IcarusError, measure.MeasureError,
            pa.ParameterError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
