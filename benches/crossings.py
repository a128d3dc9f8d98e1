"""Run each block's shortest bench at the crossings, and write docs/crossings.md from the runs.

    python3 benches/crossings.py [--jobs 2]        (make crossings)

The crossings are the corners of benches/crossings.toml; each run is `signoff sim
benches/crossings.toml BENCH --corner C` in its own folder under build/crossings/. The figures
each run prints are judged against the specification's rows (signoff's own "row" lines) and
against the plan's block budgets below (Architecture, "Levels and timing" and "Budgets"). A run
that fails, or a figure that is missing, is written down as such: nothing is skipped.
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

CONFIG = "benches/crossings.toml"
OUT = "docs/crossings.md"

EXTREMES = ["ss_cold_bcs", "ff_hot_lv_bcs", "ff_hot_lv_wcs", "ss_hot_hv", "ff_cold_wcs"]
RATIOED = ["sf_cold_lv", "fs_cold_lv", "sf_hot_hv", "fs_hot_hv"]
BLOCKS = ["bias_startup", "clkgen", "switch_ron", "switch_stress", "core_sample", "ota_ac", "inner_loops", "loop"]

PLAN = ([(b, c) for b in BLOCKS for c in EXTREMES]
        + [(b, c) for b in ("clkgen", "switch_stress", "switch_ron") for c in RATIOED]
        + [(b, c) for b in ("track", "step", "stress", "timing") for c in ("ff_hot_lv_bcs", "ss_hot_hv")]
        # the stress bench at the skewed corners at 1.32 V and 125 C (with ss_hot_hv above: the
        # device-voltage budget where a ratioed stage or a kick is worst)
        + [("stress", c) for c in ("sf_hot_hv", "fs_hot_hv")])

# block budgets of the plan: figure -> (min, max, what); None is no bound
BUDGETS = {
    # (its band check, ibias_band_ok, compares with the designed current of the five named
    # corners, so it does not apply at a crossing; the current is listed with the figures)
    "bias_startup": {"ibias_err_pct": (None, 5.0, "start-up row's figure, 1 us ramp")},
    "clkgen": {"t_p1_p1d_ns": (0.3, 1.5, "p1 falls before p1d"),
               "t_p1d_p2_ns": (1.0, 4.0, "non-overlap p1d-p2"),
               "t_p2_p1_ns": (1.0, 4.0, "non-overlap p2-p1"),
               "edge_min_ns": (0.2, None, "fastest edge at the switch gates"),
               "edge_ns": (None, 1.0, "slowest edge at the switch gates"),
               "vddl_static_drop_mv": (30.0, None, "project row vddl_static_drop")},
    "switch_ron": {"tau_ns": (None, 2.0, "sampling time constant"),
                   "ron_max_ohm": (None, 100.0, "bootstrap Ron over 0.3..0.8 V (budget at ss_hot)")},
    "switch_stress": {"vmax_v": (None, 1.32, "device voltage, one bootstrap")},
    "ota_ac": {"pm_deg": (60.0, None, "hold-loop phase margin"),
               "cm_pm_deg": (45.0, None, "CM-loop phase margin"),
               "dc_gain_db": (68.0, None, "DC gain at the swing ends (budget)")},
    "inner_loops": {"s1cm_pm_deg": (45.0, None, "project row stage1_cm_stability"),
                    "rep_pm_deg": (45.0, None, "project row replica_stability")},
}


RUNS = os.path.join("build", "crossings")


def out_dir(bench, corner):
    """A run's folder; its printed output and exit status are kept in the same name + .txt."""
    return os.path.join(RUNS, f"{bench}.{corner}")


def run(bench, corner, reuse=False):
    """One `signoff sim` run; its output and exit status are kept beside its folder."""
    out = out_dir(bench, corner)
    kept = out + ".txt"
    if reuse and os.path.exists(kept):
        with open(kept) as fh:
            rc, text = fh.read().split("\n", 1)
        return bench, corner, int(rc), text
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(kept, "w") as fh:
        fh.write(f"{p.returncode}\n{p.stdout + p.stderr}")
    return bench, corner, p.returncode, p.stdout + p.stderr


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, bench, corner):
    """Every figure the run printed, {name: (least, greatest)}, or None if the run printed none.

    signoff sim's summary line shortens a long list ("and 32 more"), so the figures are read
    from the run's own logs (the deck's run.log and the post script's post.log), each line
    "name = number"; the summary line is read only where no log is kept.
    """
    run_dir = os.path.join(out_dir(bench, corner), "spec", bench, corner)
    logs = [os.path.join(run_dir, f) for f in ("run.log", "post.log")]
    logs = [f for f in logs if os.path.exists(f)]
    figs = {}
    if logs:
        for path in logs:
            with open(path, errors="replace") as fh:
                for line in fh:
                    m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|,|$)", line)
                    if m:
                        v = float(m.group(2))
                        lo, hi = figs.get(m.group(1), (v, v))
                        figs[m.group(1)] = (min(lo, v), max(hi, v))
        return figs or None
    m = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
    if not m:
        return None
    for item in m.group(1).split(", "):
        if "=" in item:
            k, v = item.split("=", 1)
            try:
                # a figure printed more than once reads "least..greatest"
                lo, _, hi = v.partition("..")
                figs[k.strip()] = (float(lo), float(hi or lo))
            except ValueError:
                figs[k.strip()] = v.strip()
    return figs


def judge(bench, figs, text):
    """[(ok, words)] for each budget and each row that the run printed."""
    out = []
    for name, (lo, hi, what) in BUDGETS.get(bench, {}).items():
        v = figs.get(name) if figs else None
        if not isinstance(v, tuple):
            out.append((False, f"{name} not printed ({what})"))
            continue
        ok = (lo is None or v[0] >= lo) and (hi is None or v[1] <= hi)
        v = v[1] if hi is not None else v[0]           # the one nearer the bound
        bound = " ".join(s for s in (f">= {lo:g}" if lo is not None else "",
                                     f"<= {hi:g}" if hi is not None else "") if s)
        out.append((ok, f"{name} = {v:.4g} against {bound} ({what})"))
    for line in text.splitlines():
        m = re.match(r"^row (\S+), (met|missed|not met|not measured|failed)\b(.*)$", line)
        if m:
            out.append((m.group(2) == "met", f"row {m.group(1)}: {m.group(2)}{m.group(3)}"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (one thread each)")
    ap.add_argument("--reuse", action="store_true",
                    help="read a run's kept output (build/crossings/BENCH.CORNER.txt) instead of running it again")
    ap.add_argument("--benches", help="run only these benches (commas); the others are read if kept")
    a = ap.parse_args(argv)
    only = set(a.benches.split(",")) if a.benches else None
    started = datetime.datetime.now(datetime.timezone.utc)
    os.makedirs(RUNS, exist_ok=True)
    plan = [(b, c) for b, c in PLAN if only is None or b in only]
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        results = list(pool.map(lambda bc: run(*bc, reuse=a.reuse), plan))
    if only is not None:
        # the document covers the whole plan: the other runs are read from their kept output
        done = {(b, c) for b, c, _, _ in results}
        for b, c in PLAN:
            if (b, c) not in done:
                if not os.path.exists(out_dir(b, c) + ".txt"):
                    results.append((b, c, 1, "not run yet"))
                else:
                    results.append(run(b, c, reuse=True))
        order = {bc: i for i, bc in enumerate(PLAN)}
        results.sort(key=lambda r: order[(r[0], r[1])])
    rows, misses = [], 0
    for bench, corner, rc, text in results:
        figs = figures(text, bench, corner)
        verdicts = judge(bench, figs, text)
        if rc != 0 or figs is None:
            last = text.strip().splitlines()[-1] if text.strip() else "no output"
            verdicts.insert(0, (False, f"run failed (exit {rc}): {last}"))
        bad = [w for ok, w in verdicts if not ok]
        misses += bool(bad)
        shown = ", ".join(f"{k} {v[0]:.4g}" + (f"..{v[1]:.4g}" if v[1] != v[0] else "")
                          if isinstance(v, tuple) else f"{k} {v}" for k, v in (figs or {}).items())
        state = "MISS: " + "; ".join(bad) if bad else "met (" + str(len(verdicts)) + " judged)"
        kept = out_dir(bench, corner) + ".txt"
        when = (datetime.datetime.fromtimestamp(os.path.getmtime(kept), datetime.timezone.utc)
                .strftime("%Y-%m-%d %H:%M") if os.path.exists(kept) else "not run")
        rows.append(f"| {bench} | {corner} | {when} | {state} | {shown} |")
    lines = [
        "# ABISH crossings",
        "",
        f"Generated by `python3 {' '.join(sys.argv)}` (`make crossings` runs it whole) on",
        f"{started:%Y-%m-%d %H:%M} UTC, from the circuits in the working tree; do not edit by hand.",
        "A run that --benches or --reuse left out is read from its kept output: the column \"run\"",
        "gives when each one ran (UTC). Each line is one `signoff sim "
        f"{CONFIG} BENCH --corner C` run; its folder is build/crossings/BENCH.C/. Block benches",
        "simulate their blocks' schematics; the channel benches (track, step, stress, timing) the",
        "whole channel with the drawn core extracted (abish_core's layout key in signoff/abish.toml).",
        "Corners (benches/crossings.toml): " + ", ".join(EXTREMES + RATIOED) + ".",
        "A line is judged against the rows that signoff prints for its bench and against the plan's",
        "block budgets listed in benches/crossings.py; MISS names what missed.",
        "",
        f"{len(results)} runs, {misses} with a miss.",
        "",
        "| bench | corner | run | state | figures |",
        "|---|---|---|---|---|",
    ] + rows
    with open(OUT, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"crossings: {len(results)} runs, {misses} with a miss; written to {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
