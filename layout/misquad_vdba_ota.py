"""Transconductor region of misquad_vdba: every device of misquad_ota, placed and routed.

The PMOS folding sources sit in two rows around a shared nwell tap on top, the
PMOS cascodes below them beside the NMOS cascodes and output sinks, then the
input pair and the tail sinks, each in two rows, and the res_high_po chains
along the bottom. The folding sources, the PMOS cascodes and the input pair
with its tails each sit in a closed guard ring. Nets run on met2 tracks across
the rows and on met1 strips down to them. Nets that join distant rows or leave
the region climb met1 trunks at the left and right edges to met2 ports on the
top edge.
"""

import klayout.db as db

import devices
import wiring
from wiring import MARGIN, TRACK_PITCH, TRUNK, TRUNK_PITCH, VIA_REACH, Board, bars, snap, strips

NAME = "misquad_vdba_ota"
PORTS = ("inp", "inn", "outp", "outn", "cmc", "vbnt", "vbcn", "vbp", "vbcp", "VDD", "VSS")

# Sizes of misquad_ota, um; a pair of devices splits its fingers A B B A A B B A ...
PAIR_W, PAIR_L, PAIR_FINGERS = 64, 0.5, 16
TAIL_W, TAIL_L, TAIL_FINGERS = 10, 4, 5
FOLD_W, FOLD_L, FOLD_FINGERS = 56, 4, 14        # in two rows, one device outside in each
PCAS_W, PCAS_L, PCAS_FINGERS = 72, 0.5, 6
NCAS_W, NCAS_L, NCAS_FINGERS = 18, 1, 9
SINK_W, SINK_L, SINK_FINGERS = 18, 1.2, 9
RESISTOR_WIDTH, RESISTOR_GAP = 1.41, 0.3
DEGENERATION_LENGTH, TAIL_LENGTH, SINK_LENGTH = 11.2, 13.0, 10.58
# Resistor rows left to right, p and n halves around a middle dummy: the sums
# of the p and n positions are equal, so both centroids fall on the dummy.
DEGENERATION_ORDER = "pnpnpnn-pnpnppn"
TAIL_ORDER = "pn-np"
SINK_ORDER = "pnpnn-pnppn"

# Routing, um
TIGHT_PITCH = 0.45      # four tracks over the 2 um tail and cascode fingers
WELL_GAP = 0.60         # substrate tap to nwell, with room
PORT_HEIGHT = 0.80
RAIL = 0.60             # met1 over the bottom tap

# inp and inn climb side by side, each beside the drain of its own device
LEFT_TRUNKS = ("fn", "inp", "inn", "fp", "vbcp", "vbp", "VDD")
RIGHT_TRUNKS = ("VSS", "vbcn", "cmc", "vbnt", "outp", "outn", "dp", "dn")
# Tail tracks nested about sp and sn, so that tp sits beside sp as tn beside sn.
# With tp beside sn the common-mode input read 0.020 uS of differential current.
TAIL_NETS = ("tp", "sp", "sn", "tn")


# Device rows

def land_strips(board: Board, drawn: devices.Drawn, net: str, y: float, extend: bool | str = False) -> list[float]:
    """Vias from the strips of net to a track at y.

    With extend, strips are lengthened to reach the track where they stay
    clear of other nets, and with extend="all" every strip must reach it.
    """
    xs = []
    for strip in strips(drawn, net):
        x = snap(strip.center().x)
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


def land_bars(board: Board, drawn: devices.Drawn, net: str, side: str) -> tuple[float, list[float]]:
    """One via at the middle of each gate bar of net on side; returns the bar height and the via positions."""
    found = bars(drawn, net, side)
    if not found:
        raise ValueError(f"no {side} gate bar of {net}")
    y = snap(found[0].center().y)
    xs = []
    for bar in found:
        x = snap(bar.center().x)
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


def abba(count: int, first: str = "A", second: str = "B") -> str:
    """count fingers in the order A B B A A B B A ..., written as runs for interdigit."""
    letters = [first if index % 4 in (0, 3) else second for index in range(count)]
    runs = [letters[0]]
    for letter in letters[1:]:
        if letter == runs[-1][-1]:
            runs[-1] += letter
        else:
            runs.append(letter)
    return " ".join(runs)


def measure_resistors(count: int) -> db.DBox:
    scratch = devices.new_layout()
    return devices.resistor_row(scratch.create_cell("scratch"), 0, 0, RESISTOR_WIDTH, SINK_LENGTH, count, dummies=1, gap=RESISTOR_GAP).box


def measure(model: str, w: float, l: float, fingers: list, gate: str) -> db.DBox:
    scratch = devices.new_layout()
    return devices.mos_row(scratch.create_cell("scratch"), 0, 0, model, w, l, fingers, gate).box


# Resistor chains

def free_jumper(board: Board, left: db.DBox, right: db.DBox, net: str) -> float:
    """The first height, at the heads or a pitch below or above, where a met2 jumper stays clear of other nets."""
    xs = wiring.centres([left, right])
    for shift in (0, -0.6, 0.6):
        y = snap(left.center().y + shift)
        if board.free("met2", wiring.track_box(y, xs), net):
            break
    return y


def resistors(board: Board, x: float, y: float) -> tuple[dict[str, db.DBox], list[db.DBox], float]:
    """The degeneration, tail and output sink chains side by side, each group between two dummies.

    Returns the head of each chain's device end, the heads and dummies to tie to VSS,
    and the longest segment drawn.
    """
    ends, grounded, longest = {}, [], 0.0
    for group, order, length in (("deg", DEGENERATION_ORDER, DEGENERATION_LENGTH), ("tail", TAIL_ORDER, TAIL_LENGTH),
                                 ("cm", SINK_ORDER, SINK_LENGTH)):
        wiring.check_centroids(order, "pn")
        longest = max(longest, length)
        row = devices.resistor_row(board.cell, x, y, RESISTOR_WIDTH, length, len(order), dummies=1, gap=RESISTOR_GAP)
        x = snap(row.box.right + 0.2)
        board.know({"VSS": row.pins["dummy"]})
        grounded += [land.box for land in row.pins["dummy"]]
        where = wiring.slots(order, 0)
        for index in where.get("-", []):
            bottom, top = row.pins["a"][index].box, row.pins["b"][index].box
            grounded.append(board.box("met1", db.DBox(bottom.left, bottom.bottom, top.right, top.top), "VSS"))

        p_order, n_order = where["p"], where["n"]
        segments = len(p_order)
        if group == "deg":
            nodes = wiring.nodes("sp", "sm", "r_degp", segments) + wiring.nodes("sm", "sn", "r_degn", segments)[1:]
            ends["sp"], ends["sn"] = wiring.chain(board, row, p_order + n_order[::-1], nodes, free_jumper)
            continue
        terminal = "t" if group == "tail" else "d"
        tops = [land.box for land in row.pins["b"]]
        for half, order in (("p", p_order), ("n", n_order)):
            nodes = wiring.nodes(terminal + half, "VSS", f"r_{group}{half}", segments)
            ends[terminal + half], last = wiring.chain(board, row, order, nodes, free_jumper)
            if segments % 2:
                grounded.append(last)
            else:
                # an even chain ends on a top head, tied to the middle dummy's
                wiring.link(board, tops, order[-1], where["-"][0], "VSS", free_jumper)
    return ends, grounded, longest


# Region

def draw(layout: db.Layout) -> tuple[db.Cell, dict[str, db.DBox]]:
    cell = layout.create_cell(NAME)
    board = Board(cell)
    trunks: wiring.Stops = {}

    # rows of fingers
    fold = {"A": ("VDD", "vbp", "fp"), "B": ("VDD", "vbp", "fn")}
    # The cascodes' single end fingers put their outputs outside, beside dummies
    # tied to VDD, so that outp touches fn no more than outn touches fp.
    cascodes = abba(2 * PCAS_FINGERS)
    pair = {"A": ("sp", "inp", "fn"), "B": ("sn", "inn", "fp")}
    tail = {"A": ("tp", "vbnt", "sp"), "B": ("tn", "vbnt", "sn")}
    rows = {
        "upper": ("pfet_01v8", FOLD_W / FOLD_FINGERS, FOLD_L, interdigit(abba(FOLD_FINGERS), fold, ("VDD", "VDD"), outer="drain"), "top"),
        "lower": ("pfet_01v8", FOLD_W / FOLD_FINGERS, FOLD_L, interdigit(abba(FOLD_FINGERS, "B", "A"), fold, ("VDD", "VDD"), outer="drain"), "bottom"),
        "pcas": ("pfet_01v8", PCAS_W / PCAS_FINGERS, PCAS_L, interdigit(cascodes, {"A": ("fp", "vbcp", "outp"), "B": ("fn", "vbcp", "outn")}, ("VDD", "VDD"), outer="drain"), "top"),
        "ncas": ("nfet_01v8", NCAS_W / NCAS_FINGERS, NCAS_L, interdigit(abba(2 * NCAS_FINGERS), {"A": ("kp", "vbcn", "outp"), "B": ("kn", "vbcn", "outn")}, ("kp", "kn")), "top"),
        "sinks": ("nfet_01v8", SINK_W / SINK_FINGERS, SINK_L, interdigit(abba(2 * SINK_FINGERS), {"A": ("dp", "cmc", "kp"), "B": ("dn", "cmc", "kn")}, ("dp", "dn")), "bottom"),
        "pair_low": ("nfet_01v8_lvt", PAIR_W / PAIR_FINGERS, PAIR_L, interdigit(abba(PAIR_FINGERS), pair, ("VSS", "VSS")), "top"),
        "pair_high": ("nfet_01v8_lvt", PAIR_W / PAIR_FINGERS, PAIR_L, interdigit(abba(PAIR_FINGERS, "B", "A"), pair, ("VSS", "VSS")), "bottom"),
        "tails_low": ("nfet_01v8", TAIL_W / TAIL_FINGERS, TAIL_L, interdigit(abba(TAIL_FINGERS), tail, ("VSS", "VSS")), "top"),
        "tails_high": ("nfet_01v8", TAIL_W / TAIL_FINGERS, TAIL_L, interdigit(abba(TAIL_FINGERS, "B", "A"), tail, ("VSS", "VSS")), "bottom"),
    }
    size = {name: measure(*spec) for name, spec in rows.items()}

    def place(name: str, left: float, y: float) -> devices.Drawn:
        return board.row(left, y, *rows[name])

    # columns
    left_x = {net: snap(MARGIN + index * TRUNK_PITCH) for index, net in enumerate(LEFT_TRUNKS)}
    device_left = snap(left_x["VDD"] + TRUNK / 2 + MARGIN)
    tails_left = snap(device_left + size["pair_low"].width() + 1.0)
    nmos_left = snap(device_left + size["pcas"].width() + 2 * 0.25 + 0.34 + 1.0)
    nmos_width = max(size["ncas"].width(), size["sinks"].width())
    ncas_left = snap(nmos_left + (nmos_width - size["ncas"].width()) / 2)
    sinks_left = snap(nmos_left + (nmos_width - size["sinks"].width()) / 2)
    resistor_right = 0.3 + sum(measure_resistors(len(order)).width() for order in (DEGENERATION_ORDER, TAIL_ORDER, SINK_ORDER))
    ring = (devices.SDM_ENCLOSURE + 2 * devices.TAP_WIDTH) * devices.DBU
    links_x = {net: snap(tails_left + size["tails_low"].width() + 0.5 + index * TRUNK_PITCH) for index, net in enumerate(TAIL_NETS)}
    device_right = max(device_left + size["upper"].width(), links_x[TAIL_NETS[-1]] + TRUNK / 2 + ring,
                       nmos_left + nmos_width, resistor_right)
    right_x = {net: snap(device_right + MARGIN + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(RIGHT_TRUNKS)}

    # bottom rail and resistors
    rail_y = 0.125
    board.tap(0.3, rail_y, snap(right_x["VSS"] + TRUNK / 2 - 0.3), "VSS")
    rail = board.box("met1", db.DBox(0.3, rail_y - 0.13, right_x["VSS"] + TRUNK / 2, rail_y - 0.13 + RAIL), "VSS")
    resistor_y = snap(rail_y + 0.34 + 0.8)
    heads, grounded, longest = resistors(board, 0.5, resistor_y)
    for head in grounded:
        board.box("met1", db.DBox(head.left, rail.bottom, head.right, head.bottom + 0.5), "VSS")
    resistor_top = resistor_y + longest + 2 * devices.RES_HEAD * devices.DBU
    trunks["VSS"] = [(snap(rail.center().y), [])]

    # channel over the resistors, dp and dn lower down over the shorter sink row
    channel_nets = ("sp", "sn", "tp", "tn")
    channel = {net: snap(resistor_top + 0.5 + (len(channel_nets) - 1 - index) * TRACK_PITCH)
               for index, net in enumerate(channel_nets)}
    sink_top = resistor_y + SINK_LENGTH + 2 * devices.RES_HEAD * devices.DBU
    channel.update({net: snap(sink_top + 0.5 + index * TRACK_PITCH) for index, net in enumerate(("dn", "dp"))})
    if channel["dp"] + TRACK_PITCH > channel["tn"]:
        raise ValueError("dp and dn do not fit over the sink row under the channel")
    # input pair in two rows, A B B A under B A A B, gate bars facing a channel
    # between the rows. Each row's end gates land on the track nearest to it and
    # its middle gates on the next, so inp and inn land alike.
    pair_width = PAIR_W / PAIR_FINGERS
    # The ring's lower side carries no met1, so it may lie over the top channel track.
    low_y = snap(channel["sp"] + TRACK_PITCH + 0.26)
    low = place("pair_low", device_left, low_y)
    gate_y = [snap(low.box.top + 0.3 + index * TRACK_PITCH) for index in range(4)]
    high_y = snap(gate_y[3] + 0.3 + 0.645)
    high = place("pair_high", device_left, high_y)
    gates = {"inp": [(low, gate_y[0]), (high, gate_y[2])], "inn": [(low, gate_y[1]), (high, gate_y[3])]}
    tails_y = [snap(y0 + pair_width - TAIL_W / TAIL_FINGERS) for y0 in (low_y, high_y)]
    tails = [place("tails_low", tails_left, tails_y[0]), place("tails_high", tails_left, tails_y[1])]

    # resistor heads up to the channel, clear of the tail strips
    head_x = {}
    for net, y in channel.items():
        head = heads[net]
        for shift in [0.0] + [sign * step * 0.1 for step in range(1, 6) for sign in (1, -1)]:
            x = snap(head.center().x + shift)
            reach = db.DBox(x - TRUNK / 2, head.top - 0.5, x + TRUNK / 2, y + VIA_REACH)
            if board.free("met1", reach, net):
                break
        board.box("met1", reach, net)
        board.via(x, y)
        head_x[net] = x
    for net in ("dp", "dn"):
        trunks[net] = [(channel[net], [head_x[net]])]

    # input pair and tails: each tails row joins the pair row beside it over
    # their diffusion, met1 links at the right join the two tails rows, and the
    # lower rows reach the channel
    for row, pair_row, y0 in zip(tails, (low, high), tails_y):
        for index, net in enumerate(TAIL_NETS):
            y = snap(y0 + 0.3 + index * TIGHT_PITCH)
            xs = land_strips(board, row, net, y) + [links_x[net]]
            if net in ("sp", "sn"):
                xs += land_strips(board, pair_row, net, y)
            board.track(net, y, xs)
    for index, net in enumerate(TAIL_NETS):
        low_track, high_track = (snap(y0 + 0.3 + index * TIGHT_PITCH) for y0 in tails_y)
        board.column(net, links_x[net], low_track - VIA_REACH, high_track + VIA_REACH)
    for net in ("sp", "sn", "tp", "tn"):
        xs = land_strips(board, tails[0], net, channel[net], extend=True) + [head_x[net]]
        if net in ("sp", "sn"):
            xs += land_strips(board, low, net, channel[net], extend="all")
        board.track(net, channel[net], xs)
    for net, depth in (("fp", 0.5), ("fn", 1.1)):
        trunks[net] = [(snap(y0 + depth), land_strips(board, row, net, snap(y0 + depth))) for row, y0 in ((low, low_y), (high, high_y))]
    for net, levels in gates.items():
        trunks[net] = [(y, [board.reach(net, bar, y) for bar in bars(row, net)]) for row, y in levels]
    trunks["vbnt"] = [land_bars(board, tails[0], "vbnt", "top"), land_bars(board, tails[1], "vbnt", "bottom")]
    for below, above in list(zip(bars(low, "VSS"), bars(high, "VSS"))) + list(zip(bars(tails[0], "VSS"), bars(tails[1], "VSS"))):
        board.box("met1", db.DBox(below.left, below.top - 0.1, below.right, above.bottom + 0.1), "VSS")

    # substrate ring around the input pair and tails, met1 on its top side
    links = db.DBox(links_x[TAIL_NETS[0]] - TRUNK / 2, tails[0].box.bottom, links_x[TAIL_NETS[-1]] + TRUNK / 2, tails[1].box.top)
    guard = devices.ring(cell, low.box + high.box + tails[0].box + tails[1].box + links, "p", metal="top")
    board.know({"VSS": guard.pins["tap"]})
    guard_top = guard.pins["tap"][0].box
    tap_y = snap(guard_top.bottom)
    board.box("met1", db.DBox(guard_top.right, guard_top.bottom, right_x["VSS"] + TRUNK / 2, guard_top.top), "VSS")
    for drawn in (high, tails[1]):
        for strip in strips(drawn, "VSS"):
            board.box("met1", db.DBox(strip.left, strip.top - 0.1, strip.right, tap_y + 0.1), "VSS")
    trunks["VSS"].append((snap(tap_y + 0.17), []))

    # output sinks and NMOS cascodes, joined on a channel between them
    sinks_y = snap(tap_y + 0.34 + 0.125 + 0.645)
    sinks = place("sinks", sinks_left, sinks_y)
    band = {net: snap(sinks_y + SINK_W / SINK_FINGERS + 0.5 + index * TRACK_PITCH) for index, net in enumerate(("dn", "dp", "kn", "kp"))}
    ncas_y = snap(band["kp"] + 0.5)
    ncas = place("ncas", ncas_left, ncas_y)
    sink_xs = {net: land_strips(board, sinks, net, band[net], extend="all") for net in band}
    for net in ("dp", "dn"):
        trunks[net].append((band[net], sink_xs[net]))
    for net in ("kp", "kn"):
        board.track(net, band[net], sink_xs[net] + land_strips(board, ncas, net, band[net], extend=True))
    ncas_tracks = {net: 0.3 + index * TIGHT_PITCH for index, net in enumerate(("kn", "kp", "outn", "outp"))}
    for net in ("kn", "kp"):
        y = snap(ncas_y + ncas_tracks[net])
        board.track(net, y, land_strips(board, ncas, net, y))
    trunks["cmc"] = [land_bars(board, sinks, "cmc", "bottom")]
    trunks["vbcn"] = [land_bars(board, ncas, "vbcn", "top")]

    # PMOS cascodes in an nwell ring, closed on top by the folding sources' ring
    pcas_tap_y = snap(tap_y + 0.34 + WELL_GAP + 0.25)
    pcas = place("pcas", device_left, pcas_tap_y + 0.34 + 0.25 + 0.26)
    ring_top = max(pcas.box.top, ncas.box.top)
    pcas_box = db.DBox(pcas.box.left, pcas.box.bottom, pcas.box.right, ring_top)
    pcas_tap = devices.ring(cell, pcas_box, "n", sides="bottom left right", metal="bottom").pins["tap"]
    board.know({"VDD": pcas_tap})
    for strip in strips(pcas, "VDD"):
        board.box("met1", db.DBox(strip.left, pcas_tap[0].box.top - 0.1, strip.right, strip.bottom + 0.1), "VDD")
    for net in ("outn", "outp"):
        y = snap(ncas_y + ncas_tracks[net])
        trunks[net] = [(y, land_strips(board, pcas, net, y) + land_strips(board, ncas, net, y))]
    for net, depth in (("fp", 2.5), ("fn", 1.9)):
        y = snap(pcas.box.bottom + 0.26 + PCAS_W / PCAS_FINGERS - depth)
        trunks[net].append((y, land_strips(board, pcas, net, y)))
    trunks["vbcp"] = [land_bars(board, pcas, "vbcp", "top")]
    trunks["VDD"] = [(snap(pcas_tap_y + 0.17), [])]

    # folding sources around their nwell tap
    lower = place("lower", device_left, ring_top + 2 * 0.25 + 0.34 + 0.645)
    fold_tap_y = snap(lower.box.top + 0.25)
    upper = place("upper", device_left, fold_tap_y + 0.34 + 0.25 + 0.26)
    board.tap(device_left - 0.25, fold_tap_y, snap(upper.box.width() + 0.5), "VDD", kind="n")
    for row in (lower, upper):
        for strip in strips(row, "VDD"):
            board.box("met1", db.DBox(strip.left, min(strip.bottom, fold_tap_y), strip.right, max(strip.top, fold_tap_y + 0.34)), "VDD")
        for net, height in (("fp", 1.5), ("fn", 2.5)):
            y = snap(strips(row, net)[0].bottom - 0.03 + height)
            trunks[net].append((y, land_strips(board, row, net, y)))
    trunks["vbp"] = [land_bars(board, lower, "vbp", "bottom"), land_bars(board, upper, "vbp", "top")]
    trunks["VDD"].append((snap(fold_tap_y + 0.17), []))
    for y in (pcas_tap_y, fold_tap_y):
        board.box("met1", db.DBox(left_x["VDD"], y, device_left + 0.3, y + 0.34), "VDD")

    # one nwell over each PMOS block, the folding sources in a ring of their own
    devices.draw(cell, "nwell", lower.box + upper.box)
    devices.draw(cell, "nwell", db.DBox(pcas.box.left, pcas_tap_y - 0.25, pcas.box.right, ring_top))
    board.know({"VDD": devices.ring(cell, lower.box + upper.box, "n", metal="left").pins["tap"]})

    # trunks, and ports on the top edge
    top = snap(upper.box.top + 0.2 + PORT_HEIGHT)
    ports = wiring.draw_trunks(board, {**left_x, **right_x}, trunks, PORTS, top, PORT_HEIGHT)
    return wiring.to_origin(cell, ports)


if __name__ == "__main__":
    wiring.main(draw, NAME, __doc__)
