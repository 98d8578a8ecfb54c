# ==============================================================================
# test_residue.py  Tests of the residue run figures
# ==============================================================================
import numpy as np
import pytest

from measure import calibration, residue, stage

SPAN = 0.455
CAL_LEVELS = [0, 1, 2, 3, 4]
CAL_CODES = [6, 7, 8, 8, 9]


def residue_run(span=SPAN, placed_for=SPAN, gain=7.9, offset=0.0, tap_errors=None):
    """Records of an ideal stage: five calibrations, then 1/4 and 3/4 of each segment."""
    step = span / 16
    records = []
    for level, code in zip(CAL_LEVELS, CAL_CODES):
        distance = calibration.level_steps(level) - calibration.dac_steps(code)
        records.append(dict(cal=1, level=level, code=code, input=0.0, span=span,
                            residue=gain * distance * step + offset))
    for segment in range(16):
        for fraction in (0.25, 0.75):
            vin = ((segment + fraction) / 8 - 1) * placed_for
            code = int(np.clip(np.floor(vin / (2 * step) + 8), 0, 15))
            dac = calibration.dac_steps(code) * step + (0 if tap_errors is None else tap_errors[code])
            records.append(dict(cal=0, level=0, code=code, input=vin, span=span,
                                residue=gain * (vin - dac) + offset))
    return records


def test_ideal_stage_gives_its_gain_offset_and_span():
    for offset, signed in ((0.016, 2.0), (-0.016, -2.0)):
        result = residue.figures(residue_run(offset=offset))
        assert result["error_mv"] < 1e-9
        assert result["offset_mv"] == pytest.approx(2.0)
        assert result["offset_signed_mv"] == pytest.approx(signed)
        assert result["mdac_gain"] == pytest.approx(7.9)
        assert result["span_mv"] == pytest.approx(455)
        assert result["gain_error_pct"] == pytest.approx(-9.0)


def test_ladder_error_is_the_worst_in_either_sign():
    for sign in (1, -1):
        tap_errors = np.zeros(16)
        tap_errors[4] = sign * 0.35e-3
        tap_errors[11] = -sign * 0.2e-3
        assert residue.figures(residue_run(tap_errors=tap_errors))["error_mv"] == pytest.approx(0.35, rel=1e-6)


def test_every_segment_of_the_measured_span_holds_two_inputs():
    assert list(residue.segment_counts([-0.455, -0.39, 0.0, 0.05, 0.454, 0.456], SPAN)) == \
        [1, 1] + [0] * 6 + [2] + [0] * 6 + [1]
    with pytest.raises(stage.MeasureError):
        residue.figures(residue_run(placed_for=0.5))
    records = residue_run()
    records[-1] = dict(records[-1], input=records[-3]["input"])
    with pytest.raises(stage.MeasureError):
        residue.figures(records)


def test_run_skips_the_warmup_conversions(monkeypatch):
    warm = [dict(cal=0, level=0, code=8, input=0.0, span=SPAN, residue=0.0)] * stage.WARMUP
    monkeypatch.setattr(stage, "conversions", lambda data, vdd, skip: (warm + residue_run())[skip:])
    assert residue.measure({}, 1.2)["span_mv"] == pytest.approx(455)


def test_wrong_counts_fail():
    records = residue_run()
    for wrong in (records + records[-1:], records[1:], records + records[:1]):
        with pytest.raises(stage.MeasureError):
            residue.figures(wrong)
    without_cal = [{key: value for key, value in record.items() if key != "cal"} for record in records]
    with pytest.raises(stage.MeasureError):
        residue.figures(without_cal)
