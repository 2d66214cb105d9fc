# ----------------------------------------------------------------------------
# lr_mirror.py    layout of the bulk-driven PMOS mirror
# ----------------------------------------------------------------------------
import os
import struct
import sys
import zlib
from collections import defaultdict

import klayout.db as db

# ----------------------------------------------------------------------------
# Sizes, kept equal to the lr_mirror netlist (um)
# ----------------------------------------------------------------------------
#          w        l      nf
MOS = {
    "m0": (100.0,   5.0,    8),
    "m1": (100.0,   5.0,    8),
    "m2": (  1.0,   8.0,    1),
    "m3": (  1.5,   8.0,    1),
    "m4": (  1.0,   2.0,    2),
    "m5": (  1.0,   2.0,    2),
    "m6": (400.0,   1.5,   40),
    "m7": (400.0,   1.5,   40),
    "m8": (  2.6,   5.0,    1),
}

# res_high_po strips, 0.35 um wide, body length
STRIPS = {
    "r0":  1.0,
    "rb1": 29.3,
    "rb2": 29.3,
    "rb3": 29.3,
    "rb4": 29.3,
}

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------
#          drain    gate     source
TERMINALS = {
    "m0": ("iin",   "g0",    "vss"),
    "m1": ("n3",    "iin",   "vss"),
    "m2": ("n2",    "n2",    "vss"),
    "m3": ("out",   "n2",    "vss"),
    "m4": ("iin",   "vbib",  "vdd"),
    "m5": ("n2",    "vbib",  "vdd"),
    "m6": ("n3",    "n3",    "vdd"),
    "m7": ("out",   "n3",    "vdd"),
    "m8": ("vb",    "iin",   "vss"),
}

#          first head  second head
ENDS = {
    "r0":  ("iin",     "g0"),
    "rb1": ("vdd",     "rb1"),
    "rb2": ("rb1",     "rb2"),
    "rb3": ("rb2",     "rb3"),
    "rb4": ("rb3",     "vb"),
}

PORTS = ["vdd", "vss", "iin", "out", "vbib"]
PROBES = ["vb", "n3", "g0", "n2"]

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "met3lbl": (70, 5),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
}

# ----------------------------------------------------------------------------
# Rules and pitches (nm)
# ----------------------------------------------------------------------------
SD            = 290     # diffusion between gates and past the end gates
ENDCAP        = 130
CUT           = 170     # licon and mcon
LICON_SP      = 170
MCON_SP       = 190
DIFF_ENC      = 60
GATE_OFF      = 300     # gate licon from the diffusion edge
POLY_ENC      = 80
LI_ENC        = 80
M1_ENC        = 60
VIA           = 150
VIA_SP        = 170
VIA_ENC       = 85
VIA2          = 200
VIA2_SP       = 200
VIA2_ENC      = 85
NPC_ENC       = 100
IMP_ENC       = 125
WELL_ENC      = 180
WELL_SP       = 1270
WELL_MIN      = 840
TAP_H         = 290
TAP_ENC       = 120

# placement
STUB          = 400     # met1 from a contact to its track
SEG_GAP       = 1700    # diffusion gap between PMOS segments, wells 1.34 um apart
NSEG_GAP      = 1500
ISLAND_GAP    = 400     # diffusion gap to a dummy on its own island
DUMMIES       = 2       # fingers in a PMOS dummy segment
TRACK_SP      = 400
RING_GAP      = 800
RING_W        = 410
ROW_GAP       = 1000
PNP_GAP       = 4000    # NMOS rows kept clear of the PMOS collector rings
TRUNK_SP      = 600

# res_high_po strips, heads as the kit's generator draws them
STRIP_W       = 350
HEAD          = 2080
HEAD_CUT      = 2000
HEAD_LICON_W  = 190
HEAD_M1_W     = 250
STRIP_PITCH   = 1000
GROUP_GAP     = 3000

# strap widths
WIDE          = 1000    # met2 tracks of the current paths
NARROW        = 500
TRUNK_WIDE    = 2000    # met3 trunks of the current paths
TRUNK_NARROW  = 1000
MAIN_NETS     = {"vdd", "vss", "iin", "n3", "out"}


def nm(value_um):
    return int(round(value_um * 1000))


def cut_array(x0, y0, x1, y1, size, space, where):
    """Contacts of one size, centred in a box, as many as fit."""
    spots = []
    for lo, hi in ((x0, x1), (y0, y1)):
        count = max(1, (hi - lo + space) // (size + space))
        span = count * size + (count - 1) * space
        if span > hi - lo:
            raise ValueError(f"{where}: no room for a contact in {hi - lo} nm")
        start = lo + ((hi - lo - span) // 2) // 5 * 5
        spots.append([start + i * (size + space) for i in range(count)])
    return [db.Box(x, y, x + size, y + size) for x in spots[0] for y in spots[1]]


# ----------------------------------------------------------------------------
# Row canvas
# ----------------------------------------------------------------------------
class Row:
    def __init__(self, name):
        self.name = name
        self.shapes = defaultdict(db.Region)
        self.pins = []
        self.tracks = {"top": [], "bottom": []}
        self.track_boxes = []
        self.ring = None

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        boxes = cut_array(x0, y0, x1, y1, size, space, f"{self.name} {layer}")
        for box in boxes:
            self.shapes[layer].insert(box)
        return (boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)

    def pin(self, net, side, x, y):
        self.pins.append((net, side, x, y))

    def bbox(self):
        total = db.Box()
        for region in self.shapes.values():
            total += region.bbox()
        return total


# ----------------------------------------------------------------------------
# MOS segment
# ----------------------------------------------------------------------------
# Devices are drawn from their own shapes, since the kit's KLayout PCells
# need gdsfactory.
def source_drain(row, xc, w, net, side):
    licons = row.cuts("licon", xc - CUT // 2, DIFF_ENC, xc + CUT // 2, w - DIFF_ENC, CUT, LICON_SP)
    row.box("li", xc - CUT // 2, licons[1] - LI_ENC - 20, xc + CUT // 2, licons[3] + LI_ENC + 20)
    mcons = row.cuts("mcon", xc - CUT // 2, licons[1], xc + CUT // 2, licons[3], CUT, MCON_SP)
    row.box("met1", xc - STUB // 2, min(0, mcons[1] - M1_ENC), xc + STUB // 2, max(w, mcons[3] + M1_ENC))
    row.pin(net, side, xc, w if side == "top" else 0)


def gate_contact_y(w, side):
    if side == "top":
        return w + GATE_OFF, w + GATE_OFF + CUT
    return -GATE_OFF - CUT, -GATE_OFF


def mos_segment(row, x0, kind, w, l, fingers, regions, sides):
    """fingers: (gate net, contact side); regions: nets left to right."""
    count = len(fingers)
    assert len(regions) == count + 1
    x1 = x0 + (count + 1) * SD + count * l
    row.box("diff", x0, 0, x1, w)
    row.box("nsdm" if kind == "n" else "psdm", x0 - IMP_ENC, -IMP_ENC, x1 + IMP_ENC, w + IMP_ENC)

    for index, net in enumerate(regions):
        source_drain(row, x0 + index * (SD + l) + SD // 2, w, net, sides[net])

    # gate fingers
    for index, (net, side) in enumerate(fingers):
        xg = x0 + SD + index * (SD + l)
        y0, y1 = -ENDCAP, w + ENDCAP
        cy0, cy1 = gate_contact_y(w, side)
        if side == "top":
            y1 = cy1 + POLY_ENC
        else:
            y0 = cy0 - POLY_ENC
        row.box("poly", xg, y0, xg + l, y1)
        row.cuts("licon", xg + 50, cy0, xg + l - 50, cy1, CUT, LICON_SP)

    # gate straps, one per run of fingers on one net
    for side in ("top", "bottom"):
        cy0, cy1 = gate_contact_y(w, side)
        contacted = [(i, net) for i, (net, s) in enumerate(fingers) if s == side]
        if not contacted:
            continue
        runs = []
        for index, net in contacted:
            if runs and runs[-1][0] == net:
                runs[-1][1].append(index)
            else:
                runs.append((net, [index]))
        for net, members in runs:
            xa = x0 + SD + members[0] * (SD + l) + 50 - LI_ENC
            xb = x0 + SD + members[-1] * (SD + l) + l - 50 + LI_ENC
            row.box("li", xa, cy0 - LI_ENC, xb, cy1 + LI_ENC)
            for index in members:
                xc = x0 + SD + index * (SD + l) + l // 2
                row.box("mcon", xc - CUT // 2, cy0, xc + CUT // 2, cy1)
                row.box("met1", xc - STUB // 2, cy0 - M1_ENC, xc + STUB // 2, cy1 + M1_ENC)
                row.pin(net, side, xc, cy1 + M1_ENC if side == "bottom" else cy0 - M1_ENC)
        first, last = contacted[0][0], contacted[-1][0]
        row.box("npc", x0 + SD + first * (SD + l) + 50 - NPC_ENC, cy0 - NPC_ENC,
                x0 + SD + last * (SD + l) + l - 50 + NPC_ENC, cy1 + NPC_ENC)
    return x1


def regions_for(devices):
    """Nets of the diffusion regions under a run of fingers that share diffusion."""
    for start in ("source", "drain"):
        drain, _, source = TERMINALS[devices[0]]
        nets = [source if start == "source" else drain]
        for device in devices:
            drain, _, source = TERMINALS[device]
            if nets[-1] == source:
                nets.append(drain)
            elif nets[-1] == drain:
                nets.append(source)
            else:
                break
        else:
            return nets
    raise ValueError(f"fingers {devices} cannot share one diffusion")


def per_finger(device):
    w, l, nf = MOS[device]
    wf = nm(w / nf)
    if abs(wf * nf - nm(w)) > 0.01 * nm(w) or wf % 5:
        raise ValueError(f"{device}: w/nf = {w / nf} um is off the 5 nm grid")
    if nm(l) < CUT + 100:
        raise ValueError(f"{device}: l too short for a contact on the gate")
    return wf, nm(l), nf


# ----------------------------------------------------------------------------
# PMOS pair: A B B A segments, each device in an n-well of its own
# ----------------------------------------------------------------------------
def pmos_pair(name, a, b, tracks):
    if MOS[a] != MOS[b]:
        raise ValueError(f"{a} and {b} must be equal for the common centroid")
    wf, l, nf = per_finger(a)
    if nf % 2:
        raise ValueError(f"{a}/{b}: nf must be even to split into two segments each")
    half = nf // 2
    row = Row(name)
    gate = TERMINALS[a][1]
    sides = {TERMINALS[a][0]: "top" if TERMINALS[a][0] == gate else "bottom",
             TERMINALS[b][0]: "top" if TERMINALS[b][0] == gate else "bottom",
             TERMINALS[a][2]: "bottom", "vb": "bottom", gate: "top"}

    order = [("dummy", False), (a, False), (b, False), (b, True), (a, True), ("dummy", False)]
    extents = []
    x = 0
    for device, flip in order:
        if device == "dummy":
            fingers = [("vb", "bottom")] * DUMMIES
            regions = ["vb"] * (DUMMIES + 1)
        else:
            fingers = [(gate, "top")] * half
            regions = regions_for([device] * half)
            if flip:
                regions.reverse()
        x1 = mos_segment(row, x, "p", wf, l, fingers, regions, sides)
        extents.append((x, x1))
        x = x1 + SEG_GAP

    # wells: A in a U round B's island
    left, right = extents[0][0] - WELL_ENC, extents[-1][1] + WELL_ENC
    spine_top = -WELL_ENC - WELL_SP
    spine_bottom = spine_top - WELL_MIN
    tap_a = (spine_top - WELL_MIN // 2 - TAP_H // 2, spine_top - WELL_MIN // 2 + TAP_H // 2)
    tap_b = (wf + GATE_OFF + CUT + POLY_ENC + 200, wf + GATE_OFF + CUT + POLY_ENC + 200 + TAP_H)
    island = (extents[2][0] - WELL_ENC, extents[3][1] + WELL_ENC)
    row.box("nwell", left, spine_bottom, extents[1][1] + WELL_ENC, wf + WELL_ENC)
    row.box("nwell", extents[4][0] - WELL_ENC, spine_bottom, right, wf + WELL_ENC)
    row.box("nwell", left, spine_bottom, right, spine_top)
    row.box("nwell", island[0], -WELL_ENC, island[1], tap_b[1] + WELL_ENC)

    # well taps, each strapped in li to a jog of its own at both ends
    #        tap    diffusion span                     jog reach          net
    wells = [(tap_a, (extents[0][0], extents[-1][1]), 600,               "vb"),
             (tap_b, (extents[2][0], extents[3][1]),  600 + STUB + 600,  "vb")]
    for (y0, y1), (x0, x1), reach, net in wells:
        row.box("tap", x0, y0, x1, y1)
        row.box("nsdm", x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
        row.cuts("licon", x0 + TAP_ENC, y0 + DIFF_ENC, x1 - TAP_ENC, y1 - DIFF_ENC, CUT, LICON_SP)
        jogs = (left - reach - STUB // 2, right + reach + STUB // 2)
        row.box("li", jogs[0] - STUB // 2, y0, jogs[1] + STUB // 2, y1)
        yc = (y0 + y1) // 2
        for xc in jogs:
            row.box("mcon", xc - CUT // 2, yc - CUT // 2, xc + CUT // 2, yc + CUT // 2)
            row.pin(net, "bottom", xc, yc + CUT // 2 + M1_ENC)
    row.tracks = tracks
    return row


# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------
def nmos_row(name, segments, sides, tracks):
    row = Row(name)
    dummy = [("vss", sides["vss"])]
    x = 0
    for devices in segments:
        wf, l, _ = per_finger(devices[0])
        regions = regions_for(devices)
        fingers = [(TERMINALS[d][1], sides["gate:" + d]) for d in devices]
        # A dummy at a drain end sits on an island of its own, because one that
        # shared a drain would not be shorted and LVS would keep it.
        start = x
        if regions[0] == "vss":
            fingers, regions = dummy + fingers, ["vss"] + regions
        else:
            x = mos_segment(row, x, "n", wf, l, dummy, ["vss", "vss"], sides) + ISLAND_GAP
        if regions[-1] == "vss":
            fingers, regions = fingers + dummy, regions + ["vss"]
            x = mos_segment(row, x, "n", wf, l, fingers, regions, sides)
        else:
            x = mos_segment(row, x, "n", wf, l, fingers, regions, sides) + ISLAND_GAP
            x = mos_segment(row, x, "n", wf, l, dummy, ["vss", "vss"], sides)
        # one implant over islands and segment
        row.box("nsdm", start - IMP_ENC, -IMP_ENC, x + IMP_ENC, wf + IMP_ENC)
        x += NSEG_GAP
    row.tracks = tracks
    return row


def abba(a, b):
    """Finger pairs in the order A B B A A B B A, sources at both ends."""
    nf = MOS[a][2]
    if MOS[b] != MOS[a] or nf % 4:
        raise ValueError(f"{a}/{b}: equal sizes and nf a multiple of 4 are needed for A B B A pairs")
    pairs = [a if ((i + 1) // 2) % 2 == 0 else b for i in range(nf)]
    return [device for device in pairs for _ in range(2)]


# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
def strip(row, xc, length, bottom_net, top_net, routed):
    half = STRIP_W // 2
    row.box("poly", xc - half, -HEAD, xc + half, length + HEAD)
    row.box("polyres", xc - half, 0, xc + half, length)
    row.box("psdm", xc - half - 110, -HEAD - 110, xc + half + 110, length + HEAD + 110)
    row.box("npc", xc - half - 95, -HEAD - 95, xc + half + 95, length + HEAD + 95)
    for edge, sign, net in ((0, -1, bottom_net), (length, 1, top_net)):
        y0, y1 = sorted((edge, edge + sign * HEAD_CUT))
        row.box("licon", xc - HEAD_LICON_W // 2, y0, xc + HEAD_LICON_W // 2, y1)
        row.box("li", xc - half, y0 - LI_ENC, xc + half, y1 + LI_ENC)
        mcons = row.cuts("mcon", xc - CUT // 2, y0, xc + CUT // 2, y1, CUT, MCON_SP)
        row.box("met1", xc - HEAD_M1_W // 2, mcons[1] - M1_ENC, xc + HEAD_M1_W // 2, mcons[3] + M1_ENC)
        if net in routed:
            if sign > 0:
                row.pin(net, "top", xc, mcons[3] + M1_ENC)
            else:
                row.pin(net, "bottom", xc, mcons[1] - M1_ENC)


def resistor_row(name, groups, routed, tracks):
    """groups: strip names in series order; a shorted dummy goes at each side."""
    row = Row(name)
    x = 0
    for group in groups:
        length = nm(STRIPS[group[0]])
        if any(nm(STRIPS[s]) != length for s in group):
            raise ValueError(f"strips {group} must have one length to share dummies")
        names = ["dummy"] + group + ["dummy"]
        centres = [x + i * STRIP_PITCH for i in range(len(names))]
        heads = {}
        for index, (strip_name, xc) in enumerate(zip(names, centres)):
            if strip_name == "dummy":
                ends = ("vss", "vss")
            else:
                first, second = ENDS[strip_name]
                # series strips turn at alternate ends
                ends = (first, second) if index % 2 else (second, first)
            strip(row, xc, length, ends[0], ends[1], routed)
            heads[xc] = ends
        # series joints between neighbouring heads
        for xa, xb in zip(centres, centres[1:]):
            for end, edge in ((0, -HEAD_CUT), (1, length)):
                net = heads[xa][end]
                if net == heads[xb][end] and net not in routed:
                    y0, y1 = sorted((edge, edge + HEAD_CUT))
                    row.box("met1", xa, y0 + 30, xb, y1 - 30)
        half = STRIP_W // 2
        row.box("rpm", centres[0] - half - 460, -HEAD - 200, centres[-1] + half + 460, length + HEAD + 200)
        x = centres[-1] + GROUP_GAP
    row.tracks = tracks
    return row


# ----------------------------------------------------------------------------
# Tracks, straps and rings
# ----------------------------------------------------------------------------
def finish_row(row):
    content = row.bbox()
    x0, x1 = content.left, content.right
    edges = {"top": content.top + TRACK_SP, "bottom": content.bottom - TRACK_SP}
    places = {}
    for side in ("top", "bottom"):
        y = edges[side]
        for net in row.tracks[side]:
            width = WIDE if net in MAIN_NETS else NARROW
            y0, y1 = (y, y + width) if side == "top" else (y - width, y)
            places[(net, side)] = (y0, y1)
            row.track_boxes.append((net, [x0, y0, x1, y1]))
            y = y1 + TRACK_SP if side == "top" else y0 - TRACK_SP

    # stubs from contacts to their tracks
    for net, side, xc, y in row.pins:
        if (net, side) not in places:
            raise ValueError(f"{row.name}: no {side} track for {net}")
        y0, y1 = places[(net, side)]
        row.box("met1", xc - STUB // 2, y, xc + STUB // 2, y1 if side == "top" else y0)
        row.cuts("via", xc - STUB // 2 + VIA_ENC, y0 + VIA_ENC, xc + STUB // 2 - VIA_ENC, y1 - VIA_ENC,
                 VIA, VIA_SP)

    # p-tap ring on vss
    inner = content.enlarged(RING_GAP, RING_GAP)
    for _, (a, b, c, d) in row.track_boxes:
        inner += db.Box(a, b, c, d).enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_W, RING_W)
    bands = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for box in bands:
        for layer in ("tap", "li", "met1"):
            row.box(layer, box.left, box.bottom, box.right, box.top)
    for index, box in enumerate(bands):
        along = TAP_ENC if index < 2 else TAP_ENC + 100
        if index < 2:
            area = (box.left + along, box.bottom + TAP_ENC, box.right - along, box.top - TAP_ENC)
        else:
            area = (box.left + TAP_ENC, box.bottom + along, box.right - TAP_ENC, box.top - along)
        row.cuts("licon", *area, CUT, LICON_SP)
        row.cuts("mcon", *area, CUT, MCON_SP)
    row.box("psdm", outer.left - IMP_ENC, outer.bottom - IMP_ENC, outer.right + IMP_ENC, inner.bottom + IMP_ENC)
    row.box("psdm", outer.left - IMP_ENC, inner.top - IMP_ENC, outer.right + IMP_ENC, outer.top + IMP_ENC)
    row.box("psdm", outer.left - IMP_ENC, inner.bottom, inner.left + IMP_ENC, inner.top)
    row.box("psdm", inner.right - IMP_ENC, inner.bottom, outer.right + IMP_ENC, inner.top)
    row.ring = (outer, inner)

    # tracks run out over the left side of the ring
    for _, box in row.track_boxes:
        box[0] = outer.left
        row.box("met2", *box)

    # ring to its vss track, where the track crosses the left side
    for net, box in row.track_boxes:
        if net == "vss":
            row.cuts("via", outer.left + VIA_ENC, box[1] + VIA_ENC, inner.left - VIA_ENC, box[3] - VIA_ENC,
                     VIA, VIA_SP)
    return row


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def trunk(cell, index, net, x0, x1, boxes):
    """Vertical met3 strap over the rows, with via2 down to each of its tracks."""
    cell.shapes(index["met3"]).insert(db.Box(x0, min(b.bottom for b in boxes), x1, max(b.top for b in boxes)))
    for box in boxes:
        cell.shapes(index["met2"]).insert(db.Box(min(x0, box.left), box.bottom, max(x1, box.right), box.top))
        for cut in cut_array(x0 + VIA2_ENC, box.bottom + VIA2_ENC, x1 - VIA2_ENC, box.top - VIA2_ENC,
                             VIA2, VIA2_SP, net):
            cell.shapes(index["via2"]).insert(cut)
    return db.Box(x0, min(b.bottom for b in boxes), x1, max(b.top for b in boxes))


def build():
    rows = {}

    rows["resistors"] = resistor_row(
        "resistors", [["r0"], ["rb1", "rb2", "rb3", "rb4"]],
        {"iin", "g0", "vdd", "vb", "vss"},
        {"top": ["g0", "vss"], "bottom": ["iin", "vdd", "vb", "vss"]})

    rows["m2_m3_m8"] = nmos_row(
        "m2_m3_m8", [["m2"] * MOS["m2"][2], ["m3"] * MOS["m3"][2], ["m8"] * MOS["m8"][2]],
        {"n2": "top", "out": "top", "vb": "top", "vss": "bottom",
         "gate:m2": "top", "gate:m3": "top", "gate:m8": "top"},
        {"top": ["n2", "out", "vb", "iin"], "bottom": ["vss"]})

    rows["m0_m1"] = nmos_row(
        "m0_m1", [abba("m0", "m1")],
        {"iin": "top", "n3": "bottom", "vss": "bottom", "g0": "top",
         "gate:m0": "top", "gate:m1": "bottom"},
        {"top": ["iin", "g0"], "bottom": ["vss", "n3", "iin"]})

    rows["m4_m5"] = pmos_pair(
        "m4_m5", "m4", "m5",
        {"top": ["vbib"], "bottom": ["vdd", "iin", "n2", "vb", "vss"]})

    rows["m6_m7"] = pmos_pair(
        "m6_m7", "m6", "m7",
        {"top": ["n3"], "bottom": ["vdd", "out", "vb", "vss"]})

    for row in rows.values():
        finish_row(row)
    size = {name: row.ring[0] for name, row in rows.items()}

    # NMOS rows on the left, resistors beside them, the PMOS rows above a
    # wider gap so that their collector rings stand clear of the NMOS
    place = {"m2_m3_m8": (0, 0),
             "m0_m1": (0, size["m2_m3_m8"].height() + ROW_GAP)}
    riser_gap = 2 * TRUNK_NARROW + 3 * TRUNK_SP
    place["resistors"] = (max(size["m0_m1"].width(), size["m2_m3_m8"].width()) + riser_gap, 0)
    nmos_top = max(place[n][1] + size[n].height() for n in ("m0_m1", "resistors"))
    place["m4_m5"] = (0, nmos_top + PNP_GAP)
    place["m6_m7"] = (0, place["m4_m5"][1] + size["m4_m5"].height() + ROW_GAP)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lr_mirror")
    index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
    tracks = defaultdict(list)
    for name, row in rows.items():
        outer = row.ring[0]
        shift = db.Trans(place[name][0] - outer.left, place[name][1] - outer.bottom)
        for layer, region in row.shapes.items():
            top.shapes(index[layer]).insert(region.merged().transformed(shift))
        for net, box in row.track_boxes:
            tracks[(name, net)].append(shift * db.Box(*box))

    # main trunks over the left end of the transistor rows
    straps = {}
    x = RING_W + RING_GAP
    for net in ["vss", "vdd", "iin", "n3", "out", "vb", "n2", "vbib"]:
        width = TRUNK_WIDE if net in MAIN_NETS else TRUNK_NARROW
        boxes = [box for name in ("m2_m3_m8", "m0_m1", "m4_m5", "m6_m7") for box in tracks[(name, net)]]
        straps[net] = trunk(top, index, net, x, x + width, boxes)
        x += width + TRUNK_SP

    # resistor risers: vdd, vb and vss up to the M6/M7 tracks, which span
    # the cell; iin and g0 across to the M0/M1 tracks through the gap
    x = place["resistors"][0] + RING_W + RING_GAP
    for net in ("vdd", "vb", "vss"):
        trunk(top, index, net, x, x + TRUNK_NARROW, tracks[("resistors", net)] + tracks[("m6_m7", net)])
        x += TRUNK_NARROW + TRUNK_SP
    x = place["resistors"][0] - riser_gap + TRUNK_SP
    for net in ("iin", "g0"):
        boxes = tracks[("resistors", net)] + tracks[("m0_m1", net)][:1]
        riser = trunk(top, index, net, x, x + TRUNK_NARROW, boxes)
        straps.setdefault(net, riser)
        x += TRUNK_NARROW + TRUNK_SP

    for net in PORTS + PROBES:
        box = straps[net]
        top.shapes(index["met3lbl"]).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    return layout, top


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
def png_with_note(path, note):
    """Adds a tEXt chunk naming the generator after the PNG header."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + note.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(0.04 * box.width(), 0.08 * box.height()))
    view.save_image(png, 1000, 520)
    png_with_note(png, "generated by layout/lr_mirror.py")


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", "lr_mirror.gds")
    png = os.path.join(root, "doc", "lr_mirror_layout.png")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout, top = build()
    layout.write(gds)
    box = top.dbbox()
    print(f"lr_mirror: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if "--no-picture" not in sys.argv:
        picture(gds, png)


if __name__ == "__main__":
    main()
