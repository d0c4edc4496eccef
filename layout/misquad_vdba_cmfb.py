"""Layout of misquad_vdba_cmfb: the common-mode loop and the output followers of one VDBA.

The resistor rows lie along the bottom with the integrating capacitor over the
unit row, and the bias devices stand over the diode string. The loads, sinks
and followers share one NMOS row above them, and the error pair with its tails
sits in a PMOS row under the ports. Nets run on met2 tracks in the channels
between the rows and climb met1 trunks at the left and right edges, which
carry the ports at the top.
"""

import klayout.db as db

import devices
import wiring
from wiring import MARGIN, SPACE, TRACK, TRACK_PITCH, TRUNK, TRUNK_PITCH, Board, bars, centres, nodes, snap, strips

NAME = "misquad_vdba_cmfb"
PORTS = ["zp", "zn", "wp", "wn", "vzref", "cmc", "clamp", "vbn", "vbp", "en_b", "VDD", "VSS"]

# Routing, um
PORT_HEIGHT = 0.80
HEAD_LEVEL = 0.35       # first jumper over a resistor head, from its end
HEAD_PITCH = 0.50       # four jumpers within the 2.16 um head

WELL_GAP = 1.5          # separate nwells, 1.27 apart at least
CAPM_CLEARANCE = 1.6    # plate edge to the lifted top-plate via, whose met3 pad capm.11 keeps 1.34 from capm
UNIT_GAP = 0.35
TAP_SIDE = 0.84
GATE_REACH = {"bottom": 0.645, "top": 0.26}

LEFT_TRUNKS = ("VSS", "cmc", "en_b", "clamp", "vbn", "vbp", "x", "s", "ea")
RIGHT_TRUNKS = ("eb", "sref", "g3", "wp", "wn", "vzref", "zp", "zn", "VDD")


# Resistor chains

def head_level(head: db.DBox, level: int) -> float:
    return snap(head.bottom + HEAD_LEVEL + level * HEAD_PITCH)


def at_level(level: int) -> wiring.Jumper:
    """Jumpers over the heads at one of four heights, so that interleaved chains can pass over each other."""
    return lambda board, left, right, net: head_level(left, level)


def chain(board: Board, row: devices.Drawn, order: list[int], names: list[str], level: int = 0) -> None:
    wiring.chain(board, row, order, names, at_level(level))


# MOS rows

def mos(board: Board, left: float, bottom: float, model: str, w: float, l: float,
        fingers: list[tuple[str, str, str]], gate: str = "top") -> devices.Drawn:
    """A mos_row placed by the lower left corner of its outline."""
    return board.row(left, bottom + GATE_REACH[gate], model, w, l, fingers, gate)


def ptap(board: Board, box: db.DBox, side: str) -> db.DBox:
    """A substrate tap along the left or right side of an NMOS outline, outlines touching; returns its met1."""
    x = box.left - 0.125 - 0.34 if side == "left" else box.right + 0.125
    drawn = board.tap(snap(x), snap(box.bottom + 0.6), snap(box.height() - 0.725), "VSS", vertical=True)
    return drawn.pins["tap"][0].box


def ntap(board: Board, box: db.DBox, side: str, net: str) -> db.DBox:
    """An nwell tap along one side of a PMOS outline, its well merged with the row's; returns its met1."""
    if side in ("left", "right"):
        x = box.left - 0.25 - 0.34 if side == "left" else box.right + 0.25
        drawn = board.tap(snap(x), snap(box.bottom + 0.25), snap(box.height() - 0.5), net, kind="n", vertical=True)
    else:
        drawn = board.tap(snap(box.left + 0.25), snap(box.top + 0.25), snap(box.width() - 0.5), net, kind="n")
    return drawn.pins["tap"][0].box


class Row:
    """NMOS groups placed left to right, each between substrate taps."""

    def __init__(self, board: Board, left: float, bottom: float):
        self.board = board
        self.cursor = left + TAP_SIDE
        self.bottom = bottom
        self.taps: list[db.DBox] = []
        self.right = left

    def group(self, specs: list[tuple], space: float = 1.0) -> list[devices.Drawn]:
        placed = []
        for model, w, l, fingers in specs:
            drawn = mos(self.board, self.cursor, self.bottom, model, w, l, fingers)
            placed.append(drawn)
            self.cursor = snap(drawn.box.right + space)
        self.taps += [ptap(self.board, placed[0].box, "left"), ptap(self.board, placed[-1].box, "right")]
        self.right = snap(placed[-1].box.right + TAP_SIDE)
        self.cursor = snap(self.right + 0.3 + TAP_SIDE)
        return placed


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    cell = layout.create_cell(NAME)
    board = Board(cell)
    stops: wiring.Stops = {net: [] for net in LEFT_TRUNKS + RIGHT_TRUNKS}
    left_x = {net: snap(MARGIN + index * TRUNK_PITCH) for index, net in enumerate(LEFT_TRUNKS)}
    device_left = snap(left_x[LEFT_TRUNKS[-1]] + TRUNK / 2 + 0.6)

    # diode string from the right end down to the left dummy
    diode = devices.resistor_row(cell, 0.2, 0.2, 1.41, 10.58, 15, dummies=1, gap=0.3)
    diode_dummies = [land.box for land in diode.pins["dummy"]]
    board.know({"VSS": diode.pins["dummy"]})
    chain(board, diode, list(range(14, -1, -1)), nodes("dd", "VSS", "r_dio", 15))
    grounded = diode.pins["a"][0].box
    board.box("met1", db.DBox(diode_dummies[0].right, grounded.bottom, grounded.left, grounded.top), "VSS")

    # unit row: PI zero, loads, bridge, then sense and reference
    units = devices.resistor_row(cell, snap(diode.box.right + 1.2), 0.2, 0.35, 20.64, 42, dummies=1, gap=UNIT_GAP)
    unit_dummies = [land.box for land in units.pins["dummy"]]
    board.know({"VSS": units.pins["dummy"]})
    tops = [land.box for land in units.pins["b"]]
    bottoms = [land.box for land in units.pins["a"]]
    chain(board, units, list(range(0, 8)), nodes("x", "y", "r_z", 8))
    chain(board, units, [8, 10, 12, 14], nodes("la", "VSS", "r_la", 4), level=0)
    chain(board, units, [9, 11, 13, 15], nodes("lb", "VSS", "r_lb", 4), level=1)
    chain(board, units, [16, 18, 20, 22, 24], nodes("ea", "em", "r_ea", 5), level=0)
    chain(board, units, [17, 19, 21, 23, 25], nodes("eb", "em", "r_eb", 5), level=1)
    for level, (start, end, name) in enumerate((("wp", "s", "r_senp"), ("wn", "s", "r_senn"),
                                                ("wref", "sref", "r_refa"), ("wref", "sref", "r_refb"))):
        chain(board, units, list(range(26 + level, 42, 4)), nodes(start, end, name, 4), level=level)
    wiring.link(board, tops, 14, 15, "VSS", at_level(0))
    board.track("VSS", head_level(tops[14], 2), [snap(unit_dummies[0].center().x), snap(tops[14].center().x)])
    wiring.link(board, bottoms, 24, 25, "em", at_level(0))
    for first, net in ((28, "wref"), (38, "s"), (40, "sref")):
        wiring.link(board, tops, first, first + 1, net, at_level(0))

    # dummies tied on a rail above the bottom heads
    rail_y = snap(grounded.top + 0.5)
    stops["VSS"].append((rail_y, centres(diode_dummies + unit_dummies)))

    # integrator over the unit row, top plate lifted at the end of the zero chain
    y_head = tops[7]
    lift_x = snap(y_head.center().x)
    cap = devices.mim_cap(cell, snap(lift_x - 1.0 - 0.4), 0, 25, 25)
    plate = cap.pins["top"][0].box
    tab = cap.pins["bottom"][0].box
    lift = snap(plate.top + 0.2 + CAPM_CLEARANCE)
    devices.draw(cell, "met4", db.DBox(lift_x - 0.5, plate.top - 1.0, lift_x + 0.5, lift + 0.3))
    board.stack("y", lift_x, lift, "met1", "met4")
    board.box("met1", db.DBox(y_head.left, y_head.top - 0.5, y_head.right, lift), "y")
    tab_y = snap(tab.top - 0.6)
    tab_x = snap(tab.center().x)
    board.stack("g3", tab_x, tab_y, "met2", "met3")
    # The tab lies over the last dummy: its track takes no via1 there.
    board.vias.append(db.DPoint(tab_x, tab_y))
    stops["g3"].append((tab_y, [tab_x]))

    # channel over the diode string
    channel_d = {net: snap(diode.box.top + 0.5 + index * TRACK_PITCH) for index, net in enumerate(("dd", "lc", "cmc", "VSS"))}
    bias_bottom = snap(channel_d["VSS"] + 0.5)

    # bias devices: V to I source resistor, V to I device, power-down switch and sink diode
    lc = devices.resistor_row(cell, snap(device_left + 0.2), snap(channel_d["lc"] - 1.0), 0.35, 3.35, 1)
    lc_bottom, lc_top = lc.pins["a"][0].box, lc.pins["b"][0].box
    board.shapes["met1"] += [(lc_bottom, "lc"), (lc_top, "VSS")]
    bias = Row(board, snap(lc.box.right + 1.0), bias_bottom)
    vi, off, dio = bias.group([("nfet_01v8", 2, 0.5, [("lc", "x", "cmc"), ("cmc", "x", "lc")] * 2),
                               ("nfet_01v8", 1, 0.5, [("cmc", "en_b", "VSS")]),
                               ("nfet_01v8", 1, 0.6, [("dd", "cmc", "cmc"), ("cmc", "cmc", "dd"), ("dd", "cmc", "cmc")])])
    board.box("met1", db.DBox(lc_top.right, lc_top.bottom, bias.taps[0].right, lc_top.top), "VSS")
    diode_tie = strips(dio, "cmc")[0]
    board.box("met1", db.DBox(diode_tie.left, diode_tie.top, diode_tie.right, bars(dio, "cmc")[0].bottom), "cmc")

    dd_head = diode.pins["b"][14].box
    board.track("dd", channel_d["dd"], [board.reach("dd", dd_head, channel_d["dd"])]
                + [board.reach("dd", strip, channel_d["dd"]) for strip in strips(dio, "dd")])
    board.track("lc", channel_d["lc"], [snap(lc_bottom.center().x)]
                + [board.reach("lc", strip, channel_d["lc"]) for strip in strips(vi, "lc")])
    stops["cmc"].append((channel_d["cmc"], [board.reach("cmc", strip, channel_d["cmc"])
                                            for drawn in (vi, off, dio) for strip in strips(drawn, "cmc")]))
    stops["VSS"].append((channel_d["VSS"], [board.reach("VSS", box, channel_d["VSS"]) for box in strips(off, "VSS") + bias.taps]))
    for drawn, net in ((off, "en_b"), (vi, "x")):
        bar = bars(drawn, net)[0]
        stops[net].append((snap(bar.center().y), [snap(bar.center().x)]))

    # channel over the resistors and the integrator
    channel_a = {net: snap(lift + 0.6 + index * TRACK_PITCH)
                 for index, net in enumerate(("ea", "x", "la", "lb", "g3", "wp", "wn", "wref", "s", "sref"))}
    channel_a["eb"] = channel_a["ea"]
    out_bottom = snap(channel_a["sref"] + 0.5)

    # NMOS row: loads with the hold of x, the sinks around the hold of s, and the followers
    out = Row(board, device_left, out_bottom)
    loads, hold_x = out.group([
        ("nfet_01v8", 4, 1, devices.arrange(["a", "b", "b", "a"], {"a": ("la", "g3", "g3"), "b": ("lb", "g3", "x")})),
        ("nfet_01v8", 2, 0.5, [("g3", "clamp", "x")])])
    sink_p, hold_s, sink_n = out.group([
        ("nfet_01v8", 2, 4, [("VSS", "vbn", "wp"), ("wp", "vbn", "VSS"), ("VSS", "vbn", "s")]),
        ("nfet_01v8", 2, 0.5, [("s", "clamp", "sref")]),
        ("nfet_01v8", 2, 4, [("sref", "vbn", "VSS"), ("VSS", "vbn", "wn"), ("wn", "vbn", "VSS")])], space=0.5)
    followers, = out.group([("nfet_01v8", 4, 0.5, [("wp", "zp", "VDD"), ("VDD", "zp", "wp")] * 2 + [("VDD", "vzref", "wref")]
                             + [("wn", "zn", "VDD"), ("VDD", "zn", "wn")] * 2)])
    out_y0 = snap(out_bottom + GATE_REACH["top"])
    over = [snap(out_y0 + 0.5 + index * TRACK_PITCH) for index in range(6)]

    # diode-connected load gates tied to their drains, all gate bars on one track
    gate_bars = bars(loads, "g3")
    for strip in strips(loads, "g3"):
        bar = min(gate_bars, key=lambda box: abs(box.center().x - strip.center().x))
        board.box("met1", db.DBox(min(strip.left, bar.right), strip.top, strip.right, bar.top), "g3")
    board.track("g3", snap(gate_bars[0].center().y), centres(gate_bars))

    # NMOS row strips down to the channel
    downs = {"x": [loads, hold_x], "la": [loads], "lb": [loads], "g3": [hold_x], "wp": [sink_p], "wn": [sink_n],
             "s": [sink_p, hold_s], "sref": [hold_s, sink_n], "wref": [followers]}
    down_xs = {net: [board.reach(net, strip, channel_a[net]) for drawn in group for strip in strips(drawn, net)]
               for net, group in downs.items()}
    down_xs["g3"].append(board.reach("g3", strips(loads, "g3")[0], channel_a["g3"]))

    # unit row heads up to the channel
    up_xs = {net: [board.reach(net, tops[index], channel_a[net])]
             for net, index in (("x", 0), ("la", 8), ("lb", 9), ("ea", 16), ("eb", 17), ("wp", 26), ("wn", 27),
                                ("wref", 28), ("s", 38), ("sref", 40))}
    board.track("wref", channel_a["wref"], down_xs.pop("wref") + up_xs.pop("wref"))
    for net in ("la", "lb"):
        board.track(net, channel_a[net], down_xs.pop(net) + up_xs.pop(net))
    for net in ("ea", "eb", "x", "g3", "wp", "wn", "s", "sref"):
        stops[net].append((channel_a[net], down_xs.get(net, []) + up_xs.get(net, [])))

    # NMOS row tracks over the diffusion
    stops["VSS"].append((over[0], [snap(box.center().x) for box in out.taps]
                         + [snap(strip.center().x) for drawn in (sink_p, sink_n) for strip in strips(drawn, "VSS")]))
    for net, y in (("VDD", over[1]), ("wp", over[2]), ("wn", over[3])):
        stops[net].append((y, centres(strips(followers, net))))

    # channel over the NMOS row
    channel_b = [snap(out_y0 + 5.2 + index * TRACK_PITCH) for index in range(3)]
    rise = {"clamp": (0, [hold_x, hold_s]), "zp": (0, [followers]), "vbn": (1, [sink_p, sink_n]),
            "vzref": (1, [followers]), "zn": (2, [followers])}
    for net, (level, group) in rise.items():
        y = channel_b[level]
        stops[net].append((y, [board.reach(net, bar, y) for drawn in group for bar in bars(drawn, net)]))

    # PMOS row: error pair in wells of their own on either side of the tails and the sink reference
    pmos_bar = snap(channel_b[2] + 0.6)
    y0p = snap(pmos_bar + 0.32)
    pmos_bottom = snap(y0p - GATE_REACH["bottom"])
    pmos_left = snap(device_left + TAP_SIDE)
    eas = mos(board, pmos_left, pmos_bottom, "pfet_01v8", 4, 1, [("ea", "s", "x"), ("x", "s", "ea")], "bottom")
    tla = mos(board, snap(eas.box.right + WELL_GAP), pmos_bottom, "pfet_01v8", 4, 8, [("ea", "vbp", "VDD")], "bottom")
    ref = mos(board, snap(tla.box.right), pmos_bottom, "pfet_01v8", 4, 4, [("VDD", "vbp", "cmc"), ("cmc", "vbp", "VDD")] * 3, "bottom")
    tlb = mos(board, snap(ref.box.right), pmos_bottom, "pfet_01v8", 4, 8, [("VDD", "vbp", "eb")], "bottom")
    ear = mos(board, snap(tlb.box.right + WELL_GAP), pmos_bottom, "pfet_01v8", 4, 1, [("eb", "sref", "g3"), ("g3", "sref", "eb")], "bottom")
    ea_tap = ntap(board, eas.box, "left", "ea")
    eb_tap = ntap(board, ear.box, "right", "eb")
    well = tla.box + tlb.box
    vdd_tap = ntap(board, well, "top", "VDD")
    pmos_right = snap(ear.box.right + TAP_SIDE)
    over_p = [snap(y0p + 0.5 + index * TRACK_PITCH) for index in range(3)]

    stops["ea"].append((over_p[0], [snap(ea_tap.center().x)] + centres(strips(eas, "ea") + strips(tla, "ea"))))
    stops["eb"].append((over_p[0], centres(strips(tlb, "eb") + strips(ear, "eb")) + [snap(eb_tap.center().x)]))
    stops["x"].append((over_p[1], centres(strips(eas, "x"))))
    stops["g3"].append((over_p[1], centres(strips(ear, "g3"))))
    stops["cmc"].append((over_p[2], centres(strips(ref, "cmc"))))
    for drawn in (tla, ref, tlb):
        for strip in strips(drawn, "VDD"):
            board.box("met1", db.DBox(strip.left, strip.top - 0.1, strip.right, vdd_tap.bottom + 0.1), "VDD")
    vdd_y = snap(vdd_tap.center().y)
    stops["VDD"].append((vdd_y, [snap(vdd_tap.left + 0.3)]))
    stops["s"].append((pmos_bar, centres(bars(eas, "s"))))
    stops["sref"].append((pmos_bar, centres(bars(ear, "sref"))))
    board.track("vbp", pmos_bar, centres(bars(tla, "vbp") + bars(ref, "vbp") + bars(tlb, "vbp")))
    stops["vbp"].append((channel_b[2], [board.reach("vbp", bars(tla, "vbp")[0], channel_b[2])]))

    # trunks, and ports on the top edge
    device_right = max(out.right, pmos_right, units.box.right, cap.box.right - 0.6)
    right_x = {net: snap(device_right + MARGIN + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(RIGHT_TRUNKS)}
    top = snap(vdd_y + TRACK / 2 + SPACE + 0.2 + PORT_HEIGHT)
    floors = {"VSS": diode_dummies[0].top - 0.5}
    ports = wiring.draw_trunks(board, {**left_x, **right_x}, stops, PORTS, top, PORT_HEIGHT, floors)
    return wiring.to_origin(cell, ports)


if __name__ == "__main__":
    wiring.main(draw, NAME, __doc__)
