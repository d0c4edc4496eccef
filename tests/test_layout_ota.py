"""Tests of the transconductor region against the contract with the level above."""

import os
import sys
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

import misquad_vdba as primitives  # noqa: E402
import misquad_vdba_ota as ota  # noqa: E402


class Region(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.layout = db.Layout()
        cls.layout.dbu = primitives.DBU
        cls.cell, cls.ports = ota.draw(cls.layout)
        cls.bounds = cls.cell.dbbox()

    def shapes(self, name, purpose=None):
        return db.Region(self.cell.shapes(primitives.layer(self.cell, name, purpose)))

    def test_origin_at_lower_left(self):
        self.assertEqual(self.cell.name, "misquad_vdba_ota")
        self.assertAlmostEqual(self.bounds.left, 0)
        self.assertAlmostEqual(self.bounds.bottom, 0)

    def test_ports_on_the_top_edge(self):
        self.assertEqual(set(self.ports), set(ota.PORTS))
        for net, box in self.ports.items():
            self.assertGreaterEqual(min(box.width(), box.height()), 0.5, net)
            self.assertGreaterEqual(box.bottom, self.bounds.top - 2, net)

    def test_ports_on_met2_and_labelled(self):
        met2 = self.shapes("met2")
        labels = {shape.text_string for shape in self.cell.shapes(primitives.layer(self.cell, "met2", primitives.LABEL_PURPOSE)).each()}
        for net, box in self.ports.items():
            self.assertTrue((db.Region(box.to_itype(primitives.DBU)) - met2).is_empty(), net)
            self.assertIn(net, labels)

    def test_ports_apart(self):
        boxes = sorted(self.ports.values(), key=lambda box: box.left)
        for left, right in zip(boxes, boxes[1:]):
            self.assertGreaterEqual(round(right.left - left.right, 3), 0.3)

    def test_met3_left_free(self):
        self.assertTrue(self.shapes("met3").is_empty())

    def test_every_edge_on_the_grid(self):
        for index in self.layout.layer_indexes():
            for shape in self.cell.shapes(index).each(db.Shapes.SPolygons | db.Shapes.SBoxes):
                for point in shape.polygon.each_point_hull():
                    self.assertEqual((point.x % 5, point.y % 5), (0, 0), self.layout.get_info(index))


if __name__ == "__main__":
    unittest.main()
