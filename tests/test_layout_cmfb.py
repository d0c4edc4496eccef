"""Tests of the CMFB region: grid, origin, ports and the metal kept free for the level above."""

import unittest

import klayout.db as db

import layout_case
import misquad_vdba_cmfb as cmfb  # found on the path that layout_case sets


class Region(layout_case.RegionChecks, unittest.TestCase):

    script = cmfb

    def test_top_strip_free_of_met3_and_capm(self):
        capm = layout_case.shapes(self.cell, "capm")
        area = self.bounds
        strip = db.Region(db.DBox(area.left, area.top - 2, area.right, area.top).to_itype(layout_case.devices.DBU))
        self.assertTrue(layout_case.shapes(self.cell, "met3").interacting(strip).is_empty())
        self.assertTrue(capm.sized(1340 + 1000).interacting(strip).is_empty())


if __name__ == "__main__":
    unittest.main()
