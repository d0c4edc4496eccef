"""Set-up and checks shared by the layout tests."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import devices  # noqa: E402


def shapes(cell: db.Cell, name: str, purpose: int | None = None) -> db.Region:
    return db.Region(cell.shapes(devices.layer(cell, name, purpose)))


def off_grid(cell: db.Cell) -> list[tuple[str, int, int]]:
    """Corners of the boxes and polygons of cell that are off the 5 nm grid, with their layer."""
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.SPolygons | db.Shapes.SBoxes):
            for point in shape.polygon.each_point_hull():
                if point.x % devices.GRID or point.y % devices.GRID:
                    found.append((str(layout.get_info(index)), point.x, point.y))
    return found


class RegionChecks:
    """What the top cell expects of a region: origin, grid, and labelled met2 ports along the top edge.

    Mix it into a unittest.TestCase whose script is the region's module.
    """

    script = None

    @classmethod
    def setUpClass(cls):
        cls.layout = devices.new_layout()
        cls.cell, cls.ports = cls.script.draw(cls.layout)
        cls.bounds = cls.cell.dbbox()

    def test_origin_at_the_lower_left(self):
        self.assertEqual(self.cell.name, self.script.NAME)
        self.assertAlmostEqual(self.bounds.left, 0)
        self.assertAlmostEqual(self.bounds.bottom, 0)

    def test_every_edge_on_the_grid(self):
        self.assertEqual(off_grid(self.cell), [])

    def test_ports_on_met2_along_the_top_edge(self):
        self.assertEqual(sorted(self.ports), sorted(self.script.PORTS))
        met2 = shapes(self.cell, "met2")
        labels = {text.text_string for text in self.cell.shapes(devices.layer(self.cell, "met2", devices.LABEL_PURPOSE)).each()}
        for net, box in self.ports.items():
            self.assertGreaterEqual(min(box.width(), box.height()), 0.5, net)
            self.assertGreaterEqual(box.bottom, self.bounds.top - 2, net)
            self.assertTrue((db.Region(box.to_itype(devices.DBU)) - met2).is_empty(), net)
            self.assertIn(net, labels)

    def test_ports_apart(self):
        boxes = sorted(self.ports.values(), key=lambda box: box.left)
        for left, right in zip(boxes, boxes[1:]):
            self.assertGreaterEqual(round(right.left - left.right, 3), 0.3)
