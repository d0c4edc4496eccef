"""Tests of the transconductor region against the contract with the level above."""

import unittest

import layout_case
import misquad_vdba_ota as ota  # found on the path that layout_case sets


class Region(layout_case.RegionChecks, unittest.TestCase):

    script = ota

    def test_met3_left_free(self):
        self.assertTrue(layout_case.shapes(self.cell, "met3").is_empty())


if __name__ == "__main__":
    unittest.main()
