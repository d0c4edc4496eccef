"""Tests of the assembled misquad_vdba cell: its port labels and the check on the regions' ports."""

import unittest
from unittest import mock

import layout_case
import misquad_vdba  # found on the path that layout_case sets
import misquad_vdba_cmfb


def labels(cell, metal):
    layer = layout_case.devices.layer(cell, metal, layout_case.devices.LABEL_PURPOSE)
    return [text.text_string for text in cell.shapes(layer).each()]


class Cell(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.layout = layout_case.devices.new_layout()
        cls.cell = misquad_vdba.assemble(cls.layout)

    def test_every_port_labelled_once(self):
        found = labels(self.cell, "met2") + labels(self.cell, "met3")
        self.assertEqual(sorted(found), sorted(misquad_vdba.PORTS))

    def test_shared_nets_on_met3(self):
        self.assertEqual(sorted(labels(self.cell, "met3")), ["VDD", "VSS", "vbp", "zn", "zp"])

    def test_unknown_region_port_is_refused(self):
        draw = misquad_vdba_cmfb.draw

        def with_stray_port(layout):
            cell, ports = draw(layout)
            return cell, {**ports, "stray": next(iter(ports.values()))}

        with mock.patch.object(misquad_vdba_cmfb, "draw", with_stray_port):
            with self.assertRaises(ValueError):
                misquad_vdba.assemble(layout_case.devices.new_layout())


if __name__ == "__main__":
    unittest.main()
