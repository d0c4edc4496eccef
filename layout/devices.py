"""SKY130 device primitives for the Misquad layout, drawn with klayout.db shapes.

Each function draws one primitive flat into a cell at a given origin and
returns a Drawn: its outline and, for each net, the boxes where a wire can land.
Inputs are in um, outputs are DBox in um, and every edge sits on the 5 nm grid.
An outline is drawn so that two like outlines may abut without a DRC error.
"""

import dataclasses
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

DBU = 0.001
GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ("li1", "met1", "met2", "met3", "met4")

MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

# MOSFET rules, nm
CONTACT = 170           # licon1 and mcon
CONTACT_SPACE = 170     # licon.2
MCON_SPACE = 190        # ct.2
MCON_END = 60           # m1.5
GATE_TO_LICON = 60      # licon.11 is 55
DIFF_LICON_END = 80     # licon.5a, with room for li.5
COLUMN = GATE_TO_LICON + CONTACT + GATE_TO_LICON
DIFF_BREAK = 270        # difftap.3
STRIP = 260             # met1 over a diffusion column, wide enough for via (via.4a)
STRIP_END = 30
HEAD_GAP = 235          # licon.14 is 190; psd.5a plus licon.9 ask for 235
HEAD_POLY = 80          # licon.8a
HEAD_LICON_SIDE = 100   # poly and npc enclosure of the head licons along x
NPC_ENCLOSURE = 100     # licon.15
HEAD_MET1 = 320         # via with 85 at both ends (via.5a)
SDM_ENCLOSURE = 125     # nsd.5a, psd.5a
LVTN_ENCLOSURE = 180    # lvtn.4b
ENDCAP = 150            # poly.8 is 130
OUTLINE_SIDE = 200      # also the nwell over pdiff, difftap.8 is 180
OUTLINE_HEAD = 140
OUTLINE_END = 260       # poly.2 across two endcaps
STRAP_ENCLOSURE = 70    # met2 around via across a strap
VIA_END = 85            # via.5a, m2.5
MET2_SPACE = 140

# via cuts, nm: size and space
CUTS = {
    "mcon": (170, 190),
    "via": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]

# pads, nm: enclosure of the cut at two adjacent edges, and least side for area
PAD_ENCLOSURE = {
    ("li1", "mcon"): 85, ("met1", "mcon"): 60,
    ("met1", "via"): 85, ("met2", "via"): 85,
    ("met2", "via2"): 85, ("met3", "via2"): 65,
    ("met3", "via3"): 90, ("met4", "via3"): 65,
}
MIN_PAD = {"li1": 340, "met1": 320, "met2": 320, "met3": 490, "met4": 490}

# res_high_po rules, nm
RES_HEAD = 2080         # slot licon of 2 um, with licon.8a at the end
RES_SLOT = 190
RES_SLOT_SPACE = 520
RES_SLOT_SIDE = 80
RES_LI_HEAD = 2160      # Magic's xpc reaches 80 into the body; li.5 asks as much
RES_RPM = 200           # rpm.3, and psdm and npc as far, so that rows abut
RES_RPM_WIDTH = 1270    # rpm.1a

# cap_mim_m3_1 rules, nm
CAPM_MET3 = 200         # capm.3 is 140
CAPM_TAB = 1200         # bottom-plate landing beyond the capm
CAPM_TAB_GAP = 400      # keeps vias on the landing off the capm, capm.5 and capm.8
CAPM_MET4 = 200
CAPM_VIA3 = 400         # capm.4 is 140
CAPM_VIA3_PITCH = 400
CAPM_OUTLINE = 600      # capm.2b, half of 1.2 um

# tap rules, nm
TAP_WIDTH = 340
TAP_LICON_END = 120     # licon.7
TAP_WELL = 250          # nwell.1 of 0.84 around a 0.34 tap


class Land(NamedTuple):
    layer: str
    box: db.DBox


@dataclasses.dataclass
class Drawn:
    box: db.DBox
    pins: dict[str, list[Land]]


def nm(value_um: float) -> int:
    value = round(value_um / DBU)
    if value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


def snap_down(value: int) -> int:
    return value // GRID * GRID


def snap(value_um: float) -> float:
    return round(round(value_um / (GRID * DBU)) * GRID * DBU, 3)


def um(box: db.Box) -> db.DBox:
    return box.to_dtype(DBU)


def layer(cell: db.Cell, name: str, purpose: int | None = None) -> int:
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell: db.Cell, name: str, left: int, bottom: int, right: int, top: int) -> db.Box:
    box = db.Box(left, bottom, right, top)
    cell.shapes(layer(cell, name)).insert(box)
    return box


def draw(cell: db.Cell, name: str, box: db.DBox) -> db.DBox:
    """A box in um on layer name, for wires between the primitives."""
    placed = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    cell.shapes(layer(cell, name)).insert(placed)
    return um(placed)


def fit(span: int, cut: int, space: int) -> int:
    return max(1, (span + space) // (cut + space))


def centred(low: int, high: int, count: int, cut: int, space: int) -> list[int]:
    """Left (or lower) edges of count cuts centred in [low, high], on the grid."""
    total = count * cut + (count - 1) * space
    start = low + snap_down((high - low - total) // 2)
    return [start + i * (cut + space) for i in range(count)]


def cut_array(cell: db.Cell, name: str, box: db.Box, cut: int, space: int,
              columns: int | None = None, rows: int | None = None) -> None:
    columns = columns or fit(box.width(), cut, space)
    rows = rows or fit(box.height(), cut, space)
    for x in centred(box.left, box.right, columns, cut, space):
        for y in centred(box.bottom, box.top, rows, cut, space):
            rect(cell, name, x, y, x + cut, y + cut)


def add(pins: dict[str, list[Land]], net: str, name: str, box: db.Box) -> None:
    pins.setdefault(net, []).append(Land(name, um(box)))


# Labels and vias

def pin(cell: db.Cell, name: str, box: db.DBox, net: str) -> None:
    """Label net on metal name over box: a pin shape and the text, as Magic and the kit's LVS read them."""
    number, _ = LAYERS[name]
    layout = cell.layout()
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
    for purpose in (LABEL_PURPOSE, PIN_PURPOSE):
        cell.shapes(layout.layer(number, purpose)).insert(db.DText(net, box.center().x, box.center().y))


def via_stack(cell: db.Cell, x: float, y: float, bottom: str = "li1", top: str = "met2",
              columns: int = 1, rows: int = 1) -> dict[str, db.DBox]:
    """Cuts from bottom to top metal centred on (x, y) um; returns the pad drawn on each metal."""
    names = list(METALS)
    if names.index(bottom) >= names.index(top):
        raise ValueError(f"no via from {bottom} up to {top}")
    cx, cy = nm(x), nm(y)
    steps = [step for step in STACK if names.index(bottom) <= names.index(step[0]) < names.index(top)]
    half = {}
    for below, cut, above in steps:
        size, space = CUTS[cut]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left, lower = cx - snap_down(width // 2), cy - snap_down(height // 2)
        for i in range(columns):
            for j in range(rows):
                x0, y0 = left + i * (size + space), lower + j * (size + space)
                rect(cell, cut, x0, y0, x0 + size, y0 + size)
        for metal in (below, above):
            extent = max(width + 2 * PAD_ENCLOSURE[metal, cut], MIN_PAD[metal]), \
                max(height + 2 * PAD_ENCLOSURE[metal, cut], MIN_PAD[metal])
            old = half.get(metal, (0, 0))
            half[metal] = (max(old[0], extent[0]), max(old[1], extent[1]))
    pads = {}
    for metal, (width, height) in half.items():
        left, lower = cx - snap_down(width // 2), cy - snap_down(height // 2)
        pads[metal] = um(rect(cell, metal, left, lower, left + width, lower + height))
    return pads


# MOSFETs

def _head(cell: db.Cell, run: tuple[int, int], reach: tuple[int, int], y_licon: int) -> db.Box:
    """Gate contact on the poly run [left, right] with its licons at y_licon, met1 widened to reach; returns the met1."""
    left, right = run
    rect(cell, "poly", left, y_licon - HEAD_POLY, right, y_licon + CONTACT + HEAD_POLY)
    span = right - left - 2 * HEAD_LICON_SIDE
    for x in centred(left + HEAD_LICON_SIDE, right - HEAD_LICON_SIDE, fit(span, CONTACT, CONTACT_SPACE), CONTACT, CONTACT_SPACE):
        rect(cell, "licon1", x, y_licon, x + CONTACT, y_licon + CONTACT)
    rect(cell, "li1", left, y_licon, right, y_licon + CONTACT)
    for x in centred(left + MCON_END, right - MCON_END, fit(right - left - 2 * MCON_END, CONTACT, MCON_SPACE), CONTACT, MCON_SPACE):
        rect(cell, "mcon", x, y_licon, x + CONTACT, y_licon + CONTACT)
    centre = y_licon + CONTACT // 2
    return rect(cell, "met1", reach[0], centre - HEAD_MET1 // 2, reach[1], centre + HEAD_MET1 // 2)


def mos_row(cell: db.Cell, x: float, y: float, model: str, w: float, l: float,
            fingers: list[tuple[str, str, str]], gate: str = "bottom") -> Drawn:
    """A row of gates of width w and length l um, each finger given as (left net, gate net, right net).

    Neighbours share the diffusion between them where their nets agree, and get
    separate diffusions otherwise. Gates of neighbours on one net share a contact
    bar at the gate side ("bottom", "top" or "both"). A finger with all three nets
    equal is a dummy: its gate bar is tied on met1 to those of its diffusion
    columns that no other finger uses. The origin is the lower left corner of the
    first diffusion. pins holds, for each net, the met1 gate bars and the met1
    strips over its diffusion columns. The body is not drawn, but a pfet row gets
    its nwell over the whole outline.
    """
    model = model.removeprefix("sky130_fd_pr__")
    polarity, low_vt = MODELS[model]
    if gate not in ("bottom", "top", "both"):
        raise ValueError(f"gate side {gate!r}")
    x0, y0, width, length = nm(x), nm(y), nm(w), nm(l)
    if width < 420 or length < 150:
        raise ValueError(f"{model} of w={w} l={l} is below the minimum size")
    if not fingers:
        raise ValueError("a row needs one finger at least")
    pins: dict[str, list[Land]] = {}

    # gate positions and diffusion columns
    gates, columns, segments = [], [], []
    cursor, start = x0, x0
    for index, (left_net, gate_net, right_net) in enumerate(fingers):
        if index == 0:
            columns.append((cursor + COLUMN // 2, left_net, [index]))
            cursor += COLUMN
        elif left_net == fingers[index - 1][2]:
            columns[-1][2].append(index)
        else:
            segments.append((start, cursor))
            start = cursor + DIFF_BREAK
            columns.append((start + COLUMN // 2, left_net, [index]))
            cursor = start + COLUMN
        gates.append((cursor, cursor + length, gate_net))
        cursor += length
        columns.append((cursor + COLUMN // 2, right_net, [index]))
        cursor += COLUMN
    segments.append((start, cursor))
    top = y0 + width

    # diffusion and implants
    for left, right in segments:
        rect(cell, "diff", left, y0, right, top)
    sides = [side for side in ("bottom", "top") if gate in (side, "both")]
    reach = HEAD_GAP + CONTACT + NPC_ENCLOSURE + OUTLINE_HEAD
    outline = db.Box(x0 - OUTLINE_SIDE, y0 - (reach if "bottom" in sides else OUTLINE_END),
                     cursor + OUTLINE_SIDE, top + (reach if "top" in sides else OUTLINE_END))
    if polarity == "n":
        rect(cell, "nsdm", outline.left, outline.bottom, outline.right, outline.top)
    else:
        low = y0 - SDM_ENCLOSURE if "bottom" in sides else outline.bottom
        high = top + SDM_ENCLOSURE if "top" in sides else outline.top
        rect(cell, "psdm", outline.left, low, outline.right, high)
        rect(cell, "nwell", outline.left, outline.bottom, outline.right, outline.top)
    if low_vt:
        rect(cell, "lvtn", gates[0][0] - LVTN_ENCLOSURE, y0 - LVTN_ENCLOSURE, gates[-1][1] + LVTN_ENCLOSURE, top + LVTN_ENCLOSURE)

    # diffusion columns on li1 and met1
    licon_rows = fit(width - 2 * DIFF_LICON_END, CONTACT, CONTACT_SPACE)
    strips = []
    for centre, net, users in columns:
        left = centre - CONTACT // 2
        for y_cut in centred(y0 + DIFF_LICON_END, top - DIFF_LICON_END, licon_rows, CONTACT, CONTACT_SPACE):
            rect(cell, "licon1", left, y_cut, left + CONTACT, y_cut + CONTACT)
        rect(cell, "li1", left, y0, left + CONTACT, top)
        low, high = y0 + STRIP_END, top - STRIP_END
        for y_cut in centred(low + MCON_END, high - MCON_END, fit(high - low - 2 * MCON_END, CONTACT, MCON_SPACE), CONTACT, MCON_SPACE):
            rect(cell, "mcon", left, y_cut, left + CONTACT, y_cut + CONTACT)
        strips.append([centre - STRIP // 2, low, centre + STRIP // 2, high, net, users])

    # gates and their contact bars
    ends = [HEAD_GAP if side in sides else ENDCAP for side in ("bottom", "top")]
    for left, right, _ in gates:
        rect(cell, "poly", left, y0 - ends[0], right, top + ends[1])
    runs = []
    for index, (left, right, net) in enumerate(gates):
        if runs and runs[-1][2] == net and runs[-1][3][-1] == index - 1 and left - runs[-1][1] == COLUMN:
            runs[-1][1] = right
            runs[-1][3].append(index)
        else:
            runs.append([left, right, net, [index]])
    for side in sides:
        y_licon = y0 - HEAD_GAP - CONTACT if side == "bottom" else top + HEAD_GAP
        npc = y_licon - NPC_ENCLOSURE, y_licon + CONTACT + NPC_ENCLOSURE
        rect(cell, "npc", gates[0][0], npc[0], gates[-1][1], npc[1])
        for left, right, net, members in runs:
            tied = [strip for strip in strips if set(strip[5]) <= set(members) and strip[4] == net
                    and all(fingers[i][0] == fingers[i][1] == fingers[i][2] for i in members)]
            reach = min([left] + [strip[0] for strip in tied]), max([right] + [strip[2] for strip in tied])
            met1 = _head(cell, (left, right), reach, y_licon)
            for strip in tied:
                if side == "bottom":
                    strip[1] = met1.bottom
                else:
                    strip[3] = met1.top
            add(pins, net, "met1", met1)
    for left, bottom, right, upper, net, _ in strips:
        add(pins, net, "met1", rect(cell, "met1", left, bottom, right, upper))
    return Drawn(um(outline), pins)


def arrange(order: list[str], devices: dict[str, tuple[str, str, str]]) -> list[tuple[str, str, str]]:
    """Fingers for mos_row from an order of device names, each device given as (source, gate, drain).

    Each finger is turned so that its left diffusion is the right one of the
    finger before it, or else so that its right diffusion may be shared with
    the next finger.
    """
    fingers = []
    for index, name in enumerate(order):
        source, gate_net, drain = devices[name]
        turns = [(source, gate_net, drain), (drain, gate_net, source)]
        if fingers and fingers[-1][2] in (source, drain):
            fingers.append(next(turn for turn in turns if turn[0] == fingers[-1][2]))
            continue
        following = devices[order[index + 1]] if index + 1 < len(order) else ()
        shared = [turn for turn in turns if turn[2] in following[::2]]
        fingers.append((shared or turns)[0])
    return fingers


def mosfet(cell: db.Cell, x: float, y: float, model: str, w: float, l: float, nf: int = 1,
           gate: str = "bottom", dummies: str | None = None) -> Drawn:
    """One device of total width w over nf fingers, with pins "s", "g" and "d".

    The fingers alternate source and drain from a source at the left. dummies
    names the net of one dummy finger at each end; "s" shares the source
    diffusion where the end is a source. With more than one finger, met2 straps
    across the diffusion join the sources (low) and the drains (high); they come
    first in their pins. The origin is the lower left corner of the diffusion.
    """
    finger = nm(w) / nf
    if finger != int(finger) or int(finger) % GRID:
        raise ValueError(f"w={w} over nf={nf} is off the grid")
    columns = ["s" if i % 2 == 0 else "d" for i in range(nf + 1)]
    fingers = [(columns[i], "g", columns[i + 1]) for i in range(nf)]
    if dummies:
        fingers = [(dummies, dummies, dummies)] + fingers + [(dummies, dummies, dummies)]
    drawn = mos_row(cell, x, y, model, int(finger) * DBU, l, fingers, gate)
    if nf > 1:
        _straps(cell, drawn, nm(y), int(finger))
    return drawn


def _straps(cell: db.Cell, drawn: Drawn, y0: int, width: int) -> None:
    """met2 bars over the diffusion strips of s (low) and d (high), joined by vias."""
    size, _ = CUTS["via"]
    bar = size + 2 * STRAP_ENCLOSURE
    low = y0 + STRIP_END + VIA_END - STRAP_ENCLOSURE
    high = y0 + width - STRIP_END - VIA_END + STRAP_ENCLOSURE
    if high - low < 2 * bar + MET2_SPACE:
        raise ValueError("fingers too narrow for the source and drain straps")
    for net, bottom in (("s", low), ("d", high - bar)):
        strips = [land.box.to_itype(DBU) for land in drawn.pins[net] if land.layer == "met1"]
        centres = [box.center().x for box in strips if box.bottom <= bottom and box.top >= bottom + bar]
        for centre in centres:
            rect(cell, "via", centre - size // 2, bottom + STRAP_ENCLOSURE, centre + size // 2, bottom + STRAP_ENCLOSURE + size)
        left, right = min(centres) - size // 2 - VIA_END, max(centres) + size // 2 + VIA_END
        drawn.pins[net].insert(0, Land("met2", um(rect(cell, "met2", left, bottom, right, bottom + bar))))


# res_high_po

def resistor_row(cell: db.Cell, x: float, y: float, w: float, l: float, count: int,
                 dummies: int = 0, gap: float = 0.5) -> Drawn:
    """count res_high_po segments of width w and body length l um side by side, gap um apart.

    Each segment is contacted on li1 and met1 at both heads. pins "a" and "b"
    list the bottom and top heads in segment order, and "dummy" the met1 of
    the dummies (dummies at each end, shorted head to head). The origin is the
    lower left corner of the first segment's poly, dummies included. Rows abut
    side by side at one height, or stacked with their left edges in line, so
    that the merged rpm keeps its width (rpm.1a).
    """
    x0, y0, width, body = nm(x), nm(y), nm(w), nm(l)
    pitch = width + nm(gap)
    length = body + 2 * RES_HEAD
    total = count + 2 * dummies
    pins: dict[str, list[Land]] = {"a": [], "b": [], "dummy": []}
    slots = max(1, (width - 2 * RES_SLOT_SIDE + RES_SLOT_SPACE) // (RES_SLOT + RES_SLOT_SPACE))
    columns = fit(width - 2 * MCON_END, CONTACT, MCON_SPACE)
    rows = fit(RES_LI_HEAD - 2 * MCON_END, CONTACT, MCON_SPACE)
    for index in range(total):
        left = x0 + index * pitch
        right = left + width
        rect(cell, "poly", left, y0, right, y0 + length)
        rect(cell, "poly_res", left, y0 + RES_HEAD, right, y0 + RES_HEAD + body)
        heads = []
        for bottom in (y0, y0 + length - RES_LI_HEAD):
            slot_bottom = y0 + RES_SLOT_SIDE if bottom == y0 else y0 + RES_HEAD + body
            for x_slot in centred(left, right, slots, RES_SLOT, RES_SLOT_SPACE):
                rect(cell, "licon1", x_slot, slot_bottom, x_slot + RES_SLOT, slot_bottom + RES_HEAD - RES_SLOT_SIDE)
            li = rect(cell, "li1", left, bottom, right, bottom + RES_LI_HEAD)
            cut_array(cell, "mcon", db.Box(left + MCON_END, li.bottom + MCON_END, right - MCON_END, li.top - MCON_END),
                      CONTACT, MCON_SPACE, columns, rows)
            heads.append(li)
        if dummies <= index < dummies + count:
            for name, head in zip("ab", heads):
                add(pins, name, "met1", rect(cell, "met1", head.left, head.bottom, head.right, head.top))
        else:
            add(pins, "dummy", "met1", rect(cell, "met1", left, y0, right, y0 + length))
    right = x0 + (total - 1) * pitch + width
    rpm = db.Box(x0 - RES_RPM, y0 - RES_RPM, right + RES_RPM, y0 + length + RES_RPM)
    if rpm.width() < RES_RPM_WIDTH:
        rpm.right = rpm.left + RES_RPM_WIDTH
    for name in ("rpm", "psdm", "npc"):
        rect(cell, name, rpm.left, rpm.bottom, rpm.right, rpm.top)
    return Drawn(um(rpm), pins)


# cap_mim_m3_1

def mim_cap(cell: db.Cell, x: float, y: float, w: float, l: float) -> Drawn:
    """A cap_mim_m3_1 of w by l um: pins "top" (met4 plate over via3) and "bottom" (met3 tab at the right).

    The origin is the lower left corner of the met3 bottom plate.
    """
    x0, y0, width, length = nm(x), nm(y), nm(w), nm(l)
    capm = db.Box(x0 + CAPM_MET3, y0 + CAPM_MET3, x0 + CAPM_MET3 + width, y0 + CAPM_MET3 + length)
    plate = rect(cell, "met3", x0, y0, capm.right + CAPM_TAB, capm.top + CAPM_MET3)
    rect(cell, "capm", capm.left, capm.bottom, capm.right, capm.top)
    top = rect(cell, "met4", capm.left + CAPM_MET4, capm.bottom + CAPM_MET4, capm.right - CAPM_MET4, capm.top - CAPM_MET4)
    size, _ = CUTS["via3"]
    inner = capm.enlarged(-CAPM_VIA3, -CAPM_VIA3)
    space = CAPM_VIA3_PITCH - size
    cut_array(cell, "via3", inner, size, space)
    tab = db.Box(capm.right + CAPM_TAB_GAP, plate.bottom, plate.right, plate.top)
    return Drawn(um(plate.enlarged(CAPM_OUTLINE, CAPM_OUTLINE)), {"top": [Land("met4", um(top))], "bottom": [Land("met3", um(tab))]})


# Taps

def tap(cell: db.Cell, x: float, y: float, length: float, kind: str = "p", vertical: bool = False) -> Drawn:
    """A substrate (kind "p") or nwell (kind "n") tap strip of the given length, contacted up to met1.

    The strip is 0.34 um wide; the origin is the lower left corner of its diffusion.
    An ntap gets its own nwell, which may merge with a pfet's. The outline may
    touch a device's outline, but two strips that meet at a corner must overlap.
    """
    x0, y0, size = nm(x), nm(y), nm(length)
    if size < CONTACT + 2 * TAP_LICON_END:
        raise ValueError(f"a tap of {length} um is too short")
    long, short = size, TAP_WIDTH
    box = db.Box(0, 0, long, short)
    cuts = db.Box(TAP_LICON_END, (short - CONTACT) // 2, long - TAP_LICON_END, (short + CONTACT) // 2)
    mcons = db.Box(MCON_END, (short - CONTACT) // 2, long - MCON_END, (short + CONTACT) // 2)
    turn = db.Trans(db.Vector(x0, y0)) * db.Trans(db.Trans.M45 if vertical else db.Trans.R0)

    def place(name, shape):
        placed = shape.transformed(turn)
        cell.shapes(layer(cell, name)).insert(placed)
        return placed

    body = place("tap", box)
    place("psdm" if kind == "p" else "nsdm", box.enlarged(SDM_ENCLOSURE, SDM_ENCLOSURE))
    outline = body.enlarged(SDM_ENCLOSURE, SDM_ENCLOSURE)
    if kind == "n":
        outline = place("nwell", box.enlarged(TAP_WELL, TAP_WELL))
    place("li1", box)
    for x_cut in centred(cuts.left, cuts.right, fit(cuts.width(), CONTACT, CONTACT_SPACE), CONTACT, CONTACT_SPACE):
        place("licon1", db.Box(x_cut, cuts.bottom, x_cut + CONTACT, cuts.top))
    for x_cut in centred(mcons.left, mcons.right, fit(mcons.width(), CONTACT, MCON_SPACE), CONTACT, MCON_SPACE):
        place("mcon", db.Box(x_cut, mcons.bottom, x_cut + CONTACT, mcons.top))
    met1 = place("met1", box)
    return Drawn(um(outline), {"tap": [Land("met1", um(met1))]})


def ring(cell: db.Cell, box: db.DBox, kind: str = "p", sides: str = "bottom top left right",
         metal: str = "", clearance: float | None = None) -> Drawn:
    """A guard ring of 0.34 um tap strips around box, an outline that it may touch.

    sides names the strips drawn; a side left out may be another ring's strip,
    which the upright strips then reach. Every strip is contacted to li1, and
    the strips named in metal also up to met1, so that met1 wires can cross the
    others. clearance, in um, keeps the strips further from what box holds
    (a poly resistor asks for 0.48 um of its own). pins "tap" holds the met1 of
    each metal strip.
    """
    enclosure = SDM_ENCLOSURE if kind == "p" else TAP_WELL
    gap = enclosure if clearance is None else nm(clearance)
    inside = db.Box(nm(box.left) - gap, nm(box.bottom) - gap, nm(box.right) + gap, nm(box.top) + gap)
    outer = inside.enlarged(TAP_WIDTH, TAP_WIDTH)
    middle = (TAP_WIDTH - CONTACT) // 2
    strips = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inside.bottom), (outer.left, outer.right)),
        "top": (db.Box(outer.left, inside.top, outer.right, outer.top), (outer.left, outer.right)),
        "left": (db.Box(outer.left, outer.bottom, inside.left, outer.top), (inside.bottom, inside.top)),
        "right": (db.Box(inside.right, outer.bottom, outer.right, outer.top), (inside.bottom, inside.top)),
    }
    pins: dict[str, list[Land]] = {"tap": []}
    for side in sides.split():
        body, (low, high) = strips[side]
        upright = side in ("left", "right")
        rect(cell, "tap", body.left, body.bottom, body.right, body.top)
        implant = body.enlarged(SDM_ENCLOSURE, SDM_ENCLOSURE)
        # The implant reaches the outline, so that it merges with what box holds.
        reach = {"bottom": ("top", inside.bottom + gap), "top": ("bottom", inside.top - gap),
                 "left": ("right", inside.left + gap), "right": ("left", inside.right - gap)}[side]
        if gap > SDM_ENCLOSURE:
            setattr(implant, *reach)
        rect(cell, "psdm" if kind == "p" else "nsdm", implant.left, implant.bottom, implant.right, implant.top)
        if kind == "n":
            well = body.enlarged(TAP_WELL, TAP_WELL)
            rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
        rect(cell, "li1", body.left, body.bottom, body.right, body.top)
        cuts = [("licon1", TAP_LICON_END, CONTACT_SPACE)]
        if side in metal.split():
            cuts.append(("mcon", MCON_END, MCON_SPACE))
            add(pins, "tap", "met1", rect(cell, "met1", body.left, body.bottom, body.right, body.top))
        for name, end, space in cuts:
            for start in centred(low + end, high - end, fit(high - low - 2 * end, CONTACT, space), CONTACT, space):
                if upright:
                    rect(cell, name, body.left + middle, start, body.left + middle + CONTACT, start + CONTACT)
                else:
                    rect(cell, name, start, body.bottom + middle, start + CONTACT, body.bottom + middle + CONTACT)
    return Drawn(um(outer.enlarged(enclosure, enclosure)), pins)


# Layouts

def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write(layout: db.Layout, output: str) -> None:
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)
