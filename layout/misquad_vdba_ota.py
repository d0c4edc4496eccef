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
import misquad_vdba as primitives  # noqa: E402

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
WELL_GAP = 0.60         # substrate tap to nwell, with room
PORT_WIDTH = 0.50
PORT_HEIGHT = 1.50
RAIL = 0.60             # met1 over the bottom tap

LEFT_TRUNKS = ("fp", "fn", "inp", "inn", "vbcp", "vbp", "VDD")
RIGHT_TRUNKS = ("VSS", "vbcn", "cmc", "vbnt", "outp", "outn", "dp", "dn")

RESISTOR_WIDTH, RESISTOR_LENGTH = 1.41, 10.58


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
                raise ValueError(f"{net} on {layer} at {box} runs into {other}")
        self.shapes[layer].append((box, net))
        return primitives.draw(self.cell, layer, box)

    def free(self, layer: str, box: db.DBox, net: str) -> bool:
        return self.clash(layer, box, net) is None

    def via(self, x: float, y: float) -> None:
        """A via1 cut at (x, y), left out where another cut already joins the same wires."""
        if any(abs(point.x - x) < VIA + 0.17 and abs(point.y - y) < VIA + 0.17 for point in self.vias):
            return
        self.vias.append(db.DPoint(x, y))
        half = VIA / 2
        primitives.draw(self.cell, "via", db.DBox(grid(x - half), grid(y - half), grid(x + half), grid(y + half)))

    def track(self, net: str, y: float, xs: list[float]) -> db.DBox:
        return self.box("met2", db.DBox(min(xs) - VIA_REACH, y - TRACK / 2, max(xs) + VIA_REACH, y + TRACK / 2), net)

    def column(self, net: str, x: float, low: float, high: float, width: float = TRUNK) -> db.DBox:
        return self.box("met1", db.DBox(x - width / 2, low, x + width / 2, high), net)


# Device rows

def strips(drawn: primitives.Drawn, net: str) -> list[db.DBox]:
    return sorted((land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
                   and abs(land.box.width() - primitives.STRIP * primitives.DBU) < 1e-6), key=lambda box: box.left)


def bars(drawn: primitives.Drawn, net: str, side: str) -> list[db.DBox]:
    middle = drawn.box.center().y
    found = [land.box for land in drawn.pins.get(net, []) if land.layer == "met1"
             and abs(land.box.height() - primitives.HEAD_MET1 * primitives.DBU) < 1e-6]
    return [box for box in found if (box.center().y < middle) == (side == "bottom")]


def land_strips(board: Board, drawn: primitives.Drawn, net: str, y: float, extend: bool | str = False) -> list[float]:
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


def land_bars(board: Board, drawn: primitives.Drawn, net: str, side: str) -> tuple[float, list[float]]:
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
    scratch.dbu = primitives.DBU
    return primitives.mos_row(scratch.create_cell("scratch"), 0, 0, model, w, l, fingers, gate).box


# Resistor chains

def chain(board: Board, row: primitives.Drawn, order: list[int], nodes: list[str]) -> tuple[db.DBox, db.DBox]:
    """Join the segments of row in order from the top head of the first; nodes name the heads from first to last.

    Neighbouring segments are linked on met1 between their heads, others on a
    met2 jumper over the heads between them. Returns the two end heads.
    """
    heads = {"bottom": row.pins["a"], "top": row.pins["b"]}
    other = {"bottom": "top", "top": "bottom"}
    side = "top"
    for step, index in enumerate(order):
        board.shapes["met1"].append((heads[side][index].box, nodes[step]))
        board.shapes["met1"].append((heads[other[side]][index].box, nodes[step + 1]))
        side = other[side]

    side = "bottom"
    for step in range(len(order) - 1):
        first, second = order[step], order[step + 1]
        net = nodes[step + 1]
        here, there = heads[side][first].box, heads[side][second].box
        if abs(first - second) == 1:
            left, right = sorted((here, there), key=lambda box: box.left)
            board.box("met1", db.DBox(left.right, left.bottom, right.left, left.top), net)
        else:
            xs = [grid(here.center().x), grid(there.center().x)]
            for shift in (0, -0.6, 0.6):
                y = grid(here.center().y + shift)
                jumper = db.DBox(min(xs) - VIA_REACH, y - TRACK / 2, max(xs) + VIA_REACH, y + TRACK / 2)
                if board.free("met2", jumper, net):
                    break
            board.track(net, y, xs)
            for x in xs:
                board.via(x, y)
        side = other[side]
    return heads["top"][order[0]].box, heads[side][order[-1]].box


def resistors(board: Board, x: float, y: float) -> tuple[dict[str, db.DBox], list[db.DBox], float]:
    """The degeneration, tail and output sink chains side by side, each group between two dummies.

    Returns the head of each chain's device end, the heads and dummies to tie to VSS,
    and the longest segment drawn.
    """
    ends, grounded, longest = {}, [], 0.0
    for group, count in (("deg", 14), ("tail", 6), ("cm", 10)):
        length = RESISTOR_LENGTH
        longest = max(longest, length)
        row = primitives.resistor_row(board.cell, x, y, RESISTOR_WIDTH, length, count, dummies=1)
        x = grid(row.box.right + 0.2)
        for land in row.pins["dummy"]:
            board.shapes["met1"].append((land.box, "VSS"))
            grounded.append(land.box)

        # p and n segments in the pattern p n n p p n n p ...
        p_order = [i for i in range(count) if i % 4 in (0, 3)]
        n_order = [i for i in range(count) if i % 4 in (1, 2)]
        if group == "deg":
            nodes = ["sp"] + [f"r_degp_{i}" for i in range(1, 7)] + ["sm"] + [f"r_degn_{i}" for i in range(1, 7)] + ["sn"]
            ends["sp"], ends["sn"] = chain(board, row, p_order + n_order[::-1], nodes)
            continue
        terminal = "t" if group == "tail" else "d"
        for half, order in (("p", p_order), ("n", n_order)):
            nodes = [terminal + half] + [f"r_{group}{half}_{i}" for i in range(1, count // 2)] + ["VSS"]
            ends[terminal + half], last = chain(board, row, order, nodes)
            grounded.append(last)
    return ends, grounded, longest


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    cell = layout.create_cell(NAME)
    board = Board(cell)
    trunks: dict[str, list[tuple[float, list[float]]]] = {}

    # rows of fingers
    fold = {"A": ("VDD", "vbp", "fp"), "B": ("VDD", "vbp", "fn")}
    cascodes = "A BB AA BB AA BB AA BB AA B"
    rows = {
        "upper": ("pfet_01v8", 4, 4, interdigit("A BB AA BB AA BB AA", fold, ("VDD", "VDD"), outer="drain"), "top"),
        "lower": ("pfet_01v8", 4, 4, interdigit("B AA BB AA BB AA BB", fold, ("VDD", "VDD"), outer="drain"), "bottom"),
        "pcas": ("pfet_01v8", 12, 0.5, interdigit(cascodes, {"A": ("fp", "vbcp", "outp"), "B": ("fn", "vbcp", "outn")}, ("fp", "fn")), "top"),
        "ncas": ("nfet_01v8", 4, 1, interdigit(cascodes, {"A": ("kp", "vbcn", "outp"), "B": ("kn", "vbcn", "outn")}, ("kp", "kn")), "top"),
        "sinks": ("nfet_01v8", 1, 0.6, interdigit(cascodes, {"A": ("dp", "cmc", "kp"), "B": ("dn", "cmc", "kn")}, ("dp", "dn")), "bottom"),
        "pair": ("nfet_01v8_lvt", 4, 0.5, interdigit("A BB AA BB A", {"A": ("sp", "inp", "fn"), "B": ("sn", "inn", "fp")}, ("sp", "sp")), "both"),
        "tails": ("nfet_01v8", 2, 4, interdigit("A BB AA BB A", {"A": ("tp", "vbnt", "sp"), "B": ("tn", "vbnt", "sn")}, ("tp", "tp")), "top"),
    }
    size = {name: measure(*spec) for name, spec in rows.items()}

    def place(name: str, left: float, y: float) -> primitives.Drawn:
        drawn = primitives.mos_row(cell, grid(left + 0.2), grid(y), *rows[name])
        board.know(drawn.pins)
        return drawn

    # columns
    left_x = {net: grid(MARGIN + index * TRUNK_PITCH) for index, net in enumerate(LEFT_TRUNKS)}
    device_left = grid(left_x["VDD"] + TRUNK / 2 + MARGIN)
    tails_left = grid(device_left + size["pair"].width() + 1.0)
    ncas_left = grid(device_left + size["pcas"].width() + 2 * 0.25 + 0.34 + 1.0)
    sinks_left = grid(ncas_left + (size["ncas"].width() - size["sinks"].width()) / 2)
    device_right = max(device_left + size["upper"].width(), tails_left + size["tails"].width(), ncas_left + size["ncas"].width())
    right_x = {net: grid(device_right + MARGIN + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(RIGHT_TRUNKS)}

    # bottom rail and resistors
    rail_y = 0.125
    rail_tap = primitives.tap(cell, 0.3, rail_y, grid(right_x["VSS"] + TRUNK / 2 - 0.3))
    board.know(rail_tap.pins, {"tap": "VSS"})
    rail = board.box("met1", db.DBox(0.3, rail_y - 0.13, right_x["VSS"] + TRUNK / 2, rail_y - 0.13 + RAIL), "VSS")
    resistor_y = grid(rail_y + 0.34 + 0.8)
    heads, grounded, longest = resistors(board, 0.5, resistor_y)
    for head in grounded:
        board.box("met1", db.DBox(head.left, rail.bottom, head.right, head.bottom + 0.5), "VSS")
    resistor_top = resistor_y + longest + 2 * primitives.RES_HEAD * primitives.DBU
    trunks["VSS"] = [(grid(rail.center().y), [])]

    # channel over the resistors
    channel_nets = ("sp", "sn", "tp", "tn", "dp", "dn")
    channel = {net: grid(resistor_top + 0.5 + (len(channel_nets) - 1 - index) * TRACK_PITCH)
               for index, net in enumerate(channel_nets)}
    pair_y = grid(channel["sp"] + TRACK_PITCH + 0.32)
    pair = place("pair", device_left, pair_y)
    tails = place("tails", tails_left, pair_y + 2)

    # resistor heads up to the channel, clear of the tail strips
    head_x = {}
    for net in channel_nets:
        head, y = heads[net], channel[net]
        for shift in [0.0] + [sign * step * 0.1 for step in range(1, 6) for sign in (1, -1)]:
            x = grid(head.center().x + shift)
            reach = db.DBox(x - TRUNK / 2, head.top - 0.5, x + TRUNK / 2, y + VIA_REACH)
            if board.free("met1", reach, net):
                break
        board.box("met1", reach, net)
        board.via(x, y)
        head_x[net] = x
    for net in ("dp", "dn"):
        trunks[net] = [(channel[net], [head_x[net]])]

    # input pair and tails
    for index, net in enumerate(("tn", "tp", "sn", "sp")):
        y = grid(pair_y + 2.3 + index * TIGHT_PITCH)
        xs = land_strips(board, tails, net, y)
        if net in ("sp", "sn"):
            xs += land_strips(board, pair, net, y)
        board.track(net, y, xs)
    for net in ("sp", "sn", "tp", "tn"):
        board.track(net, channel[net], land_strips(board, tails, net, channel[net], extend=True) + [head_x[net]])
    for net, y in (("fp", pair_y + 0.5), ("fn", pair_y + 1.1)):
        trunks[net] = [(grid(y), land_strips(board, pair, net, grid(y)))]
    for drawn, net, side in ((pair, "inp", "bottom"), (pair, "inn", "top"), (tails, "vbnt", "top")):
        trunks[net] = [land_bars(board, drawn, net, side)]

    # tap over the input pair and tails
    tap_y = grid(max(pair.box.top, tails.box.top) + 0.125)
    tap = primitives.tap(cell, device_left, tap_y, grid(right_x["VSS"] + TRUNK / 2 - device_left))
    board.know(tap.pins, {"tap": "VSS"})
    trunks["VSS"].append((grid(tap_y + 0.17), []))

    # output sinks and NMOS cascodes, joined on a channel between them
    sinks_y = grid(tap_y + 0.34 + 0.125 + 0.645)
    sinks = place("sinks", sinks_left, sinks_y)
    band = {net: grid(sinks_y + 1.5 + index * TRACK_PITCH) for index, net in enumerate(("dn", "dp", "kn", "kp"))}
    ncas_y = grid(band["kp"] + 0.5)
    ncas = place("ncas", ncas_left, ncas_y)
    sink_xs = {net: land_strips(board, sinks, net, band[net], extend="all") for net in band}
    for net in ("dp", "dn"):
        trunks[net].append((band[net], sink_xs[net]))
    for net in ("kp", "kn"):
        board.track(net, band[net], sink_xs[net] + land_strips(board, ncas, net, band[net], extend=True))
    ncas_tracks = {"kn": 0.5, "kp": 1.1, "outn": 2.3, "outp": 2.9}
    for net in ("kn", "kp"):
        y = grid(ncas_y + ncas_tracks[net])
        board.track(net, y, land_strips(board, ncas, net, y))
    trunks["cmc"] = [land_bars(board, sinks, "cmc", "bottom")]
    trunks["vbcn"] = [land_bars(board, ncas, "vbcn", "top")]

    # PMOS cascodes over their nwell tap
    pcas_tap_y = grid(tap_y + 0.34 + WELL_GAP + 0.25)
    pcas = place("pcas", device_left, pcas_tap_y + 0.34 + 0.25 + 0.26)
    pcas_tap = primitives.tap(cell, device_left + 0.2, pcas_tap_y, grid(pcas.box.width() - 0.4), kind="n")
    board.know(pcas_tap.pins, {"tap": "VDD"})
    for net in ("outn", "outp"):
        y = grid(ncas_y + ncas_tracks[net])
        trunks[net] = [(y, land_strips(board, pcas, net, y) + land_strips(board, ncas, net, y))]
    for net, height in (("fp", 9.5), ("fn", 10.1)):
        y = grid(pcas.box.bottom + 0.26 + height)
        trunks[net].append((y, land_strips(board, pcas, net, y)))
    trunks["vbcp"] = [land_bars(board, pcas, "vbcp", "top")]
    trunks["VDD"] = [(grid(pcas_tap_y + 0.17), [])]

    # folding sources around their nwell tap
    lower = place("lower", device_left, pcas.box.top + 0.645)
    fold_tap_y = grid(lower.box.top + 0.25)
    upper = place("upper", device_left, fold_tap_y + 0.34 + 0.25 + 0.26)
    fold_tap = primitives.tap(cell, device_left + 0.2, fold_tap_y, grid(upper.box.width() - 0.4), kind="n")
    board.know(fold_tap.pins, {"tap": "VDD"})
    for row in (lower, upper):
        for strip in strips(row, "VDD"):
            board.box("met1", db.DBox(strip.left, min(strip.bottom, fold_tap_y), strip.right, max(strip.top, fold_tap_y + 0.34)), "VDD")
        for net, height in (("fp", 1.5), ("fn", 2.5)):
            y = grid(strips(row, net)[0].bottom - 0.03 + height)
            trunks[net].append((y, land_strips(board, row, net, y)))
    trunks["vbp"] = [land_bars(board, lower, "vbp", "bottom"), land_bars(board, upper, "vbp", "top")]
    trunks["VDD"].append((grid(fold_tap_y + 0.17), []))
    for y in (pcas_tap_y, fold_tap_y):
        board.box("met1", db.DBox(left_x["VDD"], y, device_left + 0.3, y + 0.34), "VDD")

    # one nwell over each PMOS block
    primitives.draw(cell, "nwell", lower.box + upper.box)
    primitives.draw(cell, "nwell", pcas.box + db.DBox(pcas.box.left, pcas_tap_y - 0.25, pcas.box.right, pcas.box.bottom))

    # trunks, and ports on the top edge
    top = grid(upper.box.top + 0.2 + PORT_HEIGHT)
    ports = {}
    for net, x in {**left_x, **right_x}.items():
        stops = trunks[net]
        for y, xs in stops:
            if xs:
                board.track(net, y, xs + [x])
                board.via(x, y)
        ys = [y for y, _ in stops]
        board.column(net, x, min(ys) - VIA_REACH, top if net in PORTS else max(ys) + VIA_REACH)
        if net in PORTS:
            board.via(x, grid(top - 0.4))
            ports[net] = board.box("met2", db.DBox(x - PORT_WIDTH / 2, top - PORT_HEIGHT, x + PORT_WIDTH / 2, top), net)
            primitives.pin(cell, "met2", ports[net], net)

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
    layout.dbu = primitives.DBU
    cell, ports = draw(layout)
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um")
    for net, port in ports.items():
        print(f"  {net:5} met2 {port}")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
