"""The loop benches' Tian formula (Tv, Ti, T) on a loop whose margin is known.

benches/loop.sp (CM and DM loops), benches/inner_loops.py (stage-1 CM and replica loops) and
benches/model/hold.sp each compute the loop gain from a voltage run and a current run. Their
own `let tv_*`, `let ti_*` and `let t_*` lines are read from those files here and run by ngspice
on a two-pole loop broken as they break theirs: an amplifier (one pole) with a 1 kohm output
resistance drives a 1 pF load whose voltage it senses (beta = 1), with the series voltage source
from the amplifier side (ota_op) to the load side (voutp) and the shunt current source into the
amplifier side. Its loop gain is known in closed form,
    T(s) = A0/(1 + s/wp1) * 1/(1 + s Ro Cl),
so its unity-gain frequency and phase margin are known; the formulas must give both. Here the
output resistance is a sizeable part of the load's impedance near unity gain, where a reversed
sign of Ti (Ti = -(1 - i)/i in place of (1 - i)/i) reads the margin 40 deg too high (101.4 deg
against 61.3).
"""
import cmath
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the known loop
A0 = 1000.0          # DC gain: gm 1 mS into 1 Mohm
R1, C1 = 1e6, 1.6e-12  # first pole: 99.5 kHz
RO, CL = 1e3, 1e-12    # second pole: 159 MHz, from the output resistance into the load

KNOWN_LOOP = f"""known two-pole loop, broken at the amplifier output as the loop benches break theirs
.param sv = 1
G1 n1 0 voutp 0 {A0 / R1}
R1 n1 0 {R1}
C1 n1 0 {C1}
E1 e 0 n1 0 1
Ro e ota_op {RO}
Vip ota_op voutp DC 0 AC {{sv}}
Iip 0 ota_op DC 0 AC {{1 - sv}}
Cl voutp 0 {CL}
.control
set num_threads = 1
alterparam sv = 1
reset
ac dec 200 1k 10g
set pv = $curplot
alterparam sv = 0
reset
ac dec 200 1k 10g
set pc = $curplot
FORMULA
let t_db = db(t_k)
let t_ph = 180/pi*cph(t_k)
meas ac f_u when t_db=0 fall=1
meas ac ph_u find t_ph at=f_u
let pm = 180 + ph_u
echo "f_u_hz = $&f_u"
echo "pm_deg = $&pm"
.endc
.end
"""


def exact_loop():
    """Unity-gain frequency (Hz) and phase margin (deg) of T(s), by bisection on |T| = 1."""
    def t(f):
        s = 2j * math.pi * f
        return A0 / (1 + s * R1 * C1) / (1 + s * RO * CL)
    lo, hi = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
    f_u = math.sqrt(lo * hi)
    return f_u, 180.0 + math.degrees(cmath.phase(t(f_u)))


# each bench's lines, and the names of its vectors in the known loop's deck: the voltage run's
# amplifier-side and load-side nodes, and the current run's current toward the load side
BENCHES = {
    "loop.sp, CM loop": ("benches/loop.sp", "cm", {}),
    "loop.sp, DM loop": ("benches/loop.sp", "dm", {}),
    "inner_loops.py, stage-1 CM loop": ("benches/inner_loops.py", "s1", {
        "ac1.v(xota.vbn)": "{$pv}.v(ota_op)", "ac1.v(xota.vbn_l)": "{$pv}.v(voutp)",
        "ac2.i(v.xota.vs1cm)": "{$pc}.i(vip)"}),
    "inner_loops.py, replica loop": ("benches/inner_loops.py", "rp", {
        "ac3.v(vbcm)": "{$pv}.v(ota_op)", "ac3.v(xota.vbcm_l)": "{$pv}.v(voutp)",
        "ac4.i(v.xota.vrep)": "{$pc}.i(vip)"}),
    "model/hold.sp, DM loop": ("benches/model/hold.sp", "dm", {}),
}


def formula(path, tag, names):
    """The bench's three lines for loop TAG (tv_TAG, ti_TAG, t_TAG), its vector names replaced,
    its loop gain renamed t_k."""
    with open(os.path.join(ROOT, path)) as fh:
        text = fh.read()
    rename = {f"{part}_{tag}": f"{part}_k" for part in ("tv", "ti", "t")}
    out = []
    for var, new_var in rename.items():
        found = re.findall(rf"^\s*let {var} = (.+)$", text, re.M)
        assert len(found) == 1, f"{path}: {len(found)} lines 'let {var} = ...', one expected"
        expr = found[0].strip()
        for old, new in names.items():
            expr = expr.replace(old, new)
        for old, new in rename.items():
            expr = re.sub(rf"\b{old}\b", new, expr)
        # every vector must now be one of the known loop's
        rest = re.sub(r"\{\$p[vc]\}\.(v\((ota_op|voutp)\)|i\(vip\))|\b(tv_k|ti_k|t_k)\b", "", expr)
        assert not re.search(r"[a-z_]+\.|[a-z]\(", rest), f"{path}: '{expr}' names a vector the known loop lacks"
        out.append(f"let {new_var} = {expr}")
    return "\n".join(out)


def run_known_loop(tmp_path, lines):
    deck = tmp_path / "known_loop.sp"
    deck.write_text(KNOWN_LOOP.replace("FORMULA", lines))
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    figures = dict(re.findall(r"^(f_u_hz|pm_deg) = (\S+)$", out, re.M))
    assert set(figures) == {"f_u_hz", "pm_deg"}, out
    return float(figures["f_u_hz"]), float(figures["pm_deg"])


def test_known_loop_margin_by_its_closed_form():
    f_u, pm = exact_loop()
    # the loop is chosen so that the output resistance matters at unity gain
    assert 40.0 < pm < 70.0
    assert 2 * math.pi * f_u * RO * CL > 0.3


@pytest.mark.parametrize("case", sorted(BENCHES))
def test_bench_formula_reads_the_known_margin(tmp_path, case):
    path, tag, names = BENCHES[case]
    f_u, pm = run_known_loop(tmp_path, formula(path, tag, names))
    f_exact, pm_exact = exact_loop()
    assert abs(pm - pm_exact) < 0.2, f"{case}: {pm:.2f} deg, known {pm_exact:.2f} deg"
    assert abs(f_u / f_exact - 1) < 0.005, f"{case}: unity gain {f_u:.4g} Hz, known {f_exact:.4g} Hz"


def test_reversed_sign_of_ti_reads_a_false_margin(tmp_path):
    # the same deck with Tian's ratio reversed: the margin it reads is far off, so the case
    # above tells the two signs apart
    reversed_lines = "\n".join([
        "let tv_k = -{$pv}.v(ota_op)/{$pv}.v(voutp)",
        "let ti_k = -(1 - {$pc}.i(vip))/{$pc}.i(vip)",
        "let t_k = (tv_k*ti_k - 1)/(tv_k + ti_k + 2)"])
    _, pm = run_known_loop(tmp_path, reversed_lines)
    _, pm_exact = exact_loop()
    assert pm - pm_exact > 3.0, f"reversed sign read {pm:.2f} deg, known {pm_exact:.2f} deg"
