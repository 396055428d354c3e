#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_figures.py : flow figures from made-up reports
# ------------------------------------------------------------------
import json
import os
import resource
import subprocess
import sys
import tempfile
import time
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402


SYNTH_STAT = """
16. Printing statistics.

=== bq_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
    61234        - wires
    65000        - wire bits
       47        - ports
      900        - port bits
      {total} 9.87E+05 cells
     {flops} 5.04E+05   sg13g2_dfrbpq_1
       16   1234.5   sg13g2_sdfrbp_1
        8    123.4   sg13g2_dlhq_1
       40    310.0   sg13g2_dlygate4sd3_1
    20000 2.01E+05   sg13g2_nand2_1

   Chip area for module '\\bq_top': 987654.321000
"""


ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
[INFO DRT-0199]   Number of violations = 4632.
Viol/Layer      Metal1   Via1 Metal2
Short                0     30   1616
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 812.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def write_run(folder, setup=-0.1234, hold=0.0456, markers=3, antennas=2, corners=None, final=None,
              counts="unconstrained_endpoints 4\nstrobe_sinks sclk rise 903 fall 776\n", stat=None,
              route_log=None):
    logs = os.path.join(folder, "logs")
    reports = os.path.join(folder, "reports")
    os.makedirs(logs, exist_ok=True)
    os.makedirs(reports, exist_ok=True)
    if corners is None:
        corners = [("slow", setup, 0.25), ("fast", 0.8, hold)]
    if final is None:
        final = final_metrics(min(c[1] for c in corners), min(c[2] for c in corners))
    if stat is None:
        stat = SYNTH_STAT.format(total=30064, flops=10000)
    with open(os.path.join(logs, "6_report.json"), "w") as file:
        json.dump(final, file)
    with open(os.path.join(logs, "5_2_route.json"), "w") as file:
        json.dump({"detailedroute__route__drc_errors": markers,
                   "detailedroute__antenna__violating__nets": antennas}, file)
    with open(os.path.join(logs, "5_2_route.log"), "w") as file:
        file.write(ROUTE_LOG.format(last=markers) if route_log is None else route_log)
    with open(os.path.join(reports, "corner_slack.txt"), "w") as file:
        for name, corner_setup, corner_hold in corners:
            file.write(f"{name} setup {corner_setup:.4f} hold {corner_hold:.4f}\n")
    with open(os.path.join(reports, "timing_counts.txt"), "w") as file:
        file.write(counts)
    with open(os.path.join(reports, "synth_stat.txt"), "w") as file:
        file.write(stat)
    return logs, reports


def final_metrics(setup, hold, **changes):
    final = {"finish__timing__setup__ws": setup,
             "finish__timing__hold__ws": hold,
             "finish__design__instance__area": 1234567.8,
             "finish__design__instance__count__stdcell": 90000,
             "finish__timing__drv__max_slew": 7,
             "finish__timing__drv__max_cap": 5,
             "finish__timing__drv__max_fanout": 3}
    final.update(changes)
    return {key: value for key, value in final.items() if value is not None}


def write_times(path, shell, children):
    with open(path, "w") as file:
        file.write(f"{shell}\n{children}\n")
    return path


class Figures(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def read(self, logs, reports):
        return dict(figures.figures(logs, reports))

    # known answers
    def test_known_figures(self):
        printed = self.read(*write_run(self.folder))
        self.assertEqual(printed["setup_slack_ns"], "-0.1234")
        self.assertEqual(printed["hold_slack_ns"], "0.0456")
        self.assertEqual(printed["route_violations"], "5")
        self.assertEqual(printed["setup_slack_slow_ns"], "-0.1234")
        self.assertEqual(printed["hold_slack_fast_ns"], "0.0456")
        self.assertEqual(printed["logic_area_um2"], "1234568")
        self.assertEqual(printed["slew_violations"], "7")
        self.assertEqual(printed["capacitance_violations"], "5")
        self.assertEqual(printed["fanout_violations"], "3")
        self.assertEqual(printed["unconstrained_endpoints"], "4")
        self.assertEqual(printed["electrical_violations"], "19")
        self.assertEqual(printed["strobe_sinks"], "1679")
        self.assertEqual(printed["strobe_sinks_rising"], "903")
        self.assertEqual(printed["strobe_sinks_falling"], "776")

    def test_known_synthesis(self):
        printed = dict(figures.synthesis("lane", write_run(self.folder)[1]))
        self.assertEqual(printed["lane_synthesis_flip_flops"], "10016")
        self.assertEqual(printed["lane_synthesis_cells"], "30064")
        self.assertEqual(printed["lane_synthesis_macros"], "0")

    def test_synthesis_with_lanes(self):
        stat = SYNTH_STAT.format(total=30080, flops=10000).replace(
            "   sg13g2_nand2_1\n", "   sg13g2_nand2_1\n       16        -   bq_lane\n")
        printed = dict(figures.synthesis("top", write_run(self.folder, stat=stat)[1]))
        self.assertEqual(printed["top_synthesis_flip_flops"], "10016")
        self.assertEqual(printed["top_synthesis_cells"], "30080")
        self.assertEqual(printed["top_synthesis_macros"], "16")

    def test_known_route_iterations(self):
        logs = write_run(self.folder, markers=0)[0]
        self.assertEqual(figures.route_iterations(os.path.join(logs, "5_2_route.log")), [4632, 812, 40, 0])
        printed = self.read(logs, os.path.join(self.folder, "reports"))
        self.assertEqual(printed["route_markers_by_iteration"], "4632 812 40 0")

    def test_route_iterations_after_antenna_repair(self):
        route_log = ROUTE_LOG.format(last=2) + ROUTE_LOG.format(last=3)
        logs = write_run(self.folder, route_log=route_log)[0]
        self.assertEqual(figures.route_iterations(os.path.join(logs, "5_2_route.log")),
                         [4632, 812, 40, 2, 4632, 812, 40, 3])

    def test_garbled_route_log(self):
        complete = ROUTE_LOG.format(last=3)
        for route_log in ("",
                          complete.replace("[INFO DRT-0199]   Number of violations = 812.\n", ""),
                          complete.replace("Start 2nd", "Start 3rd"),
                          complete.replace("Number of violations = 40.", "Number of violations = forty."),
                          "[INFO DRT-0199]   Number of violations = 3.\n",
                          complete.split("[INFO DRT-0199]   Number of violations = 3.")[0]):
            self.fails(*write_run(self.folder, route_log=route_log))

    def test_last_iteration_disagrees_with_markers(self):
        self.fails(*write_run(self.folder, markers=3, route_log=ROUTE_LOG.format(last=5)))

    def test_missing_route_log(self):
        logs, reports = write_run(self.folder)
        os.remove(os.path.join(logs, "5_2_route.log"))
        self.fails(logs, reports)

    # the worst is taken whichever corner holds it
    def test_worst_in_either_order(self):
        printed = self.read(*write_run(self.folder, corners=[("slow", 0.3, -0.02), ("fast", -0.5, 0.07)]))
        self.assertEqual(printed["setup_slack_ns"], "-0.5000")
        self.assertEqual(printed["hold_slack_ns"], "-0.0200")
        printed = self.read(*write_run(self.folder, corners=[("fast", 0.3, -0.02), ("slow", -0.5, 0.07)]))
        self.assertEqual(printed["setup_slack_ns"], "-0.5000")
        self.assertEqual(printed["setup_slack_slow_ns"], "-0.5000")
        self.assertEqual(printed["setup_slack_fast_ns"], "0.3000")

    def test_markers_and_antennas_summed(self):
        printed = self.read(*write_run(self.folder, markers=0, antennas=7))
        self.assertEqual(printed["route_violations"], "7")

    # failures
    def fails(self, logs, reports):
        with self.assertRaises(figures.FlowError):
            figures.figures(logs, reports)

    def test_metric_disagrees_with_corners(self):
        self.fails(*write_run(self.folder, final=final_metrics(-0.2468, 0.0456)))

    def test_no_constrained_path(self):
        self.fails(*write_run(self.folder, final=final_metrics(1e30, 0.0456)))

    def test_missing_corner(self):
        self.fails(*write_run(self.folder, corners=[("slow", 0.1, 0.1)]))

    def test_unknown_corner(self):
        self.fails(*write_run(self.folder, corners=[("slow", 0.1, 0.1), ("nokit", 0.1, 0.1)]))

    def test_negative_or_fractional_count(self):
        self.fails(*write_run(self.folder, markers=-1))
        self.fails(*write_run(self.folder, antennas=1.5))
        self.fails(*write_run(self.folder, markers="N/A"))

    def test_missing_route_report(self):
        logs, reports = write_run(self.folder)
        os.remove(os.path.join(logs, "5_2_route.json"))
        self.fails(logs, reports)

    def test_garbled_final_report(self):
        logs, reports = write_run(self.folder)
        with open(os.path.join(logs, "6_report.json"), "w") as file:
            file.write('{"finish__timing__setup__ws": 0.1,')
        self.fails(logs, reports)

    def test_garbled_corner_line(self):
        logs, reports = write_run(self.folder)
        with open(os.path.join(reports, "corner_slack.txt"), "a") as file:
            file.write("slow setup nan-ish hold\n")
        self.fails(logs, reports)

    def test_hold_metric_missing(self):
        self.fails(*write_run(self.folder, final=final_metrics(-0.1234, None)))

    def test_violation_metric_missing_or_not_a_count(self):
        for key in ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                    "finish__timing__drv__max_fanout"):
            self.fails(*write_run(self.folder, final=final_metrics(-0.1234, 0.0456, **{key: None})))
            self.fails(*write_run(self.folder, final=final_metrics(-0.1234, 0.0456, **{key: -1})))
            self.fails(*write_run(self.folder, final=final_metrics(-0.1234, 0.0456, **{key: 2.5})))

    def test_missing_timing_counts(self):
        logs, reports = write_run(self.folder)
        os.remove(os.path.join(reports, "timing_counts.txt"))
        self.fails(logs, reports)

    def test_garbled_timing_counts(self):
        for counts in ("unconstrained_endpoints 4\n",
                       "strobe_sinks sclk rise 903 fall 776\n",
                       "unconstrained_endpoints -4\nstrobe_sinks sclk rise 903 fall 776\n",
                       "unconstrained_endpoints 4\nstrobe_sinks sclk fall 776 rise 903\n",
                       "unconstrained_endpoints 4\nstrobe_sinks sclk rise 903 fall\n",
                       "unconstrained_endpoints 4\nstrobe_sinks rise 903 fall 776\n",
                       "unconstrained_endpoints 4\nunconstrained_endpoints 0\nstrobe_sinks sclk rise 9 fall 7\n",
                       "unconstrained_endpoints 4\nstrobe_sinks sclk rise 903 fall 776\nwarning\n"):
            self.fails(*write_run(self.folder, counts=counts))

    def test_missing_synthesis_report(self):
        reports = write_run(self.folder)[1]
        os.remove(os.path.join(reports, "synth_stat.txt"))
        with self.assertRaises(figures.FlowError):
            figures.synthesis("lane", reports)

    def test_garbled_synthesis_report(self):
        for stat in (SYNTH_STAT.format(total=30065, flops=10000),
                     SYNTH_STAT.format(total=30064, flops=10000).replace("cells\n", "\n"),
                     SYNTH_STAT.format(total=30064, flops=10000) + "\n=== bq_fifo ===\n",
                     SYNTH_STAT.format(total=30064, flops=10000).replace(
                         "   sg13g2_nand2_1\n", "   sg13g2_nand2_1\n       16        -   bq_lane\n"),
                     "16. Printing statistics.\n"):
            reports = write_run(self.folder, stat=stat)[1]
            with self.assertRaises(figures.FlowError):
                figures.synthesis("top", reports)

    # CPU time of the flow
    def test_cpu_minutes(self):
        before = write_times(os.path.join(self.folder, "before"), "0m0.010s 0m0.002s", "2m3.500s 0m1.000s")
        after = write_times(os.path.join(self.folder, "after"), "0m0.020s 0m0.004s", "62m3.500s 1m1.000s")
        self.assertAlmostEqual(figures.cpu_minutes(before, after), 61.0)

    def test_cpu_minutes_fail(self):
        before = write_times(os.path.join(self.folder, "before"), "0m0.010s 0m0.002s", "2m3.500s 0m1.000s")
        after = write_times(os.path.join(self.folder, "after"), "0m0.020s 0m0.004s", "1m3.500s 0m1.000s")
        with self.assertRaises(figures.FlowError):
            figures.cpu_minutes(before, after)
        for children in ("62m3.500s", "62m3.500s 1m1.000s 0m1s", "62.5 1.0", "62m3.5s nan"):
            write_times(after, "0m0.020s 0m0.004s", children)
            with self.assertRaises(figures.FlowError):
                figures.cpu_minutes(before, after)
        with open(after, "w") as file:
            file.write("62m3.500s 1m1.000s\n")
        with self.assertRaises(figures.FlowError):
            figures.cpu_minutes(before, after)
        with self.assertRaises(figures.FlowError):
            figures.cpu_minutes(before, os.path.join(self.folder, "none"))

    def test_cpu_of_each_run(self):
        write_times(os.path.join(self.folder, "times_before.txt"), "0m0.0s 0m0.0s", "1m0.000s 0m0.000s")
        write_times(os.path.join(self.folder, "times_lane_before.txt"), "0m0.0s 0m0.0s", "0m0.000s 0m0.000s")
        write_times(os.path.join(self.folder, "times_lane_after.txt"), "0m0.0s 0m0.0s", "9m0.000s 0m30.000s")
        write_times(os.path.join(self.folder, "times_top_after.txt"), "0m0.0s 0m0.0s", "30m0.000s 1m0.000s")
        write_times(os.path.join(self.folder, "times_after.txt"), "0m0.0s 0m0.0s", "32m0.000s 1m0.000s")
        printed = dict(figures.cpu(self.folder))
        self.assertEqual(printed, {"flow_cpu_minutes": "32.0", "lane_cpu_minutes": "9.5",
                                   "top_cpu_minutes": "21.5"})
        # a run stopped inside the top leaves the top's time out, never the whole flow's
        os.remove(os.path.join(self.folder, "times_top_after.txt"))
        self.assertEqual(dict(figures.cpu(self.folder)), {"flow_cpu_minutes": "32.0", "lane_cpu_minutes": "9.5"})
        write_times(os.path.join(self.folder, "times_lane_after.txt"), "0m0.0s 0m0.0s", "9 minutes")
        with self.assertRaises(figures.FlowError):
            figures.cpu(self.folder)
        os.remove(os.path.join(self.folder, "times_lane_after.txt"))
        os.remove(os.path.join(self.folder, "times_after.txt"))
        with self.assertRaises(figures.FlowError):
            figures.cpu(self.folder)

    def test_no_run(self):
        self.fails(os.path.join(self.folder, "none"), os.path.join(self.folder, "none"))

    # both runs: each run's figures under its name, the rows' figures the worst of the two
    def both(self, lane, top):
        lane_logs, lane_reports = write_run(os.path.join(self.folder, "lane"), **lane)
        top_logs, top_reports = write_run(os.path.join(self.folder, "top"), **top)
        return dict(figures.both_runs(lane_logs, lane_reports, top_logs, top_reports))

    def test_both_runs_known(self):
        printed = self.both({"setup": 0.2, "hold": 0.03, "markers": 0, "antennas": 0},
                            {"setup": -0.1, "hold": 0.05, "markers": 4, "antennas": 1})
        self.assertEqual(printed["setup_slack_ns"], "-0.1000")
        self.assertEqual(printed["hold_slack_ns"], "0.0300")
        self.assertEqual(printed["route_violations"], "5")
        self.assertEqual(printed["electrical_violations"], "19")
        self.assertEqual(printed["lane_setup_slack_slow_ns"], "0.2000")
        self.assertEqual(printed["top_setup_slack_slow_ns"], "-0.1000")
        self.assertEqual(printed["lane_route_markers_by_iteration"], "4632 812 40 0")
        self.assertEqual(printed["top_route_markers"], "4")

    def test_both_runs_worst_in_either_order(self):
        one = {"setup": -0.3, "hold": 0.01, "markers": 7, "antennas": 0,
               "final": None, "counts": "unconstrained_endpoints 9\nstrobe_sinks lane_clk rise 1 fall 2\n"}
        other = {"setup": 0.4, "hold": -0.02, "markers": 1, "antennas": 0}
        for lane, top in ((one, other), (other, one)):
            printed = self.both(lane, top)
            self.assertEqual(printed["setup_slack_ns"], "-0.3000")
            self.assertEqual(printed["hold_slack_ns"], "-0.0200")
            self.assertEqual(printed["route_violations"], "7")
            self.assertEqual(printed["electrical_violations"], "24")

    def test_both_runs_fail_on_either(self):
        for broken in ("lane", "top"):
            lane_logs, lane_reports = write_run(os.path.join(self.folder, "lane"))
            top_logs, top_reports = write_run(os.path.join(self.folder, "top"))
            os.remove(os.path.join(self.folder, broken, "reports", "corner_slack.txt"))
            with self.assertRaises(figures.FlowError):
                figures.both_runs(lane_logs, lane_reports, top_logs, top_reports)

    # the script itself
    def test_script_prints_and_fails(self):
        lane = write_run(os.path.join(self.folder, "lane"))
        top = write_run(os.path.join(self.folder, "top"))
        script = os.path.join(ROOT, "flow", "figures.py")
        done = subprocess.run([sys.executable, script, *lane, *top], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0)
        self.assertIn("setup_slack_ns = -0.1234\n", done.stdout)
        self.assertIn("top_hold_slack_fast_ns = 0.0456\n", done.stdout)
        done = subprocess.run([sys.executable, script, *lane], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        os.remove(os.path.join(top[1], "corner_slack.txt"))
        done = subprocess.run([sys.executable, script, *lane, *top], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_script_prints_synthesis(self):
        reports = write_run(self.folder)[1]
        script = os.path.join(ROOT, "flow", "figures.py")
        done = subprocess.run([sys.executable, script, "--synthesis", "top", reports], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0)
        self.assertIn("top_synthesis_cells = 30064\n", done.stdout)
        done = subprocess.run([sys.executable, script, "--synthesis", "nokit", reports], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_script_prints_cpu_minutes(self):
        write_times(os.path.join(self.folder, "times_before.txt"), "0m0.010s 0m0.002s", "0m0.000s 0m0.000s")
        after = write_times(os.path.join(self.folder, "times_after.txt"), "0m0.020s 0m0.004s", "40m30.000s 1m30.000s")
        script = os.path.join(ROOT, "flow", "figures.py")
        done = subprocess.run([sys.executable, script, "--cpu", self.folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "flow_cpu_minutes = 42.0\n")
        os.remove(after)
        done = subprocess.run([sys.executable, script, "--cpu", self.folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_run_needs_flow_home(self):
        environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
        environment["FLOW_WORK"] = self.folder
        done = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), "figures"], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


# The flow's own time budget
BUDGET = os.path.join(ROOT, "flow", "budget.py")


def budget(minutes, *command):
    return subprocess.run([sys.executable, BUDGET, str(minutes), "--", *command], capture_output=True, text=True)


class Budget(unittest.TestCase):
    def test_status_passes_through(self):
        self.assertEqual(budget(1, "sh", "-c", "exit 0").returncode, 0)
        self.assertEqual(budget(1, "sh", "-c", "exit 3").returncode, 3)

    def test_stopped_at_budget(self):
        start = time.monotonic()
        done = budget(0.02, "sleep", "60")
        self.assertEqual(done.returncode, 124)
        self.assertIn("stopped after its budget", done.stderr)
        self.assertLess(time.monotonic() - start, 20)

    # A tool whose parent has gone is stopped with the rest, and its CPU time is counted.
    def test_orphan_reaped_and_counted(self):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = budget(0.04, "sh", "-c", f"('{sys.executable}' -c 'while True: pass' &); sleep 60")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.assertEqual(done.returncode, 124)
        self.assertGreater(after.ru_utime - before.ru_utime, 1.0)

    def test_stopped_by_signal(self):
        process = subprocess.Popen([sys.executable, BUDGET, "10", "--", "sh", "-c",
                                    f"('{sys.executable}' -c 'while True: pass' &); sleep 60"])
        time.sleep(1.0)
        process.terminate()
        self.assertEqual(process.wait(timeout=20), 124)
        # nothing of the command is left running
        left = subprocess.run(["pgrep", "-f", "while True: pass"], capture_output=True, text=True)
        self.assertEqual(left.stdout, "")

    def test_garbled_budget(self):
        for minutes in ("ten", "-1", "0", "nan", "inf"):
            self.assertEqual(budget(minutes, "true").returncode, 2)
        done = subprocess.run([sys.executable, BUDGET, "1", "true"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)
        self.assertEqual(budget(1, "/nonexistent/tool").returncode, 2)


if __name__ == "__main__":
    unittest.main(verbosity=1)
