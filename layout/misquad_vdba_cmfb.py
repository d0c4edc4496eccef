"""Layout of misquad_vdba_cmfb: the common-mode loop and the output followers of one VDBA.

The diode string and the unit segments lie along the bottom in substrate rings,
the unit segments in one row a group with tap columns between the rows, under
the integrating capacitor. The bias devices stand over the diode string, and
the loads, sinks and followers share one NMOS row above them.
The two pairs of the error amplifier, each device in a well of its own, and
their tails share a PMOS row under the ports, with the sink reference over the
tails. Nets run on met2 tracks in the channels between the rows and climb met1
trunks at the left and right edges, which carry the ports at the top.
"""

import klayout.db as db

import devices
import wiring
from wiring import MARGIN, SPACE, TRACK, TRACK_PITCH, TRUNK, TRUNK_PITCH, Board, bars, centres, nodes, snap, strips

NAME = "misquad_vdba_cmfb"
PORTS = ["zp", "zn", "wp", "wn", "vzref", "cmc", "clamp", "vbn", "vbp", "en_b", "VDD", "VSS"]

# Sizes of misquad_cmfb and misquad_follower, um
UNIT_W, UNIT_L = 0.35, 20.64           # loads and bridges
ZERO_L, ZERO_SEGMENTS = 25.8, 8
SENSE_L, SENSE_SEGMENTS = 10.32, 4      # sense and reference chains
DIODE_W, DIODE_L, DIODE_SEGMENTS = 1.41, 10.58, 15
LC_L, LC_SEGMENTS = 5.0, 2
LOAD_W, LOAD_L = 8, 1
HOLD_W, HOLD_L = 2, 0.5
VI_W, VI_L, VI_FINGERS = 2, 0.5, 1
OFF_W, OFF_L = 1, 0.5
DIO_W, DIO_L, DIO_FINGERS = 3, 0.6, 3
SINK_W, SINK_L, SINKS = 2, 4, 2
SHIFT_W, SHIFT_L = 2, 4
REFERENCE_SHIFTS = 2            # xm_shr, one unit a reference chain
FOLLOWER_W, FOLLOWER_L, FOLLOWER_FINGERS = 16, 0.5, 4
REPLICA_W, REPLICA_L, REPLICA_FINGERS = 8, 0.5, 2
PAIR_W, PAIR_L, PAIR_FINGERS = 4, 1, 1
TAIL_W, TAIL_L = 2, 8
REF_W, REF_L, REF_FINGERS = 24, 4, 6
WINDUP_W, WINDUP_L = 2, 0.5            # xm_aw
CAP_W, CAP_L = 25, 25

# Bridge segments of both error pairs, left to right: a and b are the halves of
# pair A's bridge (ea to em, em to eb), c and d those of pair B's (fa to fm, fm
# to fb), and "-" a dummy. Each half averages to the middle slot, so all four
# centroids coincide, and the last a and b, and the last c and d, are neighbours.
BRIDGE_ORDER = "abcdacbdbd-cadacbcdba"
# Sense of wp (a), sense of wn (b) and the two reference chains (c, d), for
# SENSE_SEGMENTS = 4: all four centroids coincide, and the row read backwards
# with a and b, and c and d, swapped is the same row. Chains b and d run right
# to left, so sa and sb, and wp and wn, land on mirrored heads.
SENSE_ORDER = "abcdbadcdcbacdab"
MIRROR = str.maketrans("abcd", "badc")
LOAD_ORDER = "ababbaba"         # la and lb, centroids coinciding

# Routing, um
PORT_HEIGHT = 0.80
HEAD_LEVEL = 0.35       # first jumper over a resistor head, from its end
HEAD_PITCH = 0.50       # four jumpers within the 2.16 um head
HEAD_LEVELS = 4

WELL_GAP = 1.5          # separate nwells, 1.27 apart at least
WINDUP_LIFT = 0.3       # xm_aw over the sink reference's bottom, its gate track clear of the cmc track
CAPM_CLEARANCE = 1.6    # plate edge to the lifted top-plate via, whose met3 pad capm.11 keeps 1.34 from capm
UNIT_GAP = 0.21
TAP_SIDE = 0.84
SHARED_TAP = 0.59     # outline to outline across one substrate tap
RESISTOR_CLEARANCE = 0.30   # rpm edge to a guard ring, poly.9 asks 0.48 from the poly
RING = 1.30             # guard ring beyond a resistor row, with room for the V to I resistor above it
RING_SPACE = 1.95       # rpm to rpm between two rows in rings of their own, psdm.1 between the rings
GATE_REACH = {"bottom": 0.645, "top": 0.26}

# Pair A climbs on the left and pair B on the right, each in the mirror order of
# the other, and sa and sb each have a quiet net outside them.
LEFT_TRUNKS = ("VSS", "cmc", "en_b", "x", "vbp", "vbn", "sa", "ea", "fb")
# zp, wp, vzref, wn, zn in mirror order, so that vzref takes as much from each side
RIGHT_TRUNKS = ("eb", "fa", "sb", "clamp", "sref", "g3", "zp", "wp", "vzref", "wn", "zn", "VDD")


# Resistor chains

def head_level(head: db.DBox, level: int) -> float:
    return snap(head.bottom + HEAD_LEVEL + level * HEAD_PITCH)


def at_level(level: int) -> wiring.Jumper:
    """Jumpers over the heads at one of four heights, so that interleaved chains can pass over each other."""
    return lambda board, left, right, net: head_level(left, level)


def free_level(board: Board, left: db.DBox, right: db.DBox, net: str) -> float:
    """The lowest of the four heights over the heads where a jumper stays clear of other nets."""
    xs = centres([left, right])
    for level in range(HEAD_LEVELS):
        y = head_level(left, level)
        if board.free("met2", wiring.track_box(y, xs), net):
            return y
    raise ValueError(f"no free height for a jumper of {net} at x={xs}")


def chain(board: Board, row: devices.Drawn, order: list[int], names: list[str], level: int | None = 0) -> None:
    wiring.chain(board, row, order, names, free_level if level is None else at_level(level))


def unit_rows(board: Board, x: float, y: float, groups: list[tuple[int, float]]) -> devices.Drawn:
    """Rows of unit segments side by side, each with its own end dummies and a substrate tap column between rows.

    The pins run on across the rows as if they were one row, so that a chain
    counts its segments from the first row, and "tap" holds the columns' met1.
    """
    pins: dict[str, list[devices.Land]] = {"a": [], "b": [], "dummy": [], "tap": []}
    box = None
    for index, (count, length) in enumerate(groups):
        row = devices.resistor_row(board.cell, x, y, UNIT_W, length, count, dummies=1, gap=UNIT_GAP)
        for name in ("a", "b", "dummy"):
            pins[name] += row.pins[name]
        box = row.box if box is None else box + row.box
        if index == len(groups) - 1:
            break
        column = snap(row.box.right + RESISTOR_CLEARANCE)
        pins["tap"] += board.tap(column, snap(row.box.bottom - RESISTOR_CLEARANCE), snap(row.box.height() + 2 * RESISTOR_CLEARANCE),
                                 "VSS", vertical=True).pins["tap"]
        x = snap(column + devices.TAP_WIDTH * devices.DBU + RESISTOR_CLEARANCE + devices.RES_RPM * devices.DBU)
        # The column's implant fills the gap to both rows, whose rpm carries psdm.
        devices.draw(board.cell, "psdm", db.DBox(row.box.right, row.box.bottom, x - devices.RES_RPM * devices.DBU, row.box.top))
    return devices.Drawn(box, pins)


# MOS rows

def mirrored(count: int, outer: str, inner: str) -> list[str]:
    """count letters as outer, inner, inner, outer, ..., a unit being one letter of each word."""
    units = [outer if index % 4 in (0, 3) else inner for index in range(count // len(outer))]
    return [letter for unit in units for letter in unit]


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
    """NMOS groups placed left to right, each between substrate taps, neighbours sharing one."""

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
        if not self.taps:
            self.taps.append(ptap(self.board, placed[0].box, "left"))
        self.taps.append(ptap(self.board, placed[-1].box, "right"))
        self.right = snap(placed[-1].box.right + TAP_SIDE)
        self.cursor = snap(placed[-1].box.right + SHARED_TAP)
        return placed


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    cell = layout.create_cell(NAME)
    board = Board(cell)
    stops: wiring.Stops = {net: [] for net in LEFT_TRUNKS + RIGHT_TRUNKS}
    left_x = {net: snap(MARGIN + index * TRUNK_PITCH) for index, net in enumerate(LEFT_TRUNKS)}
    device_left = snap(left_x[LEFT_TRUNKS[-1]] + TRUNK / 2 + 0.6)
    if len(SENSE_ORDER) != 4 * SENSE_SEGMENTS or SENSE_ORDER[::-1].translate(MIRROR) != SENSE_ORDER:
        raise ValueError(f"sense order {SENSE_ORDER!r} is not a mirrored order of {SENSE_SEGMENTS} segments a chain")
    for order in (BRIDGE_ORDER, SENSE_ORDER):
        wiring.check_centroids(order, "abcd")
    wiring.check_centroids(LOAD_ORDER, "ab")
    if (REPLICA_W / REPLICA_FINGERS, REPLICA_L) != (FOLLOWER_W / FOLLOWER_FINGERS, FOLLOWER_L):
        raise ValueError("the replica is drawn as fingers of the follower row, so they must have a follower finger's size")

    # diode string from the right end down to the left dummy
    diode = devices.resistor_row(cell, 0.2, 0.2, DIODE_W, DIODE_L, DIODE_SEGMENTS, dummies=1, gap=0.3)
    diode_dummies = [land.box for land in diode.pins["dummy"]]
    board.know({"VSS": diode.pins["dummy"]})
    chain(board, diode, list(range(DIODE_SEGMENTS - 1, -1, -1)), nodes("dd", "VSS", "r_dio", DIODE_SEGMENTS))
    grounded = diode.pins["a"][0].box
    board.box("met1", db.DBox(diode_dummies[0].right, grounded.bottom, grounded.left, grounded.top), "VSS")

    # unit rows: PI zero, loads, both bridges, then sense and reference
    load_first = ZERO_SEGMENTS
    bridge_first = load_first + len(LOAD_ORDER)
    sense_first = bridge_first + len(BRIDGE_ORDER)
    units = unit_rows(board, snap(diode.box.right + devices.RES_RPM * devices.DBU + RING_SPACE), 0.2,
                      [(ZERO_SEGMENTS, ZERO_L), (len(LOAD_ORDER), UNIT_L), (len(BRIDGE_ORDER), UNIT_L), (len(SENSE_ORDER), SENSE_L)])
    unit_dummies = [land.box for land in units.pins["dummy"]]
    board.know({"VSS": units.pins["dummy"]})
    tops = [land.box for land in units.pins["b"]]
    bottoms = [land.box for land in units.pins["a"]]
    chain(board, units, list(range(ZERO_SEGMENTS)), nodes("x", "y", "r_z", ZERO_SEGMENTS))
    load_slots = wiring.slots(LOAD_ORDER, load_first)
    chain(board, units, load_slots["a"], nodes("la", "VSS", "r_la", len(load_slots["a"])), level=0)
    chain(board, units, load_slots["b"], nodes("lb", "VSS", "r_lb", len(load_slots["b"])), level=1)
    la_end, lb_end = load_slots["a"][-1], load_slots["b"][-1]
    wiring.link(board, tops, la_end, lb_end, "VSS", at_level(0))
    board.track("VSS", head_level(tops[la_end], 2), [snap(unit_dummies[0].center().x), snap(tops[la_end].center().x)])

    bridge = wiring.slots(BRIDGE_ORDER, bridge_first)
    halves = {"a": ("ea", "em", "r_ea"), "b": ("eb", "em", "r_eb"), "c": ("fa", "fm", "r_fa"), "d": ("fb", "fm", "r_fb")}
    for letter, (start, end, name) in halves.items():
        chain(board, units, bridge[letter], nodes(start, end, name, len(bridge[letter])), level=None)
    for first, second, net in (("a", "b", "em"), ("c", "d", "fm")):
        wiring.link(board, bottoms, bridge[first][-1], bridge[second][-1], net, free_level)
    for index in bridge.get("-", []):
        dummy = board.box("met1", db.DBox(bottoms[index].left, bottoms[index].bottom, tops[index].right, tops[index].top), "VSS")
        unit_dummies.append(dummy)

    sense = wiring.slots(SENSE_ORDER, sense_first)
    sense["b"].reverse()
    sense["d"].reverse()
    for level, (letter, start, end, name) in enumerate((("a", "wp", "sa", "r_sena"), ("b", "wn", "sb", "r_senb"),
                                                        ("c", "wref", "sref", "r_refa"), ("d", "wref", "sref", "r_refb"))):
        chain(board, units, sense[letter], nodes(start, end, name, SENSE_SEGMENTS), level=level)

    # substrate rings around both resistor rows, the diode string's tied to its end dummies
    ring = devices.ring(cell, diode.box, "p", metal="bottom", clearance=RESISTOR_CLEARANCE)
    bottom = ring.pins["tap"][0].box
    board.know({"VSS": ring.pins["tap"]})
    for dummy in (diode.pins["dummy"][0].box, diode.pins["dummy"][-1].box):
        board.box("met1", db.DBox(dummy.left, bottom.top - 0.1, dummy.right, dummy.bottom + 0.5), "VSS")
    # The unit ring meets the tap columns on li1 and reaches VSS through their
    # met1, so it takes no mcon, which would crowd those of the columns.
    devices.ring(cell, units.box, "p", metal="", clearance=RESISTOR_CLEARANCE)

    # dummies and the unit rows' tap columns tied on a rail above the bottom heads
    rail_y = snap(grounded.top + 0.5)
    columns = [land.box for land in units.pins["tap"]]
    stops["VSS"].append((rail_y, centres(diode_dummies + unit_dummies + columns)))

    # integrator over the unit row, top plate lifted at the end of the zero chain
    y_head = tops[ZERO_SEGMENTS - 1]
    lift_x = snap(y_head.center().x)
    cap = devices.mim_cap(cell, snap(lift_x - 1.0 - 0.4), 0, CAP_W, CAP_L)
    plate = cap.pins["top"][0].box
    tab = cap.pins["bottom"][0].box
    lift = snap(plate.top + 0.2 + CAPM_CLEARANCE)
    devices.draw(cell, "met4", db.DBox(lift_x - 0.5, plate.top - 1.0, lift_x + 0.5, lift + 0.3))
    board.stack("y", lift_x, lift, "met1", "met4")
    board.box("met1", db.DBox(y_head.left, y_head.top - 0.5, y_head.right, lift), "y")
    tab_y = snap((bottoms[sense_first].top + tops[sense_first].bottom) / 2)
    tab_x = snap(tab.center().x)
    board.stack("g3", tab_x, tab_y, "met2", "met3")
    # The tab lies over the resistor bodies: its track takes no via1 there, and
    # it runs at the middle of the shortest bodies, clear of every head.
    board.vias.append(db.DPoint(tab_x, tab_y))
    stops["g3"].append((tab_y, [tab_x]))

    # channel over the diode string
    channel_d = {net: snap(diode.box.top + RING + 0.5 + index * TRACK_PITCH) for index, net in enumerate(("dd", "lc", "cmc", "VSS"))}
    bias_bottom = snap(channel_d["VSS"] + 0.5)

    # bias devices: V to I source resistor, V to I device, power-down switch and sink diode
    # Two segments joined at the top, so that both ends meet the channel below.
    lc = devices.resistor_row(cell, snap(device_left + 0.2), snap(channel_d["lc"] - 1.0), UNIT_W, LC_L, LC_SEGMENTS)
    lc_bottom, lc_ground = lc.pins["a"][0].box, lc.pins["a"][-1].box
    lc_tops = [land.box for land in lc.pins["b"]]
    board.shapes["met1"] += [(lc_bottom, "lc"), (lc_ground, "VSS")] + [(top, "r_lc_1") for top in lc_tops]
    wiring.link(board, lc_tops, 0, 1, "r_lc_1", at_level(0))
    bias = Row(board, snap(lc.box.right + 1.0), bias_bottom)
    vi_width = VI_W / VI_FINGERS
    vi, off, dio = bias.group([
        ("nfet_01v8", vi_width, VI_L, devices.arrange(["v"] * VI_FINGERS, {"v": ("lc", "x", "cmc")})),
        ("nfet_01v8", OFF_W, OFF_L, [("cmc", "en_b", "VSS")]),
        ("nfet_01v8", DIO_W / DIO_FINGERS, DIO_L, devices.arrange(["d"] * DIO_FINGERS, {"d": ("dd", "cmc", "cmc")}))])
    diode_tie = strips(dio, "cmc")[0]
    board.box("met1", db.DBox(diode_tie.left, diode_tie.top, diode_tie.right, bars(dio, "cmc")[0].bottom), "cmc")

    dd_head = diode.pins["b"][DIODE_SEGMENTS - 1].box
    board.track("dd", channel_d["dd"], [board.reach("dd", dd_head, channel_d["dd"])]
                + [board.reach("dd", strip, channel_d["dd"]) for strip in strips(dio, "dd")])
    board.track("lc", channel_d["lc"], [snap(lc_bottom.center().x)]
                + [board.reach("lc", strip, channel_d["lc"]) for strip in strips(vi, "lc")])
    stops["cmc"].append((channel_d["cmc"], [board.reach("cmc", strip, channel_d["cmc"])
                                            for drawn in (vi, off, dio) for strip in strips(drawn, "cmc")]))
    stops["VSS"].append((channel_d["VSS"], [board.reach("VSS", box, channel_d["VSS"]) for box in strips(off, "VSS") + bias.taps + [lc_ground]]))
    for drawn, net in ((off, "en_b"), (vi, "x")):
        bar = bars(drawn, net)[0]
        stops[net].append((snap(bar.center().y), [snap(bar.center().x)]))

    # channel over the resistors and the integrator
    # x has a free track on each side, sref runs at the bottom away from sa and
    # sb, fb and eb lie on either side of the ea and fa row, and g3 runs between
    # wp and wn. The order was settled on the vdba_gm and cmfb benches: a few
    # tenths of a femtofarad on x, sa, sb or sref move the differential to
    # common-mode conversion by several dB.
    rows = ("sref", "la wref", "fb", "ea fa", "eb", "", "x", "", "lb", "wp", "g3", "wn", "", "sb", "sa")
    channel_a = {net: snap(lift + 0.6 + index * TRACK_PITCH) for index, row in enumerate(rows) for net in row.split()}
    out_bottom = snap(lift + 0.6 + (len(rows) - 1) * TRACK_PITCH + 0.5)

    # NMOS row: loads with the hold of x, the holds of sa and sb between taps of
    # their own, the level shift, then the sinks and the followers of wp and wn
    # interleaved about common centroids, so that the wp and wn wiring spans the
    # same devices. The replica ends the row.
    out = Row(board, device_left, out_bottom)
    loads, hold_x = out.group([
        ("nfet_01v8", LOAD_W / 2, LOAD_L, devices.arrange(["a", "b", "b", "a"], {"a": ("la", "g3", "g3"), "b": ("lb", "g3", "x")})),
        ("nfet_01v8", HOLD_W, HOLD_L, [("x", "clamp", "g3")])])
    holds, = out.group([("nfet_01v8", HOLD_W, HOLD_L, [("sa", "clamp", "sref"), ("sref", "clamp", "sb")])])
    shift_fingers = [("sa", "vbn", "VSS")] + devices.arrange(["r"] * REFERENCE_SHIFTS, {"r": ("VSS", "vbn", "sref")}) \
        + [("VSS", "vbn", "sb")]
    shift, = out.group([("nfet_01v8", SHIFT_W, SHIFT_L, shift_fingers)])
    sinks, = out.group([("nfet_01v8", SINK_W, SINK_L, devices.arrange(mirrored(2 * SINKS, "p", "n"), {"p": ("VSS", "vbn", "wp"), "n": ("VSS", "vbn", "wn")}))])
    follower = {"p": ("VDD", "zp", "wp"), "n": ("VDD", "zn", "wn"), "r": ("VDD", "vzref", "wref")}
    followers, = out.group([("nfet_01v8", FOLLOWER_W / FOLLOWER_FINGERS, FOLLOWER_L,
                             devices.arrange(mirrored(2 * FOLLOWER_FINGERS, "pp", "nn") + ["r"] * REPLICA_FINGERS, follower))])
    out_y0 = snap(out_bottom + GATE_REACH["top"])
    over = [snap(out_y0 + 0.5 + index * TRACK_PITCH) for index in range(6)]

    # diode-connected load gates tied to their drains, all gate bars on one track
    gate_bars = bars(loads, "g3")
    for strip in strips(loads, "g3"):
        bar = min(gate_bars, key=lambda box: abs(box.center().x - strip.center().x))
        board.box("met1", db.DBox(min(strip.left, bar.right), strip.top, strip.right, bar.top), "g3")
    board.track("g3", snap(gate_bars[0].center().y), centres(gate_bars))

    # NMOS row strips down to the channel
    downs = {"x": [loads, hold_x], "la": [loads], "lb": [loads], "g3": [hold_x], "wp": [sinks], "wn": [sinks],
             "sa": [shift, holds], "sb": [shift, holds], "sref": [shift, holds], "wref": [followers]}
    down_xs = {net: [board.reach(net, strip, channel_a[net]) for drawn in group for strip in strips(drawn, net)]
               for net, group in downs.items()}
    down_xs["g3"].append(board.reach("g3", strips(loads, "g3")[0], channel_a["g3"]))

    # unit row heads up to the channel
    heads = {"x": [0], "la": [load_slots["a"][0]], "lb": [load_slots["b"][0]], "wp": [sense["a"][0]], "wn": [sense["b"][0]],
             "sa": [sense["a"][-1]], "sb": [sense["b"][-1]]}
    # The reference chains meet only in the channel, so that their heads stay mirrored.
    heads["wref"] = [sense["c"][0], sense["d"][0]]
    heads["sref"] = [sense["c"][-1], sense["d"][-1]]
    heads.update({start: [bridge[letter][0]] for letter, (start, _, _) in halves.items()})
    up_xs = {net: [board.reach(net, tops[index], channel_a[net]) for index in indices] for net, indices in heads.items()}
    board.track("wref", channel_a["wref"], down_xs.pop("wref") + up_xs.pop("wref"))
    for net in ("la", "lb"):
        board.track(net, channel_a[net], down_xs.pop(net) + up_xs.pop(net))
    for net in ("ea", "eb", "fa", "fb", "x", "g3", "wp", "wn", "sa", "sb", "sref"):
        stops[net].append((channel_a[net], down_xs.get(net, []) + up_xs.get(net, [])))

    # NMOS row tracks over the diffusion
    stops["VSS"].append((over[0], [snap(box.center().x) for box in out.taps]
                         + [snap(strip.center().x) for drawn in (shift, sinks) for strip in strips(drawn, "VSS")]))
    for net, y in (("wp", over[1]), ("wn", over[2]), ("VDD", over[3])):
        stops[net].append((y, centres(strips(followers, net))))

    # channel over the NMOS row
    channel_b = [snap(out_y0 + 4.6 + index * TRACK_PITCH) for index in range(5)]
    rise = {"clamp": (4, [hold_x, holds]), "zp": (0, [followers]), "vbn": (1, [shift, sinks]),
            "vzref": (1, [followers]), "zn": (2, [followers])}
    for net, (level, group) in rise.items():
        y = channel_b[level]
        stops[net].append((y, [board.reach(net, bar, y) for drawn in group for bar in bars(drawn, net)]))

    # PMOS row, each device in a well of its own: eaa ebb, the tails, eab eba.
    # Swapping pair A for pair B mirrors the row, so the pairs' gradient offsets
    # cancel in x and each pair's wiring is the mirror image of the other's.
    # The sink reference sits over the tails.
    pmos_bar = snap(channel_b[4] + 0.6)
    y0p = snap(pmos_bar + 0.32)
    pmos_bottom = snap(y0p - GATE_REACH["bottom"])
    pair_width = PAIR_W / PAIR_FINGERS
    pairs = {}
    cursor = snap(device_left + TAP_SIDE)
    for name, source, gate, drain in (("eaa", "ea", "sa", "x"), ("ebb", "fb", "sref", "g3"), ("tails", "", "", ""),
                                      ("eab", "eb", "sref", "g3"), ("eba", "fa", "sb", "x")):
        if name == "tails":
            fingers = [("ea", "vbp", "VDD"), ("VDD", "vbp", "fb"), ("eb", "vbp", "VDD"), ("VDD", "vbp", "fa")]
            tails = mos(board, cursor, pmos_bottom, "pfet_01v8", TAIL_W, TAIL_L, fingers, "bottom")
            cursor = snap(tails.box.right + WELL_GAP)
            continue
        fingers = devices.arrange(["p"] * PAIR_FINGERS, {"p": (source, gate, drain)})
        drawn = mos(board, cursor, pmos_bottom, "pfet_01v8", pair_width, PAIR_L, fingers, "bottom")
        tap = ntap(board, drawn.box, "top", source)
        for strip in strips(drawn, source):
            board.box("met1", db.DBox(strip.left, strip.top - 0.1, strip.right, tap.bottom + 0.1), source)
        pairs[name] = drawn
        cursor = snap(drawn.box.right + WELL_GAP)
    pmos_right = snap(cursor - WELL_GAP)
    ref_fingers = devices.arrange(["r"] * REF_FINGERS, {"r": ("VDD", "vbp", "cmc")})
    ref_width = measure_width(REF_W / REF_FINGERS, REF_L, ref_fingers)
    ref_left = snap(tails.box.center().x - ref_width / 2)
    ref_right = snap(ref_left + ref_width)
    # The tap over the tails ends at the sink reference's right edge, so that
    # the anti-windup device beside the reference can drop x past it.
    vdd_tap = ntap(board, db.DBox(tails.box.left, tails.box.bottom, ref_right, tails.box.top), "top", "VDD")
    ref_bottom = snap(vdd_tap.top + 0.25)
    ref = mos(board, ref_left, ref_bottom, "pfet_01v8", REF_W / REF_FINGERS, REF_L, ref_fingers, "top")
    windup = mos(board, ref.box.right, snap(ref_bottom + WINDUP_LIFT), "pfet_01v8_lvt", WINDUP_W, WINDUP_L,
                [("x", "cmc", "g3")], "top")
    devices.draw(cell, "nwell", db.DBox(tails.box.left, tails.box.top, tails.box.right, ref.box.bottom))
    devices.draw(cell, "nwell", db.DBox(ref.box.right, tails.box.top, windup.box.right, windup.box.top))
    over_p = [snap(y0p + 0.5 + index * TRACK_PITCH) for index in range(6)]

    # sources to their tails, then x and g3 each with a free track below
    for level, (net, group) in ((0, ("ea", "eaa")), (0, ("fa", "eba")), (1, ("fb", "ebb")), (1, ("eb", "eab"))):
        stops[net].append((over_p[level], centres(strips(pairs[group], net) + strips(tails, net))))
    windup_x = [board.reach("x", strip, over_p[3]) for strip in strips(windup, "x")]
    windup_g3 = [board.reach("g3", strip, over_p[5]) for strip in strips(windup, "g3")]
    stops["x"].append((over_p[3], centres(strips(pairs["eaa"], "x") + strips(pairs["eba"], "x")) + windup_x))
    stops["g3"].append((over_p[5], centres(strips(pairs["ebb"], "g3") + strips(pairs["eab"], "g3")) + windup_g3))
    windup_bar = bars(windup, "cmc")[0]
    stops["cmc"].append((snap(windup_bar.center().y), centres([windup_bar])))
    for strip in strips(tails, "VDD"):
        board.box("met1", db.DBox(strip.left, strip.top - 0.1, strip.right, vdd_tap.bottom + 0.1), "VDD")
    for strip in strips(ref, "VDD"):
        board.box("met1", db.DBox(strip.left, vdd_tap.top - 0.1, strip.right, strip.bottom + 0.1), "VDD")
    ref_y0 = snap(ref_bottom + GATE_REACH["top"])
    stops["cmc"].append((snap(ref_y0 + REF_W / REF_FINGERS / 2), centres(strips(ref, "cmc"))))
    stops["VDD"].append((snap(ref_y0 + REF_W / REF_FINGERS - 0.5), centres(strips(ref, "VDD"))))
    ref_bar = bars(ref, "vbp")[0]
    stops["vbp"].append((snap(ref_bar.center().y), centres([ref_bar])))

    # pair gates: the outer ones on the bar line, the reference gates down to the channel
    stops["sa"].append((pmos_bar, centres(bars(pairs["eaa"], "sa"))))
    stops["sb"].append((pmos_bar, centres(bars(pairs["eba"], "sb"))))
    stops["sref"].append((channel_b[3], [board.reach("sref", bar, channel_b[3])
                                         for name in ("ebb", "eab") for bar in bars(pairs[name], "sref")]))
    board.track("vbp", pmos_bar, centres(bars(tails, "vbp")))
    stops["vbp"].append((channel_b[2], [board.reach("vbp", bars(tails, "vbp")[0], channel_b[2])]))

    # trunks, and ports on the top edge
    device_right = max(out.right, pmos_right, units.box.right, cap.box.right - 0.6)
    right_x = {net: snap(device_right + MARGIN + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(RIGHT_TRUNKS)}
    top = snap(ref_bar.center().y + TRACK / 2 + SPACE + 0.2 + PORT_HEIGHT)
    floors = {"VSS": diode_dummies[0].top - 0.5}
    ports = wiring.draw_trunks(board, {**left_x, **right_x}, stops, PORTS, top, PORT_HEIGHT, floors)
    return wiring.to_origin(cell, ports)


def measure_width(w: float, l: float, fingers: list[tuple[str, str, str]]) -> float:
    scratch = devices.new_layout()
    return devices.mos_row(scratch.create_cell("scratch"), 0, 0, "pfet_01v8", w, l, fingers, "top").box.width()


if __name__ == "__main__":
    wiring.main(draw, NAME, __doc__)
