#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_figures.py : flow figures from made-up reports
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402


def write_run(folder, setup=-0.1234, hold=0.0456, markers=3, antennas=2, corners=None, final=None):
    logs = os.path.join(folder, "logs")
    reports = os.path.join(folder, "reports")
    os.makedirs(logs, exist_ok=True)
    os.makedirs(reports, exist_ok=True)
    if corners is None:
        corners = [("slow", setup, 0.25), ("fast", 0.8, hold)]
    if final is None:
        final = {"finish__timing__setup__ws": min(c[1] for c in corners),
                 "finish__timing__hold__ws": min(c[2] for c in corners),
                 "finish__design__instance__area": 1234567.8,
                 "finish__design__instance__count__stdcell": 90000}
    with open(os.path.join(logs, "6_report.json"), "w") as file:
        json.dump(final, file)
    with open(os.path.join(logs, "5_2_route.json"), "w") as file:
        json.dump({"detailedroute__route__drc_errors": markers,
                   "detailedroute__antenna__violating__nets": antennas}, file)
    with open(os.path.join(reports, "corner_slack.txt"), "w") as file:
        for name, corner_setup, corner_hold in corners:
            file.write(f"{name} setup {corner_setup:.4f} hold {corner_hold:.4f}\n")
    return logs, reports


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
        final = {"finish__timing__setup__ws": -0.2468, "finish__timing__hold__ws": 0.0456,
                 "finish__design__instance__area": 1.0, "finish__design__instance__count__stdcell": 1}
        self.fails(*write_run(self.folder, final=final))

    def test_no_constrained_path(self):
        final = {"finish__timing__setup__ws": 1e30, "finish__timing__hold__ws": 0.0456,
                 "finish__design__instance__area": 1.0, "finish__design__instance__count__stdcell": 1}
        self.fails(*write_run(self.folder, final=final))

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
        final = {"finish__timing__setup__ws": -0.1234,
                 "finish__design__instance__area": 1.0, "finish__design__instance__count__stdcell": 1}
        self.fails(*write_run(self.folder, final=final))

    def test_no_run(self):
        self.fails(os.path.join(self.folder, "none"), os.path.join(self.folder, "none"))

    # the script itself
    def test_script_prints_and_fails(self):
        logs, reports = write_run(self.folder)
        script = os.path.join(ROOT, "flow", "figures.py")
        done = subprocess.run([sys.executable, script, logs, reports], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0)
        self.assertIn("setup_slack_ns = -0.1234\n", done.stdout)
        os.remove(os.path.join(reports, "corner_slack.txt"))
        done = subprocess.run([sys.executable, script, logs, reports], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_run_needs_flow_home(self):
        environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
        environment["FLOW_WORK"] = self.folder
        done = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), "figures"], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=1)
