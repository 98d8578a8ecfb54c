#!/usr/bin/env python3
# ==============================================================================
# rdac.py  Ladder, tap switch and X settling numbers
# ==============================================================================
"""Print the sizes that rdac.spice uses and the linear model of X settling.

The tap switch resistance comes from ngspice sweeps of one transmission gate
with both bulks on its tap (schematic, kit models); the rest is arithmetic.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

MODELS = gmid.MODELS
ROOT = gmid.ROOT

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
SEGMENTS = 16
LADDER_OHM = 400.0
REFERENCE_OHM = 20.0
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
HEAD_OHM_M = 35e-6                  # rppd contact resistance times width
MISMATCH_PCT_UM = 1.5               # rppd sheet mismatch, % times sqrt(um2)
SEGMENT_W_UM, SEGMENT_L_UM = 50.0, 4.54

# ------------------------------------------------------------------------------
# Tap switch
# ------------------------------------------------------------------------------
NMOS_W_UM, PMOS_W_UM = 24.0, 48.0
# corner: section, passives, temperature, supply, gate lift measured by selects.py
CORNERS = {"tt": ("mos_tt", "typ", 27, 1.2, 1.148), "ss_cold": ("mos_ss", "wcs", -10, 1.08, 1.197),
           "ff_hot": ("mos_ff", "bcs", 85, 1.32, 1.106)}

# ------------------------------------------------------------------------------
# X settling model
# ------------------------------------------------------------------------------
# Summing node from the feedback factor Cf / (Cs + Cf + Cp) = 0.0714 that the
# stability bench measures at tt; the OTA as an integrator with its gain at
# 10 MHz times 10 MHz (ota_gbw_mhz, stability bench); the select delay from the
# last decision to the gate at VDD/2 as the settle run shows it. The capacitance
# on X is measured below.
CS_F = 0.5e-12
CF_F = 62.5e-15
CP_F = 0.31e-12
CTAP_F = 0.1e-12
STEP_V = 0.056                      # one segment plus a 25 mV comparator error
AFTER_S = 6e-9
OTA_GBW_HZ = {"tt": 2.61e9, "ss_cold": 2.62e9, "ff_hot": 2.47e9}
SELECT_S = {"tt": 1.26e-9, "ss_cold": 1.94e-9, "ff_hot": 0.87e-9}
EXTRACTED = os.path.join(ROOT, "build", "extracted", "rdac_merged.spice")


def segment_ohm(sheet):
    weff = SEGMENT_W_UM + 0.006
    return sheet * SEGMENT_L_UM / weff + 2 * HEAD_OHM_M / (SEGMENT_W_UM * 1e-6)


def thevenin(segment, tap=8):
    below = tap * segment + REFERENCE_OHM
    above = (SEGMENTS - tap) * segment + REFERENCE_OHM
    return below * above / (below + above)


def gate_ohm(corner, taps=np.linspace(0.35, 0.85, 26)):
    """Resistance of one transmission gate against tap voltage, by ngspice.

    The PMOS n-well sits on the tap and the NMOS in the substrate, as in
    rdac.spice.
    """
    section, _, temp, vdd, boost = CORNERS[corner]
    deck = f"""tap switch resistance
.lib {MODELS}/models/cornerMOSlv.lib {section}
.temp {temp}
vgn gn 0 {boost * vdd}
vgp gp 0 0
vt  t  0 0.6
vx  x  t 1m
xn  t gn x 0 sg13_lv_nmos w={NMOS_W_UM}u l=0.13u ng=6
xp  t gp x t sg13_lv_pmos w={PMOS_W_UM}u l=0.13u ng=12
.control
set num_threads=1
dc vt {taps[0]} {taps[-1]} {taps[1] - taps[0]}
wrdata ron.txt 1m/abs(i(vx))
.endc
.end
"""
    stdout, (text,) = gmid.run_deck(deck, ["ron.txt"])
    if text is None:
        sys.exit(f"rdac: ngspice failed at {corner}\n{stdout[-1500:]}")
    data = np.loadtxt(text.splitlines())
    return data[:, 0], data[:, 1]


def x_capacitance(corner, frequency=100e6):
    """Capacitance on X_p in an AC run with everything attached but Cs.

    The extracted rdac (merged fingers) with every tap and calibration gate
    off, the sub-ADC with its hold switches open, and the sampler off.
    Cs is left out, because the model below carries it apart.
    """
    if not os.path.exists(EXTRACTED):
        sys.exit(f"rdac: {EXTRACTED} is missing; run make extracted first")
    section, passives, temp, vdd, _ = CORNERS[corner]
    taps = " ".join(f"t{k}" for k in range(1, 16))
    off = " ".join(["0"] * 16) + " " + " ".join(["vdd"] * 16) + " 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd"
    rails = " ".join(f"p{k}" for k in range(1, 16)) + " " + " ".join(f"n{k}" for k in range(1, 16))
    deck = f"""capacitance on X
.lib {MODELS}/models/cornerMOSlv.lib {section}
.lib {MODELS}/models/cornerRES.lib res_{passives}
.lib {MODELS}/models/cornerCAP.lib cap_{passives}
.lib {MODELS}/models/cornerDIO.lib dio_tt
.temp {temp}
.include {EXTRACTED}
.include {ROOT}/circuit/hold_line.spice
.include {ROOT}/circuit/comparator.spice
.include {ROOT}/circuit/subadc.spice
.include {ROOT}/circuit/bootstrap_switch.spice
vdd    vdd 0 {vdd}
vrefp  refp 0 0.85
vrefn  refn 0 0.35
rrefp  refp vrefp 20
rrefn  refn vrefn 20
vx     xp 0 dc 0.6 ac 1
vxn    xn 0 0.6
vin    in 0 0.6
xdac   vrefp vrefn {taps} xp xn {off} vdd 0 rdac
xadc   xp xn {taps} 0 0 {rails} vdd 0 subadc
xsmp   in xp 0 vdd vdd 0 bootstrap_switch
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let cx = -imag(i(vx)) / (2 * pi * {frequency})
print cx
.endc
.end
"""
    stdout, _ = gmid.run_deck(deck)
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "cx" and parts[1] == "=":
            return float(parts[2])
    sys.exit(f"rdac: no capacitance from the AC run at {corner}\n{stdout[-1500:]}")


def x_error(gate, source, unity_hz, cx, step=STEP_V, after=AFTER_S):
    """X minus its final level `after` seconds after the gate turns on.

    Tap, X, summing node and the OTA as an integrator, linear.
    """
    omega = 2 * np.pi * unity_hz
    mass = np.array([[CTAP_F, 0, 0, 0], [0, cx + CS_F, -CS_F, 0],
                     [0, -CS_F, CS_F + CF_F + CP_F, -CF_F], [0, 0, 0, 1.0]])
    stiffness = np.array([[-1 / source - 1 / gate, 1 / gate, 0, 0], [1 / gate, -1 / gate, 0, 0],
                          [0, 0, 0, 0], [0, 0, -omega, 0]])
    rates, modes = np.linalg.eig(np.linalg.solve(mass, stiffness))
    weights = np.linalg.solve(modes, np.array([0, -step, 0, 0.0]))
    state = modes @ (weights * np.exp(rates * after))
    return abs(state[1].real)


def main():
    print("ladder")
    for corner, sheet in SHEET.items():
        segment = segment_ohm(sheet)
        current = 0.5 / (SEGMENTS * segment + 2 * REFERENCE_OHM)
        print(f"  {corner:4s}  segment {segment:6.2f} Ohm   mid-ladder Thevenin {thevenin(segment):6.1f} Ohm"
              f"   current {current * 1e6:5.0f} uA   span {current * SEGMENTS * segment:.4f} V")
    area = SEGMENT_W_UM * SEGMENT_L_UM
    print(f"  segment {SEGMENT_W_UM:g} x {SEGMENT_L_UM:g} um = {area:.0f} um2,"
          f" sigma {MISMATCH_PCT_UM / np.sqrt(area):.3f} %")

    print("tap switch and source at the worst tap")
    for corner, (_, passives, _, _, _) in CORNERS.items():
        taps, ohms = gate_ohm(corner)
        segment = segment_ohm(SHEET[passives])
        ladder = np.array([thevenin(segment, tap) for tap in range(SEGMENTS + 1)])
        levels = 0.35 + np.arange(SEGMENTS + 1) * 0.5 / SEGMENTS
        gates = np.interp(levels, taps, ohms)
        worst = int(np.argmax(gates + ladder))
        cx = x_capacitance(corner)
        error = x_error(gates[worst], ladder[worst], OTA_GBW_HZ[corner], cx, after=AFTER_S - SELECT_S[corner])
        print(f"  {corner:8s} gate {gates[worst]:4.0f} Ohm + ladder {ladder[worst]:4.0f} Ohm at tap {worst},"
              f" X {cx * 1e15:4.0f} fF besides Cs, OTA {OTA_GBW_HZ[corner] / 1e9:.2f} GHz,"
              f" gate on {SELECT_S[corner] * 1e9:.2f} ns after the decision:"
              f" {error * 1e3:.3f} mV at decision + 6 ns for {STEP_V * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
