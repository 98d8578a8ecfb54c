# ==============================================================================
# test_stage_measures.py  Tests of conversions, start-up, power and terminals
# ==============================================================================
import numpy as np
import pytest

from measure import power, raw, stage, startup, terminals

VDD = 1.2
FS = 20
TICK, CONVERSION, ZERO = stage.clock(FS)
DELAY = 0.3e-9
EDGE = 50e-12
SPAN = 0.455

LISTING = """\
   12 : n.x1.xp.nsg13_lv_pmos y a vdd vdd x1.xp:sg13g2_lv_pmos_psp w= 1e-06 l= 1.3e-07
   19 : n.x1.xn.nsg13_lv_nmos y a 0 0 x1.xn:sg13g2_lv_nmos_psp w= 5e-07 l= 1.3e-07
   20 : .model x1.xn:sg13g2_lv_nmos_psp psp103va type=+1
"""


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulses(windows):
    """Logic levels high inside each (rise, fall) window, with 50 ps edges."""
    points = [(0.0, 0.0)]
    for rise, fall in windows:
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


# ------------------------------------------------------------------------------
# Clock and conversions
# ------------------------------------------------------------------------------

def test_clock_follows_the_sampling_rate():
    assert stage.clock(20) == pytest.approx((3.125e-9, 50e-9, 7.8125e-9))
    tick, conversion, zero = stage.clock(30, tramp=100e-9)
    assert (tick, conversion, zero) == pytest.approx((2.0833333e-9, 33.333333e-9, 105.208333e-9))
    assert stage.tick_time(3, 9, 20) == pytest.approx(7.8125e-9 + 150e-9 + 28.125e-9)
    assert stage.conversion_of(stage.tick_time(4, 15.9, 30), 30) == 4
    with pytest.raises(stage.MeasureError):
        stage.clock(0)


def test_sample_rate_comes_from_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FS_MSPS", raising=False)
    assert stage.sample_rate() == 20
    monkeypatch.setenv("SIGNOFF_FS_MSPS", "30")
    assert stage.sample_rate() == 30


CODES = [1, 8, 6, 9]
RESIDUES = [0.21, -0.13, 0.05, -0.32]


def stage_run(count=4, stop=None):
    """A stage whose input ramps at 10 mV/ns; conversion 1 is a calibration at level 3."""
    stop = stop or ZERO + count * CONVERSION
    time = np.arange(0, stop, 5e-12)
    data = {"time": time}
    data["v(xdut.xana.ph1e)"] = pwl(time, pulses(
        [(stage.tick_time(n, 0, FS) + DELAY, stage.tick_time(n, 7, FS) + DELAY) for n in range(count)]))
    data["v(xdut.xana.ph2)"] = pwl(time, pulses(
        [(stage.tick_time(n, 7.5, FS) + DELAY, stage.tick_time(n, 15.5, FS) + DELAY) for n in range(count)]))
    data["v(inp)"] = 0.6 + (-0.3 + 1e7 * time) / 2
    data["v(inn)"] = 0.6 - (-0.3 + 1e7 * time) / 2
    residue = [(0.0, 0.0)]
    for n in range(count):
        end = stage.tick_time(n, 15.5, FS) + DELAY + EDGE / 2
        residue += [(end - 1e-9, RESIDUES[n]), (end, RESIDUES[n]), (end + 100e-12, 0.0)]
    data["v(outp)"] = 0.6 + pwl(time, residue) / 2
    data["v(outn)"] = 0.6 - pwl(time, residue) / 2
    # the top of the ladder droops while the tap gates conduct
    droop = [(0.0, 0.0)]
    for n in range(count):
        droop += [(stage.tick_time(n, 7, FS), 0.0), (stage.tick_time(n, 8, FS), -0.01),
                  (stage.tick_time(n, 12, FS), -0.01), (stage.tick_time(n, 13, FS), 0.0)]
    data["v(vrefp)"] = 0.6 + SPAN / 2 + pwl(time, droop)
    data["v(vrefn)"] = np.full(time.size, 0.6 - SPAN / 2)
    for bit in range(4):
        windows = [(stage.tick_time(n, 15.5, FS) + 2 * DELAY, stage.tick_time(n + 1, 15.5, FS) + 2 * DELAY)
                   for n in range(count) if CODES[n] >> bit & 1]
        data[f"v(code{bit})"] = pwl(time, pulses(windows))
    calibration = [(stage.tick_time(0, 14, FS), stage.tick_time(1, 14, FS))]
    data["v(cal)"] = pwl(time, pulses(calibration))
    for bit, high in enumerate((True, True, False)):
        data[f"v(cal_level{bit})"] = pwl(time, pulses(calibration if high else []))
    return data


def test_conversions_read_each_quantity_at_its_instant():
    records = stage.conversions(stage_run(), VDD)
    assert len(records) == 4
    for n, record in enumerate(records):
        start = stage.tick_time(n, 7, FS) + DELAY + EDGE / 2
        assert record["start"] == pytest.approx(start, abs=1e-13)
        assert record["end"] == pytest.approx(stage.tick_time(n, 15.5, FS) + DELAY + EDGE / 2, abs=1e-13)
        assert record["input"] == pytest.approx(-0.3 + 1e7 * start, abs=1e-6)
        assert record["residue"] == pytest.approx(RESIDUES[n], abs=1e-6)
        assert record["span"] == pytest.approx(SPAN)
        assert record["code"] == CODES[n]
    assert [(record["cal"], record["level"]) for record in records] == [(0, 0), (1, 3), (0, 0), (0, 0)]


def test_residue_is_read_20_ps_before_ph2_falls():
    # a residue that slews at 0.1 V/ns moves 2 mV in 20 ps
    data = stage_run()
    slew = 1e8 * data["time"]
    data["v(outp)"] = 0.6 + slew / 2
    data["v(outn)"] = 0.6 - slew / 2
    for record in stage.conversions(data, VDD):
        assert record["residue"] == pytest.approx(1e8 * (record["end"] - 20e-12), abs=1e-6)


def test_conversions_skip_warmup_and_drop_an_unfinished_one():
    records = stage.conversions(stage_run(), VDD, skip=2)
    assert [record["code"] for record in records] == CODES[2:]
    cut = stage.tick_time(3, 15.5, FS) + DELAY + 0.5e-9
    assert len(stage.conversions(stage_run(stop=cut), VDD)) == 3
    with pytest.raises(stage.MeasureError):
        stage.conversions(stage_run(), VDD, skip=4)


def test_conversions_refuse_a_missing_vector():
    data = stage_run()
    del data["v(code2)"]
    with pytest.raises(raw.RawError):
        stage.conversions(data, VDD)


def test_dac_level_of_codes():
    assert stage.dac_level(0, 0.5) == pytest.approx(-0.46875)
    assert stage.dac_level(15, 0.5) == pytest.approx(0.46875)
    assert stage.dac_level(9, 0.44) == pytest.approx(0.0825)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_settle_cycles_counts_last_outlier():
    residues = [0.3, 0.1, 0.05, 0.0101, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01]
    assert startup.settle_cycles(residues) == 3
    assert startup.settle_cycles([0.01] * 8) == 0


def test_settle_cycles_tolerance_is_input_referred_times_eight():
    base = [0.0] * 10
    inside = list(base)
    inside[2] = 3.9e-3
    outside = list(base)
    outside[2] = 4.0e-3
    assert startup.settle_cycles(inside) == 0
    assert startup.settle_cycles(outside) == 3


def test_settle_cycles_refuses_unsettled_or_short_runs():
    with pytest.raises(stage.MeasureError):
        startup.settle_cycles(np.linspace(0, 0.1, 12))
    with pytest.raises(stage.MeasureError):
        startup.settle_cycles([0.0] * 4)


def powered_up(final_residue, final_code=9, span=0.5, count=startup.CONVERSIONS, vin=0.1):
    """Records of a start-up: three wild conversions, then a constant residue and code."""
    records = [dict(input=vin, span=span, code=final_code, residue=final_residue) for _ in range(count)]
    for index, wild in enumerate((0.6, -0.4, 0.2)):
        records[index] = dict(records[index], residue=wild, code=index)
    return records


def ideal_residue(span):
    return 8 * (0.1 - float(stage.dac_level(9, span)))


def test_startup_expects_code_9_and_its_residue_at_every_span():
    for span in (0.44, 0.455, 0.5):
        assert startup.ideal_code(0.1, span) == 9
    assert ideal_residue(0.5) == pytest.approx(0.05)
    for span in (0.44, 0.5):
        result = startup.figures(powered_up(ideal_residue(span) + 0.004, span=span))
        assert result["settle_cycles"] == 3
        assert result["residue_error_mv"] == pytest.approx(4.0)


def test_startup_tolerance_is_the_uncalibrated_offset_and_gain():
    # 8 x (7.5 mV + 1% of 6.25 mV) = 60.5 mV at the output, for a 0.5 V span
    for sign in (1, -1):
        startup.figures(powered_up(0.05 + sign * 0.0600))
        with pytest.raises(stage.MeasureError):
            startup.figures(powered_up(0.05 + sign * 0.0610))
    # the same band where the input lies 6.25 mV below the level of its code 6
    for sign in (1, -1):
        startup.figures(powered_up(-0.05 + sign * 0.0600, final_code=6, vin=-0.1))
        with pytest.raises(stage.MeasureError):
            startup.figures(powered_up(-0.05 + sign * 0.0610, final_code=6, vin=-0.1))


def test_dead_latched_or_stuck_stages_fail():
    never_started = [dict(input=0.1, span=0.5, code=0, residue=0.0) for _ in range(startup.CONVERSIONS)]
    for records in (never_started, powered_up(0.95), powered_up(-0.95), powered_up(-0.05),
                    powered_up(0.2), powered_up(0.05, span=0.44), powered_up(0.05, final_code=10)):
        with pytest.raises(stage.MeasureError):
            startup.figures(records)


def timed(records, fs=20):
    """The records with conversion k starting at tick 7 of clock conversion k after the ramp."""
    return [dict(record, start=stage.tick_time(index, 7, fs, startup.RAMP_S))
            for index, record in enumerate(records)]


def test_startup_run_has_no_warmup(monkeypatch):
    monkeypatch.setattr(stage, "conversions", lambda data, vdd, skip=0: timed(powered_up(0.05))[skip:])
    assert startup.measure({}, VDD, 20)["settle_cycles"] == 3


def test_startup_drops_an_edge_made_while_the_supply_rises(monkeypatch):
    ramp = [dict(input=0.1, span=0.5, code=0, residue=0.0, start=0.5 * startup.RAMP_S)]
    monkeypatch.setattr(stage, "conversions", lambda data, vdd, skip=0: ramp + timed(powered_up(0.05)))
    assert startup.measure({}, VDD, 20)["settle_cycles"] == 3
    late = [dict(input=0.1, span=0.5, code=9, residue=0.05, start=stage.tick_time(30, 7, 20, startup.RAMP_S))]
    monkeypatch.setattr(stage, "conversions", lambda data, vdd, skip=0: timed(powered_up(0.05)) + late)
    with pytest.raises(stage.MeasureError):
        startup.measure({}, VDD, 20)


def test_startup_refuses_a_wrong_count():
    for count in (startup.CONVERSIONS - 1, startup.CONVERSIONS + 1):
        with pytest.raises(stage.MeasureError):
            startup.figures(powered_up(0.05, count=count))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def square(time, period=2e-9):
    """PH1E high for the first half of each period."""
    return (np.floor(time / (period / 2)) % 2 == 0).astype(float) * VDD


def test_power_averages_whole_conversions():
    time = np.linspace(0, 12e-9, 1201)
    high = np.floor(time / 1e-9) % 2 == 0
    data = {"time": time, "v(xdut.xana.ph1e)": square(time), "i(vdd)": np.where(high, -3e-3, -1e-3),
            "i(vrefp)": np.full(time.size, -0.5e-3)}
    result = power.figures(data, VDD, conversions=4)
    assert result["supply_mw"] == pytest.approx(2.4, rel=5e-3)
    assert result["ladder_mw"] == pytest.approx(0.6, rel=1e-3)
    assert result["total_mw"] == pytest.approx(3.0, rel=5e-3)


def test_power_takes_the_last_conversions_from_rising_edges():
    # The supply current grows by 1 mA every 10 ns, so each window has its own
    # mean: that of the ramp at the window's middle.
    time = np.linspace(0, 13e-9, 13001)
    data = {"time": time, "v(xdut.xana.ph1e)": square(time), "i(vdd)": -1e5 * time,
            "i(vrefp)": -1e4 * time}
    result = power.figures(data, 1.08, conversions=3)
    # rising edges at 2, 4, ... 12 ns: the last three conversions run from 6 to 12 ns
    assert result["supply_mw"] == pytest.approx(1e5 * 9e-9 * 1.08 * 1e3, rel=1e-3)
    assert result["ladder_mw"] == pytest.approx(1e4 * 9e-9 * 1.08 * 1e3, rel=1e-3)


def test_power_refuses_short_runs_and_wrong_signs():
    time = np.linspace(0, 5e-9, 501)
    data = {"time": time, "v(xdut.xana.ph1e)": square(time), "i(vdd)": np.full(time.size, -1e-3),
            "i(vrefp)": np.full(time.size, -1e-4)}
    assert power.figures(data, VDD, conversions=1)["total_mw"] == pytest.approx(1.1 * VDD)
    with pytest.raises(stage.MeasureError):
        power.figures(data, VDD, conversions=2)
    data["i(vdd)"] = np.full(time.size, 1e-3)
    with pytest.raises(stage.MeasureError):
        power.figures(data, VDD, conversions=1)
    data["i(vdd)"] = np.full(time.size, -1e-3)
    data["i(vrefp)"] = np.full(time.size, 1e-4)
    with pytest.raises(stage.MeasureError):
        power.figures(data, VDD, conversions=1)
    del data["i(vrefp)"]
    with pytest.raises(raw.RawError):
        power.figures(data, VDD, conversions=1)


# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------

def test_listing_is_parsed():
    found = terminals.devices(LISTING)
    assert found == [("n.x1.xp.nsg13_lv_pmos", ["y", "a", "vdd", "vdd"]),
                     ("n.x1.xn.nsg13_lv_nmos", ["y", "a", "0", "0"])]
    with pytest.raises(stage.MeasureError):
        terminals.devices("no devices here\n")


def test_worst_pair_in_either_order():
    time = np.array([0.0, 1.0])
    base = {"time": time, "v(vdd)": np.array([1.2, 1.2]), "v(a)": np.array([1.2, 1.2])}
    for high, low in ((1.5, 0.2), (0.2, 1.5)):
        data = dict(base, **{"v(y)": np.array([high, low])})
        volts, name, pair = terminals.worst(data, terminals.devices(LISTING))
        assert volts == pytest.approx(1.5)
        assert name == "n.x1.xn.nsg13_lv_nmos"
        assert pair == "ds"


def test_worst_pair_reaches_the_bulk():
    listing = "    7 : n.x2.xw.nsg13_lv_nmos d g s w x2.xw:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07\n"
    time = np.array([0.0, 1.0])
    data = {"time": time, "v(d)": np.array([0.6, 0.6]), "v(g)": np.array([1.2, 1.2]),
            "v(s)": np.array([0.3, 0.3]), "v(w)": np.array([0.0, -0.45])}
    volts, name, pair = terminals.worst(data, terminals.devices(listing))
    assert (volts, name, pair) == (pytest.approx(1.65), "n.x2.xw.nsg13_lv_nmos", "gb")


def test_worst_pair_takes_either_sign():
    # the well sits above every other terminal, so each large difference is negative as listed
    listing = "    9 : n.x3.xw.nsg13_lv_pmos d g s w x3.xw:sg13g2_lv_pmos_psp w= 1e-06 l= 1.3e-07\n"
    time = np.array([0.0, 1.0])
    data = {"time": time, "v(d)": np.array([0.0, 0.0]), "v(g)": np.array([0.2, 0.2]),
            "v(s)": np.array([0.1, 0.1]), "v(w)": np.array([1.7, 1.7])}
    volts, name, pair = terminals.worst(data, terminals.devices(listing))
    assert (volts, name, pair) == (pytest.approx(1.7), "n.x3.xw.nsg13_lv_pmos", "db")


def test_terminals_refuse_an_unpowered_run_or_missing_node():
    time = np.array([0.0, 1.0])
    found = terminals.devices(LISTING)
    data = {"time": time, "v(vdd)": np.array([1.2, 1.2]), "v(y)": np.array([0.0, 1.2]),
            "v(a)": np.array([1.2, 0.0])}
    assert terminals.figures(data, found, VDD)["terminal_max_v"] == pytest.approx(1.2)
    dead = {"time": time, "v(vdd)": np.zeros(2), "v(y)": np.zeros(2), "v(a)": np.zeros(2)}
    with pytest.raises(stage.MeasureError):
        terminals.figures(dead, found, VDD)

    # 1.0 V is short of 90% of the supply, 1.1 V is not
    def powered(top):
        return {"time": time, "v(vdd)": np.full(2, top), "v(y)": np.array([0.0, top]), "v(a)": np.array([top, 0.0])}
    with pytest.raises(stage.MeasureError):
        terminals.figures(powered(1.0), found, VDD)
    assert terminals.figures(powered(1.1), found, VDD)["terminal_max_v"] == pytest.approx(1.1)

    del data["v(a)"]
    with pytest.raises(raw.RawError):
        terminals.figures(data, found, VDD)
