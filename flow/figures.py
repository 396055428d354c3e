#!/usr/bin/env python3
# ------------------------------------------------------------------
# figures.py : slack, violations and area of a finished flow run
# ------------------------------------------------------------------
import json
import math
import sys

CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where} is {value!r}")
    # OpenSTA reports an unconstrained design as a slack of about 1e30
    if abs(value) >= 1e29:
        raise FlowError(f"{where} is {value!r}, no constrained path")
    return float(value)


def count(value, where):
    value = number(value, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where} is {value!r}, not a count")
    return int(value)


def metrics(path):
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path} ({error})")
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowError(f"no {key} in {path}")
    return data[key]


def corner_slacks(path):
    slacks = {}
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error})")
    for line in lines:
        words = line.split()
        if len(words) != 5 or words[1] != "setup" or words[3] != "hold" or words[0] not in CORNERS:
            raise FlowError(f"{path}: unread line {line!r}")
        try:
            setup, hold = float(words[2]), float(words[4])
        except ValueError:
            raise FlowError(f"{path}: unread line {line!r}")
        if words[0] in slacks:
            raise FlowError(f"{path}: corner {words[0]} twice")
        slacks[words[0]] = (number(setup, f"{words[0]} setup slack"), number(hold, f"{words[0]} hold slack"))
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"{path}: no corner {corner}")
    return slacks


def figures(logs, reports):
    final_path = f"{logs}/6_report.json"
    route_path = f"{logs}/5_2_route.json"
    final = metrics(final_path)
    route = metrics(route_path)
    slacks = corner_slacks(f"{reports}/corner_slack.txt")

    # Both corners come from the final report's own session, so their worst must be the metric.
    setup = min(slack[0] for slack in slacks.values())
    hold = min(slack[1] for slack in slacks.values())
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        reported = number(metric(final, key, final_path), key)
        if abs(reported - worst) > 0.002:
            raise FlowError(f"worst {name} slack {worst:.4f} ns of the corners differs from {key} {reported:.4f}")

    markers = count(metric(route, "detailedroute__route__drc_errors", route_path), "routing markers")
    antennas = count(metric(route, "detailedroute__antenna__violating__nets", route_path), "antenna nets")
    area = number(metric(final, "finish__design__instance__area", final_path), "instance area")
    cells = count(metric(final, "finish__design__instance__count__stdcell", final_path), "cell count")

    printed = [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}")]
    for corner in CORNERS:
        printed.append((f"setup_slack_{corner}_ns", f"{slacks[corner][0]:.4f}"))
        printed.append((f"hold_slack_{corner}_ns", f"{slacks[corner][1]:.4f}"))
    printed += [("route_violations", str(markers + antennas)), ("route_markers", str(markers)),
                ("antenna_nets", str(antennas)), ("logic_area_um2", f"{area:.0f}"), ("logic_cells", str(cells))]
    return printed


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py LOGS REPORTS", file=sys.stderr)
        return 2
    try:
        printed = figures(*arguments)
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
