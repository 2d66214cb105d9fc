# ----------------------------------------------------------------------------
# lr_mirror.py    floorplan of the bulk-driven PMOS mirror
# ----------------------------------------------------------------------------
import os

import klayout.db as db

from shapes import (SD, Canvas, boundary, mos, mos_width, picture, pin, resistor_marker, strip, tap,
                    tap_ring, via_stack)

# ----------------------------------------------------------------------------
# Sizes (nm), as in spice/lr_mirror.spice
# ----------------------------------------------------------------------------
#          finger w   l
M01      = (12500,   5000)      # M0, M1: 8 fingers each
M8       = (2600,    5000)      # one finger, 2.6% of M0
M23      = (500,     8000)      # unit finger: M2 two, M3 three
M45      = (500,     2000)      # M4, M5: 2 fingers each
M67      = (10000,   1500)      # M6, M7: 40 fingers each, segments of 10
R0_L     = 1000
RB_L     = 29300

# ----------------------------------------------------------------------------
# Spacing (nm)
# ----------------------------------------------------------------------------
TRACK_SP  = 400
TRACK_OFF = 500         # first met2 track past the diffusion
GATE_OFF  = 900         # gate track past the diffusion
ISLAND    = 700         # NMOS diffusion islands, nsdm 0.38 um apart
PAIR_GAP  = 1790        # rows of a PMOS pair: two gate bars and a tap strip
TAP_W     = 600
TAP_GAP   = 500
WELL_ENC  = 180
RING_W    = 410
RING_GAP  = 800
PNP_GAP   = 4000        # NMOS ring kept clear of the PMOS collector ring
PITCH     = 1000        # res_high_po strips
RPM_SIDE  = 635         # strip centre to its rpm edge
RPM_END   = 2280        # body end to the rpm edge, past the head
PIN_H     = 1000


def drop(c, xc, y, track):
    """A 0.4 um met1 stub from y to a met2 track, with via cuts where they meet."""
    c.box("met1", xc - 200, min(y, track.bottom), xc + 200, max(y, track.top))
    c.cuts("via", xc - 115, track.bottom + 85, xc + 115, track.top - 85, 150, 170)


def tracks(c, x0, x1, y, nets, up):
    """met2 tracks from y outwards, (net, width) in order."""
    boxes = {}
    for net, width in nets:
        y0, y1 = (y, y + width) if up else (y - width, y)
        boxes[net] = c.box("met2", x0, y0, x1, y1)
        y = y1 + TRACK_SP if up else y0 - TRACK_SP
    return boxes


def bridge(c, xa, xb, diff, side):
    """met1 from xa to xb over a dummy's gate bar and the ends of its stubs."""
    if side == "top":
        c.box("met1", xa, diff.top - 300, xb, diff.top + 530)
    else:
        c.box("met1", xa, diff.bottom - 530, xb, diff.bottom + 300)


def nmos(c, x, y, size, gates, regions, low, high):
    """An NMOS diffusion, regions dropped to the tracks below, gates above."""
    dev = mos(c, x, y, "n", *size, gates, regions)
    for net, xc in dev["regions"]:
        drop(c, xc, y, low[net])
    for net, box in dev["gates"]:
        if net in high:
            drop(c, box.center().x, box.top, high[net])
    if gates == [("vss", "bottom")]:
        bridge(c, dev["diff"].left - 55, dev["diff"].right + 55, dev["diff"], "bottom")
    return dev


# ----------------------------------------------------------------------------
# PMOS pair: two rows cross-coupled in one n-well
# ----------------------------------------------------------------------------
def pmos_pair(c, x0, yc, size, upper, lower, gate, nets, track_x0):
    """Both devices of a pair in two rows of one n-well, gate bars facing a
    vb tap strip on yc. The caller orders the rows cross-coupled (A B B A
    over B A A B), so that both devices see the same neighbours and the same
    set of well-edge distances. The dummy gap keeps the rows' poly pitch.
    """
    wf, l = size
    gap = l - SD
    xd0 = x0 + TAP_W + TAP_GAP
    xa = xd0 + mos_width(1, l) + gap
    xd1 = xa + mos_width(len(upper) - 1, l) + gap
    xt = xd1 + mos_width(1, l) + TAP_GAP
    x1 = xt + TAP_W
    ylo, yhi = yc - PAIR_GAP // 2 - wf, yc + PAIR_GAP // 2 + wf

    tap(c, x0, ylo, x0 + TAP_W, yhi, "n")
    tap(c, xt, ylo, x1, yhi, "n")
    c.box("nwell", x0 - WELL_ENC, ylo - WELL_ENC, x1 + WELL_ENC, yhi + WELL_ENC)

    # The middle of a long row is over 15 um from the end taps, so a tap strip
    # runs between the rows. It has no met1, so that the gate pad can cross it.
    c.box("tap", x0, yc - 145, x1, yc + 145)
    c.box("nsdm", x0 - 125, yc - 270, x1 + 125, yc + 270)
    c.cuts("licon", x0 + TAP_W + 120, yc - 85, xt - 120, yc + 85, 170, 170)
    c.box("li", x0, yc - 145, x1, yc + 145)

    boxes = {}
    for regions, y0, side, outer in ((upper, yhi - wf, "bottom", "top"), (lower, ylo, "top", "bottom")):
        row = mos(c, xa, y0, "p", wf, l, [(gate, side)] * (len(regions) - 1), regions)
        edge = y0 + wf if outer == "top" else y0
        start = edge + TRACK_OFF if outer == "top" else edge - TRACK_OFF
        boxes[outer] = tracks(c, track_x0, x1, start, nets, outer == "top")
        for net, xc in row["regions"]:
            drop(c, xc, edge, boxes[outer][net])

        # dummies on vb, strapped to the taps beside them
        left = mos(c, xd0, y0, "p", wf, l, [("vb", outer)], ["vb", "vb"])
        right = mos(c, xd1, y0, "p", wf, l, [("vb", outer)], ["vb", "vb"])
        bridge(c, x0, left["regions"][-1][1] + 200, left["diff"], outer)
        bridge(c, right["regions"][0][1] - 200, x1, right["diff"], outer)

    # gate pad in the left dummy gap, up to met3
    gx = xa - gap // 2
    via_stack(c, gx - 300, yc - 300, gx + 300, yc + 300, "met1", "met3")
    c.box("met1", gx - 300, yc - 655, xa + SD + l // 2, yc + 655)
    return {"taps": ((x0, x0 + TAP_W), (xt, x1)), "tracks": boxes, "pad": gx, "right": x1}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def build():
    c = Canvas("lr_mirror")
    x0 = RING_W + RING_GAP

    # M2/M3 units - B A B A B - (A is M2, B is M3), each on an island
    y23 = 5000
    unit = mos_width(1, M23[1]) + ISLAND
    low23 = tracks(c, x0, x0 + 7 * unit - ISLAND, y23 - TRACK_OFF,
                   [("vss", 500), ("out", 500), ("n2", 500)], False)
    top23 = tracks(c, x0, x0 + 7 * unit - ISLAND, y23 + M23[0] + GATE_OFF, [("n2", 500)], True)
    dummy = (("vss", "bottom"), "vss")
    units = {"-": dummy, "A": (("n2", "top"), "n2"), "B": (("n2", "top"), "out")}
    for i, name in enumerate("-BABAB-"):
        gate, drain = units[name]
        nmos(c, x0 + i * unit, y23, M23, [gate], ["vss", drain], low23, top23)

    # M0/M1 pairs A B B A A B B A between vss dummies, M8 beside M0, then R0
    y01 = 12500
    x8 = x0 + mos_width(18, M01[1]) + ISLAND
    xr0 = x8 + 3 * mos_width(1, M8[1]) + 2 * ISLAND + 1000 + RPM_SIDE
    x01 = xr0 + 2 * PITCH + RPM_SIDE
    low01 = tracks(c, x0, x01, y01 - TRACK_OFF,
                   [("vss", 1000), ("iin", 1000), ("n3", 1000), ("vb", 500)], False)
    top01 = tracks(c, x0, x01, y01 + M01[0] + GATE_OFF, [("iin", 500), ("g0", 500)], True)
    pairs = "ABBAABBA"
    gates = ([("vss", "bottom")] + [("g0" if p == "A" else "iin", "top") for p in pairs for _ in "12"]
             + [("vss", "bottom")])
    regions = ["vss", "vss"] + [n for p in pairs for n in ("iin" if p == "A" else "n3", "vss")] + ["vss"]
    row = nmos(c, x0, y01, M01, gates, regions, low01, top01)
    xs = [xc for _, xc in row["regions"]]
    bridge(c, xs[0] - 200, xs[1] + 200, row["diff"], "bottom")
    bridge(c, xs[-2] - 200, xs[-1] + 200, row["diff"], "bottom")
    # The top gate bars share one npc band, because their own npc would stand
    # 0.25 um apart, under the 0.27 um spacing rule.
    c.box("npc", xs[1], row["diff"].top + 200, xs[-2], row["diff"].top + 570)

    for i, (gate, drain) in enumerate([dummy, (("iin", "top"), "vb"), dummy]):
        nmos(c, x8 + i * (mos_width(1, M8[1]) + ISLAND), y01, M8, [gate], ["vss", drain], low01, top01)

    # R0 between shorted dummy strips
    yr0 = y01 + 3000
    for k in range(3):
        xc = xr0 + k * PITCH
        bottom, top = strip(c, xc, yr0, R0_L)
        if k == 1:
            drop(c, xc, bottom.bottom + 100, low01["iin"])
            drop(c, xc, top.top - 100, top01["g0"])
        else:
            c.box("met1", xc - 125, bottom.bottom, xc + 125, top.top)
            drop(c, xc, bottom.bottom + 100, low01["vss"])
    resistor_marker(c, xr0 - 175, yr0, xr0 + 2 * PITCH + 175, yr0 + R0_L)

    n_ring = tap_ring(c, db.Box(x0 - RING_GAP, low23["n2"].bottom - RING_GAP,
                                x01 + RING_GAP, top01["g0"].top + RING_GAP), RING_W, "p")

    # ------------------------------------------------------------------------
    # PMOS region, one collector ring round the bulk resistor and both pairs
    # ------------------------------------------------------------------------
    y_base = n_ring.top + PNP_GAP + RING_W + RING_GAP
    yrb = y_base + RPM_END
    yc = yrb + RB_L // 2 + 1000       # straps under the resistor clear the pairs' tracks

    # bulk resistor: dummy, rb1 to rb4 turning at alternate ends, dummy
    xr = x0 + RPM_SIDE
    heads = [strip(c, xr + k * PITCH, yrb, RB_L) for k in range(6)]
    resistor_marker(c, xr - 175, yrb, xr + 5 * PITCH + 175, yrb + RB_L)
    for k, end in ((1, 1), (2, 0), (3, 1)):
        c.box("met1", heads[k][end].left, heads[k][end].bottom, heads[k + 1][end].right, heads[k][end].top)

    x45 = xr + 5 * PITCH + RPM_SIDE + 1000
    m45 = pmos_pair(c, x45, yc, M45, ["iin", "vdd", "n2"], ["n2", "vdd", "iin"], "vbib",
                    [("vdd", 500), ("iin", 500), ("n2", 500)], x45)
    x67 = m45["right"] + 2 * WELL_ENC + 1270
    a6, b7 = ["n3", "vdd"] * 5, ["out", "vdd"] * 5
    m67 = pmos_pair(c, x67, yc, M67, ["vdd"] + a6 + b7 + b7 + a6, ["vdd"] + b7 + a6 + a6 + b7, "n3",
                    [("vdd", 1000), ("n3", 1000), ("out", 1000)], x45)

    p_ring = tap_ring(c, db.Box(x0 - RING_GAP, y_base - RING_GAP, m67["right"] + WELL_ENC + RING_GAP,
                                yrb + RB_L + RPM_END + RING_GAP), RING_W, "p")
    for k in (0, 5):        # resistor dummies down to the ring
        c.box("met1", xr + k * PITCH - 200, p_ring.bottom + 200, xr + k * PITCH + 200, heads[k][1].top)

    # ------------------------------------------------------------------------
    # Trunks: met3, with via2 where each crosses a track of its own net
    # ------------------------------------------------------------------------
    vb_x = (m45["right"] + x67) // 2
    trunks = {
        "vss":  (0, 2000),
        "vbib": (m45["pad"] - 500, m45["pad"] + 500),
        "vdd":  (m45["pad"] + 900, m45["pad"] + 2900),
        "iin":  (m45["pad"] + 3300, m45["pad"] + 4300),
        "n2":   (m45["pad"] + 4700, m45["pad"] + 5700),
        "vb":   (vb_x - 500, vb_x + 500),
        "n3":   (m67["pad"] - 500, m67["pad"] + 500),
        "out":  (m67["pad"] + 900, m67["pad"] + 1900),
    }

    # bulk resistor ends, strapped in met2 to the vdd and vb trunks
    straps = {}
    for net, k, y in (("vdd", 1, yrb - 1800), ("vb", 4, yrb - 900)):
        xc = xr + k * PITCH
        via_stack(c, xc - 200, y, xc + 200, y + 400, "met1", "met2")
        straps[net] = c.box("met2", xc - 200, y, trunks[net][1], y + 400)

    # well ties: one strap joins the inner taps of both wells under the vb trunk
    c.box("met1", m45["taps"][1][0], yc - 300, m67["taps"][0][1], yc + 300)
    via_stack(c, vb_x - 300, yc - 300, vb_x + 300, yc + 300, "met1", "met3")

    t45, t67 = m45["tracks"], m67["tracks"]
    landings = {
        "vss":  [low23["vss"], low01["vss"]],
        "vbib": [],
        "vdd":  [straps["vdd"], t45["top"]["vdd"], t45["bottom"]["vdd"],
                 t67["top"]["vdd"], t67["bottom"]["vdd"]],
        "iin":  [low01["iin"], top01["iin"], t45["top"]["iin"], t45["bottom"]["iin"]],
        "n2":   [low23["n2"], top23["n2"], t45["top"]["n2"], t45["bottom"]["n2"]],
        "vb":   [low01["vb"], straps["vb"]],
        "n3":   [low01["n3"], t67["top"]["n3"], t67["bottom"]["n3"]],
        "out":  [low23["out"], t67["top"]["out"], t67["bottom"]["out"]],
    }
    reach = {net: [y for box in boxes for y in (box.bottom, box.top)] for net, boxes in landings.items()}
    for net in ("vbib", "vb", "n3"):
        reach[net] += [yc - 300, yc + 300]
    for net, boxes in landings.items():
        xa, xb = trunks[net]
        for box in boxes:
            via_stack(c, xa, box.bottom, xb, box.top, "met2", "met3")

    # both collector rings to the vss trunk
    for y0, y1 in ((n_ring.bottom, n_ring.bottom + RING_W), (n_ring.top - RING_W, n_ring.top),
                   (p_ring.bottom, p_ring.bottom + RING_W)):
        via_stack(c, 0, y0, 2000, y1, "met1", "met3")
        reach["vss"] += [y0, y1]

    # ------------------------------------------------------------------------
    # Pins on the bottom and top edges, probe labels on the inner nets
    # ------------------------------------------------------------------------
    for net in ("vss", "iin", "out"):
        pin(c, net, "met3", trunks[net][0], n_ring.bottom - PIN_H, trunks[net][1], n_ring.bottom)
        reach[net].append(n_ring.bottom - PIN_H)
    for net in ("vdd", "vbib"):
        pin(c, net, "met3", trunks[net][0], p_ring.top, trunks[net][1], p_ring.top + PIN_H)
        reach[net].append(p_ring.top + PIN_H)
    for net, (xa, xb) in trunks.items():
        c.box("met3", xa, min(reach[net]), xb, max(reach[net]))

    for net in ("vb", "n3", "n2"):
        c.texts.append(("met3", net, sum(trunks[net]) // 2, low01["vss"].center().y))
    c.texts.append(("met2", "g0", top01["g0"].center().x, top01["g0"].center().y))
    boundary(c, 0)
    return c


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", "lr_mirror.gds")
    box = build().write(gds)
    print(f"lr_mirror: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    picture(gds, os.path.join(root, "doc", "lr_mirror_layout.png"), "layout/lr_mirror.py")


if __name__ == "__main__":
    main()
