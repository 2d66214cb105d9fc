# ----------------------------------------------------------------------------
# shapes.py    shapes that the drawn cells share (sky130A, nm on a 1 nm grid)
# ----------------------------------------------------------------------------
# A MOS finger row with its contacts, a tap bar and a tap ring, a
# res_high_po strip with its heads, a MIM unit, a via stack, a pin and a
# boundary. Each cell script places these itself; nothing here places,
# routes or allocates. The devices are drawn from their own rectangles,
# since the kit's KLayout PCells need gdsfactory.
import os
import struct
import zlib
from collections import defaultdict

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (libs.tech/klayout/tech of the kit)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "rpm":      (86, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "boundary": (235, 4),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# Rules (the kit's periphery rules, nm)
# ----------------------------------------------------------------------------
SD        = 290     # diffusion between gates and past the end gates
ENDCAP    = 130     # poly past the diffusion
CUT       = 170     # licon and mcon
LICON_SP  = 170
MCON_SP   = 190
DIFF_ENC  = 60
GATE_OFF  = 300     # gate licon from the diffusion edge
POLY_ENC  = 80
LI_ENC    = 80
M1_ENC    = 60
STUB      = 400     # met1 over a source or drain, and over a gate contact
NPC_ENC   = 100
IMP_ENC   = 125
WELL_ENC  = 180     # n-well past p diffusion
TAP_ENC   = 120
# via stack: cut, space, enclosure below, enclosure above
VIAS = {
    ("met1", "met2"): ("via",  150, 170, 85, 85),
    ("met2", "met3"): ("via2", 200, 200, 85, 85),
    ("met3", "met4"): ("via3", 200, 200, 90, 90),
}
METALS = ["met1", "met2", "met3", "met4"]
# res_high_po heads as the kit's generator draws them
HEAD      = 2080
HEAD_CUT  = 2000
HEAD_LICON = 190
HEAD_M1   = 250
# MIM
CAPM_M3   = 140     # met3 past capm
CAPM_VIA3 = 200     # capm past via3 (rule 0.14)


def nm(value_um):
    return int(round(value_um * 1000))


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------
class Canvas:
    """One cell's shapes, merged per layer when written."""

    def __init__(self, name):
        self.name = name
        self.shapes = defaultdict(db.Region)
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit, centred in the box; returns their extent."""
        spots = []
        for lo, hi in ((min(x0, x1), max(x0, x1)), (min(y0, y1), max(y0, y1))):
            count = max(1, (hi - lo + space) // (size + space))
            span = count * size + (count - 1) * space
            if span > hi - lo:
                raise ValueError(f"{self.name}: no room for {layer} in {hi - lo} nm")
            start = lo + ((hi - lo - span) // 2) // 5 * 5
            spots.append([start + i * (size + space) for i in range(count)])
        for x in spots[0]:
            for y in spots[1]:
                self.shapes[layer].insert(db.Box(x, y, x + size, y + size))
        return db.Box(spots[0][0], spots[1][0], spots[0][-1] + size, spots[1][-1] + size)

    def bbox(self):
        total = db.Box()
        for layer, region in self.shapes.items():
            if layer != "boundary":
                total += region.bbox()
        return total

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS.get(layer) or PIN[layer[:-4]])).insert(region.merged())
        for layer, net, x, y in self.texts:
            cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(net, db.Trans(x, y)))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        layout.write(path)
        return cell.dbbox()


# ----------------------------------------------------------------------------
# MOS finger row
# ----------------------------------------------------------------------------
def mos(c, x0, y0, kind, wf, l, gates, regions, stub=STUB):
    """One diffusion of len(gates) fingers, wf wide and l long, from (x0, y0).

    gates: (net, side) for each finger, side "top" or "bottom" for its poly
    contact. regions: the net of each source or drain, left to right.
    Every region gets licon, li, mcon and a met1 stub over the diffusion
    (stub nm wide, 0.4 um by default, narrower where short gates leave less
    room); a run of neighbouring gates on one net and side shares a poly bar.
    Returns the regions' centres, the gate contacts' met1 boxes and the
    diffusion box.
    """
    assert len(regions) == len(gates) + 1
    x1 = x0 + (len(gates) + 1) * SD + len(gates) * l
    diff = c.box("diff", x0, y0, x1, y0 + wf)
    c.box("nsdm" if kind == "n" else "psdm", x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y0 + wf + IMP_ENC)

    centres = []
    for index, net in enumerate(regions):
        xc = x0 + index * (SD + l) + SD // 2
        lic = c.cuts("licon", xc - CUT // 2, y0 + DIFF_ENC, xc + CUT // 2, y0 + wf - DIFF_ENC, CUT, LICON_SP)
        c.box("li", xc - CUT // 2, lic.bottom - LI_ENC, xc + CUT // 2, lic.top + LI_ENC)
        mc = c.cuts("mcon", xc - CUT // 2, lic.bottom, xc + CUT // 2, lic.top, CUT, MCON_SP)
        half = min(stub, SD + l - 140) // 2
        c.box("met1", xc - half, min(y0, mc.bottom - M1_ENC), xc + half, max(y0 + wf, mc.top + M1_ENC))
        centres.append((net, xc))

    # Gates: each run of neighbouring fingers on one net and side is joined
    # by a poly bar outside the diffusion, at least 0.33 um wide so that a
    # licon fits on it whatever l is, with li, mcon and met1 along it.
    contacts = []
    for side in ("top", "bottom"):
        cy0 = y0 + wf + GATE_OFF if side == "top" else y0 - GATE_OFF - CUT
        cy1 = cy0 + CUT
        runs = []
        for i, (net, s) in enumerate(gates):
            if s != side:
                continue
            if runs and runs[-1][0] == net and runs[-1][1][-1] == i - 1:
                runs[-1][1].append(i)
            else:
                runs.append((net, [i]))
        for net, run in runs:
            for i in run:
                xg = x0 + SD + i * (SD + l)
                lo, hi = (y0 - ENDCAP, cy0) if side == "top" else (cy1, y0 + wf + ENDCAP)
                c.box("poly", xg, lo, xg + l, hi)
            xa = x0 + SD + run[0] * (SD + l)
            xb = x0 + SD + run[-1] * (SD + l) + l
            grow = max(0, (CUT + 2 * POLY_ENC - (xb - xa) + 1) // 2)
            xa, xb = xa - grow, xb + grow
            c.box("poly", xa, cy0 - POLY_ENC, xb, cy1 + POLY_ENC)
            c.box("npc", xa - NPC_ENC + POLY_ENC, cy0 - NPC_ENC, xb + NPC_ENC - POLY_ENC, cy1 + NPC_ENC)
            lic = c.cuts("licon", xa + POLY_ENC, cy0, xb - POLY_ENC, cy1, CUT, LICON_SP)
            c.box("li", lic.left - LI_ENC, cy0, lic.right + LI_ENC, cy1)
            mc = c.cuts("mcon", lic.left, cy0, lic.right, cy1, CUT, MCON_SP)
            contacts.append((net, c.box("met1", min(mc.left - M1_ENC, (mc.left + mc.right - STUB) // 2),
                                        cy0 - M1_ENC, max(mc.right + M1_ENC, (mc.left + mc.right + STUB) // 2),
                                        cy1 + M1_ENC)))
    return {"regions": centres, "gates": contacts, "diff": diff}


def mos_width(fingers, l):
    """Length of a finger row's diffusion."""
    return (fingers + 1) * SD + fingers * l


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
def tap(c, x0, y0, x1, y1, kind):
    """A tap bar with licon, li, mcon and met1 over it; kind "p" for a ptap on
    the substrate, "n" for an ntap (the caller draws its n-well)."""
    c.box("tap", x0, y0, x1, y1)
    c.box("psdm" if kind == "p" else "nsdm", x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    c.box("li", x0, y0, x1, y1)
    c.box("met1", x0, y0, x1, y1)
    along_x = TAP_ENC if x1 - x0 >= y1 - y0 else DIFF_ENC
    along_y = DIFF_ENC if x1 - x0 >= y1 - y0 else TAP_ENC
    c.cuts("licon", x0 + along_x, y0 + along_y, x1 - along_x, y1 - along_y, CUT, LICON_SP)
    c.cuts("mcon", x0 + along_x, y0 + along_y, x1 - along_x, y1 - along_y, CUT, MCON_SP)


def tap_ring(c, inner, width, kind):
    """A closed ring of tap bars round the box inner; returns the outer box."""
    outer = inner.enlarged(width, width)
    tap(c, outer.left, outer.bottom, outer.right, inner.bottom, kind)
    tap(c, outer.left, inner.top, outer.right, outer.top, kind)
    tap(c, outer.left, inner.bottom + 100, inner.left, inner.top - 100, kind)
    tap(c, inner.right, inner.bottom + 100, outer.right, inner.top - 100, kind)
    for box in ((outer.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, outer.right, inner.top)):
        c.box("tap", *box)
        c.box("li", *box)
        c.box("met1", *box)
    return outer


# ----------------------------------------------------------------------------
# res_high_po strip
# ----------------------------------------------------------------------------
def strip(c, xc, y0, length, width=350):
    """A res_high_po body from y0 to y0 + length, centred on xc, with the
    kit's heads; returns the met1 boxes of the bottom and top heads. The
    caller draws rpm over its strips with resistor_marker."""
    half = width // 2
    c.box("poly", xc - half, y0 - HEAD, xc + half, y0 + length + HEAD)
    c.box("polyres", xc - half, y0, xc + half, y0 + length)
    c.box("psdm", xc - half - 110, y0 - HEAD - 110, xc + half + 110, y0 + length + HEAD + 110)
    c.box("npc", xc - half - 95, y0 - HEAD - 95, xc + half + 95, y0 + length + HEAD + 95)
    slots = max(1, (width - 2 * POLY_ENC + LICON_SP) // (HEAD_LICON + LICON_SP))
    span = slots * HEAD_LICON + (slots - 1) * LICON_SP
    heads = []
    for edge, sign in ((y0, -1), (y0 + length, 1)):
        ya, yb = sorted((edge, edge + sign * HEAD_CUT))
        for k in range(slots):
            xa = xc - span // 2 + k * (HEAD_LICON + LICON_SP)
            c.box("licon", xa, ya, xa + HEAD_LICON, yb)
        c.box("li", xc - max(half, span // 2 + LI_ENC), ya - LI_ENC, xc + max(half, span // 2 + LI_ENC), yb + LI_ENC)
        m1 = max(HEAD_M1 // 2, span // 2 + 30)
        mx0 = xc - span // 2 + (span - CUT) // 2 if slots == 1 else xc - span // 2
        mc = c.cuts("mcon", mx0, ya, (mx0 + CUT) if slots == 1 else xc + span // 2, yb, CUT, MCON_SP)
        heads.append(c.box("met1", xc - m1, mc.bottom - M1_ENC, xc + m1, mc.top + M1_ENC))
    return heads


def resistor_marker(c, x0, y0, x1, y1):
    """rpm over a group of strips' bodies and heads."""
    c.box("rpm", x0 - 460, y0 - HEAD - 200, x1 + 460, y1 + HEAD + 200)


# ----------------------------------------------------------------------------
# MIM unit
# ----------------------------------------------------------------------------
def mim(c, x0, y0, size):
    """A cap_mim_m3_1 of size x size from (x0, y0): met3 bottom plate,
    capm, and via3 over the capm up to a met4 top plate of the same size.
    Returns the met3 and met4 plates."""
    bottom = c.box("met3", x0 - CAPM_M3, y0 - CAPM_M3, x0 + size + CAPM_M3, y0 + size + CAPM_M3)
    c.box("capm", x0, y0, x0 + size, y0 + size)
    c.cuts("via3", x0 + CAPM_VIA3, y0 + CAPM_VIA3, x0 + size - CAPM_VIA3, y0 + size - CAPM_VIA3, 200, 200)
    top = c.box("met4", x0, y0, x0 + size, y0 + size)
    return bottom, top


# ----------------------------------------------------------------------------
# Via stack, pins and boundary
# ----------------------------------------------------------------------------
def via_stack(c, x0, y0, x1, y1, low, high):
    """Cuts of every via level from metal low up to metal high in the box,
    with the metals between; the box is drawn on low and high too."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        c.box(metal, x0, y0, x1, y1)
    for below, above in zip(levels, levels[1:]):
        layer, size, space, enc, _ = VIAS[(below, above)]
        c.cuts(layer, x0 + enc, y0 + enc, x1 - enc, y1 - enc, size, space)


def pin(c, net, layer, x0, y0, x1, y1):
    """A port: metal, its pin shape and the label, all in the top cell."""
    box = c.box(layer, x0, y0, x1, y1)
    c.box(layer + ".pin", x0, y0, x1, y1)
    c.texts.append((layer, net, box.center().x, box.center().y))
    return box


def boundary(c, margin):
    """The cell's boundary, margin past everything drawn; returns it."""
    box = c.bbox().enlarged(margin, margin)
    c.box("boundary", box.left, box.bottom, box.right, box.top)
    return box


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
def picture(gds, png, generator, width=1000, height=520):
    """A PNG of the layout in the kit's colours, naming its generator."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(0.04 * box.width(), 0.08 * box.height()))
    view.save_image(png, width, height)
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + f"generated by {generator}".encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(png, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])
