# ----------------------------------------------------------------------------
# lr_comparator.py    layout of the ramp comparator
# ----------------------------------------------------------------------------
import os
import sys

from shapes import Canvas, mos, tap, strip, resistor_marker, via_stack, pin, picture, SD, WELL_ENC

# ----------------------------------------------------------------------------
# Sizes (nm)
# ----------------------------------------------------------------------------
STRIP_L     = 50000     # every res_high_po strip
STRIP_PITCH = 1000
STRIPS      = 33        # dummy, xrw1 (8), xrw2 (20), dummy, xra, xrb, dummy
X0          = 35000     # left edge of the transistor column
STUB        = 230       # met1 over the pairs' sources and drains, for less coupling
XH2         = 42250     # hysteresis switch, its gate over the outb riser
COL         = 43050     # level stage and output inverters
PB          = 16900     # bottom of the band's pfets
NT          = 15500     # top of the band's nfets
EDGE        = 50800     # right edge, where the pins end
TOP         = 54000
BOTTOM      = -3500

c = Canvas("lr_comparator")


# ----------------------------------------------------------------------------
# Wiring pieces
# ----------------------------------------------------------------------------
def via(x, y):
    c.box("met1", x - 130, y - 160, x + 130, y + 160)
    c.box("met2", x - 160, y - 130, x + 160, y + 130)
    c.box("via", x - 75, y - 75, x + 75, y + 75)


def stack(x, y):
    via_stack(c, x - 200, y - 200, x + 200, y + 200, "met1", "met3")


def riser(x, y0, y1, drops=(0, 1)):
    """met3 from y0 to y1, with via2 down to met2 at the ends listed."""
    c.box("met3", x - 200, min(y0, y1) - 200, x + 200, max(y0, y1) + 200)
    for y in [(y0, y1)[i] for i in drops]:
        c.box("met2", x - 200, y - 160, x + 200, y + 160)
        c.box("via2", x - 100, y - 100, x + 100, y + 100)


def centre(box):
    return (box.left + box.right) // 2, (box.bottom + box.top) // 2


def gate(row, net, k=0):
    return [box for name, box in row["gates"] if name == net][k]


def stubs(row, net):
    return [x for name, x in row["regions"] if name == net]


def extend(row, net, y):
    """Stretch the met1 stubs of net from the diffusion to y."""
    d = row["diff"]
    for x in stubs(row, net):
        if not d.bottom <= y <= d.top:
            c.box("met1", x - 130, min(y, d.bottom + 200), x + 130, max(y, d.top - 200))


def strap(row, net, y, x0=None, x1=None):
    """A met2 strap at y joined to every stub of net; stubs reach it first."""
    xs = stubs(row, net)
    extend(row, net, y)
    for x in xs:
        via(x, y)
    c.box("met2", min(xs + [x0 or xs[0]]) - 160, y - 160, max(xs + [x1 or xs[0]]) + 160, y + 160)


def line(row, net):
    """met1 along a row's gate contacts of one net."""
    boxes = [box for name, box in row["gates"] if name == net]
    c.box("met1", min(b.left for b in boxes), boxes[0].bottom, max(b.right for b in boxes), boxes[0].top)


def tie(row, end, inner=False):
    """A dummy's gate to the stub at its own end of the row, and to the
    stub on its other side where that one is stretched past the gate."""
    ends = (0, 1) if end == "left" else (-1, -2)
    pick = min if end == "left" else max
    g = pick((box for _, box in row["gates"]), key=lambda box: box.center().x)
    d = row["diff"]
    xs = [row["regions"][i][1] for i in ends[:2 if inner else 1]]
    for x in xs:
        c.box("met1", x - 130, min(g.bottom, d.bottom), x + 130, max(g.top, d.top))
    c.box("met1", min(xs + [g.left + 130]) - 130, g.bottom, max(xs + [g.right - 130]) + 130, g.top)


def well(x0, y0, x1, y1):
    c.box("nwell", x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)


def abba(a, b, nf):
    """Finger pairs A B B A A B B A..., so that sources sit between pairs."""
    pairs = [a if ((i + 1) // 2) % 2 == 0 else b for i in range(nf)]
    return [name for name in pairs for _ in range(2)]


def pair_regions(fingers, drains, source):
    """Sources and drains of a row of finger pairs, dummies at both ends."""
    regions = [source, source]
    for i, name in enumerate(fingers):
        regions.append(drains[name] if i % 2 == 0 else source)
    return regions + [source]


def pair(y, wf, l, nf, gates, drains, source):
    """A common-centroid pfet pair of nf fingers each, A's gates contacted
    below and B's above, between dummies tied to the source at both ends."""
    fingers = abba("a", "b", nf)
    row = mos(c, X0, y, "p", wf, l,
              [(source, "top")] + [(gates["a"], "bottom") if f == "a" else (gates["b"], "top") for f in fingers]
              + [(source, "top")],
              pair_regions(fingers, drains, source), stub=STUB)
    tie(row, "left")
    tie(row, "right")
    return row


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# The divider's strips join at alternate ends. Its vdd end is at the top,
# so the well tap and the vss end come out at the top too.
heads = [strip(c, i * STRIP_PITCH, 0, STRIP_L) for i in range(STRIPS)]
resistor_marker(c, -175, 0, (STRIPS - 1) * STRIP_PITCH + 175, STRIP_L)

for i in range(1, 28):
    end = 0 if i % 2 else 1
    a, b = heads[i][end], heads[i + 1][end]
    c.box("met1", a.left, a.bottom, b.right, a.top)
a, b = heads[28][1], heads[29][1]
c.box("met1", a.left, a.bottom, b.right, a.top)

# p-tap under the strips, dummies shorted along their bodies
tap(c, -500, -3000, 32500, -2710, "p")
for i in (0, 29, 30, 31, 32):
    bottom = heads[i][0]
    c.box("met1", bottom.left, -2710, bottom.right, bottom.top)
for i in (0, 29, 32):
    c.box("met1", heads[i][0].left, heads[i][0].top, heads[i][0].right, heads[i][1].bottom)

# ----------------------------------------------------------------------------
# Preamplifier pair, n-well on the divider
# ----------------------------------------------------------------------------
p1 = pair(41500, 10000, 200, 8, {"a": "inp", "b": "inm"}, {"a": "prep", "b": "prem"}, "ptail")
d1 = p1["diff"]
line(p1, "inp")
line(p1, "inm")
tap(c, d1.left, 52400, d1.right, 52690, "n")
well(d1.left, d1.bottom, d1.right, 52690)

strap(p1, "prep", 51160, x0=heads[30][1].left)
strap(p1, "prem", 50300, x0=heads[31][1].left, x1=XH2 + SD // 2)
strap(p1, "ptail", 41860, x1=39000)
via(30000, 51160)
via(31000, 50300)

# well strap from the divider to the pair's n-tap
c.box("met1", heads[8][1].left, heads[8][1].top, heads[9][1].right, 52720)
c.box("met2", 8340, 52400, d1.right, 52720)
for x in [8500] + list(range(d1.left + 500, d1.right, 1000)):
    via(x, 52560)

# ----------------------------------------------------------------------------
# Second-stage pair, n-well on the tail
# ----------------------------------------------------------------------------
p3 = pair(36800, 3000, 150, 4, {"a": "prem", "b": "prep"}, {"a": "drain1", "b": "drain2"}, "tail")
d3 = p3["diff"]
line(p3, "prem")
# an n-tap on each side, so that both halves of the pair see the same well edge
tap(c, d3.left - 890, d3.bottom, d3.left - 600, d3.top, "n")
tap(c, d3.right + 600, d3.bottom, d3.right + 890, d3.top, "n")
well(d3.left - 890, d3.bottom, d3.right + 890, d3.top)

strap(p3, "tail", 39380, x0=d3.left - 745, x1=40500)
via(d3.left - 745, 39380)
strap(p3, "drain2", 38300, x1=41700)
strap(p3, "drain1", 37300, x1=38115)
via(d3.right + 745, 39380)

stack(*centre(gate(p3, "prep")))
stack(36020, centre(gate(p3, "prem"))[1])
riser(centre(gate(p3, "prep"))[0], 51160, centre(gate(p3, "prep"))[1], (0,))
riser(36020, 50300, centre(gate(p3, "prem"))[1], (0,))

# ----------------------------------------------------------------------------
# Hysteresis source and switch, vdd well beside the second-stage pair
# ----------------------------------------------------------------------------
h2 = mos(c, XH2, 38800, "p", 1000, 150, [("outb", "bottom")], ["prem", "hsrc"])
h1 = mos(c, 43500, 36800, "p", 3000, 500, [("vbp", "top")] * 2, ["hsrc", "vdd", "hsrc"])
tap(c, 45800, 36800, 46950, 39800, "n")
well(XH2, 36800, 46950, 39800)
c.box("psdm", XH2, 38675, 43500, 39925)
extend(h1, "vdd", 36400)
c.box("met1", stubs(h1, "vdd")[0] - 130, 36400, 46950, 36660)
c.box("met1", 45800, 36400, 46950, 36900)
strap(h1, "hsrc", 38300)
c.box("met1", stubs(h2, "hsrc")[0] - 130, 38900, stubs(h1, "hsrc")[0] + 130, 39700)

xp = stubs(h2, "prem")[0]
via(xp, 39300)
riser(xp, 50300, 39300)
stack(*centre(gate(h2, "outb")))

vbp_h = gate(h1, "vbp")
c.box("met1", vbp_h.right, vbp_h.bottom, 47630, vbp_h.top)

# ----------------------------------------------------------------------------
# Tail sources, vdd well
# ----------------------------------------------------------------------------
p2 = mos(c, X0, 25100, "p", 10000, 500,
         [("vdd", "bottom")] + [("vbp", "top")] * 12 + [("vdd", "bottom")],
         ["vdd", "vdd"] + ["ptail", "vdd"] * 4 + ["tail", "vdd"] * 2 + ["vdd"])
d2 = p2["diff"]
tie(p2, "left", inner=True)
tie(p2, "right", inner=True)
extend(p2, "vdd", 24100)
tap(c, d2.left, 24000, d2.right, 24290, "n")
well(d2.left, 24000, d2.right, d2.top)

strap(p2, "ptail", 34500, x0=39000)
strap(p2, "tail", 33700, x0=40500)
riser(39000, 41860, 34500)
riser(40500, 39380, 33700)

vbp = gate(p2, "vbp")
c.box("met1", vbp.right, vbp.bottom, EDGE, vbp.top)
via(47500, centre(vbp)[1])
via(47500, centre(vbp_h)[1])
c.box("met2", 47340, centre(vbp)[1], 47660, centre(vbp_h)[1])

# ----------------------------------------------------------------------------
# Pair loads and their copies
# ----------------------------------------------------------------------------
p4 = mos(c, X0, 21900, "n", 1000, 700,
         [("vss", "top")] + [("drain1", "top")] * 4 + [("drain2", "top")] * 4 + [("vss", "top")],
         ["vss", "vss", "drain1", "vss", "mirror", "vss", "gain", "vss", "drain2", "vss", "vss"])
d4 = p4["diff"]
tie(p4, "left")
tie(p4, "right")
extend(p4, "vss", 21100)
tap(c, d4.left, 21000, d4.right, 21290, "p")
for net in ("drain1", "drain2"):
    extend(p4, net, gate(p4, net).top)
# Contact bars 0.29 um apart leave npc 0.25 um apart, under its 0.27 um
# spacing, so one npc covers each such row of bars.
bar = gate(p4, "drain1")
c.box("npc", d4.left, bar.bottom - 40, d4.right, bar.top + 40)

for net, x, y in (("drain1", 38115, 37300), ("drain2", 41700, 38300)):
    stack(x, centre(gate(p4, net))[1])
    riser(x, y, centre(gate(p4, net))[1], (0,))

# ----------------------------------------------------------------------------
# pfet mirror, level stage and output inverters
# ----------------------------------------------------------------------------
p5 = mos(c, 38580, 17900, "p", 1500, 300,
         [("vdd", "bottom")] + [("mirror", "bottom")] * 4 + [("vdd", "bottom")],
         ["vdd", "vdd", "mirror", "vdd", "gain", "vdd", "vdd"])
tie(p5, "left")
tie(p5, "right")
extend(p5, "vdd", 20000)
extend(p5, "mirror", gate(p5, "mirror").bottom)
bar = gate(p5, "mirror")
c.box("npc", p5["diff"].left, bar.bottom - 40, p5["diff"].right, bar.top + 40)
tap(c, 38580, 19900, 47150, 20190, "n")
tap(c, COL - 300, 13800, 47150, 14090, "p")
# The well runs 3 um past xmp1 on the left, as it runs on past xmp2 on the
# right, so that neither device sits near a well edge.
well(36400, PB, 47150, 20190)
c.box("psdm", p5["diff"].right, PB - 125, COL, p5["diff"].top + 125)

# xmp2's drain sits under xm6's, so gain drops straight down; mirror jogs
# above the n-tap to xmp1's drain.
xm, xg = stubs(p4, "mirror")[0], stubs(p5, "mirror")[0]
via(xm, 22400)
via(xg, 19000)
c.box("met2", xm - 160, 20440, xm + 160, 22400)
c.box("met2", xm - 160, 20440, xg + 160, 20760)
c.box("met2", xg - 160, 19000, xg + 160, 20760)
xg = stubs(p4, "gain")[0]
via(xg, 22400)
c.box("met2", xg - 160, 18100, xg + 160, 22400)
strap(p5, "gain", 18100, x1=COL - 315)
via(COL - 315, 18100)
c.box("met1", COL - 445, 16040, COL - 185, 18100)
c.box("met1", COL - 445, 16040, COL + 300, 16360)

# pfets hang from PB and nfets from NT, so that each gate link is short.
#          input    output  pfet w  nfet w
STAGES = [("gain",  "level", 600,   420),
          ("level", "outb",  500,   1000),
          ("outb",  "out",   2500,  1000)]
for k, (net, out, wp, wn) in enumerate(STAGES):
    x = COL + k * 1600
    up = mos(c, x, PB, "p", wp, 150, [(net, "bottom")], ["vdd", out])
    dn = mos(c, x, NT - wn, "n", wn, 150, [(net, "top")], ["vss", out])
    extend(up, "vdd", 20000)
    extend(dn, "vss", 13900)
    gp, gn = gate(up, net), gate(dn, net)
    c.box("met1", gp.left, gn.bottom, gp.right, gp.top)
    c.box("npc", gp.left, gn.bottom - 40, gp.right, gp.top + 40)
    xd = stubs(up, out)[0]
    via(xd, PB + wp // 2)
    via(xd, NT - wn // 2)
    c.box("met2", xd - 160, NT - wn // 2, xd + 160, PB + wp // 2)
    if k < 2:
        c.box("met2", xd - 160, 16040, x + 1170, 16360)
        via(x + 1010, 16200)
        c.box("met1", x + 880, 16040, x + 2165, 16360)

# outb turns along the band to rise under the hysteresis switch
xo = stubs(up, "out")[0]
xb, xs = COL + 1600 + 585, centre(gate(h2, "outb"))[0]
riser(xb, PB + 250, 20700, (0,))
c.box("met3", xs - 200, 20500, xb + 200, 20900)
riser(xs, 20700, centre(gate(h2, "outb"))[1], ())

# ----------------------------------------------------------------------------
# Rails and pins
# ----------------------------------------------------------------------------
c.box("met1", heads[1][1].left, heads[1][1].top, heads[1][1].right, 53420)
via(1000, 53260)
c.box("met2", 840, 53100, 48800, 53420)
c.box("met3", 47800, 19845, 48800, TOP)
c.box("met3", 49300, BOTTOM, 50300, 21400)
c.box("via2", 48200, 53160, 48400, 53360)
for x0, y0, y1, x in ((47150, 19900, 20190, 48300), (d2.right, 24000, 24290, 48300),
                      (46950, 37000, 37290, 48300), (d4.right, 21000, 21290, 49800),
                      (47150, 13800, 14090, 49800), (32500, -3000, -2710, 49800)):
    c.box("met1", x0, y0, x + 200, y1)
    stack(x, (y0 + y1) // 2)

inp = gate(p1, "inp")
c.box("met1", inp.right, inp.bottom, EDGE, inp.top)
inm = [box for name, box in p1["gates"] if name == "inm"][-1]
via(inm.right - 200, centre(inm)[1])
c.box("met2", inm.right - 360, centre(inm)[1] - 160, EDGE, centre(inm)[1] + 160)
c.box("met2", xo - 160, 15840, EDGE, 16160)

for net, layer, y0, y1 in (("inp", "met1", inp.bottom, inp.top),
                           ("inm", "met2", centre(inm)[1] - 160, centre(inm)[1] + 160),
                           ("vbp", "met1", vbp.bottom, vbp.top),
                           ("out", "met2", 15840, 16160),
                           ("ibias", "met2", 29840, 30160)):
    pin(c, net, layer, EDGE - 800, y0, EDGE, y1)
pin(c, "vdd", "met3", 47800, TOP - 800, 48800, TOP)
pin(c, "vss", "met3", 49300, BOTTOM, 50300, BOTTOM + 800)

# inner nets that the benches probe
for net, x, y in (("well", 20000, 52560), ("ptail", 39000, 41860), ("drain1", 38115, 37300),
                  ("drain2", 41700, 38300), ("prep", 33000, 51160), ("prem", 33000, 50300),
                  ("tail", 40500, 33700)):
    c.texts.append(("met2", net, x, y))

box = c.bbox()
c.box("boundary", box.left - 500, BOTTOM, EDGE, TOP)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "lr_comparator.gds")
size = c.write(gds)
print(f"lr_comparator: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
if "--no-picture" not in sys.argv:
    picture(gds, os.path.join(root, "doc", "lr_comparator_layout.png"), "layout/lr_comparator.py")
