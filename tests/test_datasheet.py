"""docs/datasheet.py on a small run made here in tmp_path (the layout of a signoff run: abish/ and
abish_core/ with spec/values.csv, report.json, netlists/ and the benches' run folders), with known
figures: SFDR 60.000 dB at tt (third harmonic at -60 dBc), settling 0.2 mV at ss_cold, four
offset seeds, start-up at tt for both ramps, and a model spectrum with its carrier at 0 dBc.
"""
import importlib.util
import json
import math
import os
import statistics
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "docs", "datasheet.py")
CHANNEL = ("* abish_core, extracted by Magic\n.subckt abish_core a b\n.ends abish_core\n"
           "* abish_ota\n.subckt abish_ota a b\n.ends\n")
SEEDS = [-0.5, 0.1, 0.3, 0.9]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def wrdata(path, t, *vecs):
    write(path, "".join("".join(f" {a:.12e}  {v[k]:.12e}" for v in vecs) + " \n"
                        for k, a in enumerate(t)))


def bench(run, bench, folder, cells=CHANNEL):
    path = os.path.join(run, "spec", bench, folder)
    write(os.path.join(path, "cells.spice"), f"* The cells of bench {bench}\n{cells}")
    return path


def held(levels, start, period, step=5e-9):
    """Each level held flat over one period from start, sampled every step."""
    per = int(round(period / step))
    t = start + step * np.arange(len(levels) * per)
    return t, np.repeat(levels, per)


def make_run(top):
    run = os.path.join(top, "abish")
    values = ["row,where,value,unit,netlist"]
    # sine: 64 held samples read at 3.798 us + k*200 ns, 31 cycles, third harmonic at -60 dBc
    k = np.arange(64)
    x = 0.5 * np.sin(2 * math.pi * 31 * k / 64 + 0.3) + 0.5e-3 * np.sin(2 * math.pi * 93 * k / 64 + 1.1)
    wrdata(os.path.join(bench(run, "sine", "tt"), "sine.dat"), *held(x, 3.7e-6, 200e-9))
    bench(run, "sine", "ss_cold")
    values += ["sfdr,tt,60.0,dB,schematic", "sfdr,ss_cold,70.5,dB,schematic"]
    # step: holds of benches/step.sp; the normal holds miss the long ones by 0.2 and 0.1 mV
    t = np.arange(0, 5651) * 1e-9
    v = np.zeros_like(t)
    for (a, b), lv in zip([(3.9, 4.0), (4.1, 4.2), (4.3, 4.4), (4.5, 4.8), (4.9, 5.2), (5.3, 5.4), (5.5, 5.6)],
                          [0.5 - 0.2e-3, -0.5 + 0.1e-3, -0.5, 0.5, -0.5, 0.5, 0.5]):
        v[(t >= a * 1e-6 - 1e-12) & (t < b * 1e-6 - 1e-12)] = lv
    wrdata(os.path.join(bench(run, "step", "ss_cold"), "step.dat"), t, v)
    values.append("settling,ss_cold,0.2,mV,schematic")
    # offset: four seeds, values.csv holds mean -+ 3 sigma as signoff writes it
    for n, mv in enumerate(SEEDS, 1):
        write(os.path.join(bench(run, "offset", f"ss_cold_sample_{n}"), "post.log"), f"offset_mv = {mv:.4f}\n")
    m, s = statistics.mean(SEEDS), statistics.stdev(SEEDS)
    values += [f'offset,"ss_cold, 3sigma of 4 samples",{m - 3 * s!r},mV,schematic',
               f'offset,"ss_cold, 3sigma of 4 samples",{m + 3 * s!r},mV,schematic']
    # start-up at tt: the supply ramps to 1.2 V, the bias current rises to 10 uA
    for tramp in (1e-6, 1e-3):
        t = np.linspace(0, tramp + 210e-6, 2001)
        vdd = np.minimum(t / tramp, 1) * 1.2
        i = 10e-6 * (1 - np.exp(-t / (tramp / 3)))
        wrdata(os.path.join(bench(run, "startup", f"tt_tramp_{tramp:g}", "* abish_bias\n.subckt abish_bias a\n.ends\n"),
                            "startup.dat"), t, i, vdd)
    # the model's spectrum: carrier in bin 1271, its third harmonic (bin 4096 - 3 * 1271) at -95 dBc
    dbc = np.full(2049, -120.0)
    dbc[1271], dbc[4096 - 3 * 1271] = 0.0, -95.0
    write(os.path.join(run, "spec", "model", "tt", "model_spectrum.csv"),
          "# the model's 4096-point spectrum (made by tests/test_datasheet.py)\nbin,dbc\n"
          + "".join(f"{b},{d}\n" for b, d in enumerate(dbc)))
    write(os.path.join(run, "spec", "model", "tt", "model_table.md"),
          "model of corner tt (made by tests/test_datasheet.py)\n  OTA gain over the swing: H3 -102.3 dBc (budget -76)\n")
    write(os.path.join(run, "spec", "values.csv"), "\n".join(values) + "\n")
    write(os.path.join(run, "report.json"), json.dumps({"verdict": "OPEN", "inputs": {}}))
    write(os.path.join(run, "netlists", "abish_core.spice"), "")
    core = os.path.join(top, "abish_core")
    write(os.path.join(core, "spec", "values.csv"), "row,where,value,unit,netlist\nlu_b_margin,tt,11.0,um,layout\n")
    write(os.path.join(core, "report.json"), json.dumps({"verdict": "PASS", "inputs": {}}))
    write(os.path.join(core, "netlists", "abish_core.spice"), "")
    return run


def datasheet(top, *extra):
    return subprocess.run([sys.executable, SCRIPT, "abish", "abish_core", "--out", "sheet", *extra],
                          cwd=top, capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as fh:
        head = fh.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    top = str(tmp_path_factory.mktemp("run"))
    make_run(top)
    done = datasheet(top)
    return top, done


def test_plots_and_table_from_a_small_run(made):
    top, done = made
    assert done.returncode == 0, done.stderr
    for name in ("sfdr_corner.png", "spectrum.png", "settling.png", "offset_hist.png", "startup.png"):
        assert png_size(os.path.join(top, "sheet", name)) == (600, 400)
    with open(os.path.join(top, "sheet", "figures.md")) as fh:
        md = fh.read()
    assert "`abish` (signoff verdict OPEN) and `abish_core` (verdict PASS)" in md
    assert "| sfdr | >= 62 | 60 at tt | dB | tt: 60, ss_cold: 70.5 |" in md
    assert "| lu_b_margin | >= 0 | 11 at tt |" in md
    assert "| noise | <= 200 | no value in this run |" in md
    assert "note" not in done.stdout
    assert "### tt\n\n```\nmodel of corner tt (made by tests/test_datasheet.py)\n  OTA gain over the swing: H3 -102.3 dBc (budget -76)\n```" in md


def test_missing_model_table_fails_unless_allowed(tmp_path):
    run = make_run(str(tmp_path))
    os.remove(os.path.join(run, "spec", "model", "tt", "model_table.md"))
    done = datasheet(tmp_path)
    assert done.returncode == 1
    assert "no spec/model/*/model_table.md" in done.stderr
    done = datasheet(tmp_path, "--allow-missing-model")
    assert done.returncode == 0, done.stderr
    with open(tmp_path / "sheet" / "figures.md") as fh:
        assert "No model table in this run" in fh.read()


def test_missing_run_folder_fails(tmp_path):
    os.makedirs(tmp_path / "abish_core")
    done = datasheet(tmp_path)
    assert done.returncode == 1
    assert "abish: no such folder" in done.stderr
    assert not os.path.exists(tmp_path / "sheet")


@pytest.mark.parametrize("line, says", [
    ("sfdr,ff_hot,7O.2,dB,schematic", "values.csv:4: value '7O.2' is not a number"),
    ("sfdr,ff_hot,70.2,dB", "values.csv:4: 4 fields where 5 were expected"),
])
def test_garbled_values_line_fails(tmp_path, line, says):
    run = make_run(str(tmp_path))
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as fh:
        rows = fh.read().splitlines()
    rows.insert(3, line)
    write(path, "\n".join(rows) + "\n")
    done = datasheet(tmp_path)
    assert done.returncode == 1
    assert says in done.stderr


def test_missing_model_fails_unless_allowed(tmp_path):
    run = make_run(str(tmp_path))
    os.remove(os.path.join(run, "spec", "model", "tt", "model_spectrum.csv"))
    done = datasheet(tmp_path)
    assert done.returncode == 1
    assert "model_spectrum.csv: no such file" in done.stderr and "--allow-missing-model" in done.stderr
    assert not os.path.exists(tmp_path / "sheet")
    done = datasheet(tmp_path, "--allow-missing-model")
    assert done.returncode == 0, done.stderr
    assert "note: no model spectrum in this run" in done.stdout
    assert png_size(tmp_path / "sheet" / "spectrum.png") == (600, 400)


def test_a_folder_that_mixes_runs_fails_and_keeps_the_last_set(tmp_path):
    run = make_run(str(tmp_path))
    assert datasheet(tmp_path).returncode == 0
    with open(tmp_path / "sheet" / "figures.md") as fh:
        before = fh.read()
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as fh:
        text = fh.read()
    write(path, text.replace("sfdr,tt,60.0,", "sfdr,tt,61.0,"))
    done = datasheet(tmp_path)
    assert done.returncode == 1
    assert "gives SFDR 60.000 dB where values.csv holds [61.0] at tt" in done.stderr
    with open(tmp_path / "sheet" / "figures.md") as fh:
        assert fh.read() == before


def test_titles_name_the_netlist(tmp_path):
    spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
    ds = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ds)
    run = make_run(str(tmp_path))
    assert ds.netlist_of([os.path.join(run, "spec", "sine", "tt")]) == \
        "abish_core extracted from layout, other blocks schematic"
    assert ds.netlist_of([os.path.join(run, "spec", "startup", "tt_tramp_1e-06")]) == "schematic"
    bench(run, "rules", "tt", "* abish_core, extracted by Magic\n.subckt abish_core a\n.ends\n")
    assert ds.netlist_of([os.path.join(run, "spec", "rules", "tt")]) == "extracted layout"
