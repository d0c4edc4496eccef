"""Layout of misquad_vdba: the transconductor and CMFB regions assembled into one cell."""

import argparse

import klayout.db as db

import devices
import misquad_vdba_cmfb
import misquad_vdba_ota
from devices import snap

PORTS = ("inp", "inn", "zp", "zn", "wp", "wn", "cmc", "cmc_ota", "vbn", "vbnt", "vbcn", "vbp",
         "vbcp", "vzref", "en", "en_b", "clamp", "VDD", "VSS")
OTA_NETS = {"inp": "inp", "inn": "inn", "outp": "zp", "outn": "zn", "cmc": "cmc_ota", "vbnt": "vbnt",
            "vbcn": "vbcn", "vbp": "vbp", "vbcp": "vbcp", "VDD": "VDD", "VSS": "VSS"}
REGION_GAP = 0.5
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 0.3


def landings(ports: dict, rename: dict[str, str] | None, dx: float) -> dict[str, list[db.DBox]]:
    found = {}
    for net, boxes in ports.items():
        boxes = boxes if isinstance(boxes, (list, tuple)) else [boxes]
        name = rename[net] if rename else net
        found.setdefault(name, []).extend(box.moved(dx, 0) for box in boxes)
    return found


def assemble(layout: db.Layout) -> db.Cell:
    """Both regions side by side, the nets they share on met3 tracks above them."""
    top = layout.create_cell("misquad_vdba")
    ota, ota_ports = misquad_vdba_ota.draw(layout)
    cmfb, cmfb_ports = misquad_vdba_cmfb.draw(layout)
    ota_box = ota.dbbox()
    cmfb_dx = ota_box.right + REGION_GAP - cmfb.dbbox().left
    top.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(cmfb.cell_index(), db.DTrans(cmfb_dx, 0)))

    nets = landings(ota_ports, OTA_NETS, 0)
    for net, boxes in landings(cmfb_ports, None, cmfb_dx).items():
        nets.setdefault(net, []).extend(boxes)
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise ValueError(f"region ports outside the cell's port list: {sorted(unknown)}")

    # shared nets on met3 tracks
    ceiling = max(ota_box.top, cmfb.dbbox().top) + TRACK_CLEARANCE
    shared = [net for net in PORTS if len(nets.get(net, [])) > 1]
    for index, net in enumerate(shared):
        y = ceiling + index * TRACK_PITCH
        xs = [box.center().x for box in nets[net]]
        left = min(xs) - 0.5
        right = max(xs) + 0.5
        devices.draw(top, "met3", db.DBox(left, y, right, y + TRACK_WIDTH))
        for box in nets[net]:
            devices.draw(top, "met2", db.DBox(box.left, box.top - 0.1, box.right, y + TRACK_WIDTH))
            devices.via_stack(top, snap(box.center().x), y + TRACK_WIDTH / 2, bottom="met2", top="met3")
        devices.pin(top, "met3", db.DBox(left, y, left + 0.5, y + TRACK_WIDTH), net)

    # A port that reaches no device keeps the cell's port list. It sits at the
    # left end of the first track row, which starts over the other region.
    unplaced = [net for net in PORTS if net not in nets]
    first = min(box.center().x for box in nets[shared[0]]) - 0.5
    for index, net in enumerate(unplaced):
        left = 0.5 + index * 1.0
        if left + 1.0 > first:
            raise ValueError(f"no room for port {net} beside the {shared[0]} track")
        nets[net] = [db.DBox(left, ceiling, left + 0.5, ceiling + 0.5)]

    # nets of one region keep their pin on that region's port box
    for net in PORTS:
        if net in shared:
            continue
        box = nets[net][0]
        devices.draw(top, "met2", box)
        devices.pin(top, "met2", box, net)
    return top


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/misquad_vdba.gds")
    arguments = parser.parse_args()
    layout = devices.new_layout()
    assemble(layout)
    devices.write(layout, arguments.output)


if __name__ == "__main__":
    main()
