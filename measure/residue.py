# ==============================================================================
# residue.py  Static residue error after calibration
# ==============================================================================
import sys

import numpy as np

from measure import calibration, raw, stage

CALIBRATIONS = 5
INPUTS = 32
PER_SEGMENT = 2


def segment_counts(inputs, span):
    """Inputs in each of the 16 segments of the differential range, -span to +span."""
    position = np.floor((np.asarray(inputs, dtype=float) + span) / (2 * span / calibration.SEGMENTS))
    return np.array([np.count_nonzero(position == segment) for segment in range(calibration.SEGMENTS)])


def figures(records):
    if any("cal" not in record for record in records):
        raise stage.MeasureError("the run saved no v(cal), so calibration conversions cannot be told apart")
    cal = [record for record in records if record["cal"]]
    dc = [record for record in records if not record["cal"]]
    if len(cal) != CALIBRATIONS or len(dc) != INPUTS:
        raise stage.MeasureError(f"{len(cal)} calibration and {len(dc)} DC conversions, "
                                 f"{CALIBRATIONS} and {INPUTS} expected")
    span = float(np.mean([record["span"] for record in dc]))
    inputs = [record["input"] for record in dc]
    counts = segment_counts(inputs, span)
    if counts.min() < PER_SEGMENT:
        sparse = ", ".join(str(segment) for segment in np.flatnonzero(counts < PER_SEGMENT))
        raise stage.MeasureError(f"segments {sparse} of the {span * 1e3:.1f} mV span hold fewer than "
                                 f"{PER_SEGMENT} inputs")
    result = calibration.summary(
        inputs, [record["code"] for record in dc],
        [record["residue"] for record in dc], [record["level"] for record in cal],
        [record["code"] for record in cal], [record["residue"] for record in cal], span)
    return {
        "error_mv": result["error_mv"],
        "offset_mv": abs(result["offset_mv"]),
        "offset_signed_mv": result["offset_mv"],
        "gain_error_pct": result["gain_error_pct"],
        "mdac_gain": result["mdac_gain"],
        "span_mv": span * 1e3,
    }


def measure(data, vdd):
    return figures(stage.conversions(data, vdd, skip=stage.WARMUP))


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("residue.raw")), vdd))


if __name__ == "__main__":
    sys.exit(main())
