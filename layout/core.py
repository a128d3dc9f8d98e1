#!/usr/bin/env python3
"""abish_core, drawn: four bootstrapped switches, the two Cs arrays, S3 and S5 (IHP SG13G2).

Usage (from the project's root; `make layout` runs it):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core.py build/layout/abish_core.gds

Floorplan (um, origin bottom left; P side left, N side right, mirrored about x = XMID):
    y 0..BUS_H      bus channel: phases, vddl, vdd, vss, vcmi and vinn enter from the left
    bootstrap row   XSIP XS4P | XS4N XSIN, one cell drawn once, the N pair mirrored
    gap channel     the switch inputs (vinp, vinn, voutp, voutn) on Metal3
    Cs array        2 x 4 units, rows ABBA (top) / BAAB (bottom), ring of dummy units; x (top
                    plates) on TopMetal2, a (bottom plates) on Metal3/Metal4 under the array
    right column    S3 pair beside the array centre (x leaves to the right there), S5 below it
Wiring is typed boxes and paths; each drawn wire carries its net, and check_wires() refuses two
nets closer than the layer's spacing (a self-check of this script, not a router).

Bootstrap cell (drawn once, about 35 x 34 um, under its own 30 x 30 um Cb): P+ guard ring (vss);
row B small NMOS (clock logic, XM7/XM10), channel 1 (Metal3 tracks, Metal2 stubs from below,
Metal4 stubs from above), row A PMOS in three wells (vddl: XMC2; vdd: clock logic; top: XM5,
XM8, XM3) each with an ntap1, row C the switch devices XM4, XM9, XM11 with channel 2 (in, out
1.2 um wide) above them. The clock and supplies leave at the bottom on Metal4, in/out at the top.
Row C has room to its right for a wider XM11/XM9/XM4; rows A and B are nearly full.

What was run on the output of this script: `signoff run signoff/abish_core.toml` in CI (DRC,
LVS, extraction, the core_stress row, layout/rules.py's margins and the planted layout fault);
the README names the run and its figures. `make layout-png` renders docs/layout.png from it.
"""
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KL = PDK + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KL, KL + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LY = db.Layout()
LY.dbu = 0.001


def lay(n, d=0):
    return LY.layer(n, d)


ACT, POLY, CONT, PSD, NWELL = lay(1), lay(5), lay(6), lay(14), lay(31)
# metal levels 1..7 = Metal1..Metal5, TopMetal1, TopMetal2; VIA[k] joins level k and k+1
MET = {1: lay(8), 2: lay(10), 3: lay(30), 4: lay(50), 5: lay(67), 6: lay(126), 7: lay(134)}
PIN = {1: lay(8, 2), 2: lay(10, 2), 3: lay(30, 2), 4: lay(50, 2), 5: lay(67, 2), 6: lay(126, 2), 7: lay(134, 2)}
VIA = {1: lay(19), 2: lay(29), 3: lay(49), 4: lay(66), 5: lay(125), 6: lay(133)}
# via size, space, lower and upper metal enclosure; minimum metal width per level
VIA_RULE = {1: (0.19, 0.22, 0.05, 0.05), 2: (0.19, 0.22, 0.05, 0.05), 3: (0.19, 0.22, 0.05, 0.05),
            4: (0.19, 0.22, 0.05, 0.05), 5: (0.42, 0.42, 0.10, 0.42), 6: (0.90, 1.06, 0.50, 0.50)}
MIN_W = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20, 6: 1.64, 7: 2.0}
# spacing used by the self-check: (narrow, wide) and the width above which "wide" applies
MIN_S = {1: (0.18, 0.22, 0.3), 2: (0.21, 0.24, 0.39), 3: (0.21, 0.24, 0.39), 4: (0.21, 0.24, 0.39),
         5: (0.21, 0.24, 0.39), 6: (1.64, 1.64, 9.9), 7: (2.0, 2.0, 9.9)}

WIRES = {}  # cell name -> list of (level, DBox, net)


def snap(v, grid=0.005):
    return round(v / grid) * grid


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, level, x1, y1, x2, y2, net):
    """A metal rectangle of a named net (kept for the self-check)."""
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(MET[level]).insert(b)
    WIRES.setdefault(cell.name, []).append((level, b, net))


def hline(cell, level, x1, x2, y, w, net):
    wire(cell, level, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2, net)


def vline(cell, level, x, y1, y2, w, net):
    wire(cell, level, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2, net)


LONG = {2: "v", 3: "h", 4: "v", 5: "v"}


def vias(cell, x, y, lo, hi, net, nx=1, ny=1, long=None):
    """A via stack from metal level lo to hi at (x, y), nx by ny cuts, with its metal pads
    (pads of Metal2..Metal5 at least 0.5 um tall for the minimum area rule)."""
    x, y = snap(x, 0.01), snap(y, 0.01)
    for k in range(lo, hi):
        size, space, enc_lo, enc_hi = VIA_RULE[k]
        if k <= 4 and nx > 3 and ny > 3:
            space = 0.29
        wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        for i in range(nx):
            for j in range(ny):
                cx = x - wx / 2 + i * (size + space)
                cy = y - wy / 2 + j * (size + space)
                box(cell, VIA[k], cx, cy, cx + size, cy + size)
        for level, enc in ((k, enc_lo), (k + 1, enc_hi)):
            px, py = max(wx / 2 + enc, MIN_W[level] / 2), max(wy / 2 + enc, MIN_W[level] / 2)
            if 2 <= level <= 5:
                if (long or {}).get(level, LONG[level]) == "v":
                    py = max(py, 0.25)
                else:
                    px = max(px, 0.25)
            wire(cell, level, x - px, y - py, x + px, y + py, net)


def label(cell, level, x, y, text, w=0.2, h=0.2):
    """A port: a pin shape and its text on the metal's pin layer, over drawn metal of that net."""
    box(cell, PIN[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.shapes(PIN[level]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def check_wires(cell):
    """Refuse drawn wires of two nets that touch or come closer than the layer's spacing."""
    items = WIRES.get(cell.name, [])
    bad = []
    for i, (li, bi, ni) in enumerate(items):
        for lj, bj, nj in items[i + 1:]:
            if li != lj or ni == nj:
                continue
            narrow, wide, above = MIN_S[li]
            sp = wide if min(bi.width(), bi.height(), bj.width(), bj.height()) > above or \
                max(min(bi.width(), bi.height()), min(bj.width(), bj.height())) > above else narrow
            if bi.enlarged(sp - 0.001, sp - 0.001).overlaps(bj):
                bad.append(f"{cell.name}: level {li} {ni} {bi} vs {nj} {bj}")
    if bad:
        raise SystemExit("wire check failed:\n" + "\n".join(bad[:20]))


# ---------------------------------------------------------------------------------------------
# devices: the kit's PCell plus a gate bar, a gate contact and a Via1 on every source/drain strip.
# Canonical orientation: the routing channel is below the device. The gate bar runs under the
# fingers with its contact at the left; every strip has a Via1 at its lower end.
_DEV = {}


def pcell(kind, params):
    c = LY.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        raise SystemExit(f"no PCell {kind} {params}")
    return c


def mos(kind, w, l, ng=1):
    """(cell, info): info has the active width wa, finger width wf and terminal points."""
    key = (kind, w, l, ng)
    if key in _DEV:
        return _DEV[key]
    pc = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    c = LY.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
    c.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    act = db.Region(pc.begin_shapes_rec(ACT)).bbox().to_dtype(LY.dbu)
    gates = sorted((p.bbox().to_dtype(LY.dbu) for p in db.Region(pc.begin_shapes_rec(POLY)).merged().each()),
                   key=lambda b: b.left)
    strips = sorted((p.bbox().to_dtype(LY.dbu) for p in db.Region(pc.begin_shapes_rec(MET[1])).merged().each()),
                    key=lambda b: b.left)
    wa, wf = act.right, act.top
    assert len(gates) == ng and len(strips) == ng + 1, (kind, w, l, ng, len(gates), len(strips))
    # gate bar and contact (poly pad at the left of the active)
    box(c, POLY, -0.60, -0.45, gates[-1].right, -0.15)
    box(c, CONT, -0.53, -0.38, -0.37, -0.22)
    box(c, MET[1], -0.60, -0.47, -0.30, -0.15)
    box(c, VIA[1], -0.545, -0.395, -0.355, -0.205)
    box(c, MET[2], -0.60, -0.55, -0.30, -0.05)
    terms = [(-0.45, -0.30)]
    for s in strips:
        xc = s.center().x
        box(c, MET[1], xc - 0.145, 0.0, xc + 0.145, 0.34)
        box(c, VIA[1], xc - 0.095, 0.05, xc + 0.095, 0.24)
        box(c, MET[2], xc - 0.145, -0.1, xc + 0.145, 0.4)
        terms.append((xc, 0.145))
    info = dict(wa=wa, wf=wf, terms=terms, kind=kind)
    _DEV[key] = (c, info)
    return _DEV[key]


def tap(kind, w=1.0, l=1.0):
    """ptap1 or ntap1 with a Via1 at its centre; one terminal."""
    key = (kind, w, l)
    if key in _DEV:
        return _DEV[key]
    pc = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u"})
    c = LY.create_cell(f"{kind}_w{w:g}_l{l:g}".replace(".", "p"))
    c.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    xc, yc = w / 2, l / 2
    box(c, VIA[1], xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    box(c, MET[2], xc - 0.145, yc - 0.25, xc + 0.145, yc + 0.25)
    info = dict(wa=w, wf=l, terms=[(xc, yc)], kind=kind)
    _DEV[key] = (c, info)
    return _DEV[key]


def place_row(cell, items, x0, y_edge, up, tracks, gap=0.85, stub=2):
    """Place devices left to right; y_edge is the edge that faces the channel. up: the channel is
    above the row (the device is mirrored). Each terminal gets a Metal2 stub to its net's Metal3
    track. items: (name, (cell, info), nets, extra_gap_before). Returns the x after the row and a
    dict of device name -> (x origin, info)."""
    x = x0
    placed = {}
    for name, (dc, info), nets, extra, *dy in items:
        x += extra
        lo = -0.45 if info["kind"] in ("nmos", "pmos") else -(dy[0] if dy else 0.0)
        if up:
            t = db.DTrans(db.DTrans.M0, db.DVector(x, y_edge + lo))
        else:
            t = db.DTrans(db.DTrans.R0, db.DVector(x, y_edge - lo))
        cell.insert(db.DCellInstArray(dc.cell_index(), t))
        for (px, py), net in zip(info["terms"], nets):
            if net is None:
                continue
            p = t * db.DPoint(px, py)
            yt = tracks[net]
            if stub > 2:
                vias(cell, p.x, p.y, 2, stub, net, long={3: "v"})
            wire(cell, stub, p.x - 0.145, min(p.y, yt) - 0.145, p.x + 0.145, max(p.y, yt) + 0.145, net)
            vias(cell, p.x, yt, 3, stub, net) if stub > 3 else vias(cell, p.x, yt, 2, 3, net)
            TRACK_X.setdefault((cell.name, net, yt), []).append(p.x)
        placed[name] = (x, info, t)
        x += info["wa"] + gap
    return x, placed


TRACK_X = {}


def draw_tracks(cell, width=None, extend=None):
    """Metal3 tracks from the leftmost to the rightmost stub of each net (plus extensions)."""
    width = width or {}
    extend = extend or {}
    for (cname, net, yt), xs in TRACK_X.items():
        if cname != cell.name:
            continue
        lo, hi = min(xs), max(xs)
        for ex in extend.get((net, yt), []):
            lo, hi = min(lo, ex), max(hi, ex)
        hline(cell, 3, lo, hi, yt, width.get(net, 0.29), net)


def mos_nets(d, g, s, ng):
    """Terminal nets in info['terms'] order: gate, then strips s, d, s, d..."""
    return [g] + [s if k % 2 == 0 else d for k in range(ng + 1)]


# ---------------------------------------------------------------------------------------------
# abish_bootstrap
def bootstrap():
    c = LY.create_cell("abish_bootstrap")
    N, P = "nmos", "pmos"
    # channel 1 (clock logic) tracks, y from the bottom; channel 2 (switch) tracks
    ch1 = ["vss", "vdd", "vddl", "ck", "ckn", "ckd", "pd", "m4m", "m4g", "n7", "n8g", "bot", "g", "pdm", "top"]
    # Row B: small NMOS, below channel 1 (up=True): its channel edge is at yB
    wfB = 4.0                      # tallest finger in row B (XM7/XM10)
    yB = 1.6 + wfB + 0.45 + 0.5    # channel-facing edge of row B
    pitch = 0.55
    y1 = {net: yB + 0.6 + i * pitch for i, net in enumerate(ch1)}
    yA = y1[ch1[-1]] + 0.6          # channel-facing edge of row A (PMOS, up=False)
    wfA = 3.0
    yC = yA + 0.45 + wfA + 0.31 + 2.4 + 4.0 + 0.45  # row C channel edge (up=True, channel above)
    ch2 = ["vss", "m4g", "bot", "g", "in", "out"]
    y2 = {}
    yy = yC + 0.6
    for net in ch2:
        wdt = 1.2 if net in ("in", "out") else 0.29
        y2[net] = yy + wdt / 2
        yy += wdt + 0.3
    top_y = yy + 0.5

    rowB = [
        ("XMD1N", mos(N, 0.3, 0.13), mos_nets("ckn", "ck", "vss", 1), 0.0),
        ("XMC1", mos(N, 1.2, 1.0), mos_nets("vss", "ckn", "vss", 1), 0.0),
        ("XMD2N", mos(N, 1.0, 0.13), mos_nets("ckd", "ckn", "vss", 1), 0.0),
        ("XMC4", mos(N, 1.0, 1.0), mos_nets("vss", "ckd", "vss", 1), 0.0),
        ("XMN1", mos(N, 0.5, 0.13), mos_nets("pd", "ck", "vss", 1), 0.0),
        ("XMN2", mos(N, 0.5, 0.13), mos_nets("pd", "ckd", "vss", 1), 0.0),
        ("TB1", tap("ptap1"), ["vss"], 0.4),
        ("XMN4", mos(N, 2.0, 0.13), mos_nets("m4m", "ck", "vss", 1), 0.7),
        ("XMN3", mos(N, 2.0, 0.13), mos_nets("m4g", "ckd", "m4m", 1), 0.0),
        ("XMC5", mos(N, 4.0, 1.0), mos_nets("vss", "m4g", "vss", 1), 0.0),
        ("XM12", mos(N, 1.0, 0.13), mos_nets("n8g", "ck", "bot", 1), 0.0),
        ("XM13", mos(N, 0.3, 0.13), mos_nets("n8g", "g", "bot", 1), 0.0),
        ("XM7", mos(N, 8.0, 0.13, 2), mos_nets("g", "vddl", "n7", 2), 0.0),
        ("XM10", mos(N, 8.0, 0.13, 2), mos_nets("n7", "pd", "vss", 2), 0.0),
        ("XMC3", mos(N, 3.0, 1.0), mos_nets("vss", "n7", "vss", 1), 0.0),
        ("TB2", tap("ptap1"), ["vss"], 0.4),
    ]
    x0 = 1.6
    xe_B, pB = place_row(c, rowB, x0, yB, True, y1)

    # Row A: PMOS, three wells: vddl (XMC2), vdd (clock logic), top (XM5, XM8, XM3)
    well_gap = 2.6
    rowA_vddl = [
        ("TA1", tap("ntap1"), ["vddl"], 0.0, 1.45),
        ("XMC2", mos(P, 1.2, 1.0), mos_nets("vddl", "ckn", "vddl", 1), 0.3),
    ]
    rowA_vdd = [
        ("XMD1P", mos(P, 0.5, 0.13), mos_nets("ckn", "ck", "vddl", 1), 0.3),
        ("XMD2P", mos(P, 2.0, 0.13), mos_nets("ckd", "ckn", "vddl", 1), 0.0),
        ("XMP1", mos(P, 0.6, 0.13), mos_nets("pdm", "ck", "vddl", 1), 0.0),
        ("XMP2", mos(P, 0.6, 0.13), mos_nets("pd", "ckd", "pdm", 1), 0.0),
        ("XMP3", mos(P, 1.0, 0.13), mos_nets("m4g", "ck", "vddl", 1), 0.0),
        ("XMP4", mos(P, 0.5, 0.13), mos_nets("m4g", "ckd", "vddl", 1), 0.0),
        ("XM14", mos(P, 1.0, 0.13), mos_nets("n7", "pd", "vddl", 1), 0.0),
        ("TA2", tap("ntap1"), ["vdd"], 0.0, 1.45),
    ]
    rowA_top = [
        ("XM5", mos(P, 2.0, 0.13), mos_nets("n8g", "g", "top", 1), 0.3),
        ("XM8", mos(P, 6.0, 0.13, 2), mos_nets("g", "n8g", "top", 2), 0.0),
        ("XM3", mos(P, 4.0, 0.13, 2), mos_nets("top", "g", "vddl", 2), 0.0),
        ("TA3", tap("ntap1"), ["top"], 0.0, 1.45),
    ]
    xa = x0 + 0.5
    wells = []
    for group in (rowA_vddl, rowA_vdd, rowA_top):
        xs = xa
        xa, pl = place_row(c, group, xa, yA, False, y1, stub=4)
        left = min(v[0] for v in pl.values())
        right = max(v[0] + v[1]["wa"] for v in pl.values())
        wells.append((left - 0.31, right + 0.31))
        xa += well_gap - 0.85
    ybot_act = yA + 0.45
    for l, r in wells:
        box(c, NWELL, l, ybot_act - 0.31, r, ybot_act + wfA + 0.31)

    # Row C: the switch devices, channel 2 above
    rowC = [
        ("TC1", tap("ptap1"), ["vss"], 0.0),
        ("XM4", mos(N, 16.0, 0.13, 4), mos_nets("bot", "m4g", "vss", 4), 0.4),
        ("XM9", mos(N, 0.5, 0.13), mos_nets("bot", "g", "in", 1), 0.0),
        ("XM11", mos(N, 24.0, 0.13, 6), mos_nets("out", "g", "in", 6), 0.0),
        ("TC2", tap("ptap1"), ["vss"], 0.4),
    ]
    xe_C, pC = place_row(c, rowC, x0 + 4.0, yC, True, y2)

    # guard ring: P+ substrate ring (vss) around the cell, Metal1 on it
    W = max(xe_B, xe_C) - 0.85 + 0.7         # inner right edge of the ring
    Y0, Y1 = 0.9, top_y + 0.3                # ring bottom (outer) and top (inner) edges
    ring(c, -0.5, Y0, W + 0.5, Y1 + 0.5, 0.5, "vss")
    # the clock-logic supplies and clock leave at the bottom edge on Metal4 (left columns)
    exits = {"ck": 0.45, "vddl": 0.95, "vdd": 1.45}
    for net, x in exits.items():
        vline(c, 4, x, Y0 - 0.9, y1[net], 0.29, net)
        vias(c, x, y1[net], 3, 4, net)
        TRACK_X.setdefault((c.name, net, y1[net]), []).append(x)
    # channel 1 -> channel 2 on Metal4, in the gap between the vdd and top wells
    xg = wells[1][1] + 0.35
    cross = {"m4g": xg, "bot": xg + 0.5, "g": xg + 1.0}
    for net, x in cross.items():
        vline(c, 4, x, y1[net], y2[net], 0.29, net)
        vias(c, x, y1[net], 3, 4, net)
        vias(c, x, y2[net], 3, 4, net)
        TRACK_X.setdefault((c.name, net, y1[net]), []).append(x)
        TRACK_X.setdefault((c.name, net, y2[net]), []).append(x)
    # vss tracks end on the ring (Metal3 down to Metal1 at both ends)
    for yv in (y1["vss"], y2["vss"]):
        for x in (-0.25, W + 0.25):
            vias(c, x, yv, 1, 3, "vss")
            TRACK_X.setdefault((c.name, "vss", yv), []).append(x)
    # Cb: 30 um x 30 um MIM; bottom plate (Metal5) = bot, top plate (TopMetal1) = top
    cb = pcell("cmim", {"w": "30u", "l": "30u"})
    cbx, cby = 0.1, Y0 + 0.1 + 0.6
    c.insert(db.DCellInstArray(cb.cell_index(), db.DTrans(db.DVector(cbx, cby))))
    vias(c, cross["bot"], (y1["bot"] + y2["bot"]) / 2, 4, 5, "bot", 1, 2)
    # top: TopMetal1 leaves the plate to the right, down to Metal4 beside the bottom plate
    xi = cbx + 30.0 + 0.6 + 0.6 + 1.0        # island centre, 0.6 clear of the bottom plate
    yi = y1["top"] + 1.5
    box(c, MET[6], cbx + 20.0, yi - 1.2, xi + 0.9, yi + 1.2)
    vias(c, xi, yi, 4, 6, "top", 1, 2)
    vline(c, 4, xi, y1["top"], yi, 0.29, "top")
    vias(c, xi, y1["top"], 3, 4, "top")
    TRACK_X.setdefault((c.name, "top", y1["top"]), []).append(xi)
    # the switch terminals leave at the top edge on Metal4
    xin = pC["XM9"][0] + 0.4
    xout = 28.0
    for net, x in (("in", xin), ("out", xout)):
        vline(c, 4, x, y2[net], Y1 + 1.0, 1.0, net)
        vias(c, x, y2[net], 3, 4, net, 2, 2)
        TRACK_X.setdefault((c.name, net, y2[net]), []).append(x)
    draw_tracks(c, width={"in": 1.2, "out": 1.2})
    check_wires(c)
    info = dict(width=W + 0.5, y0=Y0 - 0.9, y1=Y1 + 1.0, exits=exits, xin=xin, xout=xout)
    return c, info


def ring(cell, x1, y1, x2, y2, w, net):
    """P+ substrate guard ring: Activ and pSD ring, a row of contacts, Metal1 on it."""
    outer = db.DBox(x1, y1, x2, y2)
    inner = outer.enlarged(-w, -w)
    r = db.Region(outer.to_itype(LY.dbu)) - db.Region(inner.to_itype(LY.dbu))
    cell.shapes(ACT).insert(r)
    cell.shapes(PSD).insert(r.sized(30))
    cell.shapes(MET[1]).insert(r)
    for (a, b) in ((outer.p1, db.DPoint(x2, y1 + w)), (db.DPoint(x1, y2 - w), outer.p2),
                   (db.DPoint(x1, y1 + w), db.DPoint(x1 + w, y2 - w)), (db.DPoint(x2 - w, y1 + w), db.DPoint(x2, y2 - w))):
        seg = db.DBox(a, b)
        horiz = seg.width() > seg.height()
        n = int(((seg.width() if horiz else seg.height()) - 0.6) // 0.5)
        for i in range(n):
            cx = (seg.left + 0.3 + 0.08 + i * 0.5) if horiz else seg.center().x
            cy = seg.center().y if horiz else (seg.bottom + 0.3 + 0.08 + i * 0.5)
            box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    for b in (db.DBox(x1, y1, x2, y1 + w), db.DBox(x1, y2 - w, x2, y2),
              db.DBox(x1, y1, x1 + w, y2), db.DBox(x2 - w, y1, x2, y2)):
        WIRES.setdefault(cell.name, []).append((1, b, net))


# ---------------------------------------------------------------------------------------------
# abish_core
UNIT = 18.26                 # Cs unit: 0.5 pF MIM square
PITCH = UNIT + 2 * 0.6 + 0.8  # Metal5 enclosure 0.6 on each unit; 0.8 between bottom plates,
#                              0.2 um above Mn.f (0.6 um beside plates wider than 10 um)


def core(boot, bi):
    c = LY.create_cell("abish_core")
    bb = boot.dbbox()
    BX0, GAPB = 2.5, 1.0
    # --- bus channel at the bottom (Metal3), y from the bottom
    bus_nets = ["p2b", "p1db", "p2", "p1d", "vddl", "vdd", "vss"]
    ybus = {n: 0.75 + i * 0.9 for i, n in enumerate(bus_nets)}
    ybus["vss"] += 0.25
    BY0 = ybus["vss"] + 0.5 + 0.6 - bb.bottom
    # --- bootstrap row: XSIP XS4P | XS4N XSIN (the N pair mirrored)
    insts = {}
    x = BX0
    for name, mirror in (("XSIP", False), ("XS4P", False), ("XS4N", True), ("XSIN", True)):
        if mirror:
            t = db.DTrans(db.DTrans.M90, db.DVector(x + bb.right, BY0))
        else:
            t = db.DTrans(db.DTrans.R0, db.DVector(x - bb.left, BY0))
        c.insert(db.DCellInstArray(boot.cell_index(), t))
        insts[name] = t
        x += bb.width() + GAPB
    XR = x - GAPB + 0.5                       # right edge of the core
    ck_of = {"XSIP": "p1d", "XSIN": "p1d", "XS4P": "p2", "XS4N": "p2"}
    for name, t in insts.items():
        for net, ex in bi["exits"].items():
            p = t * db.DPoint(ex, bi["y0"])
            bnet = ck_of[name] if net == "ck" else net
            vline(c, 4, p.x, p.y, ybus[bnet], 0.29, bnet)
            vias(c, p.x, ybus[bnet], 3, 4, bnet)
        # guard ring (Metal1, local y 0.9..1.4) to the vss bus line
        for lx in (5.0, 15.0, 25.0):
            p = t * db.DPoint(lx, 1.15)
            vias(c, p.x, p.y, 1, 2, "vss")
            vline(c, 2, p.x, p.y, ybus["vss"], 0.29, "vss")
            vias(c, p.x, ybus["vss"], 2, 3, "vss")
    for n in bus_nets:
        x2 = XR - 0.5 if n not in ("p1db", "p2b") else 4.0
        hline(c, 3, 0.3, x2, ybus[n], 1.0 if n == "vss" else 0.5, n)
    # --- gap channel above the bootstraps (Metal3)
    ytop = BY0 + bi["y1"]
    gap_nets = [("vss", 1.0), ("vcmi", 0.5), ("p1", 0.5), ("p1b", 0.5), ("vdd", 0.5),
                ("vinn", 1.0), ("vinp|voutp", 1.0), ("voutn", 1.0)]
    yg = {}
    yy = ytop + 0.6
    for n, w in gap_nets:
        yg[n] = yy + w / 2
        yy += w + 0.5
    yg["vinp"] = yg["voutp"] = yg.pop("vinp|voutp")
    gw = dict(gap_nets)
    gw.update(vinp=1.0, voutp=1.0)
    GTOP = yy
    pin = {n: (t * db.DPoint(bi["xin"], bi["y1"])).x for n, t in insts.items()}
    pout = {n: (t * db.DPoint(bi["xout"], bi["y1"])).x for n, t in insts.items()}
    in_of = {"XSIP": "vinp", "XSIN": "vinn", "XS4P": "voutp", "XS4N": "voutn"}
    for name, xi in pin.items():
        net = in_of[name]
        vline(c, 4, xi, ytop - 0.5, yg[net], 1.0, net)
        vias(c, xi, yg[net], 3, 4, net, 2, 2)
    hline(c, 3, 0.3, pin["XSIP"], yg["vinp"], 1.0, "vinp")
    hline(c, 3, 0.3, pin["XSIN"], yg["vinn"], 1.0, "vinn")
    hline(c, 3, pin["XS4P"], XR - 0.3, yg["voutp"], 1.0, "voutp")
    hline(c, 3, pin["XS4N"], XR - 0.3, yg["voutn"], 1.0, "voutn")
    for n in ("vss", "vcmi", "p1", "p1b", "vdd"):
        hline(c, 3, 0.3, XR - 0.5, yg[n], gw[n], n)
    # bootstrap rings to the gap vss track
    for name, t in insts.items():
        for lx in (3.0, 20.0):
            p = t * db.DPoint(lx, bi["y1"] - 1.0 + 0.25)
            vias(c, p.x, p.y, 1, 2, "vss")
            vline(c, 2, p.x, p.y, yg["vss"], 0.29, "vss")
            vias(c, p.x, yg["vss"], 2, 3, "vss")
    # supplies of the two channels joined at the left edge
    for n, xl in (("vss", 0.6), ("vdd", 1.4)):
        vline(c, 4, xl, ybus[n], yg[n], 0.5, n)
        vias(c, xl, ybus[n], 3, 4, n)
        vias(c, xl, yg[n], 3, 4, n)

    # --- Cs array: 6 x 4 units, the middle 2 x 4 active (top row A B B A, bottom row B A A B)
    AX, AY = BX0 + 0.6, GTOP + 1.0 + 0.6     # lower left corner of MIM (0, 0)
    cx = [AX + j * PITCH + UNIT / 2 for j in range(6)]
    cy = [AY + i * PITCH + UNIT / 2 for i in range(4)]
    unit = pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    kind = {}
    for i in range(4):
        for j in range(6):
            c.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(AX + j * PITCH, AY + i * PITCH))))
            if i in (0, 3) or j in (0, 5):
                kind[i, j] = "D"
            else:
                kind[i, j] = ("ABBA" if i == 2 else "BAAB")[j - 1]
    # dummies: a ring, bottom plates joined in Metal5, each top plate tied to them (TopVia1 in
    # the gap between two units), the ring on vss
    ring_units = [(0, j) for j in range(6)] + [(i, 5) for i in range(1, 4)] + \
        [(3, j) for j in range(4, -1, -1)] + [(i, 0) for i in range(2, 0, -1)]
    for (i1, j1), (i2, j2) in zip(ring_units, ring_units[1:] + ring_units[:1]):
        if i1 == i2:                         # horizontal neighbours
            xg = AX + max(j1, j2) * PITCH - 0.9
            box(c, MET[5], xg - 0.9, cy[i1] - 6.0, xg + 0.9, cy[i1] + 6.0)
            box(c, MET[6], xg - 1.6, cy[i1] - 1.5, xg + 1.6, cy[i1] + 1.5)
            box(c, VIA[5], xg - 0.21, cy[i1] - 0.21, xg + 0.21, cy[i1] + 0.21)
        else:
            yg_ = AY + max(i1, i2) * PITCH - 0.9
            box(c, MET[5], cx[j1] - 6.0, yg_ - 0.9, cx[j1] + 6.0, yg_ + 0.9)
            box(c, MET[6], cx[j1] - 1.5, yg_ - 1.6, cx[j1] + 1.5, yg_ + 1.6)
            box(c, VIA[5], cx[j1] - 0.21, yg_ - 0.21, cx[j1] + 0.21, yg_ + 0.21)
    xd = cx[0] - 6.0
    vline(c, 4, xd, yg["vss"], cy[0], 0.5, "vss")
    vias(c, xd, yg["vss"], 3, 4, "vss")
    vias(c, xd, cy[0], 4, 5, "vss", 1, 2)

    # bottom plates a: Metal3 rows under the active units, Metal4 risers
    yHp, yHn = cy[1] + 5.0, cy[2] - 5.0
    hline(c, 3, cx[1] - 5.0, cx[4] + 5.0, yHp, 1.0, "ap")
    hline(c, 3, cx[1] + 5.0, pout["XSIN"], yHn, 1.0, "an")
    for j in (2, 3):
        vias(c, cx[j], yHp, 3, 5, "ap", 2, 2)
        vias(c, cx[j], yHn, 3, 5, "an", 2, 2)
    for xa_, net, y1_, y2_, yh in ((cx[1] - 5.0, "ap", yHp, cy[2], yHp), (cx[4] + 5.0, "ap", yHp, cy[2], yHp),
                                   (cx[1] + 5.0, "an", yHn, cy[1], yHn), (cx[4] - 5.0, "an", yHn, cy[1], yHn)):
        vline(c, 4, xa_, y1_, y2_, 1.0, net)
        vias(c, xa_, yh, 3, 4, net, 2, 2)
        vias(c, xa_, y2_, 4, 5, net, 2, 2)
    out_of = {"XSIP": "ap", "XS4P": "ap", "XS4N": "an", "XSIN": "an"}
    for name, xo in pout.items():
        net = out_of[name]
        yh = yHp if net == "ap" else yHn
        vline(c, 4, xo, ytop - 0.5, yh, 1.0, net)
        vias(c, xo, yh, 3, 4, net, 2, 2)

    # top plates x: TopMetal2, xp along the top dummy row, xn along the bottom one
    RX = AX + 6 * PITCH - 0.6 + 0.6           # right edge of the array's Metal5
    Xxp, Xxn = RX + 2.0, RX + 6.5
    yc = (cy[0] + cy[3]) / 2                  # array centre line
    hline(c, 7, cx[1], Xxp, cy[3], 2.0, "xp")
    hline(c, 7, cx[1], Xxn, cy[0], 2.0, "xn")
    for xs, ys in ((cx[1], cy[2]), (cx[4], cy[2]), (cx[2] - 3.0, cy[1]), (cx[3] + 3.0, cy[1])):
        vline(c, 7, xs, cy[3], ys, 2.0, "xp")
        vias(c, xs, ys, 6, 7, "xp")
    for xs, ys in ((cx[1], cy[1]), (cx[4], cy[1]), (cx[2] + 3.0, cy[2]), (cx[3] - 3.0, cy[2])):
        vline(c, 7, xs, cy[0], ys, 2.0, "xn")
        vias(c, xs, ys, 6, 7, "xn")
    vline(c, 7, Xxp, cy[3], yc + 0.4, 2.0, "xp")
    vline(c, 7, Xxn, cy[0], yc - 0.4, 2.0, "xn")
    vias(c, Xxp, yc + 0.4, 3, 7, "xp")
    vias(c, Xxn, yc - 0.4, 3, 7, "xn")
    # the x ports leave to the right on TopMetal2
    hline(c, 7, Xxp, XR - 1.0, yc + 4.0, 2.0, "xp")
    hline(c, 7, Xxn, XR - 1.0, yc - 4.0, 2.0, "xn")

    # --- S3: beside the array centre; its channel (Metal3) just below it
    N, P = "nmos", "pmos"
    ys3 = {"xp": yc + 0.4, "xn": yc - 0.4, "vss": yc + 1.3, "p1": yc + 1.9, "vcmi": yc + 2.5}
    s3 = [
        ("XM3P", mos(N, 12.0, 0.13, 4), mos_nets("xp", "p1", "vcmi", 4), 0.0),
        ("XM3N", mos(N, 12.0, 0.13, 4), mos_nets("xn", "p1", "vcmi", 4), 0.0),
        ("T3", tap("ptap1"), ["vss"], 0.3),
    ]
    xs3 = Xxn + 2.0
    place_row(c, s3, xs3, yc + 3.1, False, ys3)
    # --- S5: above the gap channel at the right, stubs down into it
    s5 = [
        ("T5", tap("ptap1"), ["vss"], 0.0),
        ("XM5N", mos(N, 24.0, 1.0, 4), mos_nets("voutp", "p1", "voutn", 4), 0.4),
        ("XM5P", mos(P, 24.0, 1.0, 4), mos_nets("voutp", "p1b", "voutn", 4), 2.2),
        ("T5P", tap("ntap1", 1.0, 2.0), ["vdd"], 0.0, 2.0),
    ]
    ys5 = {n: yg[n] for n in ("vss", "p1", "p1b", "vdd", "voutp", "voutn")}
    xe5, p5 = place_row(c, s5, RX + 1.0, GTOP + 0.8, False, ys5)
    x5p, i5p, _ = p5["XM5P"]
    ya = GTOP + 0.8 + 0.45
    box(c, NWELL, x5p - 0.31, ya - 0.31, xe5 - 0.85 + 0.31, ya + i5p["wf"] + 0.31)
    # right-column risers from the gap channel to the S3 channel
    for n, xr in (("vss", XR - 1.2), ("p1", XR - 1.8), ("vcmi", XR - 2.4)):
        vline(c, 4, xr, yg[n], ys3[n], 0.29, n)
        vias(c, xr, yg[n], 3, 4, n)
        vias(c, xr, ys3[n], 3, 4, n)
        TRACK_X.setdefault((c.name, n, ys3[n]), []).append(xr)
    TRACK_X.setdefault((c.name, "xp", ys3["xp"]), []).append(Xxp)
    TRACK_X.setdefault((c.name, "xn", ys3["xn"]), []).append(Xxn)
    draw_tracks(c, width={"xp": 0.4, "xn": 0.4})

    # --- ports: labels on metal in the top cell
    lab = [("vinp", 3, 0.6, yg["vinp"]), ("vinn", 3, 0.6, yg["vinn"]),
           ("xp", 7, XR - 2.0, yc + 4.0), ("xn", 7, XR - 2.0, yc - 4.0),
           ("voutp", 3, XR - 0.6, yg["voutp"]), ("voutn", 3, XR - 0.6, yg["voutn"]),
           ("vcmi", 3, 0.6, yg["vcmi"]), ("p1", 3, 0.6, yg["p1"]), ("p1b", 3, 0.6, yg["p1b"]),
           ("p1d", 3, 0.6, ybus["p1d"]), ("p1db", 3, 0.6, ybus["p1db"]), ("p2", 3, 0.6, ybus["p2"]),
           ("p2b", 3, 0.6, ybus["p2b"]), ("vddl", 3, 0.6, ybus["vddl"]), ("vdd", 3, 0.6, ybus["vdd"]),
           ("vss", 3, 0.6, ybus["vss"])]
    for text, level, lx, ly_ in lab:
        label(c, level, lx, ly_, text)
    check_wires(c)
    area = XR * (AY + 4 * PITCH - 0.6)
    print(f"core {XR:.2f} x {AY + 4 * PITCH - 0.6:.2f} um = {area:.0f} um^2")
    return c


def main(out):
    boot, bi = bootstrap()
    if os.environ.get("ABISH_BOOT_ONLY"):
        for net, x in bi["exits"].items():
            label(boot, 4, x, bi["y0"] + 0.2, net)
        label(boot, 4, bi["xin"], bi["y1"] - 0.3, "in")
        label(boot, 4, bi["xout"], bi["y1"] - 0.3, "out")
        label(boot, 1, -0.25, 5.0, "vss")
        wire(boot, 4, 3.0, 0.0, 3.3, 0.6, "ckb")
        label(boot, 4, 3.15, 0.3, "ckb", 0.2, 0.2)
        boot.write(out)
        return
    top = core(boot, bi)
    top.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/abish_core.gds")
