#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  Extracted rdac with parallel fingers merged
# ==============================================================================
"""Write the netlist that the stage benches simulate for the drawn rdac.

    python3 layout/merge_fingers.py build/extracted/rdac.spice build/extracted/rdac_merged.spice

Magic extracts every finger of a multi-finger transistor as its own device,
which puts 648 PSP instances in rdac where the schematic has 76, and device
evaluation is most of a stage run's cost. Fingers that share gate, bulk,
length, model and the same two channel terminals are one transistor, so they
are written as one device with their widths, junction areas and perimeters
summed and ng set to their count. Every other line, the wiring capacitors
included, is copied unchanged.
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    found = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r}")
        key, value = item.split("=", 1)
        found[key.lower()] = value
    return found


def merge(lines):
    """Netlist lines with parallel fingers merged, in the order of their first finger."""
    groups = {}
    order = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            order.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "ng" in values or "m" in values:
            raise NetlistError(f"{name} already carries ng or m")
        first, second = sorted((drain, source))
        key = (model.lower(), gate, bulk, values.get("l"), first, second)
        if key not in groups:
            groups[key] = dict(name=name, fingers=0, sums={"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0},
                               other={k: v for k, v in values.items() if k not in SUMMED})
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["sums"]["w"] += number(values["w"])
        # junctions follow their terminal, whichever way the finger was drawn
        flipped = drain != first
        group["sums"]["ad"] += number(values["as" if flipped else "ad"])
        group["sums"]["as"] += number(values["ad" if flipped else "as"])
        group["sums"]["pd"] += number(values["ps" if flipped else "pd"])
        group["sums"]["ps"] += number(values["pd" if flipped else "ps"])
    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        model, gate, bulk, _, first, second = entry
        sums = group["sums"]
        other = " ".join(f"{k}={v}" for k, v in group["other"].items())
        merged.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={sums['w']:.6g} "
                      f"ng={group['fingers']} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                      f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} {other}".rstrip())
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED OUTPUT")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    devices = sum(1 for line in lines if MOS.match(line.strip()))
    kept = sum(1 for line in merged if MOS.match(line.strip()))
    if devices == 0:
        raise NetlistError(f"{sys.argv[1]} holds no sg13_lv transistor")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[2]} made by layout/merge_fingers.py from {sys.argv[1]}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {devices} fingers into {kept} transistors")


if __name__ == "__main__":
    main()
