#!/usr/bin/env python3
# ==============================================================================
# results.py  Results tables from a sign-off run
# ==============================================================================
"""Write the results tables of the README and the datasheet from a sign-off run.

    python3 doc/results.py SPEC_FOLDER "RUN NAME"

SPEC_FOLDER is build/signoff/basrel/spec of a whole `signoff run`. The values
come from its values.csv, and each row's status and worst condition from the
run's report.json beside it, so that signoff alone judges the rows. The tables
go to doc/results.rst (included by the datasheet) and between the RESULTS
markers of README.md; both say that this script wrote them and name the run.
"""

import csv
import json
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- RESULTS: written by doc/results.py -->"
END = "<!-- /RESULTS -->"
CPU_BEGIN = "<!-- CPU: written by doc/results.py -->"
CPU_END = "<!-- /CPU -->"
HEADER = ("Row", "Limit", *CORNERS, "Status", "Worst at", "Source")


class ReportError(ValueError):
    pass


def rows():
    """Every [[spec]] row of the limits and the configuration, in order."""
    found = []
    for name in ("basrel.limits.toml", "basrel.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def worst(values, row):
    return min(values) if "min" in row and "max" not in row else max(values)


def limit(row):
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def read_values(spec_folder):
    """Values of each row at each corner, and the netlists they came from."""
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(os.path.join(spec_folder, "values.csv")) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    return values, netlists


# ------------------------------------------------------------------------------
# Verdicts of signoff
# ------------------------------------------------------------------------------

# "0.2802 mV (at most 0.49) at ff_hot sample 2; 9 values from ..."
MEASURED = re.compile(r"^(?P<value>[-+0-9.eE]+|nan|inf)(?: \S+)? \(at (?:least|most) [^)]*\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>met|missed|measured|not measured)"
                     r"(?: on the schematic)?: (?P<text>.*)$")


def _measured(text):
    match = MEASURED.match(text)
    return (float(match["value"]), match["where"].strip()) if match else (None, "")


def read_report(spec_folder):
    """Status of each row, as signoff judged it in the run that wrote spec_folder.

    Returns {row: (status, worst value or None, where)}; status is met,
    missed or no figure, with pending or stretch in front where they apply.
    """
    path = os.path.join(os.path.dirname(os.path.abspath(spec_folder)), "report.json")
    with open(path) as handle:
        report = json.load(handle)
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path} holds no spec check") from error
    found = {}
    for item in items:
        value, where = _measured(item["text"])
        if item["status"] == "pass":
            if value is None:
                raise ReportError(f"{path}: row {item['name']} passed with no value: {item['text']!r}")
            status = "met"
        elif value is None:
            status = "no figure"
        else:
            status = "missed"
        if "pending" in item:
            status = "pending, " + status
        found[item["name"]] = (status, value, where)
    for note in notes:
        match = STRETCH.match(note)
        if not match:
            continue
        status = {"not measured": "no figure", "measured": "met"}.get(match["status"], match["status"])
        value, where = _measured(match["text"])
        if match["status"] != "not measured" and value is None:
            raise ReportError(f"{path}: stretch row {match['name']} has no value: {match['text']!r}")
        found[match["name"]] = ("stretch, " + status, value, where)
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(values, netlists, verdicts, chosen=None):
    lines = []
    for row in rows() if chosen is None else chosen:
        name = row["name"]
        if name not in verdicts:
            raise ReportError(f"report.json says nothing of row {name}")
        status, reported, where = verdicts[name]
        # a mismatch row names its corners, or runs at the typical corner alone
        applies = row.get("corners", ("tt",) if "samples" in row else CORNERS)
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner) if name in values else None
            if corner not in applies:
                cells.append("n/a")
            elif found:
                cells.append(f"{worst(found, row):.4g}")
            else:
                cells.append("no figure")
        measured = [value for corner in applies for value in values[name].get(corner, [])] if name in values else []
        if reported is not None and not (measured and math.isclose(worst(measured, row), reported, rel_tol=1e-6)):
            raise ReportError(f"row {name}: report.json gives {reported:.5g}, values.csv "
                              f"{worst(measured, row) if measured else 'nothing'}; are they from one run?")
        source = ", ".join(sorted(netlists[name])) or "none"
        if row["figure"].startswith("logic."):
            source = "Icarus, RTL and gate netlist" if measured else "none"
        if "samples" in row:
            source += f", {row['samples']} samples"
        lines.append((name, f"{limit(row)} {row.get('unit', '')}".strip(), *cells, status, where, source))
    return lines


# figures printed beside the rows: bench, figure, description
SIDE = (
    ("residue", "offset_mv", "stage offset before calibration, input-referred (mV)"),
    ("residue", "gain_error_pct", "span against 0.5 V (%)"),
    ("residue", "span_mv", "measured ladder span (mV)"),
    ("residue", "mdac_gain", "fitted MDAC gain"),
    ("sine", "aperture_ps", "top-plate gate lead on the sampler gate (ps)"),
    ("sine", "bus_lag_mv", "bus at PH1H's fall against X at PH1E's fall (mV)"),
    ("startup", "residue_error_mv", "settled residue against the ideal stage's (mV)"),
    ("power", "supply_mw", "VDD power (mW)"),
    ("power", "ladder_mw", "ladder current times VDD (mW)"),
    ("comparator", "resolution_mv", "final bisection bracket (mV)"),
    ("comparator", "undecided", "undecided comparator reads"),
    ("comparator", "gear_runs", "runs repeated with Gear's method"),
)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def read_side(spec_folder):
    """Values of each SIDE figure at each corner, and the corners each bench ran, from the binding runs."""
    found = defaultdict(lambda: defaultdict(list))
    ran = defaultdict(set)
    for bench in sorted({bench for bench, _, _ in SIDE}):
        folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            if "fs_msps" in run:
                continue
            corner = run.split("_sample")[0]
            ran[bench].add(corner)
            for log in ("post.log", "command.log"):
                path = os.path.join(folder, run, log)
                if not os.path.exists(path):
                    continue
                with open(path) as handle:
                    for line in handle:
                        match = FIGURE.match(line.strip())
                        if match:
                            found[(bench, match.group(1))][corner].append(float(match.group(2)))
    return found, ran


def side_figures(found, ran):
    """Range of each SIDE figure at each corner."""
    lines = []
    for bench, figure, about in SIDE:
        cells = []
        for corner in CORNERS:
            values = found[(bench, figure)].get(corner)
            if corner not in ran[bench]:
                cells.append("not run")
            elif not values:
                cells.append("no figure")
            elif f"{min(values):.4g}" == f"{max(values):.4g}":
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g}")
        lines.append((f"{bench}.{figure}", about, *cells))
    return lines


REDUNDANCY_MV = 31.25
SLOPE_MV_PER_PS = 0.027     # -1 dBFS at 9.7 MHz, largest slope
NOISE_MV = 1.0              # comparator noise, 3 sigma, estimate of the plan


def budget(values, found):
    """Redundancy used at each corner by the measured errors."""
    comparator = {"tt": values["comparator_threshold"].get("tt"),
                  "ss_cold": values["comparator_threshold_corners"].get("ss_cold"),
                  "ff_hot": values["comparator_threshold_corners"].get("ff_hot")}
    offset = {corner: values["stage_offset"].get(corner) for corner in CORNERS}
    aperture = found[("sine", "aperture_ps")]
    lines = []
    used = {corner: 0.0 for corner in CORNERS}
    for label, source in (("Comparator offset and kickback, worst sample", comparator),
                          ("OTA offset and charge injection, worst sample", offset)):
        cells = []
        for corner in CORNERS:
            if source[corner]:
                cells.append(f"{max(source[corner]):.2f}")
                used[corner] += max(source[corner])
            else:
                cells.append("no figure")
                used[corner] = float("nan")
        lines.append((label, *cells))
    cells = []
    for corner in CORNERS:
        if aperture.get(corner):
            error = max(aperture[corner]) * SLOPE_MV_PER_PS
            cells.append(f"{error:.2f}")
            used[corner] += error
        else:
            cells.append("no figure")
            used[corner] = float("nan")
    lines.append(("Aperture at the largest input slope", *cells))
    lines.append(("Comparator noise, 3 sigma (estimate, not simulated)", *[f"{NOISE_MV:.2f}"] * 3))
    spare = [REDUNDANCY_MV - used[corner] - NOISE_MV for corner in CORNERS]
    lines.append(("Spare of 31.25 mV", *["no figure" if value != value else f"{value:.2f}" for value in spare]))
    return lines


def grid(header, lines):
    widths = [max(len(str(line[i])) for line in [header, *lines]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(f"{str(cell) or '..':<{width}}" for cell, width in zip(line, widths)).rstrip())
    return text + [rule]


def rst(lines, side, spent, run):
    text = [f".. Written by doc/results.py from {run}.", "",
            f"The rows below are the worst value at each corner, from {run}, with the status that signoff "
            "gave each.", ""]
    text += grid(HEADER, lines)
    text += ["", "The same runs print these figures beside the rows, as ranges over the mismatch samples.", ""]
    text += grid(("Figure", "Meaning", *CORNERS), side)
    text += ["", "The redundancy of 31.25 mV, input-referred, is used at each corner as follows (mV).", ""]
    text += grid(("Error", *CORNERS), spent)
    return "\n".join(text) + "\n"


def markdown(lines, run):
    text = [BEGIN, f"Worst value of each row at each corner, from {run}, with the status that signoff gave each, "
            "written by `doc/results.py`.", "",
            "| " + " | ".join(HEADER) + " |", "|---" * len(HEADER) + "|"]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text + [END])


def elapsed(spec_folder):
    """Runs, median and longest elapsed minutes, and total of each bench.

    A run's time is from the first to the last file written in its folder,
    leaving out hidden files, which signoff writes ahead of the run.
    """
    lines = []
    for bench in sorted(os.listdir(spec_folder)):
        folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(folder):
            continue
        minutes = []
        for run in os.listdir(folder):
            stamps = [entry.stat(follow_symlinks=False).st_mtime for entry in os.scandir(os.path.join(folder, run))
                      if entry.is_file(follow_symlinks=False) and not entry.name.startswith(".")]
            if stamps:
                minutes.append((max(stamps) - min(stamps)) / 60)
        if minutes:
            minutes.sort()
            lines.append((bench, len(minutes), f"{minutes[len(minutes) // 2]:.1f}", f"{minutes[-1]:.1f}",
                          f"{sum(minutes):.0f}"))
    return lines


def replace_block(text, begin, end, block):
    if begin not in text or end not in text:
        raise SystemExit(f"results: README.md has no {begin} marker")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + block + tail


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec_folder, run = sys.argv[1], sys.argv[2]
    values, netlists = read_values(spec_folder)
    lines = table(values, netlists, read_report(spec_folder))
    found, ran = read_side(spec_folder)
    with open(os.path.join(ROOT, "doc", "results.rst"), "w") as handle:
        handle.write(rst(lines, side_figures(found, ran), budget(values, found), run))
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        text = handle.read()
    text = replace_block(text, BEGIN, END, markdown(lines, run))
    cpu = [CPU_BEGIN, f"Elapsed minutes of each run in {run}, written by `doc/results.py`.", "",
           "| Bench | Runs | Median | Longest | Sum |", "|---|---|---|---|---|"]
    cpu += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in elapsed(spec_folder)]
    text = replace_block(text, CPU_BEGIN, CPU_END, "\n".join(cpu + [CPU_END]))
    with open(readme, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
