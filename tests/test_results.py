# ==============================================================================
# test_results.py  Tests of the results tables
# ==============================================================================
import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "results")
SPEC = os.path.join(CASE, "spec")
ROWS = [
    dict(name="residue_error", figure="residue.error_mv", max=0.49, unit="mV", samples=3,
         corners=["tt", "ss_cold", "ff_hot"]),
    dict(name="x_settle", figure="settle.x_error_mv", max=0.25, unit="mV"),
    dict(name="ota_phase_margin", figure="stability.dm_phase_margin_deg", min=60, unit="deg"),
    dict(name="sndr", figure="sndr.sndr_db", min=56, unit="dB"),
    dict(name="logic_reset", figure="logic.unknown_outputs", max=0, unit="outputs", corners=["tt"]),
    dict(name="sfdr", figure="sndr.sfdr_db", min=70, unit="dB", stretch=True),
    dict(name="power_30msps", figure="power.total_mw", max=4.5, unit="mW", corners=["tt"], stretch=True),
]


def case_lines(spec=SPEC, rows=ROWS):
    values, netlists = results.read_values(spec)
    return {line[0]: line[1:] for line in results.table(values, netlists, results.read_report(spec), rows)}


def copied_case(tmp_path, change):
    """The case in tmp_path, with change applied to its report."""
    os.makedirs(tmp_path / "spec")
    shutil.copy(os.path.join(SPEC, "values.csv"), tmp_path / "spec")
    with open(os.path.join(CASE, "report.json")) as handle:
        report = json.load(handle)
    change(report)
    with open(tmp_path / "report.json", "w") as handle:
        json.dump(report, handle)
    return str(tmp_path / "spec")


def test_each_row_takes_its_status_and_worst_condition_from_signoff():
    lines = case_lines()
    assert lines["residue_error"] == ("at most 0.49 mV", "0.35", "0.41", "0.27", "met", "ss_cold sample 1",
                                      "schematic, 3 samples")
    assert lines["x_settle"][1:6] == ("4.926", "5.85", "4.754", "pending, missed", "ss_cold")
    assert lines["ota_phase_margin"][1:6] == ("69.3", "58", "68.4", "missed", "ss_cold")
    assert lines["sndr"] == ("at least 56 dB", "no figure", "no figure", "no figure", "pending, no figure", "",
                             "none")
    assert lines["logic_reset"] == ("at most 0 outputs", "0", "n/a", "n/a", "met", "tt",
                                    "Icarus, RTL and gate netlist")
    assert lines["sfdr"][4:6] == ("stretch, no figure", "")
    assert lines["power_30msps"][1:6] == ("2.031", "n/a", "n/a", "stretch, met", "tt fs_msps=30")


def test_status_is_signoffs_word_not_a_new_judgement(tmp_path):
    def fail_residue(report):
        report["checks"]["spec"]["items"][0]["status"] = "fail"
    assert case_lines(copied_case(tmp_path, fail_residue))["residue_error"][4] == "missed"


def test_tables_carry_every_column():
    lines = [(name, *cells) for name, cells in case_lines().items()]
    text = results.markdown(lines, "run R")
    assert "| Row | Limit | tt | ss_cold | ff_hot | Status | Worst at | Source |" in text
    assert "| x_settle | at most 0.25 mV | 4.926 | 5.85 | 4.754 | pending, missed | ss_cold | schematic |" in text
    grid = results.grid(results.HEADER, lines)
    assert grid[0] == grid[2] == grid[-1]
    assert grid[1].split() == ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Status", "Worst", "at", "Source"]
    assert any(line.startswith("sndr ") and ".." in line for line in grid)


def test_worst_in_either_order():
    maximum, minimum = {"max": 1}, {"min": 1}
    for values in ([0.3, 0.7, 0.5], [0.7, 0.5, 0.3]):
        assert results.worst(values, maximum) == 0.7
        assert results.worst(values, minimum) == 0.3


def test_missing_values_or_report_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_values(str(tmp_path))
    with pytest.raises(FileNotFoundError):
        results.read_report(str(tmp_path / "spec"))


def test_report_without_a_row_or_with_garbled_text_fails(tmp_path):
    def no_spec(report):
        del report["checks"]["spec"]

    def no_residue_row(report):
        del report["checks"]["spec"]["items"][0]

    def garbled(report):
        report["checks"]["spec"]["items"][0]["text"] = "about 0.4 mV"

    def other_run(report):
        report["checks"]["spec"]["items"][0]["text"] = "0.44 mV (at most 0.49) at tt sample 3"

    for number, change in enumerate((no_spec, no_residue_row, garbled, other_run)):
        with pytest.raises(results.ReportError):
            case_lines(copied_case(tmp_path / str(number), change))


def test_garbled_value_fails(tmp_path):
    shutil.copy(os.path.join(SPEC, "values.csv"), tmp_path)
    with open(tmp_path / "values.csv", "a") as handle:
        handle.write("power,tt,about two,mW,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(str(tmp_path))
