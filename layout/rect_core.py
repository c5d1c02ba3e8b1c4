#!/usr/bin/env python3
# ==========================================================================
# rect_core.py  layout of the rectifier core
# ==========================================================================

import argparse
from pathlib import Path

import gdstk

# --------------------------------------------------------------------------
# Layers (sky130 GDS layer, datatype)
# --------------------------------------------------------------------------
DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
VIA4   = (71, 44)
MET5   = (72, 20)
CAPM   = (89, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)
DIODE  = (81, 23)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# --------------------------------------------------------------------------
# Floorplan (um)
# --------------------------------------------------------------------------
PITCH     = 36.0      # stage column
SD        = 0.29      # source and drain length, as ad/as in the schematic
LINE_NB   = 33.2      # channel lines, from the column's left edge
LINE_PB   = 34.2
LINE_V    = 35.2
LINE_W    = 0.4
X_MN      = 4.6       # rectifier devices
X_MP      = 10.6
X_TAP_N   = 3.7
X_TAP_P   = 15.2
X_GATE_N  = 8.25
X_GATE_P  = 9.95
X_CROSS_A = 17.2      # RF-node crossings of the axis
X_CROSS_B = 18.2
Y_ISO     = 2.0
X_ISO_P   = 21.8
X_ISO_N   = 28.2
Y_GN      = 7.65
Y_BUS     = 27.4      # rfp bus centre, rfn mirrored
Y_VSS     = -48.5

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a window with square cuts, centred, at least one."""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx = (x0 + x1 - (nx * pitch - space)) / 2
    sy = (y0 + y1 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return sx, sy, sx + nx * pitch - space, sy + ny * pitch - space


# --------------------------------------------------------------------------
# Via stack
# --------------------------------------------------------------------------
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
METAL = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4, "m5": MET5}
PAD   = {"li": 0.33, "m1": 0.37, "m2": 0.37, "m3": 0.5, "m4": 0.5, "m5": 1.6}
CUT   = {"li": (MCON, 0.17), "m1": (VIA1, 0.15), "m2": (VIA2, 0.2), "m3": (VIA3, 0.2), "m4": (VIA4, 0.8)}


def stack(cell, x, y, low, high):
    first, last = STACK.index(low), STACK.index(high)
    for level in STACK[first:last + 1]:
        size = PAD[level]
        if level == "m4" and last == 5:
            size = 1.2
        centred(cell, METAL[level], x, y, size)
    for level in STACK[first:last]:
        layer, size = CUT[level]
        centred(cell, layer, x, y, size)


# --------------------------------------------------------------------------
# Diffusion contacts
# --------------------------------------------------------------------------
def contact_row(cell, x0, y0, x1, y1, metal=True):
    """Licons in a diffusion window, li over them and, if asked, mcons and met1."""
    lx0, ly0, lx1, ly1 = cuts(cell, LICON, x0, y0, x1, y1, 0.17, 0.17)
    if lx1 - lx0 >= ly1 - ly0:
        box(cell, LI, lx0 - 0.08, ly0, lx1 + 0.08, ly1)
        if metal:
            mx0, my0, mx1, my1 = cuts(cell, MCON, lx0, ly0, lx1, ly1, 0.17, 0.19)
            box(cell, MET1, mx0 - 0.06, my0 - 0.03, mx1 + 0.06, my1 + 0.03)
    else:
        box(cell, LI, lx0, ly0 - 0.08, lx1, ly1 + 0.08)
        if metal:
            mx0, my0, mx1, my1 = cuts(cell, MCON, lx0, ly0, lx1, ly1, 0.17, 0.19)
            box(cell, MET1, mx0 - 0.03, my0 - 0.06, mx1 + 0.03, my1 + 0.06)


def poly_pad(cell, x, y):
    """Poly contact to met1."""
    centred(cell, POLY, x, y, 0.5)
    centred(cell, LICON, x, y, 0.17)
    centred(cell, NPC, x, y, 0.37)
    centred(cell, LI, x, y, 0.17, 0.34)
    centred(cell, MCON, x, y, 0.17)
    centred(cell, MET1, x, y, 0.37)


def implant(cell, layer, x0, y0, x1, y1):
    box(cell, layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap(cell, x0, y0, x1, y1, kind):
    """Well or substrate tap, kind 'n' or 'p', contacted to met1."""
    box(cell, TAP, x0, y0, x1, y1)
    implant(cell, NSDM if kind == "n" else PSDM, x0, y0, x1, y1)
    contact_row(cell, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


# --------------------------------------------------------------------------
# Transistors
# --------------------------------------------------------------------------
def mos_pair(cell, x0, w, l, kind, pad_side):
    """Two devices mirrored about y = 0 with a shared source on the axis.

    Gates run along x, so w is along x and l along y. Returns the gate pad
    centres (upper, lower).
    """
    x1 = x0 + w
    ys = SD
    yd = SD + l + SD
    box(cell, DIFF, x0, -yd, x1, yd)
    implant(cell, NSDM if kind == "n" else PSDM, x0, -yd, x1, yd)
    box(cell, LVTN, x0 - 0.3, -yd - 0.3, x1 + 0.3, yd + 0.3)
    contact_row(cell, x0 + 0.06, -0.085, x1 - 0.06, 0.085)
    for sign in (1, -1):
        contact_row(cell, x0 + 0.06, sign * (ys + l + 0.06), x1 - 0.06, sign * (yd - 0.06))
    pads = []
    for sign in (1, -1):
        yg = sign * (ys + l / 2)
        if pad_side == "right":
            xp = x1 + 0.65
            box(cell, POLY, x0 - 0.13, sign * ys, xp, sign * (ys + l))
        else:
            xp = x0 - 0.65
            box(cell, POLY, xp, sign * ys, x1 + 0.13, sign * (ys + l))
        poly_pad(cell, xp, yg)
        pads.append((xp, yg))
    return pads


def mos(cell, x0, y0, w, l, gate_side):
    """One pfet_01v8_lvt, gate along x, lower terminal at y0. Returns the gate pad centre."""
    x1 = x0 + w
    y1 = y0 + SD + l + SD
    box(cell, DIFF, x0, y0, x1, y1)
    implant(cell, PSDM, x0, y0, x1, y1)
    box(cell, LVTN, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    contact_row(cell, x0 + 0.06, y0 + 0.06, x1 - 0.06, y0 + SD - 0.06, metal=False)
    contact_row(cell, x0 + 0.06, y1 - SD + 0.06, x1 - 0.06, y1 - 0.06, metal=False)
    yg = y0 + SD + l / 2
    if gate_side == "left":
        xp = x0 - 0.65
        box(cell, POLY, xp, y0 + SD, x1 + 0.13, y0 + SD + l)
    else:
        xp = x1 + 0.65
        box(cell, POLY, x0 - 0.13, y0 + SD, xp, y0 + SD + l)
    poly_pad(cell, xp, yg)
    return xp, yg


# --------------------------------------------------------------------------
# Isolator
# --------------------------------------------------------------------------
def isolator(cell, u0, y0, sign):
    """Anti-parallel pfet pair in its own nwell, drawn for sign = +1 and mirrored for -1.

    Returns the gate-node pad (met1) and the bias pad (met1).
    """
    part = gdstk.Cell("iso")

    # devices: xdown w=1 l=2 at u0, xup w=0.42 l=3 beside it
    xdown_pad = mos(part, u0, y0, 1.0, 2.0, "left")
    xup_pad = mos(part, u0 + 2.2, y0, 0.42, 3.0, "right")

    # lower terminals and the xdown gate: the gate node
    box(part, LI, xdown_pad[0] - 0.085, y0 + 0.06, xdown_pad[0] + 0.085, xdown_pad[1])
    box(part, LI, xdown_pad[0] - 0.085, y0 + 0.06, u0 + 2.2 + 0.33, y0 + 0.23)
    gate = (xdown_pad[0], y0 + 0.145)
    centred(part, MCON, gate[0], gate[1], 0.17)
    centred(part, MET1, gate[0], gate[1], 0.37)

    # upper terminals, the xup gate and the well tap: the bias node
    ytap = y0 + 4.2
    tap(part, u0, ytap, u0 + 3.4, ytap + 0.5, "n")
    ybias = ytap + 0.25
    for xc, yc in ((u0 + 0.5, y0 + SD + 2.0 + SD / 2), (u0 + 2.41, y0 + SD + 3.0 + SD / 2)):
        centred(part, MCON, xc, yc, 0.17)
        box(part, MET1, xc - 0.145, yc - 0.145, xc + 0.145, ybias)
    box(part, MET1, xup_pad[0] - 0.185, xup_pad[1], xup_pad[0] + 0.185, ybias)
    box(part, MET1, u0 + 0.355, ybias - 0.15, u0 + 3.455, ybias + 0.15)
    box(part, NWELL, u0 - 1.2, y0 - 0.5, u0 + 3.9, ytap + 0.9)

    for polygon in part.polygons:
        if sign < 0:
            polygon.mirror((0, 0), (1, 0))
        cell.add(polygon)
    return (gate[0], sign * gate[1]), (u0 + 1.5, sign * ybias)


# --------------------------------------------------------------------------
# MIM capacitor
# --------------------------------------------------------------------------
def mim(cell, x0, y0, side):
    """cap_mim_m3_1 of side x side um, capm at (x0, y0); met4 over the top plate."""
    box(cell, CAPM, x0, y0, x0 + side, y0 + side)
    box(cell, MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    box(cell, MET4, x0, y0, x0 + side, y0 + side)
    cuts(cell, VIA3, x0 + 0.5, y0 + 0.5, x0 + side - 0.5, y0 + side - 0.5, 0.2, 0.8)


# --------------------------------------------------------------------------
# Photocells
# --------------------------------------------------------------------------
def photocell(cell, x0, y0, kind):
    """7 x 7 um junction, contacted from one corner only so that no metal covers it.

    kind 'p': p+ in nwell (diode_pd2nw_05v5); 'n': n+ in a pwell pocket
    (diode_pw2nd_05v5). Returns the junction's met1 contact point.
    """
    box(cell, DIFF, x0, y0, x0 + 7, y0 + 7)
    box(cell, DIODE, x0, y0, x0 + 7, y0 + 7)
    implant(cell, PSDM if kind == "p" else NSDM, x0, y0, x0 + 7, y0 + 7)

    # corner contact: li leaves the junction before it meets met1
    box(cell, LICON, x0 + 7 - 0.23, y0 + 7 - 0.23, x0 + 7 - 0.06, y0 + 7 - 0.06)
    box(cell, LI, x0 + 7 - 0.23, y0 + 7 - 0.31, x0 + 7 - 0.06, y0 + 7 + 0.6)
    contact = (x0 + 7 - 0.145, y0 + 7 + 0.45)
    centred(cell, MCON, contact[0], contact[1], 0.17)
    centred(cell, MET1, contact[0], contact[1], 0.37)
    return contact


# --------------------------------------------------------------------------
# Rectifier stage
# --------------------------------------------------------------------------
def stage(cell, index, x):
    """Stage index (0 to 3) at column origin x; mirror image about y = 0 but for the crossings."""
    part = gdstk.Cell("stage")
    pocket = index > 0

    # wells
    if pocket:
        box(part, DNWELL, 1.0, -5.0, 16.0, 5.0)
        ring = gdstk.boolean(gdstk.rectangle((0.6, -5.4), (16.4, 5.4)),
                             gdstk.rectangle((2.5, -3.5), (9.5, 3.5)), "not",
                             layer=NWELL[0], datatype=NWELL[1])
        for polygon in ring:
            part.add(polygon)
    else:
        box(part, NWELL, 9.5, -5.4, 16.4, 5.4)

    # rectifying devices and their taps
    mos_pair(part, X_MN, 3.0, 0.35, "n", "right")
    mos_pair(part, X_MP, 4.0, 0.35, "p", "left")
    tap(part, X_TAP_N, -0.6, X_TAP_N + 0.5, 0.6, "p")
    tap(part, X_TAP_P, -0.6, X_TAP_P + 0.5, 0.6, "n")

    # axis chain: vin on the left, vout on the right
    box(part, MET1, -1.0, -0.115, X_MN + 2.94, 0.115)
    box(part, MET1, X_MP + 0.06, -0.115, LINE_V + 0.2, 0.115)
    stack(part, LINE_V, 0, "m1", "m2")

    for sign in (1, -1):
        # drains to the RF-node bar on met3
        for xd in (X_MN, X_MP):
            xc = xd + 1.5
            box(part, MET1, xc - 0.3, sign * 0.67, xc + 0.3, sign * 1.55)
            stack(part, xc, sign * 1.3, "m1", "m3")
        cross = X_CROSS_A if sign > 0 else X_CROSS_B
        box(part, MET3, X_MN + 1.25, sign * 0.95, cross + 0.25, sign * 1.85)
        stack(part, cross, sign * 1.4, "m3", "m4")

        # coupling capacitor, top plate on the RF node, bottom plate on the bus
        y_cap = 9.2 if sign > 0 else -25.0
        mim(part, 0.7, y_cap, 15.8)
        stack(part, X_MN + 2.2, sign * 1.4, "m3", "m4")
        box(part, MET4, X_MN + 1.95, sign * 1.15, X_MN + 2.45, sign * 9.5)
        box(part, MET3, 8.0, sign * 25.0, 9.2, sign * Y_BUS)

        # gate capacitors of this half, driven by the other half's RF node
        y_gp = 9.5 if sign > 0 else -15.0
        y_gn = 9.5 if sign > 0 else -14.5
        # The bottom plates take the driving node, so that their load to the
        # substrate falls on a or b, behind 0.5 pF of Cc, and not on the gates.
        mim(part, 19.0, y_gp, 5.5)
        mim(part, 26.5, y_gn, 5.0)
        box(part, MET3, 24.7, sign * 11.0, 26.3, sign * 12.0)
        box(part, MET3, 18.0, sign * 11.0, 18.8, sign * 12.0)
        stack(part, X_CROSS_B, sign * 11.5, "m3", "m4")
        x_drive = X_CROSS_B if sign > 0 else X_CROSS_A
        box(part, MET4, x_drive - 0.3, sign * 11.0, 18.6, sign * 12.0)

        # isolators
        gate_p, bias_p = isolator(part, X_ISO_P, Y_ISO, sign)
        gate_n, bias_n = isolator(part, X_ISO_N, Y_ISO, sign)

        # PMOS gate: met1 to its isolator, met2 up to its capacitor
        box(part, MET1, X_GATE_P - 0.185, sign * 0.28, X_GATE_P + 0.185, sign * 2.3)
        box(part, MET1, X_GATE_P - 0.185, sign * 2.0, gate_p[0], sign * 2.3)
        stack(part, 19.5, sign * 2.15, "m1", "m2")
        box(part, MET2, 19.35, sign * 2.15, 19.65, sign * 7.0)
        stack(part, 19.5, sign * 7.0, "m2", "m4")
        box(part, MET4, 19.25, sign * 7.0, 19.75, sign * 9.5)

        # NMOS gate: met2 up, across and down to its isolator and capacitor
        stack(part, X_GATE_N, sign * 0.465, "m1", "m2")
        box(part, MET2, X_GATE_N - 0.15, sign * 0.465, X_GATE_N + 0.15, sign * Y_GN)
        box(part, MET2, X_GATE_N - 0.15, sign * (Y_GN - 0.15), gate_n[0] + 0.15, sign * (Y_GN + 0.15))
        stack(part, gate_n[0], gate_n[1], "m1", "m2")
        box(part, MET2, gate_n[0] - 0.15, gate_n[1], gate_n[0] + 0.15, sign * 7.8)
        stack(part, gate_n[0], sign * 7.8, "m2", "m4")
        box(part, MET4, gate_n[0] - 0.25, sign * 7.8, gate_n[0] + 0.25, sign * 9.5)

        # bias: nb on met1, pb on met3 over the nb isolator
        box(part, MET1, bias_n[0], bias_n[1] - 0.15, LINE_NB, bias_n[1] + 0.15)
        stack(part, LINE_NB, bias_n[1], "m1", "m2")
        stack(part, bias_p[0], bias_p[1], "m1", "m3")
        box(part, MET3, bias_p[0], bias_p[1] - 0.25, LINE_PB + 0.25, bias_p[1] + 0.25)
        stack(part, LINE_PB, bias_p[1], "m2", "m3")

    # axis crossings of the RF nodes
    box(part, MET4, X_CROSS_A - 0.3, 1.4, X_CROSS_A + 0.3, -12.0)
    box(part, MET4, X_CROSS_B - 0.3, -1.4, X_CROSS_B + 0.3, 12.0)

    for polygon in part.polygons:
        polygon.translate(x, 0)
        cell.add(polygon)


# --------------------------------------------------------------------------
# Photocell banks
# --------------------------------------------------------------------------
def bank_n(cell, x, ref_line):
    """NMOS-gate cell above the rfp bus: p+/nwell photocell and hold capacitor."""
    contact = photocell(cell, x + 4.5, 31.5, "p")
    box(cell, MET1, contact[0] - 0.185, contact[1] - 0.15, x + LINE_NB, contact[1] + 0.15)
    stack(cell, x + LINE_NB, contact[1], "m1", "m2")
    tap(cell, x + 2.7, 31.5, x + 3.2, 38.5, "n")
    box(cell, MET1, ref_line - 0.2, 34.85, x + 3.0, 35.15)
    stack(cell, ref_line, 35.0, "m1", "m2")
    box(cell, NWELL, x + 1.5, 30.3, x + 12.5, 39.7)

    # hold capacitor: top plate on nb, bottom plate on the reference
    mim(cell, x + 1.5, 41.4, 27.4)
    box(cell, MET3, ref_line - 0.25, 42.0, x + 1.5, 43.0)
    stack(cell, ref_line, 42.5, "m2", "m3")
    box(cell, MET4, x + 28.9, 42.0, x + LINE_NB + 0.25, 43.0)
    stack(cell, x + LINE_NB, 42.5, "m2", "m4")


def bank_p(cell, x, smoothing):
    """PMOS-gate cell below the rfn bus: n+/pwell photocell in the shared pocket strip."""
    contact = photocell(cell, x + 4.5, -41.9, "n")
    box(cell, MET1, contact[0] - 0.185, contact[1] - 0.15, x + LINE_PB, contact[1] + 0.15)
    stack(cell, x + LINE_PB, contact[1], "m1", "m2")
    tap(cell, x + 11.9, -41.9, x + 12.4, -35.4, "p")
    box(cell, MET1, x + 12.0, -38.85, x + LINE_V, -38.55)
    stack(cell, x + LINE_V, -38.7, "m1", "m2")

    # hold capacitor: top plate on pb, bottom plate on the stage output
    mim(cell, x + 1.5, -78.4, 27.4)
    box(cell, MET3, x + 28.9, -52.5, x + LINE_V + 0.25, -51.5)
    stack(cell, x + LINE_V, -52.0, "m2", "m3")
    box(cell, MET4, x + 28.9, -55.0, x + LINE_PB + 0.25, -54.0)
    stack(cell, x + LINE_PB, -54.5, "m2", "m4")

    # smoothing capacitor: top plate on the stage output, bottom plate on the vss bus
    if smoothing:
        mim(cell, x + 15.7, -46.0, 15.8)
        box(cell, MET4, x + 31.5, -32.0, x + LINE_V + 0.25, -31.0)
        stack(cell, x + LINE_V, -31.5, "m2", "m4")
        box(cell, MET3, x + 20.0, Y_VSS + 0.9, x + 21.0, -46.0)


# --------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------
def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    centred(cell, PIN[layer], x, y, 0.3)


def build():
    lib = gdstk.Library("rect_core", unit=1e-6, precision=1e-9)
    top = lib.new_cell("rect_core")
    right = 4 * PITCH

    # stages from the RF pins to vrail
    for index in range(4):
        stage(top, index, index * PITCH)

    # RF buses
    for sign, name in ((1, "rfp"), (-1, "rfn")):
        box(top, MET3, 0.5, sign * (Y_BUS - 0.4), 3 * PITCH + 16.7, sign * (Y_BUS + 0.4))
        label(top, MET3, name, 1.5, sign * Y_BUS)

    # channel lines between columns
    for index in range(4):
        x = index * PITCH
        box(top, MET2, x + LINE_NB - LINE_W / 2, -7.0, x + LINE_NB + LINE_W / 2, 43.0)
        box(top, MET2, x + LINE_PB - LINE_W / 2, -55.0, x + LINE_PB + LINE_W / 2, 7.0)
        box(top, MET2, x + LINE_V - LINE_W / 2, -53.0, x + LINE_V + LINE_W / 2, 43.0)
        label(top, MET2, f"nb{index + 1}", x + LINE_NB, 20.0)
        label(top, MET2, f"pb{index + 1}", x + LINE_PB, -20.0)
        label(top, MET2, "vrail" if index == 3 else f"v{index + 1}", x + LINE_V, 20.0)
    box(top, MET2, -0.7 - LINE_W / 2, Y_VSS, -0.7 + LINE_W / 2, 43.0)
    label(top, MET2, "vss", -0.7, 20.0)

    # photocell banks
    for index in range(4):
        x = index * PITCH
        ref_line = x - PITCH + LINE_V if index else -0.7
        bank_n(top, x, ref_line)
        bank_p(top, x, smoothing=index < 3)

    # deep-nwell strip of the PMOS-gate photocells, tied to vrail
    box(top, DNWELL, 1.5, -44.9, 3 * PITCH + 16.0, -31.0)
    holes = [gdstk.rectangle((index * PITCH + 3.0, -43.4), (index * PITCH + 14.0, -32.5)) for index in range(4)]
    ring = gdstk.boolean(gdstk.rectangle((1.1, -45.3), (3 * PITCH + 16.4, -30.6)), holes, "not",
                         layer=NWELL[0], datatype=NWELL[1])
    for polygon in ring:
        top.add(polygon)
    x_ring = 3 * PITCH + 15.0
    tap(top, x_ring, -41.0, x_ring + 0.5, -35.0, "n")
    box(top, MET1, x_ring + 0.1, -37.65, 3 * PITCH + LINE_V, -37.35)
    stack(top, 3 * PITCH + LINE_V, -37.5, "m1", "m2")

    # vss bus under the smoothing capacitors
    box(top, MET3, -1.0, Y_VSS - 0.9, right + 33.6, Y_VSS + 0.9)
    stack(top, -0.7, Y_VSS, "m2", "m3")

    # rail smoothing capacitor beyond stage 4
    mim(top, right + 1.7, -15.8, 31.6)
    box(top, MET3, right + 31.6, Y_VSS, right + 33.6, -15.8)
    box(top, MET4, 3 * PITCH + LINE_V - 0.25, 2.0, right + 1.7, 3.0)
    stack(top, 3 * PITCH + LINE_V, 2.5, "m2", "m4")

    # shield over the transistors and isolators, tied to vss
    # It leaves the RF-node bars and crossings open: over them it put 3.6 fF
    # from each of a and b to vss.
    box(top, MET5, -1.5, -0.95, right, 0.95)
    for index in range(4):
        x = index * PITCH
        for u0 in (X_ISO_P, X_ISO_N):
            box(top, MET5, x + u0 - 0.3, -7.0, x + u0 + 3.6, 7.0)
    stack(top, -0.7, 0.0, "m2", "m5")
    stack(top, -0.7, 0.0, "m1", "m2")
    return lib


def main():
    parser = argparse.ArgumentParser(description="Draw the rectifier core.")
    parser.add_argument("--out", default="build/gds/rect_core.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)


if __name__ == "__main__":
    main()
