#!/usr/bin/env python3
# ------------------------------------------------------------------
# wake_symbols.py : symbol sources of the wake bench
# ------------------------------------------------------------------
# Prints the four tx_mux4 sources of bench/wake.sp, which are pasted into the deck.
import sys

UNIT_INTERVAL = 0.625                 # ns
EDGE          = 0.06                  # ns
PATTERN_START = 330.0                 # ns, symbol 0 of the pattern
PATTERN       = [0, 2, 0, 3, 2, 2, 3, 1, 0, 1, 2, 1, 1, 3, 3]
WAKE_SPACING  = 540.0                 # ns between the two wakes

# pattern over the last idle word, the balanced word and the first four symbols of each wake
FIRST, LAST = 820.0, 842.5
WINDOWS = [(FIRST, LAST), (FIRST + WAKE_SPACING, LAST + WAKE_SPACING)]


def symbol_at(time):
    return PATTERN[round((time - PATTERN_START) / UNIT_INTERVAL) % len(PATTERN)]


def instant(time):
    return ("%.3f" % time).rstrip("0").rstrip(".") + "n"


def level(bit):
    return "{vdd}" if bit else "0"


def source(name, node, bit, inverted):
    def value(symbol):
        return ((symbol >> bit) & 1) ^ inverted

    # level 3 until rx_cgfe's bias has settled, then level 0 until the first window
    points = [("0", "0")]
    if not inverted:
        points.append(("20n", "{vdd}"))
    points += [("300n", level(value(3))), ("300.06n", level(value(0)))]
    previous = 0
    for first, last in WINDOWS:
        for k in range(round((last - first) / UNIT_INTERVAL)):
            time = first + k * UNIT_INTERVAL
            symbol = symbol_at(time)
            if value(symbol) != value(previous):
                points.append((instant(time), level(value(previous))))
                points.append((instant(time + EDGE), level(value(symbol))))
            previous = symbol

    # continuation lines of at most 100 characters
    lines, line = [], f"{name:<5} {node:<5} 0  pwl("
    for item in (f"{t} {v}" for t, v in points):
        if len(line) + len(item) + 1 > 100:
            lines.append(line.rstrip())
            line = "+" + " " * 16
        line += item + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


if __name__ == "__main__":
    for name, node, bit, inverted in [("vam", "sam", 1, 0), ("vabm", "sabm", 1, 1),
                                      ("val", "sal", 0, 0), ("vabl", "sabl", 0, 1)]:
        sys.stdout.write(source(name, node, bit, inverted) + "\n")
