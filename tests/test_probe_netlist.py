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
            ".subckt misquad_vdba_probe inp inn zp zn VDD VSS inject=0",
            "xota inp inn zp zn cmc_ota VDD VSS misquad_ota",
            "vinject cmc_ota cmc dc 0 ac {inject}",
            "xcmfb zp zn cmc VDD VSS misquad_cmfb",
            ".ends misquad_vdba_probe",
            ".subckt misquad_probe VDD VSS a b inject1=0 inject2=0",
            "xvdba1 a b c d VDD VSS misquad_vdba_probe inject={inject1}",
            "xvdba2 c d a b VDD VSS misquad_vdba_probe inject={inject2}",
            ".ends misquad_probe",
        ])

    def test_two_otas_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "probe.sp")
            done = run(os.path.join(CASES, "two_ota"), output)
            self.assertEqual(done.returncode, 1)
            self.assertIn("2 misquad_ota instances", done.stderr)
            self.assertFalse(os.path.exists(output))

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "probe.sp")
            done = run(os.path.join(CASES, "absent"), output)
            self.assertEqual(done.returncode, 1)
            self.assertIn("cannot read", done.stderr)


if __name__ == "__main__":
    unittest.main()
