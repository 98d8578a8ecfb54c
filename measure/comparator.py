# ==============================================================================
# comparator.py  Comparator thresholds from decision times, one run
# ==============================================================================
import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure import stage, waveform

COMPARATORS = 15
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# cycle in ticks of 1 / (16 fs): PH1, then STROBE half a tick after PH1 falls,
# as the controller drives them, held up to the controller's timeout
START_TICKS = 0.5
SAMPLE_TICKS = 1.5
GAP_TICKS = 0.5
DECIDE_TICKS = 1.5
CYCLE_TICKS = SAMPLE_TICKS + GAP_TICKS + DECIDE_TICKS
EDGE = 60e-12
QUIET_LEAD = 0.1e-9

# search, in volts of differential input and in counts
RESOLUTION = 1e-3
WIDEST = 0.95e-3
MARGIN = 0.15e-3
CONFIRM_STEP = 0.8e-3
FIRST_STEP = 4e-3
LAW_SPAN = 30e-3
REACH = 0.15
MAX_PROBES = 16
MAX_CYCLES = 100
MAX_UNDECIDED = 3
# Groups of comparators probed at once, each group on its own X pair. With five
# groups (schematic, tt, mismatch samples 1 and 2) a sample took 13 or 14 probe
# cycles in place of 51 or 52, but the thresholds moved outwards by up to
# 2.4 mV against those on one X pair, beyond the 1 mV resolution. Without
# mismatch they moved by up to 2.1 mV at tt, 2.6 mV at ff_hot and 1.1 mV,
# inwards, at ss_cold. Each comparator's copy of X depends on what loads X as
# the hold line falls (top plates, tap gates, the other comparators' hold
# switches), and a group's X pair lacks most of it, so one group is the default.
GROUPS = 1
# Series probes (--series) put every comparator behind two ideal sources of its
# own on the one X pair, so every cycle advances all fifteen searches: 6 to 9
# probe cycles and 1.1 to 1.6 CPU minutes a sample in place of 35 to 52 and 4
# to 6.7. Against one shared input (schematic with the extracted rdac) the
# thresholds moved by up to 3.4 mV at tt, 3.1 mV at ff_hot and 0.6 mV at
# ss_cold without mismatch, and by up to 3.0 and 1.7 mV on mismatch samples 1
# and 2 at tt, mostly outwards and beyond the 1 mV resolution. At reltol 1e-4
# the shift at tt was still up to 2.1 mV. The cause is in the deck's notes, and
# the shared input stays the default.
SERIES = False
# sampled input with series probes, in volts, or "median" of the active probes
LEVEL = 0.0
# Cycles at zero input after the operating point. The thresholds after one
# agreed within 1 mV with those after six (tt), since the top plates are reset
# every cycle whatever the common-mode loop holds.
WARMUP_CYCLES = 2

# At tt the thresholds lie within 1.5 mV of those at reltol 1e-4, all but one
# within 0.8 mV, for a third of the timepoints.
SIMULATION_OPTIONS = "method=gear reltol=2e-3 rshunt=1e10"
PROMPT = re.compile(r"^ngspice \d+ ->")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|error:|timestep too small|aborted|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters")


class MeasureError(stage.MeasureError):
    pass


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def decision(time, strobe, positive, negative, vdd):
    """Sign and delay of one comparator in one cycle, read from its two rails.

    The cycle ends at the controller's timeout. The delay runs from STROBE
    crossing VDD/2 to the last rise of the rail that is high at the end. Both
    rails low, or both high, at the end is undecided: sign 0 and no delay.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (strobe, positive, negative)]
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("the cycle's time axis is not increasing")
    if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in waves):
        raise MeasureError("a rail or STROBE does not match the cycle's time axis")
    strobe, positive, negative = waves
    rises = waveform.crossings(time, strobe, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"STROBE rises {rises.size} times in one cycle")
    high_positive = positive[-1] > vdd / 2
    if high_positive == (negative[-1] > vdd / 2):
        return 0, float("nan")
    rail = positive if high_positive else negative
    edges = waveform.crossings(time, rail, vdd / 2, "rise")
    edges = edges[edges > rises[0]]
    if edges.size == 0:
        raise MeasureError("a rail is high at the timeout without rising after STROBE")
    return (1 if high_positive else -1), float(edges[-1] - rises[0])


def tap_differences(taps):
    """Ideal threshold of each comparator from taps 0 (VREFN) to 16 (VREFP)."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (COMPARATORS + 2,):
        raise MeasureError(f"{taps.size} tap voltages, not {COMPARATORS + 2}")
    k = np.arange(1, COMPARATORS + 1)
    return taps[k] - taps[COMPARATORS + 1 - k]


# ------------------------------------------------------------------------------
# Decision time law
# ------------------------------------------------------------------------------

def law(inputs, threshold, t0, tau):
    """Decision delay t0 - tau ln|v - threshold|, with v in volts."""
    return t0 - tau * np.log(np.abs(np.asarray(inputs, dtype=float) - threshold))


def fit_law(inputs, delays, low, high):
    """Threshold, t0 and tau of the law that fits the delays best, low < threshold < high.

    None where fewer than three distinct inputs are given or no positive tau fits.
    """
    inputs = np.asarray(inputs, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if np.unique(inputs).size < 3 or inputs.size != delays.size or not low < high:
        return None

    def solve(thresholds):
        distance = -np.log(np.abs(inputs[None, :] - thresholds[:, None]))
        centred = distance - distance.mean(axis=1, keepdims=True)
        tau = (centred @ (delays - delays.mean())) / np.sum(centred ** 2, axis=1)
        t0 = delays.mean() - tau * distance.mean(axis=1)
        residual = np.sum((law(inputs[None, :], thresholds[:, None], t0[:, None], tau[:, None]) - delays) ** 2, axis=1)
        return residual, t0, tau

    # three ever finer grids, each a hundredth of the span of the one before
    span = high - low
    candidates = np.linspace(low, high, 402)[1:-1]
    for _ in range(3):
        candidates = candidates[np.min(np.abs(candidates[:, None] - inputs[None, :]), axis=1) > 1e-9]
        residual, t0, tau = solve(candidates)
        best = int(np.argmin(residual))
        threshold, span = candidates[best], span / 100
        candidates = np.linspace(max(low, threshold - span), min(high, threshold + span), 202)[1:-1]
    if not tau[best] > 0:
        return None
    return float(threshold), float(t0[best]), float(tau[best])


def secant(inputs, signs, delays, tau):
    """Threshold through two decided probes, where s exp(-t / tau) is linear in the input."""
    inputs = np.asarray(inputs, dtype=float)
    distance = np.asarray(signs) * np.exp(-(np.asarray(delays) - np.min(delays)) / tau)
    if inputs.size != 2 or distance[0] == distance[1]:
        return None
    return float(inputs[0] - distance[0] * (inputs[1] - inputs[0]) / (distance[1] - distance[0]))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Threshold:
    """Probes of one comparator, and the next input that would confirm its threshold.

    centre is the comparator's tap difference, and start the first input aimed
    at it (the centre unless given). Every cycle adds its input with the sign
    and delay of this comparator's decision.
    """

    def __init__(self, index, centre, start=None):
        self.index = index
        self.centre = float(centre)
        self.start = self.centre if start is None else float(start)
        self.inputs = []
        self.signs = []
        self.delays = []
        self.cycles = []
        self.targets = []
        self.expected = []

    def add(self, value, sign, delay, cycle):
        self.inputs.append(float(value))
        self.signs.append(int(sign))
        self.delays.append(float(delay))
        self.cycles.append(cycle)

    def bracket(self, count=None):
        """Highest input decided low and lowest input decided high, infinite where there is none.

        count takes only the first probes.
        """
        inputs = np.array(self.inputs[:count])
        signs = np.array(self.signs[:count], dtype=int)
        low = inputs[signs < 0].max() if np.any(signs < 0) else -np.inf
        high = inputs[signs > 0].min() if np.any(signs > 0) else np.inf
        if low >= high:
            raise MeasureError(f"comparator {self.index} decided low at {low * 1e3:.3f} mV and high at "
                               f"{high * 1e3:.3f} mV, so its decisions are not monotonic in the input")
        return low, high

    def confirmed(self):
        low, high = self.bracket()
        return high - low <= RESOLUTION

    def threshold(self):
        """Middle of the confirmed bracket, and the cycles of its two probes."""
        low, high = self.bracket()
        if not high - low <= RESOLUTION:
            raise MeasureError(f"comparator {self.index} is not confirmed: {low * 1e3:.3f} to {high * 1e3:.3f} mV")
        return (low + high) / 2, [self.cycles[self.inputs.index(low)], self.cycles[self.inputs.index(high)]]

    def law_fit(self):
        """Threshold, t0 and tau of the law through the decided probes near a two-sided bracket."""
        low, high = self.bracket()
        inputs = np.array(self.inputs)
        chosen = (np.array(self.signs) != 0) & (inputs > low - LAW_SPAN) & (inputs < high + LAW_SPAN)
        return fit_law(inputs[chosen], np.array(self.delays)[chosen], low, high)

    def missed(self):
        """Side on which the last probes aimed here missed their guess, and how many did in a row.

        (1, 2) says that the last two probes decided low where high was
        expected, so the threshold lies above the guesses.
        """
        side, count = 0, 0
        for index, expected in reversed(list(zip(self.targets, self.expected))):
            if index >= len(self.signs) or expected == 0 or self.signs[index] != -expected:
                break
            if count and expected != side:
                break
            side, count = expected, count + 1
        return side, count

    def slow(self):
        """True where the last two probes aimed here left more than half of a wide bracket.

        A bracket wider than the law's span is left to the law and the push:
        its far side comes from a probe aimed at another comparator of the
        group, a ladder step or more away, and halving it would take as many
        probes as the steps it spans.
        """
        low, high = self.bracket()
        if len(self.targets) < 3 or high - low <= 4 * WIDEST or high - low > 2 * LAW_SPAN:
            return False
        before = self.targets[-2]
        before_low, before_high = self.bracket(before)
        return high - low > (before_high - before_low) / 2

    def estimate(self, prior):
        """Best guess of the threshold from the law, or None; prior is (t0, tau) of a comparator like it.

        The guess rests on the probe that took longest to decide, which is the
        nearest, and on the next nearest within about ten times its distance,
        preferably across the threshold. Probes further out are left alone,
        because the law bends there.
        """
        aimed = [index for index in self.targets if index < len(self.inputs)]
        if prior is None or not aimed:
            return None
        t0, tau = prior
        low, high = self.bracket()
        inputs = np.array(self.inputs)
        signs = np.array(self.signs)
        delays = np.array(self.delays)
        decided = np.flatnonzero((signs != 0) & (np.abs(inputs - inputs[aimed[-1]]) < LAW_SPAN))
        if decided.size == 0:
            return None
        decided = decided[np.argsort(-delays[decided])]
        first = decided[0]
        usable = [index for index in decided[1:] if delays[first] - delays[index] < tau * np.log(10)]
        across = [index for index in usable if signs[index] != signs[first]]
        if usable:
            pair = [first, (across or usable)[0]]
            guess = secant(inputs[pair], signs[pair], delays[pair], tau)
        else:
            guess = float(inputs[first] - signs[first] * np.exp((t0 - delays[first]) / tau))
        if guess is None:
            return None
        return float(np.clip(guess, max(low, self.centre - REACH), min(high, self.centre + REACH)))

    def next_input(self, prior):
        """The next input to probe, placed to close the bracket within RESOLUTION."""
        if len(self.targets) >= MAX_PROBES:
            raise MeasureError(f"comparator {self.index} is not confirmed after {MAX_PROBES} probes aimed at it")
        value, expected = self._place(prior)
        self.targets.append(len(self.inputs))
        self.expected.append(expected)
        return value

    def _place(self, prior):
        """Next input and the decision expected there (0 where there is no guess)."""
        signs = np.array(self.signs, dtype=int)
        if not self.targets:
            return self.start, 0
        if not np.any(signs != 0):
            if signs.size >= MAX_UNDECIDED:
                raise MeasureError(f"comparator {self.index} never decided in {signs.size} cycles")
            return self.inputs[-1] + (CONFIRM_STEP if len(self.targets) % 2 else -CONFIRM_STEP), 0
        low, high = self.bracket()

        # An undecided probe lies within a few microvolts of the threshold, and
        # probing it again would hang the same way, so confirm it from either side.
        hung = [value for value, sign in zip(self.inputs, self.signs) if sign == 0 and low < value < high]
        if hung and hung[-1] - CONFIRM_STEP / 2 > low:
            return hung[-1] - CONFIRM_STEP / 2, -1
        if hung and hung[-1] + CONFIRM_STEP / 2 < high:
            return hung[-1] + CONFIRM_STEP / 2, 1

        # Guesses that keep missing on one side are pushed that way, twice as
        # far after each further miss, so that a biased law cannot creep.
        guess = self.estimate(prior)
        side, misses = self.missed()
        push = side * CONFIRM_STEP / 2 * 2.0 ** (misses - 1) if misses else 0.0

        # both sides known: confirm from an edge within reach, else close in
        if np.isfinite(low) and np.isfinite(high):
            guess = (low + high) / 2 if guess is None else guess + push
            guess = float(np.clip(guess, low + RESOLUTION / 8, high - RESOLUTION / 8))
            if guess - low <= WIDEST - MARGIN:
                return low + WIDEST, 1
            if high - guess <= WIDEST - MARGIN:
                return high - WIDEST, -1
            if self.slow():
                guess = (low + high) / 2
            if high - guess >= guess - low:
                return guess - CONFIRM_STEP / 2, -1
            return guess + CONFIRM_STEP / 2, 1

        # one side only: step outwards, growing, up to REACH from the taps
        direction = 1 if np.isfinite(low) else -1
        edge = low if direction > 0 else high
        if direction * (edge - self.centre) >= REACH:
            raise MeasureError(f"comparator {self.index} decides the same way at every input within "
                               f"{REACH * 1e3:.0f} mV of its taps")
        if guess is None:
            step = FIRST_STEP * 4.0 ** max(misses - 1, 0)
        else:
            beyond = direction * (guess + push - edge)
            step = WIDEST if beyond <= WIDEST - MARGIN else min(beyond + CONFIRM_STEP / 2, LAW_SPAN * 2.0 ** misses)
        return float(np.clip(edge + direction * step, self.centre - REACH, self.centre + REACH)), direction


def prior_for(searches, k):
    """t0 and tau of the law for comparator k from the confirmed comparators, or None.

    tau is the median over all of them, since every comparator has the same
    latch. The delay at 1 mV is taken from the comparator most like k: its
    mirror (same size, same kickback), then a neighbour, then the median.
    """
    fits = {search.index: search.law_fit() for search in searches if search.confirmed()}
    fits = {index: fit for index, fit in fits.items() if fit is not None}
    if not fits:
        return None
    tau = float(np.median([fit[2] for fit in fits.values()]))
    at_millivolt = {index: fit[1] - fit[2] * np.log(1e-3) for index, fit in fits.items()}
    like = [index for index in (COMPARATORS + 1 - k, k - 1, k + 1) if index != k and index in fits]
    delay = at_millivolt[like[0]] if like else float(np.median(list(at_millivolt.values())))
    return float(delay + tau * np.log(1e-3)), tau


def expected_error(searches, k):
    """Error of comparator k expected from the comparators already confirmed.

    Kickback from the comparators that have decided moves the thresholds
    outwards, about equally at both ends of the ladder, so the mirror
    comparator is taken where it is confirmed and the previous neighbour
    otherwise.
    """
    mirror = searches[COMPARATORS - k]
    if mirror.index != k and mirror.confirmed():
        return -(mirror.threshold()[0] - mirror.centre)
    for neighbour in (k - 1, k + 1):
        if 1 <= neighbour <= COMPARATORS and searches[neighbour - 1].confirmed():
            return searches[neighbour - 1].threshold()[0] - searches[neighbour - 1].centre
    return 0.0


def threshold_errors(thresholds, differences):
    thresholds = np.asarray(thresholds, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if thresholds.shape != (COMPARATORS,) or differences.shape != (COMPARATORS,):
        raise MeasureError(f"{thresholds.size} thresholds and {differences.size} tap differences, not {COMPARATORS}")
    if not np.all(np.isfinite(thresholds)) or not np.all(np.isfinite(differences)):
        raise MeasureError("a threshold or a tap difference is missing")
    return thresholds - differences


def worst_mv(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (COMPARATORS,) or not np.all(np.isfinite(errors)):
        raise MeasureError("the worst error needs every comparator's error")
    return float(np.max(np.abs(errors))) * 1e3


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def groups(count=GROUPS):
    """Comparators of each group, interleaved along the ladder: g, g + count, g + 2 count, ..."""
    if not 1 <= count <= COMPARATORS:
        raise MeasureError(f"{count} groups of {COMPARATORS} comparators")
    return [list(range(first, COMPARATORS + 1, count)) for first in range(1, count + 1)]


def check_groups(members):
    """Refuse groups that leave out a comparator, hold one twice or are empty."""
    flat = [k for group in members for k in group]
    if any(not group for group in members) or sorted(flat) != list(range(1, COMPARATORS + 1)):
        raise MeasureError(f"the groups {members} do not hold each of the {COMPARATORS} comparators once")


def search_order(group):
    """Members of a group upwards from mid-ladder, then downwards."""
    middle = (COMPARATORS + 1) // 2
    return sorted(k for k in group if k >= middle) + sorted((k for k in group if k < middle), reverse=True)


def suffix(group):
    """Node and instance suffix of a group: none for the first, whose X is the product's."""
    return "" if group == 0 else f"_{group + 1}"


def x_nodes(group):
    return f"xp{suffix(group)}", f"xn{suffix(group)}"


def _statements(text):
    """Statements of a netlist as lists of line numbers, continuation lines joined to theirs."""
    statements = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and statements:
            statements[-1].append(number)
        else:
            statements.append([number])
    return statements


def _parse_subadc(text):
    """Lines, header statement, ports, end line and comparator lines by index of a sub-ADC netlist."""
    lines = text.splitlines()
    header = end = None
    found = {}
    for numbers in _statements(text):
        tokens = " ".join(lines[n].lstrip("+").split(" $")[0] for n in numbers).split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "subadc":
            header = numbers
            ports = tokens[2:]
        elif tokens[0].lower() == ".ends" and header is not None and end is None:
            end = numbers[0]
        elif tokens[0].lower().startswith("x") and header is not None and end is None:
            model = [token for token in tokens[1:] if "=" not in token][-1]
            if model.lower() != "comparator":
                continue
            index = re.fullmatch(r"xcmp(\d+)", tokens[0].lower())
            if not index or int(index.group(1)) in found:
                raise MeasureError(f"comparator instance {tokens[0]} is unnumbered or repeated")
            found[int(index.group(1))] = numbers[0]
    if header is None or end is None:
        raise MeasureError("the sub-ADC netlist has no subckt subadc with its end")
    if sorted(found) != list(range(1, COMPARATORS + 1)):
        raise MeasureError(f"the sub-ADC holds comparators {sorted(found)}, not 1 to {COMPARATORS}")
    if ports[:2] != ["xp", "xn"]:
        raise MeasureError(f"the sub-ADC's first ports are {ports[:2]}, not xp and xn")
    return lines, header, ports, end, found


def _rewire(line, k, positive, negative):
    """A comparator line with its X inputs on the given nodes."""
    line, count = re.subn(r"^(\S+\s+)xp(\s+)xn(?=\s)", rf"\g<1>{positive}\g<2>{negative}", line)
    if count != 1:
        raise MeasureError(f"comparator {k} does not start with xp and xn on its first line")
    return line


def grouped_subadc(text, members, name="subadc_groups"):
    """The product's sub-ADC netlist with each comparator on its group's X pair.

    Every line but the subcircuit's header and end and the X nodes of the
    comparator instances is kept as written, so the bench follows the product.
    The first group keeps xp and xn, and with them the X wire estimates.
    """
    check_groups(members)
    group_of = {k: group for group, ks in enumerate(members) for k in ks}
    lines, header, ports, end, found = _parse_subadc(text)

    extra = " ".join(node for group in range(1, len(members)) for node in x_nodes(group))
    first, count = re.subn(r"^(\.subckt\s+)subadc(\s+xp\s+xn)(?=\s)", rf"\g<1>{name}\g<2>{' ' if extra else ''}{extra}",
                           lines[header[0]], flags=re.I)
    if count != 1:
        raise MeasureError("the sub-ADC's header does not open with its name, xp and xn on one line")

    at_line = {number: k for k, number in found.items()}
    out = []
    for number, line in enumerate(lines):
        if number == header[0]:
            out.append(first)
        elif number == end:
            out.append(f".ends {name}")
        elif number in at_line:
            out.append(_rewire(line, at_line[number], *x_nodes(group_of[at_line[number]])))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Series probes
# ------------------------------------------------------------------------------

def probe_nodes(k):
    """X inputs of comparator k behind its series sources."""
    return f"xp_probe{k}", f"xn_probe{k}"


def source_names(k):
    """The two series sources of comparator k, positive side first."""
    return f"vprobep{k}", f"vproben{k}"


def check_offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (COMPARATORS,) or not np.all(np.isfinite(offsets)):
        raise MeasureError(f"{offsets.size} probe offsets, not {COMPARATORS} finite values")
    return offsets


def probed_subadc(text, offsets, name="subadc_probed"):
    """The product's sub-ADC netlist with each comparator behind its own pair of series sources.

    Comparator k sees xp + offsets[k - 1] / 2 and xn - offsets[k - 1] / 2,
    so it compares X_p - X_n + offsets[k - 1]. Everything else stays on the
    one X pair as in the product.
    """
    offsets = check_offsets(offsets)
    lines, header, ports, end, found = _parse_subadc(text)
    words = set(re.findall(r"[\w.]+", text.lower()))
    taken = [node for k in found for node in probe_nodes(k) + source_names(k) if node in words]
    if taken:
        raise MeasureError(f"the sub-ADC already uses {taken[0]}")
    first, count = re.subn(r"^(\.subckt\s+)subadc(?=\s)", rf"\g<1>{name}", lines[header[0]], flags=re.I)
    if count != 1:
        raise MeasureError("the sub-ADC's header does not open with its name")

    at_line = {number: k for k, number in found.items()}
    out = []
    for number, line in enumerate(lines):
        if number == header[0]:
            out.append(first)
        elif number == end:
            out.append(f".ends {name}")
        elif number in at_line:
            k = at_line[number]
            positive, negative = probe_nodes(k)
            half = offsets[k - 1] / 2
            out += [f"{source_names(k)[0]:<10} {positive:<12} {'xp':<12} dc {half:.9f}",
                    f"{source_names(k)[1]:<10} {'xn':<12} {negative:<12} dc {half:.9f}",
                    _rewire(line, k, positive, negative)]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def offset_alters(offsets, instance="xadc"):
    """alter lines that set every comparator's series sources to half its offset."""
    offsets = check_offsets(offsets)
    return [f"alter v.{instance}.{name} dc = {offset / 2:.9f}"
            for k, offset in enumerate(offsets, start=1) for name in source_names(k)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def timing(fs_msps):
    """Tick, start of the first cycle and cycle length, in seconds."""
    tick = 1 / (16 * fs_msps * 1e6)
    return tick, START_TICKS * tick, CYCLE_TICKS * tick


def deck(header, netlist, vdd, fs_msps, vrefp, vrefn, vcm, first_inputs, members, subadc=None, offsets=None):
    """The stage around the comparators up to their decision, one X pair a group, each with its DC input.

    Each group has its own input sources, samplers, MDAC capacitors and
    output loads, on the one driver bank, hold line, ladder and supplies. The
    comparators copy X before the samplers open and before PH2, so the OTA,
    which starts with PH2, and the selects, which follow the decision, are
    left out: with them the thresholds of mismatch samples 1 and 2 at tt moved
    by at most 0.9 mV, within the 0.95 mV brackets (one group).

    With five groups the PH1E driver carries five MDAC cores and opens the
    top plates about 0.18 ns later, after the hold line has fallen. A copy of
    the PH1 and PH1E drivers for each group keeps the stage's order, but then
    the thresholds moved outwards by up to 8 mV at tt in place of 2.4 mV.

    offsets puts every comparator behind its own series sources on the one
    X pair (probed_subadc), which needs a single group. Each comparator then
    holds its own probe, so the other comparators' hold switches put the
    channel charge of their own thresholds onto X as the hold line falls, in
    place of that of the input under test. With all the others set to
    comparator 13's input, its threshold at ff_hot came back to 283.9 mV
    against 283.7 mV with one shared input, while with each of them 50 mV
    past its own threshold, on the side it decides with the shared input, it
    stayed at 286.3 mV (286.7 mV with series probes). The level of X itself hardly matters: sampling X at 290 mV
    in place of 0 moved fourteen thresholds by at most 0.23 mV (tt), though
    comparator 8 moved by 3.3 mV, which is not explained. One X pair carries
    one sum of hold switch charge a cycle, so no sampled level or split of
    the offsets gives every comparator the sum it has at its own threshold.
    """
    check_groups(members)
    if len(first_inputs) != len(members):
        raise MeasureError(f"{len(first_inputs)} inputs for {len(members)} groups")
    if offsets is not None and len(members) != 1:
        raise MeasureError(f"series probes need one X pair, not {len(members)}")
    with open(subadc or os.path.join(ROOT, "circuit", "subadc.spice")) as handle:
        if offsets is None:
            model, subadc_text = "subadc_groups", grouped_subadc(handle.read(), members)
        else:
            model, subadc_text = "subadc_probed", probed_subadc(handle.read(), offsets)
    tick, start, cycle = timing(fs_msps)
    strobe_at = start + (SAMPLE_TICKS + GAP_TICKS) * tick
    taps = " ".join(f"t{k}" for k in range(1, 16))
    positive = " ".join(f"p{k}" for k in range(1, 16))
    negative = " ".join(f"n{k}" for k in range(1, 16))
    gates = " ".join(["0"] * 16 + ["vdd"] * 16)
    x_all = " ".join(node for group in range(len(members)) for node in x_nodes(group))

    sources = []
    for group, value in enumerate(first_inputs):
        s = suffix(group)
        sources += [f"{'vinp' + s:<8}{'inp' + s + '_src':<11}0  dc {vcm + value / 2:.9f}",
                    f"{'vinn' + s:<8}{'inn' + s + '_src':<11}0  dc {vcm - value / 2:.9f}",
                    f"{'rinp' + s:<8}{'inp' + s + '_src':<11}inp{s} 50",
                    f"{'rinn' + s:<8}{'inn' + s + '_src':<11}inn{s} 50"]

    def pair(group):
        s = suffix(group)
        return [f"{'xsmpp' + s:<10}inp{s} xp{s} ph1s ph1s_b vdd 0 bootstrap_switch",
                f"{'xsmpn' + s:<10}inn{s} xn{s} ph1s ph1s_b vdd 0 bootstrap_switch"]

    def core(group):
        s = suffix(group)
        return [f"{'xloadp' + s:<10}outp{s} 0 cap_cmim w=16.3u l=16.3u",
                f"{'xloadn' + s:<10}outn{s} 0 cap_cmim w=16.3u l=16.3u",
                f"{'xcore' + s:<10}xp{s} xn{s} tp{s} tn{s} outp{s} outn{s} vrefp ph1 ph1_b ph1e ph1e_b vdd 0 mdac_core"]

    others = [line for group in range(1, len(members)) for line in pair(group) + core(group)]
    if others:
        # Their cells come after all the others, so that those draw the same
        # mismatch as with one X pair.
        others = ["", "* other groups' X pairs"] + others
    nl = "\n"
    return f"""Comparator thresholds of the stage, probed cycle by cycle
.include {header}
.include {netlist}

{subadc_text}
* supplies and references as around the stage
vdd    vdd       0  {vdd}
vrefp  refp_src  0  {vrefp}
vrefn  refn_src  0  {vrefn}
rrefp  refp_src  vrefp 20
rrefn  refn_src  vrefn 20

* inputs through 50 Ohm, altered between cycles
{nl.join(sources)}

* controller levels: PH1S, PH1, PH1E and PH1H leave it together
vph1   ph1_in    0 pulse(0 {vdd} {start:.6e} {EDGE:.3e} {EDGE:.3e} {SAMPLE_TICKS * tick - EDGE:.6e} {cycle:.6e})
vstb   strobe_in 0 pulse(0 {vdd} {strobe_at:.6e} {EDGE:.3e} {EDGE:.3e} {DECIDE_TICKS * tick - EDGE:.6e} {cycle:.6e})
vph2   ph2_in    0 0

* drivers, first X pair, ladder and sub-ADC
xdrv      ph1_in ph1_in ph1_in ph1_in ph2_in strobe_in 0 0 0 0 0 0 ph1s ph1s_b ph1 ph1_b ph1e ph1e_b ph1h ph2
+         ph2_b strobe cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd 0 drivers
{nl.join(pair(0))}
xdac      vrefp vrefn {taps} xp xn {gates}
+         cgp7 cgp8 cgp9 cgn7 cgn8 cgn9 cgbp7 cgbp8 cgbp9 cgbn7 cgbn8 cgbn9 vdd 0 rdac
xadc      {x_all} {taps} ph1h strobe
+         {positive} {negative} vdd 0 {model}
{nl.join(core(0) + others)}

* 10 GOhm from every node to ground gives the nodes that float at DC a path for
* the operating point
.options {SIMULATION_OPTIONS}
.end
"""


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

class Simulator:
    """One ngspice process in pipe mode, stopped at the end of every cycle."""

    def __init__(self, deck_name, folder):
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.commands = 0

    def command(self, *lines):
        """Send lines and return what ngspice printed for them; any error raises."""
        self.commands += 1
        marker = f"@@ end of command {self.commands}"
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise MeasureError(f"ngspice stopped taking commands: {error}") from error
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError("ngspice ended before its command was done; see ngspice.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            if not PROMPT.match(line):
                printed.append(line)
        if faults := [line.strip() for line in printed if ERROR.search(line)]:
            self.log.flush()
            raise MeasureError(f"ngspice: {faults[0]}")
        return printed

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            name, _, number = line.partition("=")
            if name.strip() == expression:
                return float(number)
        raise MeasureError(f"ngspice printed no value of {expression}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


class Probe:
    """The stage in one ngspice run, one cycle a probe input for each group.

    With series set every comparator is a group of its own, and all sit on
    one X pair sampled at level (or at the median of the active probes),
    each behind the series sources that make up the rest of its input.
    """

    def __init__(self, folder, vdd, fs_msps, members=None, series=False, level=LEVEL):
        self.folder = folder
        self.vdd = vdd
        self.fs_msps = fs_msps
        self.series = series
        self.level = level
        if series and members is not None and members != groups(COMPARATORS):
            raise MeasureError("series probes make every comparator a group of its own")
        self.groups = groups(COMPARATORS if series else GROUPS) if members is None else members
        check_groups(self.groups)
        self.vcm = float(os.environ.get("SIGNOFF_VCM", "0.6"))
        _, self.start, self.cycle = timing(fs_msps)
        self.names = (["time", "v(strobe)", "v(vrefn)"] + [f"v(t{k})" for k in range(1, 16)] + ["v(vrefp)"]
                      + [f"v(p{k})" for k in range(1, 16)] + [f"v(n{k})" for k in range(1, 16)])
        self.simulator = None
        self.plot = None
        self.count = 0
        self.first = 0
        self.points = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.simulator:
            self.simulator.close()

    def split(self, values, active=None):
        """Inputs of the X pairs and the comparators' series offsets, None without series probes."""
        if not self.series:
            return values, None
        if self.level == "median":
            level = float(np.median([values[group] for group in active] if active else values))
        else:
            level = float(self.level)
        return [level], np.array(values) - level

    def run(self, values, active=None):
        """Sample each group's value in the next cycle; return the taps and every comparator's decision."""
        values = [float(value) for value in values]
        if len(values) != len(self.groups):
            raise MeasureError(f"{len(values)} probe inputs for {len(self.groups)} groups")
        inputs, offsets = self.split(values, active)
        stop = self.start + (self.count + 1) * self.cycle
        if self.simulator is None:
            text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], self.vdd, self.fs_msps,
                        float(os.environ.get("SIGNOFF_VREFP", "0.85")), float(os.environ.get("SIGNOFF_VREFN", "0.35")),
                        self.vcm, inputs, groups(1) if self.series else self.groups, offsets=offsets)
            with open(os.path.join(self.folder, "probe.sp"), "w") as handle:
                handle.write(text)
            self.simulator = Simulator("probe.sp", self.folder)
            self.simulator.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(self.names))
            end = self.start + (MAX_CYCLES + WARMUP_CYCLES + 1) * self.cycle
            self.simulator.command(f"stop when time = {stop:.9e}", f"tran 100p {end:.9e} 0 400p")
            self.plot = "".join(self.simulator.command("echo $curplot")).strip()
        else:
            # The inputs step as PH1 rises, where the clock edge breaks the
            # timestep anyway, and settle through the opening samplers.
            alters = []
            for group, value in enumerate(inputs):
                alters += [f"alter vinp{suffix(group)} dc = {self.vcm + value / 2:.9f}",
                           f"alter vinn{suffix(group)} dc = {self.vcm - value / 2:.9f}"]
            if offsets is not None:
                alters += offset_alters(offsets)
            self.simulator.command("delete all", f"stop when time = {stop:.9e}", *alters, "resume")
        self.count += 1
        return self._read(stop)

    def _read(self, stop):
        last = int(self.simulator.value("length(time)")) - 1
        copies = [f"let c{index} = {self.plot}.{name}[{self.first},{last}]" for index, name in enumerate(self.names)]
        self.simulator.command("setplot new", *copies,
                               "wrdata cycle.txt " + " ".join(f"c{index}" for index in range(len(self.names))),
                               f"setplot {self.plot}")
        self.first = last
        columns = read_cycle(os.path.join(self.folder, "cycle.txt"), len(self.names))
        time = columns[0]
        self.points = time.size - 1
        if abs(time[-1] - stop) > 1e-12:
            raise MeasureError(f"the cycle ended at {time[-1]:.6e} s, not at {stop:.6e} s")
        strobe = columns[1]
        decisions = [decision(time, strobe, columns[19 + k], columns[34 + k], self.vdd) for k in range(COMPARATORS)]
        quiet = waveform.crossings(time, strobe, self.vdd / 2, "rise")[0] - QUIET_LEAD
        taps = np.array([waveform.sample(time, columns[2 + k], quiet)[0] for k in range(COMPARATORS + 2)])
        return taps, decisions


def read_cycle(path, count):
    """Columns of one cycle as ngspice's wrdata wrote them, the scale twice first."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path} is not readable: {error}") from error
    if data.shape[1] != count + 1 or data.shape[0] < 3:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {count + 1} columns")
    return [data[:, index + 1] for index in range(count)]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(probe, log):
    """Confirm every threshold, the groups side by side.

    Each group searches its comparators one after another, and every cycle
    adds the group's input, with each member's decision, to the members'
    searches. A group that is done keeps its last input and is no longer
    read. With series probes every comparator is a group of its own, so all
    fifteen searches advance in every cycle. Returns the searches, the taps
    of every cycle and the count of undecided decisions read.
    """
    members = probe.groups
    check_groups(members)
    for _ in range(WARMUP_CYCLES):
        first_taps, _ = probe.run([0.0] * len(members))
    differences = tap_differences(first_taps)
    searches = [Threshold(k, differences[k - 1]) for k in range(1, COMPARATORS + 1)]
    queues = [search_order(group) for group in members]
    current = [None] * len(members)
    values = [0.0] * len(members)
    read = [0] * len(members)
    taps = []
    undecided = 0

    # Each group upwards from mid-ladder, then downwards, so that its input moves
    # little from one cycle to the next: the held X keeps about 3e-4 of the last
    # input step.
    while True:
        for group, queue in enumerate(queues):
            while current[group] is None or searches[current[group] - 1].confirmed():
                if not queue:
                    current[group] = None
                    break
                k = queue.pop(0)
                search = searches[k - 1]
                search.start = search.centre + expected_error(searches, k)
                current[group] = k
        active = [group for group in range(len(members)) if current[group] is not None]
        if not active:
            break
        if len(taps) >= MAX_CYCLES:
            raise MeasureError(f"the thresholds are not all confirmed after {MAX_CYCLES} probe cycles")

        # The prior is taken afresh each cycle, as other groups confirm
        # comparators like this one while its search runs.
        for group in active:
            values[group] = searches[current[group] - 1].next_input(prior_for(searches, current[group]))
        cycle_taps, decisions = probe.run(values, active)
        if len(decisions) != COMPARATORS:
            raise MeasureError(f"a cycle gave {len(decisions)} decisions, not {COMPARATORS}")
        taps.append(cycle_taps)
        for group in active:
            read[group] += 1
            for k in members[group]:
                sign, delay = decisions[k - 1]
                searches[k - 1].add(values[group], sign, delay, len(taps) - 1)
                undecided += sign == 0

        aims = " ".join(f"{current[group]:2d} {values[group] * 1e3:+10.4f}" if group in active else " -" + " " * 11
                        for group in range(len(members)))
        log.write(f"{len(taps):3d} {aims} {probe.points:4d} "
                  + " ".join(f"{sign:+d} {delay * 1e12:6.1f}" for sign, delay in decisions) + "\n")
        log.flush()

    for group, ks in enumerate(members):
        for k in ks:
            if len(searches[k - 1].inputs) != read[group]:
                raise MeasureError(f"comparator {k} has {len(searches[k - 1].inputs)} probes, "
                                   f"but its group was read in {read[group]} cycles")
    return searches, np.array(taps), undecided


def summary(searches, taps):
    """Threshold, tap difference and bracket width of every comparator.

    The tap difference is the mean over the two cycles whose probes confirm
    the threshold.
    """
    thresholds, differences, widths = [], [], []
    for search in searches:
        threshold, cycles = search.threshold()
        low, high = search.bracket()
        thresholds.append(threshold)
        differences.append(tap_differences(np.mean(taps[cycles], axis=0))[search.index - 1])
        widths.append(high - low)
    return np.array(thresholds), np.array(differences), np.array(widths)


def level_argument(text):
    """--level in millivolts, or median."""
    if text == "median":
        return text
    try:
        value = float(text) * 1e-3
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is neither millivolts nor median") from None
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a level")
    return value


def cpu_minutes():
    """User and system time of this process and its finished children (ngspice)."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator thresholds of the Basrel stage")
    parser.add_argument("--shared", dest="series", action="store_false", default=SERIES,
                        help="one probe input for all comparators of a group, searched one after another"
                             + ("" if SERIES else " (default)"))
    parser.add_argument("--series", dest="series", action="store_true",
                        help="every comparator behind its own series sources, all searched in every cycle"
                             + (" (default)" if SERIES else " (for comparison runs only)"))
    parser.add_argument("--groups", type=int, default=GROUPS,
                        help=f"with --shared, groups of comparators probed at once, each on its own X pair "
                             f"(default {GROUPS}; more are for comparison runs only)")
    parser.add_argument("--level", type=level_argument, default=LEVEL,
                        help="with series probes, the sampled input in mV, or median for the median of the "
                             f"active probes (default {LEVEL * 1e3 if LEVEL != 'median' else LEVEL})")
    args = parser.parse_args(argv)
    if args.series and args.groups != 1:
        parser.error("--groups needs --shared: series probes keep one X pair")
    vdd = stage.supply()
    fs_msps = float(os.environ.get("SIGNOFF_FS_MSPS", "20"))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    try:
        members = groups(COMPARATORS if args.series else args.groups)
        with Probe(folder, vdd, fs_msps, members, args.series, args.level) as probe, \
                open(os.path.join(folder, "probes.txt"), "w") as log:
            searches, taps, undecided = measure(probe, log)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    thresholds, differences, widths = summary(searches, taps)
    errors = threshold_errors(thresholds, differences)
    for search, threshold, difference, error, width in zip(searches, thresholds, differences, errors, widths):
        print(f"# comparator {search.index:2d}: threshold {threshold * 1e3:+9.3f} mV, taps {difference * 1e3:+9.3f} mV, "
              f"error {error * 1e3:+7.3f} mV, bracket {width * 1e3:.2f} mV, {len(search.targets)} probes")
    if not args.series:
        mode = f"shared input on {args.groups} X pair(s)"
    elif args.level == "median":
        mode = "series probes, X at the median of the active probes"
    else:
        mode = f"series probes, X at {args.level * 1e3:g} mV"
    print(f"# {mode}, {cpu_minutes():.2f} CPU minutes (bench and ngspice, user and system)")
    stage.report({"threshold_error_mv": worst_mv(errors), "resolution_mv": max(widths) * 1e3,
                  "probe_cycles": len(taps), "undecided": undecided})


if __name__ == "__main__":
    sys.exit(main())
