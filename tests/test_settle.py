# ==============================================================================
# test_settle.py  Tests of the X settling measure
# ==============================================================================
import numpy as np
import pytest

from measure import raw, settle, stage

VDD = 1.2
SPAN = 0.455
DELAY = 0.3e-9
EDGE = 50e-12
TAU = 2e-9
DROOP = 0.02


def tap_level(index):
    return 0.6 - SPAN / 2 + index * SPAN / 16


def tap_vector(index):
    return {0: "v(vrefn)", 16: "v(vrefp)"}.get(index, f"v(xdut.xana.t{index})")


def settle_run(cases, fs=20, first=settle.WARMUP):
    """Records and waveforms of conversions first, first + 1, ... one a case.

    In each case the comparators decide 0.33 to 0.75 ns after the strobe and the
    slowest one `slowest` after it. From the start of the case X decays onto its
    tap with 2 ns, reaching error_p and error_n exactly 6 ns later, while the two
    selected taps droop by 20 mV and recover with 1 ns.
    """
    tick = 1 / (16 * fs * 1e6)

    def at_tick(conversion, number):
        return (2.5 + 16 * conversion + number) * tick

    records, starts = [], []
    rails = {f"v(xdut.{rail}{k})": [] for rail in "pn" for k in range(1, 16)}
    strobe = []
    for index, case in enumerate(cases):
        conversion = first + index
        rise = at_tick(conversion, 7.5) + DELAY + EDGE / 2
        fall = at_tick(conversion + 1, 0) + DELAY
        strobe.append((rise - EDGE / 2, fall))
        decided = {k: rise + 0.3e-9 + 0.03e-9 * k for k in range(1, 16)}
        decided[5] = rise + case["slowest"]
        for k, when in decided.items():
            rails[f"v(xdut.{'p' if k <= case['code'] else 'n'}{k})"].append((when - EDGE / 2, fall))
        starts.append(min(max(decided.values()), at_tick(conversion, 9)))
        records.append(dict(start=at_tick(conversion, 7) + DELAY + EDGE / 2,
                            end=at_tick(conversion, 15.5) + DELAY + EDGE / 2, code=case["code"]))

    # every logic corner on the time grid, so that edges cross where intended
    logic = list(rails.items()) + [("v(xdut.xana.strobe)", strobe)]
    corners = [edge + step for _, windows in logic for window in windows for edge in window for step in (0, EDGE)]
    time = np.union1d(np.arange(0, at_tick(first + len(cases), 1), 10e-12), corners)
    data = {"time": time}
    for name, windows in logic:
        points = [(0.0, 0.0)]
        for low, high in sorted(windows):
            points += [(low, 0.0), (low + EDGE, VDD), (high, VDD), (high + EDGE, 0.0)]
        data[name] = np.interp(time, *zip(*points))

    taps = {index: np.full(time.size, tap_level(index)) for index in range(17)}
    x = {"p": np.full(time.size, 0.6), "n": np.full(time.size, 0.6)}
    for case, start, conversion in zip(cases, starts, range(first, first + len(cases))):
        inside = (time >= at_tick(conversion, 0)) & (time < at_tick(conversion + 1, 0))
        after = np.exp(-np.clip(time - start, 0, None) / TAU)
        for side, tap in (("p", case["code"]), ("n", 15 - case["code"])):
            error = case[f"error_{side}"] * np.exp(6e-9 / TAU)
            x[side] = np.where(inside, tap_level(tap) + error * after, x[side])
            droop = np.where(time >= start, DROOP * np.exp(-np.clip(time - start, 0, None) / 1e-9), 0)
            taps[tap] = np.where(inside, tap_level(tap) - droop, taps[tap])
    data["v(xdut.xana.xp)"] = x["p"]
    data["v(xdut.xana.xn)"] = x["n"]
    for index, vector in taps.items():
        data[tap_vector(index)] = vector
    return data, records


def case(code, error_p=0.1e-3, error_n=-0.1e-3, slowest=0.9e-9):
    return dict(code=code, error_p=error_p, error_n=error_n, slowest=slowest)


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_error_is_taken_6ns_after_the_last_decision():
    data, records = settle_run([case(9, 0.4e-3, -0.25e-3, slowest=1.2e-9), case(6, -0.7e-3, 0.15e-3)])
    found = settle.errors(data, VDD, records, 20)
    assert found == pytest.approx(np.array([[0.4e-3, -0.25e-3], [-0.7e-3, 0.15e-3]]), rel=1e-3)


def test_tap_is_read_half_a_nanosecond_before_ph2_falls():
    data, records = settle_run([case(9, 0.0, 0.0), case(6, 0.0, 0.0)])
    time = data["time"]
    # tap 6 steps up 0.3 mV between 1 ns and 0.5 ns before PH2 falls, while X_p stays put
    end = records[1]["end"]
    step = (time >= end - 0.75e-9) & (time < end + 1e-9)
    data["v(xdut.xana.t6)"] = data["v(xdut.xana.t6)"] + np.where(step, 0.3e-3, 0.0)
    found = settle.errors(data, VDD, records, 20)
    assert found[1][0] == pytest.approx(-0.3e-3, rel=1e-3)


@pytest.mark.parametrize("fs", [20, 30])
def test_timeout_starts_a_case_whose_comparator_is_late(fs):
    tick = 1 / (16 * fs * 1e6)
    late = case(3, 0.3e-3, -0.5e-3, slowest=1.5 * tick + 1.5e-9)
    data, records = settle_run([case(8), late], fs=fs)
    found = settle.errors(data, VDD, records, fs)
    assert found[1] == pytest.approx([0.3e-3, -0.5e-3], rel=1e-3)


def test_both_ends_use_vrefn_and_tap_15():
    data, records = settle_run([case(0, 0.2e-3, 0.6e-3), case(15, -0.45e-3, 0.35e-3)])
    found = settle.errors(data, VDD, records, 20)
    assert found == pytest.approx(np.array([[0.2e-3, 0.6e-3], [-0.45e-3, 0.35e-3]]), rel=1e-3)


def test_a_missing_strobe_decision_or_vector_fails():
    data, records = settle_run([case(4), case(12)])
    time = data["time"]
    first = (time > records[0]["start"]) & (time < records[0]["end"])
    quiet = dict(data, **{"v(xdut.xana.strobe)": np.where(first, 0.0, data["v(xdut.xana.strobe)"])})
    gap = first & (time > records[0]["end"] - 3e-9) & (time < records[0]["end"] - 2e-9)
    double = dict(data, **{"v(xdut.xana.strobe)": np.where(gap, 0.0, data["v(xdut.xana.strobe)"])})
    # comparator 3 decides in the second case only
    undecided = dict(data, **{"v(xdut.p3)": np.where(first, 0.0, data["v(xdut.p3)"])})
    short = [dict(records[0], end=records[0]["start"] + 5e-9)] + records[1:]
    for wrong, chosen in ((quiet, records), (double, records), (undecided, records), (data, short)):
        with pytest.raises(stage.MeasureError):
            settle.errors(wrong, VDD, chosen, 20)
    with pytest.raises(stage.MeasureError):
        settle.errors(data, VDD, records, 20, first=settle.WARMUP + 1)
    del data["v(xdut.xana.t11)"]
    with pytest.raises(raw.RawError):
        settle.errors(data, VDD, records, 20)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def all_cases(errors):
    codes = [1, 0, 8, 7, 15, 14] + [code for _, code, _ in settle.FORCED] + [code for code, _ in settle.IN_RANGE]
    return [case(code, error, -error / 3) for code, error in zip(codes, errors)]


def test_worst_case_in_either_order():
    for worst, other in ((2, 8), (8, 2)):
        errors = [0.1e-3] * 14
        errors[worst] = -0.8e-3
        errors[other] = 0.3e-3
        data, records = settle_run(all_cases(errors))
        assert settle.figures(data, VDD, records, 20)["x_error_mv"] == pytest.approx(0.8, rel=1e-3)


def test_run_skips_two_warmup_conversions(monkeypatch):
    data, records = settle_run(all_cases([0.1e-3] * 13 + [0.2e-3]))
    monkeypatch.setattr(stage, "conversions", lambda data, vdd, skip: records if skip == 2 else records[skip - 2:])
    assert settle.measure(data, VDD, 20)["x_error_mv"] == pytest.approx(0.2, rel=1e-3)


def test_every_case_must_be_there_with_its_forced_code():
    data, records = settle_run(all_cases([0.1e-3] * 14))
    assert settle.figures(data, VDD, records, 20)["x_error_mv"] == pytest.approx(0.1, rel=1e-3)
    for wrong in (records[:-1], records + records[-1:]):
        with pytest.raises(stage.MeasureError):
            settle.figures(data, VDD, wrong, 20)
    forced = [dict(record) for record in records]
    forced[7]["code"] += 1
    with pytest.raises(stage.MeasureError):
        settle.figures(data, VDD, forced, 20)


def steps(forced, span):
    """Signed steps of X_p and X_n from their sampled level to the forced code's taps."""
    def tap(index):
        return 0.6 - span / 2 + index * span / 16
    # ladder taps that the calibration gates put on X_p and X_n
    gates = {1: (7, 8), 3: (9, 8)}
    if forced["level"] == 7:
        xp, xn = 0.6 + forced["vd"] / 2, 0.6 - forced["vd"] / 2
    else:
        xp, xn = (tap(index) for index in gates[forced["level"]])
    return tap(forced["code"]) - xp, tap(15 - forced["code"]) - xn


def test_cases_step_x_by_56_mv_on_both_sides():
    found = settle.cases()
    assert len(found) == 14
    assert [case["vd_span"] * 8 + 8 for case in found[:6]] == [1, 1, 8, 8, 15, 15]
    assert [case["vd"] for case in found[:6]] == [1e-3, -1e-3] * 3
    forced = found[6:10]
    assert all(case["cal"] == 1 for case in forced)
    assert steps(forced[0], 0.5) == pytest.approx((0.0625, -0.0625))
    assert steps(forced[1], 0.5) == pytest.approx((-0.125, 0.0625))
    # the sampled ends hold from 0.44 V, the ladder levels, which scale with the span, from 0.45 V
    for span in np.linspace(0.44, 0.5, 7):
        chosen = forced if span >= 0.45 else forced[2:]
        assert min(abs(step) for case in chosen for step in steps(case, span)) >= 0.056


def test_in_range_cases_leave_the_residue_at_450_mv():
    found = settle.cases()[10:]
    assert [case["code"] for case in found] == [7, 8, 0, 15]
    for span in (0.44, 0.455, 0.5):
        for case in found:
            vin = case["vd"] + case["vd_span"] * span
            dac = (2 * case["code"] - 15) / 16 * span
            assert abs(8 * (vin - dac)) == pytest.approx(0.45)
            assert case["level"] == 7 and case["cal"] == 1


def test_ringing_after_the_6_ns_counts():
    data, records = settle_run([case(9, 0.05e-3, -0.05e-3), case(6, 0.05e-3, -0.05e-3)])
    time = data["time"]
    # X_n of the second case swings 0.3 mV below its tap 2 ns after the 6 ns point
    start = records[1]["start"]
    ring = 0.3e-3 * np.exp(-((time - (start + 12e-9)) / 0.3e-9) ** 2)
    data["v(xdut.xana.xn)"] = data["v(xdut.xana.xn)"] - ring
    found = settle.errors(data, VDD, records, 20)
    assert found[0] == pytest.approx([0.05e-3, -0.05e-3], rel=1e-2)
    # the ring adds to what is left of the decay there
    assert -0.32e-3 < found[1][1] < -0.30e-3
