# ==============================================================================
# test_stimulus.py  Tests of the stage bench schedules and sources
# ==============================================================================
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stimulus  # noqa: E402
from measure import settle, stage, startup  # noqa: E402

EXPRESSION = re.compile(r"^\{([-+0-9.e]+)([-+][0-9.e]+)\*span\}$")


def source_levels(lines, name, span):
    """Values of one pwl source, with span set."""
    start = lines.index(f"{name} {name[1:]}_src 0 pwl(")
    levels = []
    for line in lines[start + 1:]:
        if line == "+ )":
            return levels
        value = line.split()[-1]
        match = EXPRESSION.match(value)
        levels.append(float(match[1]) + float(match[2]) * span if match else float(value))
    raise AssertionError(f"{name} has no closing line")


def test_residue_inputs_sit_at_a_quarter_and_three_quarters_of_each_segment():
    rows = stimulus.residue_schedule()
    assert len(rows) == stage.WARMUP + 5 + 32
    dc = rows[stage.WARMUP + 5:]
    for span in (0.44, 0.455, 0.5):
        position = np.array([(row["vd"] + row["vd_span"] * span + span) / (span / 8) for row in dc])
        assert position == pytest.approx(np.arange(16).repeat(2) + np.tile([0.25, 0.75], 16))


def test_residue_sources_are_written_in_span():
    lines = stimulus.stepped_sources(stimulus.residue_schedule())
    assert ".param span = {ladder_span}" in lines
    for span in (0.44, 0.5):
        plus = source_levels(lines, "vinp", span)
        minus = source_levels(lines, "vinn", span)
        differential = np.unique(np.round(np.array(plus) - np.array(minus), 9))
        expected = [((segment + fraction) / 8 - 1) * span for segment in range(16) for fraction in (0.25, 0.75)]
        assert differential == pytest.approx(sorted(expected + [0.0]))
        assert np.array(plus) + np.array(minus) == pytest.approx(1.2)


def test_settle_schedule_warms_up_twice_then_runs_every_case():
    rows = stimulus.settle_schedule()
    assert rows[:2] == [dict(vd=0.0)] * 2 and settle.WARMUP == 2
    assert rows[2:] == settle.cases()
    assert rows[10:12] == [dict(vd=-0.26, vd_span=0.0, cal=1, level=7, code=0),
                           dict(vd=0.26, vd_span=0.0, cal=1, level=7, code=15)]
    lines = stimulus.stepped_sources(rows)
    # CAL_LEVEL 7 from conversion 10, set at tick 14 of conversion 9
    level = lines[lines.index("vcal_level2 cal_level2_src 0 pwl("):]
    assert level[1:4] == ["+ 0 0", "+ {tzero+9*tconv+14*tclk} 0", "+ {tzero+9*tconv+14*tclk+40p} {vdd}"]
    # the last case: code 15 with a residue of -0.45 V, X_p at 15/32 span - 28.125 mV
    assert source_levels(lines, "vinp", 0.5)[-1] == pytest.approx(0.6 + 0.5 * 15 / 32 - 0.028125)


def test_startup_holds_its_input():
    rows = stimulus.startup_schedule()
    assert rows == [dict(vd=0.1)] * 30
    assert (startup.INPUT, startup.CONVERSIONS) == (0.1, 30)


def test_settle_input_steps_inside_the_case_sample_phase():
    text = stimulus.BENCHES["settle"][0]()
    plus = text[text.index("vinp inp_src 0 pwl("):]
    # case 0 (conversion 2) takes its input half a tick after its own PH1 rises
    assert "+ {tzero+1*tconv+16.5*tclk+40p} {0.6005-0.4375*span}" in plus
    residue = stimulus.BENCHES["residue"][0]()
    assert any("*tconv+12*tclk}" in line for line in residue[residue.index("vinp inp_src 0 pwl("):])
