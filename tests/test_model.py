# ==============================================================================
# test_model.py    known-answer tests of the model fit and measurements
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import deck  # noqa: E402
import fit  # noqa: E402
import icarus  # noqa: E402
import measure  # noqa: E402
import pa  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROOT = os.path.join(HERE, "..")

PARAMS = {"GAIN": 7.9, "SAT": 0.134, "SMOOTH": 2.2, "BIAS_SAG": 0.08, "SAG_LEVEL": 0.0056,
          "PHASE": 168.4, "PM_ALPHA": 6.0,
          "PM_BETA": 0.8, "ICC_IDLE": 6.0e-3, "ICC_SLOPE": 0.8, "ICC_ORDER": 2.0,
          "LAG": 20e-9, "DET_GAIN": 8.5, "DET_KNEE": 0.05, "INJ_THRESHOLD": 0.008,
          "INJ_GAIN": 3.4e-3, "INJ_RANGE": 0.9e-3, "GAIN_INJ": 1.5e3, "SAT_INJ": 0.3e3,
          "ICC_INJ": 8.0}
DRIVES = np.arange(-30.0, 4.01, 1.0)


def rapp_dbm(drives, gain, saturation, smooth):
    return pa.amplitude_to_dbm(pa.rapp(gain * pa.dbm_to_amplitude(drives), saturation, smooth))


# ---------------------------------------------------------------- AM-AM and AM-PM

def test_rapp_recovered():
    pout = rapp_dbm(DRIVES, 7.9, 0.134, 2.2)
    result = fit.fit_rapp(DRIVES, pout)
    assert result["GAIN"] == pytest.approx(7.9, rel=1e-3)
    assert result["SAT"] == pytest.approx(0.134, rel=1e-3)
    assert result["SMOOTH"] == pytest.approx(2.2, rel=1e-2)
    assert result["rms_db"] < 1e-3


def test_rapp_without_compression_fails():
    pout = DRIVES + 18.0
    with pytest.raises(fit.FitError):
        fit.fit_rapp(DRIVES, pout)


def test_gain_twice_too_high_fails_comparison():
    pout = rapp_dbm(DRIVES, 7.9, 0.134, 2.2)
    result = fit.fit_rapp(DRIVES, pout)
    doubled = rapp_dbm(DRIVES, 2.0 * result["GAIN"], result["SAT"], result["SMOOTH"])
    phase = np.zeros_like(DRIVES)
    measure.agreement(rapp_dbm(DRIVES, result["GAIN"], result["SAT"], result["SMOOTH"]), pout,
                      phase, phase)
    with pytest.raises(measure.MeasureError):
        measure.agreement(doubled, pout, phase, phase)


IDLE_DRIVES = np.array([-30.0, -15, -13, -12, -11, -9, -6, -3, 1])


def sagged_dbm(drives, depth, level_dbm):
    params = dict(PARAMS, SMOOTH=3.0, BIAS_SAG=depth, SAG_LEVEL=float(pa.dbm_to_amplitude(level_dbm)))
    level, _, _ = pa.response(pa.dbm_to_amplitude(drives), params, 0.0)
    return pa.amplitude_to_dbm(level)


def test_stage_bias_of_a_known_drive():
    # twice SAG_LEVEL is four times its power, so 4/5 of the full sag
    params = dict(PARAMS, BIAS_SAG=0.1, SAG_LEVEL=0.005, GAIN_INJ=2e3)
    assert pa.stage_bias(0.010, params, 0.0) == pytest.approx(1.0 - 0.1 * 0.8, rel=1e-12)
    assert pa.stage_bias(0.005, params, 100e-6) == pytest.approx(1.0 - 0.05 + 0.2, rel=1e-12)


@pytest.mark.parametrize("depth", [0.12, -0.12])
def test_sag_recovered_with_its_sign(depth):
    result = fit.fit_sag(IDLE_DRIVES, sagged_dbm(IDLE_DRIVES, depth, -15.0))
    assert result["BIAS_SAG"] == pytest.approx(depth, rel=2e-2)
    assert result["SAG_LEVEL"] == pytest.approx(float(pa.dbm_to_amplitude(-15.0)), rel=2e-2)
    assert result["GAIN"] == pytest.approx(7.9, rel=1e-3)
    assert result["SAT"] == pytest.approx(0.134, rel=1e-2)
    assert result["rms_db"] < 1e-3


def test_sag_is_not_taken_for_compression():
    # The same Rapp curve with and without a 1.1 dB sag below it: the fit
    # must put the loss into the sag and leave saturation alone.
    plain = fit.fit_sag(IDLE_DRIVES, sagged_dbm(IDLE_DRIVES, 0.0, -15.0))
    sagged = fit.fit_sag(IDLE_DRIVES, sagged_dbm(IDLE_DRIVES, 0.12, -15.0))
    assert abs(plain["BIAS_SAG"]) < 0.01
    assert sagged["SAT"] == pytest.approx(plain["SAT"], rel=1e-2)


@pytest.mark.parametrize("change", ["falling", "not finite", "short"])
def test_sag_fit_refuses_bad_sweeps(change):
    drives = IDLE_DRIVES.copy()
    pout = sagged_dbm(drives, 0.12, -15.0)
    if change == "falling":
        drives[[2, 3]] = drives[[3, 2]]
    elif change == "not finite":
        pout[4] = float("nan")
    else:
        drives, pout = drives[:3], pout[:3]
    with pytest.raises(fit.FitError):
        fit.fit_sag(drives, pout)


def test_saleh_recovered_and_sign_slip_fails():
    ratio = pa.dbm_to_amplitude(DRIVES) * 7.9 / 0.134
    phase = 168.4 + pa.saleh(ratio, 6.0, 0.8)
    result = fit.fit_saleh(ratio, phase)
    assert result["PHASE"] == pytest.approx(168.4, abs=1e-6)
    assert result["PM_ALPHA"] == pytest.approx(6.0, rel=1e-6)
    assert result["PM_BETA"] == pytest.approx(0.8, rel=1e-6)
    pout = rapp_dbm(DRIVES, 7.9, 0.134, 2.2)
    slipped = 168.4 - pa.saleh(ratio, result["PM_ALPHA"], result["PM_BETA"])
    measure.agreement(pout, pout, 168.4 + pa.saleh(ratio, result["PM_ALPHA"], result["PM_BETA"]), phase)
    with pytest.raises(measure.MeasureError):
        measure.agreement(pout, pout, slipped, phase)


def test_phase_wraps_through_180():
    ratio = pa.dbm_to_amplitude(DRIVES) * 7.9 / 0.134
    phase = (178.0 + pa.saleh(ratio, 6.0, 0.8) + 180.0) % 360.0 - 180.0
    result = fit.fit_saleh(ratio, phase)
    assert result["PM_ALPHA"] == pytest.approx(6.0, rel=1e-6)


# ---------------------------------------------------------------- detector and injection

def test_detector_of_a_known_drive():
    # knee 50 mV and a 120 mV swing: sqrt(50^2 + 120^2) - 50 = 80 mV
    params = dict(PARAMS, DET_GAIN=8.0, DET_KNEE=0.05)
    assert pa.detector(0.12 / 8.0, params) == pytest.approx(0.080, rel=1e-12)
    assert pa.detector(0.0, params) == 0.0


def test_detector_is_square_law_below_the_knee_and_linear_above():
    small = 1e-5
    assert pa.detector(small, PARAMS) == pytest.approx(
        (PARAMS["DET_GAIN"] * small) ** 2 / (2.0 * PARAMS["DET_KNEE"]), rel=1e-6)
    assert pa.detector(2.0 * small, PARAMS) / pa.detector(small, PARAMS) == pytest.approx(4.0, rel=1e-4)
    large = 10.0
    assert pa.detector(large, PARAMS) == pytest.approx(
        PARAMS["DET_GAIN"] * large - PARAMS["DET_KNEE"], rel=1e-6)


def test_injection_of_a_known_difference():
    # 80 mV of difference, 8 mV threshold, 3.4 mA/V: 244.8 uA on a range so
    # wide that the tanh is a line, and none just below the threshold
    params = dict(PARAMS, DET_GAIN=8.0, DET_KNEE=0.05, INJ_RANGE=1e9)
    assert pa.injection(0.12 / 8.0, params) == pytest.approx(244.8e-6, rel=1e-9)
    below = dict(params, INJ_THRESHOLD=0.0801)
    assert pa.injection(0.12 / 8.0, below) == 0.0
    assert pa.injection(0.0, dict(params, INJ_THRESHOLD=0.0)) == 0.0


def test_injection_scales_with_range_bits():
    top = pa.injection(1.0, PARAMS, 3)
    assert top == pytest.approx(PARAMS["INJ_RANGE"] * 4 / 3, rel=1e-3)
    assert pa.injection(1.0, PARAMS, 0) == pytest.approx(PARAMS["INJ_RANGE"] / 3, rel=1e-3)


ON_DRIVES = np.array([-30.0, -20, -16, -13, -11, -9, -7, -5, -3, -1])
ON_TIMES = np.array([8, 12, 16, 20, 24, 32]) * 1e-9
ON_DWELL = 34e-9
DETECTOR_LAG = 6e-9


def staircase(params, drives=ON_DRIVES):
    """Detector difference and injected current in every window of a
    staircase, the detector behind a lag of its own."""
    amplitude = pa.dbm_to_amplitude(drives)
    envelope = pa.staircase_envelope(amplitude, ON_DWELL, ON_TIMES, params["LAG"])
    detector = pa.detector(pa.staircase_envelope(amplitude, ON_DWELL, ON_TIMES, DETECTOR_LAG), params)
    return amplitude, detector, pa.injection(envelope, params)


def fit_both(amplitude, detector, injected):
    found = fit.fit_detector(amplitude, ON_DWELL, ON_TIMES, detector)
    shift = fit.fit_bias_shift(amplitude, ON_DWELL, ON_TIMES, injected,
                               {"DET_GAIN": found["DET_GAIN"], "DET_KNEE": found["DET_KNEE"]})
    return found, shift


@pytest.mark.parametrize("threshold", [0.008, 0.0, 0.04])
def test_bias_shift_recovered(threshold):
    # 0 is a law without a dead zone, which injects about 6 uA at -20 dBm
    params = dict(PARAMS, INJ_THRESHOLD=threshold)
    amplitude, detector, injected = staircase(params)
    found, shift = fit_both(amplitude, detector, injected)
    assert found["DET_GAIN"] == pytest.approx(8.5, rel=1e-3)
    assert found["DET_KNEE"] == pytest.approx(0.05, rel=1e-3)
    assert found["detector_lag"] == pytest.approx(DETECTOR_LAG, rel=1e-2)
    assert shift["INJ_THRESHOLD"] == pytest.approx(threshold, abs=2e-4)
    assert shift["INJ_GAIN"] == pytest.approx(3.4e-3, rel=1e-2)
    assert shift["INJ_RANGE"] == pytest.approx(0.9e-3, rel=2e-2)
    assert shift["LAG"] == pytest.approx(20e-9, rel=1e-2)
    assert shift["rms_ua"] < 0.5


def test_bias_shift_recovered_from_a_few_microamperes_at_the_first_step():
    params = dict(PARAMS, INJ_THRESHOLD=0.0)
    amplitude, detector, injected = staircase(params, ON_DRIVES[1:])
    assert 2e-6 < injected[0, 0] < injected[0, -1] < 20e-6
    _, shift = fit_both(amplitude, detector, injected)
    assert shift["INJ_THRESHOLD"] == pytest.approx(0.0, abs=2e-4)
    assert shift["INJ_GAIN"] == pytest.approx(3.4e-3, rel=1e-2)
    assert shift["LAG"] == pytest.approx(20e-9, rel=1e-2)


def test_bias_shift_without_injection_fails():
    amplitude, detector, _ = staircase(PARAMS)
    with pytest.raises(fit.FitError):
        fit.fit_bias_shift(amplitude, ON_DWELL, ON_TIMES, np.full(detector.shape, 0.3e-6),
                           {"DET_GAIN": 8.5, "DET_KNEE": 0.05})


def test_bias_shift_recovered_from_a_few_microamperes_at_most():
    # fast_cold's law: under 10 uA on the whole staircase
    params = dict(PARAMS, INJ_THRESHOLD=0.008, INJ_GAIN=3.4e-5, INJ_RANGE=9e-6)
    amplitude, detector, injected = staircase(params)
    assert 2e-6 < injected.max() < 10e-6
    _, shift = fit_both(amplitude, detector, injected)
    assert shift["INJ_THRESHOLD"] == pytest.approx(0.008, abs=2e-4)
    assert shift["INJ_GAIN"] == pytest.approx(3.4e-5, rel=1e-2)
    assert shift["INJ_RANGE"] == pytest.approx(9e-6, rel=2e-2)


def test_injection_falling_with_drive_fails():
    # the current of a swapped difference: largest at the smallest drive
    amplitude, detector, injected = staircase(PARAMS)
    with pytest.raises(fit.FitError, match="misses"):
        fit_both(amplitude, detector, injected[::-1])


def test_detector_without_a_difference_fails():
    amplitude, detector, _ = staircase(PARAMS)
    with pytest.raises(fit.FitError):
        fit.fit_detector(amplitude, ON_DWELL, ON_TIMES, np.full(detector.shape, 1e-3))


def test_detector_of_the_wrong_shape_fails():
    # a difference that falls with drive cannot be a detector's
    amplitude, detector, _ = staircase(PARAMS)
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_detector(amplitude, ON_DWELL, ON_TIMES, detector[::-1])


GAIN_SHIFT_DRIVES = np.array([-30.0, -20, -16, -12, -10, -8, -6, -4, -2])


def gain_shifted_dbm(gain_injection):
    amplitude = pa.dbm_to_amplitude(GAIN_SHIFT_DRIVES)
    current = pa.injection(amplitude, PARAMS)
    params = dict(PARAMS, GAIN_INJ=gain_injection)
    return pa.amplitude_to_dbm(pa.response(amplitude, params, current)[0]), current


def test_gain_shift_recovered():
    pout, current = gain_shifted_dbm(1500.0)
    result = fit.fit_gain_shift(GAIN_SHIFT_DRIVES, pout, current, PARAMS)
    assert result["GAIN_INJ"] == pytest.approx(1500.0, rel=1e-3)
    assert result["SAT_INJ"] == pytest.approx(300.0, rel=1e-2)
    assert result["rms_db"] < 1e-3


def test_gain_shift_is_never_negative():
    # a gain that falls with injection is a fit of something else
    pout, current = gain_shifted_dbm(-200.0)
    result = fit.fit_gain_shift(GAIN_SHIFT_DRIVES, pout, current, PARAMS)
    assert 0.0 <= result["GAIN_INJ"] < 1.0
    assert result["rms_db"] > 0.1
    pout, current = gain_shifted_dbm(-600.0)
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_gain_shift(GAIN_SHIFT_DRIVES, pout, current, PARAMS)


@pytest.mark.parametrize("change", ["not finite", "short"])
def test_bias_shift_refuses_bad_tables(change):
    amplitude, detector, injected = staircase(PARAMS)
    if change == "not finite":
        detector[3, 2] = float("nan")
        injected[3, 2] = float("nan")
    else:
        detector, injected = detector[:, :-1], injected[:, :-1]
    with pytest.raises(fit.FitError):
        fit.fit_detector(amplitude, ON_DWELL, ON_TIMES, detector)
    with pytest.raises(fit.FitError):
        fit.fit_bias_shift(amplitude, ON_DWELL, ON_TIMES, injected, {"DET_GAIN": 8.5, "DET_KNEE": 0.05})


# ---------------------------------------------------------------- figures

def test_op1db_of_a_rapp_curve():
    smooth, gain, saturation = 2.2, 7.9, 0.134
    drives = np.arange(-30.0, 4.001, 0.05)
    pout = rapp_dbm(drives, gain, saturation, smooth)
    ratio = (10 ** (smooth / 10.0) - 1.0) ** (1.0 / (2.0 * smooth))
    expected = float(pa.amplitude_to_dbm(saturation * ratio / 10 ** (1 / 20.0)))
    output, _ = measure.op1db(drives, pout)
    assert output == pytest.approx(expected, abs=0.01)


def test_op1db_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.op1db(DRIVES, DRIVES + 18.0)


def gain_curve(drives, corners):
    """Output levels of a gain that is linear between (drive, gain) corners."""
    corners = np.array(corners)
    return drives + np.interp(drives, corners[:, 0], corners[:, 1])


GAIN_DRIVES = np.arange(-30.0, 0.01, 0.5)


def test_gain_rise_of_a_known_bump():
    pout = gain_curve(GAIN_DRIVES, [(-30, 18), (-14, 18), (-12, 18.6), (-10, 18), (-6, 17), (0, 14)])
    assert measure.gain_rise(GAIN_DRIVES, pout) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.4, 0.7), (0.7, 0.4)])
def test_gain_rise_picks_the_larger_bump(first, second):
    pout = gain_curve(GAIN_DRIVES, [(-30, 18), (-22, 18), (-20, 18 + first), (-18, 18), (-14, 18),
                                    (-12, 18 + second), (-10, 18), (-6, 17), (0, 14)])
    assert measure.gain_rise(GAIN_DRIVES, pout) == pytest.approx(0.7, abs=1e-9)


def test_gain_rise_stops_at_op1db():
    # a gain that only falls gives zero, and a rise past OP1dB is not counted
    falling = gain_curve(GAIN_DRIVES, [(-30, 18), (-10, 17.8), (-6, 17), (0, 14)])
    assert measure.gain_rise(GAIN_DRIVES, falling) == 0.0
    late = gain_curve(GAIN_DRIVES, [(-30, 18), (-10, 18), (-6, 17), (-4, 16.5), (-2, 19.5), (0, 14)])
    assert measure.gain_rise(GAIN_DRIVES, late) == 0.0


def test_gain_rise_without_op1db_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_rise(DRIVES, DRIVES + 18.0)


def test_test_drive_of_a_line():
    assert measure.test_drive(DRIVES, DRIVES + 18.0) == pytest.approx(-11.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.test_drive(DRIVES, DRIVES - 20.0)


def two_tone_record(lower_im_dbc, upper_im_dbc, count=2000, step=1e-9, spacing=1e6):
    time = np.arange(count) * step
    tone = pa.dbm_to_amplitude(0.0)
    tones = [(-0.5, tone), (0.5, tone), (-1.5, tone * 10 ** (lower_im_dbc / 20.0)),
             (1.5, tone * 10 ** (upper_im_dbc / 20.0))]
    return sum(level * np.exp(2j * math.pi * offset * spacing * time) for offset, level in tones)


@pytest.mark.parametrize("lower,upper", [(-40.0, -35.0), (-35.0, -40.0)])
def test_imd3_picks_the_worse_side(lower, upper):
    worst, low_tone, high_tone = measure.imd3(two_tone_record(lower, upper), 1e-9, 1e6)
    assert worst == pytest.approx(-35.0, abs=1e-6)
    assert low_tone == pytest.approx(0.0, abs=1e-6)
    assert high_tone == pytest.approx(0.0, abs=1e-6)


def test_imd3_needs_whole_periods():
    with pytest.raises(measure.MeasureError):
        measure.imd3(two_tone_record(-40.0, -40.0, count=1500), 1e-9, 1e6)


# ---------------------------------------------------------------- tables and files

def test_missing_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_windows(os.path.join(CASES, "model_windows_absent.txt"))


@pytest.mark.parametrize("name", ["model_windows_garbled.txt", "model_windows_short_row.txt",
                                  "model_windows_no_detector.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_windows(os.path.join(CASES, name))


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "typ.svh"
    pa.write_parameters(path, PARAMS, "generated by tests")
    assert open(path).readline().startswith("// generated by tests")
    assert pa.read_parameters(path) == PARAMS


def test_parameters_without_the_sag_fail():
    with pytest.raises(pa.ParameterError, match="BIAS_SAG SAG_LEVEL"):
        pa.read_parameters(os.path.join(CASES, "model_params_no_sag.svh"))


def test_parameters_of_the_dead_zone_law_fail():
    with pytest.raises(pa.ParameterError, match="DEAD"):
        pa.read_parameters(os.path.join(CASES, "model_params_dead_zone.svh"))


def test_garbled_parameters_fail():
    with pytest.raises(pa.ParameterError):
        pa.read_parameters(os.path.join(CASES, "model_params_garbled.svh"))


def test_trim_search_is_taken_from_the_compression_deck():
    block = deck.trim_search(ROOT)
    assert block.startswith(deck.TRIM_START)
    assert "if i(vq) < 6e-3" in block


def test_deck_refuses_falling_drives():
    with pytest.raises(deck.DeckError):
        deck.sweep_deck(ROOT, "h", "n", [-10.0, -12.0, -8.0], 40e-9, 20e-12, True, [20e-9], "t")


# ---------------------------------------------------------------- the SystemVerilog model

@pytest.mark.parametrize("injection,wide,depth,threshold", [
    (True, False, 0.08, 0.008), (False, False, 0.08, 0.008), (True, True, 0.08, 0.008),
    (True, False, -0.15, 0.008), (True, True, 0.08, 0.0)])
def test_icarus_model_matches_the_equations(tmp_path, injection, wide, depth, threshold):
    # wide: a range so large that the injection is nearly linear, where a
    # careless tanh loses every digit; with no threshold the -30 dBm step
    # injects about 2 uA from far below the detector's knee
    params = dict(PARAMS, BIAS_SAG=depth, INJ_THRESHOLD=threshold)
    if wide:
        params["INJ_RANGE"] = 1e9
    params_path = tmp_path / "params_in.svh"
    pa.write_parameters(params_path, params, "generated by tests")
    binary = icarus.build(str(tmp_path / "build"), str(params_path))
    drives = [-30.0, -12.0, -8.0, -4.0, 0.0]
    _, level, phase, icc, current = icarus.sweep(binary, str(tmp_path), "sweep", drives,
                                                 400e-9, injection)
    expected_level, expected_phase, expected_icc, expected_current = pa.settled(
        pa.dbm_to_amplitude(drives), params, injection)
    assert np.allclose(level, expected_level, rtol=1e-6)
    assert np.allclose(phase, expected_phase, atol=1e-4)
    assert np.allclose(icc, expected_icc, rtol=1e-6)
    assert np.allclose(current, expected_current, rtol=1e-6, atol=1e-12)


# ---------------------------------------------------------------- bench helpers

sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_bench  # noqa: E402


@pytest.mark.parametrize("first,second", [(0.05, 0.2), (0.2, 0.05)])
def test_settling_picks_the_larger_change(first, second):
    ends = np.array([8e-9, 16e-9, 24e-9, 32e-9])
    pout = np.array([[5.0, 5.0, 5.0, 5.0 + first], [9.0, 9.0, 9.0 - second, 9.0]])
    assert model_bench.settle(pout, ends, 8e-9) == pytest.approx(max(first, second))


def test_idle_steps_take_the_uninjected_steps_of_both_staircases():
    drives, pout = model_bench.idle_steps(
        [-30.0, -13.0, -9.0], [-14.0, 2.0, 5.0],
        [-30.0, -15.0, -13.0, -12.0, -11.0], [-14.1, 0.4, 2.1, 3.0, 4.0],
        [0.0, 0.0, 0.1e-6, 20e-9, 1.5e-6])
    assert list(drives) == [-30.0, -15.0, -13.0, -12.0, -9.0]
    assert list(pout) == [-14.0, 0.4, 2.0, 3.0, 5.0]
