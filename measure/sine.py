# ==============================================================================
# sine.py  Code distance and residue range of the sine run
# ==============================================================================
import sys

import numpy as np

from measure import raw, stage, waveform

CONVERSIONS = 100

# the NMOS gate line of the hold switches
HOLD_LINE = "v(xdut.xana.xadc.hg)"
COMPARATORS = 15


def held(k, node):
    """A held node of comparator k: inp, inn, refp_local or refn_local."""
    return f"v(xdut.xana.xadc.xcmp{k}.{node})"


def tap(k):
    return f"v(xdut.xana.t{k})"


def figures(records, aperture, held, gaps):
    """Figures of the sine run; held holds each conversion's held error (held_errors)."""
    inputs = np.array([record["input"] for record in records])
    codes = np.array([record["code"] for record in records])
    spans = np.array([record["span"] for record in records])
    residues = np.array([record["residue"] for record in records])
    distance = np.abs(inputs - stage.dac_level(codes, spans))
    return {
        "code_distance_mv": float(distance.max()) * 1e3,
        "residue_peak_mv": float(np.abs(residues).max()) * 1e3,
        "aperture_ps": float(aperture.max()) * 1e12,
        "held_error_mv": float(np.abs(held).max()) * 1e3,
        "hold_lead_ps": float(np.min(gaps[:, 0])) * 1e12,
        "phase_gap_ps": float(np.min(gaps[:, 1:])) * 1e12,
    }


def apertures(data, vdd):
    """Time from the top-plate reset gate to the sampler gate turning off, each conversion.

    Both are the rising edges of the active-low drivers, at half the supply.
    """
    time = raw.vector(data, "time")
    top = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1e_b)"), vdd / 2, "rise")
    sampler = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1s_b)"), vdd / 2, "rise")
    gaps = []
    for edge in top:
        later = sampler[sampler >= edge - 1e-9]
        if later.size:
            gaps.append(later[0] - edge)
    if not gaps:
        raise stage.MeasureError("no sampler edge follows a top-plate edge")
    return np.array(gaps)


def phase_gaps(data, vdd, records):
    """Gaps between the edges that end the sample phase, one row a record, in seconds.

    The top plates open as PH1E_B rises, the hold switches as their NMOS gate
    line falls, the samplers as PH1S_B rises, and the amplifier and the
    comparators start as PH2 and STROBE rise, all at half the supply. The
    columns are hold after PH1E, PH1S after hold, and the earlier of PH2 and
    STROBE after PH1S; a gap is negative where two edges come out of order.
    """
    time = raw.vector(data, "time")
    names = ("PH1E", "hold", "PH1S", "PH2", "STROBE")
    edges = [waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1e_b)"), vdd / 2, "rise"),
             waveform.crossings(time, raw.vector(data, HOLD_LINE), vdd / 2, "fall"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1s_b)"), vdd / 2, "rise"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph2)"), vdd / 2, "rise"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.strobe)"), vdd / 2, "rise")]
    gaps = []
    for record in records:
        # each edge between the previous PH2 and this conversion's PH2 fall
        window = (record["start"] - 2e-9, record["end"])
        found = []
        for name, times in zip(names, edges):
            inside = times[(times > window[0]) & (times < window[1])]
            if inside.size != 1:
                raise stage.MeasureError(f"{inside.size} {name} edges in the conversion at {record['start']:.4e} s")
            found.append(inside[0])
        top, hold, sampler, amplifier, strobe = found
        gaps.append([hold - top, sampler - hold, min(amplifier, strobe) - sampler])
    return np.array(gaps)


def held_errors(data, vdd, records):
    """Error of the deciding comparator's held inputs against the charge on Cs, one a record.

    The deciding comparator k is the one whose threshold, tap k - tap 16-k where
    PH1E falls, lies nearest the sampled input. Where the hold line falls it
    sees (held X_p - held X_n) - (held tap k - held tap 16-k); where PH1E falls,
    when Cs took its charge, it should see (X_p - X_n) - (tap k - tap 16-k).
    The error is the first minus the second, so switch charge that its held
    references match cancels, and the copies' lag and any uneven charge remain.
    """
    time = raw.vector(data, "time")
    joined = waveform.crossings(time, raw.vector(data, HOLD_LINE), vdd / 2, "fall")
    x = raw.vector(data, "v(xdut.xana.xp)") - raw.vector(data, "v(xdut.xana.xn)")
    taps = np.array([raw.vector(data, tap(k)) for k in range(1, COMPARATORS + 1)])
    errors = []
    for record in records:
        inside = joined[(joined > record["start"]) & (joined < record["end"])]
        if inside.size != 1:
            raise stage.MeasureError(f"{inside.size} hold line falls in the conversion at {record['start']:.4e} s")
        levels = np.array([waveform.sample(time, row, record["start"])[0] for row in taps])
        thresholds = levels - levels[::-1]
        sampled = waveform.sample(time, x, record["start"])[0]
        k = int(np.argmin(np.abs(sampled - thresholds))) + 1
        seen = [waveform.sample(time, raw.vector(data, held(k, node)), inside[0])[0]
                for node in ("inp", "inn", "refp_local", "refn_local")]
        errors.append((seen[0] - seen[1]) - (seen[2] - seen[3]) - (sampled - thresholds[k - 1]))
    return np.array(errors)


def measure(data, vdd, conversions=CONVERSIONS, warmup=stage.WARMUP):
    records = stage.conversions(data, vdd, skip=warmup)
    if len(records) != conversions:
        raise stage.MeasureError(f"{len(records)} conversions, {conversions} expected")
    return figures(records, apertures(data, vdd), held_errors(data, vdd, records), phase_gaps(data, vdd, records))


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("sine.raw")), vdd))


if __name__ == "__main__":
    sys.exit(main())
