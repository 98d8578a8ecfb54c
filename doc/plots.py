#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots from a sign-off run
# ==============================================================================
"""Draw the datasheet's plots from the run folders of `signoff run`.

Reads build/signoff/basrel/spec, or the spec folder given as the argument, and
writes doc/*.png. The plots are committed; the run that made them is named in
the datasheet.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import calibration, raw, stage  # noqa: E402

RUNS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "basrel", "spec")
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def records(bench, folder, name, skip):
    path = os.path.join(RUNS, bench, folder, name)
    corner = folder.split("_sample")[0]
    return stage.conversions(raw.read(path), SUPPLY[corner], skip=skip)


def sine_residue():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, colour in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
        rows = records("sine", corner, "sine.raw", stage.WARMUP)
        inputs = np.array([row["input"] for row in rows]) * 1e3
        residues = np.array([row["residue"] for row in rows]) * 1e3
        axis.plot(inputs, residues, ".", color=colour, label=corner, markersize=4)
    axis.axhline(500, color="grey", linewidth=0.8)
    axis.axhline(-500, color="grey", linewidth=0.8)
    axis.set_xlabel("sampled input, differential (mV)")
    axis.set_ylabel("residue, differential (mV)")
    axis.set_title("Residue over the sine run\n(schematic with the extracted rdac)", fontsize=10)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "residue_sine.png"), dpi=110)


def static_error():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for folder in sorted(os.listdir(os.path.join(RUNS, "residue"))):
        if "fs_msps" in folder:
            continue
        rows = records("residue", folder, "residue.raw", stage.WARMUP)
        cal = [row for row in rows if row.get("cal")]
        dc = [row for row in rows if not row.get("cal")]
        span = float(np.mean([row["span"] for row in dc]))
        gain, offset = calibration.fit([row["level"] for row in cal], [row["code"] for row in cal],
                                       [row["residue"] for row in cal])
        inputs = np.array([row["input"] for row in dc])
        errors = calibration.errors(inputs, [row["code"] for row in dc],
                                    [row["residue"] for row in dc], gain, offset, span)
        axis.plot(inputs * 1e3, errors * 1e3, ".-", label=folder.replace("_sample_", " #"),
                  markersize=3, linewidth=0.6)
    axis.axhline(0.49, color="grey", linewidth=0.8)
    axis.axhline(-0.49, color="grey", linewidth=0.8)
    axis.set_xlabel("DC input, differential (mV)")
    axis.set_ylabel("error after calibration (mV)")
    axis.set_title("Static residue error, input-referred\n(schematic with the extracted rdac)", fontsize=10)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "static_error.png"), dpi=110)


def thresholds():
    pattern = re.compile(r"# comparator\s+(\d+):.*?, error\s+([+-][0-9.]+) mV")
    errors = []
    for folder in sorted(os.listdir(os.path.join(RUNS, "comparator"))):
        if not folder.startswith("tt_sample") or "fs_msps" in folder:
            continue
        with open(os.path.join(RUNS, "comparator", folder, "command.log")) as handle:
            errors += [float(match.group(2)) for match in pattern.finditer(handle.read())]
    if not errors:
        raise SystemExit("plots: no comparator samples at tt")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.hist(errors, bins=30, color="C0")
    axis.set_xlabel("threshold error (mV)")
    axis.set_ylabel("comparators")
    axis.set_title(f"Comparator threshold error, tt, {len(errors) // 15} mismatch samples\n(schematic with the extracted rdac)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "thresholds.png"), dpi=110)


def main():
    sine_residue()
    static_error()
    thresholds()


if __name__ == "__main__":
    main()
