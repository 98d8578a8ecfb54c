# ==============================================================================
# sine.py  Code distance and residue range of the sine run
# ==============================================================================
import sys

import numpy as np

from measure import raw, stage, waveform

CONVERSIONS = 100

# the NMOS gate line of the hold switches, and comparator 8's held copy of X,
# which stands for all fifteen
HOLD_LINE = "v(xdut.xana.xadc.hg)"
HELD_P = "v(xdut.xana.xadc.xcmp8.inp)"
HELD_N = "v(xdut.xana.xadc.xcmp8.inn)"


def figures(records, aperture, lag, gaps):
    """Figures of the sine run.

    The held lag counts only conversions within half a threshold step of
    comparator 8's threshold, where that comparator is the one that decides; there
    its held references and its held X sit at the same level and take the same
    switch charge, while further out the copy of X carries switch charge that
    its own references match and no threshold sees.
    """
    inputs = np.array([record["input"] for record in records])
    codes = np.array([record["code"] for record in records])
    spans = np.array([record["span"] for record in records])
    residues = np.array([record["residue"] for record in records])
    distance = np.abs(inputs - stage.dac_level(codes, spans))
    near = np.abs(inputs) < spans / 16
    if not near.any():
        raise stage.MeasureError("no conversion lies within half a threshold step of comparator 8's threshold")
    return {
        "code_distance_mv": float(distance.max()) * 1e3,
        "residue_peak_mv": float(np.abs(residues).max()) * 1e3,
        "aperture_ps": float(aperture.max()) * 1e12,
        "held_lag_mv": float(np.abs(np.asarray(lag)[near]).max()) * 1e3,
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


def held_lags(data, vdd, records):
    """Differential held copy of X where the hold line falls minus differential X where PH1E falls."""
    time = raw.vector(data, "time")
    joined = waveform.crossings(time, raw.vector(data, HOLD_LINE), vdd / 2, "fall")
    held = raw.vector(data, HELD_P) - raw.vector(data, HELD_N)
    x = raw.vector(data, "v(xdut.xana.xp)") - raw.vector(data, "v(xdut.xana.xn)")
    lags = []
    for record in records:
        inside = joined[(joined > record["start"]) & (joined < record["end"])]
        if inside.size != 1:
            raise stage.MeasureError(f"{inside.size} hold line falls in the conversion at {record['start']:.4e} s")
        lags.append(waveform.sample(time, held, inside[0])[0] - waveform.sample(time, x, record["start"])[0])
    return np.array(lags)


def measure(data, vdd, conversions=CONVERSIONS, warmup=stage.WARMUP):
    records = stage.conversions(data, vdd, skip=warmup)
    if len(records) != conversions:
        raise stage.MeasureError(f"{len(records)} conversions, {conversions} expected")
    return figures(records, apertures(data, vdd), held_lags(data, vdd, records), phase_gaps(data, vdd, records))


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("sine.raw")), vdd))


if __name__ == "__main__":
    sys.exit(main())
