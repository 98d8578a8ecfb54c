#!/usr/bin/env python3
# ==============================================================================
# comparator.py  Sizing and characterisation of the sub-ADC comparator
# ==============================================================================
"""Print the comparator sizes from the gm/ID tables; --run adds its benches."""

import argparse
import itertools
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import gmid  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice")
WORK = os.path.join(ROOT, "build", "work", "comparator")
COMPARATOR = os.path.join(ROOT, "circuit", "comparator.spice")
SUBADC = os.path.join(ROOT, "circuit", "subadc.spice")
HOLD_LINE = os.path.join(ROOT, "circuit", "hold_line.spice")

CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2,  temp=27,  table="tt"),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-10, table="ss"),
    "ff_hot":  dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=85,  table="ff"),
}
SEEDS = list(range(1, 31))
LOAD = "15f"                       # controller input 5 fF plus 10 fF of wire
X_CAP = "0.8p"                     # Cs 0.5 pF plus tap switch junctions 0.3 pF
VREFP, VREFN, R_SOURCE = 0.85, 0.35, 20.0
SEGMENT_OHM = 62.5
STROBE_AT = 1e-9
PARALLEL = 2


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def kit_parameter(name):
    path = os.path.join(MODELS, "models", "sg13g2_moslv_mismatch.lib")
    with open(path) as handle:
        match = re.search(rf"\.param\s+{name}\s*=\s*(\S+)", handle.read())
    if not match:
        raise ValueError(f"{name} not found in {path}")
    return float(match.group(1))


def at_vgs(device, corner, l_um, vds, vgs, column):
    rows = [row for row in gmid.load(device, corner)
            if abs(row["l_um"] - l_um) < 1e-9 and abs(row["vds"] - vds) < 1e-9]
    if not rows:
        raise KeyError(f"no sweep for l = {l_um} um, vds = {vds} V")
    return float(np.interp(vgs, [row["vgs"] for row in rows], [row[column] for row in rows]))


def sizes():
    """Device sizes of circuit/comparator.spice, each from its rule."""
    avt_n = kit_parameter("sg13g2_lv_nmos_delvto_mm") * 1e3     # mV um
    avt_p = kit_parameter("sg13g2_lv_pmos_delvto_mm") * 1e3
    print("Kit mismatch: Vt sigma %.1f mV um (nmos), %.1f mV um (pmos), per device" % (avt_n, avt_p))

    # input length: lowest threshold keeps the 0.35 V input side conducting at ss_cold
    print("\nInput length, Vgs 0.58 V (tail near 20 mV), Vds 0.6 V")
    print("  %-6s %-10s %-10s %-10s %-10s" % ("L um", "Vt ss", "Vt tt", "gm/ID tt", "Cgg fF/um"))
    for length in (0.26, 0.4, 1.0, 2.0):
        vt_ss = at_vgs("nmos", "ss", length, 0.6, 0.58, "vth")
        vt_tt = at_vgs("nmos", "tt", length, 0.6, 0.58, "vth")
        ratio = at_vgs("nmos", "tt", length, 0.6, 0.58, "gm_id")
        cgg = at_vgs("nmos", "tt", length, 0.6, 0.58, "cgg_ff_per_um")
        print("  %-6.2f %-10.3f %-10.3f %-10.1f %-10.2f" % (length, vt_ss, vt_tt, ratio, cgg))
    input_l = 1.0

    # input area: four devices refer one to one, budget 3.5 mV for the four
    input_sigma = 3.5 / 2
    input_area = (avt_n / input_sigma) ** 2
    input_w = math.ceil(input_area / input_l * 2) / 2
    current = at_vgs("nmos", "tt", input_l, 0.6, 0.58, "id_ua_per_um") * input_w
    cgg = at_vgs("nmos", "tt", input_l, 0.6, 0.58, "cgg_ff_per_um") * input_w
    print("\nInput pairs: %.2f um2 for %.2f mV a device -> W %.1f um, L %.1f um, ng 2" % (input_area, input_sigma, input_w, input_l))
    print("  %.0f uA and %.0f fF gate a device at the start of integration (tt)" % (current, cgg))

    # latch: referral factors measured on the timing bench with a 5 mV gate step
    latch_referral_n, latch_referral_p = 0.44, 0.14
    latch_n_area = (avt_n * latch_referral_n * math.sqrt(2) / 1.6) ** 2
    latch_p_area = (avt_p * latch_referral_p * math.sqrt(2) / 0.5) ** 2
    print("\nLatch nmos: referral %.2f, 1.6 mV at the input -> %.2f um2 -> W 6 um, L 0.4 um, ng 3" % (latch_referral_n, latch_n_area))
    print("Latch pmos: referral %.2f, 0.5 mV at the input -> %.2f um2 -> W 6 um, L 0.26 um, ng 3" % (latch_referral_p, latch_p_area))
    total = math.sqrt(4 * (avt_n ** 2 / (input_w * input_l))
                      + 2 * (avt_n * latch_referral_n) ** 2 / 2.4
                      + 2 * (avt_p * latch_referral_p) ** 2 / 1.56)
    print("Expected offset sigma from Vt alone: %.2f mV" % total)

    # compensation and hold switches
    print("\nCompensation devices: half the input channel -> W %.2f um, L %.1f um" % (input_w / 2, input_l))
    held = cgg * 1.5 + 5
    print("Held node: input gate %.0f fF, half of it again in the compensation device, 5 fF of"
          " neutralization and wire -> about %.0f fF" % (cgg, held))
    print("Hold switch for 0.2 ns at ss_cold: under %.1f kOhm -> NMOS 2 um, PMOS 4 um, bulks on the supplies"
          " (a 15/30 um gate on the supplies measures 368 Ohm worst at ss_cold with a 1.2 VDD gate,"
          " so 2/4 um about 2.8 kOhm)" % (0.2e-9 / (held * 1e-15) / 1e3))
    print("Integration capacitors: 30 fF (4.4 um square cap_cmim) hold dp near 1.5 V at ff_hot")

    tail_current = at_vgs("nmos", "tt", 0.13, 0.2, 1.2, "id_ua_per_um")
    print("Tail: %.0f uA/um at full gate and 0.2 V -> W 4 um against about 0.4 mA peak" % tail_current)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def header(corner, seed=None, netlist=COMPARATOR, parent=False):
    setting = CORNERS[corner]
    section = setting["mos"] + ("_mismatch" if seed is not None else "")
    lines = [f"* comparator bench, {corner}" + (f", seed {seed}" if seed is not None else ""),
             f".lib cornerMOSlv.lib {section}",
             f".lib cornerRES.lib {setting['res']}",
             f".lib cornerCAP.lib {setting['cap']}",
             f".include {netlist}"]
    if parent:
        lines += [f".include {HOLD_LINE}", f".include {SUBADC}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}",
              f"vdd vdd 0 {setting['vdd']}", "vss vss 0 0"]
    return "\n".join(lines) + "\n"


def simulate(deck, name):
    os.makedirs(WORK, exist_ok=True)
    init = os.path.join(WORK, ".spiceinit")
    if not os.path.exists(init):
        shutil.copy(os.path.join(MODELS, ".spiceinit"), init)
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    with open(os.path.join(WORK, name + ".log"), "w") as handle:
        handle.write(output)
    return output


def result(output, name, count=1):
    match = re.search(rf"^{name}((?:\s+\S+){{{count}}})\s*$", output, re.M)
    if not match:
        raise RuntimeError(f"no {name} in the ngspice output:\n{output[-3000:]}")
    return [float(value) for value in match.group(1).split()]


def parallel(function, items):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(function, items))


def tap(k, corner="tt"):
    """Nominal tap voltage, the ladder drawing its current through both sources."""
    scale = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}[corner]
    segment = SEGMENT_OHM * scale
    current = (VREFP - VREFN) / (16 * segment + 2 * R_SOURCE)
    return VREFN + current * (R_SOURCE + k * segment)


def bisection(low, high, steps, body, decide):
    return f"""
let low = {low}
let high = {high}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  alter vctl dc = middle
{body}
{decide}
  let step = step + 1
end
let trip = (low + high) / 2
"""


# ------------------------------------------------------------------------------
# Single comparator
# ------------------------------------------------------------------------------

def single_bench(corner, refs, seed=None, period="10n"):
    """X and both taps from sources through 200 Ohm; vctl sets X_p - X_n."""
    vdd = CORNERS[corner]["vdd"]
    positive, negative = (VREFN + k * 0.03125 for k in refs)
    return header(corner, seed) + f"""
vctl ctl 0 0
bxp sp 0 v=0.6+v(ctl)/2
bxn sn 0 v=0.6-v(ctl)/2
rxp sp xp 200
rxn sn xn 200
vtp tp0 0 {positive}
vtn tn0 0 {negative}
rtp tp0 tp 200
rtn tn0 tn 200
vst st 0 pulse(0 {vdd} {STROBE_AT} 50p 50p 4n {period})
rst st strobe 20
xdut xp xn tp tn vdd vss strobe outp outn vdd vss comparator
cop outp 0 {LOAD}
con outn 0 {LOAD}
"""


def trip_point(corner, refs, seed=None, span=0.03, steps=12):
    positive, negative = (VREFN + k * 0.03125 for k in refs)
    centre = positive - negative
    body = "  tran 2p 3.5n\n  meas tran vp find v(outp) at=3.4n\n  meas tran vn find v(outn) at=3.4n"
    decide = "  if vp > vn\n    let high = middle\n  else\n    let low = middle\n  end"
    deck = single_bench(corner, refs, seed) + ".control\nset num_threads=1\n" + \
        bisection(centre - span, centre + span, steps, body, decide) + \
        "echo \"trip $&trip\"\n.endc\n.end\n"
    name = f"trip_{corner}_{refs[0]}_{refs[1]}" + (f"_seed{seed}" if seed is not None else "")
    return result(simulate(deck, name), "trip")[0] - centre


def decision(corner, refs, overdrive, trip):
    vdd = CORNERS[corner]["vdd"]
    positive, negative = (VREFN + k * 0.03125 for k in refs)
    level = positive - negative + trip + overdrive
    winner, loser = ("outp", "outn") if overdrive > 0 else ("outn", "outp")
    deck = single_bench(corner, refs) + f"""
.control
set num_threads=1
alter vctl dc = {level}
tran 1p 6n
meas tran start when v(strobe)={vdd / 2} rise=1
meas tran done when v({winner})={vdd / 2} rise=1
meas tran wrong max v({loser}) from=1n to=6n
let delay = (done - start) * 1e12
echo "delay $&delay $&wrong"
.endc
.end
"""
    name = f"decision_{corner}_{refs[0]}_{refs[1]}_{overdrive * 1e3:+.0f}mV"
    return result(simulate(deck, name), "delay", 2)


def hang(corner, refs, trip):
    """Lower of the two outputs, at its highest, with the input a few uV off the trip point."""
    positive, negative = (VREFN + k * 0.03125 for k in refs)
    deck = single_bench(corner, refs) + f"""
.control
set num_threads=1
alter vctl dc = {positive - negative + trip + 2e-6}
tran 1p 6n
let lower = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
meas tran hang max lower from=1n to=5n
echo "hang $&hang"
.endc
.end
"""
    return result(simulate(deck, f"hang_{corner}_{refs[0]}_{refs[1]}"), "hang")[0]


def run_timing():
    print("\n== Decision time, strobe to output at VDD/2, schematic, 15 fF load ==")
    print("X and taps through 200 Ohm; overdrive beyond the bench's own trip point")
    for corner in CORNERS:
        for refs in ((12, 4), (8, 8)):
            trip = trip_point(corner, refs, steps=16)
            cases = [(sign * overdrive) for overdrive in (1e-3, 10e-3, 100e-3) for sign in (1, -1)]
            delays = parallel(lambda overdrive: decision(corner, refs, overdrive, trip), cases)
            text = []
            for overdrive, (delay, wrong) in zip(cases, delays):
                text.append("%+4.0f mV %4.0f ps" % (overdrive * 1e3, delay))
                if wrong > CORNERS[corner]["vdd"] / 2:
                    text[-1] += " (both outputs high)"
            print("%-8s taps %2d/%-2d trip %+6.2f mV | %s" % (corner, refs[0], refs[1], trip * 1e3, " | ".join(text)))
            print("%-8s taps %2d/%-2d 2 uV past the trip point: lower output peaks at %.3f V (VDD/2 = %.2f V)"
                  % (corner, refs[0], refs[1], hang(corner, refs, trip), CORNERS[corner]["vdd"] / 2))


def run_offset():
    print("\n== Offset, tt with mos_tt_mismatch, taps 8/8, bisection to 15 uV, schematic ==")
    trips = parallel(lambda seed: trip_point("tt", (8, 8), seed=seed), SEEDS)
    values = [trip * 1e3 for trip in trips]
    for seed, value in zip(SEEDS, values):
        print("seed %2d  %+6.2f mV" % (seed, value))
    worst = max(values, key=abs)
    print("offset over seeds %d to %d: mean %+.2f mV, sigma %.2f mV, worst %+.2f mV"
          % (SEEDS[0], SEEDS[-1], statistics.mean(values), statistics.stdev(values), worst))


def run_capacitance():
    print("\n== Pin capacitance, schematic ==")
    for corner in CORNERS:
        vdd = CORNERS[corner]["vdd"]
        values = []
        for level in (0, vdd):
            deck = header(corner) + f"""
vxp xp 0 dc 0.6 ac 1
vxn xn 0 0.6
vtp tp 0 0.6
vtn tn 0 0.6
vst strobe 0 {level}
xdut xp xn tp tn vdd vss strobe outp outn vdd vss comparator
cop outp 0 {LOAD}
con outn 0 {LOAD}
.control
set num_threads=1
op
ac lin 1 10meg 10meg
let cin = imag(-i(vxp)) / (2 * 3.14159265 * 1e7) * 1e15
print cin
.endc
.end
"""
            values.append(float(re.search(r"cin\s*=\s*(\S+)", simulate(deck, f"cin_{corner}_{level}")).group(1)))
        deck = header(corner) + f"""
vxp xp 0 0.6
vxn xn 0 0.6
vtp tp 0 0.6
vtn tn 0 0.6
vst st 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
rst st strobe 1
xdut xp xn tp tn vdd vss strobe outp outn vdd vss comparator
cop outp 0 {LOAD}
con outn 0 {LOAD}
.control
set num_threads=1
tran 1p 7n
meas tran rising integ i(vst) from=0.9n to=2.5n
meas tran falling integ i(vst) from=4.9n to=6.5n
let crise = -rising / {vdd} * 1e15
let cfall = falling / {vdd} * 1e15
echo "strobe $&crise $&cfall"
.endc
.end
"""
        rise, fall = result(simulate(deck, f"cstrobe_{corner}"), "strobe", 2)
        print("%-8s X input %.1f fF (strobe low), %.1f fF (strobe high); strobe pin %.1f fF rising, %.1f fF falling; "
              "fifteen: %.2f pF on each X side, %.2f pF on STROBE"
              % (corner, values[0], values[1], rise, fall, 15 * values[0] / 1e3, 15 * max(rise, fall) / 1e3))


def run_terminals():
    print("\n== Largest voltage across any MOS terminal pair, schematic ==")
    devices = []
    with open(COMPARATOR) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 5 and fields[5].startswith("sg13_lv_"):
                devices.append(fields[:5])
    nodes = sorted({node for device in devices for node in device[1:]})
    for corner in ("ff_hot", "tt"):
        saves = " ".join(f"v({node})" if node in ("vdd", "vss") else f"v(xdut.{node})" for node in nodes)
        saves = saves.replace("v(xdut.inp)", "v(xp)").replace("v(xdut.inn)", "v(xn)")
        saves = saves.replace("v(xdut.refp)", "v(tp)").replace("v(xdut.refn)", "v(tn)")
        saves = saves.replace("v(xdut.strobe)", "v(strobe)").replace("v(xdut.outp)", "v(outp)").replace("v(xdut.outn)", "v(outn)")
        worst = (0.0, None)
        for level in (0.45, 0.0, -0.45):
            deck = single_bench(corner, (15, 1), period="8n") + f"""
.control
set num_threads=1
alter vctl dc = {level}
tran 2p 12n
wrdata terminals.txt {saves}
.endc
.end
"""
            simulate(deck, f"terminals_{corner}")
            data = np.loadtxt(os.path.join(WORK, "terminals.txt"))
            columns = {node: data[:, 2 * index + 1] for index, node in enumerate(nodes)}
            for device in devices:
                for first, second in itertools.combinations(device[1:], 2):
                    value = float(np.max(np.abs(columns[first] - columns[second])))
                    if value > worst[0]:
                        worst = (value, f"{device[0]} {first}-{second}, X {level:+.2f} V")
        print("%-8s %.3f V (%s), limit 1.6 V" % (corner, worst[0], worst[1]))


# ------------------------------------------------------------------------------
# Sub-ADC
# ------------------------------------------------------------------------------

def ladder():
    lines = [f"vrefp refp0 0 {VREFP}", f"vrefn refn0 0 {VREFN}",
             f"rsourcep refp0 t16 {R_SOURCE}", f"rsourcen refn0 t0 {R_SOURCE}"]
    for k in range(16):
        lines.append(f"xseg{k} t{k + 1} t{k} vss rppd w=20u l=4.54u")
    return "\n".join(lines) + "\n"


def subadc_bench(corner, seed=None, netlist=COMPARATOR, period=None):
    """Sub-ADC on a real ladder, X held on 0.8 pF a side after a switch opens.

    The hold line falls 100 ps before the switch opens, as in the stage.
    """
    vdd = CORNERS[corner]["vdd"]
    ports = "xp xn " + " ".join(f"t{k}" for k in range(1, 16)) + " hold strobe " + \
        " ".join(f"p{k}" for k in range(1, 16)) + " " + " ".join(f"n{k}" for k in range(1, 16)) + " vdd vss"
    loads = "\n".join(f"cp{k} p{k} 0 {LOAD}\ncn{k} n{k} 0 {LOAD}" for k in range(1, 16))
    if period is None:
        switch = f"pulse({vdd} 0 0.8n 20p 20p 10n 20n)"
        hold = f"pulse({vdd} 0 0.7n 20p 20p 10.1n 20n)"
        strobe = f"pulse(0 {vdd} {STROBE_AT} 50p 50p 20n 40n)"
    else:
        tick = period / 16
        switch = f"pulse({vdd} 0 {7 * tick} 50p 50p {9 * tick - 50e-12} {period})"
        hold = f"pulse({vdd} 0 {7 * tick - 100e-12} 50p 50p {9 * tick + 50e-12} {period})"
        strobe = f"pulse(0 {vdd} {7.5 * tick} 50p 50p {8.5 * tick - 50e-12} {period})"
    return header(corner, seed, netlist, parent=True) + ladder() + f"""
vctl ctl 0 0
bxp sp 0 v=0.6+v(ctl)/2
bxn sn 0 v=0.6-v(ctl)/2
rxp sp sp1 50
rxn sn sn1 50
vsw sw 0 {switch}
sxp sp1 xp sw 0 sample
sxn sn1 xn sw 0 sample
.model sample sw vt={vdd / 2} vh=0 ron=50 roff=1e13
cxp xp 0 {X_CAP}
cxn xn 0 {X_CAP}
vst st 0 {strobe}
rst st strobe 10
vhd hold 0 {hold}
xsub {ports} subadc
{loads}
"""


def run_threshold():
    print("\n== Threshold error in the sub-ADC, no mismatch, schematic ==")
    print("Trip point of comparator k against its own tap difference, X held, ladder rppd")

    def one(case):
        corner, k = case
        body = "  tran 5p 3.5n\n  meas tran vp find v(p%d) at=3.4n\n  meas tran vn find v(n%d) at=3.4n" % (k, k)
        decide = "  if vp > vn\n    let high = middle\n  else\n    let low = middle\n  end"
        centre = tap(k, corner) - tap(16 - k, corner)
        deck = subadc_bench(corner) + ".control\nset num_threads=1\nop\n" + \
            f"let taps = v(t{k}) - v(t{16 - k})\nset tapsvalue = \"$&taps\"\nsetplot const\n" + \
            bisection(centre - 0.02, centre + 0.02, 10, body, decide) + \
            "let error = (trip - $tapsvalue) * 1e3\nlet tapsmv = $tapsvalue * 1e3\n" + \
            "echo \"threshold $&error $&tapsmv\"\n.endc\n.end\n"
        return result(simulate(deck, f"threshold_{corner}_{k}"), "threshold", 2)

    cases = [(corner, k) for corner in CORNERS for k in (1, 4, 8, 12, 15)]
    values = parallel(one, cases)
    for (corner, k), (error, taps) in zip(cases, values):
        note = " (at the edge of the 20 mV search)" if abs(error) > 19.9 else ""
        print("%-8s k %2d  taps %+8.2f mV  error %+6.2f mV%s" % (corner, k, taps, error, note))


def kickback_case(corner, k, netlist, label):
    vdd = CORNERS[corner]["vdd"]
    measures = "\n".join(f"meas tran up{j} when v(p{j})={vdd / 2} rise=1\nmeas tran un{j} when v(n{j})={vdd / 2} rise=1"
                         for j in range(1, 16))
    deck = subadc_bench(corner, netlist=netlist) + f"""
.control
set num_threads=1
op
let taps = v(t{k}) - v(t{16 - k})
let level = taps + 0.5m
alter vctl dc = level
tran 5p 4n
let dx = v(xp) - v(xn)
let dt = v(t{k}) - v(t{16 - k})
wrdata kick_{label}.txt dx dt v(xp) v(xn)
{measures}
.endc
.end
"""
    output = simulate(deck, f"kick_{label}")
    times = []
    for j in range(1, 16):
        found = [float(m.group(1)) for name in (f"up{j}", f"un{j}")
                 for m in [re.search(rf"^{name}\s+=\s+(\S+)", output, re.M)] if m]
        if not found:
            raise RuntimeError(f"comparator {j} never decided ({label})")
        times.append(min(found))
    data = np.loadtxt(os.path.join(WORK, f"kick_{label}.txt"))
    time = data[:, 0]
    before = np.searchsorted(time, STROBE_AT - 50e-12)
    last = np.searchsorted(time, max(times))
    window = slice(before, last + 1)
    return dict(last_ps=(max(times) - STROBE_AT - 25e-12) * 1e12,
                x_mv=(data[last, 1] - data[before, 1]) * 1e3,
                x_peak_mv=np.max(np.abs(data[window, 1] - data[before, 1])) * 1e3,
                tap_mv=(data[last, 3] - data[before, 3]) * 1e3,
                tap_peak_mv=np.max(np.abs(data[window, 3] - data[before, 3])) * 1e3,
                xp_end_mv=(data[-1, 5] - data[before, 5]) * 1e3,
                xn_end_mv=(data[-1, 7] - data[before, 7]) * 1e3)


def without_neutralizers():
    path = os.path.join(WORK, "comparator_no_neutralizers.spice")
    with open(COMPARATOR) as source, open(path, "w") as target:
        for line in source:
            if not line.startswith("xneu_"):
                target.write(line)
    return path


def run_kickback():
    print("\n== Kickback in the sub-ADC, schematic ==")
    print("Input 0.5 mV above threshold k; X change from before STROBE to the last decision")
    stripped = without_neutralizers()
    cases = [(corner, k, COMPARATOR, "with") for corner in CORNERS for k in (1, 8, 15)]
    cases += [("tt", k, stripped, "without") for k in (1, 8, 15)]
    values = parallel(lambda case: kickback_case(case[0], case[1], case[2], f"{case[0]}_{case[1]}_{case[3]}"), cases)
    for (corner, k, _, label), value in zip(cases, values):
        print("%-8s k %2d %-7s neutralizers: last decision %4.0f ps, X %+7.2f mV (peak %6.1f), "
              "tap pair %+5.2f mV (peak %4.1f), X_p %+6.1f mV and X_n %+6.1f mV at 3 ns"
              % (corner, k, label, value["last_ps"], value["x_mv"], value["x_peak_mv"], value["tap_mv"],
                 value["tap_peak_mv"], value["xp_end_mv"], value["xn_end_mv"]))


def run_power():
    print("\n== Power of the fifteen comparators, 20 MS/s, schematic ==")
    period = 50e-9
    for corner in CORNERS:
        vdd = CORNERS[corner]["vdd"]
        deck = subadc_bench(corner, period=period) + f"""
.control
set num_threads=1
alter vctl dc = 0.1
tran 20p {3 * period}
meas tran supply avg i(vdd) from={period} to={3 * period}
let power = -supply * {vdd} * 1e6
echo "power $&power"
.endc
.end
"""
        print("%-8s %.1f uW from VDD at X_p - X_n = 100 mV (strobe driver not included)"
              % (corner, result(simulate(deck, f"power_{corner}"), "power")[0]))


def run_function():
    print("\n== Function in the sub-ADC, schematic ==")
    print("Inputs 5 mV either side of thresholds 1, 8 and 15; every output checked")

    def one(case):
        corner, k, offset = case
        vdd = CORNERS[corner]["vdd"]
        name = f"function_{corner}_{k}_{'above' if offset > 0 else 'below'}"
        taps = " ".join(f"v(t{j})" for j in range(17))
        outputs = " ".join(f"v(p{j}) v(n{j})" for j in range(1, 16))
        deck = subadc_bench(corner) + f"""
.control
set num_threads=1
op
let level = v(t{k}) - v(t{16 - k}) + {offset}
alter vctl dc = level
tran 5p 3.5n
let difference = v(xp) - v(xn)
meas tran held find difference at=0.95n
echo "input $&held"
wrdata {name}.txt {taps} {outputs}
.endc
.end
"""
        level = result(simulate(deck, name), "input")[0]
        data = np.loadtxt(os.path.join(WORK, name + ".txt"))
        row_start, row_end = data[0], data[-1]
        taps_value = [row_start[2 * j + 1] for j in range(17)]
        faults = []
        for j in range(1, 16):
            expect = level > taps_value[j] - taps_value[16 - j]
            high_p = row_end[2 * (17 + 2 * (j - 1)) + 1] > vdd / 2
            high_n = row_end[2 * (18 + 2 * (j - 1)) + 1] > vdd / 2
            if high_p == high_n or high_p != expect:
                faults.append(j)
        return faults

    cases = [(corner, k, sign * 5e-3) for corner in CORNERS for k in (1, 8, 15) for sign in (-1, 1)]
    results = parallel(one, cases)
    for (corner, k, offset), faults in zip(cases, results):
        state = "right code" if not faults else "wrong at comparators " + ", ".join(map(str, faults))
        print("%-8s threshold %2d %+3.0f mV: %s" % (corner, k, offset * 1e3, state))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

BENCHES = {"timing": run_timing, "offset": run_offset, "kickback": run_kickback, "power": run_power,
           "function": run_function, "threshold": run_threshold, "capacitance": run_capacitance,
           "terminals": run_terminals}


def main():
    parser = argparse.ArgumentParser(description="Comparator sizing and characterisation")
    parser.add_argument("--run", nargs="*", default=[], help="benches: all or " + " ".join(BENCHES))
    arguments = parser.parse_args()
    sizes()
    chosen = list(BENCHES) if "all" in arguments.run else arguments.run
    for name in chosen:
        if name not in BENCHES:
            sys.exit(f"comparator: unknown bench {name}")
        BENCHES[name]()


if __name__ == "__main__":
    main()
