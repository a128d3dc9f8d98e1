"""Tests of layout/rules.py on small GDS files drawn here with klayout.db, each with a known answer.

layout/rules.py runs as its bench runs it: $PYTHON_EXE (default /opt/eda/bin/python3, the
machine's KLayout Python) in a subprocess.  The drawings use klayout.db in this process.
"""
import importlib.util
import json
import os
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KIT_JSON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                        "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M3, TM2 = (8, 0), (30, 0), (134, 0)

# a tie (Activ under pSD) at x 0..1, y 0..10 um
TIE = [(ACTIV, (0, 0, 1, 10)), (PSD, (-0.5, -0.5, 1.5, 10.5))]
# N+ whose farthest point is 15 um straight across from the tie: LU.b margin +5
NPLUS_15 = [(ACTIV, (14, 2, 16, 8))]
# Metal1: a 1 um wide line and a 0.2 um one beside it over 5 um, 0.25 um apart: M1.e margin +0.03
M1_PAIR_25 = [(M1, (0, 20, 1, 25)), (M1, (1.25, 20, 1.45, 25))]
GOOD = TIE + NPLUS_15 + M1_PAIR_25


def draw(path, shapes, child=(), at=(0, 0)):
    """A GDS with one top cell holding the given (layer, (x1, y1, x2, y2) um) boxes, in order,
    and a cell of the `child` boxes placed in it at `at` (um)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for ld, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        sub = ly.create_cell("sub")
        for ld, (x1, y1, x2, y2) in child:
            sub.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*at))))
    ly.write(str(path))
    return str(path)


def run(path, *more):
    """(exit code, {figure: value}, stderr) of layout/rules.py on a GDS."""
    p = subprocess.run([PYTHON_EXE, SCRIPT, str(path), *more], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in p.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return p.returncode, figures, p.stderr


def measure(tmp_path, shapes):
    code, figures, err = run(draw(tmp_path / "t.gds", shapes))
    assert code == 0, err
    return figures


# --- LU.b ------------------------------------------------------------------------

def test_lu_b_passing_case(tmp_path):
    assert measure(tmp_path, GOOD)["lu_b_margin_um"] == pytest.approx(5.0, abs=0.002)


def test_lu_b_nplus_25_um_from_the_tie(tmp_path):
    shapes = TIE + [(ACTIV, (24, 2, 26, 8))] + M1_PAIR_25
    assert measure(tmp_path, shapes)["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.002)


def test_lu_b_judges_every_portion(tmp_path):
    # a strip from 4 to 29 um: its near end is close (the kit deck would pass it), its far end 28 um away
    shapes = TIE + [(ACTIV, (5, 2, 29, 3))] + M1_PAIR_25
    assert measure(tmp_path, shapes)["lu_b_margin_um"] == pytest.approx(-8.0, abs=0.002)


def test_lu_b_inside_a_tie_ring(tmp_path):
    # a ring of tie with a 50 um hole; N+ 2 x 2 um in its centre: the worst point is the centre,
    # 25 um from every side (no corner of the N+ is the worst point)
    ring = [(ACTIV, (0, 0, 52, 1)), (ACTIV, (0, 51, 52, 52)), (ACTIV, (0, 0, 1, 52)),
            (ACTIV, (51, 0, 52, 52)), (PSD, (-1, -1, 53, 2)), (PSD, (-1, 50, 53, 53)),
            (PSD, (-1, -1, 2, 53)), (PSD, (50, -1, 53, 53))]
    shapes = ring + [(ACTIV, (25, 25, 27, 27))] + [(M1, (0, 60, 1, 65)), (M1, (1.25, 60, 1.45, 65))]
    assert measure(tmp_path, shapes)["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.002)


def test_lu_b_leaves_out_nwell(tmp_path):
    # Activ in NWell is an n-tap or a PMOS, not N+ in PWell: the far one does not count
    shapes = GOOD + [(ACTIV, (60, 2, 62, 8)), (NWELL, (58, 0, 64, 10))]
    assert measure(tmp_path, shapes)["lu_b_margin_um"] == pytest.approx(5.0, abs=0.002)


def test_lu_b_a_diagonal_distance_is_euclidean(tmp_path):
    # N+ corner 30 um right and 40 um up of the tie's corner: 50 um, not 40 (square) or 70
    shapes = TIE + [(ACTIV, (30, 49, 31, 50))] + M1_PAIR_25
    assert measure(tmp_path, shapes)["lu_b_margin_um"] == pytest.approx(20 - (30 ** 2 + 40 ** 2) ** 0.5,
                                                                         abs=0.005)


@pytest.mark.parametrize("shapes, says", [
    (NPLUS_15 + M1_PAIR_25 + [(PSD, (40, 40, 41, 41))], "no substrate tie"),
    (NPLUS_15 + M1_PAIR_25, "no pSD"),
    # the only tie is inside NWell: that is no substrate tie
    (GOOD[2:] + [(ACTIV, (0, 0, 1, 10)), (PSD, (-0.5, -0.5, 1.5, 10.5)), (NWELL, (-2, -2, 3, 12))],
     "no substrate tie"),
    (M1_PAIR_25, "no Activ"),
    (TIE + M1_PAIR_25, "no N+"),
    (TIE + NPLUS_15, "no Metal1"),
])
def test_what_cannot_be_measured_fails(shapes, says, tmp_path):
    code, figures, err = run(draw(tmp_path / "t.gds", shapes))
    assert code != 0 and says in err
    assert "lu_b_margin_um" not in figures and "wide_space_margin_um" not in figures


def test_missing_gds_fails(tmp_path):
    code, figures, err = run(tmp_path / "nothing.gds")
    assert code != 0 and "no such file" in err and not figures


def test_garbage_gds_fails(tmp_path):
    p = tmp_path / "junk.gds"
    p.write_bytes(b"not a layout\n")
    code, figures, err = run(p)
    assert code != 0 and "not read as a layout" in err and not figures


# --- wide-metal spacing ------------------------------------------------------------

def test_wide_m1_passing_case(tmp_path):
    f = measure(tmp_path, GOOD)
    assert f["m1_e_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert f["wide_space_margin_um"] == pytest.approx(0.03, abs=1e-6)


@pytest.mark.parametrize("order", ["wide first", "wide second"])
def test_wide_m1_spaced_020(order, tmp_path):
    pair = [(M1, (0, 20, 1, 25)), (M1, (1.2, 20, 1.4, 25))]
    if order == "wide second":
        pair = pair[::-1]
    f = measure(tmp_path, TIE + NPLUS_15 + pair)
    assert f["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert f["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_two_wide_lines_spaced_020(tmp_path):
    # both lines 1 um wide: the kit's deck, run on this drawing, flags nothing here (its
    # shielded check lets the neighbour's own wide part hide it); this script measures it
    pair = [(M1, (0, 20, 1, 25)), (M1, (1.2, 20, 2.2, 25))]
    assert measure(tmp_path, TIE + NPLUS_15 + pair)["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_line_drawn_in_pieces_and_in_a_subcell(tmp_path):
    # a 1 um line drawn as two 0.5 um boxes in a subcell placed at (0, 20); its neighbour in the top
    child = [(M1, (0, 0, 0.5, 5)), (M1, (0.5, 0, 1, 5))]
    path = draw(tmp_path / "t.gds", TIE + NPLUS_15 + [(M1, (1.2, 20, 1.4, 25))], child, (0, 20))
    code, figures, err = run(path)
    assert code == 0, err
    assert figures["m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_short_run_and_narrow_lines_are_not_judged(tmp_path):
    # 0.2 um beside a wide line over only 1.0 um, and two 0.3 um lines 0.2 um apart, are
    # legal under M1.e; the judged pair is the 0.25 one
    extra = [(M1, (10, 20, 11, 25)), (M1, (11.2, 20, 11.4, 21)),
             (M1, (20, 20, 20.3, 25)), (M1, (20.5, 20, 20.8, 25))]
    f = measure(tmp_path, GOOD + extra)
    assert f["m1_e_margin_um"] == pytest.approx(0.03, abs=1e-6)


def test_wide_metal3(tmp_path):
    extra = [(M3, (0, 40, 0.5, 45)), (M3, (0.73, 40, 0.93, 45))]
    f = measure(tmp_path, GOOD + extra)
    assert f["m3_e_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert f["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)


def test_very_wide_metal1(tmp_path):
    # two 12 x 12 um plates 0.5 um apart: M1.f wants 0.6 (margin -0.1), M1.e 0.22 (+0.28)
    extra = [(M1, (40, 0, 52, 12)), (M1, (52.5, 0, 64.5, 12))]
    f = measure(tmp_path, TIE + NPLUS_15 + extra)
    assert f["m1_f_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert f["m1_e_margin_um"] == pytest.approx(0.28, abs=1e-6)
    assert f["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-6)


def test_wide_topmetal2(tmp_path):
    # 6 um wide TopMetal2 lines, 60 um long, 4 um apart: TM2.bR wants 5
    extra = [(TM2, (100, 0, 106, 60)), (TM2, (110, 0, 116, 60))]
    f = measure(tmp_path, GOOD + extra)
    assert f["tm2_br_margin_um"] == pytest.approx(-1.0, abs=1e-6)


def test_no_wide_pair_fails(tmp_path):
    shapes = TIE + NPLUS_15 + [(M1, (0, 20, 0.2, 25)), (M1, (0.4, 20, 0.6, 25))]
    code, figures, err = run(draw(tmp_path / "t.gds", shapes))
    assert code != 0 and "no wide-metal pair" in err and "wide_space_margin_um" not in figures


# --- the netlist of the cell judged ----------------------------------------------------

def test_netlist_names_the_measured_cell(tmp_path):
    gds = draw(tmp_path / "t.gds", GOOD)
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt other a b\n.ends\n.SUBCKT top a b\n.ends\n")
    code, figures, err = run(gds, "--netlist", str(net))
    assert code == 0, err
    assert figures["lu_b_margin_um"] == pytest.approx(5.0, abs=0.002)
    net.write_text(".subckt other a b\n.ends\n")
    code, figures, err = run(gds, "--netlist", str(net))
    assert code != 0 and "no subcircuit top" in err and not figures
    code, figures, err = run(gds, "--netlist", str(tmp_path / "none.spice"))
    assert code != 0 and not figures


# --- the values are the kit's ----------------------------------------------------------

def test_rule_values_are_the_kits():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rules)
    kit = json.load(open(KIT_JSON))["drc_rules"]
    assert rules.LU_B == float(kit["LU_b"])
    names = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, _, w, run, s in rules.WIDE:
        key = names.get(rule, "Mn_" + rule[-1])
        assert (w, run, s) == (float(kit[key + "_w"]), float(kit[key + "_cr"]), float(kit[key])), rule
