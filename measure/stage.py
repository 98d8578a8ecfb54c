# ==============================================================================
# stage.py  Conversions of the stage read from a transient run
# ==============================================================================
"""Turn a whole-stage transient into one record a conversion.

The sampled input is read where PH1E falls (the top plates open), the residue
20 ps before PH2 falls (where the back end samples it), and the code from the
CODE pins 1 ns after PH2 falls (they are registered on that edge). The ladder
span is the difference of its two ends at the residue instant, when no tap
current flows.
"""

import os
import sys

import numpy as np

from measure import raw, waveform

# The decks start the common-mode loop from its settled state (mdac_state.inc),
# so two warm-up conversions suffice.
WARMUP = 2
RESIDUE_LEAD = 20e-12
CODE_DELAY = 1e-9
TICKS = 16


class MeasureError(RuntimeError):
    pass


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set") from error


def sample_rate():
    """Sampling rate in MS/s, as the corner or the row sets it."""
    try:
        return float(os.environ.get("SIGNOFF_FS_MSPS", "20"))
    except ValueError as error:
        raise MeasureError("SIGNOFF_FS_MSPS is not a number") from error


def clock(fs_msps, tramp=0.0):
    """Tick, conversion time and the time of tick 0 of the first conversion.

    The bench clock rises at (k + 1/2) ticks after the supply ramp, and the
    controller leaves reset just before the third rising edge.
    """
    if not fs_msps > 0:
        raise MeasureError(f"{fs_msps} MS/s is not a sampling rate")
    tick = 1 / (TICKS * fs_msps * 1e6)
    return tick, TICKS * tick, tramp + 2.5 * tick


def tick_time(conversion, tick_number, fs_msps, tramp=0.0):
    """Time of a rising clock edge: tick tick_number of a conversion."""
    tick, conversion_time, zero = clock(fs_msps, tramp)
    return zero + conversion * conversion_time + tick_number * tick


def conversion_of(time, fs_msps, tramp=0.0):
    """Number of the conversion in progress at a time."""
    _, conversion_time, zero = clock(fs_msps, tramp)
    return int(np.floor((time - zero) / conversion_time))


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing: the simulation did not finish")
    return path


def conversions(data, vdd, skip=0):
    """One record a complete conversion: input, residue, code, span, cal pins."""
    time = raw.vector(data, "time")
    half = vdd / 2
    sampled = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1e)"), half, "fall")
    amplified = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph2)"), half, "fall")
    records = []
    for start in sampled:
        later = amplified[amplified > start]
        if later.size == 0 or later[0] + CODE_DELAY > time[-1]:
            break
        end = later[0]
        residue_at = end - RESIDUE_LEAD
        code = 0
        for bit in range(4):
            code |= int(waveform.logic(time, raw.vector(data, f"v(code{bit})"), end + CODE_DELAY, vdd)[0]) << bit
        record = {
            "start": start,
            "end": end,
            "input": _difference(data, time, "inp", "inn", start),
            "residue": _difference(data, time, "outp", "outn", residue_at),
            "span": _difference(data, time, "vrefp", "vrefn", residue_at),
            "code": code,
        }
        if "v(cal)" in data:
            record["cal"] = int(waveform.logic(time, data["v(cal)"], start, vdd)[0])
            level = 0
            for bit in range(3):
                level |= int(waveform.logic(time, raw.vector(data, f"v(cal_level{bit})"), start, vdd)[0]) << bit
            record["level"] = level
        records.append(record)
    if len(records) <= skip:
        raise MeasureError(f"only {len(records)} conversions found, {skip} are warm-up")
    return records[skip:]


def _difference(data, time, plus, minus, at):
    return float(waveform.sample(time, raw.vector(data, f"v({plus})"), at)[0]
                 - waveform.sample(time, raw.vector(data, f"v({minus})"), at)[0])


def dac_level(code, span):
    return (2 * np.asarray(code) - 15) * np.asarray(span) / 16


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
