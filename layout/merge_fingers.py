#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist"""

import re
import sys
from collections import OrderedDict

AREAS = {"d": ("ad", "pd"), "s": ("as", "ps")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match[1]) * SCALE[match[2]]


def main(source, target):
    lines = open(source).read().splitlines()
    out, groups, merged = [], OrderedDict(), 0

    # Group MOS lines by their terminals, model and finger size
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].startswith("sg13_lv_"):
            name, drain, gate, source_net, bulk, model = fields[:6]
            params = dict(item.split("=", 1) for item in fields[6:])
            if "m" in params or "ng" in params:
                out.append(line)
                continue
            first, second = sorted((drain, source_net))
            key = (first, second, gate, bulk, model, params["w"], params["l"])
            groups.setdefault(key, []).append((name, drain, params))
            if len(groups[key]) == 1:
                out.append(key)
        else:
            out.append(line)

    # Write one device for each group, with the summed junctions spread over m
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        first, second, gate, bulk, model, width, length = item
        fingers = groups[item]
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for _, drain, params in fingers:
            sides = ("d", "s") if drain == first else ("s", "d")
            for side, net_side in zip(sides, ("d", "s")):
                area, perimeter = AREAS[side]
                totals[AREAS[net_side][0]] += number(params[area])
                totals[AREAS[net_side][1]] += number(params[perimeter])
        count = len(fingers)
        merged += count - 1
        extra = " ".join(f"{key}={value / count:.6g}" for key, value in totals.items())
        text.append(f"{fingers[0][0]} {first} {gate} {second} {bulk} {model} {extra} "
                    f"w={width} l={length} pre_layout=0 m={count}")
    open(target, "w").write("\n".join(text) + "\n")
    print(f"merge_fingers: {source} -> {target}, {merged} fingers merged into their neighbours")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
