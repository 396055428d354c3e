#!/usr/bin/env python3
# ------------------------------------------------------------------
# figures.py : slack, violations and counts of a finished flow run
# ------------------------------------------------------------------
import json
import math
import os
import re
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


def read_lines(path):
    try:
        with open(path) as file:
            return file.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error})")


def corner_slacks(path):
    slacks = {}
    for line in read_lines(path):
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


def timing_counts(path):
    unconstrained = None
    sinks = None
    for line in read_lines(path):
        words = line.split()
        if len(words) == 2 and words[0] == "unconstrained_endpoints" and unconstrained is None:
            unconstrained = whole(words[1], "unconstrained endpoints", path)
        elif len(words) == 6 and words[0] == "strobe_sinks" and words[2] == "rise" and words[4] == "fall" \
                and sinks is None:
            sinks = (whole(words[3], "rising strobe sinks", path), whole(words[5], "falling strobe sinks", path))
        else:
            raise FlowError(f"{path}: unread line {line!r}")
    if unconstrained is None:
        raise FlowError(f"{path}: no unconstrained endpoints")
    if sinks is None:
        raise FlowError(f"{path}: no strobe sinks")
    return unconstrained, sinks


def whole(word, what, path):
    if not word.isdigit():
        raise FlowError(f"{path}: {what} is {word!r}")
    return int(word)


# Yosys's stat lists each cell after the total, as "  1540 5.08E+04 cells" then
# "   731 3.58E+04   sg13g2_dfrbpq_1". A hardened block is listed by its own name.
CELL_NAME = re.compile(r"^[A-Za-z_]\w*$")
FLIP_FLOP = re.compile(r"^sg13g2_s?df\w*$")


def synthesis_counts(path):
    modules = 0
    total = None
    by_cell = {}
    listing = False
    for line in read_lines(path):
        if line.startswith("=== "):
            modules += 1
            listing = False
            continue
        words = line.split()
        if len(words) == 3 and words[0].isdigit() and words[2] == "cells":
            if total is not None:
                raise FlowError(f"{path}: two cell totals")
            total = int(words[0])
            listing = True
        elif listing and len(words) == 3 and words[0].isdigit() and CELL_NAME.match(words[2]):
            if words[2] in by_cell:
                raise FlowError(f"{path}: {words[2]} listed twice")
            by_cell[words[2]] = int(words[0])
        else:
            listing = False
    # The flow flattens the design, so one module holds every cell.
    if modules != 1:
        raise FlowError(f"{path}: {modules} modules, not one flat design")
    if total is None or not by_cell:
        raise FlowError(f"{path}: no cell statistics")
    if sum(by_cell.values()) != total:
        raise FlowError(f"{path}: cells listed add up to {sum(by_cell.values())}, not {total}")
    flip_flops = sum(number for name, number in by_cell.items() if FLIP_FLOP.match(name))
    macros = sum(number for name, number in by_cell.items() if not name.startswith("sg13g2_"))
    return flip_flops, total, macros


# Bash's times: the shell's own user and system time, then its children's, as "1m2.345s 0m0.500s"
TIMES_FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def children_seconds(path):
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) != 2 or len(lines[1].split()) != 2:
        raise FlowError(f"{path}: not the two lines of two times that times prints")
    seconds = 0.0
    for field in lines[1].split():
        match = TIMES_FIELD.match(field)
        if not match:
            raise FlowError(f"{path}: unread time {field!r}")
        seconds += 60 * int(match.group(1)) + float(match.group(2))
    return seconds


def cpu_minutes(before, after):
    spent = children_seconds(after) - children_seconds(before)
    if spent < 0:
        raise FlowError(f"CPU time went back by {-spent:.1f} s between {before} and {after}")
    return spent / 60


# The whole flow's time always, and each run's where the run reached its end
def cpu(work):
    printed = [("flow_cpu_minutes", cpu_minutes(f"{work}/times_before.txt", f"{work}/times_after.txt"))]
    for run, before, after in (("lane", "times_lane_before", "times_lane_after"),
                               ("top", "times_lane_after", "times_top_after")):
        if os.path.exists(f"{work}/{before}.txt") and os.path.exists(f"{work}/{after}.txt"):
            printed.append((f"{run}_cpu_minutes", cpu_minutes(f"{work}/{before}.txt", f"{work}/{after}.txt")))
    return [(name, f"{value:.1f}") for name, value in printed]


# Detailed routing's log: "[INFO DRT-0195] Start 0th optimization iteration." (or "4th guides
# tiles iteration") and, at its end, "[INFO DRT-0199]   Number of violations = 4330."
ITERATION_START = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.$")
ITERATION_END = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


# A later call of the router, after antenna repair, numbers its iterations from 0 again.
def route_iterations(path):
    markers = []
    started = None
    in_call = 0
    for line in read_lines(path):
        line = line.strip()
        match = ITERATION_START.match(line)
        if match:
            if started is not None:
                raise FlowError(f"{path}: iteration {started} has no violation count")
            started = int(match.group(1))
            if started == 0:
                in_call = 0
            if started != in_call:
                raise FlowError(f"{path}: iteration {started} after {in_call} iterations")
            continue
        match = ITERATION_END.match(line)
        if match:
            if started is None:
                raise FlowError(f"{path}: a violation count outside an iteration")
            markers.append(int(match.group(1)))
            started = None
            in_call += 1
    if started is not None:
        raise FlowError(f"{path}: iteration {started} has no violation count")
    if not markers:
        raise FlowError(f"{path}: no detailed routing iteration")
    return markers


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
    iterations = route_iterations(f"{logs}/5_2_route.log")
    if iterations[-1] != markers:
        raise FlowError(f"last iteration's {iterations[-1]} violations differ from {markers} routing markers")
    area = number(metric(final, "finish__design__instance__area", final_path), "instance area")
    cells = count(metric(final, "finish__design__instance__count__stdcell", final_path), "cell count")

    # Pins over Liberty's or the SDC's limits, at either corner
    slews = count(metric(final, "finish__timing__drv__max_slew", final_path), "slew violations")
    capacitances = count(metric(final, "finish__timing__drv__max_cap", final_path), "capacitance violations")
    fanouts = count(metric(final, "finish__timing__drv__max_fanout", final_path), "fanout violations")

    unconstrained, (rising, falling) = timing_counts(f"{reports}/timing_counts.txt")

    printed = [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}")]
    for corner in CORNERS:
        printed.append((f"setup_slack_{corner}_ns", f"{slacks[corner][0]:.4f}"))
        printed.append((f"hold_slack_{corner}_ns", f"{slacks[corner][1]:.4f}"))
    printed += [("route_violations", str(markers + antennas)), ("route_markers", str(markers)),
                ("antenna_nets", str(antennas)),
                ("route_markers_by_iteration", " ".join(str(number) for number in iterations)),
                ("electrical_violations", str(slews + capacitances + fanouts + unconstrained)),
                ("slew_violations", str(slews)),
                ("capacitance_violations", str(capacitances)), ("fanout_violations", str(fanouts)),
                ("unconstrained_endpoints", str(unconstrained)),
                ("strobe_sinks", str(rising + falling)), ("strobe_sinks_rising", str(rising)),
                ("strobe_sinks_falling", str(falling)),
                ("logic_area_um2", f"{area:.0f}"), ("logic_cells", str(cells))]
    return printed


# The rows read the worst of the two runs: the least slack and the most violations.
WORST = {"setup_slack_ns": min, "hold_slack_ns": min, "route_violations": max, "electrical_violations": max}


def both_runs(lane_logs, lane_reports, top_logs, top_reports):
    runs = {"lane": dict(figures(lane_logs, lane_reports)), "top": dict(figures(top_logs, top_reports))}
    printed = []
    for name, pick in WORST.items():
        values = [float(runs[run][name]) if name.endswith("_ns") else int(runs[run][name]) for run in runs]
        worst = pick(values)
        printed.append((name, f"{worst:.4f}" if name.endswith("_ns") else str(worst)))
    for run, values in runs.items():
        printed += [(f"{run}_{name}", value) for name, value in values.items()]
    return printed


# Printed as soon as a run's synthesis ends, so they stand even when a later step does not finish
def synthesis(run, reports):
    flip_flops, cells, macros = synthesis_counts(f"{reports}/synth_stat.txt")
    return [(f"{run}_synthesis_flip_flops", str(flip_flops)), (f"{run}_synthesis_cells", str(cells)),
            (f"{run}_synthesis_macros", str(macros))]


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "--cpu":
            printed = cpu(arguments[1])
        elif len(arguments) == 3 and arguments[0] == "--synthesis" and arguments[1] in ("lane", "top"):
            printed = synthesis(arguments[1], arguments[2])
        elif len(arguments) == 4 and not any(argument.startswith("-") for argument in arguments):
            printed = both_runs(*arguments)
        else:
            print("usage: figures.py LANE_LOGS LANE_REPORTS TOP_LOGS TOP_REPORTS | "
                  "figures.py --synthesis lane|top REPORTS | figures.py --cpu WORK", file=sys.stderr)
            return 2
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
