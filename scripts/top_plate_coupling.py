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

from cdac_wiring import read

TOP_PLATES = ("top_p", "top_n")
SWITCHING = re.compile(r"(d?c[pn]\d|xdac_c[pn]\d_b|clkc|clkc_a|cmp_[pn]|out[pn])")


def couplings(path):
    """{(top plate, net): farads} over every capacitor between the two."""
    _, wiring = read(path)
    found = {}
    for pair, value in wiring.items():
        for plate in pair & set(TOP_PLATES):
            others = pair - {plate}
            if len(others) == 1 and not others & set(TOP_PLATES):
                found[plate, next(iter(others))] = value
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
