#!/usr/bin/env python3
# ==============================================================================
# selects.py  Boosted tap select levels at each corner
# ==============================================================================
"""Print the level of a boosted gate line and the lift it implies.

The line's load is mostly the channel of two 16 um tap NMOS, whose capacitance
with the channel held by the taps is not in the gm/ID tables, so the level is
taken from an ngspice run of selects.spice driving rdac.spice (schematic, kit
models), with code 8 selected.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = gmid.MODELS
CORNERS = {"tt": ("tt", "typ", 27, 1.2), "ss_cold": ("ss", "wcs", -10, 1.08),
           "ff_hot": ("ff", "bcs", 85, 1.32)}
LIFT_FF = 30.4
LIMIT_V = 1.6


def deck(process, passives, temp, vdd):
    taps = " ".join(f"t{k}" for k in range(1, 16))
    sel = " ".join("sel_on" if j == 8 else "0" for j in range(16))
    g = " ".join(f"g{j}" for j in range(16))
    gb = " ".join(f"gb{j}" for j in range(16))
    idle = " ".join(["0"] * 6) + " " + " ".join(["vdd"] * 6)
    return f"""boosted select level
.lib {MODELS}/models/cornerMOSlv.lib mos_{process}
.lib {MODELS}/models/cornerRES.lib res_{passives}
.lib {MODELS}/models/cornerCAP.lib cap_{passives}
.lib {MODELS}/models/cornerDIO.lib dio_tt
.temp {temp}
.include {ROOT}/circuit/selects.spice
.include {ROOT}/circuit/rdac.spice
vdd    vdd 0 {vdd}
vrefp  refp 0 0.85
vrefn  refn 0 0.35
rrefp  refp vrefp 20
rrefn  refn vrefn 20
vsel   sel_on 0 pulse(0 {vdd} 2n 60p 60p 20n 50n)
vboost boost_on 0 pulse(0 {vdd} 2n 60p 60p 20n 50n)
xsel   boost_on {sel} {g} {gb} vdd 0 selects
xdac   vrefp vrefn {taps} xp xn {g} {gb} {idle} vdd 0 rdac
cxp    xp 0 0.8p
cxn    xn 0 0.8p
.tran 10p 15n
.control
set num_threads=1
run
meas tran level find v(g8) at=10n
meas tran bump max v(g7)
meas tran dip min v(g7)
.endc
.end
"""


def measure(corner):
    stdout, _ = gmid.run_deck(deck(*CORNERS[corner]))
    values = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] in ("level", "bump", "dip") and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    if len(values) != 3:
        sys.exit(f"selects: ngspice gave no levels at {corner}\n{stdout[-1500:]}")
    return values


def main():
    print(f"lift capacitor 4.5 x 4.5 um cap_cmim: {LIFT_FF:.0f} fF")
    for corner, (_, _, _, vdd) in CORNERS.items():
        values = measure(corner)
        lift = values["level"] / vdd - 1
        line = LIFT_FF * (1 - lift) / lift
        print(f"  {corner:8s} selected line {values['level']:.3f} V ({1 + lift:.3f} x VDD, line about"
              f" {line:.0f} fF), {LIMIT_V - values['level']:.3f} V below the limit;"
              f" idle line between {values['dip'] * 1e3:+.0f} and {values['bump'] * 1e3:+.0f} mV")


if __name__ == "__main__":
    main()
