# ==============================================================================
# sine.py  Code distance and residue range of the sine run
# ==============================================================================
import sys

import numpy as np

from measure import raw, stage, waveform

CONVERSIONS = 100


def figures(records, aperture, lag):
    inputs = np.array([record["input"] for record in records])
    codes = np.array([record["code"] for record in records])
    spans = np.array([record["span"] for record in records])
    residues = np.array([record["residue"] for record in records])
    distance = np.abs(inputs - stage.dac_level(codes, spans))
    return {
        "code_distance_mv": float(distance.max()) * 1e3,
        "residue_peak_mv": float(np.abs(residues).max()) * 1e3,
        "aperture_ps": float(aperture.max()) * 1e12,
        "bus_lag_mv": float(np.abs(lag).max()) * 1e3,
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


def bus_lags(data, vdd, records):
    """Differential bus where PH1H falls minus differential X where PH1E falls, each record."""
    time = raw.vector(data, "time")
    joined = waveform.crossings(time, raw.vector(data, "v(xdut.xana.ph1h)"), vdd / 2, "fall")
    bus = raw.vector(data, "v(xdut.xana.busp)") - raw.vector(data, "v(xdut.xana.busn)")
    x = raw.vector(data, "v(xdut.xana.xp)") - raw.vector(data, "v(xdut.xana.xn)")
    lags = []
    for record in records:
        inside = joined[(joined > record["start"]) & (joined < record["end"])]
        if inside.size != 1:
            raise stage.MeasureError(f"{inside.size} PH1H falls in the conversion at {record['start']:.4e} s")
        lags.append(waveform.sample(time, bus, inside[0])[0] - waveform.sample(time, x, record["start"])[0])
    return np.array(lags)


def measure(data, vdd, conversions=CONVERSIONS, warmup=stage.WARMUP):
    records = stage.conversions(data, vdd, skip=warmup)
    if len(records) != conversions:
        raise stage.MeasureError(f"{len(records)} conversions, {conversions} expected")
    return figures(records, apertures(data, vdd), bus_lags(data, vdd, records))


def main():
    vdd = stage.supply()
    stage.report(measure(raw.read(stage.run_file("sine.raw")), vdd))


if __name__ == "__main__":
    sys.exit(main())
