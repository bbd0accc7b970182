# ==============================================================================
# twotone.py    two tones at a set output level, on the model
# ==============================================================================

import math

import icarus
import measure
import pa

SEARCH_STEPS = 8
SEARCH_TOLERANCE_DB = 0.01


def at_output(binary, folder, name, params, target_dbm, spacing_hz, injection, range_bits=2):
    """Record of two tones whose output levels average target_dbm each, by a
    secant search on the input tone level. Returns the record, its sample
    step and the input tone level (dBm)."""
    tone_dbm = target_dbm - 20.0 * math.log10(params["GAIN"])
    history = []
    for _ in range(SEARCH_STEPS):
        tone = float(pa.dbm_to_amplitude(tone_dbm))
        samples, step = icarus.two_tone(binary, folder, name, tone, spacing_hz, injection, range_bits)
        _, lower, upper = measure.imd3(samples, step, spacing_hz)
        error = 10.0 * math.log10((10 ** (lower / 10.0) + 10 ** (upper / 10.0)) / 2.0) - target_dbm
        if abs(error) < SEARCH_TOLERANCE_DB:
            return samples, step, tone_dbm
        history.append((tone_dbm, error))
        if len(history) == 1:
            tone_dbm -= error
        else:
            (first, first_error), (second, second_error) = history[-2], history[-1]
            slope = (second_error - first_error) / (second - first) if second != first else 1.0
            if slope <= 0.05:
                slope = 0.05
            tone_dbm = second - second_error / slope
    raise measure.MeasureError(f"two tones did not reach {target_dbm} dBm each within "
                               f"{SEARCH_STEPS} runs (last error {history[-1][1]:.3f} dB)")
