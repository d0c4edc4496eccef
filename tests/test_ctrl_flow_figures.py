"""Tests of scripts/ctrl_flow_figures.py on hand-written reports."""

import contextlib
import importlib.util
import io
import json
import os
import tempfile
import unittest
import unittest.mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location(
    "ctrl_flow_figures", os.path.join(ROOT, "scripts", "ctrl_flow_figures.py"))
ctrl_flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_flow_figures)

ROUTE = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
}


class Reports(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_main(self, slow, fast, route):
        argv = ["ctrl_flow_figures.py", "--slow", slow, "--fast", fast, "--route", route]
        out, err = io.StringIO(), io.StringIO()
        with unittest.mock.patch("sys.argv", argv), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = ctrl_flow_figures.main()
        return code, out.getvalue(), err.getvalue()

    def good_inputs(self):
        slow = self.write("slow.txt", "setup_slack_slow_ns = 5.1000\nhold_slack_slow_ns = 0.3000\n"
                                      "# qsel[0] drives u_qsel0_gate/A (sky130_fd_sc_hd__nor2_1)\n")
        fast = self.write("fast.txt", "setup_slack_fast_ns = 7.2000\nhold_slack_fast_ns = -0.0500\n")
        route = self.write("route.json", json.dumps(ROUTE))
        return slow, fast, route

    def test_worse_of_setup_and_hold(self):
        code, out, _ = self.run_main(*self.good_inputs())
        self.assertEqual(code, 0)
        self.assertIn("slack_slow_ns = 0.3000", out.splitlines())
        self.assertIn("slack_fast_ns = -0.0500", out.splitlines())

    def test_violations_add_drc_and_antenna(self):
        code, out, _ = self.run_main(*self.good_inputs())
        self.assertEqual(code, 0)
        self.assertIn("violations = 3", out.splitlines())

    def test_missing_hold_fails(self):
        slow, fast, route = self.good_inputs()
        slow = self.write("slow.txt", "setup_slack_slow_ns = 5.1000\n")
        code, out, err = self.run_main(slow, fast, route)
        self.assertEqual(code, 1)
        self.assertNotIn("violations", out)
        self.assertIn("hold_slack_slow_ns", err)

    def test_infinite_slack_fails(self):
        slow, fast, route = self.good_inputs()
        fast = self.write("fast.txt", "setup_slack_fast_ns = inf\nhold_slack_fast_ns = 0.1\n")
        code, _, _ = self.run_main(slow, fast, route)
        self.assertEqual(code, 1)

    def test_missing_route_count_fails(self):
        slow, fast, _ = self.good_inputs()
        route = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        code, _, err = self.run_main(slow, fast, route)
        self.assertEqual(code, 1)
        self.assertIn("antenna", err)

    def test_missing_report_fails(self):
        slow, fast, _ = self.good_inputs()
        code, _, _ = self.run_main(slow, fast, os.path.join(self.folder.name, "absent.json"))
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
