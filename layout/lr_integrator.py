# ----------------------------------------------------------------------------
# lr_integrator.py    layout of the ramp capacitor, Rz and reset switch
# ----------------------------------------------------------------------------
import os
import sys

from shapes import Canvas, boundary, mim, mos, mos_width, picture, pin, resistor_marker, strip, tap, via_stack

# ----------------------------------------------------------------------------
# Sizes (nm), kept equal to the lr_integrator netlist
# ----------------------------------------------------------------------------
UNIT      = 24700                   # capm side, 1.25 pF
GAP       = 1500                    # capm to capm over one met3 sheet
PITCH     = UNIT + GAP
COLUMNS   = 4
ROWS      = 5
BRIDGE    = 6000                    # met4 between neighbouring top plates

FINGERS   = 12
FINGER_W  = 7000
GATE_L    = 150
RZ_W      = 5730
RZ_L      = 8300                    # body, which Magic extracts as l

TAP_W     = 900
TAP_GAP   = 1000                    # diffusion to p-tap
ROW_W     = mos_width(FINGERS, GATE_L)

# ----------------------------------------------------------------------------
# Floorplan (nm)
# ----------------------------------------------------------------------------
ARRAY_W   = (COLUMNS - 1) * PITCH + UNIT
ARRAY_H   = (ROWS - 1) * PITCH + UNIT
SHEET     = 140                     # met3 past capm

# The drain stack's met3 is on top, not on the bottom plates, so it must
# stay 1.34 um or more from every capm; 3 um leaves room for a p-tap bar.
SW_X      = ARRAY_W + 3000
SW_Y      = 2 * PITCH + 7600        # drain strap lands on the middle row
SW_R      = SW_X + ROW_W
DRAIN_Y0  = SW_Y + FINGER_W + 600   # wide met1, 0.28 um clear of the stubs
DRAIN_Y1  = DRAIN_Y0 + 2000
SOURCE_Y0 = SW_Y - 3000
SOURCE_Y1 = SW_Y - 900
RZ_Y      = SW_Y + FINGER_W + 3200  # rpm and heads clear of the nsdm
EDGE_X    = SW_R + 3500


def build():
    c = Canvas("lr_integrator")

    # capacitor array
    for column in range(COLUMNS):
        for row in range(ROWS):
            mim(c, column * PITCH, row * PITCH, UNIT)
    c.box("met3", -SHEET, -SHEET, ARRAY_W + SHEET, ARRAY_H + SHEET)

    # top-plate bridges in met4
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = column * PITCH, row * PITCH
            mid_x, mid_y = x + UNIT // 2, y + UNIT // 2
            if column + 1 < COLUMNS:
                c.box("met4", x + UNIT, mid_y - BRIDGE // 2, x + PITCH, mid_y + BRIDGE // 2)
            if row + 1 < ROWS:
                c.box("met4", mid_x - BRIDGE // 2, y + UNIT, mid_x + BRIDGE // 2, y + PITCH)

    # reset switch
    gates = [("rst", "bottom")] * FINGERS
    regions = ["vss" if index % 2 == 0 else "top" for index in range(FINGERS + 1)]
    row = mos(c, SW_X, SW_Y, "n", FINGER_W, GATE_L, gates, regions)

    # Each source and drain gets a met2 finger beside its met1 stub, to
    # halve the peak current density of the reset. The sources also drop
    # straight into the met3 plane that returns the current to the bottom
    # plates.
    for net, xc in row["regions"]:
        c.cuts("via", xc - 75, SW_Y + 85, xc + 75, SW_Y + FINGER_W - 85, 150, 170)
        if net == "vss":
            c.box("met2", xc - 150, SOURCE_Y1 - 100, xc + 150, SW_Y + FINGER_W)
            c.cuts("via2", xc - 100, SW_Y + 85, xc + 100, SW_Y + FINGER_W - 85, 200, 200)
        else:
            c.box("met2", xc - 150, SW_Y, xc + 150, DRAIN_Y0 + 100)
            c.box("met1", xc - 150, SW_Y + FINGER_W - 100, xc + 150, DRAIN_Y0 + 100)

    # drain strap to the top plates
    via_stack(c, SW_X, DRAIN_Y0, SW_R, DRAIN_Y1, "met1", "met4")
    strap = c.box("met4", ARRAY_W - 2000, SW_Y, SW_R, DRAIN_Y1)
    c.texts.append(("met4", "top", (strap.left + SW_X) // 2, strap.center().y))

    # source bar, p-taps and the vss plane to the bottom plates
    tap_x0, tap_x1 = SW_X - TAP_GAP - TAP_W, SW_R + TAP_GAP + 800 + TAP_W
    c.box("met2", tap_x0, SOURCE_Y0, tap_x1, SOURCE_Y1)
    tap(c, tap_x0, SOURCE_Y0 + 800, tap_x1, SOURCE_Y1 - 400, "p")
    c.cuts("via", tap_x0 + 85, SOURCE_Y0 + 885, tap_x1 - 85, SOURCE_Y1 - 485, 150, 170)
    for x0 in (tap_x0, tap_x1 - TAP_W):
        tap(c, x0, SOURCE_Y1 - 300, x0 + TAP_W, SW_Y + FINGER_W, "p")
        for layer in ("tap", "li", "met1"):
            c.box(layer, x0, SOURCE_Y1 - 400, x0 + TAP_W, SOURCE_Y1 - 300)
    c.box("met3", ARRAY_W, SOURCE_Y0, tap_x1, DRAIN_Y0 - 400)
    c.box("met3", tap_x1, SOURCE_Y0, EDGE_X, SOURCE_Y1)
    c.cuts("via2", tap_x0 + 85, SOURCE_Y0 + 85, tap_x1 - 85, SOURCE_Y1 - 85, 200, 200)
    pin(c, "vss", "met3", EDGE_X - 1000, SOURCE_Y0, EDGE_X, SOURCE_Y1)

    # gate to the rst pin, in met2 over the p-tap
    gate = row["gates"][0][1]
    c.box("met1", gate.left, gate.bottom, SW_R + 1300, gate.top)
    c.box("met1", SW_R + 400, SW_Y - 700, SW_R + 1300, gate.top)
    c.cuts("via", SW_R + 485, SW_Y - 615, SW_R + 1215, gate.top - 85, 150, 170)
    c.box("met2", SW_R + 400, SW_Y - 700, EDGE_X, gate.top)
    pin(c, "rst", "met2", EDGE_X - 1000, SW_Y - 700, EDGE_X, gate.top)

    # Rz, its bottom head's met1 lying on the drain strap
    xc = (SW_X + SW_R) // 2
    _, top = strip(c, xc, RZ_Y, RZ_L, RZ_W)
    resistor_marker(c, xc - RZ_W // 2, RZ_Y, xc + RZ_W // 2, RZ_Y + RZ_L)
    c.box("met1", top.right - 100, top.bottom, EDGE_X, top.top)
    pin(c, "ramp", "met1", EDGE_X - 1000, top.bottom, EDGE_X, top.top)
    boundary(c, 0)
    return c


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", "lr_integrator.gds")
    png = os.path.join(root, "doc", "lr_integrator_layout.png")
    box = build().write(gds)
    print(f"lr_integrator: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if "--no-picture" not in sys.argv:
        picture(gds, png, "layout/lr_integrator.py", 560, 600)


if __name__ == "__main__":
    main()
