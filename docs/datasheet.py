"""The datasheet's plots and figures table, from one signoff run of the project.

    python3 docs/datasheet.py [--out docs/datasheet] [--allow-missing-model] RUN RUN_CORE

RUN and RUN_CORE are the two folders of one `make signoff`: build/signoff/abish and
build/signoff/abish_core (told apart by their names). It reads, under RUN:
  spec/values.csv                      rows sfdr, settling, offset (row, where, value, unit, netlist)
  spec/sine/tt/sine.dat                the 64 held samples, through abish.fft  -> spectrum.png
  spec/model/tt/model_spectrum.csv     the model's 4096-point spectrum         -> spectrum.png
  spec/model/*/model_table.md          the model's split against its budgets  -> figures.md
  spec/step/ss_cold/step.dat           differential output of the step bench   -> settling.png
  spec/offset/*_sample_*/post.log      one offset_mv a seed                    -> offset_hist.png
  spec/startup/*_tramp_*/startup.dat   bias current and VDD                    -> startup.png
  and each run folder's cells.spice, which says whether a cell was extracted from the layout or
  simulated from its schematic (the titles say which; the model's data is "model").
sfdr_corner.png plots the sfdr rows of values.csv. The sine and step benches' post options (t0,
period, n, cycles; the settling pairs) come from signoff/abish.toml, the limits drawn from the rows
that docs/results.py reads. figures.md holds docs/results.py's table of
both folders (every row, every corner, against its limit), the runs' verdicts and inputs from
report.json, and the list of plots with docs/layout.png beside them.

The numbers drawn from a data file are checked against values.csv where a row holds them (SFDR
at tt, settling at ss_cold, offset mean and sigma), so a folder that mixes runs stops here.
A missing or garbled folder or file stops the script with its reason and exit status 1; the
model's files too, unless --allow-missing-model is given, when spectrum.png shows the transistor
panel alone and figures.md says that the model's table is missing. The files are made in a
temporary folder and replace those in OUT only when all of them are made.
"""
import argparse
import csv
import glob
import hashlib
import importlib.util
import io
import json
import math
import os
import re
import shlex
import shutil
import statistics
import sys
import tempfile
import tomllib
from contextlib import contextmanager, redirect_stderr, redirect_stdout

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402 (after the backend is chosen)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from abish import WaveformError  # noqa: E402
from abish import fft, settle  # noqa: E402
from abish.waveform import read_wrdata, sample_at  # noqa: E402

_spec = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "docs", "results.py"))
results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIZE, DPI = (6, 4), 100                 # 600 x 400 px
PLOTS = ["sfdr_corner.png", "spectrum.png", "settling.png", "offset_hist.png", "startup.png"]
# the step bench's holds (clk high), as benches/step.sp's header lists them; each instant that
# abish.settle reads must fall inside one of them, or the script stops
STEP_HOLDS = [(3.9e-6, 4.0e-6), (4.1e-6, 4.2e-6), (4.3e-6, 4.4e-6), (4.5e-6, 4.8e-6),
              (4.9e-6, 5.2e-6), (5.3e-6, 5.4e-6), (5.5e-6, 5.6e-6)]
STARTUP_LEVEL = 1.08                    # the supply that benches/startup.sp counts its 20 us from
STARTUP_READ = 20e-6


class DatasheetError(Exception):
    """A run folder or file that is missing, garbled or disagrees with values.csv."""


def need(path, what="file"):
    if not (os.path.isdir(path) if what == "folder" else os.path.isfile(path)):
        raise DatasheetError(f"{path}: no such {what}")
    return path


def read_values(run):
    """values.csv of a run as [(row, where, value, unit, netlist)]; any garbled line stops."""
    path = need(os.path.join(run, "spec", "values.csv"))
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    out = []
    for n, r in enumerate(lines[1:], 2):
        if len(r) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{n}: {len(r)} fields where 5 were expected: {','.join(r)[:60]!r}")
        try:
            value = float(r[2])
        except ValueError:
            raise DatasheetError(f"{path}:{n}: value {r[2][:30]!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{n}: value {r[2]!r} is not finite")
        out.append((r[0], r[1], value, r[3], r[4]))
    return out


@contextmanager
def in_root():
    """docs/results.py reads signoff/NAME.toml from the project's folder."""
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        yield
    finally:
        os.chdir(here)


def spec_row(name, row):
    with in_root():
        specs = results.rows_of(name)
    for spec in specs:
        if spec["name"] == row:
            return spec
    raise DatasheetError(f"signoff/{name}.toml has no row {row}")


def post_options(bench):
    """{option: [values after each use]} of a bench's post command in signoff/abish.toml."""
    with open(os.path.join(ROOT, "signoff", "abish.toml"), "rb") as fh:
        benches = {b["name"]: b for b in tomllib.load(fh).get("bench", [])}
    words = shlex.split(benches[bench]["post"])
    opts = {}
    for k, word in enumerate(words):
        if word.startswith("--"):
            vals = []
            for w in words[k + 1:]:
                if w.startswith("--"):
                    break
                vals.append(float(w))
            opts.setdefault(word, []).append(vals)
    return opts


def netlist_of(folders):
    """What the runs in these folders simulated, from the header lines of their cells.spice
    (signoff writes '* CELL, extracted by TOOL' above an extracted cell, '* CELL' above a schematic)."""
    labels = []
    for folder in folders:
        path = need(os.path.join(folder, "cells.spice"))
        with open(path) as fh:
            heads = re.findall(r"(?m)^\* (.*?)\s*$", fh.read())
        if not heads or not heads[0].startswith("The cells of bench "):
            raise DatasheetError(f"{path}: no '* The cells of bench' line (not written by signoff?)")
        extracted, schematic = [], []
        for head in heads[1:]:
            m = re.fullmatch(r"(\w+), extracted by .+", head)
            if m:
                extracted.append(m.group(1))
            elif re.fullmatch(r"\w+", head):
                schematic.append(head)
            else:
                raise DatasheetError(f"{path}: unread header line '* {head}'")
        if not extracted and not schematic:
            raise DatasheetError(f"{path}: names no cell")
        if not extracted:
            labels.append("schematic")
        elif not schematic:
            labels.append("extracted layout")
        else:
            labels.append(f"{', '.join(extracted)} extracted from layout, other blocks schematic")
    return "; ".join(dict.fromkeys(labels))


def read_table(path, nvec):
    try:
        return read_wrdata(need(path), nvec=nvec)
    except WaveformError as e:
        raise DatasheetError(str(e))


def new_figure(title, source, ncols=1):
    fig, axes = plt.subplots(1, ncols, figsize=SIZE, dpi=DPI, layout="constrained")
    fig.suptitle(f"{title}\n{source}", fontsize=8)
    return fig, axes


def save(fig, out, name):
    fig.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(fig)


# --- the plots -------------------------------------------------------------------------------

def plot_sfdr(run, values, out):
    got = [(w, v) for r, w, v, _, _ in values if r == "sfdr"]
    if not got:
        raise DatasheetError(f"{run}/spec/values.csv: no sfdr row")
    label = netlist_of(need(os.path.join(run, "spec", "sine", w), "folder") for w, _ in got)
    limit, stretch = spec_row("abish", "sfdr")["min"], spec_row("abish", "sfdr_stretch")["min"]
    fig, ax = new_figure("SFDR against corner (values.csv row sfdr, sine bench)", f"{run}: {label}")
    x = np.arange(len(got))
    ax.plot(x, [v for _, v in got], "o-", color="C0", label="SFDR")
    for xi, (_, v) in zip(x, got):
        ax.annotate(f"{v:.1f}", (xi, v), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    ax.axhline(limit, color="C3", ls="-", label=f"limit {limit:g} dB")
    ax.axhline(stretch, color="C1", ls="--", label=f"stretch {stretch:g} dB")
    ax.set_xticks(x, [w for w, _ in got], fontsize=8)
    ax.set_ylabel("SFDR (dB)", fontsize=8)
    ax.set_ylim(min(limit, min(v for _, v in got)) - 8, max(v for _, v in got) + 16)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper center", ncols=3)
    save(fig, out, "sfdr_corner.png")
    return f"SFDR at {len(got)} corners"


def read_model_spectrum(path):
    """The model's spectrum: '#' comment lines, the header bin,dbc, then bins 0..2048 in dBc."""
    with open(need(path)) as fh:
        lines = [ln.strip() for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines or lines[0].replace(" ", "") != "bin,dbc":
        raise DatasheetError(f"{path}: the first line after the comments is not 'bin,dbc'")
    bins, dbc = [], []
    for k, ln in enumerate(lines[1:]):
        parts = ln.split(",")
        try:
            b, d = int(parts[0]), float(parts[1])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}: garbled line {ln[:60]!r}")
        if len(parts) != 2 or b != k or not math.isfinite(d):
            raise DatasheetError(f"{path}: line {ln[:60]!r} is not bin {k} with a finite dBc")
        bins.append(b)
        dbc.append(d)
    if len(bins) != 2049:
        raise DatasheetError(f"{path}: {len(bins)} bins where 0..2048 (2049) were expected")
    dbc = np.array(dbc)
    if abs(dbc[1:].max()) > 0.01:
        raise DatasheetError(f"{path}: the largest bin is {dbc[1:].max():.3f} dBc, not the carrier at 0 dBc")
    return np.array(bins), dbc


def plot_spectrum(run, values, out, allow_missing_model):
    sine = need(os.path.join(run, "spec", "sine", "tt"), "folder")
    o = post_options("sine")
    t0, period, n, cycles = o["--t0"][0][0], o["--period"][0][0], int(o["--n"][0][0]), int(o["--cycles"][0][0])
    t, (v,) = read_table(os.path.join(sine, "sine.dat"), 1)
    try:
        x = fft.held_samples(t, v, t0, period, n)
        sfdr = fft.sfdr_db(x, cycles)
    except WaveformError as e:
        raise DatasheetError(f"{sine}/sine.dat: {e}")
    listed = [val for r, w, val, _, _ in values if r == "sfdr" and w == "tt"]
    if len(listed) != 1 or abs(listed[0] - sfdr) > 0.01:
        raise DatasheetError(f"{sine}/sine.dat gives SFDR {sfdr:.3f} dB where values.csv holds "
                             f"{listed or 'nothing'} at tt: the folder does not hold one run")
    p = fft.bin_powers(x)
    tdbc = 10 * np.log10(np.maximum(p, 1e-300) / p[cycles])
    model = os.path.join(run, "spec", "model", "tt", "model_spectrum.csv")
    note = None
    if os.path.isfile(model):
        mbins, mdbc = read_model_spectrum(model)
    elif allow_missing_model:
        note = f"no model spectrum in this run: {model} is missing"
        short = "no model spectrum\nin this run:\nspec/model/tt/model_spectrum.csv\nis missing"
    else:
        raise DatasheetError(f"{model}: no such file: the model bench's spectrum is not in this run "
                             "(--allow-missing-model makes the other plots and says so)")
    label = netlist_of([sine])
    fig, (a1, a2) = new_figure("Output spectrum at tt: transistors (left) and model (right)",
                               f"{run}: spec/sine/tt ({label});\nspec/model/tt (model)", ncols=2)
    floor = max(-200.0, np.delete(tdbc, [0, cycles]).min() - 10)
    a1.vlines(np.arange(len(tdbc)), floor, np.maximum(tdbc, floor), color="C0", lw=1.5)
    a1.set_title(f"{n}-point record, SFDR {sfdr:.1f} dB (abish.fft)", fontsize=7)
    a1.set_xlabel(f"bin (of {n})", fontsize=7)
    a1.set_ylabel("power (dBc)", fontsize=7)
    a1.set_ylim(floor, 10)
    if note:
        a2.text(0.5, 0.5, short, ha="center", va="center", fontsize=7, transform=a2.transAxes)
        a2.set_xticks([])
        a2.set_yticks([])
        a2.set_title("model: not in this run", fontsize=7)
    else:
        mfloor = max(-200.0, mdbc[1:].min() - 10)
        carrier = int(np.argmax(mdbc[1:])) + 1
        spur = np.delete(mdbc[1:], carrier - 1).max()
        a2.plot(mbins, mdbc, color="C2", lw=0.6)
        a2.set_title(f"{2 * (len(mbins) - 1)}-point record, largest spur {spur:.1f} dBc", fontsize=7)
        a2.set_xlabel(f"bin (of {2 * (len(mbins) - 1)})", fontsize=7)
        a2.set_ylim(mfloor, 10)
    for a in (a1, a2):
        a.tick_params(labelsize=7)
        a.grid(alpha=0.3)
    save(fig, out, "spectrum.png")
    return ("transistor spectrum; " + ("model panel left empty: " + note if note else "model spectrum")), note


def plot_settling(run, values, out):
    step = need(os.path.join(run, "spec", "step", "ss_cold"), "folder")
    t, (v,) = read_table(os.path.join(step, "step.dat"), 1)
    pairs = [tuple(p) for p in post_options("step")["--pair"]]
    reads = sorted({tr for pair in pairs for tr in pair})
    for tr in reads:
        if not any(a <= tr <= b for a, b in STEP_HOLDS):
            raise DatasheetError(f"abish.settle reads at {tr * 1e6:.3f} us, outside the holds that "
                                 "docs/datasheet.py takes from benches/step.sp: update STEP_HOLDS")
    try:
        err, _ = settle.settle_error(t, v, pairs)
        vr = sample_at(t, v, reads)
    except WaveformError as e:
        raise DatasheetError(f"{step}/step.dat: {e}")
    listed = [val for r, w, val, _, _ in values if r == "settling" and w == "ss_cold"]
    if len(listed) != 1 or abs(listed[0] - err * 1e3) > 1e-4:
        raise DatasheetError(f"{step}/step.dat gives a settling error of {err * 1e3:.4f} mV where "
                             f"values.csv holds {listed or 'nothing'} at ss_cold: the folder does not hold one run")
    label = netlist_of([step])
    fig, ax = new_figure("Step bench at ss_cold: differential output (spec/step/ss_cold/step.dat)",
                         f"{run}: {label}")
    lo = STEP_HOLDS[0][0] - 0.1e-6
    keep = t >= lo
    for k, (a, b) in enumerate(STEP_HOLDS):
        ax.axvspan(a * 1e6, b * 1e6, color="0.85", lw=0, label="hold (clk high)" if k == 0 else None)
    ax.plot(t[keep] * 1e6, v[keep], color="C0", lw=0.8, label="v(voutp) - v(voutn)")
    ax.plot(np.array(reads) * 1e6, vr, "o", color="C3", ms=4, label="read by abish.settle")
    ax.set_xlabel("time (us)", fontsize=8)
    ax.set_ylabel("differential output (V)", fontsize=8)
    ax.set_title(f"settling error {err * 1e3:.4f} mV (worst pair)", fontsize=7)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, loc="upper left", ncols=3)
    ax.set_ylim(v[keep].min() - 0.15, v[keep].max() + 0.3)
    save(fig, out, "settling.png")
    return "step output at ss_cold"


def plot_offset(run, values, out):
    spec = spec_row("abish", "offset")
    ends = [(w, val) for r, w, val, _, _ in values if r == "offset"]
    if len(ends) != 2 or not all("3sigma of" in w for w, _ in ends):
        raise DatasheetError(f"{run}/spec/values.csv: the offset row is not the two 3-sigma ends signoff writes")
    low, high = sorted(val for _, val in ends)
    mean, sigma = (low + high) / 2, (high - low) / 6
    folders = sorted(glob.glob(os.path.join(run, "spec", "offset", "*_sample_*")),
                     key=lambda f: int(f.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"{run}/spec/offset: no *_sample_* run folder")
    seeds = []
    for f in folders:
        path = need(os.path.join(f, "post.log"))
        with open(path) as fh:
            m = re.search(r"(?m)^offset_mv = (\S+)$", fh.read())
        try:
            seeds.append(float(m.group(1)))
        except (AttributeError, ValueError):
            raise DatasheetError(f"{path}: no offset_mv line")
    said = int(re.search(r"3sigma of (\d+)", ends[0][0]).group(1))
    if len(seeds) < 2 or len(seeds) != said or abs(statistics.mean(seeds) - mean) > 1e-4 \
            or abs(statistics.stdev(seeds) - sigma) > 1e-4:
        raise DatasheetError(f"{run}/spec/offset: {len(seeds)} seeds whose mean and sigma do not give "
                             f"values.csv's ends {low:+.4f} and {high:+.4f} mV of {said} samples")
    corner = ends[0][0].split(",")[0]
    label = netlist_of(folders)
    fig, ax = new_figure(f"Offset at {corner}: {len(seeds)} mismatch seeds (spec/offset/*/post.log)",
                         f"{run}: {label}")
    ax.hist(seeds, bins=12, color="C0", alpha=0.8, label="seeds")
    ax.axvline(mean, color="k", lw=1.2, label=f"mean {mean:+.3f} mV")
    ax.axvline(low, color="C3", ls="--", lw=1, label=f"mean -+ 3 sigma: {low:+.2f}, {high:+.2f} mV")
    ax.axvline(high, color="C3", ls="--", lw=1)
    limit = " and ".join(f"{k} {spec[k]:g}" for k in ("min", "max") if k in spec)
    ax.set_title(f"sigma {sigma:.3f} mV; limit on mean -+ 3 sigma: {limit} {spec['unit']}", fontsize=7)
    ax.set_xlabel("offset (mV)", fontsize=8)
    ax.set_ylabel("seeds", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, out, "offset_hist.png")
    return f"offset, {len(seeds)} seeds"


def plot_startup(run, out):
    folders = sorted(glob.glob(os.path.join(run, "spec", "startup", "*_tramp_*")))
    if not folders:
        raise DatasheetError(f"{run}/spec/startup: no *_tramp_* run folder")
    limit = spec_row("abish", "startup")["max"]
    runs = {}
    for f in folders:
        corner, tramp = os.path.basename(f).split("_tramp_")
        t, (i, vdd) = read_table(os.path.join(f, "startup.dat"), 2)
        final = i[t >= t[-1] - 10e-6].mean()          # as benches/startup.sp's ifinal
        if final == 0:
            raise DatasheetError(f"{f}/startup.dat: final current is zero")
        passed = float(tramp) * STARTUP_LEVEL / vdd[-1]   # the deck's tread less 20 us
        runs.setdefault(float(tramp), []).append((corner, t - passed, i / final))
    label = netlist_of(folders)
    ramps = sorted(runs)
    fig, axes = new_figure("Bias current at start-up, over its final value (spec/startup/*/startup.dat)",
                           f"{run}: {label}", ncols=len(ramps))
    axes = np.atleast_1d(axes)
    corners = list(dict.fromkeys(c for r in ramps for c, _, _ in runs[r]))
    for ax, ramp in zip(axes, ramps):
        start = min(x[0] for _, x, _ in runs[ramp])
        ax.axhspan(1 - limit / 100, 1 + limit / 100, color="0.88", lw=0, label=f"+-{limit:g} %")
        for corner, x, r in runs[ramp]:
            keep = x <= 2 * STARTUP_READ
            ax.plot(x[keep] * 1e6, r[keep], lw=1, color=f"C{corners.index(corner)}", label=corner)
        ax.axvline(STARTUP_READ * 1e6, color="k", ls="--", lw=0.8, label="read, 20 us")
        ax.set_xlim(start * 1e6, 2 * STARTUP_READ * 1e6)
        ax.set_ylim(-0.05, 1.15)
        ax.set_title(f"supply ramp {ramp * 1e6:g} us", fontsize=7)
        ax.set_xlabel(f"time after VDD passes {STARTUP_LEVEL} V (us)", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("bias current i(VM) / its final value", fontsize=7)
    axes[0].legend(fontsize=6, loc="lower right")
    save(fig, out, "startup.png")
    return f"start-up at {len(folders)} runs ({', '.join(corners)})"


# --- the figures table -----------------------------------------------------------------------

def report_of(run):
    path = need(os.path.join(run, "report.json"))
    try:
        with open(path) as fh:
            rep = json.load(fh)
        return rep["verdict"], rep.get("inputs", {})
    except (ValueError, KeyError) as e:
        raise DatasheetError(f"{path}: unread ({e})")


def inputs_against_tree(inputs):
    """The files a run's report.json lists (sha256) against this tree: equal, changed, absent."""
    files = {os.path.normpath(path): digest for path, digest in inputs.items()}
    same, differ, absent = [], [], []
    for path, digest in sorted(files.items()):
        if not os.path.isfile(os.path.join(ROOT, path)):
            absent.append(path)
            continue
        with open(os.path.join(ROOT, path), "rb") as fh:
            (same if hashlib.sha256(fh.read()).hexdigest() == digest else differ).append(path)
    return same, differ, absent


def model_tables(run, allow_missing_model):
    """The model bench's table (spec/model/CORNER/model_table.md, as the bench wrote it) at each
    corner the run modelled: every error term against its budget, the noise and offset split."""
    folders = sorted(glob.glob(os.path.join(run, "spec", "model", "*", "model_table.md")))
    if not folders:
        if allow_missing_model:
            return ["## The model's split against the error budget", "",
                    "No model table in this run (spec/model/*/model_table.md is missing).", ""]
        raise DatasheetError(f"{run}: no spec/model/*/model_table.md: the model bench is not in this run "
                             "(--allow-missing-model makes the rest and says so)")
    lines = ["## The model's split against the error budget", "",
             "The model bench's table at each corner it ran (benches/model.py; figures from the model, "
             "its parameters from block simulations with the core extracted), as written in the run:", ""]
    for path in folders:
        corner = os.path.basename(os.path.dirname(path))
        with open(path) as fh:
            body = fh.read().rstrip()
        if not body:
            raise DatasheetError(f"{path}: empty")
        lines += [f"### {corner}", "", "```", body, "```", ""]
    return lines


def write_figures(runs, made, out, final_out, allow_missing_model=False):
    table = io.StringIO()
    errors = io.StringIO()
    whole = [os.path.abspath(runs[name]) for name in ("abish", "abish_core")]
    with redirect_stdout(table), redirect_stderr(errors), in_root():
        status = results.main(whole)
    if status:
        raise DatasheetError(f"docs/results.py: {errors.getvalue().strip()}")
    lines = ["# ABISH: figures of one signoff run", ""]
    verdicts = {name: report_of(runs[name]) for name in ("abish", "abish_core")}
    lines.append(f"From the run folders `{runs['abish']}` (signoff verdict {verdicts['abish'][0]}) and "
                 f"`{runs['abish_core']}` (verdict {verdicts['abish_core'][0]}), by docs/datasheet.py; "
                 "the table is docs/results.py's.")
    text = table.getvalue().rstrip()
    for name, path in zip(("abish", "abish_core"), whole):
        text = text.replace(f"Netlists of {path}:", f"Netlists of {runs[name]}:")
    lines += ["", text, ""]
    for name in ("abish", "abish_core"):
        same, differ, absent = inputs_against_tree(verdicts[name][1])
        text = (f"Inputs of `{runs[name]}` (report.json): {len(same)} of "
                f"{len(same) + len(differ) + len(absent)} files equal to this tree's")
        if differ:
            text += f"; different here: {', '.join(differ)}"
        if absent:
            text += f"; not in this tree: {', '.join(absent)}"
        lines += [text + ".", ""]
    lines += model_tables(runs["abish"], allow_missing_model)
    lines += ["## Plots", ""]
    for name, what in made:
        lines.append(f"- [{name}]({name}): {what}")
    layout = os.path.join(ROOT, "docs", "layout.png")
    need(layout)
    rel = os.path.relpath(layout, os.path.abspath(final_out))
    lines.append(f"- [layout.png]({rel}): the drawn core, docs/layout.png as `make layout-png` last "
                 "rendered build/layout/abish_core.gds (not checked against this run's GDS)")
    with open(os.path.join(out, "figures.md"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def make(runs, tmp, out, allow_missing_model):
    """Every file into tmp; returns the note on a missing model spectrum, or None."""
    for name in runs:
        need(runs[name], "folder")
    values = read_values(runs["abish"])
    read_values(runs["abish_core"])
    run = runs["abish"]
    made = [("sfdr_corner.png", plot_sfdr(run, values, tmp))]
    what, note = plot_spectrum(run, values, tmp, allow_missing_model)
    made.append(("spectrum.png", what))
    made.append(("settling.png", plot_settling(run, values, tmp)))
    made.append(("offset_hist.png", plot_offset(run, values, tmp)))
    made.append(("startup.png", plot_startup(run, tmp)))
    write_figures(runs, made, tmp, out, allow_missing_model)
    return note


def main(argv=None):
    ap = argparse.ArgumentParser(prog="datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs=2, metavar="RUN", help="build/signoff/abish and build/signoff/abish_core")
    ap.add_argument("--out", default=os.path.relpath(os.path.join(ROOT, "docs", "datasheet")),
                    help="folder for the files (docs/datasheet)")
    ap.add_argument("--allow-missing-model", action="store_true",
                    help="make the other plots when the run has no model spectrum, and say so")
    a = ap.parse_args(argv)
    runs = {os.path.basename(os.path.normpath(r)): r for r in a.runs}
    if sorted(runs) != ["abish", "abish_core"]:
        print(f"datasheet: the run folders must be named abish and abish_core, not {', '.join(a.runs)}",
              file=sys.stderr)
        return 1
    out = a.out
    parent = os.path.dirname(os.path.abspath(out))
    os.makedirs(parent, exist_ok=True)
    tmp = tempfile.mkdtemp(prefix=".datasheet-", dir=parent)
    try:
        note = make(runs, tmp, out, a.allow_missing_model)
        os.makedirs(out, exist_ok=True)
        for name in PLOTS + ["figures.md"]:
            os.replace(os.path.join(tmp, name), os.path.join(out, name))
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if note:
        print(f"datasheet: note: {note}; spectrum.png shows the transistor panel alone")
    print(f"datasheet: from {runs['abish']} and {runs['abish_core']}, wrote {', '.join(PLOTS)} "
          f"and figures.md in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
