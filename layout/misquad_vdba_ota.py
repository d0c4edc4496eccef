"""Transconductor region of misquad_vdba: every device of misquad_ota, placed and routed.

The PMOS folding sources sit in two rows around a shared nwell tap on top, the
PMOS cascodes below them beside the NMOS cascodes and output sinks, then the
input pair beside the tail sinks, and the res_high_po chains along the bottom.
Nets run on met2 tracks across the rows and on met1 strips down to them; nets
that join distant rows or leave the region climb met1 trunks at the left and
right edges to met2 ports on the top edge.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import misquad_vdba as prim  # noqa: E402

NAME = "misquad_vdba_ota"
PORTS = ("inp", "inn", "outp", "outn", "cmc", "vbnt", "vbcn", "vbp", "vbcp", "VDD", "VSS")

# Routing, um
SPACE = 0.14
TRACK = 0.30            # met2 track across a row
TRACK_PITCH = 0.60
TIGHT_PITCH = 0.45      # four tracks over the 2 um tail fingers
VIA = 0.15
VIA_REACH = 0.16        # via centre to the end of a wire, with via.5a and m2.5
TRUNK = 0.32
TRUNK_PITCH = 0.80      # ports at trunk pitch leave room for via2 landings
MARGIN = 0.50
WELL_GAP = 0.60         # pwell tap to nwell, and NMOS diffusion to nwell, with room
PORT_WIDTH = 0.50
PORT_HEIGHT = 1.50
RAIL = 0.60

LEFT_TRUNKS = ("fp", "fn", "inp", "inn", "vbcp", "vbp", "VDD")
RIGHT_TRUNKS = ("VSS", "vbcn", "cmc", "vbnt", "outp", "outn", "dp", "dn")

RES_W, RES_L = 1.41, 10.58


def grid(value: float) -> float:
    return round(round(value / 0.005) * 0.005, 3)


class Board:
    """The cell with every met1 and met2 shape by net, so that a wire of one net never comes near another."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.shapes: dict[str, list[tuple[db.DBox, str]]] = {"met1": [], "met2": []}
        self.vias: list[db.DPoint] = []

    def know(self, pins: dict, names: dict | None = None) -> None:
        for net, lands in pins.items():
            for land in lands:
                if land.layer in self.shapes:
                    self.shapes[land.layer].append((land.box, (names or {}).get(net, net)))

    def clash(self, layer: str, box: db.DBox, net: str) -> db.DBox | None:
        for other, owner in self.shapes[layer]:
            dx = max(other.left - box.right, box.left - other.right)
            dy = max(other.bottom - box.top, box.bottom - other.top)
            if owner == net and dx < 1e-6 and dy < 1e-6:
                continue
            if dx < SPACE - 1e-6 and dy < SPACE - 1e-6:
                return other
        return None

    def box(self, layer: str, box: db.DBox, net: str, check: bool = True) -> db.DBox:
        box = db.DBox(grid(box.left), grid(box.bottom), grid(box.right), grid(box.top))
        if check:
            other = self.clash(layer, box, net)
            if other is not None:
                raise ValueError(f"{net} on {layer} at {box} runs into {other} of {[o for b, o in self.shapes[layer] if b == other]}")
        self.shapes[layer].append((box, net))
        return prim.draw(self.cell, layer, box)

    def free(self, layer: str, box: db.DBox, net: str) -> bool:
        return self.clash(layer, box, net) is None

    def via(self, x: float, y: float) -> None:
        """A via1 cut at (x, y), left out where another cut already joins the same wires."""
        if any(abs(point.x - x) < VIA + 0.17 and abs(point.y - y) < VIA + 0.17 for point in self.vias):
            return
        self.vias.append(db.DPoint(x, y))
        half = VIA / 2
        prim.draw(self.cell, "via", db.DBox(grid(x - half), grid(y - half), grid(x + half), grid(y + half)))

    def track(self, net: str, y: float, xs: list[float]) -> db.DBox:
        return self.box("met2", db.DBox(min(xs) - VIA_REACH, y - TRACK / 2, max(xs) + VIA_REACH, y + TRACK / 2), net)

    def column(self, net: str, x: float, low: float, high: float, width: float = TRUNK) -> db.DBox:
        return self.box("met1", db.DBox(x - width / 2, low, x + width / 2, high), net)


# Device rows

def strips(drawn: prim.Drawn, net: str) -> list[db.DBox]:
    return sorted((land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
                   and abs(land.box.width() - prim.STRIP * prim.DBU) < 1e-6), key=lambda box: box.left)


def bars(drawn: prim.Drawn, net: str, side: str) -> list[db.DBox]:
    middle = drawn.box.center().y
    found = [land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
             and abs(land.box.height() - prim.HEAD_MET1 * prim.DBU) < 1e-6]
    return [box for box in found if (box.center().y < middle) == (side == "bottom")]


def land_strips(board: Board, drawn: prim.Drawn, net: str, y: float, extend: bool | str = False) -> list[float]:
    """Vias from the strips of net to a track at y.

    With extend, strips are lengthened to reach the track where they stay
    clear of other nets, and with extend="all" every strip must reach it.
    """
    xs = []
    for strip in strips(drawn, net):
        x = grid(strip.center().x)
        low, high = y - VIA_REACH, y + VIA_REACH
        if strip.bottom > low or strip.top < high:
            if not extend:
                continue
            reach = db.DBox(strip.left, min(strip.bottom, low), strip.right, max(strip.top, high))
            if extend != "all" and not board.free("met1", reach, net):
                continue
            board.box("met1", reach, net)
        board.via(x, y)
        xs.append(x)
    if not xs:
        raise ValueError(f"no strip of {net} reaches y={y}")
    return xs


def land_bars(board: Board, drawn: prim.Drawn, net: str, side: str) -> tuple[float, list[float]]:
    """One via at the middle of each gate bar of net on side; returns the bar height and the via positions."""
    found = bars(drawn, net, side)
    if not found:
        raise ValueError(f"no {side} gate bar of {net}")
    y = grid(found[0].center().y)
    xs = []
    for bar in found:
        x = grid(bar.center().x)
        board.via(x, y)
        xs.append(x)
    return y, xs


def interdigit(runs: str, devices: dict[str, tuple[str, str, str]], dummy: tuple[str, str] | None,
               outer: str = "source") -> list[tuple[str, str, str]]:
    """Fingers for runs such as "A BB AA B": pairs share their drain, single end fingers put outer outside."""
    fingers = []
    words = runs.split()
    for index, word in enumerate(words):
        source, gate, drain = devices[word[0]]
        if len(word) == 2:
            fingers += [(source, gate, drain), (drain, gate, source)]
        else:
            out, inner = (source, drain) if outer == "source" else (drain, source)
            fingers.append((out, gate, inner) if index == 0 else (inner, gate, out))
    if dummy:
        fingers = [(dummy[0],) * 3] + fingers + [(dummy[1],) * 3]
    return fingers


def measure(model: str, w: float, l: float, fingers: list, gate: str) -> db.DBox:
    scratch = db.Layout()
    scratch.dbu = prim.DBU
    return prim.mos_row(scratch.create_cell("scratch"), 0, 0, model, w, l, fingers, gate).box


def res_width(count: int) -> float:
    scratch = db.Layout()
    scratch.dbu = prim.DBU
    return prim.resistor_row(scratch.create_cell("scratch"), 0, 0, RES_W, RES_L, count, dummies=1).box.width()


# Resistor chains

def chain(board: Board, row: prim.Drawn, order: list[int], nodes: list[str], start: str) -> dict:
    """Join the segments of row in order, starting at head side start; nodes name the heads from first to last.

    Neighbouring segments are linked on met1 between the heads, others on a
    met2 jumper across the heads between them. Returns the terminal heads.
    """
    heads = {"bottom": row.pins["a"], "top": row.pins["b"]}
    other = {"bottom": "top", "top": "bottom"}
    side = start
    names = []
    for step, index in enumerate(order):
        names.append((heads[side][index].box, nodes[step]))
        names.append((heads[other[side]][index].box, nodes[step + 1]))
        side = other[side]
    for box, net in names:
        board.shapes["met1"].append((box, net))
    side = other[start]
    for step in range(len(order) - 1):
        first, second = order[step], order[step + 1]
        net = nodes[step + 1]
        a, b = heads[side][first].box, heads[side][second].box
        if abs(first - second) == 1:
            left, right = sorted((a, b), key=lambda box: box.left)
            board.box("met1", db.DBox(left.right, left.bottom, right.left, left.top), net)
        else:
            xs = [grid(a.center().x), grid(b.center().x)]
            for shift in (0, -0.6, 0.6):
                y = grid(a.center().y + shift)
                jumper = db.DBox(min(xs) - VIA_REACH, y - TRACK / 2, max(xs) + VIA_REACH, y + TRACK / 2)
                if board.free("met2", jumper, net):
                    break
            board.track(net, y, xs)
            for x in xs:
                board.via(x, y)
        side = other[side]
    return {"first": (heads[start][order[0]].box, nodes[0]), "last": (heads[side][order[-1]].box, nodes[-1])}


def resistors(board: Board, x: float, y: float) -> tuple[dict, list[db.DBox], db.DBox]:
    """The three resistor groups side by side: degeneration, tails, output sinks."""
    cell = board.cell
    terminals, grounded = {}, []
    groups = (("deg", 14), ("tail", 6), ("cm", 10))
    right = x
    box = None
    for name, count in groups:
        row = prim.resistor_row(cell, right, y, RES_W, RES_L, count, dummies=1)
        right = grid(row.box.right + 0.2)
        box = row.box if box is None else box + row.box
        for land in row.pins["dummy"]:
            board.shapes["met1"].append((land.box, "VSS"))
            grounded.append(land.box)
        if name == "deg":
            order = [0, 3, 4, 7, 8, 11, 12, 13, 10, 9, 6, 5, 2, 1]
            nodes = ["sp"] + [f"r_degp_{i}" for i in range(1, 7)] + ["sm"] + [f"r_degn_{i}" for i in range(1, 7)] + ["sn"]
            ends = chain(board, row, order, nodes, "top")
            terminals["sp"], terminals["sn"] = ends["first"][0], ends["last"][0]
        else:
            half = count // 2
            p_order = [i for i in range(count) if i % 4 in (0, 3)]
            n_order = [i for i in range(count) if i % 4 in (1, 2)]
            head = "t" if name == "tail" else "d"
            for side, order in (("p", p_order), ("n", n_order)):
                nodes = [f"{head}{side}"] + [f"r_{name}{side}_{i}" for i in range(1, half)] + ["VSS"]
                ends = chain(board, row, order, nodes, "top")
                terminals[f"{head}{side}"] = ends["first"][0]
                grounded.append(ends["last"][0])
    return terminals, grounded, box


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    cell = layout.create_cell(NAME)
    board = Board(cell)
    trunks: dict[str, list] = {}

    # row contents
    fold = {"A": ("VDD", "vbp", "fp"), "B": ("VDD", "vbp", "fn")}
    fold_upper = interdigit("A BB AA BB AA BB AA", fold, ("VDD", "VDD"), outer="drain")
    fold_lower = interdigit("B AA BB AA BB AA BB", fold, ("VDD", "VDD"), outer="drain")
    cascode_runs = "A BB AA BB AA BB AA BB AA B"
    pcas = interdigit(cascode_runs, {"A": ("fp", "vbcp", "outp"), "B": ("fn", "vbcp", "outn")}, ("fp", "fn"))
    ncas = interdigit(cascode_runs, {"A": ("kp", "vbcn", "outp"), "B": ("kn", "vbcn", "outn")}, ("kp", "kn"))
    sinks = interdigit(cascode_runs, {"A": ("dp", "cmc", "kp"), "B": ("dn", "cmc", "kn")}, ("dp", "dn"))
    pair = interdigit("A BB AA BB A", {"A": ("sp", "inp", "fn"), "B": ("sn", "inn", "fp")}, ("sp", "sp"))
    tails = interdigit("A BB AA BB A", {"A": ("tp", "vbnt", "sp"), "B": ("tn", "vbnt", "sn")}, ("tp", "tp"))

    rows = {
        "fold": ("pfet_01v8", 4, 4, fold_upper, "top"),
        "pcas": ("pfet_01v8", 12, 0.5, pcas, "top"),
        "ncas": ("nfet_01v8", 4, 1, ncas, "top"),
        "sinks": ("nfet_01v8", 1, 0.6, sinks, "bottom"),
        "pair": ("nfet_01v8_lvt", 4, 0.5, pair, "both"),
        "tails": ("nfet_01v8", 2, 4, tails, "top"),
    }
    size = {name: measure(*spec) for name, spec in rows.items()}

    # columns
    left_x = {net: grid(MARGIN + index * TRUNK_PITCH) for index, net in enumerate(LEFT_TRUNKS)}
    device_left = grid(left_x["VDD"] + TRUNK / 2 + MARGIN)
    pair_left = device_left
    tails_left = grid(pair_left + size["pair"].width() + 1.0)
    ncas_left = grid(device_left + size["pcas"].width() + 0.25 + 0.34 + 0.25 + 1.0)
    sinks_left = grid(ncas_left + (size["ncas"].width() - size["sinks"].width()) / 2)
    device_right = max(device_left + size["fold"].width(), tails_left + size["tails"].width(),
                       ncas_left + size["ncas"].width())
    right_x = {net: grid(device_right + MARGIN + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(RIGHT_TRUNKS)}

    # bottom rail and resistors
    rail_tap = prim.tap(cell, 0.3, 0.125, grid(right_x["VSS"] - 0.3 + TRUNK / 2))
    board.know(rail_tap.pins, {"tap": "VSS"})
    rail = board.box("met1", db.DBox(0.3, 0.125 - 0.13, grid(right_x["VSS"] + TRUNK / 2), 0.125 + 0.47), "VSS")
    res_y = grid(0.125 + 0.34 + 0.8)
    terminals, grounded, res_box = resistors(board, 0.5, res_y)
    for head in grounded:
        board.box("met1", db.DBox(head.left, rail.bottom, head.right, head.bottom + 0.5), "VSS")
    res_top = res_y + RES_L + 2 * prim.RES_HEAD * prim.DBU

    # channel under the input pair and tails
    channel_nets = ("sp", "sn", "tp", "tn", "dp", "dn")
    lowest = grid(res_top + 0.5)
    channel = {net: grid(lowest + (len(channel_nets) - 1 - index) * TRACK_PITCH) for index, net in enumerate(channel_nets)}
    pair_y = grid(channel["sp"] + TRACK_PITCH + 0.32)

    # input pair and tails
    pair_row = prim.mos_row(cell, pair_left + 0.2, pair_y, *rows["pair"][:4], gate="both")
    tails_row = prim.mos_row(cell, tails_left + 0.2, pair_y + 2, *rows["tails"][:4], gate="top")
    board.know(pair_row.pins)
    board.know(tails_row.pins)

    # resistor heads up to the channel, off the tail strips
    heads = {}
    for net in ("sp", "sn", "tp", "tn", "dp", "dn"):
        head = terminals[net]
        y = channel[net]
        for shift in [0.0] + [sign * step * 0.1 for step in range(1, 6) for sign in (1, -1)]:
            x = grid(head.center().x + shift)
            reach = db.DBox(x - TRUNK / 2, head.top - 0.5, x + TRUNK / 2, y + VIA_REACH)
            if board.free("met1", reach, net):
                break
        board.box("met1", reach, net)
        board.via(x, y)
        if net in ("dp", "dn"):
            trunks[net] = [(y, [x])]
        else:
            heads[net] = x

    # tracks over the tails, the pair's sources joining them
    tail_tracks = {net: grid(pair_y + 2.3 + index * TIGHT_PITCH) for index, net in enumerate(("tn", "tp", "sn", "sp"))}
    for net, y in tail_tracks.items():
        xs = land_strips(board, tails_row, net, y)
        if net in ("sp", "sn"):
            xs += land_strips(board, pair_row, net, y)
        board.track(net, y, xs)
    for net in ("sp", "sn", "tp", "tn"):
        xs = land_strips(board, tails_row, net, channel[net], extend=True)
        board.track(net, channel[net], xs + [heads[net]])
    for net, y in (("fp", pair_y + 0.5), ("fn", pair_y + 1.1)):
        trunks.setdefault(net, []).append((y, land_strips(board, pair_row, net, y)))
    for net, side in (("inp", "bottom"), ("inn", "top")):
        y, xs = land_bars(board, pair_row, net, side)
        trunks.setdefault(net, []).append((y, xs))
    y, xs = land_bars(board, tails_row, "vbnt", "top")
    trunks.setdefault("vbnt", []).append((y, xs))

    # tap over the input pair and tails
    top_of_pair = max(pair_row.box.top, tails_row.box.top)
    mid_tap_y = grid(top_of_pair + 0.125)
    mid_tap = prim.tap(cell, device_left, mid_tap_y, grid(right_x["VSS"] - device_left + TRUNK / 2))
    board.know(mid_tap.pins, {"tap": "VSS"})
    trunks["VSS"] = [(grid(mid_tap_y + 0.17), []), (grid(rail.center().y), [])]

    # output sinks and NMOS cascodes
    sinks_y = grid(mid_tap_y + 0.34 + 0.125 + 0.645)
    sinks_row = prim.mos_row(cell, sinks_left + 0.2, sinks_y, *rows["sinks"][:4], gate="bottom")
    board.know(sinks_row.pins)
    band = {net: grid(sinks_y + 1 + 0.5 + index * TRACK_PITCH) for index, net in enumerate(("dn", "dp", "kn", "kp"))}
    ncas_y = grid(band["kp"] + 0.5)
    ncas_row = prim.mos_row(cell, ncas_left + 0.2, ncas_y, *rows["ncas"][:4], gate="top")
    board.know(ncas_row.pins)
    sink_xs = {net: land_strips(board, sinks_row, net, band[net], extend="all") for net in band}
    for net in ("dp", "dn"):
        trunks[net].append((band[net], sink_xs[net]))
    for net in ("kp", "kn"):
        board.track(net, band[net], sink_xs[net] + land_strips(board, ncas_row, net, band[net], extend=True))
    y, xs = land_bars(board, sinks_row, "cmc", "bottom")
    trunks.setdefault("cmc", []).append((y, xs))
    y, xs = land_bars(board, ncas_row, "vbcn", "top")
    trunks.setdefault("vbcn", []).append((y, xs))
    ncas_tracks = {"kn": ncas_y + 0.5, "kp": ncas_y + 1.1, "outn": ncas_y + 2.3, "outp": ncas_y + 2.9}
    for net in ("kn", "kp"):
        y = grid(ncas_tracks[net])
        board.track(net, y, land_strips(board, ncas_row, net, y))

    # PMOS cascodes over their nwell tap
    pcas_tap_y = grid(mid_tap_y + 0.34 + WELL_GAP + 0.25)
    pcas_y = grid(pcas_tap_y + 0.34 + 0.25 + 0.26)
    pcas_row = prim.mos_row(cell, device_left + 0.2, pcas_y, *rows["pcas"][:4], gate="top")
    board.know(pcas_row.pins)
    pcas_tap = prim.tap(cell, device_left + 0.2, pcas_tap_y, grid(pcas_row.box.width() - 0.4), kind="n")
    board.know(pcas_tap.pins, {"tap": "VDD"})
    for net in ("outn", "outp"):
        y = grid(ncas_tracks[net])
        xs = land_strips(board, pcas_row, net, y) + land_strips(board, ncas_row, net, y)
        trunks.setdefault(net, []).append((y, xs))
    for net, y in (("fp", pcas_y + 9.5), ("fn", pcas_y + 10.1)):
        trunks[net].append((grid(y), land_strips(board, pcas_row, net, grid(y))))
    y, xs = land_bars(board, pcas_row, "vbcp", "top")
    trunks.setdefault("vbcp", []).append((y, xs))
    trunks["VDD"] = [(grid(pcas_tap_y + 0.17), [])]

    # folding sources around their nwell tap
    lower_y = grid(pcas_row.box.top + 0.645)
    lower = prim.mos_row(cell, device_left + 0.2, lower_y, "pfet_01v8", 4, 4, fold_lower, gate="bottom")
    fold_tap_y = grid(lower.box.top + 0.25)
    upper_y = grid(fold_tap_y + 0.34 + 0.25 + 0.26)
    upper = prim.mos_row(cell, device_left + 0.2, upper_y, "pfet_01v8", 4, 4, fold_upper, gate="top")
    board.know(lower.pins)
    board.know(upper.pins)
    fold_tap = prim.tap(cell, device_left + 0.2, fold_tap_y, grid(upper.box.width() - 0.4), kind="n")
    board.know(fold_tap.pins, {"tap": "VDD"})
    for row in (lower, upper):
        for strip in strips(row, "VDD"):
            reach = db.DBox(strip.left, min(strip.bottom, fold_tap_y), strip.right, max(strip.top, fold_tap_y + 0.34))
            board.box("met1", reach, "VDD")
    trunks["VDD"].append((grid(fold_tap_y + 0.17), []))
    for row, base in ((lower, lower_y), (upper, upper_y)):
        for net, y in (("fp", base + 1.5), ("fn", base + 2.5)):
            trunks[net].append((grid(y), land_strips(board, row, net, grid(y))))
    for row, side in ((lower, "bottom"), (upper, "top")):
        y, xs = land_bars(board, row, "vbp", side)
        trunks.setdefault("vbp", []).append((y, xs))

    # one nwell over each PMOS block
    fold_well = lower.box + upper.box
    prim.draw(cell, "nwell", fold_well)
    pcas_well = pcas_row.box + db.DBox(pcas_row.box.left, pcas_tap_y - 0.25, pcas_row.box.right, pcas_row.box.bottom)
    prim.draw(cell, "nwell", pcas_well)

    # trunks and their tracks
    top = grid(upper.box.top + 0.2 + PORT_HEIGHT)
    columns = {**left_x, **right_x}
    ports = {}
    for net, x in columns.items():
        stops = trunks[net]
        for y, xs in stops:
            if net not in ("VDD", "VSS"):
                board.track(net, y, xs + [x])
                board.via(x, y)
        ys = [y for y, _ in stops]
        high = top if net in PORTS else max(ys) + VIA_REACH
        board.column(net, x, min(ys) - VIA_REACH, high)
        if net in PORTS:
            port = db.DBox(x - PORT_WIDTH / 2, top - PORT_HEIGHT, x + PORT_WIDTH / 2, top)
            board.via(x, grid(top - 0.4))
            ports[net] = board.box("met2", port, net)
            prim.pin(cell, "met2", ports[net], net)

    # taps and rails onto their trunks
    board.box("met1", db.DBox(left_x["VDD"], pcas_tap_y, device_left + 0.3, pcas_tap_y + 0.34), "VDD")
    board.box("met1", db.DBox(left_x["VDD"], fold_tap_y, device_left + 0.3, fold_tap_y + 0.34), "VDD")

    # origin at the lower left corner
    bounds = cell.dbbox()
    shift = db.DTrans(db.DVector(-bounds.left, -bounds.bottom))
    cell.transform(shift)
    return cell, {net: shift * box for net, box in ports.items()}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/misquad_vdba_ota.gds")
    arguments = parser.parse_args()
    layout = db.Layout()
    layout.dbu = prim.DBU
    cell, ports = draw(layout)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um")
    for net, port in ports.items():
        print(f"  {net:5} met2 {port}")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
