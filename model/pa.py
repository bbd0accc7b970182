# ==============================================================================
# pa.py    equations of the robias real-number model
# ==============================================================================
# The same equations as model/robias_pa.sv, in numpy, for the fit. Amplitudes
# are in sqrt(W), so an amplitude squared is a power in W.

import math
import re

import numpy as np

LOAD_OHM = 50.0

NAMES = ("GAIN", "SAT", "SMOOTH", "BIAS_SAG", "SAG_LEVEL", "PHASE", "PM_ALPHA", "PM_BETA",
         "ICC_IDLE", "ICC_SLOPE", "ICC_ORDER",
         "LAG", "DET_GAIN", "DET_KNEE", "INJ_THRESHOLD", "INJ_GAIN", "INJ_RANGE",
         "GAIN_INJ", "SAT_INJ", "ICC_INJ")


class ParameterError(Exception):
    pass


def dbm_to_amplitude(dbm):
    return np.sqrt(1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0))


def amplitude_to_dbm(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0.0):
        raise ValueError("amplitude must be positive for a level in dBm")
    return 10.0 * np.log10(amplitude ** 2 / 1e-3)


def rapp(drive, saturation, smooth):
    ratio = drive / saturation
    return drive / (1.0 + ratio ** (2.0 * smooth)) ** (1.0 / (2.0 * smooth))


def saleh(ratio, alpha, beta):
    return alpha * ratio ** 2 / (1.0 + beta * ratio ** 2)


def sag(amplitude, params):
    """Share of the full bias sag at an input amplitude, half at SAG_LEVEL."""
    power = np.asarray(amplitude, dtype=float) ** 2
    return power / (power + params["SAG_LEVEL"] ** 2)


def stage_bias(amplitude, params, current):
    """Bias of the class-A stage against its idle bias: it falls by up to
    BIAS_SAG with the input power and rises with the injected current."""
    return (1.0 - params["BIAS_SAG"] * sag(amplitude, params)
            + params["GAIN_INJ"] * np.asarray(current, dtype=float))


def detector(amplitude, params):
    """Detector difference envref - env (V) at an input amplitude: square-law
    below the knee, where it is (DET_GAIN A)^2 / (2 DET_KNEE), and DET_GAIN A
    less DET_KNEE well above it."""
    swing = params["DET_GAIN"] * np.asarray(amplitude, dtype=float)
    knee = params["DET_KNEE"]
    return swing ** 2 / (np.sqrt(knee ** 2 + swing ** 2) + knee)


def injection(envelope, params, range_bits=2):
    units = 1 + (range_bits & 1) + 2 * ((range_bits >> 1) & 1)
    top = params["INJ_RANGE"] * units / 3.0
    over = np.maximum(detector(envelope, params) - params["INJ_THRESHOLD"], 0.0)
    return top * np.tanh(params["INJ_GAIN"] * over / top)


def self_bias(output_level, params):
    peak_current = params["ICC_SLOPE"] * output_level * math.sqrt(2.0 / LOAD_OHM)
    order = params["ICC_ORDER"]
    return (params["ICC_IDLE"] ** order + peak_current ** order) ** (1.0 / order)


def response(amplitude, params, current):
    """Output level, phase (deg) and collector current at one input
    amplitude and one injected current, both arrays or scalars."""
    amplitude = np.asarray(amplitude, dtype=float)
    current = np.asarray(current, dtype=float)
    gain = params["GAIN"] * stage_bias(amplitude, params, current)
    saturation = params["SAT"] * (1.0 + params["SAT_INJ"] * current)
    drive = gain * amplitude
    level = rapp(drive, saturation, params["SMOOTH"])
    phase = params["PHASE"] + saleh(drive / saturation, params["PM_ALPHA"], params["PM_BETA"])
    icc = self_bias(level, params) + params["ICC_INJ"] * current
    return level, phase, icc


def settled(amplitude, params, injection_on=True, range_bits=2):
    """Response once the envelope has settled at a constant amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    current = injection(amplitude, params, range_bits) if injection_on else np.zeros_like(amplitude)
    level, phase, icc = response(amplitude, params, current)
    return level, phase, icc, current


def staircase_envelope(amplitudes, dwell, times, lag):
    """Lagged envelope at times (from each step's start) inside every step of
    a staircase that starts from zero; one row a step."""
    envelope = 0.0
    rows = []
    for amplitude in amplitudes:
        rows.append([amplitude + (envelope - amplitude) * math.exp(-time / lag) for time in times])
        envelope = amplitude + (envelope - amplitude) * math.exp(-dwell / lag)
    return np.array(rows)


# ---------------------------------------------------------------- parameter files

def write_parameters(path, params, first_line):
    for name in NAMES:
        if name not in params or not math.isfinite(params[name]):
            raise ParameterError(f"parameter {name} is missing or not finite")
    width = max(len(name) for name in NAMES)
    lines = [f"// {first_line}"]
    for index, name in enumerate(NAMES):
        comma = "," if index < len(NAMES) - 1 else ""
        lines.append(f".{name:<{width}} ({params[name]:.9g}){comma}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ParameterError(f"cannot read parameters: {error}")
    params = {}
    pattern = re.compile(r"^\.(\w+)\s*\(\s*([-+0-9.eE]+)\s*\),?$")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        match = pattern.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: unparsed line: {line}")
        name, value = match.group(1), float(match.group(2))
        if name not in NAMES or name in params:
            raise ParameterError(f"{path}:{number}: unknown or repeated parameter {name}")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"{path}: missing parameters {' '.join(missing)}")
    return params
