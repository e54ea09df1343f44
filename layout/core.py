#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  klayout.db drawing of the analog core leaves
# ------------------------------------------------------------------------------
# Usage: core.py [CELL ...]   (every cell when none is named)
# Writes build/gds/CELL.gds with the top cell named as the subcircuit.

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sky130A.map)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1": (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3": (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm": (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
}
PIN_PURPOSE   = 16
LABEL_PURPOSE = 5

# ------------------------------------------------------------------------------
# Rule values used by the drawing (um)
# ------------------------------------------------------------------------------
CUT    = 0.17     # licon and mcon
SD     = 0.29     # source/drain column: cut plus 0.06 to the gate each side
CPITCH = 0.36     # cuts along a column, so mcon spacing (0.19) holds too
ENDCAP = 0.15     # poly past diff
BAR    = 0.26     # met1 bars and wires, wide enough for a via1 across
LEVEL  = 0.50     # pitch of bars and tracks
RING   = 0.29     # tap ring width
CLEAR  = 0.40     # device to ring


def snap(value):
    return round(value / 0.005) * 0.005


class Pen:
    """Draws boxes in um into one cell, through a shift and an optional flip."""

    def __init__(self, cell, x=0.0, y=0.0, flip=False):
        self.cell = cell
        self.layout = cell.layout()
        rot = db.DTrans.M0 if flip else db.DTrans.R0
        self.trans = db.DTrans(rot, db.DVector(x, y))
        self.bounds = db.DBox()

    def box(self, layer, x0, y0, x1, y1, purpose=None):
        number, datatype = LAYERS[layer]
        if purpose is not None:
            datatype = purpose
        index = self.layout.layer(number, datatype)
        shape = self.trans * db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.shapes(index).insert(shape)
        self.bounds += shape
        return shape

    def text(self, layer, name, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        spot = self.trans * db.DPoint(x, y)
        self.cell.shapes(index).insert(db.DText(name, spot.x, spot.y))


# ------------------------------------------------------------------------------
# Contacts, wires and labels
# ------------------------------------------------------------------------------
def via1(pen, x, y):
    pen.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    pen.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    pen.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(pen, x, y):
    pen.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    pen.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    pen.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(pen, x, y):
    pen.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    pen.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    pen.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(pen, layer, x0, y0, x1, y1, width=BAR):
    """Straight wire between two centre points, ends covered by half a width."""
    half = width / 2
    pen.box(layer, min(x0, x1) - half, min(y0, y1) - half,
            max(x0, x1) + half, max(y0, y1) + half)


def port(pen, layer, name, box):
    """Pin box and text on a metal shape of the top cell."""
    pen.box(layer, box.left, box.bottom, box.right, box.top, PIN_PURPOSE)
    pen.text(layer, name, box.center().x, box.center().y)


def mid(box):
    return box.center().y


def reach(pen, bar, x):
    """Stretches a met1 bar or pad sideways so that a via1 fits at x."""
    pen.box("met1", min(bar.left, x - 0.16), bar.bottom, max(bar.right, x + 0.16), bar.top)


def drop(pen, x, *ys):
    """met2 riser at x with a via1 onto met1 at each y."""
    for y in ys:
        via1(pen, x, y)
    wire(pen, "met2", x, min(ys), x, max(ys))


# ------------------------------------------------------------------------------
# Transistor with fingers
# ------------------------------------------------------------------------------
def mos(pen, w, l, gates, cols, up, down, pad="left", lvt=False):
    """Fingers on one diffusion, drawn with the diffusion's lower left at 0, 0.

    gates holds None for a finger of the main gate, or the net of a dummy,
    whose gate is contacted below the diffusion.  cols holds the net of each
    source/drain column.  Nets in up are joined by met1 bars above the device
    (first net nearest), nets in down by bars below.  The main gates share a
    poly bar above the diffusion with its contact at the pad side.  Implants
    and wells are drawn by the ring around the row.  Returns the met1 bars by
    net, the gate pad as "gate" and the outline as "box", in cell coordinates.
    """
    assert len(cols) == len(gates) + 1
    pitch = l + SD
    width = len(cols) * SD + len(gates) * l
    pen.box("diff", 0, 0, width, w)
    if lvt:
        pen.box("lvtn", -0.18, -0.18, width + 0.18, w + 0.18)

    # cuts along each column
    count = int((w - 0.12 - CUT) / CPITCH + 1e-6) + 1
    span = CUT + (count - 1) * CPITCH
    cuts = [(w - span) / 2 + k * CPITCH for k in range(count)]

    bar_y = w + 0.40                  # main poly bar, clear of dummy tops
    top0 = bar_y + 0.33 + 0.20        # first met1 bar above
    bot0 = -0.50 - 0.20               # first met1 bar below
    levels = {}
    for k, net in enumerate(up):
        levels[net] = (top0 + k * LEVEL, top0 + k * LEVEL + BAR)
    for k, net in enumerate(down):
        levels[net] = (bot0 - k * LEVEL - BAR, bot0 - k * LEVEL)
    reach = {net: [] for net in levels}

    # source/drain columns
    for j, net in enumerate(cols):
        cx = j * pitch + SD / 2
        for y in cuts:
            pen.box("licon", cx - CUT / 2, y, cx + CUT / 2, y + CUT)
        lo, hi = levels[net]
        ym = (lo + hi) / 2
        y0 = min(cuts[0] - 0.08, ym - CUT / 2)
        y1 = max(cuts[-1] + CUT + 0.08, ym + CUT / 2)
        pen.box("li", cx - CUT / 2, y0, cx + CUT / 2, y1)
        pen.box("mcon", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, ym + CUT / 2)
        reach[net].append(cx)

    # gate fingers
    mains = []
    for i, net in enumerate(gates):
        gx = SD + i * pitch
        if net is None:
            pen.box("poly", gx, -ENDCAP, gx + l, bar_y)
            mains.append(gx)
            continue
        # dummy, contacted below into its own bar
        # LVS drops a dummy only when its gate, source and drain are one net.
        assert l >= 0.5
        cx = gx + l / 2
        pen.box("poly", gx, -0.50, gx + l, w + ENDCAP)
        pen.box("licon", cx - CUT / 2, -0.42, cx + CUT / 2, -0.25)
        pen.box("npc", cx - 0.185, -0.52, cx + 0.185, -0.15)
        lo, hi = levels[net]
        ym = (lo + hi) / 2
        pen.box("li", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, -0.17)
        pen.box("mcon", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, ym + CUT / 2)
        reach[net].append(cx)

    # main poly bar and its contact
    if pad == "left":
        px = -0.435
        x0, x1 = -0.6, mains[-1] + l
    else:
        px = width + 0.435
        x0, x1 = mains[0], width + 0.6
    pen.box("poly", x0, bar_y, x1, bar_y + 0.33)
    cy = bar_y + 0.165
    pen.box("licon", px - CUT / 2, cy - CUT / 2, px + CUT / 2, cy + CUT / 2)
    pen.box("npc", px - 0.185, bar_y - 0.02, px + 0.185, bar_y + 0.35)
    pen.box("li", px - 0.115, bar_y, px + 0.115, bar_y + 0.33)
    pen.box("mcon", px - CUT / 2, cy - CUT / 2, px + CUT / 2, cy + CUT / 2)
    pins = {"gate": pen.box("met1", px - 0.145, bar_y, px + 0.145, bar_y + 0.33)}

    # met1 bars
    for net, xs in reach.items():
        lo, hi = levels[net]
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.36:
            left, right = (left + right) / 2 - 0.18, (left + right) / 2 + 0.18
        pins[net] = pen.box("met1", left, lo, right, hi)

    pins["box"] = pen.bounds
    return pins


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
def ring(pen, kind, box):
    """Tap ring around box: p-tap to VSS for nfets, n-tap in an n-well for pfets.

    The inside gets the devices' own implant, so the devices carry none.
    Returns the four met1 sides (bottom, top, left, right).
    """
    inner = box.enlarged(db.DVector(CLEAR, CLEAR))
    outer = inner.enlarged(db.DVector(RING, RING))
    well_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    pen.box(well_implant, inner.left + 0.125, inner.bottom + 0.125,
            inner.right - 0.125, inner.top - 0.125)
    if kind == "p":
        pen.box("nwell", outer.left - 0.18, outer.bottom - 0.18,
                outer.right + 0.18, outer.top + 0.18)

    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    metal = []
    for x0, y0, x1, y1 in sides:
        pen.box("tap", x0, y0, x1, y1)
        pen.box(tap_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        pen.box("li", x0, y0, x1, y1)
        metal.append(pen.box("met1", x0, y0, x1, y1))
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 2 * RING - CUT) / 0.5) + 1
        start = (length - CUT - (count - 1) * 0.5) / 2
        for k in range(count):
            s = start + k * 0.5
            if horizontal:
                cx, cy = x0 + s, (y0 + y1) / 2 - CUT / 2
            else:
                cx, cy = (x0 + x1) / 2 - CUT / 2, y0 + s
            pen.box("licon", cx, cy, cx + CUT, cy + CUT)
            pen.box("mcon", cx, cy, cx + CUT, cy + CUT)
    return metal


# ------------------------------------------------------------------------------
# Switch and inverter columns
# ------------------------------------------------------------------------------
# A column is an nfet in the lower row and a pfet above it, flipped, so that
# the nets listed as up on both face the channel between the rows.  S stands
# for the source supply.  Nets listed as down leave past the rings.
STEP = 3.0


def place(cell, columns, kind, y):
    devices = []
    for k, (wn, wp, _, _, cols, up, down, *length) in enumerate(columns):
        supply = "VSS" if kind == "n" else "VDD"
        cols = [supply if net == "S" else net for net in cols]
        down = [supply if net == "S" else net for net in down]
        pen = Pen(cell, k * STEP, y, flip=(kind == "p"))
        w = wn if kind == "n" else wp
        devices.append(mos(pen, w, (length or [0.15])[0], [None], cols, up, down))
    return devices


def pfet_depth(w, up):
    """Distance from a flipped pfet's diffusion edge to its last bar."""
    return w + 0.93 + (len(up) - 1) * LEVEL + BAR


class Tracks:
    """Horizontal met1 tracks, drawn once every riser onto them is known."""

    def __init__(self, pen):
        self.pen = pen
        self.spans = {}

    def tap(self, net, y, x):
        self.spans.setdefault((net, y), []).append(x)

    def draw(self):
        boxes = {}
        for (net, y), xs in self.spans.items():
            box = self.pen.box("met1", min(xs) - 0.16, y - BAR / 2, max(xs) + 0.16, y + BAR / 2)
            boxes.setdefault(net, []).append(box)
        return boxes


def connect(top, tracks, columns, nfets, pfets, track, rn, rp, outer=None, split=None):
    """Risers of the columns onto the channel, the rings and the outer tracks."""
    split = split or {}
    for k, (n, p, column) in enumerate(zip(nfets, pfets, columns)):
        x0 = k * STEP
        _, _, gn, gp, cols, up, down, *length = column
        col1 = x0 + SD + (length or [0.15])[0] + SD / 2

        # gates: one riser when both share the net, else the pfet's lane
        # is moved 0.5 um left along its pad
        if gn == gp:
            drop(top, x0 - 0.435, mid(n["gate"]), track[gn], mid(p["gate"]))
            tracks.tap(gn, track[gn], x0 - 0.435)
        else:
            drop(top, x0 - 0.435, mid(n["gate"]), track[gn])
            reach(top, p["gate"], x0 - 0.935)
            drop(top, x0 - 0.935, track[gp], mid(p["gate"]))
            tracks.tap(gn, track[gn], x0 - 0.435)
            tracks.tap(gp, track[gp], x0 - 0.935)

        # channel side: one riser a net, shared by both rows
        for i, net in enumerate(up):
            x = x0 + 0.145 if cols.index(net) == 0 else col1
            if len(up) == 2 and i == 1:
                x = col1 + 0.2
                reach(top, n[net], x)
                reach(top, p[net], x)
            if net in split:
                drop(top, x, mid(n[net]), track[net])
                drop(top, x, track[split[net]], mid(p[net]))
                tracks.tap(net, track[split[net]], x)
            else:
                drop(top, x, mid(n[net]), track[net], mid(p[net]))
            tracks.tap(net, track[net], x)

        # outer side: supplies strap to their ring, other nets cross it
        for i, net in enumerate(down):
            if net == "S":
                wire(top, "met1", x0 + 0.145, mid(n["VSS"]), x0 + 0.145, mid(rn[0]))
                wire(top, "met1", x0 + 0.145, mid(p["VDD"]), x0 + 0.145, mid(rp[1]))
                continue
            x = x0 + 0.145 if cols.index(net) == 0 else col1
            if i == 1:
                x = col1 + 0.2
                reach(top, n[net], x)
                reach(top, p[net], x)
            y_n, y_p = outer[net]
            drop(top, x, mid(n[net]), y_n)
            drop(top, x, mid(p[net]), y_p)
            tracks.tap(net, y_n, x)
            tracks.tap(net, y_p, x)


def outline(devices, margin=0.6):
    box = db.DBox()
    for device in devices:
        box += device["box"]
    return box.enlarged(db.DVector(margin, 0))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def int_cap(layout):
    cell = layout.create_cell("int_cap")
    top = Pen(cell)

    # VG and IOUT leave outward past the rings, so that the supply rings
    # lie between them and the control wires of the middle channel.
    columns = [
        # nfet  pfet  gate n   gate p   source/drain      up               down
        (0.42, 0.84, "RST",   "RST",   ["S", "RSTB"],    ["RSTB"],        ["S"]),
        (0.42, 0.84, "RSTB",  "RSTB",  ["S", "RSTD"],    ["RSTD"],        ["S"]),
        (0.42, 0.84, "RSTD",  "RSTD",  ["S", "RSTB2"],   ["RSTB2"],       ["S"]),
        (0.42, 0.84, "RSTB2", "RSTB2", ["S", "RSTD2"],   ["RSTD2"],       ["S"]),
        (0.42, 0.84, "INTEG", "INTEG", ["S", "HLDB"],    ["HLDB"],        ["S"]),
        (0.42, 0.84, "HLDB",  "HLDB",  ["S", "HLD"],     ["HLD"],         ["S"]),
        (0.42, 0.42, "RSTB2", "RSTD2", ["VB", "MID"],    ["VB", "MID"],   []),
        (2.00, 2.00, "RSTD2", "RSTB2", ["INT", "MID"],   ["INT", "MID"],  []),
        (0.65, 0.65, "RSTD",  "RSTB2", ["MID", "VG"],    ["MID"],         ["VG"]),
        (0.42, 0.42, "RSTB2", "RSTD",  ["VG", "VG"],     [],              ["VG"]),
        (0.75, 0.75, "HLD",   "HLDB",  ["VG", "IOUT"],   [],              ["VG", "IOUT"]),
        (0.42, 0.42, "HLDB",  "HLD",   ["VG", "VG"],     [],              ["VG"]),
    ]
    nfets = place(cell, columns, "n", 0)
    rn = ring(top, "n", outline(nfets))

    # middle channel
    # MID has a track at each edge, joined clear of the reset gate risers.
    # RSTB must stay away from MID, because it switches while the VG side is
    # still closed and its coupling into MID ends on VG (about 0.3 fC a fF).
    order = ["MID", "RST", "INTEG", "RSTB", "RSTD", "RSTB2", "RSTD2", "HLDB", "HLD", "VB", "INT",
             "MID pfet"]
    track = {net: rn[1].top + 0.6 + i * LEVEL for i, net in enumerate(order)}
    depth = max(pfet_depth(c[1], c[5]) for c in columns)
    yp = track[order[-1]] + BAR / 2 + 0.5 + RING + CLEAR + depth
    pfets = place(cell, columns, "p", yp)
    rp = ring(top, "p", outline(pfets))

    # outer tracks, VG nearest the rings
    outer = {"VG":   (rn[0].bottom - 0.6, rp[1].top + 0.6),
             "IOUT": (rn[0].bottom - 1.1, rp[1].top + 1.1)}
    tracks = Tracks(top)
    connect(top, tracks, columns, nfets, pfets, track, rn, rp, outer, {"MID": "MID pfet"})
    x_mid = 9 * STEP + 1.0
    drop(top, x_mid, track["MID"], track["MID pfet"])
    tracks.tap("MID", track["MID"], x_mid)
    tracks.tap("MID", track["MID pfet"], x_mid)

    # capacitor right of the rows, top plate on VG
    right = max(rn[3].right, rp[3].right)
    x_vg, x_io = right + 1.0, right + 1.5
    for net, x in (("VG", x_vg), ("IOUT", x_io)):
        drop(top, x, *outer[net])
        for y in outer[net]:
            tracks.tap(net, y, x)
    side = 22.21
    cx0 = x_io + 2.2
    cy0 = (rn[0].bottom + rp[1].top) / 2 - side / 2
    top.box("met3", cx0 - 0.3, cy0 - 0.3, cx0 + side + 0.3, cy0 + side + 0.3)
    top.box("capm", cx0, cy0, cx0 + side, cy0 + side)

    # Top plate contacts in one column on the feed side.  Magic counts met4
    # over capm as met4 to bottom plate, which capm screens in silicon, so a
    # full met4 plate would add about 40 fF to the extracted capacitor.
    top.box("met4", cx0 + 0.25, cy0 + 0.25, cx0 + 0.85, cy0 + side - 0.25)
    count = 16
    pitch = (side - 1.0) / (count - 1)
    for j in range(count):
        vx, vy = cx0 + 0.55, cy0 + 0.5 + j * pitch
        top.box("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)

    # VG into the top plate, well clear of the bottom plate on met3
    y_vg = outer["VG"][1] - 1.0
    wire(top, "met2", x_vg, outer["VG"][1], x_vg, y_vg)
    via2(top, x_vg, y_vg)
    via3(top, x_vg, y_vg)
    wire(top, "met4", x_vg, y_vg, cx0 + 1.0, y_vg, width=0.5)

    # INT into a tab of the bottom plate, since via2 must keep off capm
    x_int = cx0 - 0.8
    tracks.tap("INT", track["INT"], x_int)
    via1(top, x_int, track["INT"])
    via2(top, x_int, track["INT"])
    wire(top, "met3", x_int, track["INT"], cx0, track["INT"], width=0.5)

    # ports
    boxes = tracks.draw()
    for net in ["RST", "INTEG", "VB", "INT", "VG", "IOUT"]:
        port(top, "met1", net, boxes[net][0])
    port(top, "met1", "VDD", rp[1])
    port(top, "met1", "VSS", rn[0])
    return cell


def input_stage(layout):
    cell = layout.create_cell("input_stage")
    top = Pen(cell)

    # test-mode inverters and the two T-switches with their parks
    columns = [
        # nfet  pfet  gate n  gate p  source/drain        up                 down
        (0.42, 0.84, "TM",   "TM",   ["S", "TMB"],       ["TMB"],           ["S"]),
        (0.42, 0.84, "TMB",  "TMB",  ["S", "TMD"],       ["TMD"],           ["S"]),
        (0.84, 0.84, "TMB",  "TMD",  ["PD", "PDM"],      ["PD", "PDM"],     []),
        (0.84, 0.84, "TMB",  "TMD",  ["PDM", "IN"],      ["PDM", "IN"],     []),
        (0.84, 0.84, "TMD",  "TMB",  ["PDM", "VB"],      ["PDM", "VB"],     []),
        (0.84, 0.84, "TMD",  "TMB",  ["ATEST", "ATM"],   ["ATEST", "ATM"],  []),
        (0.84, 0.84, "TMD",  "TMB",  ["ATM", "IN"],      ["ATM", "IN"],     []),
        (0.84, 0.84, "TMB",  "TMD",  ["ATM", "VB"],      ["ATM", "VB"],     []),
    ]

    # nfet row: switches, then the NMOS pair and the NG decoupling
    # XN2 is four fingers of 2/4 and XN1 one finger of the same size beside
    # it.  They take no dummies, because their ratio only sets how closely
    # IN follows VB.
    nfets = place(cell, columns, "n", 0)
    x_n1, x_n2, x_cng = 25.0, 31.6, 59.6
    n1 = mos(Pen(cell, x_n1, 0), 2, 4, [None], ["VB", "NG"], ["NG", "VB"], [])
    n2 = mos(Pen(cell, x_n2, 0), 2, 4, [None] * 4, ["IN", "GP", "IN", "GP", "IN"], ["GP", "IN"], [])
    cng = mos(Pen(cell, x_cng, 0), 8, 8, [None], ["VB", "VB"], ["VB"], [])
    rn = ring(top, "n", outline(nfets + [n1, n2, cng]))

    # middle channel
    order = ["TM", "TMB", "TMD", "PD", "PDM", "ATEST", "ATM", "IN", "VB", "NG", "GP"]
    track = {net: rn[1].top + 0.6 + i * LEVEL for i, net in enumerate(order)}

    # pfet row: switches, then the two cascodes over the middle of XN2,
    # where their risers miss those of the nfets
    x_p1c, x_p2c = 33.0, 37.0
    depth = max([pfet_depth(c[1], c[5]) for c in columns] + [pfet_depth(8, ["GP"])])
    yp = track[order[-1]] + BAR / 2 + 0.5 + RING + CLEAR + depth
    pfets = place(cell, columns, "p", yp)
    p1c = mos(Pen(cell, x_p1c, yp, flip=True), 8, 0.5, [None, None],
              ["P1M", "GP", "P1M"], ["GP"], ["P1M"])
    p2c = mos(Pen(cell, x_p2c, yp, flip=True), 4, 1, [None], ["P2M", "NG"], ["NG"], ["P2M"])
    rp = ring(top, "p", outline(pfets + [p1c, p2c]))

    # upper channel and the diode row above it
    # XP1M is four fingers of 16/16 between dummies tied to VDD.  XP2M, one
    # finger, sits on its own diffusion at the right end: beside XP1M its
    # dummy would have to be tied to P2M, which would put 2 pF on P2M.
    # The quarter copy needs no centroid, since its ratio only sets how
    # closely IN follows VB.
    upper = {net: rp[1].top + 0.6 + i * LEVEL for i, net in enumerate(["P1M", "P2M", "GP"])}
    yc = upper["GP"] + BAR / 2 + 0.5 + RING + CLEAR + pfet_depth(16, ["P1M"])
    main = mos(Pen(cell, 0, yc, flip=True), 16, 16, ["VDD"] + [None] * 4 + ["VDD"],
               ["VDD", "VDD", "P1M", "VDD", "P1M", "VDD", "VDD"], ["P1M"], ["VDD"])
    x_p2m = 99.5
    p2m = mos(Pen(cell, x_p2m, yc, flip=True), 16, 16, [None], ["VDD", "P2M"], ["P2M"], ["VDD"],
              pad="right")
    rc = ring(top, "p", outline([main, p2m]))

    tracks = Tracks(top)
    connect(top, tracks, columns, nfets, pfets, track, rn, rp)

    def riser(net, x, y_pin, y_track):
        drop(top, x, y_pin, y_track)
        tracks.tap(net, y_track, x)

    # NMOS pair and decoupling
    riser("NG", x_n1 - 0.435, mid(n1["gate"]), track["NG"])
    riser("VB", x_n1 + 0.145, mid(n1["VB"]), track["VB"])
    riser("NG", x_n1 + 4.435, mid(n1["NG"]), track["NG"])
    riser("NG", x_n2 - 0.435, mid(n2["gate"]), track["NG"])
    riser("GP", x_n2 + 4.435, mid(n2["GP"]), track["GP"])
    riser("IN", x_n2 + 8.725, mid(n2["IN"]), track["IN"])
    riser("NG", x_cng - 0.435, mid(cng["gate"]), track["NG"])
    riser("VB", x_cng + 0.145, mid(cng["VB"]), track["VB"])

    # cascodes
    riser("GP", x_p1c - 0.435, mid(p1c["gate"]), track["GP"])
    riser("GP", x_p1c + 0.935, mid(p1c["GP"]), track["GP"])
    riser("P1M", x_p1c + 0.145, mid(p1c["P1M"]), upper["P1M"])
    riser("GP", x_p2c - 0.435, mid(p2c["gate"]), track["GP"])
    riser("NG", x_p2c + 1.435, mid(p2c["NG"]), track["NG"])
    riser("P2M", x_p2c + 0.145, mid(p2c["P2M"]), upper["P2M"])

    # diode row
    riser("GP", -0.435, mid(main["gate"]), upper["GP"])
    riser("P1M", 4 * 16.29 + 0.145, mid(main["P1M"]), upper["P1M"])
    riser("GP", x_p2m + 17.015, mid(p2m["gate"]), upper["GP"])
    riser("P2M", x_p2m + 16.435, mid(p2m["P2M"]), upper["P2M"])
    for x in [k * 16.29 + 0.145 for k in (0, 3, 6)] + [x_p2m + 0.145]:
        wire(top, "met1", x, mid(main["VDD"] if x < x_p2m else p2m["VDD"]), x, mid(rc[1]))

    # GP down past the cascode row, and the two n-well rings joined
    x_gp = rp[3].right + 1.0
    drop(top, x_gp, track["GP"], upper["GP"])
    tracks.tap("GP", track["GP"], x_gp)
    tracks.tap("GP", upper["GP"], x_gp)
    x_vdd = max(rp[2].left, rc[2].left) + 0.145
    drop(top, x_vdd, mid(rp[1]), mid(rc[0]))

    # ports
    boxes = tracks.draw()
    for net in ["PD", "ATEST", "TM", "VB", "GP"]:
        port(top, "met1", net, boxes[net][0])
    port(top, "met1", "VDD", rc[1])
    port(top, "met1", "VSS", rn[0])
    return cell


def updown_copy(layout):
    cell = layout.create_cell("updown_copy")
    top = Pen(cell)

    # park delay inverters, the park and the four steering switches
    columns = [
        # nfet  pfet  gate n   gate p   source/drain       up                down   L
        (0.42, 0.84, "INTEG", "INTEG", ["S", "D1"],       ["D1"],           ["S"], 0.5),
        (0.42, 0.84, "D1",    "D1",    ["S", "D2"],       ["D2"],           ["S"], 0.5),
        (0.42, 0.84, "D2",    "D2",    ["S", "PARK"],     ["PARK"],         ["S"], 0.5),
        (0.42, 0.84, "PARK",  "PARK",  ["S", "PARKB"],    ["PARKB"],        ["S"]),
        (1.26, 1.26, "PARK",  "PARKB", ["IOUT", "VB"],    ["IOUT", "VB"],   []),
        (0.42, 0.42, "PARKB", "PARK",  ["IOUT", "IOUT"],  ["IOUT"],         []),
        (0.84, 0.84, "SW",    "SWB",   ["FALL", "IOUT"],  ["FALL", "IOUT"], []),
        (0.84, 0.84, "SWB",   "SW",    ["FALL", "VB"],    ["FALL", "VB"],   []),
        (0.84, 0.84, "SWB",   "SW",    ["RISE", "IOUT"],  ["RISE", "IOUT"], []),
        (0.84, 0.84, "SW",    "SWB",   ["RISE", "VB"],    ["RISE", "VB"],   []),
    ]

    # NMOS mirror, ND and NO as fingers A A B B B B A A between dummies
    # ND (A) and NO (B) share their centroid, so a linear gradient across
    # the row cancels, and each pair of fingers shares its drain.  The
    # dummies are tied wholly to VSS, which LVS drops.
    mirror_cols = ["S", "S", "A", "S", "B", "S", "B", "S", "A", "S", "S"]
    nm = mos(Pen(cell, 0, 0), 10, 16, ["VSS"] + [None] * 8 + ["VSS"],
             [{"S": "VSS", "A": "ND", "B": "NO"}[c] for c in mirror_cols],
             ["ND", "NO"], ["VSS"])
    rnm = ring(top, "n", outline([nm]))
    lower = {net: rnm[1].top + 0.6 + i * LEVEL for i, net in enumerate(["ND", "NO", "RD"])}

    # nfet row: switches, the two NMOS cascodes as four fingers each and
    # the cascode bias diode
    y_s = lower["RD"] + BAR / 2 + 0.5 + RING + CLEAR + 0.96
    nfets = place(cell, columns, "n", y_s)
    x_ndc, x_noc, x_bn = 32.0, 38.0, 44.0
    ndc = mos(Pen(cell, x_ndc, y_s), 10, 0.5, [None] * 4,
              ["ND", "RD", "ND", "RD", "ND"], ["RD"], ["ND"])
    noc = mos(Pen(cell, x_noc, y_s), 10, 0.5, [None] * 4,
              ["NO", "RISE", "NO", "RISE", "NO"], ["RISE"], ["NO"])
    bn = mos(Pen(cell, x_bn, y_s), 1, 8, [None], ["VSS", "VCN"], ["VCN"], ["VSS"])
    rn = ring(top, "n", outline(nfets + [ndc, noc, bn]))

    # middle channel, IOUT kept two tracks from SW and SWB
    order = ["INTEG", "D1", "D2", "PARK", "PARKB", "SW", "SWB", "FALL", "RISE", "VB",
             "IOUT", "RD", "VCN"]
    track = {net: rn[1].top + 0.6 + i * LEVEL for i, net in enumerate(order)}
    top_m = track[order[-1]] + BAR / 2

    # pfet row: switches flipped, then the PMOS cascodes upright, so that
    # their drains face the middle channel and GP stays out of it
    depth = max(pfet_depth(c[1], c[5]) for c in columns)
    yp = top_m + 0.5 + RING + CLEAR + depth
    pfets = place(cell, columns, "p", yp)
    x_fc, x_rc, x_bc, x_bm = 50.0, 55.0, 60.0, 64.0
    y_c = top_m + 0.5 + RING + CLEAR + 0.96
    fc = mos(Pen(cell, x_fc, y_c), 8, 0.5, [None, None], ["FM", "FALL", "FM"], ["FM"], ["FALL"])
    rc = mos(Pen(cell, x_rc, y_c), 8, 0.5, [None, None], ["RM", "RD", "RM"], ["RM"], ["RD"])
    bc = mos(Pen(cell, x_bc, y_c), 4, 0.5, [None], ["BM", "VCN"], ["BM"], ["VCN"])
    bm = mos(Pen(cell, x_bm, y_c), 4, 4, [None], ["VDD", "BM"], ["BM"], ["VDD"])
    rp = ring(top, "p", outline(pfets + [fc, rc, bc, bm]))

    # upper channel and the PMOS copies, fingers A A B B B B A A as below
    # The fingers are 16/16 and the cascodes 8/0.5, as in the input stage,
    # because the models are binned by finger size and a different split
    # moves the copy ratio by several percent.
    upper = {net: rp[1].top + 0.6 + i * LEVEL for i, net in enumerate(["FM", "RM", "GP"])}
    ym = upper["GP"] + BAR / 2 + 0.5 + RING + CLEAR + pfet_depth(16, ["FM", "RM"])
    pm = mos(Pen(cell, 0, ym, flip=True), 16, 16, ["VDD"] + [None] * 8 + ["VDD"],
             [{"S": "VDD", "A": "FM", "B": "RM"}[c] for c in mirror_cols],
             ["FM", "RM"], ["VDD"])
    rpm = ring(top, "p", outline([pm]))

    tracks = Tracks(top)
    connect(top, tracks, columns, nfets, pfets, track, rn, rp)

    def riser(net, x, y_pin, y_track):
        drop(top, x, y_pin, y_track)
        tracks.tap(net, y_track, x)

    # NMOS mirror: risers at the right-hand A and B fingers, clear of the
    # cascodes above
    pitch_nm = 16.29
    riser("RD", -0.435, mid(nm["gate"]), lower["RD"])
    riser("ND", 8 * pitch_nm + 0.145, mid(nm["ND"]), lower["ND"])
    riser("NO", 6 * pitch_nm + 0.145, mid(nm["NO"]), lower["NO"])
    for k in (0, 5, 10):
        x = k * pitch_nm + 0.145
        wire(top, "met1", x, mid(nm["VSS"]), x, mid(rnm[0]))

    # NMOS cascodes and their bias diode
    for x0, device, drain, source in ((x_ndc, ndc, "RD", "ND"), (x_noc, noc, "RISE", "NO")):
        riser("VCN", x0 - 0.435, mid(device["gate"]), track["VCN"])
        riser(drain, x0 + 0.935, mid(device[drain]), track[drain])
        riser(source, x0 + 0.145, mid(device[source]), lower[source])

    riser("VCN", x_bn - 0.435, mid(bn["gate"]), track["VCN"])
    riser("VCN", x_bn + 8.435, mid(bn["VCN"]), track["VCN"])
    wire(top, "met1", x_bn + 0.145, mid(bn["VSS"]), x_bn + 0.145, mid(rn[0]))

    # PMOS cascodes
    for x0, device, drain, source in ((x_fc, fc, "FALL", "FM"), (x_rc, rc, "RD", "RM")):
        riser("GP", x0 - 0.435, mid(device["gate"]), upper["GP"])
        riser(drain, x0 + 0.935, mid(device[drain]), track[drain])
        riser(source, x0 + 0.145, mid(device[source]), upper[source])

    # bias copy and its cascode
    # Both are 4 um wide, so their BM bars sit at one height and join in the row.
    riser("GP", x_bc - 0.435, mid(bc["gate"]), upper["GP"])
    riser("VCN", x_bc + 0.935, mid(bc["VCN"]), track["VCN"])
    riser("GP", x_bm - 0.435, mid(bm["gate"]), upper["GP"])
    wire(top, "met1", x_bc + 0.145, mid(bc["BM"]), x_bm + 4.435, mid(bm["BM"]))
    wire(top, "met1", x_bm + 0.145, mid(bm["VDD"]), x_bm + 0.145, mid(rp[0]))

    # PMOS copies
    riser("GP", -0.435, mid(pm["gate"]), upper["GP"])
    riser("FM", 8 * pitch_nm + 0.145, mid(pm["FM"]), upper["FM"])
    riser("RM", 6 * pitch_nm + 0.145, mid(pm["RM"]), upper["RM"])
    for k in (0, 5, 10):
        x = k * pitch_nm + 0.145
        wire(top, "met1", x, mid(pm["VDD"]), x, mid(rpm[1]))

    # RD between the channels, right of the nfet row
    x_rd = rn[3].right + 1.0
    drop(top, x_rd, lower["RD"], track["RD"])
    tracks.tap("RD", lower["RD"], x_rd)
    tracks.tap("RD", track["RD"], x_rd)

    # rings of one supply joined at the left
    x_vss = max(rnm[2].left, rn[2].left) + 0.145
    drop(top, x_vss, mid(rnm[1]), mid(rn[0]))
    x_vdd = max(rp[2].left, rpm[2].left) + 0.145
    drop(top, x_vdd, mid(rp[1]), mid(rpm[0]))

    # ports
    boxes = tracks.draw()
    for net in ["SW", "SWB", "INTEG", "IOUT", "VB", "GP"]:
        port(top, "met1", net, boxes[net][0])
    port(top, "met1", "VDD", rpm[1])
    port(top, "met1", "VSS", rnm[0])
    return cell


# ------------------------------------------------------------------------------
# Interdigitated finger rows and poly resistors
# ------------------------------------------------------------------------------
LAYERS.update({"polyres": (66, 13), "rpm": (86, 20)})

RES_W     = 0.35   # res_high_po width
RES_HEAD  = 2.08   # contact head, licon slot 0.19 x 2.0
RES_PITCH = 0.83   # strip pitch, poly.9 spacing 0.48


def fingers(pen, w, l, gates, cols, up, down, lvt=False):
    """Fingers on one diffusion, each gate contacted above on its own net.

    gates holds the net of each finger and cols the net of each source/drain
    column.  Gate nets in up get met1 tracks above (first net nearest), and
    source/drain nets in down get bars below.  A dummy is a finger whose gate
    and both columns are one net.  Returns tracks as "g:NET", bars by net and
    the outline as "box", in cell coordinates.
    """
    assert len(cols) == len(gates) + 1
    assert l >= 0.5
    pitch = l + SD
    width = len(cols) * SD + len(gates) * l
    pen.box("diff", 0, 0, width, w)
    if lvt:
        pen.box("lvtn", -0.18, -0.18, width + 0.18, w + 0.18)

    # cuts along each column
    count = int((w - 0.12 - CUT) / CPITCH + 1e-6) + 1
    span = CUT + (count - 1) * CPITCH
    cuts = [(w - span) / 2 + k * CPITCH for k in range(count)]

    contact = w + 0.33                # poly licon, clear of the diffusion
    top0 = contact + 0.55
    bot0 = -0.45
    levels = {}
    for k, net in enumerate(up):
        levels["g:" + net] = (top0 + k * LEVEL, top0 + k * LEVEL + BAR)
    for k, net in enumerate(down):
        levels[net] = (bot0 - k * LEVEL - BAR, bot0 - k * LEVEL)
    reach = {key: [] for key in levels}

    # source/drain columns, strapped below
    for j, net in enumerate(cols):
        cx = j * pitch + SD / 2
        for y in cuts:
            pen.box("licon", cx - CUT / 2, y, cx + CUT / 2, y + CUT)
        lo, hi = levels[net]
        ym = (lo + hi) / 2
        pen.box("li", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, cuts[-1] + CUT + 0.08)
        pen.box("mcon", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, ym + CUT / 2)
        reach[net].append(cx)

    # gate fingers, contacted above
    for i, net in enumerate(gates):
        gx = SD + i * pitch
        cx = gx + l / 2
        pen.box("poly", gx, -ENDCAP, gx + l, contact + CUT + 0.08)
        pen.box("licon", cx - CUT / 2, contact, cx + CUT / 2, contact + CUT)
        pen.box("npc", cx - 0.185, contact - 0.10, cx + 0.185, contact + CUT + 0.10)
        lo, hi = levels["g:" + net]
        ym = (lo + hi) / 2
        pen.box("li", cx - CUT / 2, contact - 0.08, cx + CUT / 2, ym + CUT / 2)
        pen.box("mcon", cx - CUT / 2, ym - CUT / 2, cx + CUT / 2, ym + CUT / 2)
        reach["g:" + net].append(cx)

    # Every bar runs past both ends, so that risers of many nets find room
    # beside a small device.
    pins = {}
    for key, xs in reach.items():
        lo, hi = levels[key]
        pins[key] = pen.box("met1", min(min(xs) - 0.145, -0.5), lo, max(max(xs) + 0.145, width + 0.5), hi)
    pins["box"] = pen.bounds
    return pins


def res_strip(pen, x, l):
    """res_high_po strip of body length l with its bottom at 0; returns its heads (li)."""
    top = l + 2 * RES_HEAD
    pen.box("poly", x, 0, x + RES_W, top)
    pen.box("npc", x - 0.095, -0.095, x + RES_W + 0.095, top + 0.095)
    pen.box("polyres", x, RES_HEAD, x + RES_W, RES_HEAD + l)
    heads = []
    # each slot against its end of the body: 0.08 of poly and 0.175 of npc
    # (licon.15 asks 0.1) lie beyond it, and its li encloses it by 0.08
    for cut in (0.08, l + RES_HEAD):
        pen.box("licon", x + 0.08, cut, x + 0.27, cut + 2.0)
        heads.append(pen.box("li", x, cut - 0.08, x + RES_W, cut + 2.08))
    return heads


def res_row(pen, x0, plan):
    """Strips side by side from x0, and their implants.

    plan holds ("dummy", l) for a dummy strip tied to VSS at both heads, or
    (l, segments, first, last) for a resistor folded into an even number of
    strips, with both terminals on the bottom heads.  Returns (net, met1 pad)
    for every terminal.
    """
    pins = []
    x = x0
    tallest = 0.0
    for item in plan:
        if item[0] == "dummy":
            l = item[1]
            res_strip(pen, x, l)
            for y in (0.095, l + 2 * RES_HEAD - 0.265):
                pen.box("mcon", x + 0.09, y, x + 0.26, y + CUT)
            strap = pen.box("met1", x + 0.015, 0.02, x + 0.335, l + 2 * RES_HEAD - 0.02)
            pins.append(("VSS", db.DBox(strap.left, strap.bottom, strap.right, strap.bottom + 0.32)))
            tallest = max(tallest, l)
            x += RES_PITCH
            continue
        l, segments, first, last = item
        assert segments % 2 == 0
        xs = []
        for k in range(segments):
            res_strip(pen, x, l)
            xs.append(x)
            x += RES_PITCH
        # links between neighbours, alternately on top and bottom heads
        for k in range(segments - 1):
            y0 = l + 2 * RES_HEAD - 0.5 if k % 2 == 0 else 0
            pen.box("li", xs[k], y0, xs[k + 1] + RES_W, y0 + 0.5)
        for net, sx in ((first, xs[0]), (last, xs[-1])):
            pen.box("mcon", sx + 0.09, 0.095, sx + 0.26, 0.265)
            pins.append((net, pen.box("met1", sx + 0.015, 0.02, sx + 0.335, 0.34)))
        tallest = max(tallest, l)
    right = x - RES_PITCH + RES_W
    top = tallest + 2 * RES_HEAD
    pen.box("psdm", x0 - 0.11, -0.11, right + 0.11, top + 0.11)
    pen.box("rpm", x0 - 0.46, -0.2, right + 0.46, top + 0.2)
    return pins


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def comparator(layout):
    cell = layout.create_cell("comparator")
    top = Pen(cell)
    gap = 3.0
    labels = {}

    def block(name, kind, supply, draw):
        """Devices of one ring in a child cell; returns it with its pins."""
        child = layout.create_cell("comparator_" + name)
        pen = Pen(child)
        found = draw(child)
        outline = db.DBox()
        for _, box, _ in found:
            outline += box
        for dev in draw.boxes:
            outline += dev

        # An outline of odd 5 nm steps would centre the ring's contacts off
        # grid, so it is widened to whole 10 nm steps.
        width = math.ceil(round(outline.width() / 0.01, 3)) * 0.01
        height = math.ceil(round(outline.height() / 0.01, 3)) * 0.01
        outline = db.DBox(outline.left, outline.bottom, snap(outline.left + width),
                          snap(outline.bottom + height))
        sides = ring(pen, kind, outline)
        for net, box, _ in found:
            if net == supply and box.top < outline.bottom + 1.5:
                # supply bars below a device strap down to the ring
                x = box.left + 0.145
                wire(pen, "met1", x, mid(box), x, mid(sides[0]))
        found = [item for item in found
                 if not (item[0] == supply and item[1].top < outline.bottom + 1.5)]
        found.append((supply, sides[1], None))
        return child, found, False

    def turned(made_block):
        """A block whose drain bars, below its devices, face the channel.

        Its inputs then rise from the left end of their tracks rather than
        across the devices.
        """
        child, found, _ = made_block
        found = [(net, box, box.left + 0.16 if net in ("INP", "INN") else prefer)
                 for net, box, prefer in found]
        return child, found, True

    def device(found, boxes, dev, nets):
        """Collects a device's pins, renamed from its keys to nets."""
        for key, net in nets.items():
            found.append((net, dev[key], None))
        boxes.append(dev["box"])

    def pair_row(child, x, w, l, tail, inputs, drains, lvt=False, outer=False):
        """Interdigitated pair with a dummy at each end.

        The tail bar runs between the two drain bars, which would otherwise
        couple across the whole row, unless it must be outermost.
        """
        in_a, in_b = inputs
        out_a, out_b = drains
        gates = [tail] + [in_a] * 2 + [in_b] * 4 + [in_a] * 2 + [tail]
        cols = [tail, tail, out_a, tail, out_b, tail, out_b, tail, out_a, tail, tail]
        return fingers(Pen(child, x, 0), w, l, gates, cols,
                       [in_a, in_b, tail], [out_a, out_b, tail] if outer else [out_a, tail, out_b], lvt)

    def pair_nets(tail, inputs, drains):
        nets = {"g:" + net: net for net in inputs + (tail,)}
        nets.update({net: net for net in drains + (tail,)})
        return nets

    # first-stage nfets, tail left of the pair
    def draw_n1(child):
        found, draw_n1.boxes = [], []
        tail = mos(Pen(child, 0.6, 0), 6, 2, [None] * 2, ["VSS", "TN", "VSS"], ["TN"], ["VSS"])
        device(found, draw_n1.boxes, tail, {"gate": "NB", "TN": "TN", "VSS": "VSS"})
        x = tail["box"].right + gap
        pair = pair_row(child, x, 5, 3, "TN", ("INP", "INN"), ("A1", "A2"))
        device(found, draw_n1.boxes, pair, pair_nets("TN", ("INP", "INN"), ("A1", "A2")))
        return found

    # second-stage pairs, one in each row
    def second(tail_net, inputs, w, l, lvt):
        def draw(child):
            found, draw.boxes = [], []
            pair = pair_row(child, 0.6, w, l, tail_net, inputs, ("F1", "F2"), lvt)
            device(found, draw.boxes, pair, pair_nets(tail_net, inputs, ("F1", "F2")))
            x = pair["box"].right + gap
            tail = mos(Pen(child, x, 0), 8, 2, [None], ["VSS", tail_net], [tail_net], ["VSS"])
            device(found, draw.boxes, tail, {"gate": "NB", tail_net: tail_net, "VSS": "VSS"})
            return found
        return draw

    # Third stage in columns, each nfet below the pfet that shares its drain
    # or gate, so that its nets cross the channel straight.  O3 and O4 are
    # slow nodes, so G3 and O3 rise from opposite ends of their bars, and
    # XT4 keeps O4 away from its own gate pad and from the O3 pad of XM4.
    third = [0.6]
    for right in (2.87 + 0.5, 2.58 + 0.6, 0.73):
        third.append(third[-1] + right + gap + 0.6)
    lanes = {"G3": third[0] - 0.3, "S3": third[0] + 1.45, "O3": third[0] + 3.2}

    def draw_n3(child):
        found, draw_n3.boxes = [], []
        pair = fingers(Pen(child, third[0], 0), 2, 1, ["F2", "F1"], ["G3", "S3", "O3"],
                       ["F2", "F1"], ["S3", "G3", "O3"])
        device(found, draw_n3.boxes, pair, {"g:F2": "F2", "g:F1": "F1"})
        found += [(net, pair[net], lanes[net]) for net in ("G3", "S3", "O3")]
        sink = mos(Pen(child, third[1], 0), 4, 2, [None], ["O4", "VSS"], ["O4"], ["VSS"], "right")
        device(found, draw_n3.boxes, sink, {"gate": "NB", "O4": "O4", "VSS": "VSS"})
        for x, (w, gate, drain) in zip(third[2:], ((0.42, "O4", "XC"), (1, "XC", "OUT"))):
            dev = mos(Pen(child, x, 0), w, 0.15, [None], ["VSS", drain], [drain], ["VSS"])
            device(found, draw_n3.boxes, dev, {"gate": gate, drain: drain, "VSS": "VSS"})
        x = dev["box"].right + gap + 0.6
        tail = mos(Pen(child, x, 0), 12, 2, [None], ["VSS", "S3"], ["S3"], ["VSS"])
        device(found, draw_n3.boxes, tail, {"gate": "NB", "S3": "S3", "VSS": "VSS"})
        return found

    # The tails are single wide fingers.  The kit's mismatch of a narrow
    # finger is well above its share of the whole device, and four 6 um
    # fingers of XTP tripled the spread of the lower trip point.

    # pfets, drawn upright and placed flipped
    def draw_pt(child):
        found, draw_pt.boxes = [], []
        tail = mos(Pen(child, 0.6, 0), 24, 2, [None], ["VDD", "TP"], ["TP"], ["VDD"])
        device(found, draw_pt.boxes, tail, {"gate": "PB", "TP": "TP", "VDD": "VDD"})
        return found

    def draw_p3(child):
        found, draw_p3.boxes = [], []
        load = fingers(Pen(child, third[0], 0), 3, 1, ["G3", "G3"], ["G3", "VDD", "O3"],
                       ["G3"], ["O3", "G3", "VDD"], True)
        device(found, draw_p3.boxes, load, {"VDD": "VDD"})
        found += [(net, load[key], lanes[net]) for key, net in (("g:G3", "G3"), ("G3", "G3"), ("O3", "O3"))]
        for x, (w, l, gate, drain, lvt) in zip(third[1:], ((1, 0.5, "O3", "O4", True),
                                                           (0.84, 0.15, "O4", "XC", False),
                                                           (2, 0.15, "XC", "OUT", False))):
            dev = mos(Pen(child, x, 0), w, l, [None], ["VDD", drain], [drain], ["VDD"], lvt=lvt)
            device(found, draw_p3.boxes, dev, {"gate": gate, drain: drain, "VDD": "VDD"})
        return found

    # PMOS pair, its well on the filtered NWB
    def draw_p1(child):
        found, draw_p1.boxes = [], []
        pair = pair_row(child, 0, 25, 3, "TP", ("INP", "INN"), ("B1", "B2"), True, outer=True)
        device(found, draw_p1.boxes, pair, pair_nets("TP", ("INP", "INN"), ("B1", "B2")))
        return found

    # well filter capacitor, an nfet with its gate on NWB
    def draw_cw(child):
        found, draw_cw.boxes = [], []
        cap = mos(Pen(child, 0.6, 0), 10, 10, [None], ["VSS", "VSS"], [], ["VSS"])
        device(found, draw_cw.boxes, cap, {"gate": "NWB", "VSS": "VSS"})
        return found

    def loads(name, plans):
        child = layout.create_cell("comparator_" + name)
        pen = Pen(child)
        found, x = [], 0.0
        for plan in plans:
            found += [(net, box, None) for net, box in res_row(pen, x, plan)]
            x = pen.bounds.right + 2.5
        return child, found, True

    # Loads are folded into few long strips, as every strip adds a head with
    # its own mismatch. The two loads of a pair meet at their supply ends, so
    # that their signal ends do not couple.
    made = {
        "n1":  turned(block("n1", "n", "VSS", draw_n1)),
        "n2a": block("n2a", "n", "VSS", second("S2N", ("A1", "A2"), 1, 1.5, False)),
        "n2b": block("n2b", "n", "VSS", second("S2P", ("B1", "B2"), 2, 1, True)),
        "n3":  block("n3", "n", "VSS", draw_n3),
        "pt":  block("pt", "p", "VDD", draw_pt),
        "p3":  block("p3", "p", "VDD", draw_p3),
        "p1":  turned(block("p1", "p", "NWB", draw_p1)),
        "cw":  block("cw", "n", "VSS", draw_cw),
        "rw":  loads("rw", [[(50, 4, "VDD", "NWB")]]),
        "ra":  loads("ra", [[("dummy", 50), (50, 4, "A1", "VDD"), (50, 4, "VDD", "A2"), ("dummy", 50)]]),
        "rb":  loads("rb", [[("dummy", 50), (50, 4, "B1", "BM"), (50, 4, "BM", "B2"), ("dummy", 50)],
                            [(17.5, 2, "BM", "VSS")]]),
        "rf":  loads("rf", [[("dummy", 37.5), (37.5, 4, "F1", "VDD"), (37.5, 4, "VDD", "F2"),
                             ("dummy", 37.5)]]),
    }

    # rows either side of the track channel, loads beside the drains they load
    lower = ["n1", "ra", "n2a", "n3", "cw"]
    upper = ["pt", "p1", "rw", "rb", "n2b", "rf", "p3"]
    # The two sides of A, B and F are split by quieter nets, because coupling
    # between them counts twice in the differential time constant.
    nets = ["INP", "INN", "TN", "A1", "S2N", "A2", "TP", "B1", "BM", "B2", "S2P",
            "F1", "S3", "F2", "O3", "NB", "G3", "O4", "OUT", "XC", "NWB", "PB", "VDD", "VSS"]
    pitch = 0.9
    track = {net: 1.5 + k * pitch for k, net in enumerate(nets)}
    channel_top = track[nets[-1]] + 1.5

    # The upper row goes first, so that n3 can be placed below p3 with their
    # columns on the same x.
    def floorplan(spread):
        placed = []
        origin = {}
        for names, upper_row in ((upper, True), (lower, False)):
            x = 0.0
            for name in names:
                child, found, facing = made[name]
                box = child.dbbox()
                if name == "n3":
                    x = max(x, origin["p3"] + box.left)
                if upper_row and facing:
                    trans = db.DTrans(db.DVector(snap(x - box.left), snap(channel_top + 0.3 - box.bottom)))
                elif upper_row:
                    trans = db.DTrans(db.DTrans.M0, db.DVector(snap(x - box.left), snap(channel_top + box.top)))
                elif facing:
                    trans = db.DTrans(db.DTrans.M0, db.DVector(snap(x - box.left), snap(box.bottom - 0.3)))
                else:
                    trans = db.DTrans(db.DVector(snap(x - box.left), snap(-box.top)))
                placed.append((name, trans))
                origin[name] = trans.disp.x
                x = (trans * box).right + gap + spread
        return placed

    # risers from every pin to its net's track
    # Risers of the two sides of one differential node are kept 2 um apart, as
    # neighbouring risers of A1 and A2, B1 and B2 or F1 and F2 couple each side
    # into the other and slow the trip.
    partner = {"A1": "A2", "A2": "A1", "B1": "B2", "B2": "B1", "F1": "F2", "F2": "F1"}

    # Two risers of one net land on one track, where their via2 pads need
    # 0.6 um between centres.
    def free(risers, net, x, lo, hi):
        for other, ox, olo, ohi in risers:
            if other == net and abs(ox - x) < 1e-6:
                continue
            clearance = 2.0 if partner.get(net) == other else 0.6 if other == net else 0.5
            if abs(ox - x) < clearance and lo < ohi + 0.4 and olo < hi + 0.4:
                return False
        return True

    def allocate(order):
        risers = []
        for net, box, prefer in order:
            y = mid(box)
            lo, hi = min(y, track[net]), max(y, track[net])
            left, right = box.left + 0.16, box.right - 0.16
            if right < left:
                left = right = box.center().x
            start = box.center().x if prefer is None else prefer
            steps = int((right - left) / 0.05) + 1
            candidates = sorted((snap(left + k * 0.05) for k in range(steps)),
                                key=lambda value: abs(value - start))
            x = next((value for value in candidates if free(risers, net, value, lo, hi)), None)
            if x is None:
                return None
            risers.append((net, x, lo, hi))
        return risers

    # Risers on a long bar start from the middle of the net's pins, so that
    # each track stays short.  Fixed resistor terminals go first.
    for attempt in range(40):
        placed = floorplan(0.5 * attempt)
        pins = []
        for name, trans in placed:
            pins += [(net, trans * box, None if prefer is None else (trans * db.DPoint(prefer, 0)).x)
                     for net, box, prefer in made[name][1]]
        centres = {}
        for net, box, _ in pins:
            centres.setdefault(net, []).append(box.center().x)
        order = []
        for net, box, prefer in sorted(pins, key=lambda item: item[1].width()):
            xs = sorted(centres[net])
            order.append((net, box, xs[len(xs) // 2] if prefer is None else prefer))
        risers = allocate(order)
        if risers is not None:
            break
    else:
        raise RuntimeError("comparator: no riser placement within 20 um of spread")

    for name, trans in placed:
        cell.insert(db.DCellInstArray(made[name][0].cell_index(), trans))

    used = {}
    for (net, box, _), (_, x, _, _) in zip(order, risers):
        y = mid(box)
        via1(top, x, y)
        wire(top, "met2", x, y, x, track[net])
        via2(top, x, track[net])
        used.setdefault(net, []).append(x)
        labels.setdefault(net, box)

    for net, xs in used.items():
        y = track[net]
        top.box("met3", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)

    # ports on the met1 of their first pin
    for net in ["INP", "INN", "OUT", "NB", "PB", "VDD", "VSS"]:
        port(top, "met1", net, labels[net])

    cell.flatten(-1, True)
    return cell


# ------------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------------
CELLS = {"int_cap": int_cap, "input_stage": input_stage, "updown_copy": updown_copy,
         "comparator": comparator}

def main(names):
    os.makedirs("build/gds", exist_ok=True)
    for name in names or list(CELLS):
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(f"build/gds/{name}.gds")
        print(f"build/gds/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
