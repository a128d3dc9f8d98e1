"""Type out the README's results table from a signoff run's values.

    python3 docs/results.py [--short] [build/signoff/abish build/signoff/abish_core]

For each configuration it reads the rows (signoff/NAME.limits.toml and signoff/NAME.toml)
and the run's spec/values.csv (row, where, value, unit, netlist), and prints one table line a
row: limit, worst figure and its corner, every corner's figure, the netlist the figures came
from, and the worst margin (distance to the limit, positive when met). A row with samples and
statistic "3sigma" is judged on mean -+ 3 sigma (signoff writes those two ends; per-seed
values, where a run gives them, are reduced here). A row with no value says so. The README says
which run the table comes from; this script only types it. --short leaves out the columns of
every corner's figure and of the netlist (the README's table; docs/results.md holds the whole one).
"""
import csv
import os
import statistics
import sys
import tomllib


def rows_of(name):
    specs = []
    for path in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
        with open(path, "rb") as fh:
            specs += tomllib.load(fh).get("spec", [])
    return specs


def fmt(v):
    return f"{v:.4g}"


def line(spec, values):
    lo, hi = spec.get("min"), spec.get("max")
    limit = " and ".join(s for s in (f">= {fmt(lo)}" if lo is not None else "",
                                     f"<= {fmt(hi)}" if hi is not None else "") if s)
    if spec.get("stretch"):
        limit += " (stretch)"
    unit = spec.get("unit", "")
    if not values:
        return f"| {spec['name']} | {limit} | no value in this run | {unit} | | | |"
    netlists = sorted({n for _, _, n in values})
    if spec.get("statistic") == "3sigma":
        vs = [v for _, v, _ in values]
        if all("3sigma of" in w for w, _, _ in values):
            # signoff writes the two ends, mean - 3 sigma and mean + 3 sigma, at "CORNER, 3sigma of N samples"
            low, high = min(vs), max(vs)
            m, s = (low + high) / 2, (high - low) / 6
            where = values[0][0]
        else:
            # one value a seed
            m, s = statistics.mean(vs), statistics.stdev(vs)
            low, high = m - 3 * s, m + 3 * s
            where = (f"{values[0][0].split()[0]}, {len(vs)} seeds "
                     f"(spread {min(vs):+.3f} to {max(vs):+.3f})")
        margin = min(hi - high if hi is not None else float("inf"),
                     low - lo if lo is not None else float("inf"))
        return (f"| {spec['name']} | 3 sigma within {limit} | mean {m:+.3f}, sigma {s:.3f}: {low:+.3f} to "
                f"{high:+.3f} | {unit} | {where} | {', '.join(netlists)} | {fmt(margin)} |")
    margins = []
    for where, v, _ in values:
        m = min(v - lo if lo is not None else float("inf"), hi - v if hi is not None else float("inf"))
        margins.append((m, where, v))
    worst = min(margins)
    every = ", ".join(f"{w}: {fmt(v)}" for w, v, _ in values)
    return (f"| {spec['name']} | {limit} | {fmt(worst[2])} at {worst[1]} | {unit} | {every} "
            f"| {', '.join(netlists)} | {fmt(worst[0])} |")


def drop_every(table_line):
    """The table line without its fifth and sixth columns (every corner's figure, the netlist)."""
    cells = table_line[2:-2].split(" | ")
    return "| " + " | ".join(cells[:4] + cells[6:]) + " |"


def main(argv):
    short = "--short" in argv
    runs = [a for a in argv if a != "--short"] or ["build/signoff/abish", "build/signoff/abish_core"]
    head = "| row | limit | worst figure | unit | every corner | netlist | worst margin |"
    print(drop_every(head) if short else head)
    print("|---|---|---|---|---|" if short else "|---|---|---|---|---|---|---|")
    for run in runs:
        name = os.path.basename(run.rstrip("/"))
        path = os.path.join(run, "spec", "values.csv")
        if not os.path.exists(path):
            print(f"results: {path} is missing", file=sys.stderr)
            return 1
        got = {}
        with open(path) as fh:
            for r in csv.DictReader(fh):
                try:
                    got.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["netlist"]))
                except ValueError:
                    print(f"results: {path}: unread value {r}", file=sys.stderr)
                    return 1
        for spec in rows_of(name):
            text = line(spec, got.get(spec["name"], []))
            print(drop_every(text) if short else text)
    # which netlists the runs simulated: signoff keeps them in the run's netlists/ folder, a
    # schematic one as CELL.schematic.spice, an extracted one as CELL.spice; its values.csv says
    # "schematic" for a row whose runs held any schematic cell
    print()
    for run in runs:
        files = sorted(os.listdir(os.path.join(run, "netlists"))) if os.path.isdir(os.path.join(run, "netlists")) else []
        ext = [f[:-len(".spice")] for f in files if f.endswith(".spice") and not f.endswith(".schematic.spice")]
        sch = [f[:-len(".schematic.spice")] for f in files if f.endswith(".schematic.spice")]
        if not files:
            print(f"results: {run}/netlists is missing or empty", file=sys.stderr)
            return 1
        print(f"Netlists of {run}: extracted {', '.join(ext) or 'none'}; schematic {', '.join(sch) or 'none'}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
