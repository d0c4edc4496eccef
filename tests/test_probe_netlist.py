"""Tests of the CM loop-break copy written for the cmfb bench."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "probe")


def run(folder, output):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "probe_netlist.py"),
                           "--spice", folder, "-o", output], capture_output=True, text=True)


class ProbeNetlistTest(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "probe.sp")
            done = run(os.path.join(CASES, "good"), output)
            self.assertEqual(done.returncode, 0, done.stderr)
            lines = [line for line in open(output).read().splitlines() if line and not line.startswith("*")]
        self.assertEqual(lines, [
            ".subckt misquad_probe VDD VSS a b inject1=0 inject2=0 current1=0 current2=0",
            "xvdba1 a b c d k1 k1_ota VDD VSS misquad_vdba",
            "vinject1 k1_ota k1 dc 0 ac {inject1}",
            "iinject1 0 k1 dc 0 ac {current1}",
            "xvdba2 c d a b k2 k2_ota VDD VSS misquad_vdba",
            "vinject2 k2_ota k2 dc 0 ac {inject2}",
            "iinject2 0 k2 dc 0 ac {current2}",
            "rload a VSS 1k",
            ".ends misquad_probe",
        ])

    def check_refused(self, case, message):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "probe.sp")
            done = run(os.path.join(CASES, case), output)
            self.assertEqual(done.returncode, 1)
            self.assertIn(message, done.stderr)
            self.assertFalse(os.path.exists(output))

    def test_unjoined_ports_fail(self):
        self.check_refused("unjoined", "xvdba2: cmc and cmc_ota are not joined")

    def test_one_vdba_fails(self):
        self.check_refused("one_vdba", "1 misquad_vdba instances")

    def test_missing_port_fails(self):
        self.check_refused("no_port", "no cmc_ota port")

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "probe.sp")
            done = run(os.path.join(CASES, "absent"), output)
            self.assertEqual(done.returncode, 1)
            self.assertIn("cannot read", done.stderr)


if __name__ == "__main__":
    unittest.main()
