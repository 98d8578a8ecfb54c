# ==============================================================================
# test_comparator_search.py  Tests of the threshold bisection
# ==============================================================================
import numpy as np
import pytest

from measure import comparator


def run_search(thresholds, centres):
    """The search as main() runs it, with a perfect comparator."""
    search = comparator.Bisection(centres)
    comparator.search_all(search, lambda indices: search.inputs()[indices] > thresholds[indices])
    return search


RESOLUTION = 2 * comparator.HALF_RANGE / 2 ** comparator.STEPS


def test_bisection_finds_each_threshold_within_its_resolution():
    centres = (np.arange(1, 16) - 8) * 0.06
    offsets = np.linspace(-0.02, 0.025, 15)
    search = run_search(centres + offsets, centres)
    # a widened bracket ends a little wider: 25.5 mV halved four times
    assert RESOLUTION <= search.width() <= 1.1 * RESOLUTION
    assert np.abs(search.estimates() - (centres + offsets)).max() <= search.width() / 2


def test_error_sign_and_size():
    centres = np.zeros(15)
    thresholds = np.zeros(15)
    thresholds[3] = 0.012
    thresholds[9] = -0.007
    search = run_search(thresholds, centres)
    errors = comparator.threshold_errors(search.estimates(), centres)
    assert errors[3] == pytest.approx(0.012, abs=RESOLUTION)
    assert errors[9] == pytest.approx(-0.007, abs=RESOLUTION)
    assert comparator.worst_mv(errors) == pytest.approx(12, abs=RESOLUTION * 1e3)


def test_worst_is_taken_in_either_order():
    for errors in (np.array([0.003, -0.019, 0.011]), np.array([0.011, 0.003, -0.019])):
        assert comparator.worst_mv(errors) == pytest.approx(19)


def test_threshold_outside_the_first_bracket_is_found_by_widening():
    thresholds = np.zeros(15)
    thresholds[2] = 0.027
    thresholds[11] = -0.041
    thresholds[5] = 0.004
    search = run_search(thresholds, np.zeros(15))
    assert search.estimates()[2] == pytest.approx(0.027, abs=RESOLUTION)
    assert search.estimates()[11] == pytest.approx(-0.041, abs=RESOLUTION)
    assert search.estimates()[5] == pytest.approx(0.004, abs=RESOLUTION / 2)
    assert not search.pinned().any()


def test_update_of_some_comparators_leaves_the_others():
    search = comparator.Bisection(np.zeros(15))
    before = search.estimates().copy()
    search.update(np.array([True, False]), np.array([4, 9]))
    after = search.estimates()
    assert after[4] < before[4] and after[9] > before[9]
    unchanged = np.delete(np.arange(15), [4, 9])
    assert np.array_equal(after[unchanged], before[unchanged])


def test_threshold_beyond_every_widening_stays_pinned():
    search = run_search(np.full(15, 0.2), np.zeros(15))
    assert search.pinned().all()
    reach = comparator.HALF_RANGE * (1 + 2 * comparator.EXTENSIONS)
    assert search.estimates().min() > 0.9 * reach


def test_missing_run_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        comparator.raw.read(tmp_path / "step0.raw")


def test_cycles_fit_their_ticks():
    tick, cycles = comparator.timing(20)
    assert tick == pytest.approx(3.125e-9)
    assert len(cycles) == comparator.WARMUP_CYCLES + 15
    assert len(comparator.timing(20, 1, 3)[1]) == 4
    for cycle in cycles:
        assert cycle["start"] < cycle["sample_end"] < cycle["strobe"] < cycle["read"] < cycle["end"]
    assert cycles[1]["start"] == pytest.approx(cycles[0]["end"])


def test_read_cycles_takes_each_probe_in_its_own_cycle():
    indices = [2, 9, 13]
    _, cycles, stop = comparator.schedule(20, 0.5, len(indices))
    time = np.linspace(0, stop, 20001)
    data = {"time": time, "v(vrefn)": np.full(time.size, 0.35), "v(vrefp)": np.full(time.size, 0.85)}
    for k in range(1, 16):
        data[f"v(t{k})"] = np.full(time.size, 0.35 + k * 0.5 / 16)
        data[f"v(p{k})"] = np.zeros(time.size)
        data[f"v(n{k})"] = np.zeros(time.size)
    # comparator 3 fires, 10 does not, 14 stays undecided
    for rail, cycle in (("v(p3)", cycles[1]), ("v(n10)", cycles[2])):
        data[rail] = np.where((time > cycle["strobe"]) & (time < cycle["end"]), 1.2, 0.0)
    fired, differences, undecided = comparator.read_cycles(data, 1.2, 20, 0.5, indices)
    assert list(fired) == [True, False, False]
    assert differences == pytest.approx([-0.3125, 0.125, 0.375])
    assert undecided == 1
