#!/usr/bin/env python3
"""Two IHP SG13G2 layout rules measured on a drawn GDS, printed as margins (um).

Usage (from the project's root):
    $PYTHON_EXE layout/rules.py build/layout/abish_core.gds [--cell NAME] [--netlist FILE]
--netlist: a SPICE netlist (signoff's $SIGNOFF_NETLIST) that must hold a subcircuit named as the
measured cell, so that the margins are printed for the cell that the netlist stands for.

Layers and values are the kit's (libs.tech/klayout/tech: sg13g2.lyp for the layers;
drc/ihp-sg13g2.drc for the derivations; drc/rule_decks/sg13g2_tech_default.json for the values).

LU.b, latch-up: any portion of N+ Activ in PWell lies within 20 um of a pSD-PWell tie.
    PWell  = the layout's extent, not NWell, not PWell.block  (the deck also takes out the
             1 nm rim of a digisub region; left out here)
    N+     = Activ, not pSD, not nSD.block, in PWell         (the deck's nact_fet)
    tie    = Activ and pSD, in PWell                          (the deck's ptap)
    worst  = max over points p of N+ of  min over ties t of |p - t|
    lu_b_margin_um = 20 - worst
  worst is found by bisection to 1 nm: grow the ties by d (Minkowski sum with a 256-gon inside
  the circle of radius d, so a distance reads long by at most d (1 - cos(pi/256)), 0.0015 um
  at 20 um) and ask whether all N+ is covered.  The kit's deck asks less: that each N+ polygon
  touches the ties grown by 20 um (an N+ strip from 4 to 29 um away passes it, not this).

Wide-metal spacing: beside a line wider than w, over a parallel run longer than run, the space
to other metal is at least s.
    wide    = metal sized by -w/2, then by +w/2 (the parts wider than w, as the deck derives it)
    spacing = the smallest Euclidean distance from a wide part to other metal (or a notch of its
              own polygon) whose edges project onto each other by more than run
    margin  = spacing - s,  per rule;  wide_space_margin_um = the worst of the rules judged
  Neighbours are sought up to s + 20 um; a layer with no wide line, or none with a neighbour
  there, has nothing to judge under that rule (said in a comment line).  The search is not
  shielded: the kit's deck (shielded) let two wide lines 0.2 um apart, two 12 um Metal1 plates
  0.5 um apart and two 6 um TopMetal2 lines 4 um apart pass when run on such drawings here.

Prints "name = value" lines (per rule, then lu_b_margin_um and wide_space_margin_um) and exits
0; a missing GDS, a missing layer that a rule needs (Activ, pSD, Metal1), no N+, no tie, or no
wide-metal pair on any layer prints the reason and exits 1: nothing is printed as a pass there.
"""
import argparse
import math
import os
import re
import sys

import klayout.db as db

# (name, GDS layer/datatype), from the kit's sg13g2.lyp
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0   # um, LU_b

# (rule, layer, wider than w, run longer than, space at least), um: the deck's M1_e, M1_f,
# Mn_e, Mn_f (Metal2..Metal5) and TM2_bR (a recommended rule, on by default; IND excluded)
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    WIDE += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24), (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.6)]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

REACH = 20.0  # um beyond s in which a neighbour of a wide line is sought
NGON = 256    # points of the polygon that stands for a circle


class RuleError(Exception):
    """A rule that cannot be measured on this layout."""


def region(ly, top, ld):
    """Merged region of one layer, flattened; empty if the layer is not in the layout."""
    li = ly.find_layer(*ld)
    r = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    r.merge()
    return r


def um(ly, v):
    return v * ly.dbu


def at(ly, box):
    c = box.center()
    return f"({um(ly, c.x):.3f}, {um(ly, c.y):.3f}) um"


def disc(r):
    """A 256-gon with its corners on the circle of radius r (dbu), centred at the origin."""
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / NGON)),
                                round(r * math.sin(2 * math.pi * k / NGON))) for k in range(NGON)])


def lu_b(ly, top):
    """(worst distance um, where, N+ count, tie count) of LU.b."""
    activ = region(ly, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) in the layout: LU.b cannot be measured")
    psd = region(ly, top, PSD)
    if psd.is_empty():
        raise RuleError("no pSD (14/0) in the layout: no substrate tie, LU.b cannot be measured")
    pwell = db.Region(top.bbox()) - region(ly, top, NWELL) - region(ly, top, PWELL_BLOCK)
    nplus = (activ - psd - region(ly, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise RuleError("no N+ Activ in PWell (Activ not under pSD, outside NWell): LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("no substrate tie (Activ under pSD, outside NWell): LU.b cannot be met or measured")

    def uncovered(d):
        return nplus - ties.minkowski_sum(disc(d)).merged()

    lo, hi = 0, 2 * max(top.bbox().width(), top.bbox().height()) + 1
    if not uncovered(hi).is_empty():
        raise RuleError("LU.b: the bisection's upper bound leaves N+ uncovered (a bug of this script)")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if uncovered(mid).is_empty():
            hi = mid
        else:
            lo = mid
    return um(ly, hi), at(ly, uncovered(lo).bbox()), nplus.count(), ties.count()


def wide_space(ly, top, layer, w, run, s):
    """(smallest spacing um, where) beside lines wider than w over runs longer than run,
    or (None, reason) when the layer has nothing to judge under this rule."""
    metal = region(ly, top, METAL[layer])
    if metal.is_empty():
        return None, f"no {layer} in the layout"
    lines = metal - region(ly, top, IND) if layer == "TopMetal2" else metal
    half = round(w / ly.dbu) // 2
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"no {layer} line wider than {w:g} um"
    longer = round(run / ly.dbu) + 1
    reach = round((s + REACH) / ly.dbu)
    # unshielded: a wide neighbour's own edge would otherwise hide it from the wide part
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, longer, None, False)
    if pairs.is_empty():
        return None, f"no {layer} within {s + REACH:g} um beside a line wider than {w:g} um over a run over {run:g} um"
    nearest = min(pairs.each(), key=lambda ep: ep.distance())
    return um(ly, nearest.distance()), at(ly, nearest.bbox())


def same_cell(netlist, name):
    try:
        with open(netlist, errors="replace") as fh:
            subckts = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", fh.read())
    except OSError as e:
        raise RuleError(f"{netlist}: {e.strerror}")
    if name.lower() not in (s.lower() for s in subckts):
        raise RuleError(f"{netlist} holds no subcircuit {name}: the GDS measured is not the cell of that netlist")


def main(argv=None):
    ap = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins of a GDS (IHP SG13G2)")
    ap.add_argument("gds", help="the drawn layout")
    ap.add_argument("--cell", help="the cell to measure (default: the one top cell)")
    ap.add_argument("--netlist", help="SPICE netlist that must hold a subcircuit of the measured cell")
    a = ap.parse_args(argv)
    try:
        if not os.path.isfile(a.gds):
            raise RuleError(f"{a.gds}: no such file")
        ly = db.Layout()
        try:
            ly.read(a.gds)
        except RuntimeError as e:
            raise RuleError(f"{a.gds}: not read as a layout ({str(e).splitlines()[0]})")
        if a.cell:
            top = ly.cell(a.cell)
            if top is None:
                raise RuleError(f"{a.gds}: no cell {a.cell}")
        else:
            tops = ly.top_cells()
            if len(tops) != 1:
                raise RuleError(f"{a.gds}: {len(tops)} top cells ({' '.join(c.name for c in tops)}); name one with --cell")
            top = tops[0]
        if a.netlist:
            same_cell(a.netlist, top.name)
        if region(ly, top, METAL["Metal1"]).is_empty():
            raise RuleError("no Metal1 (8/0) in the layout: the wide-metal rules cannot be measured")

        print(f"# {a.gds}, cell {top.name}: kit rules LU.b, M1.e/f, Mn.e/f (Metal2..Metal5), TM2.bR")
        worst, where, n_nplus, n_ties = lu_b(ly, top)
        print(f"# LU.b: {n_nplus} N+ regions, {n_ties} ties; the farthest N+ point is {worst:.3f} um "
              f"from a tie, near {where} (limit {LU_B:g} um)")
        lu_margin = LU_B - worst

        margins = []
        for rule, layer, w, run, s in WIDE:
            spacing, where = wide_space(ly, top, layer, w, run, s)
            key = rule.lower().replace(".", "_")
            if spacing is None:
                print(f"# {rule}: nothing to judge: {where}")
                continue
            margins.append(spacing - s)
            print(f"# {rule}: {layer} wider than {w:g} um over a run over {run:g} um: spacing "
                  f"{spacing:.3f} um near {where}, required {s:g} um")
            print(f"{key}_margin_um = {spacing - s:.3f}")
        if not margins:
            raise RuleError("no wide-metal pair on any layer: the wide-metal spacing cannot be measured")
        print(f"lu_b_margin_um = {lu_margin:.3f}")
        print(f"wide_space_margin_um = {min(margins):.3f}")
    except RuleError as e:
        print(f"rules: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
