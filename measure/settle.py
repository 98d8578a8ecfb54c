# ==============================================================================
# settle.py  Node X against its tap, 6 ns after the select opens
# ==============================================================================
"""X settling error of each case of the settle run.

A case starts where the select opens: at the last of the 15 comparator
decisions after the strobe rises, or at the tick-9 timeout if that comes
first. From 6 ns later until the tap is read, X_p must stay near the settled
level of tap j and X_n near that of tap 15 - j (code j); the error of a side
is its largest distance over that window, so that ringing after the 6 ns
counts. The settled tap is read 0.5 ns before PH2 falls, when no current flows
in the tap switch, so that the droop of the tap itself counts as error.
"""

import sys

import numpy as np

from measure import raw, stage, waveform

# the MDAC starts from a set state, so two conversions are enough
WARMUP = 2
AFTER_START = 6e-9
TIMEOUT_TICK = 9

# The settled tap is read 0.5 ns before PH2 falls. Closer to the edge, the
# falling PH2 already moves the summing nodes and, through X, the tap (0.35 mV
# at 20 ps before the edge at tt).
TAP_LEAD = 0.5e-9

# DC inputs 1 mV either side of thresholds 1, 8 and 15
DC_THRESHOLDS = (1, 8, 15)
DC_MARGIN = 1e-3

# Forced codes as (CAL_LEVEL, CAL_CODE, differential input). Each moves both
# sides of X by at least 56 mV, one segment plus a comparator error. Levels 1
# and 3 come from the ladder at mid-ladder; level 7 samples the input, and
# +/-0.26 V holds the step for any span from 0.44 to 0.5 V. These residues lie
# far outside the back end's range, so the OTA's output saturates.
FORCED = (
    (1, 9,   0.0),
    (3, 5,   0.0),
    (7, 0,  -0.26),
    (7, 15,  0.26),
)

# Forced codes on a sampled input that leave the residue at +/-0.45 V, the
# largest steps with the OTA in its linear range: (CAL_CODE, residue). The input
# is the code's DAC level plus residue / 8, at mid-ladder and at both ends.
IN_RANGE = (
    (7,   0.45),
    (8,  -0.45),
    (0,   0.45),
    (15, -0.45),
)


def cases():
    """Each case: input in volts plus a multiple of the span, and the calibration pins."""
    found = []
    for threshold in DC_THRESHOLDS:
        for side in (1, -1):
            found.append(dict(vd=side * DC_MARGIN, vd_span=(threshold - 8) / 8))
    for level, code, vd in FORCED:
        found.append(dict(vd=vd, vd_span=0.0, cal=1, level=level, code=code))
    for code, residue in IN_RANGE:
        found.append(dict(vd=residue / 8, vd_span=(2 * code - 15) / 16, cal=1, level=7, code=code))
    return found


def tap_name(index):
    return {0: "v(vrefn)", 16: "v(vrefp)"}.get(index, f"v(xdut.xana.t{index})")


def decision(data, time, vdd, strobe_rise, end):
    """Time at which the slowest comparator has decided, between a strobe edge and the end of PH2."""
    latest = strobe_rise
    for k in range(1, 16):
        first = []
        for rail in ("p", "n"):
            edges = waveform.crossings(time, raw.vector(data, f"v(xdut.{rail}{k})"), vdd / 2, "rise")
            edges = edges[(edges > strobe_rise) & (edges < end)]
            if edges.size:
                first.append(edges[0])
        if not first:
            raise stage.MeasureError(f"comparator {k} did not decide after the strobe at {strobe_rise:.4e} s")
        latest = max(latest, min(first))
    return latest


def case_start(data, time, vdd, record, strobes, number, fs_msps):
    """Earlier of the last decision and the timeout, in conversion number."""
    conversion = stage.conversion_of(record["start"], fs_msps)
    if conversion != number:
        raise stage.MeasureError(f"conversion {conversion} found where {number} was expected")
    rise = strobes[(strobes > record["start"]) & (strobes < record["end"])]
    if rise.size != 1:
        raise stage.MeasureError(f"{rise.size} strobe edges in conversion {number}")
    timeout = stage.tick_time(conversion, TIMEOUT_TICK, fs_msps)
    return min(decision(data, time, vdd, rise[0], record["end"]), timeout)


def errors(data, vdd, records, fs_msps, first=WARMUP):
    """X_p and X_n minus their settled taps, one row a record, in volts.

    Record i is conversion first + i of the run.
    """
    time = raw.vector(data, "time")
    strobes = waveform.crossings(time, raw.vector(data, "v(xdut.xana.strobe)"), vdd / 2, "rise")
    result = []
    for number, record in enumerate(records, start=first):
        at = case_start(data, time, vdd, record, strobes, number, fs_msps) + AFTER_START
        settled = record["end"] - TAP_LEAD
        if at > settled:
            raise stage.MeasureError(f"the settle instant of conversion {number} lies past PH2")
        code = record["code"]
        window = np.concatenate([[at], time[(time > at) & (time < settled)], [settled]])
        pair = []
        for node, tap in (("v(xdut.xana.xp)", code), ("v(xdut.xana.xn)", 15 - code)):
            distance = waveform.sample(time, raw.vector(data, node), window)
            distance = distance - waveform.sample(time, raw.vector(data, tap_name(tap)), settled)[0]
            pair.append(float(distance[np.argmax(np.abs(distance))]))
        result.append(pair)
    return np.array(result)


def figures(data, vdd, records, fs_msps):
    expected = cases()
    if len(records) != len(expected):
        raise stage.MeasureError(f"{len(records)} cases, {len(expected)} expected")
    for index, (record, case) in enumerate(zip(records, expected)):
        if case.get("cal") and record["code"] != case["code"]:
            raise stage.MeasureError(f"case {index} gave code {record['code']}, not its forced code {case['code']}")
    found = errors(data, vdd, records, fs_msps)
    for index, (record, (error_p, error_n)) in enumerate(zip(records, found)):
        print(f"# case {index}: code {record['code']:2d}, X_p {error_p * 1e3:+.3f} mV, X_n {error_n * 1e3:+.3f} mV")
    return {"x_error_mv": float(np.abs(found).max()) * 1e3}


def measure(data, vdd, fs_msps):
    return figures(data, vdd, stage.conversions(data, vdd, skip=WARMUP), fs_msps)


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("settle.raw")), vdd, stage.sample_rate()))


if __name__ == "__main__":
    sys.exit(main())
