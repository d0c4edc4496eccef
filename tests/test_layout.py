"""Tests of the device primitives: grid, landing boxes, outlines and resistor bodies."""

import unittest

import klayout.db as db

from layout_case import devices, off_grid, shapes


class Devices(unittest.TestCase):

    def setUp(self):
        self.layout = devices.new_layout()

    def new_cell(self):
        return self.layout.create_cell("t")

    def draw_each(self, cell):
        return [
            devices.mosfet(cell, 0, 0, "nfet_01v8", 8, 4, nf=4, dummies="s"),
            devices.mosfet(cell, 0, 20, "sky130_fd_pr__pfet_01v8", 108, 0.5, nf=9, gate="both"),
            devices.mosfet(cell, 40, 0, "nfet_01v8_lvt", 16, 0.5, nf=4, dummies="VSS"),
            devices.mos_row(cell, 40, 20, "nfet_01v8", 2, 0.6, [("a", "g", "b"), ("b", "h", "c"), ("x", "x", "x")]),
            devices.resistor_row(cell, 60, 0, 0.35, 20.64, 4, dummies=1),
            devices.mim_cap(cell, 80, 0, 25, 25),
            devices.tap(cell, 0, -3, 5.0),
            devices.tap(cell, -3, 0, 5.0, kind="n", vertical=True),
            devices.ring(cell, db.DBox(0, -12, 10, -6), "p", metal="top left"),
            devices.ring(cell, db.DBox(20, -12, 30, -6), "n", sides="bottom left right", clearance=0.4),
        ]

    def test_every_edge_on_the_grid(self):
        cell = self.new_cell()
        self.draw_each(cell)
        devices.via_stack(cell, 120, 5, "li1", "met4", columns=2, rows=3)
        self.assertEqual(off_grid(cell), [])

    def test_lands_lie_on_their_metal(self):
        cell = self.new_cell()
        for drawn in self.draw_each(cell):
            for net, lands in drawn.pins.items():
                for land in lands:
                    box = db.Region(land.box.to_itype(devices.DBU))
                    self.assertTrue((box - shapes(cell, land.layer)).is_empty(), f"{net} on {land.layer}")

    def test_shared_and_broken_diffusions(self):
        cell = self.new_cell()
        devices.mos_row(cell, 0, 0, "nfet_01v8", 2, 0.5, [("a", "g", "b"), ("b", "g", "c"), ("x", "x", "x")])
        diffusions = shapes(cell, "diff").merged()
        self.assertEqual(diffusions.count(), 2)
        self.assertTrue(diffusions.space_check(270).is_empty())

    def test_outlines_abut_with_room_between_diffusions(self):
        cell = self.new_cell()
        first = devices.mosfet(cell, 0, 0, "pfet_01v8", 4, 1, nf=2)
        second = devices.mosfet(cell, round(first.box.width(), 3), 0, "pfet_01v8", 4, 1, nf=2)
        self.assertAlmostEqual(first.box.right, second.box.left)
        self.assertTrue(shapes(cell, "diff").space_check(270).is_empty())
        self.assertEqual(shapes(cell, "nwell").merged().count(), 1)

    def test_resistor_body_is_the_drawn_length(self):
        cell = self.new_cell()
        drawn = devices.resistor_row(cell, 0, 0, 1.41, 10.58, 3, dummies=1)
        bodies = list(shapes(cell, "poly_res").each())
        self.assertEqual(len(bodies), 5)
        self.assertTrue(all(body.bbox().height() == 10580 and body.bbox().width() == 1410 for body in bodies))
        self.assertEqual([len(drawn.pins[name]) for name in ("a", "b", "dummy")], [3, 3, 2])

    def test_ring_is_closed_with_contacts_apart(self):
        cell = self.new_cell()
        drawn = devices.ring(cell, db.DBox(0, 0, 10, 5), "p", metal="top")
        taps = shapes(cell, "tap").merged()
        self.assertEqual(taps.count(), 1)
        self.assertEqual(next(taps.each()).holes(), 1)
        licons = shapes(cell, "licon1")
        self.assertEqual(licons.merged().count(), licons.count())
        self.assertTrue(licons.space_check(devices.CONTACT_SPACE).is_empty())
        self.assertEqual(len(drawn.pins["tap"]), 1)
        self.assertTrue(shapes(cell, "met1").interacting(db.Region(db.Box(-500, 2000, 0, 3000))).is_empty())

    def test_ring_without_a_side_is_open(self):
        cell = self.new_cell()
        devices.ring(cell, db.DBox(0, 0, 10, 5), "n", sides="bottom left right")
        self.assertEqual(next(shapes(cell, "tap").merged().each()).holes(), 0)
        self.assertEqual(shapes(cell, "nwell").merged().count(), 1)

    def test_unknown_ring_side_is_refused(self):
        with self.assertRaises(KeyError):
            devices.ring(self.new_cell(), db.DBox(0, 0, 10, 5), sides="bottom middle")

    def test_sizes_off_the_grid_are_refused(self):
        cell = self.new_cell()
        with self.assertRaises(ValueError):
            devices.mosfet(cell, 0, 0, "nfet_01v8", 1, 0.5, nf=3)
        with self.assertRaises(ValueError):
            devices.mosfet(cell, 0.001, 0, "nfet_01v8", 1, 0.5)
        with self.assertRaises(ValueError):
            devices.mosfet(cell, 0, 0, "nfet_01v8", 1.6, 0.5, nf=2)


if __name__ == "__main__":
    unittest.main()
