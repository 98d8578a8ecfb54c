# ==============================================================================
# startup.py  Conversions until the residue holds after power-up
# ==============================================================================
import sys

import numpy as np

from measure import calibration, raw, stage

CONVERSIONS = 30
INPUT = 0.1

# the supply ramp of benches/startup.sp (its tramp)
RAMP_S = 100e-9

# 0.49 mV input-referred, times the stage gain of 8
TOLERANCE = 0.49e-3 * calibration.GAIN
FINAL = 5

# The settled residue is held to the uncalibrated stage: at most 7.5 mV of
# offset and about 1% of gain error, input-referred. At the nominal span a
# residue of 0 V lies inside this band, so a stage that never starts is caught
# by its code.
OFFSET_LIMIT = 7.5e-3
GAIN_ERROR = 0.01


def settle_cycles(residues, tolerance=TOLERANCE, final=FINAL):
    """Number of conversions before the residue stays within tolerance of its settled value.

    The settled value is the mean of the last `final` conversions, which must
    themselves agree within the tolerance, or the run is too short to judge.
    """
    residues = np.asarray(residues, dtype=float)
    if residues.size <= final:
        raise stage.MeasureError(f"{residues.size} conversions are too few")
    settled = residues[-final:].mean()
    if np.abs(residues[-final:] - settled).max() > tolerance:
        raise stage.MeasureError("the residue has not settled by the end of the run")
    outside = np.nonzero(np.abs(residues - settled) > tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def ideal_code(vin, span):
    """Code of an ideal stage: the number of thresholds, (k - 8) span / 8, below the input."""
    return int(np.clip(np.floor(8 * vin / span + 8), 0, 15))


def settled_state(records, final=FINAL):
    """Residue error against the input's ideal code and residue, in volts, and its tolerance."""
    last = records[-final:]
    vin = float(np.mean([record["input"] for record in last]))
    span = float(np.mean([record["span"] for record in last]))
    code = ideal_code(vin, span)
    wrong = [record["code"] for record in last if record["code"] != code]
    if wrong:
        raise stage.MeasureError(f"settled codes {wrong} for {vin * 1e3:.1f} mV in, code {code} expected")
    distance = vin - float(stage.dac_level(code, span))
    residue = float(np.mean([record["residue"] for record in last]))
    tolerance = calibration.GAIN * (OFFSET_LIMIT + GAIN_ERROR * abs(distance))
    return residue - calibration.GAIN * distance, tolerance


def figures(records, conversions=CONVERSIONS):
    if len(records) != conversions:
        raise stage.MeasureError(f"{len(records)} conversions, {conversions} expected")
    cycles = settle_cycles([record["residue"] for record in records])
    error, tolerance = settled_state(records)
    if abs(error) > tolerance:
        raise stage.MeasureError(f"settled residue is {error * 1e3:+.1f} mV off the input's, "
                                 f"more than {tolerance * 1e3:.1f} mV")
    return {"settle_cycles": cycles, "residue_error_mv": error * 1e3}


def measure(data, vdd, fs_msps):
    """Figures of the conversions from the first clock tick after the supply ramp.

    The drivers' outputs follow the supply as it rises, and an edge they make
    then is no conversion.
    """
    first = stage.tick_time(0, 0, fs_msps, RAMP_S)
    return figures([record for record in stage.conversions(data, vdd) if record["start"] > first])


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("startup.raw")), vdd, stage.sample_rate()))


if __name__ == "__main__":
    sys.exit(main())
