#!/usr/bin/env python3
# ==============================================================================
# stimulus.py  Input and calibration sources for the stage benches
# ==============================================================================
"""Write build/benches/BENCH_stimulus.inc for each stage bench.

Times are written as expressions of tclk and tzero (stage.inc), so one file
serves every sampling rate. Inputs change at tick 12 of the conversion before,
while the samplers are off. An input that follows the ladder is written as an
expression of the parameter span, set from the corner's ladder_span
(benches/start_state.inc).
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import settle, startup  # noqa: E402
from measure.stage import WARMUP  # noqa: E402
OUT = os.path.join(ROOT, "build", "benches")

EDGE = "40p"
CAL_LEVELS = [0, 1, 2, 3, 4]
CAL_CODES = [6, 7, 8, 8, 9]
SINE_HZ = 9.7e6
SINE_DBFS = -1.0
FULL_SCALE = 0.5


# ------------------------------------------------------------------------------
# Conversion schedules
# ------------------------------------------------------------------------------
# A row's differential input is vd volts plus vd_span times the ladder span.

def residue_schedule():
    """Warm-up, five calibration levels with forced codes, then 1/4 and 3/4 of each segment."""
    rows = [dict(vd=0.0) for _ in range(WARMUP)]
    rows += [dict(vd=0.0, cal=1, level=level, code=code)
             for level, code in zip(CAL_LEVELS, CAL_CODES)]
    for segment in range(16):
        for fraction in (0.25, 0.75):
            rows.append(dict(vd=0.0, vd_span=(segment + fraction) / 8 - 1))
    return rows


def settle_schedule():
    """Warm-up, then the DC and forced-code cases of the settle measure."""
    return [dict(vd=0.0) for _ in range(settle.WARMUP)] + settle.cases()


def startup_schedule():
    return [dict(vd=startup.INPUT) for _ in range(startup.CONVERSIONS)]


def stress_schedule():
    return [dict(vd=0.45), dict(vd=-0.45), dict(vd=0.0)]


# ------------------------------------------------------------------------------
# Source lines
# ------------------------------------------------------------------------------

def pwl(name, plus, minus, values, start_tick=12, text=lambda value: f"{value:.6g}"):
    """A stepped source: value k holds from conversion k onwards."""
    points = [f"0 {text(values[0])}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        time = f"tzero+{index - 1}*tconv+{start_tick}*tclk"
        points.append(f"{{{time}}} {text(values[index - 1])}")
        points.append(f"{{{time}+{EDGE}}} {text(values[index])}")
    return [f"{name} {plus} {minus} pwl("] + [f"+ {point}" for point in points] + ["+ )"]


def level_text(level):
    """A level (volts, per span) as a number, or as an expression of span."""
    volts, per_span = level
    if per_span == 0:
        return f"{volts:.6g}"
    return f"{{{volts:.6g}{per_span:+.8g}*span}}"


def logic_text(value):
    return "{vdd}" if value else "0"


def stepped_sources(schedule, input_tick=12):
    lines = []
    if any(row.get("vd_span", 0) for row in schedule):
        lines.append(".param span = {ladder_span}")
    for name, sign in (("inp", 1), ("inn", -1)):
        levels = [(0.6 + sign * row["vd"] / 2, sign * row.get("vd_span", 0.0) / 2) for row in schedule]
        lines += pwl(f"v{name}", f"{name}_src", "0", levels, start_tick=input_tick, text=level_text)
    lines += ["rinp inp_src inp 50", "rinn inn_src inn 50"]
    digital = {"cal": [row.get("cal", 0) for row in schedule]}
    for bit in range(4):
        digital[f"cal_code{bit}"] = [(row.get("code", 0) >> bit) & 1 for row in schedule]
    for bit in range(3):
        digital[f"cal_level{bit}"] = [(row.get("level", 0) >> bit) & 1 for row in schedule]
    # control inputs change at tick 14, well before the tick-0 register
    for pin, bits in digital.items():
        if any(bits):
            lines += pwl(f"v{pin}", f"{pin}_src", "0", bits, start_tick=14, text=logic_text)
        else:
            lines.append(f"v{pin} {pin}_src 0 0")
        lines.append(f"r{pin} {pin}_src {pin} 50")
    return lines


def sine_sources():
    amplitude = FULL_SCALE / 2 * 10 ** (SINE_DBFS / 20)
    lines = [f"vinp inp_src 0 sin(0.6 {amplitude:.6g} {SINE_HZ:.6g} 0 0 0)",
             f"vinn inn_src 0 sin(0.6 {amplitude:.6g} {SINE_HZ:.6g} 0 0 180)",
             "rinp inp_src inp 50", "rinn inn_src inn 50"]
    for pin in ["cal"] + [f"cal_code{bit}" for bit in range(4)] + [f"cal_level{bit}" for bit in range(3)]:
        lines += [f"v{pin} {pin}_src 0 0", f"r{pin} {pin}_src {pin} 50"]
    return lines


SINE_CONVERSIONS = 100
POWER_CONVERSIONS = 10

# bench: (sources, conversions, warm-up conversions)
BENCHES = {
    "residue": (lambda: stepped_sources(residue_schedule()), len(residue_schedule()), WARMUP),
    # The settle cases step their input half a tick into PH1 of the case, since
    # a 40 ps step at tick 12 couples through the open samplers into X while X
    # is judged against its tap.
    "settle": (lambda: stepped_sources(settle_schedule(), input_tick=16.5), len(settle_schedule()), settle.WARMUP),
    "startup": (lambda: stepped_sources(startup_schedule()), len(startup_schedule()), 0),
    "stress": (lambda: stepped_sources(stress_schedule()), len(stress_schedule()), 0),
    "sine": (sine_sources, WARMUP + SINE_CONVERSIONS, WARMUP),
    "power": (sine_sources, WARMUP + POWER_CONVERSIONS, WARMUP),
}


def main():
    os.makedirs(OUT, exist_ok=True)
    for bench, (make, conversions, warmup) in BENCHES.items():
        path = os.path.join(OUT, f"{bench}_stimulus.inc")
        header = ["* " + "=" * 78,
                  f"* {bench}_stimulus.inc  made by benches/stimulus.py, do not edit",
                  "* " + "=" * 78]
        with open(path, "w") as handle:
            lines = header + [f".param conversions = {conversions}", f".param warmup = {warmup}"] + make()
            handle.write("\n".join(lines) + "\n")
        print(f"stimulus: {path}")


if __name__ == "__main__":
    sys.exit(main())
