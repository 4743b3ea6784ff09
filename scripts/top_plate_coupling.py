#!/usr/bin/env python3
# ------------------------------------------------------------
# top_plate_coupling.py  top plates' largest coupling to switching nets
# ------------------------------------------------------------
"""Prints the largest extracted capacitance from top_p or top_n to a net
that switches while a conversion runs.

    python3 scripts/top_plate_coupling.py [NETLIST]

NETLIST is $SIGNOFF_NETLIST unless given: the core's flat extraction, whose
nets keep the schematic's names. Such nets are the DAC controls at the core's
pins, at the buffers' outputs and inside the DAC's drivers, and the
comparator's clock and outputs. sample, sw and sw_b move only at the sampling
instant, and vcm_en only at power-down, so they are left out, as are the
bottom plates, which are the DAC itself.
"""
import os
import re
import sys

TOP_PLATES = ("top_p", "top_n")
SWITCHING = re.compile(r"(d?c[pn]\d|xdac_c[pn]\d_b|clkc|clkc_a|cmp_[pn]|out[pn])")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+0-9.e]+)(meg|[afpnum])?")


def farads(text):
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    return float(number) * (1e6 if suffix == "meg" else SCALE.get(suffix or "", 1))


def couplings(path):
    """{(top plate, net): farads} over every capacitor between the two."""
    found = {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) < 4 or words[0][0] not in "Cc":
                continue
            a, b = words[1].lower(), words[2].lower()
            for plate, other in ((a, b), (b, a)):
                if plate in TOP_PLATES and other not in TOP_PLATES:
                    found[plate, other] = found.get((plate, other), 0.0) + farads(words[3])
    return found


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("no netlist: give one or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    found = couplings(path)
    plates = {plate for plate, _ in found}
    if plates != set(TOP_PLATES):
        print(f"{path} holds capacitors on {sorted(plates)}, not on both top plates", file=sys.stderr)
        return 1
    switching = {key: value for key, value in found.items() if SWITCHING.fullmatch(key[1])}
    for plate in TOP_PLATES:
        mine = {net: value for (top, net), value in switching.items() if top == plate}
        net = max(mine, key=mine.get) if mine else "none"
        print(f"{plate}: largest to {net}, {mine.get(net, 0.0) * 1e15:.4f} fF")
    largest = max(switching.values(), default=0.0)
    print(f"largest_ff = {largest * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
