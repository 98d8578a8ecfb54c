# ==============================================================================
# sine.py  Code distance and residue range of the sine run
# ==============================================================================
import sys

import numpy as np

from measure import raw, stage, waveform

CONVERSIONS = 100


def figures(records, aperture, lag, gaps):
    inputs = np.array([record["input"] for record in records])
    codes = np.array([record["code"] for record in records])
    spans = np.array([record["span"] for record in records])
    residues = np.array([record["residue"] for record in records])
    distance = np.abs(inputs - stage.dac_level(codes, spans))
    return {
        "code_distance_mv": float(distance.max()) * 1e3,
        "residue_peak_mv": float(np.abs(residues).max()) * 1e3,
        "aperture_ps": float(aperture.max()) * 1e12,
        "held_lag_mv": float(np.abs(lag).max()) * 1e3,
        "phase_gap_ps": float(np.min(gaps)) * 1e12,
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
    """Smallest gap in the order PH1E, PH1S, PH1H, STROBE in each record, in seconds.

    The top plates open as PH1E_B rises, the samplers as PH1S_B rises, the
    hold switches as PH1H falls, and the comparators fire as STROBE rises, all
    at half the supply. A gap is negative where two edges come out of order.
    """
    time = raw.vector(data, "time")
    edges = [waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1e_b)"), vdd / 2, "rise"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1s_b)"), vdd / 2, "rise"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1h)"), vdd / 2, "fall"),
             waveform.crossings(time, raw.vector(data, "v(xdut.xana.strobe)"), vdd / 2, "rise")]
    gaps = []
    for record in records:
        # each edge between the previous PH2 and this conversion's PH2 fall
        window = (record["start"] - 2e-9, record["end"])
        found = []
        for name, times in zip(("PH1E", "PH1S", "PH1H", "STROBE"), edges):
            inside = times[(times > window[0]) & (times < window[1])]
            if inside.size != 1:
                raise stage.MeasureError(f"{inside.size} {name} edges in the conversion at {record['start']:.4e} s")
            found.append(inside[0])
        gaps.append(min(later - earlier for earlier, later in zip(found, found[1:])))
    return np.array(gaps)


# comparator 8's held copy of X stands for all fifteen
HELD_P = "v(xdut.xana.xadc.xcmp8.inp)"
HELD_N = "v(xdut.xana.xadc.xcmp8.inn)"


def held_lags(data, vdd, records):
    """Differential held copy of X where PH1H falls minus differential X where PH1E falls, each record."""
    time = raw.vector(data, "time")
    joined = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1h)"), vdd / 2, "fall")
    held = raw.vector(data, HELD_P) - raw.vector(data, HELD_N)
    x = raw.vector(data, "v(xdut.xana.xp)") - raw.vector(data, "v(xdut.xana.xn)")
    lags = []
    for record in records:
        inside = joined[(joined > record["start"]) & (joined < record["end"])]
        if inside.size != 1:
            raise stage.MeasureError(f"{inside.size} PH1H falls in the conversion at {record['start']:.4e} s")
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
