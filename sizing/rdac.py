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

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
SEGMENTS = 16
LADDER_OHM = 1000.0
REFERENCE_OHM = 20.0
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
HEAD_OHM_M = 35e-6                  # rppd contact resistance times width
MISMATCH_PCT_UM = 1.5               # rppd sheet mismatch, % times sqrt(um2)
SEGMENT_W_UM, SEGMENT_L_UM = 40.0, 9.2

# ------------------------------------------------------------------------------
# Tap switch
# ------------------------------------------------------------------------------
NMOS_W_UM, PMOS_W_UM = 16.0, 32.0
# corner: section, temperature, supply, gate lift measured by selects.py
CORNERS = {"tt": ("mos_tt", 27, 1.2, 1.148), "ss_cold": ("mos_ss", -10, 1.08, 1.197),
           "ff_hot": ("mos_ff", 85, 1.32, 1.106)}

# ------------------------------------------------------------------------------
# X settling model
# ------------------------------------------------------------------------------
CS_F = 0.5e-12
CF_F = 62.5e-15
CP_F = 0.2e-12                      # summing node: OTA input pair and switches
CX_F = 0.6e-12                      # X: tap switch junctions, 15 comparator inputs, sampler
CTAP_F = 0.1e-12
STEP_V = 0.047                      # half a segment of DAC common mode plus the full redundancy
AFTER_S = 6e-9
SELECT_S = 1.5e-9                   # decision to tap gate on, slow corner


def segment_ohm(sheet):
    weff = SEGMENT_W_UM + 0.006
    return sheet * SEGMENT_L_UM / weff + 2 * HEAD_OHM_M / (SEGMENT_W_UM * 1e-6)


def thevenin(segment, tap=8):
    below = tap * segment + REFERENCE_OHM
    above = (SEGMENTS - tap) * segment + REFERENCE_OHM
    return below * above / (below + above)


def gate_ohm(corner, taps=np.linspace(0.35, 0.85, 26)):
    """Resistance of one transmission gate against tap voltage, by ngspice."""
    section, temp, vdd, boost = CORNERS[corner]
    deck = f"""tap switch resistance
.lib {MODELS}/models/cornerMOSlv.lib {section}
.temp {temp}
vgn gn 0 {boost * vdd}
vgp gp 0 0
vt  t  0 0.6
vx  x  t 1m
xn  t gn x t sg13_lv_nmos w={NMOS_W_UM}u l=0.13u ng=4
xp  t gp x t sg13_lv_pmos w={PMOS_W_UM}u l=0.13u ng=8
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


def x_error(total_ohm, unity_hz, step=STEP_V, after=AFTER_S - SELECT_S):
    """X minus its final level after `after` seconds: tap, X, summing node, OTA as integrator."""
    gate = total_ohm / 2
    source = total_ohm - gate
    omega = 2 * np.pi * unity_hz
    mass = np.array([[CTAP_F, 0, 0, 0], [0, CX_F + CS_F, -CS_F, 0],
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
        print(f"  {corner:4s}  segment {segment:6.2f} Ohm   mid-ladder Thevenin {thevenin(segment):6.1f} Ohm"
              f"   current {0.5 / (SEGMENTS * segment + 2 * REFERENCE_OHM) * 1e6:5.0f} uA")
    area = SEGMENT_W_UM * SEGMENT_L_UM
    print(f"  segment {SEGMENT_W_UM:g} x {SEGMENT_L_UM:g} um = {area:.0f} um2,"
          f" sigma {MISMATCH_PCT_UM / np.sqrt(area):.3f} %")

    print("tap switch, both bulks on the tap")
    worst = {}
    for corner in CORNERS:
        taps, ohms = gate_ohm(corner)
        worst[corner] = ohms.max()
        print(f"  {corner:8s} worst {ohms.max():5.0f} Ohm at {taps[ohms.argmax()]:.2f} V,"
              f" best {ohms.min():5.0f} Ohm")
    budget = thevenin(segment_ohm(SHEET["wcs"])) + worst["ss_cold"]
    print(f"  ss_cold gate plus ladder and references: {budget:.0f} Ohm (budget 500)")

    print(f"X settling model, {STEP_V * 1e3:.0f} mV step, {(AFTER_S - SELECT_S) * 1e9:.1f} ns"
          " after the gate turns on")
    for unity in (1.5e9, 1.0e9, 0.55e9):
        for total in (300, 500):
            print(f"  OTA unity {unity / 1e9:4.2f} GHz, {total} Ohm: {x_error(total, unity) * 1e3:.3f} mV")


if __name__ == "__main__":
    main()
