# ==============================================================================
# measure.py    compression, test-drive power and IMD3 of a table
# ==============================================================================

import math
import os

import numpy as np

TARGET_DBM = 7.0
TABLE_COLUMNS = ("pavail_dbm", "window_end_s", "out_cos", "out_sin", "src_cos", "src_sin",
                 "icoil_a", "inj_a", "det_v")
LOAD_OHM = 50.0


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- transistor tables

def read_windows(path):
    """Window table of a sweep deck: for each drive step, one row a window.
    Returns the drives, the window end times and a dict of 2-D arrays
    (step, window)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no sweep table at {path}")
    header = None
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                header = text[1:].split()
                if tuple(header) != TABLE_COLUMNS:
                    raise MeasureError(f"{path}:{number}: unexpected header: {text}")
                continue
            if header is None:
                raise MeasureError(f"{path}:{number}: data before the header line")
            fields = text.split()
            if len(fields) != len(TABLE_COLUMNS):
                raise MeasureError(f"{path}:{number}: expected {len(TABLE_COLUMNS)} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line: {text}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite: {text}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    drives = list(dict.fromkeys(data[:, 0]))
    ends = list(dict.fromkeys(data[:, 1]))
    if len(data) != len(drives) * len(ends):
        raise MeasureError(f"{path}: {len(data)} rows for {len(drives)} steps of {len(ends)} windows")
    shaped = data.reshape(len(drives), len(ends), len(TABLE_COLUMNS))
    if np.any(shaped[:, :, 0] != np.array(drives)[:, None]) or np.any(shaped[:, :, 1] != np.array(ends)[None, :]):
        raise MeasureError(f"{path}: steps and windows out of order")
    if len(drives) < 4 or np.any(np.diff(drives) <= 0.0):
        raise MeasureError(f"{path}: at least four rising drive steps needed")
    columns = {name: shaped[:, :, index] for index, name in enumerate(TABLE_COLUMNS)}
    return np.array(drives), np.array(ends), columns


def levels(columns):
    """Output power (dBm) and phase of the output against the EMF (deg)."""
    amplitude = np.hypot(columns["out_cos"], columns["out_sin"])
    if np.any(amplitude <= 0.0):
        raise MeasureError("zero output amplitude in a window")
    pout = 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)
    phase = np.degrees(np.arctan2(columns["out_sin"], columns["out_cos"])
                       - np.arctan2(columns["src_sin"], columns["src_cos"]))
    phase = (phase + 180.0) % 360.0 - 180.0
    return pout, phase


def unwrap_from_first(phase_deg):
    phase = np.asarray(phase_deg, dtype=float)
    return phase[0] + (phase - phase[0] + 180.0) % 360.0 - 180.0


def phase_shift(phase_deg):
    """AM-PM: the phase against that of the first step, unwrapped."""
    return unwrap_from_first(phase_deg) - np.asarray(phase_deg, dtype=float)[0]


# ---------------------------------------------------------------- figures of a sweep

def check_curve(pavail_dbm, pout_dbm):
    pavail = np.asarray(pavail_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pavail.shape != pout.shape or len(pavail) < 3:
        raise MeasureError("a curve needs three or more drives, each with its output")
    if not (np.all(np.isfinite(pavail)) and np.all(np.isfinite(pout))):
        raise MeasureError("a curve holds a value that is not finite")
    if np.any(np.diff(pavail) <= 0.0):
        raise MeasureError("drives must rise")
    return pavail, pout


def op1db(pavail_dbm, pout_dbm):
    """Output and available input power at the first 1 dB fall of the gain
    below that of the first drive, by linear interpolation."""
    pavail, pout = check_curve(pavail_dbm, pout_dbm)
    deviation = (pout - pavail) - (pout[0] - pavail[0])
    for index in range(len(pavail) - 1):
        if deviation[index + 1] <= -1.0 < deviation[index]:
            share = (-1.0 - deviation[index]) / (deviation[index + 1] - deviation[index])
            output = pout[index] + share * (pout[index + 1] - pout[index])
            drive = pavail[index] + share * (pavail[index + 1] - pavail[index])
            return float(output), float(drive)
    raise MeasureError("the gain never falls 1 dB, so there is no OP1dB")


def gain_rise(pavail_dbm, pout_dbm):
    """Largest rise of the gain above that of the first drive, at the drives
    up to that of OP1dB. A gain that only falls gives zero."""
    pavail, pout = check_curve(pavail_dbm, pout_dbm)
    _, drive = op1db(pavail, pout)
    rise = (pout - pavail) - (pout[0] - pavail[0])
    return float(rise[pavail <= drive].max())


def test_drive(pavail_dbm, pout_dbm, target_dbm=TARGET_DBM):
    """Available drive at the first step pair that brackets the target
    output, as the compression bench finds its 7 dBm point."""
    pavail, pout = check_curve(pavail_dbm, pout_dbm)
    for index in range(len(pavail) - 1):
        if pout[index] < target_dbm <= pout[index + 1]:
            share = (target_dbm - pout[index]) / (pout[index + 1] - pout[index])
            return float(pavail[index] + share * (pavail[index + 1] - pavail[index]))
    raise MeasureError(f"the output never reaches {target_dbm} dBm")


def at_drive(pavail_dbm, values, drive_dbm):
    """A column interpolated linearly at one drive inside the sweep."""
    pavail, values = check_curve(pavail_dbm, values)
    if not pavail[0] <= drive_dbm <= pavail[-1]:
        raise MeasureError(f"drive {drive_dbm} dBm lies outside the sweep")
    return float(np.interp(drive_dbm, pavail, values))


# ---------------------------------------------------------------- two tones

def tone_levels(samples, step_s, offsets_hz):
    """Power (dBm, sqrt(W) samples) at each offset of a complex baseband
    record that holds a whole number of periods of every offset."""
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or len(samples) < 16:
        raise MeasureError("a two-tone record needs at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a two-tone record holds a value that is not finite")
    duration = len(samples) * step_s
    time = np.arange(len(samples)) * step_s
    result = []
    for offset in offsets_hz:
        cycles = offset * duration
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"the record holds no whole number of periods at {offset:g} Hz")
        amplitude = np.mean(samples * np.exp(-2j * math.pi * offset * time))
        power = abs(amplitude) ** 2
        result.append(10.0 * math.log10(power / 1e-3) if power > 0.0 else -300.0)
    return result


def imd3(samples, step_s, spacing_hz):
    """Worse third-order product of two tones at +-spacing/2, each against
    the tone beside it, in dBc, with both tone levels."""
    lower_im, lower, upper, upper_im = tone_levels(
        samples, step_s, [-1.5 * spacing_hz, -0.5 * spacing_hz, 0.5 * spacing_hz, 1.5 * spacing_hz])
    worst = max(lower_im - lower, upper_im - upper)
    return worst, lower, upper


def agreement(pout_model, pout_transistor, phase_model, phase_transistor,
              pout_limit_db=0.5, phase_floor_deg=0.5, phase_share=0.5):
    """Level and AM-PM of the model against the transistors on one
    staircase. The AM-PM of each is taken against its own first step, and
    may miss by the floor plus a share of the transistors' rms AM-PM.
    Returns the rms misses; raises when either is too large."""
    pout_model, pout_transistor = (np.asarray(value, dtype=float) for value in (pout_model, pout_transistor))
    if pout_model.shape != pout_transistor.shape:
        raise MeasureError("model and transistor tables differ in length")
    shift_model = phase_shift(phase_model)
    shift_transistor = phase_shift(phase_transistor)
    pout_rms = float(np.sqrt(np.mean((pout_model - pout_transistor) ** 2)))
    phase_rms = float(np.sqrt(np.mean((shift_model - shift_transistor) ** 2)))
    phase_limit = phase_floor_deg + phase_share * float(np.sqrt(np.mean(shift_transistor ** 2)))
    if pout_rms > pout_limit_db:
        raise MeasureError(f"model output misses the transistors by {pout_rms:.3f} dB rms")
    if phase_rms > phase_limit:
        raise MeasureError(f"model AM-PM misses the transistors by {phase_rms:.2f} deg rms "
                           f"(at most {phase_limit:.2f})")
    return pout_rms, phase_rms
