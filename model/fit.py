# ==============================================================================
# fit.py    model parameters from transistor drive sweeps
# ==============================================================================

import math

import numpy as np

import pa

# The stage without injection expands by up to 1.3 dB before it compresses
# at fast_cold, which a Rapp curve cannot follow; 0.44 dB rms was seen there.
RAPP_RMS_DB = 0.5
SALEH_RMS_DEG = 2.0
INJECTION_RMS_UA = 40.0
DETECTOR_RMS_MV = 5.0
GAIN_SHIFT_RMS_DB = 0.5


class FitError(Exception):
    pass


def nelder_mead(cost, start, scales, iterations=600):
    """Minimum of cost near start, by a fixed number of simplex steps."""
    count = len(start)
    simplex = [np.array(start, dtype=float)]
    for index in range(count):
        point = np.array(start, dtype=float)
        point[index] += scales[index]
        simplex.append(point)
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)

        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, value
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, count + 1):
                    simplex[index] = simplex[0] + 0.5 * (simplex[index] - simplex[0])
                    values[index] = cost(simplex[index])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def finite(cost):
    def guarded(point):
        try:
            with np.errstate(all="ignore"):
                value = cost(point)
        except (OverflowError, ValueError, ZeroDivisionError):
            return 1e30
        return value if math.isfinite(value) else 1e30
    return guarded


def check_sweep(pavail_dbm, *columns):
    pavail = np.asarray(pavail_dbm, dtype=float)
    if pavail.ndim != 1 or len(pavail) < 4:
        raise FitError("a fit needs at least four drive steps")
    if np.any(np.diff(pavail) <= 0.0):
        raise FitError("drive steps must rise")
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != pavail.shape:
            raise FitError("a column has a different length from the drives")
        if not np.all(np.isfinite(column)):
            raise FitError("a column holds a value that is not finite")
    return pavail


# ---------------------------------------------------------------- AM-AM and AM-PM

def fit_rapp(pavail_dbm, pout_dbm):
    """Small-signal gain, saturated output (sqrt(W)) and smoothness p of a
    Rapp curve, by least squares on the output level in dB."""
    pavail = check_sweep(pavail_dbm, pout_dbm)
    pout = np.asarray(pout_dbm, dtype=float)
    drive = pa.dbm_to_amplitude(pavail)
    gain_db = pout - pavail
    if gain_db[0] - gain_db.min() < 1.0:
        raise FitError("the sweep never compresses 1 dB, so saturation is not defined")

    def cost(point):
        gain, saturation, smooth = np.exp(point)
        model = pa.amplitude_to_dbm(pa.rapp(gain * drive, saturation, smooth))
        return float(np.sum((model - pout) ** 2))

    start = [math.log(10 ** (gain_db[0] / 20.0)),
             math.log(float(pa.dbm_to_amplitude(pout.max() + 0.5))), math.log(2.0)]
    best = start
    for _ in range(3):
        best, value = nelder_mead(finite(cost), best, [0.05, 0.1, 0.3])
    gain, saturation, smooth = (float(value) for value in np.exp(best))
    rms = math.sqrt(cost(best) / len(pavail))
    if rms > RAPP_RMS_DB:
        raise FitError(f"Rapp fit misses the sweep by {rms:.3f} dB rms")
    return {"GAIN": gain, "SAT": saturation, "SMOOTH": smooth, "rms_db": rms}


SAG_LIMIT = 0.5
SAG_STARTS = (-0.1, 0.1)
SAG_LEVEL_STARTS = (0.25, 0.5, 0.75)


def bounded_sag_level(value, low_dbm, high_dbm):
    """Half-sag input (sqrt(W)) held inside the drives of the sweep."""
    dbm = low_dbm + (high_dbm - low_dbm) / (1.0 + math.exp(-value))
    return float(pa.dbm_to_amplitude(dbm))


def fit_sag(pavail_dbm, pout_dbm):
    """Rapp curve times the class-A bias sag: GAIN, SAT, SMOOTH, BIAS_SAG and
    SAG_LEVEL by least squares on the output level in dB. The Rapp fit
    gives the start, and the sag starts from both signs and three levels."""
    rapp_start = fit_rapp(pavail_dbm, pout_dbm)
    pavail = np.asarray(pavail_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    drive = pa.dbm_to_amplitude(pavail)
    low, high = float(pavail[0]), float(pavail[-1])

    def unpack(point):
        return {"GAIN": math.exp(point[0]), "SAT": math.exp(point[1]), "SMOOTH": math.exp(point[2]),
                "BIAS_SAG": SAG_LIMIT * math.tanh(point[3]),
                "SAG_LEVEL": bounded_sag_level(point[4], low, high)}

    def cost(point):
        params = unpack(point)
        gain = params["GAIN"] * (1.0 - params["BIAS_SAG"] * pa.sag(drive, params))
        model = pa.amplitude_to_dbm(pa.rapp(gain * drive, params["SAT"], params["SMOOTH"]))
        return float(np.sum((model - pout) ** 2))

    guarded = finite(cost)
    best, best_value = None, math.inf
    for depth in SAG_STARTS:
        for share in SAG_LEVEL_STARTS:
            point = [math.log(rapp_start["GAIN"]), math.log(rapp_start["SAT"]),
                     math.log(rapp_start["SMOOTH"]), math.atanh(depth / SAG_LIMIT),
                     math.log(share / (1.0 - share))]
            for _ in range(3):
                point, value = nelder_mead(guarded, point, [0.05, 0.1, 0.3, 0.3, 0.5])
            if value < best_value:
                best, best_value = point, value
    rms = math.sqrt(best_value / len(pavail))
    if rms > RAPP_RMS_DB:
        raise FitError(f"sag and Rapp fit misses the sweep by {rms:.3f} dB rms")
    return dict(unpack(best), rms_db=rms)


def fit_saleh(ratio, phase_deg):
    """Insertion phase and Saleh AM-PM against the drive normalised to
    saturation, by linear least squares on the phase unwrapped against the
    first step."""
    ratio = np.asarray(ratio, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if ratio.shape != phase.shape or len(ratio) < 4 or not np.all(np.isfinite(phase)):
        raise FitError("AM-PM needs four or more finite points")
    first = phase[0]
    shift = (phase - first + 180.0) % 360.0 - 180.0
    square = ratio ** 2

    # (phi - phi0)(1 + beta r^2) = alpha r^2 is linear in phi0,
    # alpha + beta phi0 and beta
    matrix = np.column_stack([np.ones_like(square), square, -square * shift])
    (offset, combined, beta), *_ = np.linalg.lstsq(matrix, shift, rcond=None)
    alpha = combined - beta * offset
    if beta < 0.0:
        matrix = np.column_stack([np.ones_like(square), square])
        (offset, alpha), *_ = np.linalg.lstsq(matrix, shift, rcond=None)
        beta = 0.0
    model = offset + pa.saleh(ratio, alpha, beta)
    rms = float(np.sqrt(np.mean((model - shift) ** 2)))
    if rms > SALEH_RMS_DEG:
        raise FitError(f"Saleh fit misses the AM-PM by {rms:.2f} deg rms")
    return {"PHASE": float(first + offset), "PM_ALPHA": float(alpha), "PM_BETA": float(beta),
            "rms_deg": rms}


def fit_self_bias(output_level, icc_a):
    """Idle current and the rise of the collector current with the output
    current, with injection off."""
    level = np.asarray(output_level, dtype=float)
    icc = np.asarray(icc_a, dtype=float)
    idle = float(icc[0])
    if idle <= 0.0:
        raise FitError("idle collector current is not positive")

    def cost(point):
        params = {"ICC_IDLE": idle, "ICC_SLOPE": math.exp(point[0]), "ICC_ORDER": math.exp(point[1])}
        return float(np.sum((pa.self_bias(level, params) - icc) ** 2))

    best, _ = nelder_mead(finite(cost), [math.log(0.8), math.log(2.0)], [0.2, 0.2])
    return {"ICC_IDLE": idle, "ICC_SLOPE": float(math.exp(best[0])),
            "ICC_ORDER": float(math.exp(best[1]))}


# ---------------------------------------------------------------- bias shift

def bounded_range(value, largest):
    """Range between once and twice the largest current measured. The sweeps
    end before vtoi saturates, so the range is otherwise not defined."""
    return largest * (1.0 + 1.0 / (1.0 + math.exp(-value)))


LAG_LOW_S = 5e-9
LAG_HIGH_S = 100e-9
DETECTOR_LAG_LOW_S = 1e-9
KNEE_LOW_V = 1e-3
KNEE_HIGH_V = 0.5
THRESHOLD_SCALE_V = 0.01
SMALLEST_DETECTOR_V = 5e-3
# The bench reads a staircase that injects under 0.5 uA as one without
# injection; fast_cold injects 9 uA at most into Q1's base, where 1 uA moves
# the gain by about 0.7 dB.
SMALLEST_INJECTION_A = 0.5e-6


def bounded_lag(value, low=LAG_LOW_S):
    return low + (LAG_HIGH_S - low) / (1.0 + math.exp(-value))


def bounded_knee(value):
    return KNEE_LOW_V + (KNEE_HIGH_V - KNEE_LOW_V) / (1.0 + math.exp(-value))


def check_windows(amplitudes, times, table):
    table = np.asarray(table, dtype=float)
    if table.shape != (len(amplitudes), len(times)):
        raise FitError("the window table does not match the steps and times")
    if not np.all(np.isfinite(table)):
        raise FitError("the window table holds a value that is not finite")
    return table


def fit_detector(amplitudes, dwell, times, detector_v):
    """DET_GAIN and DET_KNEE on the detector difference in every window of
    the injection-enabled staircase. The difference follows the drive through
    the detector's own filter, a lag of its own that the fit drops."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    times = np.asarray(times, dtype=float)
    measured = check_windows(amplitudes, times, detector_v)
    if measured.max() < SMALLEST_DETECTOR_V:
        raise FitError(f"the detector difference never rises above {SMALLEST_DETECTOR_V * 1e3:.0f} mV")

    def unpack(point):
        return {"DET_GAIN": math.exp(point[0]), "DET_KNEE": bounded_knee(point[1])}

    def cost(point):
        envelope = pa.staircase_envelope(amplitudes, dwell, times,
                                         bounded_lag(point[2], DETECTOR_LAG_LOW_S))
        return float(np.sum(((pa.detector(envelope, unpack(point)) - measured) * 1e3) ** 2))

    # Well above the knee the difference is DET_GAIN A less DET_KNEE, so the
    # largest step gives the gain's start.
    largest = int(np.argmax(measured[:, -1]))
    guarded = finite(cost)
    best, best_value = None, math.inf
    for knee in (0.02, 0.06):
        gain = (measured[largest, -1] + knee) / amplitudes[largest]
        point = [math.log(gain), math.log((knee - KNEE_LOW_V) / (KNEE_HIGH_V - knee)), -1.0]
        for _ in range(3):
            point, value = nelder_mead(guarded, point, [0.1, 0.5, 0.5])
        if value < best_value:
            best, best_value = point, value
    rms = math.sqrt(best_value / measured.size)
    if rms > DETECTOR_RMS_MV:
        raise FitError(f"detector fit misses the difference by {rms:.2f} mV rms")
    return dict(unpack(best), detector_lag=bounded_lag(best[2], DETECTOR_LAG_LOW_S), rms_mv=rms)


def injection_start(difference, injected):
    """Threshold (V) and gain (A/V) of a line through the steps that inject
    between 2% and 60% of the largest current, for the fit's start. The
    threshold is held at zero or above."""
    difference = np.asarray(difference, dtype=float)
    injected = np.asarray(injected, dtype=float)
    largest = float(injected.max())
    rising = (injected > 0.02 * largest) & (injected < 0.6 * largest)
    if np.count_nonzero(rising) >= 2 and np.ptp(difference[rising]) > 0.0:
        slope, intercept = np.polyfit(difference[rising], injected[rising], 1)
        if slope > 0.0:
            return float(np.clip(-intercept / slope, 0.0, difference.max())), float(slope)
    return 0.0, largest / max(float(difference.max()), 1e-6)


def fit_bias_shift(amplitudes, dwell, times, injected_a, detector_params):
    """Threshold, gain, range and lag together, on the injected current in
    every window of an injection-enabled staircase, with the detector fitted
    before. The lag is held between 5 and 100 ns, and the threshold at zero
    or above, so that no current flows at zero drive."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    times = np.asarray(times, dtype=float)
    injected = check_windows(amplitudes, times, injected_a)
    largest = float(injected.max())
    if largest < SMALLEST_INJECTION_A:
        raise FitError(f"injection never rises above {SMALLEST_INJECTION_A * 1e6:.1f} uA, "
                       "so its gain is not defined")

    def unpack(point):
        return dict(detector_params, INJ_THRESHOLD=THRESHOLD_SCALE_V * point[0] ** 2,
                    INJ_GAIN=math.exp(point[1]), INJ_RANGE=bounded_range(point[2], largest),
                    LAG=bounded_lag(point[3]))

    def cost(point):
        params = unpack(point)
        envelope = pa.staircase_envelope(amplitudes, dwell, times, params["LAG"])
        return float(np.sum(((pa.injection(envelope, params) - injected) * 1e6) ** 2))

    # Starts from the line through the last windows and from no threshold,
    # each with a short and a long lag.
    threshold, gain = injection_start(pa.detector(amplitudes, detector_params), injected[:, -1])
    guarded = finite(cost)
    best, best_value = None, math.inf
    for start in sorted({threshold, 0.0}):
        for lag in (-2.5, 0.0):
            point = [math.sqrt(start / THRESHOLD_SCALE_V), math.log(gain), 0.0, lag]
            for _ in range(3):
                point, value = nelder_mead(guarded, point, [0.3, 0.2, 0.5, 0.5])
            if value < best_value:
                best, best_value = point, value
    rms = math.sqrt(best_value / injected.size)
    if rms > INJECTION_RMS_UA:
        raise FitError(f"bias-shift fit misses the injected current by {rms:.1f} uA rms")
    result = {name: float(value) for name, value in unpack(best).items()
              if name not in detector_params}
    result["rms_ua"] = rms
    return result


def fit_gain_shift(pavail_dbm, pout_dbm, current_a, params):
    """Rise of gain and saturation per ampere injected, on the output level
    of the injection-enabled sweep. The gain rise is held at zero or above,
    since more bias never lowers the small-signal gain."""
    pavail = check_sweep(pavail_dbm, pout_dbm, current_a)
    pout = np.asarray(pout_dbm, dtype=float)
    current = np.asarray(current_a, dtype=float)
    drive = pa.dbm_to_amplitude(pavail)

    def cost(point):
        trial = dict(params, GAIN_INJ=point[0] ** 2 * 1e3, SAT_INJ=point[1] * 1e3, ICC_INJ=0.0)
        level, _, _ = pa.response(drive, trial, current)
        return float(np.sum((pa.amplitude_to_dbm(level) - pout) ** 2))

    best = [1.0, 0.0]
    for _ in range(3):
        best, _ = nelder_mead(finite(cost), best, [0.5, 0.5])
    rms = math.sqrt(cost(best) / len(pavail))
    if rms > GAIN_SHIFT_RMS_DB:
        raise FitError(f"gain-shift fit misses the injection-enabled sweep by {rms:.3f} dB rms")
    return {"GAIN_INJ": float(best[0] ** 2 * 1e3), "SAT_INJ": float(best[1] * 1e3), "rms_db": rms}


def fit_icc_injection(icc_a, self_bias_a, current_a):
    """Collector current per ampere injected, by least squares."""
    current = np.asarray(current_a, dtype=float)
    extra = np.asarray(icc_a, dtype=float) - np.asarray(self_bias_a, dtype=float)
    if np.dot(current, current) <= 0.0:
        raise FitError("no injected current to fit the collector current to")
    return {"ICC_INJ": float(np.dot(current, extra) / np.dot(current, current))}
