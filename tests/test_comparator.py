# ==============================================================================
# test_comparator.py  Tests of the comparator threshold bench
# ==============================================================================
import io
import re

import numpy as np
import pytest

from measure import comparator
from measure.comparator import MeasureError

VDD = 1.2
T0 = 0.40e-9
TAU = 58e-12


def edge(time, at, rise=True, width=40e-12):
    """A rail or strobe that crosses VDD/2 at time at."""
    level = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return level if rise else VDD - level


def cycle(strobe_at=1e-9, positive_at=None, negative_at=None):
    time = np.linspace(0, 3e-9, 601)
    low = np.zeros_like(time)
    positive = low if positive_at is None else edge(time, positive_at)
    negative = low if negative_at is None else edge(time, negative_at)
    return time, edge(time, strobe_at), positive, negative


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decision_reads_sign_and_delay_from_the_rails():
    sign, delay = comparator.decision(*cycle(1e-9, positive_at=1.55e-9), VDD)
    assert sign == 1
    assert delay == pytest.approx(0.55e-9, abs=1e-13)
    sign, delay = comparator.decision(*cycle(1e-9, negative_at=1.72e-9), VDD)
    assert sign == -1
    assert delay == pytest.approx(0.72e-9, abs=1e-13)


def test_decision_delay_is_taken_at_half_the_supply():
    time = np.linspace(0, 3e-9, 3001)
    strobe = edge(time, 1e-9)
    # a slow rail: 10% at 1.2 ns, 50% at 1.6 ns, 90% at 2.0 ns
    positive = np.clip((time - 1.1e-9) / 1e-9, 0, 1) * VDD
    sign, delay = comparator.decision(time, strobe, positive, np.zeros_like(time), VDD)
    assert sign == 1
    assert delay == pytest.approx(0.6e-9, abs=2e-12)


def test_decision_delay_runs_to_the_last_rise():
    # kickback lifts the positive rail past VDD/2 for 100 ps before it rises for good
    time = np.linspace(0, 3e-9, 3001)
    positive = edge(time, 1.2e-9) - edge(time, 1.3e-9) + edge(time, 1.55e-9)
    sign, delay = comparator.decision(time, edge(time, 1e-9), positive, np.zeros_like(time), VDD)
    assert sign == 1
    assert delay == pytest.approx(0.55e-9, abs=1e-13)


def test_decision_is_undecided_with_both_rails_low_or_high():
    assert comparator.decision(*cycle(1e-9), VDD)[0] == 0
    sign, delay = comparator.decision(*cycle(1e-9, positive_at=1.5e-9, negative_at=1.6e-9), VDD)
    assert sign == 0 and np.isnan(delay)


def test_decision_refuses_a_garbled_cycle():
    time, strobe, positive, negative = cycle(1e-9, positive_at=1.5e-9)
    with pytest.raises(MeasureError):
        comparator.decision(time, np.zeros_like(time), positive, negative, VDD)
    with pytest.raises(MeasureError):
        comparator.decision(time, strobe, positive[:-1], negative, VDD)
    with pytest.raises(MeasureError):
        comparator.decision(time[::-1], strobe, positive, negative, VDD)
    nan = positive.copy()
    nan[10] = np.nan
    with pytest.raises(MeasureError):
        comparator.decision(time, strobe, nan, negative, VDD)
    # high from the start: it never rose after the strobe
    with pytest.raises(MeasureError):
        comparator.decision(time, strobe, np.full_like(time, VDD), negative, VDD)
    twice = np.maximum(strobe, edge(time, 0.3e-9) * (time < 0.6e-9))
    with pytest.raises(MeasureError):
        comparator.decision(time, twice, positive, negative, VDD)


def test_tap_differences_pair_tap_k_with_tap_16_minus_k():
    taps = 0.35 + 0.5 * (np.arange(17) / 16) ** 1.5
    differences = comparator.tap_differences(taps)
    assert differences[0] == pytest.approx(taps[1] - taps[15])
    assert differences[14] == pytest.approx(taps[15] - taps[1])
    assert differences[7] == 0
    assert differences[3] == pytest.approx(taps[4] - taps[12])
    with pytest.raises(MeasureError):
        comparator.tap_differences(taps[:16])


# ------------------------------------------------------------------------------
# Law and seeds
# ------------------------------------------------------------------------------

def test_fit_law_recovers_threshold_t0_and_tau():
    inputs = np.array([-3e-3, -1e-3, 0.4e-3, 2e-3, 10e-3])
    delays = comparator.law(inputs, 0.3e-3, T0, TAU)
    threshold, t0, tau = comparator.fit_law(inputs, delays, -5e-3, 5e-3)
    assert threshold == pytest.approx(0.3e-3, abs=1e-6)
    assert t0 == pytest.approx(T0, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_fit_law_from_one_side_and_within_its_bounds():
    inputs = np.array([-9e-3, -4e-3, -1.5e-3])
    delays = comparator.law(inputs, 1.2e-3, T0, TAU)
    assert comparator.fit_law(inputs, delays, -1.5e-3, 0.1)[0] == pytest.approx(1.2e-3, abs=1e-6)
    assert comparator.fit_law(inputs, delays, -1.5e-3, 0.8e-3)[0] <= 0.8e-3


def test_fit_law_needs_three_inputs_and_a_positive_tau():
    inputs = np.array([-3e-3, -1e-3, 2e-3])
    delays = comparator.law(inputs, 0.0, T0, TAU)
    assert comparator.fit_law(inputs[:2], delays[:2], -5e-3, 5e-3) is None
    assert comparator.fit_law(np.array([1e-3, 1e-3, 2e-3]), delays, -5e-3, 5e-3) is None
    assert comparator.fit_law(inputs, comparator.law(inputs, 0.0, T0, -TAU), -5e-3, 5e-3) is None


@pytest.mark.parametrize("inputs", [[-2e-3, 1.5e-3], [-6e-3, -2e-3], [3e-3, 0.8e-3]])
def test_secant_is_exact_on_the_law(inputs):
    inputs = np.array(inputs)
    signs = np.sign(inputs - 0.2e-3)
    delays = comparator.law(inputs, 0.2e-3, T0, TAU)
    assert comparator.secant(inputs, signs, delays, TAU) == pytest.approx(0.2e-3, abs=1e-9)
    # with tau off by 2 it lands elsewhere
    assert abs(comparator.secant(inputs, signs, delays, 2 * TAU) - 0.2e-3) > 0.1e-3


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def probe_law(threshold, t0=T0, tau=TAU):
    """A comparator on the law, as one cycle would read it."""
    def decide(value):
        if value == threshold:
            return 0, float("nan")
        return (1 if value > threshold else -1), float(comparator.law(value, threshold, t0, tau))
    return decide


def search_until_confirmed(search, decide, prior=(T0, TAU)):
    while not search.confirmed():
        value = search.next_input(prior)
        search.add(value, *decide(value), len(search.inputs))
    return search


@pytest.mark.parametrize("offset", [0.0, 0.3e-3, -2.7e-3, 6e-3, -17e-3, 40e-3])
def test_search_confirms_the_threshold_within_the_resolution(offset):
    search = search_until_confirmed(comparator.Threshold(15, 0.3977), probe_law(0.3977 + offset))
    low, high = search.bracket()
    assert high - low <= comparator.RESOLUTION
    assert low < 0.3977 + offset < high
    assert search.threshold()[0] == pytest.approx(0.3977 + offset, abs=comparator.RESOLUTION / 2)


def test_search_with_an_exact_law_needs_three_probes():
    search = search_until_confirmed(comparator.Threshold(9, 0.0568), probe_law(0.0568 + 4.1e-3))
    assert len(search.targets) <= 3
    assert search.inputs[0] == pytest.approx(0.0568)


def test_search_without_prior_and_with_a_wrong_law_still_confirms():
    search = search_until_confirmed(comparator.Threshold(2, -0.34), probe_law(-0.34 - 33e-3, 0.9e-9, 20e-12),
                                    prior=None)
    assert search.threshold()[0] == pytest.approx(-0.373, abs=comparator.RESOLUTION / 2)
    assert len(search.targets) < comparator.MAX_PROBES


def test_threshold_is_refused_until_confirmed():
    search = comparator.Threshold(4, -0.227)
    search.add(-0.227, -1, 0.6e-9, 0)
    search.add(-0.220, 1, 0.6e-9, 1)
    assert not search.confirmed()
    with pytest.raises(MeasureError):
        search.threshold()
    search.add(-0.2265, 1, 0.8e-9, 2)
    assert search.threshold() == (pytest.approx(-0.22675), [0, 2])


def test_search_fails_on_a_comparator_that_never_decides():
    search = comparator.Threshold(8, 0.0)
    with pytest.raises(MeasureError, match="never decided"):
        search_until_confirmed(search, lambda value: (0, float("nan")))


@pytest.mark.parametrize("sign", [1, -1])
def test_search_fails_on_a_comparator_that_decides_one_way(sign):
    search = comparator.Threshold(8, 0.0)
    with pytest.raises(MeasureError, match="same way"):
        search_until_confirmed(search, lambda value: (sign, 0.5e-9))


def test_decisions_out_of_order_fail():
    search = comparator.Threshold(3, -0.284)
    search.add(-0.280, -1, 0.7e-9, 0)
    search.add(-0.282, 1, 0.7e-9, 1)
    with pytest.raises(MeasureError, match="not monotonic"):
        search.bracket()


def test_prior_takes_the_mirror_then_the_neighbour():
    searches = [comparator.Threshold(k, 0.05 * (k - 8)) for k in range(1, 16)]
    assert comparator.prior_for(searches, 9) is None
    # four probes each, which confirm comparators 7, 8 and 10 and fit their laws
    for k, t0 in ((7, 0.45e-9), (8, 0.40e-9), (10, 0.35e-9)):
        decide = probe_law(0.05 * (k - 8) + 0.6e-3, t0)
        for cycle, offset in enumerate((-3e-3, -0.4e-3, 0.5e-3, 2e-3)):
            value = 0.05 * (k - 8) + 0.6e-3 + offset
            searches[k - 1].add(value, *decide(value), cycle)
    assert comparator.prior_for(searches, 9) == pytest.approx((0.45e-9, TAU), rel=1e-2)
    assert comparator.prior_for(searches, 11) == pytest.approx((0.35e-9, TAU), rel=1e-2)


def test_expected_error_takes_the_mirror_then_the_neighbour():
    searches = [comparator.Threshold(k, 0.05 * (k - 8)) for k in range(1, 16)]
    assert comparator.expected_error(searches, 9) == 0.0
    for k, offset in ((8, 0.1e-3), (9, 1.3e-3), (10, 2.4e-3)):
        search_until_confirmed(searches[k - 1], probe_law(0.05 * (k - 8) + offset))
    assert comparator.expected_error(searches, 11) == pytest.approx(2.4e-3, abs=0.5e-3)
    assert comparator.expected_error(searches, 7) == pytest.approx(-1.3e-3, abs=0.5e-3)
    assert comparator.expected_error(searches, 6) == pytest.approx(-2.4e-3, abs=0.5e-3)


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_threshold_errors_against_taps():
    differences = (np.arange(1, 16) - 8) * 0.0568
    thresholds = differences + np.linspace(-3e-3, 4e-3, 15)
    errors = comparator.threshold_errors(thresholds, differences)
    assert errors[0] == pytest.approx(-3e-3)
    assert errors[14] == pytest.approx(4e-3)
    with pytest.raises(MeasureError):
        comparator.threshold_errors(thresholds[:14], differences[:14])
    broken = thresholds.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        comparator.threshold_errors(broken, differences)


@pytest.mark.parametrize("where", [0, 7, 14])
def test_worst_is_the_largest_magnitude_wherever_it_stands(where):
    errors = np.full(15, 2e-3)
    errors[3] = -5e-3
    errors[where] = -19e-3
    assert comparator.worst_mv(errors) == pytest.approx(19)
    assert comparator.worst_mv(-errors) == pytest.approx(19)
    assert comparator.worst_mv(errors[::-1]) == pytest.approx(19)
    with pytest.raises(MeasureError):
        comparator.worst_mv(errors[:14])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class FakeProbe:
    """Fifteen comparators on the law, one cycle a call, with fixed taps."""

    points = 150

    def __init__(self, offsets, dead=None):
        self.taps = 0.35 + 0.5 * np.arange(17) / 16
        self.thresholds = comparator.tap_differences(self.taps) + np.asarray(offsets)
        self.dead = dead
        self.calls = 0

    def run(self, value):
        self.calls += 1
        decisions = []
        for k, threshold in enumerate(self.thresholds, start=1):
            if k == self.dead:
                decisions.append((0, float("nan")))
            else:
                decisions.append(probe_law(threshold, T0 + 5e-12 * abs(k - 8), TAU)(value))
        return self.taps, decisions


def test_measure_confirms_every_comparator():
    offsets = np.array([-40, -33, -7, -5, -3.6, -2.5, -1.4, -0.2, 1.2, 2.4, 3.6, 5.2, 6.9, 33, 40]) * 1e-3
    offsets += np.random.default_rng(7).normal(0, 4e-3, 15)
    probe = FakeProbe(offsets)
    searches, taps, undecided = comparator.measure(probe, io.StringIO())
    thresholds, differences, widths = comparator.summary(searches, taps)
    assert np.abs(thresholds - probe.thresholds).max() <= comparator.RESOLUTION / 2
    assert differences == pytest.approx(comparator.tap_differences(probe.taps))
    errors = comparator.threshold_errors(thresholds, differences)
    assert np.abs(errors - offsets).max() <= comparator.RESOLUTION / 2
    assert np.all(widths <= comparator.RESOLUTION)
    assert len(taps) == probe.calls - comparator.WARMUP_CYCLES
    assert len(taps) <= 50
    assert undecided == 0


def test_measure_fails_on_a_dead_comparator():
    with pytest.raises(MeasureError, match="comparator 11 never decided"):
        comparator.measure(FakeProbe(np.full(15, 1e-3), dead=11), io.StringIO())


def test_a_probe_that_hangs_on_the_threshold_is_confirmed_from_either_side():
    probe = FakeProbe(np.zeros(15))
    searches, _, undecided = comparator.measure(probe, io.StringIO())
    assert undecided >= 1
    assert searches[7].threshold()[0] == pytest.approx(0.0, abs=comparator.CONFIRM_STEP / 2)


def test_read_cycle_refuses_a_short_or_garbled_file(tmp_path):
    good = tmp_path / "cycle.txt"
    good.write_text(" c0 c0 c1\n" + "".join(f" {t:e} {t:e} {t * 2:e}\n" for t in (1.0, 2.0, 3.0)))
    time, value = comparator.read_cycle(good, 2)
    assert list(value) == [2.0, 4.0, 6.0]
    with pytest.raises(MeasureError):
        comparator.read_cycle(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" c0 c0 c1\n 1.0 1.0 x\n")
    with pytest.raises(MeasureError):
        comparator.read_cycle(garbled, 2)
    with pytest.raises(MeasureError):
        comparator.read_cycle(tmp_path / "missing.txt", 2)


def test_ngspice_errors_are_caught():
    for line in ("Error: no such device or model name @", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "bogus: no such command available in ngspice", "simulation(s) aborted"):
        assert comparator.ERROR.search(line)
    for line in ("1 : condition met: stop  when time = 1.25e-08", "Note: Starting dynamic gmin stepping",
                 "tran simulation interrupted", "length(time) = 1.81e+02"):
        assert not comparator.ERROR.search(line)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instances(text):
    return [line.split()[0] for line in text.splitlines() if re.match(r"x\w+\s", line)]


def test_deck_splits_the_input_and_holds_the_tap_gates_off():
    text = comparator.deck("header.spice", "cells.spice", 1.2, 20, 0.85, 0.35, 0.6, 0.1)
    assert re.search(r"^vinp\s+inp_src\s+0\s+dc 0\.65", text, re.M)
    assert re.search(r"^vinn\s+inn_src\s+0\s+dc 0\.55", text, re.M)
    assert " xp xn " + "0 " * 16 + "vdd " * 15 + "vdd\n" in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert re.search(r"^xcore\s.*\smdac_core$", text, re.M) and not re.search(r"^ibias\s", text, re.M)
    assert "selects" not in text and "xamp" not in text


def test_compared_cells_come_after_the_shared_ones():
    bench = instances(comparator.deck("h", "n", 1.2, 20, 0.85, 0.35, 0.6, 0.0))
    amplified = instances(comparator.deck("h", "n", 1.2, 20, 0.85, 0.35, 0.6, 0.0, amplifier=True))
    added = instances(comparator.deck("h", "n", 1.2, 20, 0.85, 0.35, 0.6, 0.0, amplifier=True, selects=True))
    assert bench[-1] == "xcore" and amplified[-1] == "xamp"
    assert amplified[:-1] == bench[:-1]
    assert added == amplified + ["xsel"]


def test_cycle_timing_follows_the_clock():
    tick, start, length = comparator.timing(20)
    assert tick == pytest.approx(3.125e-9)
    assert length == pytest.approx(comparator.CYCLE_TICKS * tick)
    assert comparator.timing(30)[2] == pytest.approx(length * 2 / 3)


class FakeSimulator:
    """Writes one cycle as wrdata would, with comparator k deciding after k x 20 ps."""

    def __init__(self, folder, names, signs):
        self.folder = folder
        self.names = names
        self.signs = signs

    def value(self, expression):
        assert expression == "length(time)"
        return 301.0

    def command(self, *lines):
        time = np.linspace(10e-9, 13e-9, 301)
        columns = {"time": time, "v(strobe)": edge(time, 11e-9), "v(vrefn)": np.full_like(time, 0.37),
                   "v(vrefp)": np.full_like(time, 0.83)}
        for k in range(1, 16):
            columns[f"v(t{k})"] = np.full_like(time, 0.37 + 0.03 * k) + (time > 11.05e-9) * 0.05
            rising = edge(time, 11e-9 + 20e-12 * k)
            columns[f"v(p{k})"] = rising if self.signs[k - 1] > 0 else np.zeros_like(time)
            columns[f"v(n{k})"] = rising if self.signs[k - 1] < 0 else np.zeros_like(time)
        rows = np.column_stack([time] + [columns[name] for name in self.names])
        np.savetxt(f"{self.folder}/cycle.txt", rows, header="names", comments="")
        return []


def test_a_cycle_is_read_comparator_by_comparator(tmp_path):
    probe = comparator.Probe(str(tmp_path), VDD, 20)
    signs = [1, -1, 1, 1, -1, -1, 1, -1, 1, 1, 1, -1, -1, 1, -1]
    probe.simulator = FakeSimulator(tmp_path, probe.names, signs)
    probe.plot = "tran1"
    taps, decisions = probe._read(13e-9)
    assert [sign for sign, _ in decisions] == signs
    assert [delay for _, delay in decisions] == pytest.approx([20e-12 * k for k in range(1, 16)], abs=1e-13)
    # taps are read 0.1 ns before STROBE rises, not after the step 50 ps after it
    assert taps[0] == pytest.approx(0.37) and taps[16] == pytest.approx(0.83)
    assert taps[1:16] == pytest.approx(0.37 + 0.03 * np.arange(1, 16))
    with pytest.raises(MeasureError):
        probe._read(14e-9)


class RecordingSimulator:
    def __init__(self):
        self.lines = []

    def command(self, *lines):
        self.lines += lines
        return []


def test_later_cycles_split_the_input_about_the_common_mode(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    probe = comparator.Probe(str(tmp_path), VDD, 20)
    probe.simulator = RecordingSimulator()
    probe._read = lambda stop: stop
    assert probe.run(0.1) == pytest.approx(probe.start + probe.cycle)
    assert probe.run(-0.03) == pytest.approx(probe.start + 2 * probe.cycle)
    alters = [line for line in probe.simulator.lines if line.startswith("alter")]
    assert alters == ["alter vinp dc = 0.650000000", "alter vinn dc = 0.550000000",
                      "alter vinp dc = 0.585000000", "alter vinn dc = 0.615000000"]


def test_main_needs_the_signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        comparator.main([])
