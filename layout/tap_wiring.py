#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tap_wiring.py   wiring capacitance of every tap of the extracted line
# ---------------------------------------------------------------------------
"""Sum the extracted capacitors on each tap net; print each side's mean and spread over taps 0 to 16."""

import os
import re
import sys
from collections import defaultdict

TAP = re.compile(r"TAP[PN]\d+$")


def capacitance(text):
    farads = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        value = float(re.sub(r"(?i)f$", "e-15", words[3]))
        for net in words[1:3]:
            farads[net] += value
    return farads


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    farads = capacitance(open(path).read())
    taps = {net: value * 1e15 for net, value in farads.items() if TAP.match(net)}
    if len(taps) != 34:
        sys.exit(f"found {len(taps)} tap nets with capacitance, expected 34")

    sides = {}
    spreads = []
    for side in "PN":
        values = [value for net, value in taps.items() if net[3] == side]
        sides[side] = sum(values) / len(values)
        spreads.append(100 * (max(values) - min(values)) / sides[side])
        print(f"tap{side.lower()}_ff = {sides[side]:.4g}")
    print(f"spread_pct = {round(max(spreads), 3)}")

    # P and N differ by the cell's own layout, equally on every tap
    print(f"side_difference_pct = {200 * abs(sides['P'] - sides['N']) / (sides['P'] + sides['N']):.4g}")


if __name__ == "__main__":
    main()
