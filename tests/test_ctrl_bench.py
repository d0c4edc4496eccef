"""Tests of tb/ctrl_bench.sh with hand-written gate-level netlists in place of the routed one."""

import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ctrl_bench")


def run_bench(netlist):
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, CTRL_ROUTED_NETLIST=netlist, SIGNOFF_DIR=folder)
        return subprocess.run(["bash", os.path.join(ROOT, "tb", "ctrl_bench.sh")], env=environment,
                              capture_output=True, text=True)


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]


class KnownAnswer(unittest.TestCase):

    def test_good_netlist(self):
        result = run_bench(os.path.join(CASES, "good.v"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout, "failures"), [0, 0])
        self.assertEqual(figures(result.stdout, "unknown_outputs"), [0, 0])
        self.assertEqual(figures(result.stdout, "power_down_states"), [64, 64])
        for ready in figures(result.stdout, "ready_us"):
            self.assertAlmostEqual(ready, 0.4, delta=0.01)

    def test_select_high_in_power_down(self):
        # sel_q10 is high in each of the 64 power-down states of the routed run
        result = run_bench(os.path.join(CASES, "select_ungated.v"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout, "unknown_outputs"), [0, 64])
        rtl_failures, routed_failures = figures(result.stdout, "failures")
        self.assertEqual(rtl_failures, 0)
        self.assertGreater(routed_failures, 0)


class BadInput(unittest.TestCase):

    def assertFails(self, netlist, message):
        result = run_bench(netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)

    def test_missing_netlist(self):
        self.assertFails(os.path.join(CASES, "no_such.v"), "no routed netlist")

    def test_netlist_that_does_not_compile(self):
        self.assertFails(os.path.join(CASES, "garbled.v"), "bench_routed does not compile")

    def test_no_figure_printed(self):
        self.assertFails(os.path.join(CASES, "finishes_early.v"), "bench_routed printed no failures")


if __name__ == "__main__":
    unittest.main()
