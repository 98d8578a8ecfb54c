# ==============================================================================
# terminals.py  Largest voltage across any MOS terminal pair
# ==============================================================================
"""Largest |V(a) - V(b)| over every terminal pair of every sg13_lv device.

Devices and their nodes come from the expanded listing that ngspice writes
(`listing e`); node voltages from the raw file of the same run, which must
hold every node.
"""

import itertools
import re
import sys

import numpy as np

from measure import raw, stage

DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\S*\.nsg13_lv_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)
PAIRS = list(itertools.combinations(range(4), 2))
TERMINALS = "dgsb"


def devices(listing):
    """(name, [d, g, s, b]) for each sg13_lv device of an expanded listing."""
    found = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if match:
            found.append((match.group(1).lower(), [node.lower() for node in match.groups()[1:]]))
    if not found:
        raise stage.MeasureError("the listing names no sg13_lv device")
    return found


def node_voltage(data, node, length):
    if node in ("0", "gnd"):
        return np.zeros(length)
    return raw.vector(data, f"v({node})")


def worst(data, found):
    """(volts, device, pair) of the largest terminal-pair voltage."""
    length = raw.vector(data, "time").size
    best = (-1.0, "", "")
    for name, nodes in found:
        voltages = [node_voltage(data, node, length) for node in nodes]
        for first, second in PAIRS:
            peak = float(np.abs(voltages[first] - voltages[second]).max())
            if peak > best[0]:
                best = (peak, name, TERMINALS[first] + TERMINALS[second])
    return best


def figures(data, found, vdd):
    volts, name, pair = worst(data, found)
    # every powered inverter holds the supply across a terminal pair
    if volts < 0.9 * vdd:
        raise stage.MeasureError(f"no terminal pair reaches the supply ({volts:.3f} V): the run did not power up")
    print(f"# worst pair v{pair} of {name}")
    return {"terminal_max_v": volts, "devices": len(found)}


def main():
    with open(stage.run_file("listing.txt")) as handle:
        found = devices(handle.read())
    data = raw.read(stage.run_file("stress.raw"))
    stage.report(figures(data, found, stage.supply()))


if __name__ == "__main__":
    sys.exit(main())
