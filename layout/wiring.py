"""Wiring between device primitives: a board that keeps nets apart, resistor chains, trunks and ports."""

import argparse
from collections.abc import Callable, Collection

import klayout.db as db

import devices
from devices import snap

# Routing, um
SPACE = 0.14
TRACK = 0.30            # met2 track across a row
TRACK_PITCH = 0.60
VIA = 0.15
VIA_SPACE = 0.17
VIA_REACH = 0.16        # via centre to the end of a wire, with via.5a and m2.5
TRUNK = 0.32
TRUNK_PITCH = 0.80      # ports at trunk pitch leave room for via2 landings
MARGIN = 0.50
PORT_WIDTH = 0.50

Stops = dict[str, list[tuple[float, list[float]]]]


def track_box(y: float, xs: list[float]) -> db.DBox:
    return db.DBox(min(xs) - VIA_REACH, y - TRACK / 2, max(xs) + VIA_REACH, y + TRACK / 2)


class Board:
    """The cell with every met1 and met2 shape by net, so that a wire of one net never comes near another."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.shapes: dict[str, list[tuple[db.DBox, str]]] = {"met1": [], "met2": []}
        self.vias: list[db.DPoint] = []

    def know(self, pins: dict[str, list[devices.Land]], names: dict[str, str] | None = None) -> None:
        for net, lands in pins.items():
            for land in lands:
                if land.layer in self.shapes:
                    self.shapes[land.layer].append((land.box, (names or {}).get(net, net)))

    def clash(self, layer: str, box: db.DBox, net: str) -> tuple[db.DBox, str] | None:
        for other, owner in self.shapes[layer]:
            dx = max(other.left - box.right, box.left - other.right)
            dy = max(other.bottom - box.top, box.bottom - other.top)
            if owner == net and dx < 1e-6 and dy < 1e-6:
                continue
            if dx < SPACE - 1e-6 and dy < SPACE - 1e-6:
                return other, owner
        return None

    def free(self, layer: str, box: db.DBox, net: str) -> bool:
        return self.clash(layer, box, net) is None

    def box(self, layer: str, box: db.DBox, net: str) -> db.DBox:
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        found = self.clash(layer, box, net)
        if found is not None:
            raise ValueError(f"{net} on {layer} at {box} runs into {found[1]} at {found[0]}")
        self.shapes[layer].append((box, net))
        return devices.draw(self.cell, layer, box)

    def via(self, x: float, y: float) -> None:
        """A via1 cut at (x, y), left out where another cut already joins the same wires."""
        reach = VIA + VIA_SPACE
        if any(abs(point.x - x) < reach and abs(point.y - y) < reach for point in self.vias):
            return
        self.vias.append(db.DPoint(x, y))
        half = VIA / 2
        devices.draw(self.cell, "via", db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    def track(self, net: str, y: float, xs: list[float]) -> db.DBox:
        """A met2 track at y with a via at each x."""
        for x in xs:
            self.via(x, y)
        return self.box("met2", track_box(y, xs), net)

    def column(self, net: str, x: float, low: float, high: float, width: float = TRUNK) -> db.DBox:
        return self.box("met1", db.DBox(x - width / 2, low, x + width / 2, high), net)

    def row(self, left: float, y: float, model: str, w: float, l: float,
            fingers: list[tuple[str, str, str]], gate: str) -> devices.Drawn:
        """A mos_row whose outline starts at left, its diffusion at y."""
        drawn = devices.mos_row(self.cell, snap(left + devices.OUTLINE_SIDE * devices.DBU), snap(y),
                                   model, w, l, fingers, gate)
        self.know(drawn.pins)
        return drawn

    def tap(self, x: float, y: float, length: float, net: str, kind: str = "p", vertical: bool = False) -> devices.Drawn:
        drawn = devices.tap(self.cell, x, y, length, kind, vertical)
        self.know(drawn.pins, {"tap": net})
        return drawn

    def reach(self, net: str, land: db.DBox, y: float) -> float:
        """Stretch a met1 land up or down to a track at y, a gate bar by a stub at its middle; returns the via position."""
        x = snap(land.center().x)
        left, right = (x - TRUNK / 2, x + TRUNK / 2) if land.width() > 2 * TRUNK else (land.left, land.right)
        self.box("met1", db.DBox(left, min(land.bottom, y - VIA_REACH), right, max(land.top, y + VIA_REACH)), net)
        return x

    def stack(self, net: str, x: float, y: float, bottom: str, top: str) -> dict[str, db.DBox]:
        """A via stack whose pads the board keeps."""
        pads = devices.via_stack(self.cell, x, y, bottom, top)
        for metal in self.shapes:
            if metal in pads:
                self.shapes[metal].append((pads[metal], net))
        return pads


# Device lands

def strips(drawn: devices.Drawn, net: str) -> list[db.DBox]:
    """The met1 strips of net over diffusion columns, left to right."""
    return sorted((land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
                   and abs(land.box.width() - devices.STRIP * devices.DBU) < 1e-6), key=lambda box: box.left)


def bars(drawn: devices.Drawn, net: str, side: str | None = None) -> list[db.DBox]:
    """The met1 gate bars of net, only those below or above the middle of the row where side is given."""
    found = [land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
             and abs(land.box.height() - devices.HEAD_MET1 * devices.DBU) < 1e-6]
    if side is None:
        return found
    middle = drawn.box.center().y
    return [box for box in found if (box.center().y < middle) == (side == "bottom")]


def centres(boxes: list[db.DBox]) -> list[float]:
    return [snap(box.center().x) for box in boxes]


# Resistor chains

Jumper = Callable[[Board, db.DBox, db.DBox, str], float]


def nodes(start: str, end: str, name: str, count: int) -> list[str]:
    """Names of the heads along a chain of count segments."""
    return [start] + [f"{name}_{index}" for index in range(1, count)] + [end]


def link(board: Board, heads: list[db.DBox], first: int, second: int, net: str, jumper: Jumper) -> None:
    """Join two heads of one side: met1 between neighbours, else a met2 jumper at the height jumper picks."""
    left, right = sorted((heads[first], heads[second]), key=lambda box: box.left)
    if abs(first - second) == 1:
        board.box("met1", db.DBox(left.right, left.bottom, right.left, left.top), net)
        return
    board.track(net, jumper(board, left, right, net), centres([left, right]))


def chain(board: Board, row: devices.Drawn, order: list[int], names: list[str],
          jumper: Jumper) -> tuple[db.DBox, db.DBox]:
    """Segments of row in series in order, entering at the top head of the first; returns the two end heads.

    names gives the node of each head from the first to the last.
    """
    heads = {"bottom": [land.box for land in row.pins["a"]], "top": [land.box for land in row.pins["b"]]}
    other = {"bottom": "top", "top": "bottom"}
    side = "top"
    for step, index in enumerate(order):
        board.shapes["met1"].append((heads[side][index], names[step]))
        board.shapes["met1"].append((heads[other[side]][index], names[step + 1]))
        side = other[side]

    side = "bottom"
    for step in range(len(order) - 1):
        link(board, heads[side], order[step], order[step + 1], names[step + 1], jumper)
        side = other[side]
    return heads["top"][order[0]], heads[side][order[-1]]


def slots(order: str, first: int) -> dict[str, list[int]]:
    """Segment indices of each letter of an interleaving order that starts at segment first."""
    found: dict[str, list[int]] = {}
    for index, letter in enumerate(order):
        found.setdefault(letter, []).append(first + index)
    return found


def check_centroids(order: str, groups: str) -> None:
    """Refuse an order whose groups differ in length or in centroid."""
    where = slots(order, 0)
    counts = {len(where[letter]) for letter in groups}
    centroids = {sum(where[letter]) / len(where[letter]) for letter in groups}
    if len(counts) != 1 or len(centroids) != 1:
        raise ValueError(f"order {order!r}: groups {groups} are not matched ({sorted(centroids)})")


# Trunks and ports

def draw_trunks(board: Board, columns: dict[str, float], stops: Stops, ports: Collection[str],
                top: float, port_height: float, floors: dict[str, float] | None = None) -> dict[str, db.DBox]:
    """A met1 trunk for each net at its x in columns, with a met2 track out to the vias of each stop.

    A stop without vias only sets how far the trunk runs, for a tap that it
    crosses on met1. A trunk starts below its lowest stop unless floors gives
    its bottom, and a port net climbs to a met2 port that ends at top.
    """
    found = {}
    for net, x in columns.items():
        for y, xs in stops[net]:
            if xs:
                board.track(net, y, xs + [x])
        ys = [y for y, _ in stops[net]]
        low = (floors or {}).get(net, min(ys) - VIA_REACH)
        board.column(net, x, low, top if net in ports else max(ys) + VIA_REACH)
        if net in ports:
            board.via(x, snap(top - 0.4))
            found[net] = board.box("met2", db.DBox(x - PORT_WIDTH / 2, top - port_height, x + PORT_WIDTH / 2, top), net)
            devices.pin(board.cell, "met2", found[net], net)
    return found


def to_origin(cell: db.Cell, ports: dict[str, db.DBox]) -> tuple[db.Cell, dict[str, db.DBox]]:
    """Move the cell so that its lower left corner is at the origin, its ports with it."""
    bounds = cell.dbbox()
    shift = db.DTrans(db.DVector(-bounds.left, -bounds.bottom))
    cell.transform(shift)
    return cell, {net: shift * box for net, box in ports.items()}


def main(draw: Callable[[db.Layout], tuple[db.Cell, dict[str, db.DBox]]], name: str, description: str) -> None:
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    parser.add_argument("-o", "--output", default=f"build/layout/{name}.gds")
    arguments = parser.parse_args()
    layout = devices.new_layout()
    cell, ports = draw(layout)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um")
    for net, port in ports.items():
        print(f"  {net:5} met2 {port}")
    devices.write(layout, arguments.output)
