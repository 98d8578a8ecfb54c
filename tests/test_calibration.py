# ==============================================================================
# test_calibration.py  Tests of the calibration arithmetic
# ==============================================================================
import numpy as np
import pytest

from measure import calibration

CAL_LEVELS = [0, 1, 2, 3, 4]
CAL_CODES = [6, 7, 8, 8, 9]


def ideal_stage(inputs, span, gain=8.0, offset=0.0, tap_errors=None):
    """Codes and residues of an ideal stage whose ladder spans span volts."""
    step = span / 16
    codes = np.clip(np.floor(np.asarray(inputs) / (2 * step) + 8), 0, 15).astype(int)
    dac = calibration.dac_steps(codes) * step
    if tap_errors is not None:
        dac = dac + tap_errors[codes]
    return codes, gain * (np.asarray(inputs) - dac) + offset


def calibration_run(span, gain=8.0, offset=0.0):
    step = span / 16
    inputs = calibration.level_steps(CAL_LEVELS) * step
    dac = calibration.dac_steps(CAL_CODES) * step
    return gain * (inputs - dac) + offset


def test_short_span_gives_no_error():
    span = 0.49
    inputs = np.linspace(-0.48, 0.48, 64)
    codes, residues = ideal_stage(inputs, span)
    result = calibration.summary(inputs, codes, residues, CAL_LEVELS, CAL_CODES,
                                 calibration_run(span), span)
    assert result["error_mv"] < 1e-9
    assert result["gain_error_pct"] == pytest.approx(-2.0)


def test_nominal_span_assumed_on_short_ladder_is_caught():
    inputs = np.linspace(-0.48, 0.48, 64)
    codes, residues = ideal_stage(inputs, 0.49)
    result = calibration.summary(inputs, codes, residues, CAL_LEVELS, CAL_CODES,
                                 calibration_run(0.49), 0.5)
    assert result["error_mv"] > 5


def test_gain_and_offset_are_removed():
    span = 0.5
    inputs = np.linspace(-0.45, 0.45, 33)
    codes, residues = ideal_stage(inputs, span, gain=7.6, offset=0.012)
    cal = calibration_run(span, gain=7.6, offset=0.012)
    gain, offset = calibration.fit(CAL_LEVELS, CAL_CODES, cal)
    assert gain / (span / 16) == pytest.approx(7.6)
    assert offset == pytest.approx(0.012)
    result = calibration.summary(inputs, codes, residues, CAL_LEVELS, CAL_CODES, cal, span)
    assert result["error_mv"] < 1e-9
    assert result["offset_mv"] == pytest.approx(1.5)


def test_offset_sign_follows_residue():
    cal = calibration_run(0.5, offset=-0.008)
    _, offset = calibration.fit(CAL_LEVELS, CAL_CODES, cal)
    assert offset == pytest.approx(-0.008)


def test_ladder_error_stays_an_error():
    span = 0.5
    tap_errors = np.zeros(16)
    tap_errors[5] = 0.3e-3
    inputs = np.array([-0.17, 0.05])
    codes, residues = ideal_stage(inputs, span, tap_errors=tap_errors)
    assert codes[0] == 5
    result = calibration.summary(inputs, codes, residues, CAL_LEVELS, CAL_CODES,
                                 calibration_run(span), span)
    assert result["error_mv"] == pytest.approx(0.3, rel=1e-6)


def test_worst_error_is_picked_in_either_order():
    span = 0.5
    tap_errors = np.zeros(16)
    tap_errors[3] = 0.1e-3
    tap_errors[12] = -0.4e-3
    for inputs in (np.array([-0.27, 0.28]), np.array([0.28, -0.27])):
        codes, residues = ideal_stage(inputs, span, tap_errors=tap_errors)
        result = calibration.summary(inputs, codes, residues, CAL_LEVELS, CAL_CODES,
                                     calibration_run(span), span)
        assert result["error_mv"] == pytest.approx(0.4, rel=1e-6)


def test_steps_of_codes_and_levels():
    assert list(calibration.dac_steps([0, 7, 8, 15])) == [-15, -1, 1, 15]
    assert list(calibration.level_steps([0, 1, 2, 3, 4])) == [-2, -1, 0, 1, 2]


def test_high_levels_act_as_zero():
    assert list(calibration.level_steps([5, 6, 7, 2])) == [0, 0, 0, 0]


def test_degenerate_calibration_fails():
    for residue in (0.1, -0.1):
        with pytest.raises(ValueError):
            calibration.fit([2, 2, 2], [8, 8, 8], [residue] * 3)
    with pytest.raises(ValueError):
        calibration.fit([0, 1], [6, 7, 8], [0.1, 0.2])
