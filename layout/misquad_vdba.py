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
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 0.3
STUB = 0.5
STUB_SPACE = 0.3


def landings(ports: dict, rename: dict[str, str] | None, dx: float) -> dict[str, list[db.DBox]]:
    found = {}
    for net, boxes in ports.items():
        boxes = boxes if isinstance(boxes, (list, tuple)) else [boxes]
        name = rename[net] if rename else net
        found.setdefault(name, []).extend(box.moved(dx, 0) for box in boxes)
    return found


def assemble(layout: db.Layout) -> db.Cell:
    """Both regions abutted side by side, the nets they share on met3 tracks over the shorter one."""
    top = layout.create_cell("misquad_vdba")
    ota, ota_ports = misquad_vdba_ota.draw(layout)
    cmfb, cmfb_ports = misquad_vdba_cmfb.draw(layout)
    ota_box = ota.dbbox()
    cmfb_dx = ota_box.right - cmfb.dbbox().left
    top.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(cmfb.cell_index(), db.DTrans(cmfb_dx, 0)))

    nets = landings(ota_ports, OTA_NETS, 0)
    for net, boxes in landings(cmfb_ports, None, cmfb_dx).items():
        nets.setdefault(net, []).extend(boxes)
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise ValueError(f"region ports outside the cell's port list: {sorted(unknown)}")

    # Shared nets run on met3 tracks over the shorter region and climb to the
    # taller one's ports on met3 stubs. The track of the leftmost port lies
    # lowest, so that no stub crosses a track above its own.
    short, tall = sorted((ota_box.top, cmfb.dbbox().top))
    shared = sorted((net for net in PORTS if len(nets.get(net, [])) > 1),
                    key=lambda net: min(box.center().x for box in nets[net] if box.top > short))
    floor = short + TRACK_CLEARANCE
    spans = {}
    for index, net in enumerate(shared):
        y = floor + index * TRACK_PITCH
        xs = [snap(box.center().x) for box in nets[net]]
        spans[net] = (y, min(xs) - STUB / 2, max(xs) + STUB / 2)
        devices.draw(top, "met3", db.DBox(spans[net][1], y, spans[net][2], y + TRACK_WIDTH))
        devices.pin(top, "met3", db.DBox(spans[net][1], y, spans[net][1] + 0.5, y + TRACK_WIDTH), net)
    lowest = min(box.center().y for net in shared for box in nets[net] if box.top > short) - STUB / 2
    if max(height for height, _, _ in spans.values()) + TRACK_WIDTH + TRACK_CLEARANCE > lowest:
        raise ValueError("the shared tracks do not fit under the taller region's port landings")
    for net in shared:
        y = spans[net][0]
        for box in nets[net]:
            x = snap(box.center().x)
            if box.top < y:
                devices.draw(top, "met2", db.DBox(box.left, box.top - 0.1, box.right, y + TRACK_WIDTH))
                devices.via_stack(top, x, y + TRACK_WIDTH / 2, bottom="met2", top="met3")
                continue
            crossed = [other for other, (height, left, right) in spans.items()
                       if height > y and left - STUB_SPACE < x < right + STUB_SPACE]
            if crossed:
                raise ValueError(f"the {net} stub at x={x} crosses the tracks of {crossed}")
            landing = snap(box.center().y)
            devices.draw(top, "met3", db.DBox(x - STUB / 2, y, x + STUB / 2, landing + STUB / 2))
            devices.via_stack(top, x, landing, bottom="met2", top="met3")

    # A port that reaches no device keeps the cell's port list. It sits over
    # the shorter region, above the shared tracks.
    unplaced = [net for net in PORTS if net not in nets]
    row = floor + len(shared) * TRACK_PITCH
    start = cmfb_dx + 10.0 if short == cmfb.dbbox().top else 10.0
    for index, net in enumerate(unplaced):
        left = snap(start + index * 1.0)
        nets[net] = [db.DBox(left, row, left + 0.5, row + 0.5)]
    if unplaced and row + 0.5 > tall:
        raise ValueError(f"no room for ports {unplaced} over the shorter region")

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
