"""Tests of the CMFB region: grid, origin, ports and the metal kept free for the level above."""

import os
import sys
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import misquad_vdba as primitives  # noqa: E402
import misquad_vdba_cmfb as cmfb  # noqa: E402


class Region(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.layout = db.Layout()
        cls.layout.dbu = primitives.DBU
        cls.cell, cls.ports = cmfb.draw(cls.layout)
        cls.area = cls.cell.dbbox()

    def shapes(self, name):
        return db.Region(self.cell.shapes(primitives.layer(self.cell, name)))

    def test_origin_at_the_lower_left(self):
        self.assertEqual((self.area.left, self.area.bottom), (0, 0))

    def test_every_edge_on_the_grid(self):
        for index in self.layout.layer_indexes():
            for shape in self.cell.shapes(index).each(db.Shapes.SPolygons | db.Shapes.SBoxes):
                for point in shape.polygon.each_point_hull():
                    self.assertEqual((point.x % 5, point.y % 5), (0, 0), self.layout.get_info(index))

    def test_ports_on_the_top_strip(self):
        self.assertEqual(sorted(self.ports), sorted(cmfb.PORTS))
        metal2 = self.shapes("met2")
        for net, box in self.ports.items():
            self.assertGreaterEqual(min(box.width(), box.height()), 0.5, net)
            self.assertGreaterEqual(box.bottom, self.area.top - 2, net)
            self.assertTrue((db.Region(box.to_itype(primitives.DBU)) - metal2).is_empty(), net)

    def test_top_strip_free_of_met3_and_capm(self):
        capm = self.shapes("capm")
        strip = db.Region(db.DBox(self.area.left, self.area.top - 2, self.area.right, self.area.top).to_itype(primitives.DBU))
        self.assertTrue(self.shapes("met3").interacting(strip).is_empty())
        self.assertTrue(capm.sized(1340 + 1000).interacting(strip).is_empty())


if __name__ == "__main__":
    unittest.main()
