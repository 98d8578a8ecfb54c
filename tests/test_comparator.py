# ==============================================================================
# test_comparator.py  Tests of the comparator threshold bench
# ==============================================================================
import io
import pathlib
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


def test_a_far_bracket_side_from_another_comparator_is_not_bisected():
    # a group-mate's probe 280 mV up, and three probes aimed here all low
    search = comparator.Threshold(2, -0.3409)
    search.add(-0.0568, 1, 0.59e-9, 0)
    for cycle, (value, delay) in enumerate(((-0.3409, 0.767e-9), (-0.3403, 0.774e-9), (-0.3358, 0.812e-9)), 1):
        search.targets.append(len(search.inputs))
        search.expected.append(1 if cycle > 1 else 0)
        search.add(value, -1, delay, cycle)
    assert not search.slow()
    value = search.next_input((T0, TAU))
    assert -0.3358 < value < -0.3258

    # within the law's span, two probes that leave more than half of it are bisected
    for cycle, (value, sign) in enumerate(((-0.3058, 1), (-0.3349, -1), (-0.3345, -1)), 4):
        search.targets.append(len(search.inputs))
        search.expected.append(-sign)
        search.add(value, sign, 0.8e-9, cycle)
    assert search.bracket() == (pytest.approx(-0.3345), pytest.approx(-0.3058))
    assert search.slow()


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
# Groups
# ------------------------------------------------------------------------------

def test_groups_interleave_along_the_ladder():
    assert comparator.groups() == [list(range(1, 16))]
    assert comparator.groups(5) == [[1, 6, 11], [2, 7, 12], [3, 8, 13], [4, 9, 14], [5, 10, 15]]
    assert comparator.groups(3) == [[1, 4, 7, 10, 13], [2, 5, 8, 11, 14], [3, 6, 9, 12, 15]]
    assert comparator.groups(1) == [list(range(1, 16))]
    for count in (1, 2, 3, 4, 5, 7, 15):
        members = comparator.groups(count)
        assert len(members) == count
        assert sorted(k for group in members for k in group) == list(range(1, 16))
        assert all(np.all(np.diff(group) == count) for group in members)
    for count in (0, 16):
        with pytest.raises(MeasureError):
            comparator.groups(count)


@pytest.mark.parametrize("members", [[[1, 6, 11], [2, 7, 12], [3, 8, 13], [4, 9, 14], [5, 10]],
                                     [[1, 6, 11], [2, 7, 12], [3, 8, 13], [4, 9, 14], [5, 10, 15, 15]],
                                     [[1, 6, 11, 2, 7, 12], [3, 8, 13], [4, 9, 14], [5, 10, 15], []],
                                     [[0, 6, 11], [2, 7, 12], [3, 8, 13], [4, 9, 14], [5, 10, 15, 1]]])
def test_groups_that_miss_or_repeat_a_comparator_are_refused(members):
    with pytest.raises(MeasureError):
        comparator.check_groups(members)


def test_search_order_runs_up_from_mid_ladder_then_down():
    assert [comparator.search_order(group) for group in comparator.groups(5)] == \
        [[11, 6, 1], [12, 7, 2], [8, 13, 3], [9, 14, 4], [10, 15, 5]]
    assert comparator.search_order(range(1, 16)) == list(range(8, 16)) + list(range(7, 0, -1))


def test_x_nodes_of_the_first_group_are_the_products():
    assert comparator.x_nodes(0) == ("xp", "xn")
    assert comparator.x_nodes(1) == ("xp_2", "xn_2")
    assert comparator.x_nodes(4) == ("xp_5", "xn_5")


# ------------------------------------------------------------------------------
# Sub-ADC of the bench
# ------------------------------------------------------------------------------

SUBADC = pathlib.Path(comparator.ROOT, "circuit", "subadc.spice").read_text()


def split_subadc(text):
    """Header ports, comparator lines by index and the other lines of a sub-ADC netlist."""
    lines = text.splitlines()
    first = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt"))
    last = first + 1
    while lines[last].startswith("+"):
        last += 1
    ports = " ".join(line.lstrip("+") for line in lines[first:last]).split()[2:]
    comparators, others = {}, []
    for line in lines[:first] + lines[last:]:
        found = re.match(r"xcmp(\d+)\s", line)
        if found:
            comparators[int(found.group(1))] = line.split()
        else:
            others.append(line)
    return ports, comparators, others


def test_grouped_subadc_changes_only_the_x_nodes():
    members = comparator.groups(5)
    ports, comparators, others = split_subadc(SUBADC)
    new_ports, new_comparators, new_others = split_subadc(comparator.grouped_subadc(SUBADC, members))
    assert new_ports == ["xp", "xn", "xp_2", "xn_2", "xp_3", "xn_3", "xp_4", "xn_4", "xp_5", "xn_5"] + ports[2:]
    assert sorted(new_comparators) == list(range(1, 16))
    for group, ks in enumerate(members):
        for k in ks:
            old, new = comparators[k], new_comparators[k]
            assert new[1:3] == list(comparator.x_nodes(group))
            assert new[3:5] == [f"t{k}", f"t{16 - k}"] == old[3:5]
            assert new[:1] + new[3:] == old[:1] + old[3:]
    assert [token for token in new_comparators[1] if token.startswith("m=")] == ["m=2"]
    assert [token for token in new_comparators[8] if token.startswith("m=")] == ["m=1"]
    assert [token for token in new_comparators[15] if token.startswith("m=")] == ["m=2"]
    assert [line for line in new_others if not line.startswith(".ends")] == \
        [line for line in others if not line.startswith(".ends")]
    assert "cw_xp     xp     vss  20f" in "\n".join(new_others)
    assert comparator.grouped_subadc(SUBADC, members).count(".ends subadc_groups") == 1
    # five comparators and the header
    assert comparator.grouped_subadc(SUBADC, comparator.groups(3)).count(" xp_3 xn_3 ") == 6


def test_one_group_keeps_the_product_sub_adc():
    text = comparator.grouped_subadc(SUBADC, comparator.groups(1))
    assert text.replace("subadc_groups", "subadc") == SUBADC


TOY = """* toy
.subckt subadc xp xn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ hold strobe vdd vss
xhold hold hg hg_b vdd vss hold_line
{lines}
cw_xp xp vss 20f
.ends subadc
"""


def toy(skip=None, extra="", nodes="xp xn"):
    lines = [f"xcmp{k} {nodes} t{k} t{16 - k} hg hg_b strobe p{k} n{k} vdd vss comparator m=1"
             for k in range(1, 16) if k != skip]
    return TOY.format(lines="\n".join(lines + ([extra] if extra else [])))


def test_grouped_subadc_reads_continuation_lines_and_comments():
    text = comparator.grouped_subadc(toy().replace("xcmp9 xp xn", "xcmp9 xp xn $ middle\n+ "), comparator.groups(3))
    ports, comparators, _ = split_subadc(text)
    assert ports[:6] == ["xp", "xn", "xp_2", "xn_2", "xp_3", "xn_3"] and ports[-2:] == ["vdd", "vss"]
    assert comparators[5][1:3] == ["xp_2", "xn_2"] and comparators[9][1:3] == ["xp_3", "xn_3"]


@pytest.mark.parametrize("text", [toy(skip=7), toy(extra="xcmp3 xp xn t3 t13 hg hg_b strobe p n vdd vss comparator"),
                                  toy(nodes="xn xp"), toy().replace(".subckt subadc", ".subckt sub"),
                                  toy().replace(".ends subadc\n", ""),
                                  toy().replace(".subckt subadc xp xn", ".subckt subadc xn xp"),
                                  toy().replace("xcmp4 xp xn", "xcmp4\n+ xp xn"),
                                  toy().replace("xcmp4 xp xn", "xcmp16 xp xn")])
def test_grouped_subadc_refuses_a_netlist_it_cannot_follow(text):
    with pytest.raises(MeasureError):
        comparator.grouped_subadc(text, comparator.groups(5))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class FakeProbe:
    """Fifteen comparators on the law, each on its group's input, one cycle a call, with fixed taps."""

    points = 150

    def __init__(self, offsets, dead=None, stuck=None, members=None):
        self.groups = comparator.groups(5) if members is None else members
        self.group_of = {k: group for group, ks in enumerate(self.groups) for k in ks}
        self.taps = 0.35 + 0.5 * np.arange(17) / 16
        self.thresholds = comparator.tap_differences(self.taps) + np.asarray(offsets)
        self.dead = dead
        self.stuck = stuck
        self.calls = []

    def run(self, values, active=None):
        assert len(values) == len(self.groups)
        self.calls.append(list(values))
        decisions = []
        for k, threshold in enumerate(self.thresholds, start=1):
            if k == self.dead:
                decisions.append((0, float("nan")))
            elif k == self.stuck:
                decisions.append((1, 0.45e-9))
            else:
                decisions.append(probe_law(threshold, T0 + 5e-12 * abs(k - 8), TAU)(values[self.group_of[k]]))
        return self.taps, decisions


OFFSETS = (np.array([-40, -33, -7, -5, -3.6, -2.5, -1.4, -0.2, 1.2, 2.4, 3.6, 5.2, 6.9, 33, 40]) * 1e-3
           + np.random.default_rng(7).normal(0, 4e-3, 15))


@pytest.mark.parametrize("count", [5, 3, 1])
def test_measure_confirms_every_comparator(count):
    probe = FakeProbe(OFFSETS, members=comparator.groups(count))
    searches, taps, undecided = comparator.measure(probe, io.StringIO())
    thresholds, differences, widths = comparator.summary(searches, taps)
    assert np.abs(thresholds - probe.thresholds).max() <= comparator.RESOLUTION / 2
    assert differences == pytest.approx(comparator.tap_differences(probe.taps))
    errors = comparator.threshold_errors(thresholds, differences)
    assert np.abs(errors - OFFSETS).max() <= comparator.RESOLUTION / 2
    assert np.all(widths <= comparator.RESOLUTION)
    assert len(taps) == len(probe.calls) - comparator.WARMUP_CYCLES
    assert probe.calls[:comparator.WARMUP_CYCLES] == [[0.0] * count] * comparator.WARMUP_CYCLES
    assert undecided == 0


def test_groups_search_side_by_side():
    single = FakeProbe(OFFSETS, members=comparator.groups(1))
    _, sequential, _ = comparator.measure(single, io.StringIO())
    probe = FakeProbe(OFFSETS)
    searches, taps, _ = comparator.measure(probe, io.StringIO())
    assert len(taps) <= 20
    assert len(taps) * 3 <= len(sequential)

    # every member of a group was read in the same cycles at its group's input
    cycles = probe.calls[comparator.WARMUP_CYCLES:]
    for group, ks in enumerate(probe.groups):
        first = searches[ks[0] - 1]
        for k in ks:
            assert searches[k - 1].cycles == first.cycles
            assert searches[k - 1].inputs == [cycles[cycle][group] for cycle in first.cycles]
    # the first cycle aims at the first member of each group, each at its own taps
    assert cycles[0] == pytest.approx([probe.thresholds[k - 1] - OFFSETS[k - 1] for k in (11, 12, 8, 9, 10)])
    assert len({len(search.inputs) for search in searches}) > 1


def test_a_finished_group_keeps_its_input_and_is_no_longer_read():
    probe = FakeProbe(OFFSETS)
    searches, taps, _ = comparator.measure(probe, io.StringIO())
    cycles = probe.calls[comparator.WARMUP_CYCLES:]
    for group, ks in enumerate(probe.groups):
        read = len(searches[ks[0] - 1].inputs)
        assert all(cycle[group] == cycles[read - 1][group] for cycle in cycles[read:])
    assert max(len(search.inputs) for search in searches) == len(taps)


@pytest.mark.parametrize("count", [5, 1])
def test_measure_fails_on_a_dead_comparator(count):
    with pytest.raises(MeasureError, match="comparator 11 never decided"):
        comparator.measure(FakeProbe(np.full(15, 1e-3), dead=11, members=comparator.groups(count)), io.StringIO())


@pytest.mark.parametrize("stuck, count", [(3, 5), (14, 5), (14, 1)])
def test_measure_fails_on_a_stuck_comparator(stuck, count):
    with pytest.raises(MeasureError, match=f"comparator {stuck} decides the same way"):
        comparator.measure(FakeProbe(np.full(15, 1e-3), stuck=stuck, members=comparator.groups(count)),
                           io.StringIO())


def test_a_probe_that_hangs_on_the_threshold_is_confirmed_from_either_side():
    probe = FakeProbe(np.zeros(15))
    searches, _, undecided = comparator.measure(probe, io.StringIO())
    assert undecided >= 1
    assert searches[7].threshold()[0] == pytest.approx(0.0, abs=comparator.CONFIRM_STEP / 2)


def test_a_cycle_without_every_decision_fails():
    class Short(FakeProbe):
        def run(self, values, active=None):
            taps, decisions = super().run(values, active)
            return taps, decisions[:14] if len(self.calls) > comparator.WARMUP_CYCLES else decisions

    with pytest.raises(MeasureError, match="14 decisions"):
        comparator.measure(Short(OFFSETS), io.StringIO())


def test_a_lost_probe_fails_the_count(monkeypatch):
    add = comparator.Threshold.add
    lost = []

    def lossy(self, value, sign, delay, cycle):
        if self.index == 13 and not lost:
            lost.append(cycle)
            return
        add(self, value, sign, delay, cycle)

    monkeypatch.setattr(comparator.Threshold, "add", lossy)
    with pytest.raises(MeasureError, match="comparator 13 has"):
        comparator.measure(FakeProbe(OFFSETS), io.StringIO())


def test_measure_stops_after_the_most_cycles(monkeypatch):
    monkeypatch.setattr(comparator, "MAX_CYCLES", 4)
    with pytest.raises(MeasureError, match="after 4 probe cycles"):
        comparator.measure(FakeProbe(OFFSETS), io.StringIO())


def test_the_log_names_each_group_aim():
    log = io.StringIO()
    _, taps, _ = comparator.measure(FakeProbe(OFFSETS), log)
    rows = log.getvalue().splitlines()
    assert len(rows) == len(taps)
    first = rows[0].split()
    assert first[0] == "1" and first[1:11:2] == ["11", "12", "8", "9", "10"]
    assert len(first) == 1 + 10 + 1 + 30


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


def test_priors_are_taken_afresh_every_cycle(monkeypatch):
    calls = []
    prior_for = comparator.prior_for

    def counted(searches, k):
        calls.append(k)
        return prior_for(searches, k)

    monkeypatch.setattr(comparator, "prior_for", counted)
    probe = FakeProbe(OFFSETS)
    searches, taps, _ = comparator.measure(probe, io.StringIO())
    aimed = sum(len(search.targets) for search in searches)
    assert len(calls) == aimed
    assert sorted(set(calls)) == list(range(1, 16))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instances(text):
    """Top-level instance names of a deck, outside every subcircuit."""
    names, depth = [], 0
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            depth += 1
        elif line.lower().startswith(".ends"):
            depth -= 1
        elif depth == 0 and re.match(r"x\w+\s", line):
            names.append(line.split()[0])
    return names


INPUTS = [0.1, -0.2, 0.0, 0.3, 0.05]


def grouped_deck(inputs=INPUTS, members=None):
    return comparator.deck("header.spice", "cells.spice", 1.2, 20, 0.85, 0.35, 0.6, inputs,
                           comparator.groups(5) if members is None else members)


def test_deck_splits_each_group_input_and_holds_the_tap_gates_off():
    text = grouped_deck()
    for name, node, level in (("vinp", "inp", 0.65), ("vinn", "inn", 0.55), ("vinp_2", "inp_2", 0.5),
                              ("vinn_2", "inn_2", 0.7), ("vinp_3", "inp_3", 0.6), ("vinp_4", "inp_4", 0.75),
                              ("vinn_4", "inn_4", 0.45), ("vinp_5", "inp_5", 0.625), ("vinn_5", "inn_5", 0.575)):
        found = re.search(rf"^{name}\s+{node}_src\s+0\s+dc (\S+)$", text, re.M)
        assert found and float(found.group(1)) == pytest.approx(level, abs=1e-9)
        assert re.search(rf"^r{name[1:]}\s+{node}_src\s+{node}\s+50$", text, re.M)
    assert " xp xn " + "0 " * 16 + "vdd " * 15 + "vdd\n" in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert not re.search(r"^\.include.*subadc", text, re.M) and ".subckt subadc_groups xp xn xp_2 xn_2 " in text
    assert not re.search(r"^ibias\s", text, re.M) and "selects" not in text and " mdac\n" not in text


def test_each_group_has_its_own_samplers_capacitors_and_loads():
    text = grouped_deck()
    for group in range(5):
        s = comparator.suffix(group)
        assert re.search(rf"^xsmpp{s}\s+inp{s} xp{s} ph1s ph1s_b vdd 0 bootstrap_switch$", text, re.M)
        assert re.search(rf"^xsmpn{s}\s+inn{s} xn{s} ph1s ph1s_b vdd 0 bootstrap_switch$", text, re.M)
        assert re.search(rf"^xcore{s}\s+xp{s} xn{s} tp{s} tn{s} outp{s} outn{s} vrefp ph1 ph1_b ph1e ph1e_b "
                         rf"vdd 0 mdac_core$", text, re.M)
        assert re.search(rf"^xloadp{s}\s+outp{s} 0 cap_cmim w=16.3u l=16.3u$", text, re.M)
        assert re.search(rf"^xloadn{s}\s+outn{s} 0 cap_cmim w=16.3u l=16.3u$", text, re.M)
    joined = re.sub(r"\n\+", " ", text)
    assert len(re.findall(r"^x\S+\s.*\sdrivers$", joined, re.M)) == 1
    assert len(re.findall(r"^x\S+\s.*\srdac$", joined, re.M)) == 1


def test_other_groups_come_after_the_cells_of_the_single_x_bench():
    single = ["xdrv", "xsmpp", "xsmpn", "xdac", "xadc", "xloadp", "xloadn", "xcore"]
    assert instances(grouped_deck([0.0], comparator.groups(1))) == single
    assert instances(grouped_deck()) == single + [f"{name}_{group}" for group in range(2, 6) for name in
                                                  ("xsmpp", "xsmpn", "xloadp", "xloadn", "xcore")]


def test_the_sub_adc_instance_fills_every_port():
    text = grouped_deck()
    ports, _, _ = split_subadc(text[text.index(".subckt subadc_groups"):text.index(".ends subadc_groups") + 20])
    joined = re.sub(r"\n\+", " ", text)
    nodes = re.search(r"^xadc\s+(.*)$", joined, re.M).group(1).split()
    assert nodes[-1] == "subadc_groups"
    assert len(nodes) - 1 == len(ports) == 2 * 5 + 15 + 2 + 30 + 2
    assert nodes[:10] == ["xp", "xn", "xp_2", "xn_2", "xp_3", "xn_3", "xp_4", "xn_4", "xp_5", "xn_5"]
    assert nodes[10:12] == ["t1", "t2"] and nodes[25:27] == ["ph1h", "strobe"] and nodes[-3:-1] == ["vdd", "0"]


def test_deck_needs_one_input_a_group():
    with pytest.raises(MeasureError):
        grouped_deck(INPUTS[:4])
    with pytest.raises(MeasureError):
        grouped_deck(INPUTS + [0.0])


def test_cycle_timing_follows_the_clock():
    tick, start, length = comparator.timing(20)
    assert tick == pytest.approx(3.125e-9)
    assert length == pytest.approx(comparator.CYCLE_TICKS * tick)
    assert comparator.timing(30)[2] == pytest.approx(length * 2 / 3)


class FakeSimulator:
    """Writes one cycle ending at end as wrdata would, with comparator k deciding k x 20 ps after STROBE."""

    def __init__(self, folder, names, signs, end=13e-9):
        self.folder = folder
        self.names = names
        self.signs = signs
        self.end = end
        self.sent = []

    def value(self, expression):
        assert expression == "length(time)"
        return 301.0

    def command(self, *lines):
        self.sent.extend(lines)
        time = np.linspace(self.end - 3e-9, self.end, 301)
        strobe_at = self.end - 2e-9
        columns = {"time": time, "v(strobe)": edge(time, strobe_at), "v(vrefn)": np.full_like(time, 0.37),
                   "v(vrefp)": np.full_like(time, 0.83)}
        for k in range(1, 16):
            columns[f"v(t{k})"] = np.full_like(time, 0.37 + 0.03 * k) + (time > strobe_at + 0.05e-9) * 0.05
            rising = edge(time, strobe_at + 20e-12 * k)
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


def test_probe_alters_every_group_input_between_cycles(tmp_path):
    probe = comparator.Probe(str(tmp_path), VDD, 20, comparator.groups(5))
    _, start, length = comparator.timing(20)
    probe.simulator = FakeSimulator(tmp_path, probe.names, [1] * 15, end=start + 2 * length)
    probe.plot = "tran1"
    probe.count = 1
    _, decisions = probe.run(INPUTS)
    assert [sign for sign, _ in decisions] == [1] * 15
    alters = [line for line in probe.simulator.sent if line.startswith("alter")]
    assert alters == [line for s, value in zip(["", "_2", "_3", "_4", "_5"], INPUTS)
                      for line in (f"alter vinp{s} dc = {0.6 + value / 2:.9f}", f"alter vinn{s} dc = {0.6 - value / 2:.9f}")]
    assert "alter vinp_4 dc = 0.750000000" in alters and "alter vinn_2 dc = 0.700000000" in alters
    assert probe.simulator.sent[-1] == "setplot tran1"
    with pytest.raises(MeasureError, match="4 probe inputs for 5 groups"):
        probe.run(INPUTS[:4])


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
    assert probe.run([0.1]) == pytest.approx(probe.start + probe.cycle)
    assert probe.run([-0.03]) == pytest.approx(probe.start + 2 * probe.cycle)
    alters = [line for line in probe.simulator.lines if line.startswith("alter")]
    assert alters == ["alter vinp dc = 0.650000000", "alter vinn dc = 0.550000000",
                      "alter vinp dc = 0.585000000", "alter vinn dc = 0.615000000"]


def test_main_needs_the_signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        comparator.main([])


# ------------------------------------------------------------------------------
# Series probes
# ------------------------------------------------------------------------------

STEPS = (np.arange(1, 16) - 8) * 0.0568 + np.linspace(-2e-3, 3e-3, 15)


def source_lines(text):
    """Series sources of a probed sub-ADC by name, as name, nodes and value."""
    found = {}
    for line in text.splitlines():
        if re.match(r"vprobe[pn]\d+\s", line):
            name, positive, negative, dc, value = line.split()
            assert dc == "dc"
            found[name] = (positive, negative, float(value))
    return found


def test_probed_subadc_puts_each_comparator_behind_its_own_sources():
    ports, comparators, others = split_subadc(SUBADC)
    text = comparator.probed_subadc(SUBADC, STEPS)
    new_ports, new_comparators, new_others = split_subadc(text)
    assert new_ports == ports
    assert text.count(".subckt subadc_probed xp xn t1 ") == 1 and text.count(".ends subadc_probed") == 1
    for k in range(1, 16):
        old, new = comparators[k], new_comparators[k]
        assert new[1:3] == [f"xp_probe{k}", f"xn_probe{k}"]
        assert new[:1] + new[3:] == old[:1] + old[3:]
    sources = source_lines(text)
    assert len(sources) == 30
    for k, step in enumerate(STEPS, start=1):
        # xp_probe = xp + e/2 and xn_probe = xn - e/2
        assert sources[f"vprobep{k}"] == (f"xp_probe{k}", "xp", pytest.approx(step / 2, abs=1e-9))
        assert sources[f"vproben{k}"] == ("xn", f"xn_probe{k}", pytest.approx(step / 2, abs=1e-9))
    assert sources["vprobep15"][2] == pytest.approx(0.2003, abs=1e-9)
    assert [line for line in new_others if not line.startswith((".ends", "vprobe"))] == \
        [line for line in others if not line.startswith(".ends")]
    assert "cw_xp     xp     vss  20f" in text


def test_probed_subadc_places_each_pair_of_sources_before_its_comparator():
    lines = comparator.probed_subadc(SUBADC, np.zeros(15)).splitlines()
    for k in range(1, 16):
        at = next(number for number, line in enumerate(lines) if line.startswith(f"xcmp{k} "))
        assert lines[at - 2].split()[0] == f"vprobep{k}" and lines[at - 1].split()[0] == f"vproben{k}"


def test_probed_subadc_follows_continuation_lines():
    text = comparator.probed_subadc(toy().replace("xcmp9 xp xn", "xcmp9 xp xn $ middle\n+ "), np.zeros(15))
    _, comparators, _ = split_subadc(text)
    assert comparators[9][1:3] == ["xp_probe9", "xn_probe9"]
    assert comparators[8][1:3] == ["xp_probe8", "xn_probe8"]


@pytest.mark.parametrize("text", [toy(skip=7), toy(extra="xcmp3 xp xn t3 t13 hg hg_b strobe p n vdd vss comparator"),
                                  toy(nodes="xn xp"), toy().replace(".subckt subadc", ".subckt sub"),
                                  toy().replace(".ends subadc\n", ""),
                                  toy().replace(".subckt subadc xp xn", ".subckt subadc xn xp"),
                                  toy().replace("xcmp4 xp xn", "xcmp4\n+ xp xn"),
                                  toy().replace("cw_xp xp vss", "cw_xp xp_probe4 vss"),
                                  toy().replace("cw_xp xp vss 20f", "vprobep3 xp vss 0")])
def test_probed_subadc_refuses_a_netlist_it_cannot_follow(text):
    with pytest.raises(MeasureError):
        comparator.probed_subadc(text, np.zeros(15))


@pytest.mark.parametrize("offsets", [np.zeros(14), np.zeros(16), np.r_[np.zeros(14), np.nan]])
def test_probed_subadc_needs_one_finite_offset_a_comparator(offsets):
    with pytest.raises(MeasureError):
        comparator.probed_subadc(SUBADC, offsets)
    with pytest.raises(MeasureError):
        comparator.offset_alters(offsets)


def test_offset_alters_set_both_sources_to_half_the_offset():
    alters = comparator.offset_alters(STEPS)
    assert len(alters) == 30
    assert alters[:2] == [f"alter v.xadc.vprobep1 dc = {STEPS[0] / 2:.9f}", f"alter v.xadc.vproben1 dc = {STEPS[0] / 2:.9f}"]
    assert alters[-2:] == [f"alter v.xadc.vprobep15 dc = {STEPS[14] / 2:.9f}",
                           f"alter v.xadc.vproben15 dc = {STEPS[14] / 2:.9f}"]
    assert "alter v.xadc.vprobep8 dc = 0.000250000" in alters
    assert comparator.offset_alters(np.full(15, -0.01))[5] == "alter v.xadc.vproben3 dc = -0.005000000"


def probed_deck(level=0.0, offsets=STEPS):
    return comparator.deck("header.spice", "cells.spice", 1.2, 20, 0.85, 0.35, 0.6, [level], comparator.groups(1),
                           offsets=offsets)


def test_probed_deck_keeps_one_x_pair_with_everything_on_it():
    text = probed_deck(0.02)
    assert instances(text) == ["xdrv", "xsmpp", "xsmpn", "xdac", "xadc", "xloadp", "xloadn", "xcore"]
    joined = re.sub(r"\n\+", " ", text)
    nodes = re.search(r"^xadc\s+(.*)$", joined, re.M).group(1).split()
    assert nodes[:3] == ["xp", "xn", "t1"] and nodes[-1] == "subadc_probed"
    assert ".subckt subadc_probed xp xn t1 " in text and "subadc_groups" not in text
    assert re.search(r"^vinp\s+inp_src\s+0\s+dc 0.610000000$", text, re.M)
    assert re.search(r"^vinn\s+inn_src\s+0\s+dc 0.590000000$", text, re.M)
    assert source_lines(text)["vproben4"][2] == pytest.approx(STEPS[3] / 2, abs=1e-9)
    assert "xp_2" not in text


def test_probed_deck_needs_one_x_pair():
    with pytest.raises(MeasureError, match="one X pair"):
        comparator.deck("header.spice", "cells.spice", 1.2, 20, 0.85, 0.35, 0.6, INPUTS, comparator.groups(5),
                        offsets=STEPS)
    with pytest.raises(MeasureError):
        probed_deck(offsets=STEPS[:14])


def series_probe(tmp_path, level=0.0):
    probe = comparator.Probe(str(tmp_path), VDD, 20, series=True, level=level)
    probe.simulator = RecordingSimulator()
    probe._read = lambda stop: stop
    return probe


def test_series_probe_makes_every_comparator_a_group(tmp_path):
    probe = comparator.Probe(str(tmp_path), VDD, 20, series=True)
    assert probe.groups == [[k] for k in range(1, 16)]
    assert comparator.Probe(str(tmp_path), VDD, 20).groups == [list(range(1, 16))]
    with pytest.raises(MeasureError):
        comparator.Probe(str(tmp_path), VDD, 20, comparator.groups(5), series=True)


def test_series_split_takes_the_level_from_the_input(tmp_path):
    values = list(STEPS)
    inputs, offsets = series_probe(tmp_path, 0.01).split(values)
    assert inputs == [0.01]
    assert offsets == pytest.approx(STEPS - 0.01, abs=1e-15)
    inputs, offsets = series_probe(tmp_path, "median").split(values)
    assert inputs == [pytest.approx(STEPS[7])]
    assert offsets[7] == 0.0 and offsets[14] == pytest.approx(STEPS[14] - STEPS[7])
    # the median of the active probes only
    inputs, _ = series_probe(tmp_path, "median").split(values, [10, 11, 12])
    assert inputs == [pytest.approx(STEPS[11])]
    shared = comparator.Probe(str(tmp_path), VDD, 20)
    assert shared.split([0.1]) == ([0.1], None)


def test_series_probe_alters_the_input_and_every_source(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    probe = series_probe(tmp_path, 0.004)
    assert probe.run(list(STEPS)) == pytest.approx(probe.start + probe.cycle)
    alters = [line for line in probe.simulator.lines if line.startswith("alter")]
    assert alters[:2] == ["alter vinp dc = 0.602000000", "alter vinn dc = 0.598000000"]
    assert alters[2:] == comparator.offset_alters(STEPS - 0.004)
    assert probe.simulator.lines[-1] == "resume"
    with pytest.raises(MeasureError, match="14 probe inputs for 15 groups"):
        probe.run(list(STEPS[:14]))


class LevelProbe(FakeProbe):
    """FakeProbe with series probes: the median level is taken over the active probes it is given."""

    def __init__(self, offsets, **options):
        super().__init__(offsets, members=comparator.groups(15), **options)
        self.actives = []

    def run(self, values, active=None):
        self.actives.append(active)
        return super().run(values, active)


def test_series_search_confirms_all_fifteen_in_few_cycles():
    probe = LevelProbe(OFFSETS)
    searches, taps, undecided = comparator.measure(probe, io.StringIO())
    thresholds, differences, widths = comparator.summary(searches, taps)
    assert np.abs(thresholds - probe.thresholds).max() <= comparator.RESOLUTION / 2
    assert np.all(widths <= comparator.RESOLUTION)
    assert len(taps) <= 10
    assert len(taps) == len(probe.calls) - comparator.WARMUP_CYCLES
    assert max(len(search.inputs) for search in searches) == len(taps)
    # every search starts in the first cycle, at its own taps
    cycles = probe.calls[comparator.WARMUP_CYCLES:]
    assert cycles[0] == pytest.approx(probe.thresholds - OFFSETS)
    assert probe.actives[comparator.WARMUP_CYCLES] == list(range(15))
    assert probe.actives[:comparator.WARMUP_CYCLES] == [None] * comparator.WARMUP_CYCLES


def test_a_finished_series_search_keeps_its_last_probe_and_is_no_longer_read():
    probe = LevelProbe(OFFSETS)
    searches, taps, _ = comparator.measure(probe, io.StringIO())
    cycles = probe.calls[comparator.WARMUP_CYCLES:]
    actives = probe.actives[comparator.WARMUP_CYCLES:]
    for k, search in enumerate(searches, start=1):
        read = len(search.inputs)
        assert search.cycles == list(range(read))
        assert search.inputs == [cycle[k - 1] for cycle in cycles[:read]]
        assert all(cycle[k - 1] == cycles[read - 1][k - 1] for cycle in cycles[read:])
        assert [k - 1 in active for active in actives] == [True] * read + [False] * (len(cycles) - read)
    assert len({len(search.inputs) for search in searches}) > 1


def test_series_search_fails_on_a_dead_or_stuck_comparator():
    with pytest.raises(MeasureError, match="comparator 4 never decided"):
        comparator.measure(LevelProbe(np.full(15, 1e-3), dead=4), io.StringIO())
    with pytest.raises(MeasureError, match="comparator 12 decides the same way"):
        comparator.measure(LevelProbe(np.full(15, 1e-3), stuck=12), io.StringIO())


def test_series_search_keeps_its_count_checks(monkeypatch):
    class Short(LevelProbe):
        def run(self, values, active=None):
            taps, decisions = super().run(values, active)
            return taps, decisions[:14] if len(self.calls) > comparator.WARMUP_CYCLES + 3 else decisions

    with pytest.raises(MeasureError, match="14 decisions"):
        comparator.measure(Short(OFFSETS), io.StringIO())

    add = comparator.Threshold.add
    lost = []

    def lossy(self, value, sign, delay, cycle):
        if self.index == 6 and cycle == 2 and not lost:
            lost.append(cycle)
            return
        add(self, value, sign, delay, cycle)

    with monkeypatch.context() as patch:
        patch.setattr(comparator.Threshold, "add", lossy)
        with pytest.raises(MeasureError, match="comparator 6 has"):
            comparator.measure(LevelProbe(OFFSETS), io.StringIO())
    assert lost == [2]

    monkeypatch.setattr(comparator, "MAX_CYCLES", 5)
    with pytest.raises(MeasureError, match="after 5 probe cycles"):
        comparator.measure(LevelProbe(OFFSETS), io.StringIO())


def test_the_series_log_has_one_aim_a_comparator():
    log = io.StringIO()
    _, taps, _ = comparator.measure(LevelProbe(OFFSETS), log)
    rows = log.getvalue().splitlines()
    assert len(rows) == len(taps)
    first = rows[0].split()
    assert first[1:31:2] == [str(k) for k in range(1, 16)]
    assert len(first) == 1 + 30 + 1 + 30


@pytest.mark.parametrize("text, value", [("0", 0.0), ("-2.5", -2.5e-3), ("12", 12e-3), ("median", "median")])
def test_level_is_given_in_millivolts_or_as_median(text, value):
    assert comparator.level_argument(text) == value


@pytest.mark.parametrize("text", ["mean", "nan", "inf", ""])
def test_level_refuses_anything_else(text):
    with pytest.raises(Exception):
        comparator.level_argument(text)


def test_main_passes_the_mode_to_the_probe(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n")):
        monkeypatch.setenv(name, value)
    made = []

    class Made(FakeProbe):
        def __init__(self, folder, vdd, fs_msps, members, series, level):
            made.append((members, series, level))
            FakeProbe.__init__(self, OFFSETS, members=members)

        def __enter__(self):
            return self

        def __exit__(self, *_):
            pass

    monkeypatch.setattr(comparator, "Probe", Made)
    comparator.main([])
    assert made[-1] == (comparator.groups(15 if comparator.SERIES else 1), comparator.SERIES, comparator.LEVEL)
    comparator.main(["--series", "--level", "3"])
    assert made[-1] == (comparator.groups(15), True, 3e-3)
    comparator.main(["--shared", "--groups", "5"])
    assert made[-1] == (comparator.groups(5), False, 0.0)
    comparator.main(["--shared"])
    assert made[-1] == (comparator.groups(1), False, 0.0)
    printed = capsys.readouterr().out
    assert printed.count("threshold_error_mv = ") == 4 and "CPU minutes" in printed
    with pytest.raises(SystemExit):
        comparator.main(["--series", "--groups", "5"])


def test_series_probe_writes_its_first_deck_with_the_offsets(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)

    class Started(RecordingSimulator):
        def __init__(self, deck_name, folder):
            super().__init__()

    monkeypatch.setattr(comparator, "Simulator", Started)
    probe = comparator.Probe(str(tmp_path), VDD, 20, series=True, level="median")
    probe._read = lambda stop: stop
    probe.run(list(STEPS), [13, 14])
    text = (tmp_path / "probe.sp").read_text()
    level = (STEPS[13] + STEPS[14]) / 2
    assert re.search(rf"^vinp\s+inp_src\s+0\s+dc {0.6 + level / 2:.9f}$", text, re.M)
    sources = source_lines(text)
    assert sources["vprobep1"][2] == pytest.approx((STEPS[0] - level) / 2, abs=1e-9)
    assert sources["vproben14"][2] == pytest.approx((STEPS[13] - level) / 2, abs=1e-9)
    assert "subadc_probed" in text

    # later cycles alter the sources about the median of the active probes alone
    probe.run(list(STEPS), [0, 1, 2])
    alters = [line for line in probe.simulator.lines if line.startswith("alter")]
    assert alters[0] == f"alter vinp dc = {0.6 + STEPS[1] / 2:.9f}"
    assert alters[2:] == comparator.offset_alters(STEPS - STEPS[1])
