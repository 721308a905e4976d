"""mixcore layout: the four mixer slices (final LO inverter and switch) around one RF bus.

Writes build/gds/mixcore.gds (top cell mixcore, one slice cell placed four times).
Usage: python3 layout/mixcore.py [OUT.gds]

Sizes are those of cells/mixcore.spice; the choices are in the README (Layout of mixcore).
Every gate runs vertically at a 0.48 um finger pitch. A slice, seen
from the RF bus outwards, is a substrate tap, the switch (12 fingers of 10 um and a dummy at
each end), a tap, the inverter's nfet (4 x 5 um), an n-well tap, its pfet (13 x 5 um) and
another well tap, with the bias resistor folded above the switch. The slices are mirror
images about the vertical RF bus (I and I-bar, Q and Q-bar side by side) and about the
horizontal supply rails, so every slice sees the same wiring.
"""
import math
import sys
from pathlib import Path

import gdstk

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

P = 0.48      # finger pitch: 0.15 gate, 0.17 contact, 0.08 contact to gate on each side
LG = 0.15     # gate length of every device
Y0 = 2.2      # bottom of every device row (rails below: vss met1 to 0.5, vdd met2 to 1.5)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(lo, hi, size, space, margin):
    """Centres of as many cuts as fit in [lo, hi] with the given end margin."""
    n = max(1, int((hi - lo - 2 * margin + space) // (size + space)))
    span = n * size + (n - 1) * space
    first = (lo + hi - span) / 2 + size / 2
    return [first + i * (size + space) for i in range(n)]


def via1(cell, x, y):
    """A via1 at (x, y) with its met1 and met2 landings (0.055 and 0.085 enclosures)."""
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    """A via2 at (x, y) with its met2 and met3 landings."""
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def strap(cell, xs, y, contacted, down=False):
    """A poly gate strap from y to y + 0.33, contacted on the given fingers' centres.

    Its met1 keeps 0.14 um from the row's source/drain met1 on the row's side (down: the
    strap is below the row).
    """
    box(cell, POLY, xs[0] - LG / 2, y, xs[-1] + LG / 2, y + 0.33)
    for x in contacted:
        box(cell, LICON, x - 0.085, y + 0.08, x + 0.085, y + 0.25)
        box(cell, MCON, x - 0.085, y + 0.08, x + 0.085, y + 0.25)
    box(cell, LI, contacted[0] - 0.165, y + 0.08, contacted[-1] + 0.165, y + 0.25)
    m0 = y - 0.04 if down else y + 0.03
    box(cell, MET1, contacted[0] - 0.145, m0, contacted[-1] + 0.145, m0 + 0.34)
    return m0


def mos_row(cell, x0, w, nets, pmos, straps, sd_down):
    """One row of fingers with a dummy finger at each end.

    nets: the net of each source/drain strip, outer (dummy) strips included; strip i is
    centred at x0 + i*P. Each dummy's gate is tied to its outer strip, which is on the
    supply of the row's taps, so a dummy is an off device (or a shorted one on a supply).
    straps: 'top', 'bottom' or both, where the active gates are joined.
    sd_down: nets whose met1 strips run down towards the rails.
    Returns the strip centres.
    """
    n = len(nets)
    xs = [x0 + i * P for i in range(n)]
    y1 = Y0 + w
    g = 0.155 if pmos else 0.11   # diffusion to poly head: a p head keeps its contact out of psdm
    box(cell, DIFF, xs[0] - 0.145, Y0, xs[-1] + 0.145, y1)
    box(cell, PSDM if pmos else NSDM, xs[0] - 0.27, Y0 - 0.125, xs[-1] + 0.27, y1 + 0.125)
    gates = [x + P / 2 for x in xs[:-1]]
    for i, x in enumerate(xs):
        for yc in cuts(Y0, y1, 0.17, 0.17, 0.04):
            box(cell, LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        for yc in cuts(Y0, y1, 0.17, 0.19, 0.06):
            box(cell, MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        box(cell, LI, x - 0.085, Y0 - 0.02, x + 0.085, y1 + 0.02)
        bottom = 0.0 if nets[i] in sd_down else Y0
        box(cell, MET1, x - 0.13, bottom, x + 0.13, y1)
    active = gates[1:-1]
    for x in gates:
        dummy = x not in active
        lo = Y0 - (0.13 if dummy or "bottom" not in straps else 0.11)
        hi = y1 + (g + 0.33 if dummy else 0.13 if "top" not in straps else g)
        box(cell, POLY, x - LG / 2, lo, x + LG / 2, hi)
    # dummy gate contacts above the row, joined in li to the outer strip
    for x, outer in ((gates[0], xs[0]), (gates[-1], xs[-1])):
        box(cell, POLY, x - 0.165, y1 + g, x + 0.165, y1 + g + 0.33)
        box(cell, LICON, x - 0.085, y1 + g + 0.08, x + 0.085, y1 + g + 0.25)
        box(cell, LI, min(x, outer) - 0.165, y1 + g + 0.08, max(x, outer) + 0.165, y1 + g + 0.25)
        box(cell, LI, outer - 0.085, y1, outer + 0.085, y1 + g + 0.25)
    box(cell, NPC, gates[0] - 0.185, y1 + g - 0.02, gates[-1] + 0.185, y1 + g + 0.35)
    inner = active[1:-1] if len(active) > 2 else active
    if "top" in straps:
        strap(cell, active, y1 + g, inner)
    if "bottom" in straps:
        strap(cell, active, Y0 - 0.44, inner, down=True)
        box(cell, NPC, active[0] - 0.185, Y0 - 0.46, active[-1] + 0.185, Y0 - 0.09)
    return xs


def bridge(cell, x_tap, x_strip):
    """li from a tap column to a dummy's outer strip, just below the row."""
    box(cell, LI, min(x_tap, x_strip) - 0.085, Y0 - 0.36, max(x_tap, x_strip) + 0.085, Y0 - 0.19)
    box(cell, LI, x_strip - 0.085, Y0 - 0.36, x_strip + 0.085, Y0)


def tap(cell, x, y0, y1, ptap):
    """A 0.29 um substrate (ptap) or well (ntap) tap column with its li."""
    box(cell, TAP, x - 0.145, y0, x + 0.145, y1)
    box(cell, PSDM if ptap else NSDM, x - 0.27, y0 - 0.125, x + 0.27, y1 + 0.125)
    for yc in cuts(y0, y1, 0.17, 0.17, 0.12):
        box(cell, LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)


def resistor(cell, x0, yc, body):
    """res_high_po_0p35 along x: 2 um contact heads at both ends, body um of body."""
    x1 = x0 + body + 4.16
    box(cell, POLY, x0, yc - 0.175, x1, yc + 0.175)
    box(cell, POLYRES, x0 + 2.08, yc - 0.175, x1 - 2.08, yc + 0.175)
    box(cell, RPM, x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    box(cell, PSDM, x0 - 0.11, yc - 0.285, x1 + 0.11, yc + 0.285)
    box(cell, NPC, x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    for a in (x0 + 0.08, x1 - 2.08):
        box(cell, LICON, a, yc - 0.095, a + 2.0, yc + 0.095)
        box(cell, LI, a - 0.08, yc - 0.175, a + 2.08, yc + 0.175)
        for xc in cuts(a, a + 2.0, 0.17, 0.19, 0.0):
            box(cell, MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box(cell, MET1, a - 0.05, yc - 0.125, a + 2.05, yc + 0.125)
    return x0, x1


def slice_cell():
    """One path: tap, switch, tap, inverter, resistor; the RF bus is at x < 1."""
    c = gdstk.Cell("mixslice")
    # switch: strips vss (dummy) | bb, rf, bb, ..., bb (6 rf inside, 7 bb) | vss (dummy);
    # rf has the inner strips, so the RF node carries the smaller junction
    sw_nets = ["vss"] + ["bb" if i % 2 else "rf" for i in range(1, 14)] + ["vss"]
    xs = mos_row(c, 2.1, 10.0, sw_nets, False, ("top", "bottom"), ())
    ys = (Y0 + 10.0 + 0.14, Y0 - 0.48)            # the two gate straps' met1
    for x, outer in ((xs[0] - 0.63, xs[0]), (xs[-1] + 0.63, xs[-1])):   # substrate taps
        tap(c, x, Y0, Y0 + 10.0, True)
        box(c, LI, x - 0.085, 0.0, x + 0.085, Y0 + 10.0)
        bridge(c, x, outer)
        box(c, MCON, x - 0.085, 0.1, x + 0.085, 0.27)
    xg = xs[-1] + 0.63                             # gate wire over the right tap, joining both straps
    box(c, MET1, xg - 0.15, ys[1], xg + 0.15, ys[0] + 0.34)
    for y in ys:
        box(c, MET1, xs[7], y, xg, y + 0.34)
    # rf and bb collect on met2 bars, two vias on each strip; the bars are no wider than
    # the vias need, since each crosses the other net's strips (rf to bb coupling)
    rf_y, bb_y = Y0 + 3.0, Y0 + 7.0
    for x, net in zip(xs[1:-1], sw_nets[1:-1]):
        for dy in (-0.16, 0.16):
            via1(c, x, (rf_y if net == "rf" else bb_y) + dy)
    box(c, MET2, 0.0, rf_y - 0.32, xs[-3] + 0.13, rf_y + 0.32)
    box(c, MET2, xs[1] - 0.13, bb_y - 0.32, xs[-2] + 0.13, bb_y + 0.32)
    for x in (0.3, 0.7):
        via2(c, x, rf_y)
    xbb = 4.2                                      # bb rises on met3 to the slice's outer edge
    via2(c, xbb, bb_y)
    box(c, MET3, xbb - 0.3, bb_y - 0.3, xbb + 0.3, 16.5)

    # final inverter: nfet strips vss (dummy) | vss, out, vss, out, vss | vss (dummy);
    # pfet strips vdd (dummy) | vdd, out, ..., vdd, out | vdd (dummy)
    xn = xs[-1] + 1.26
    n_nets = ["vss"] * 2 + ["out", "vss"] * 2 + ["vss"]
    xn_s = mos_row(c, xn, 5.0, n_nets, False, ("top",), ("vss",))
    xw = xn_s[-1] + 0.145 + 0.34                    # n-well edge
    xt = xw + 0.18 + 0.145                         # well tap
    xp = xt + 0.145 + 0.34 + 0.145
    p_nets = ["vdd"] + ["vdd" if i % 2 else "out" for i in range(1, 15)] + ["vdd"]
    xp_s = mos_row(c, xp, 5.0, p_nets, True, ("top",), ())
    xt2 = xp_s[-1] + 0.145 + 0.34 + 0.145
    box(c, NSDM, xn_s[-1] + 0.27, Y0 - 0.125, xt, Y0 + 5.125)   # one n implant up to the well tap
    bridge(c, xt2, xp_s[-1])                       # the drain-end dummy's outer strip to the well tap
    box(c, NWELL, xw, Y0 - 0.18, xt2 + 0.145 + 0.18, Y0 + 5.0 + 0.18)
    for x in (xt, xt2):
        tap(c, x, Y0, Y0 + 5.0, False)
        box(c, LI, x - 0.085, 0.8, x + 0.085, Y0 + 5.0)
        box(c, MCON, x - 0.085, 0.9, x + 0.085, 1.07)
        via1(c, x, 1.3)
        box(c, MET1, x - 0.145, 0.84, x + 0.145, 1.46)
    for x, net in zip(xp_s, p_nets):                # pfet sources down to the vdd rail
        if net == "vdd":
            box(c, MET1, x - 0.13, 0.8, x + 0.13, Y0)
            via1(c, x, 1.1)
    # inverter output on a met2 bar to the switch's gate wire
    out_y = Y0 + 2.5
    for x, net in list(zip(xn_s, n_nets)) + list(zip(xp_s, p_nets)):
        if net == "out":
            via1(c, x, out_y)
    via1(c, xg, out_y)
    box(c, MET2, xg - 0.13, out_y - 0.16, xp_s[-2] + 0.13, out_y + 0.16)
    # the input: both gate straps on one met1 line to the slice's outer edge
    yi = Y0 + 5.0 + 0.155                          # the pfet's strap level; the nfet's is 0.045 lower
    xe = xt2 + 0.145 + 0.18
    box(c, MET1, xn_s[2], yi + 0.03, xe, yi + 0.37)
    box(c, MET1, xn_s[2], yi - 0.015, xn_s[-3] + 0.2, yi + 0.37)

    # bias resistor, 2 x 10 um of res_high_po_0p35 folded: rf at the bus, bb at the bb riser
    ya, yb = 13.8, 13.8 + 1.27                     # their rpm boxes abut
    _, xr1 = resistor(c, 1.3, ya, 10.0)
    resistor(c, 1.3, yb, 10.0)
    box(c, MET1, xr1 - 2.1, ya - 0.125, xr1 - 1.6, yb + 0.125)
    via1(c, 1.6, ya)
    box(c, MET2, 0.0, ya - 0.16, 1.73, ya + 0.16)
    via2(c, 0.5, ya)
    via1(c, 3.2, yb)
    box(c, MET2, 3.07, yb - 0.16, xbb + 0.14, yb + 0.16)
    via2(c, xbb, yb)
    return c, {"lo_pre": (xe - 0.2, yi + 0.2, MET1), "bb": (xbb, 16.3, MET3),
               "width": xe, "height": 16.5}


def build(out):
    lib = gdstk.Library("cuemix", unit=1e-6, precision=1e-9)
    sl, pins = slice_cell()
    top = gdstk.Cell("mixcore")
    # mirror images: 0 right-top, 180 left-top, 90 right-bottom, 270 left-bottom
    place = {"0": (1, 1), "180": (-1, 1), "90": (1, -1), "270": (-1, -1)}
    for name, (sx, sy) in place.items():
        # gdstk reflects y first, then rotates: x -> -x is a reflection and half a turn
        top.add(gdstk.Reference(sl, (0, 0), rotation=math.pi if sx < 0 else 0,
                                x_reflection=(sx * sy < 0)))
        for net in ("lo_pre", "bb"):
            x, y, layer = pins[net]
            text = (net if net == "bb" else "lo") + name + ("" if net == "bb" else "_pre")
            pin(top, text, sx * x, sy * y, layer)
    w, h = pins["width"], pins["height"]
    box(top, MET3, -1.0, -h, 1.0, h)                       # the RF bus
    box(top, MET1, -w, -0.5, w, 0.5)                        # vss rail, shared by the four slices
    box(top, MET2, -w, -1.5, w, 1.5)                        # vdd rail
    pin(top, "rf", 0.0, h - 0.5, MET3)
    pin(top, "vss", -w + 0.5, 0.0, MET1)
    pin(top, "vdd", -w + 0.5, 1.0, MET2)
    lib.add(sl, top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    return top


def pin(cell, text, x, y, layer):
    box(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixcore.gds")
