"""Layout of misquad_vdba_cmfb: the common-mode loop and the output followers of one VDBA.

The devices are placed with the primitives of misquad_vdba: the resistor rows
at the bottom with the integrating capacitor over the unit row, two NMOS
groups above them and the PMOS row under the ports. A maze router on a
0.25 um grid then joins the landing boxes of every net on met1 (vertical) and
met2 (horizontal).
"""

import argparse
import heapq
from array import array
from collections.abc import Iterator
from pathlib import Path

import klayout.db as db

import misquad_vdba as v

PORTS = ["zp", "zn", "wp", "wn", "vzref", "cmc", "clamp", "vbn", "vbp", "en_b", "VDD", "VSS"]

# router, nm
PITCH = 250
WIRE = 200
PAD = 320
SPACE = 150             # m1.2 and m2.2 are 140
VIA = 150
VIA_SPACE = 170
MIN_JOIN = 140          # a wire joins a shape along this much edge at least
VIA_LATTICE = 2         # vias on every second node keep same-net cuts 0.35 apart
STEP_COST = (1, 2)      # along and across the preferred direction
VIA_COST = 4
METAL1 = 0
ROUTE_LAYERS = ("met1", "met2")

PORT = 0.6
WELL_GAP = 1.5          # separate nwells, 1.27 apart at least
CAPM_CLEARANCE = 2.2    # capm to the met3 pad of the top-plate via, capm.11 asks 1.34
UNIT_GAP = 0.35         # head pitch 0.7 leaves every head a via within 0.2 of its centre
PORT_PITCH = 2.5


def snap(value: float) -> float:
    return round(round(value / 0.005) * 0.005, 3)


class Router:
    """Grid maze router on met1 and met2 between the landing boxes of each net.

    Every drawn met1 and met2 shape is registered with its net. A node is free
    for a net when its wire, or its via pad, keeps the spacing to every shape
    of another net. Gaps that a route leaves against shapes of its own net are
    filled at the end.
    """

    def __init__(self, cell: db.Cell, area: db.DBox):
        self.cell = cell
        site = PITCH * VIA_LATTICE
        self.x0 = v.nm(area.left) // site * site
        self.y0 = v.nm(area.bottom) // site * site
        self.nx = (v.nm(area.right) - self.x0) // PITCH + 1
        self.ny = (v.nm(area.top) - self.y0) // PITCH + 1
        nodes = self.nx * self.ny
        self.near = [array("i", [0]) * nodes for _ in ROUTE_LAYERS]
        self.near_pad = [array("i", [0]) * nodes for _ in ROUTE_LAYERS]
        self.via_blocked = bytearray(nodes)
        self.sites = [i * self.ny + j for i in range(0, self.nx, VIA_LATTICE) for j in range(0, self.ny, VIA_LATTICE)]
        self.ids: dict[str, int] = {}
        self.lands: dict[str, list[tuple[int, db.Box]]] = {}
        self.shapes: dict[int, list[tuple[int, db.Box]]] = {}

    def net_id(self, net: str) -> int:
        return self.ids.setdefault(net, len(self.ids) + 1)

    def _span(self, low: int, high: int, origin: int, count: int, reach: int, closed: bool) -> slice:
        if closed:
            first = -((origin - low + reach) // PITCH)
            last = (high + reach - origin) // PITCH
        else:
            first = (low - reach - origin) // PITCH + 1
            last = -((origin - high - reach) // PITCH) - 1
        return slice(max(first, 0), min(last, count - 1) + 1)

    def _window(self, box: db.Box, reach: tuple[int, int], closed: bool) -> tuple[slice, slice]:
        return (self._span(box.left, box.right, self.x0, self.nx, reach[0], closed),
                self._span(box.bottom, box.top, self.y0, self.ny, reach[1], closed))

    def _windows(self, box: db.Box, half: int) -> list[tuple[slice, slice]]:
        """Nodes whose wire or pad of half width joins box along an edge of 0.14 at least, without a neck."""
        inner = half - MIN_JOIN
        return [self._window(box, (half, inner), True), self._window(box, (inner, half), True)]

    def _nodes(self, window: tuple[slice, slice]) -> Iterator[int]:
        columns, rows = window
        for i in range(columns.start, columns.stop):
            yield from range(i * self.ny + rows.start, i * self.ny + rows.stop)

    def _mark(self, grid: array, window: tuple[slice, slice], net: int) -> None:
        for index in self._nodes(window):
            if grid[index] != net:
                grid[index] = net if grid[index] == 0 else -1

    def add(self, net: str, name: str, box: db.DBox) -> None:
        """Register a met1 or met2 box that net must reach."""
        level = ROUTE_LAYERS.index(name)
        shape = box.to_itype(v.DBU)
        self._shape(level, shape, self.net_id(net))
        self.lands.setdefault(net, []).append((level, shape))

    def _shape(self, level: int, shape: db.Box, net: int) -> None:
        self.shapes.setdefault(net, []).append((level, shape))
        self._mark(self.near[level], self._window(shape, (WIRE // 2 + SPACE,) * 2, False), net)
        self._mark(self.near_pad[level], self._window(shape, (PAD // 2 + SPACE,) * 2, False), net)

    def block_via(self, cut: db.Box) -> None:
        for index in self._nodes(self._window(cut, (VIA // 2 + VIA_SPACE,) * 2, False)):
            self.via_blocked[index] = 1

    def _free(self, net: int) -> tuple[list[bool], bytearray]:
        """Nodes where net may lay a wire, on both metals in turn, and nodes where it may drop a via."""
        wire = [value == 0 or value == net for grid in self.near for value in grid]
        pads = [[value == 0 or value == net for value in grid] for grid in self.near_pad]
        upper = self.nx * self.ny
        via = bytearray(upper)
        for index in self.sites:
            if pads[0][index] and pads[1][index] and wire[index] and wire[upper + index] and not self.via_blocked[index]:
                via[index] = 1
        return wire, via

    def _touching(self, level: int, box: db.Box, free: list[bool]) -> set[int]:
        offset = level * self.nx * self.ny
        return {offset + index for window in self._windows(box, WIRE // 2) for index in self._nodes(window)
                if free[offset + index]}

    def route(self, net: str) -> None:
        """Join every terminal of net into one tree, nearest terminal first."""
        number = self.ids[net]
        # A net's own wires never take a node from it, so its free nodes are found once.
        free, via = self._free(number)
        lands = list(self.lands[net])
        targets = [(level, box, self._touching(level, box, free)) for level, box in lands]
        for level, box, nodes in targets:
            if not nodes:
                raise RuntimeError(f"{net}: no free node on {ROUTE_LAYERS[level]} {v.um(box)}")
        tree = set(targets[0][2])
        covered = targets[0][1]
        waiting = targets[1:]
        while waiting:
            waiting.sort(key=lambda target: self._gap(covered, target[1]))
            level, box, goals = waiting.pop(0)
            if not goals & tree:
                path = self._search(tree, goals, box, free, via)
                if path is None:
                    raise RuntimeError(f"{net}: no path to {ROUTE_LAYERS[level]} {v.um(box)}")
                self._draw(path, number)
                tree.update(path)
            tree.update(goals)
            covered = covered + box
            for other in list(waiting):
                if other[2] & tree:
                    waiting.remove(other)
                    tree.update(other[2])

    @staticmethod
    def _gap(covered: db.Box, box: db.Box) -> int:
        dx = max(covered.left - box.right, box.left - covered.right, 0)
        dy = max(covered.bottom - box.top, box.bottom - covered.top, 0)
        return dx + dy

    def _search(self, tree: set[int], goals: set[int], box: db.Box, free: list[bool], via: bytearray) -> list[int] | None:
        nx, ny = self.nx, self.ny
        low_i, high_i = (box.left - self.x0) // PITCH, (box.right - self.x0) // PITCH
        low_j, high_j = (box.bottom - self.y0) // PITCH, (box.top - self.y0) // PITCH

        def estimate(index: int) -> int:
            rest, j = divmod(index, ny)
            i = rest % nx
            return max(low_i - i, i - high_i, 0) + max(low_j - j, j - high_j, 0)

        cost = {node: 0 for node in tree}
        parent = {node: -1 for node in tree}
        heap = [(estimate(node), 0, node) for node in tree]
        heapq.heapify(heap)
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > cost[node]:
                continue
            if node in goals:
                path = []
                while node != -1:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            rest, j = divmod(node, ny)
            level, i = divmod(rest, nx)
            along, across = STEP_COST
            steps = []
            if i > 0:
                steps.append((node - ny, across if level == METAL1 else along))
            if i < nx - 1:
                steps.append((node + ny, across if level == METAL1 else along))
            if j > 0:
                steps.append((node - 1, along if level == METAL1 else across))
            if j < ny - 1:
                steps.append((node + 1, along if level == METAL1 else across))
            if via[i * ny + j]:
                steps.append((node + (nx * ny if level == METAL1 else -nx * ny), VIA_COST))
            for following, step in steps:
                if not free[following]:
                    continue
                total = spent + step
                if total < cost.get(following, 1 << 30):
                    cost[following] = total
                    parent[following] = node
                    heapq.heappush(heap, (total + estimate(following), total, following))
        return None

    def close_notches(self) -> None:
        """Fill the gaps under the spacing rule that a route leaves against its own net's shapes."""
        half = SPACE // 2
        for shapes in self.shapes.values():
            for level, name in enumerate(ROUTE_LAYERS):
                metal = db.Region([box for shape_level, box in shapes if shape_level == level])
                filled = metal.sized(half).sized(-half) - metal
                self.cell.shapes(v.layer(self.cell, name)).insert(filled)

    def _centre(self, node: int) -> tuple[int, int, int]:
        rest, j = divmod(node, self.ny)
        level, i = divmod(rest, self.nx)
        return level, self.x0 + i * PITCH, self.y0 + j * PITCH

    def _draw(self, path: list[int], net: int) -> None:
        """Wires along the straight runs of a path, and a via where it changes metal."""
        points = [self._centre(node) for node in path]
        runs = [[points[0]]]
        for previous, point in zip(points, points[1:]):
            run = runs[-1]
            if point[0] != previous[0]:
                self._via(point[1], point[2], net)
                runs.append([point])
            elif len(run) > 1 and _heading(run[-2], previous) != _heading(previous, point):
                runs.append([previous, point])
            else:
                run.append(point)
        for run in runs:
            if len(run) < 2:
                continue
            level = run[0][0]
            xs, ys = [point[1] for point in run], [point[2] for point in run]
            box = v.rect(self.cell, ROUTE_LAYERS[level], min(xs) - WIRE // 2, min(ys) - WIRE // 2,
                         max(xs) + WIRE // 2, max(ys) + WIRE // 2)
            self._shape(level, box, net)

    def _via(self, x: int, y: int, net: int) -> None:
        cut = v.rect(self.cell, "via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.block_via(cut)
        for level, name in enumerate(ROUTE_LAYERS):
            pad = v.rect(self.cell, name, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            self._shape(level, pad, net)


def _heading(start: tuple[int, int, int], end: tuple[int, int, int]) -> tuple[bool, bool]:
    return end[1] != start[1], end[2] != start[2]


class Region:
    """The cell with its landing boxes, collected per net for the router."""

    def __init__(self, layout: db.Layout):
        self.cell = layout.create_cell("misquad_vdba_cmfb")
        self.lands: dict[str, list[v.Land]] = {}

    def collect(self, pins: dict[str, list[v.Land]]) -> None:
        for net, lands in pins.items():
            self.lands.setdefault(net, []).extend(land for land in lands if land.layer in ROUTE_LAYERS)

    def land(self, net: str, name: str, box: db.DBox) -> None:
        self.lands.setdefault(net, []).append(v.Land(name, box))


# Resistor chains

def chain(heads: list[tuple[v.Land, v.Land]], start: str, end: str, node: str) -> dict[str, list[v.Land]]:
    """Nets of the heads of a series chain whose first segment enters at its top head.

    heads lists (bottom, top) per segment in chain order; links alternate
    between the bottom and the top heads, so that the chain ends at the top for
    an even count and at the bottom for an odd one.
    """
    pins: dict[str, list[v.Land]] = {}
    count = len(heads)
    for index, (bottom, top) in enumerate(heads):
        entry, exit_ = (top, bottom) if index % 2 == 0 else (bottom, top)
        entry_net = start if index == 0 else f"{node}_{index}"
        exit_net = end if index == count - 1 else f"{node}_{index + 1}"
        pins.setdefault(entry_net, []).append(entry)
        pins.setdefault(exit_net, []).append(exit_)
    return pins


def resistors(region: Region, x: float, y: float) -> v.Drawn:
    """The row of w=0.35 units: PI zero, loads, bridge, then sense and reference."""
    zero, loads, bridge, sense = 8, 8, 10, 16
    row = v.resistor_row(region.cell, x, y, 0.35, 20.64, zero + loads + bridge + sense, dummies=1, gap=UNIT_GAP)
    heads = list(zip(row.pins["a"], row.pins["b"]))
    region.collect({"VSS": row.pins["dummy"]})
    start = 0
    region.collect(chain(heads[start:start + zero], "x", "y", "r_z"))
    start += zero
    region.collect(chain(heads[start:start + loads:2], "la", "VSS", "r_la"))
    region.collect(chain(heads[start + 1:start + loads:2], "lb", "VSS", "r_lb"))
    start += loads
    region.collect(chain(heads[start:start + bridge:2], "ea", "em", "r_ea"))
    region.collect(chain(heads[start + 1:start + bridge:2], "eb", "em", "r_eb"))
    start += bridge
    for offset, (first, last, node) in enumerate((("wp", "s", "r_senp"), ("wn", "s", "r_senn"),
                                                   ("wref", "sref", "r_refa"), ("wref", "sref", "r_refb"))):
        region.collect(chain(heads[start + offset:start + sense:4], first, last, node))
    return row


def diode_string(region: Region, x: float, y: float) -> v.Drawn:
    row = v.resistor_row(region.cell, x, y, 1.41, 10.58, 15, dummies=1, gap=0.3)
    region.collect({"VSS": row.pins["dummy"]})
    region.collect(chain(list(zip(row.pins["a"], row.pins["b"])), "dd", "VSS", "r_dio"))
    return row


# MOS rows

GATE_REACH = {"bottom": 0.645, "top": 0.26, "both": 0.645}
TAP_SIDE = 0.84


def mos(region: Region, left: float, bottom: float, model: str, w: float, l: float,
        fingers: list[tuple[str, str, str]], gate: str = "bottom") -> v.Drawn:
    """A mos_row placed by the lower left corner of its outline."""
    drawn = v.mos_row(region.cell, snap(left + 0.2), snap(bottom + GATE_REACH[gate]), model, w, l, fingers, gate)
    region.collect(drawn.pins)
    return drawn


def ptap(region: Region, box: db.DBox, side: str) -> None:
    """A substrate tap along the left or right side of an NMOS outline, outlines touching."""
    x = box.left - 0.125 - 0.34 if side == "left" else box.right + 0.125
    drawn = v.tap(region.cell, snap(x), snap(box.bottom + 0.6), snap(box.height() - 0.725), vertical=True)
    region.collect({"VSS": drawn.pins["tap"]})


def ntap(region: Region, box: db.DBox, side: str, net: str) -> None:
    """An nwell tap along one side of a PMOS outline, its well merged with the row's."""
    if side in ("left", "right"):
        x = box.left - 0.25 - 0.34 if side == "left" else box.right + 0.25
        drawn = v.tap(region.cell, snap(x), snap(box.bottom + 0.25), snap(box.height() - 0.5), kind="n", vertical=True)
    else:
        drawn = v.tap(region.cell, snap(box.left + 0.25), snap(box.top + 0.25), snap(box.width() - 0.5), kind="n")
    region.collect({net: drawn.pins["tap"]})


class Row:
    """NMOS groups placed left to right, each between substrate taps."""

    def __init__(self, region: Region, left: float, bottom: float):
        self.region = region
        self.cursor = left + TAP_SIDE
        self.bottom = bottom
        self.outline = db.DBox()

    def group(self, devices: list[tuple], space: float = 1.0) -> list[v.Drawn]:
        placed = []
        for model, w, l, fingers, gate in devices:
            drawn = mos(self.region, self.cursor, self.bottom, model, w, l, fingers, gate)
            placed.append(drawn)
            self.cursor = snap(drawn.box.right + space)
        ptap(self.region, placed[0].box, "left")
        ptap(self.region, placed[-1].box, "right")
        self.cursor = snap(placed[-1].box.right + 2 * TAP_SIDE + 0.3)
        for drawn in placed:
            self.outline += drawn.box
        return placed


def bias_group(region: Region, left: float, bottom: float) -> db.DBox:
    """Diode with its power-down switch, and the V to I device with its source resistor."""
    row = Row(region, left, bottom)
    row.group([("nfet_01v8", 1, 0.6, [("dd", "cmc", "cmc"), ("cmc", "cmc", "dd"), ("dd", "cmc", "cmc")], "top"),
               ("nfet_01v8", 1, 0.5, [("cmc", "en_b", "VSS")], "top"),
               ("nfet_01v8", 4, 0.5, [("lc", "x", "cmc"), ("cmc", "x", "lc")] * 2, "top")])
    lc = v.resistor_row(region.cell, snap(row.cursor + 0.5), snap(bottom + 0.2), 0.35, 3.35, 1)
    region.collect({"lc": lc.pins["a"], "VSS": lc.pins["b"]})
    return row.outline + lc.box


def output_group(region: Region, left: float, bottom: float) -> db.DBox:
    """Loads and hold switches, the sinks on vbn, and the followers with the replica between them."""
    row = Row(region, left, bottom)
    row.group([("nfet_01v8", 4, 1, v.arrange(["a", "b", "b", "a"], {"a": ("la", "g3", "g3"), "b": ("lb", "g3", "x")}), "top"),
               ("nfet_01v8", 2, 0.5, [("g3", "clamp", "x"), ("s", "clamp", "sref")], "top")])
    row.group([("nfet_01v8", 2, 4, v.arrange(
        ["p1", "p2", "shs", "shr", "n2", "n1"],
        {"p1": ("VSS", "vbn", "wp"), "p2": ("VSS", "vbn", "wp"), "shs": ("VSS", "vbn", "s"),
         "shr": ("VSS", "vbn", "sref"), "n2": ("VSS", "vbn", "wn"), "n1": ("VSS", "vbn", "wn")}), "top")])
    row.group([("nfet_01v8", 4, 0.5, [("wp", "zp", "VDD"), ("VDD", "zp", "wp")] * 2 + [("VDD", "vzref", "wref")]
                + [("wn", "zn", "VDD"), ("VDD", "zn", "wn")] * 2, "top")])
    return row.outline


def across(l: float, fingers: int) -> float:
    """Outline width of a row of fingers that share every diffusion."""
    return fingers * l + (fingers + 1) * 0.29 + 0.4


def pmos_row(region: Region, centre: float, bottom: float) -> db.DBox:
    """Error pair in two wells of their own on either side of the tails and the sink reference."""
    width = 2 * (TAP_SIDE + across(1, 2) + WELL_GAP + across(8, 1)) + across(4, 6)
    left = snap(centre - width / 2)
    eas = mos(region, left + TAP_SIDE, bottom, "pfet_01v8", 4, 1, [("ea", "s", "x"), ("x", "s", "ea")])
    ntap(region, eas.box, "left", "ea")
    tla = mos(region, snap(eas.box.right + WELL_GAP), bottom, "pfet_01v8", 4, 8, [("ea", "vbp", "VDD")], gate="top")
    ref = mos(region, snap(tla.box.right), bottom, "pfet_01v8", 4, 4, [("VDD", "vbp", "cmc"), ("cmc", "vbp", "VDD")] * 3, gate="top")
    tlb = mos(region, snap(ref.box.right), bottom, "pfet_01v8", 4, 8, [("VDD", "vbp", "eb")], gate="top")
    well = tla.box + tlb.box
    ntap(region, well, "top", "VDD")
    ear = mos(region, snap(tlb.box.right + WELL_GAP), bottom, "pfet_01v8", 4, 1, [("eb", "sref", "g3"), ("g3", "sref", "eb")])
    ntap(region, ear.box, "right", "eb")
    return db.DBox(eas.box.left - TAP_SIDE, eas.box.bottom, ear.box.right + TAP_SIDE, well.top + TAP_SIDE)


def aligned(x: float) -> float:
    """The next origin of a w=0.35 row whose first head is centred on a via site."""
    pitch = PITCH * VIA_LATTICE * v.DBU
    return snap(x + (pitch / 2 - 0.175 - x) % pitch)


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    region = Region(layout)
    cell = region.cell

    # resistor rows, with the integrator over the unit row
    diode = diode_string(region, 0.2, 0.2)
    units = resistors(region, aligned(diode.box.right + 1.2), 0.2)
    last = units.pins["dummy"][-1].box.right
    cap = v.mim_cap(cell, snap(last - 26.4), 0, 25, 25)
    plate = cap.pins["top"][0].box
    tab = cap.pins["bottom"][0].box
    pads = v.via_stack(cell, snap(tab.center().x), snap(tab.top - 0.6), "met2", "met3")
    region.land("g3", "met2", pads["met2"])
    lift = snap(plate.top + 0.2 + CAPM_CLEARANCE)
    x = snap(plate.left + 1.0)
    v.draw(cell, "met4", db.DBox(x - 0.5, plate.top - 1.0, x + 0.5, lift + 0.3))
    pads = v.via_stack(cell, x, lift, "met2", "met4")
    region.land("y", "met2", pads["met2"])

    # MOS rows
    bias = bias_group(region, 0, snap(diode.box.top + 2.0))
    outputs = output_group(region, 0, snap(max(lift + 0.8, bias.top + 2.5)))
    width = units.box.right
    pmos = pmos_row(region, width / 2, snap(outputs.top + 3.0))

    # ports, ordered by where their nets are used
    ceiling = snap(pmos.top + 2.5)
    used = {}
    for net in PORTS:
        xs = [land.box.center().x for land in region.lands[net]]
        used[net] = sum(xs) / len(xs)
    order = sorted(PORTS, key=used.get)
    first = snap((width - PORT_PITCH * (len(order) - 1)) / 2)
    ports = {}
    for index, net in enumerate(order):
        x = snap(first + index * PORT_PITCH)
        box = v.draw(cell, "met2", db.DBox(x, ceiling - PORT, x + PORT, ceiling))
        v.pin(cell, "met2", box, net)
        region.land(net, "met2", box)
        ports[net] = box

    # routing, power last
    area = cell.dbbox()
    router = Router(cell, db.DBox(area.left - 1, area.bottom - 1, area.right + 1, ceiling))
    for net, lands in region.lands.items():
        for land in lands:
            router.add(net, land.layer, land.box)
    failed = []
    for net in sorted(router.lands, key=lambda net: (net in ("VSS", "VDD"), len(router.lands[net]))):
        try:
            router.route(net)
        except RuntimeError as error:
            failed.append(str(error))
    router.close_notches()
    if failed:
        raise RuntimeError("unrouted: " + "; ".join(failed))

    # origin at the lower left corner
    area = cell.dbbox()
    shift = db.DTrans(-area.left, -area.bottom)
    cell.transform(shift)
    return cell, {net: shift * box for net, box in ports.items()}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/misquad_vdba_cmfb.gds")
    arguments = parser.parse_args()
    layout = db.Layout()
    layout.dbu = v.DBU
    draw(layout)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
