"""Writes the test inputs in this folder (generated files; rerun to remake them).

Every case has a known answer, stated here and asserted in tests/:
  tone_sfdr60.dat      64 held samples of 31 cycles, 0.5 V tone, third harmonic at -60 dBc
                       (aliases to bin 29), second at -70 dBc (bin 2): SFDR 60.000 dB,
                       SNDR -10*log10(1e-6 + 1e-7) = 59.586 dB
  step_settle.dat      two steps, each with a normal and a 3x hold; normal holds miss by
                       0.30 mV (up step) and 0.12 mV (down step): settling error 0.30 mV
  offset_2mv.dat       held value +2.000 mV with +-0.1 mV alternation: offset 2.000 mV
  stress.raw/.log      three MOS; worst is x1.xm2 with |Vgd| = 1.250 V (ASCII raw)
  stress_bin.raw       the same transient as a binary raw file
  truncated.dat        a wrdata table cut inside its last row
  garbled.dat          a wrdata table with a word where a number stands
  truncated.raw        the binary raw cut short by 100 bytes
"""
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
T = 200e-9          # sample period
T0 = 5e-6           # record start


def staircase(levels, t0=T0, period=T, pts=20):
    """A held waveform: each level held flat over one period, as wrdata would hold it."""
    t, v = [], []
    for k, lv in enumerate(levels):
        ts = t0 + k * period + np.linspace(0, period, pts, endpoint=False)
        t.extend(ts)
        v.extend([lv] * pts)
    return np.array(t), np.array(v)


def write_wrdata(name, t, v):
    with open(os.path.join(HERE, name), "w") as fh:
        for a, b in zip(t, v):
            fh.write(f" {a:.15e}  {b:.15e}\n")


def tone():
    n, m = 64, 31
    k = np.arange(n)
    x = 0.5 * np.sin(2 * math.pi * m * k / n + 0.3)
    x += 0.5e-3 * np.sin(2 * math.pi * 3 * m * k / n + 1.1)       # -60 dBc
    x += 0.5 * 10 ** (-70 / 20) * np.sin(2 * math.pi * 2 * m * k / n)  # -70 dBc
    x += 0.02                                                       # DC counts for nothing
    t, v = staircase(x)
    write_wrdata("tone_sfdr60.dat", t, v)


def step():
    # holds: A (-FS, settled), B up normal, C down normal, D up long, E down long
    t = np.linspace(0, 1.6e-6, 801)
    v = np.full_like(t, -0.5)
    def seg(t1, t2, val):
        v[(t >= t1) & (t < t2)] = val
    seg(0.2e-6, 0.4e-6, 0.5 - 0.30e-3)    # B: normal hold after an up step, 0.30 mV short
    seg(0.4e-6, 0.6e-6, -0.5 + 0.12e-3)   # C: normal hold after a down step, 0.12 mV short
    seg(0.6e-6, 1.0e-6, 0.5)              # D: long hold, settled
    seg(1.0e-6, 1.4e-6, -0.5)             # E: long hold, settled
    write_wrdata("step_settle.dat", t, v)


def offset():
    levels = [2e-3 + (1e-4 if k % 2 else -1e-4) for k in range(8)]
    t, v = staircase(levels)
    write_wrdata("offset_2mv.dat", t, v)


def stress():
    t = np.linspace(0, 10e-9, 11)
    nodes = {
        "a": 0.6 + 0.0 * t,
        "g2": np.where(t > 4e-9, 1.3, 0.2),
        "d2": np.where(t > 4e-9, 0.05, 0.3),
        "s2": 0.1 + 0.0 * t,
        "vdd": 1.2 + 0.0 * t,
    }
    # x1.xm1: d=a g=vdd s=0 -> max |Vgs| 1.2 ; x1.xm2: d=d2 g=g2 s=s2 -> |Vgd| 1.25 at t > 4 ns
    # x1.xm3 (pmos): d=a g=0 s=vdd -> |Vgs| 1.2
    names = ["time"] + [f"v({n})" for n in nodes] + ["i(vdd)"]
    cols = [t] + list(nodes.values()) + [1e-4 + 0 * t]
    hdr = ("Title: abish stress case\nDate: generated\nPlotname: Transient Analysis\nFlags: real\n"
           f"No. Variables: {len(names)}\nNo. Points: {len(t)}\nVariables:\n")
    for k, nm in enumerate(names):
        kind = "time" if nm == "time" else ("current" if nm.startswith("i(") else "voltage")
        hdr += f"\t{k}\t{nm}\t{kind}\n"
    with open(os.path.join(HERE, "stress.raw"), "w") as fh:
        fh.write(hdr + "Values:\n")
        for i in range(len(t)):
            fh.write(f" {i}\t{cols[0][i]:.15e}\n")
            for c in cols[1:]:
                fh.write(f"\t{c[i]:.15e}\n")
    with open(os.path.join(HERE, "stress_bin.raw"), "wb") as fh:
        fh.write(hdr.encode() + b"Binary:\n")
        fh.write(np.array(cols).T.astype("<f8").tobytes())
    with open(os.path.join(HERE, "stress_bin.raw"), "rb") as fh:
        blob = fh.read()
    with open(os.path.join(HERE, "truncated.raw"), "wb") as fh:
        fh.write(blob[:-100])
    listing = (
        "Circuit: abish stress case\n"
        "   100 : .model x1.xm1:sg13g2_lv_nmos_psp psp103va type=+1\n"
        "   101 : n.x1.xm1.nsg13_lv_nmos a vdd 0 0 x1.xm1:sg13g2_lv_nmos_psp w=1e-6 l=1.3e-7\n"
        "   102 : n.x1.xm2.nsg13_lv_nmos d2 g2 s2 0 x1.xm2:sg13g2_lv_nmos_psp w=1e-6 l=1.3e-7\n"
        "   103 : n.x1.xm3.nsg13_lv_pmos a 0 vdd vdd x1.xm3:sg13g2_lv_pmos_psp w=2e-6 l=1.3e-7\n"
        "   104 : r.x1.r1 a 0 r=1k\n")
    with open(os.path.join(HERE, "stress.log"), "w") as fh:
        fh.write(listing)


def broken():
    t, v = staircase([0.1, 0.2, 0.3])
    write_wrdata("truncated.dat", t, v)
    with open(os.path.join(HERE, "truncated.dat")) as fh:
        text = fh.read()
    with open(os.path.join(HERE, "truncated.dat"), "w") as fh:
        fh.write(text[: len(text) - 30])          # the last row loses its value column
    write_wrdata("garbled.dat", t, v)
    with open(os.path.join(HERE, "garbled.dat")) as fh:
        lines = fh.readlines()
    lines[17] = lines[17].replace("e-06", "e-O6", 1)
    with open(os.path.join(HERE, "garbled.dat"), "w") as fh:
        fh.writelines(lines)


if __name__ == "__main__":
    tone()
    step()
    offset()
    stress()
    broken()
