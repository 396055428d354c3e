#!/usr/bin/env python3
# ------------------------------------------------------------------
# check_wires.py : decks carry the drawn rx_cgfe's wire resistances
# ------------------------------------------------------------------
import re
import sys

DECKS = ["ip/rx/rx_lane.sp", "bench/rxfe.sp", "bench/wake.sp", "bench/strobe.sp", "bench/characterise.cpp"]
ROWS = {"inp": "pin inp to CG source", "inn": "pin inn to CG source", "vdd": "loads to pin vdd, both sides"}


def printed(path):
    values = {}
    with open(path) as table:
        for line in table:
            for wire, row in ROWS.items():
                if line.startswith(row):
                    values[wire] = float(line[len(row):].split()[-2])
    missing = sorted(set(ROWS) - set(values))
    if missing:
        sys.exit(f"{path}: no row for {', '.join(missing)}")
    return values


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check_wires.py WIRES_TABLE")
    values = printed(sys.argv[1])
    element = re.compile(r"rwire_.*?(inp|inn|vdd)\b.*?(\d+\.\d+)")
    failures = 0
    for deck in DECKS:
        found = set()
        with open(deck) as text:
            for number, line in enumerate(text, 1):
                match = element.search(line)
                if not match:
                    continue
                wire, value = match.group(1), float(match.group(2))
                found.add(wire)
                if abs(value - values[wire]) > 0.0005:
                    print(f"{deck}:{number}: {wire} wire {value} ohm, layout gives {values[wire]:.3f}")
                    failures += 1
        for wire in sorted(set(ROWS) - found):
            print(f"{deck}: no {wire} wire element")
            failures += 1
    if failures:
        sys.exit(1)
    print(f"wire elements agree with the layout in {len(DECKS)} decks")


if __name__ == "__main__":
    main()
