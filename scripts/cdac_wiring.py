#!/usr/bin/env python3
# ------------------------------------------------------------
# cdac_wiring.py  DAC wiring capacitance per unit, from extraction
# ------------------------------------------------------------
"""Usage: python3 scripts/cdac_wiring.py [build/extracted/cdac.spice]

The wiring of a capacitor is every extracted capacitor between its top plate
and its bottom-plate net that is not a MIM unit. A top plate's capacitance to
everything but its own bottom plates is its share of the parasitic Cp, where
the coupling to the other top plate counts twice in the differential Cp.
"""
import re
import sys
from collections import Counter, defaultdict

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def farads(text):
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text).groups()
    return float(number) * SCALE[suffix.lower()]


def read(path):
    """MIM units by (top, bottom) and wiring capacitance by unordered net pair."""
    lines = []
    for line in open(path):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    units, wiring = Counter(), defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and MIM in fields:
            units[fields[1], fields[2]] += 1
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            wiring[frozenset(fields[1:3])] += farads(fields[3])
    return units, wiring


def main(path="build/extracted/cdac.spice"):
    units, wiring = read(path)
    print(f"DAC wiring from {path}")
    print(f"{'side':<6}{'cap':<5}{'units':>6}{'wiring fF':>12}{'per unit fF':>13}")
    for side in "pn":
        top = f"top_{side}"
        per_unit = []
        for k in range(10):
            bottom = f"b{side}{k}"
            count = units[top, bottom]
            total = wiring[frozenset((top, bottom))] * 1e15
            share = total / count if count else float("nan")
            per_unit.append(share)
            print(f"{side:<6}{'c' + str(k):<5}{count:>6}{total:>12.3f}{share:>13.4f}")
        print(f"{side:<6}spread of the per-unit wiring {max(per_unit) - min(per_unit):.4f} fF")

    print()
    for side, other_side in ("pn", "np"):
        top, facing = f"top_{side}", f"top_{other_side}"
        own = {f"b{side}{k}" for k in range(10)}
        ground = wiring[frozenset((top, "vss"))] * 1e15
        across = wiring[frozenset((top, facing))] * 1e15
        every = sum(value for pair, value in wiring.items() if top in pair) * 1e15
        parasitic = sum(value for pair, value in wiring.items() if top in pair and not pair & own) * 1e15
        rest = parasitic - ground - across
        print(f"{top} to vss {ground:.2f} fF, to every net {every:.2f} fF")
        print(f"{top} to all but its own bottom plates {parasitic:.2f} fF: vss {ground:.2f} fF, "
              f"{facing} {across * 1e3:.0f} aF, the rest {rest * 1e3:.0f} aF")


if __name__ == "__main__":
    main(*sys.argv[1:2])
