# ==============================================================================
# test_sine.py  Tests of the sine run measures
# ==============================================================================
import numpy as np
import pytest

from measure import raw, sine, stage

VDD = 1.2
EDGE = 50e-12
PERIOD = 50e-9


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def falls(times, rise_at=0.0):
    """Logic high from rise_at in each period until each fall time."""
    points = [(0.0, 0.0)]
    for fall in times:
        start = fall - fall % PERIOD + rise_at
        points += [(start, 0.0), (start + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def lows(windows):
    """An active-low gate, low inside each (fall, rise) window."""
    points = [(0.0, VDD)]
    for fall, rise in windows:
        points += [(fall, VDD), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, VDD)]
    return points


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def records_of(rows):
    return [dict(input=vin, code=code, span=0.455, residue=residue) for vin, code, residue in rows]


def test_figures_take_the_worst_of_each_in_either_order():
    # code 9 lies 65.3125 mV over 0.02 V; code 2 lies 87.1875 mV over -0.4 V;
    # the first two inputs lie within half a threshold step of zero
    rows = [(0.02, 9, 0.12), (-0.025, 7, -0.31), (-0.4, 2, 0.05)]
    gaps = np.array([[40e-12, 300e-12, 1.2e-9], [-10e-12, 250e-12, 120e-12], [30e-12, 90e-12, 1e-9]])
    for order in (slice(None), slice(None, None, -1)):
        result = sine.figures(records_of(rows[order]), np.array([35e-12, 50e-12, 10e-12])[order],
                              np.array([2e-3, -5e-3, 40e-3])[order], gaps[order])
        assert result["code_distance_mv"] == pytest.approx(87.1875)
        assert result["residue_peak_mv"] == pytest.approx(310)
        assert result["aperture_ps"] == pytest.approx(50)
        assert result["held_lag_mv"] == pytest.approx(5)
        assert result["hold_lead_ps"] == pytest.approx(-10)
        assert result["phase_gap_ps"] == pytest.approx(90)


def test_figures_use_each_conversions_span():
    records = records_of([(0.02, 9, 0.0)])
    records[0]["span"] = 0.5
    assert sine.figures(records, np.zeros(1), np.zeros(1), np.zeros((1, 3)))["code_distance_mv"] == pytest.approx(73.75)


# ------------------------------------------------------------------------------
# Apertures
# ------------------------------------------------------------------------------

def test_aperture_is_the_gap_between_rising_gates():
    time = np.arange(0, 3 * PERIOD, 5e-12)
    gaps = [35e-12, 50e-12, -20e-12]
    # the falls are 400 ps apart, so only the rising edges give these gaps
    top = [(PERIOD * n + 1e-9, PERIOD * n + 22e-9) for n in range(3)]
    sampler = [(fall + 400e-12, rise + gap) for (fall, rise), gap in zip(top, gaps)]
    data = {"time": time, "v(xdut.xana.ph1e_b)": pwl(time, lows(top)),
            "v(xdut.xana.ph1s_b)": pwl(time, lows(sampler))}
    assert sine.apertures(data, VDD) == pytest.approx(gaps, abs=1e-13)


def test_aperture_without_a_sampler_edge_fails():
    time = np.arange(0, PERIOD, 5e-12)
    data = {"time": time, "v(xdut.xana.ph1e_b)": pwl(time, lows([(1e-9, 22e-9)])),
            "v(xdut.xana.ph1s_b)": np.zeros(time.size)}
    with pytest.raises(stage.MeasureError):
        sine.apertures(data, VDD)
    del data["v(xdut.xana.ph1s_b)"]
    with pytest.raises(raw.RawError):
        sine.apertures(data, VDD)


# ------------------------------------------------------------------------------
# Bus lag
# ------------------------------------------------------------------------------

def held_run(joined_at=(24e-9, 24e-9)):
    """Two conversions; X and its held copy ramp at their own rates, PH1E falls at 22 ns."""
    time = np.arange(0, 2 * PERIOD, 5e-12)
    sampled = [PERIOD * n + 22e-9 for n in range(2)]
    joined = [PERIOD * n + offset for n, offset in enumerate(joined_at)]
    x = 0.05 + 2e6 * time
    held = -0.02 + 5e6 * time
    data = {"time": time,
            sine.HOLD_LINE: pwl(time, falls(joined)),
            "v(xdut.xana.xp)": 0.6 + x / 2, "v(xdut.xana.xn)": 0.6 - x / 2,
            sine.HELD_P: 0.6 + held / 2, sine.HELD_N: 0.6 - held / 2}
    records = [dict(start=edge + EDGE / 2, end=edge + 27e-9) for edge in sampled]
    expected = [(-0.02 + 5e6 * (at + EDGE / 2)) - (0.05 + 2e6 * (edge + EDGE / 2))
                for at, edge in zip(joined, sampled)]
    return data, records, expected


def test_held_lag_compares_the_copy_at_ph1h_with_x_at_ph1e():
    data, records, expected = held_run()
    assert sine.held_lags(data, VDD, records) == pytest.approx(expected, abs=1e-9)
    data, records, expected = held_run(joined_at=(23e-9, 25e-9))
    assert sine.held_lags(data, VDD, records) == pytest.approx(expected, abs=1e-9)


def test_held_lag_needs_one_ph1h_fall_a_conversion():
    data, records, _ = held_run()
    with pytest.raises(stage.MeasureError):
        sine.held_lags(dict(data, **{sine.HOLD_LINE: np.zeros(data["time"].size)}), VDD, records)
    twice = np.maximum(data[sine.HOLD_LINE], pwl(data["time"], falls([30e-9], rise_at=28e-9)))
    with pytest.raises(stage.MeasureError):
        sine.held_lags(dict(data, **{sine.HOLD_LINE: twice}), VDD, records)
    del data[sine.HELD_N]
    with pytest.raises(raw.RawError):
        sine.held_lags(data, VDD, records)


def test_sine_run_must_hold_its_conversions(monkeypatch):
    for count in (sine.CONVERSIONS - 1, sine.CONVERSIONS + 1):
        # the warm-up conversions are skipped, as in every stage bench
        monkeypatch.setattr(stage, "conversions",
                            lambda data, vdd, skip: [{}] * (count if skip == stage.WARMUP else 100))
        with pytest.raises(stage.MeasureError):
            sine.measure({}, VDD)


# ------------------------------------------------------------------------------
# Phase order
# ------------------------------------------------------------------------------

def phase_run(offsets):
    """One conversion a row of (hold, PH1S, PH2, STROBE) offsets from PH1E_B's rise at 22 ns."""
    time = np.arange(0, len(offsets) * PERIOD, 5e-12)
    top, sampler, hold, amplifier, strobe = [], [], [], [], []
    for n, (to_hold, to_sampler, to_amplifier, to_strobe) in enumerate(offsets):
        base = PERIOD * n + 22e-9
        top.append((PERIOD * n + 1e-9, base))
        sampler.append((PERIOD * n + 1.2e-9, base + to_sampler))
        hold.append(base + to_hold)
        amplifier.append((base + to_amplifier, PERIOD * n + 48e-9))
        strobe.append((base + to_strobe, PERIOD * n + 49e-9))
    data = {"time": time, "v(xdut.xana.ph1e_b)": pwl(time, lows(top)),
            "v(xdut.xana.ph1s_b)": pwl(time, lows(sampler)),
            sine.HOLD_LINE: pwl(time, falls(hold)),
            "v(xdut.xana.ph2)": VDD - pwl(time, lows(amplifier)),
            "v(xdut.xana.strobe)": VDD - pwl(time, lows(strobe))}
    records = [dict(start=PERIOD * n + 22e-9, end=PERIOD * n + 47e-9) for n in range(len(offsets))]
    return data, records


def test_phase_gaps_follow_the_order_of_the_edges():
    data, records = phase_run([(40e-12, 300e-12, 1.3e-9, 1.35e-9), (60e-12, 90e-12, 1.25e-9, 1.2e-9)])
    assert sine.phase_gaps(data, VDD, records) == pytest.approx(
        np.array([[40e-12, 260e-12, 1.0e-9], [60e-12, 30e-12, 1.11e-9]]), abs=1e-13)


def test_phase_gap_is_negative_out_of_order():
    # the samplers open before the hold switches
    data, records = phase_run([(200e-12, 150e-12, 1.3e-9, 1.3e-9)])
    assert sine.phase_gaps(data, VDD, records)[0] == pytest.approx([200e-12, -50e-12, 1.15e-9], abs=1e-13)
    # the amplifier starts before the samplers open
    data, records = phase_run([(40e-12, 300e-12, 250e-12, 1.3e-9)])
    assert sine.phase_gaps(data, VDD, records)[0][2] == pytest.approx(-50e-12, abs=1e-13)
    # the strobe comes before the samplers open
    data, records = phase_run([(40e-12, 300e-12, 1.3e-9, 280e-12)])
    assert sine.phase_gaps(data, VDD, records)[0][2] == pytest.approx(-20e-12, abs=1e-13)


def test_phase_gap_needs_every_edge():
    data, records = phase_run([(40e-12, 300e-12, 1.3e-9, 1.3e-9)])
    with pytest.raises(stage.MeasureError):
        sine.phase_gaps(dict(data, **{"v(xdut.xana.strobe)": np.zeros(data["time"].size)}), VDD, records)
    with pytest.raises(stage.MeasureError):
        sine.phase_gaps(dict(data, **{"v(xdut.xana.ph2)": np.zeros(data["time"].size)}), VDD, records)
    del data[sine.HOLD_LINE]
    with pytest.raises(raw.RawError):
        sine.phase_gaps(data, VDD, records)


def test_held_lag_counts_only_inputs_near_the_middle_threshold():
    # span 0.455 V: half a threshold step is 28.4375 mV
    records = records_of([(0.02, 8, 0.0), (0.03, 9, 0.0), (-0.3, 3, 0.0)])
    gaps = np.zeros((3, 3))
    result = sine.figures(records, np.zeros(3), np.array([2e-3, 9e-3, 20e-3]), gaps)
    assert result["held_lag_mv"] == pytest.approx(2)
    result = sine.figures(records, np.zeros(3), np.array([-4e-3, 9e-3, 20e-3]), gaps)
    assert result["held_lag_mv"] == pytest.approx(4)
    with pytest.raises(stage.MeasureError):
        sine.figures(records[1:], np.zeros(2), np.zeros(2), np.zeros((2, 3)))
