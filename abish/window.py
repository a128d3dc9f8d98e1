"""Timing of the ABISH channel's clock phases, read from the timing bench's saved transient.

benches/timing.sp runs the whole channel on a DC input, with the supply 10 mV below its
nominal value for some cycles and 10 mV above it after a slow ramp, and writes timing.raw.
For each measured cycle (a clk rising edge at the low supply and one at the high supply):

  sampling instant   clk's mid-rise to p1's mid-fall (S3 opens)
                     sens = |delay(high) - delay(low)| / (vdd(high) - vdd(low))
  phase order        p1 mid-fall -> p1d mid-fall (bottom-plate sampling),
                     p1d mid-fall -> p2 mid-rise, p2 mid-fall -> p1 mid-rise (non-overlap)
  edges              10-90 % of every phase against vddl, both directions; the 10 % and 90 %
                     crossings are those of the same transition as its mid crossing, so a
                     kick on a phase that is already settled is not read as an edge
  output valid       clk's mid-fall to the first instant at which the held differential output
                     differs by 0.1 mV from its value at clk's mid-fall
  kickback           charge drawn from each input source through its resistor over the p1d
                     fall, q = integral (v(src) - v(vin)) / R dt, from p1d's 90 % crossing to
                     5 ns after its middle; and the input node's largest dip in that window

Levels: clk's middle is half its own swing (its low plateau before the edge, its high one
after it). A phase is read as a fraction of vddl at the same instant (its drivers' rail), so its
middle, 10 % and 90 % are 0.5, 0.1 and 0.9 of v(phase) / v(vddl): vddl sags by up to 0.15 V
while the phases and the bootstraps recharge from it, and an edge read against vddl's earlier
mean would take that sag's 10 ns recovery for its last 10 %. vddl_dip is the largest fall of
vddl below its mean over the 20 ns before the cycle, from clk's rise to 20 ns after clk's fall.
Every crossing that a figure needs must exist: a missing one is an error, never a figure.
"""
import argparse
import sys

import numpy as np

from abish import WaveformError
from abish.waveform import read_raw

PHASES = ("p1", "p1b", "p1d", "p1db", "p2", "p2b")


def crossings(t, v, level, rising):
    """All instants at which v crosses level in the given direction, linearly interpolated."""
    above = v >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def first_crossing(t, v, level, rising, after, what="signal"):
    """The first crossing after the instant `after`; WaveformError if there is none."""
    c = crossings(t, v, level, rising)
    c = c[c > after]
    if not c.size:
        raise WaveformError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                            f"{level:.4g} V after {after * 1e9:.3f} ns")
    return c[0]


def last_crossing(t, v, level, rising, before, what="signal"):
    """The last crossing before the instant `before`; WaveformError if there is none."""
    c = crossings(t, v, level, rising)
    c = c[c < before]
    if not c.size:
        raise WaveformError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                            f"{level:.4g} V before {before * 1e9:.3f} ns")
    return c[-1]


def transition(t, v, low, high, rising, after, what="signal"):
    """The first transition of v between the levels low and high after `after`.

    Returns (t_start, t_mid, t_end): the mid crossing, the last crossing of the start level
    (10 % for a rise, 90 % for a fall) before it and the first crossing of the end level
    after it. 10-90 % edge time = t_end - t_start.
    """
    mid = (low + high) / 2
    lo10 = low + 0.1 * (high - low)
    hi90 = low + 0.9 * (high - low)
    tm = first_crossing(t, v, mid, rising, after, what)
    start, end = (lo10, hi90) if rising else (hi90, lo10)
    return (last_crossing(t, v, start, rising, tm, what), tm,
            first_crossing(t, v, end, rising, tm, what))


def mean_between(t, v, a, b):
    """Time average of v over [a, b] (trapezoidal, on the simulator's own points)."""
    m = (t >= a) & (t <= b)
    if np.count_nonzero(m) < 2:
        raise WaveformError(f"fewer than two points between {a * 1e9:.3f} and {b * 1e9:.3f} ns")
    return np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])


def integral(t, v, a, b):
    """Integral of v over [a, b], with v interpolated at both ends."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[m], [np.interp(b, t, v)]))
    return np.trapezoid(vv, tt)


def first_departure(t, v, t0, dv):
    """First instant after t0 at which |v - v(t0)| reaches dv (interpolated)."""
    v0 = np.interp(t0, t, v)
    k0 = np.searchsorted(t, t0, side="right")
    dev = np.abs(v[k0:] - v0)
    hit = np.nonzero(dev >= dv)[0]
    if not hit.size:
        raise WaveformError(f"the output never moves by {dv * 1e3:.3g} mV after {t0 * 1e9:.3f} ns")
    k = k0 + hit[0]
    tp, dp = (t0, 0.0) if hit[0] == 0 else (t[k - 1], dev[hit[0] - 1])
    return tp + (dv - dp) * (t[k] - tp) / (dev[hit[0]] - dp)


class Channel:
    """The saved vectors of one timing run: clk, vdd, vddl, the phases, outputs and inputs."""

    def __init__(self, data, rsrc=500.0):
        self.t = data["time"]
        self.rsrc = rsrc
        self.v = {}
        for name in ("clk", "vdd", "voutp", "voutn", "vinp", "vinn", "srcp", "srcn", "vddl") + PHASES:
            for key in (f"v({name})", f"v(xdut.{name})"):
                if key in data:
                    self.v[name] = data[key]
                    break
            else:
                raise WaveformError(f"no vector for {name} in the raw file")

    def cycle(self, t_rise):
        """Figures of the cycle whose clk rising edge is near t_rise (within 1 ns after it)."""
        t, v = self.t, self.v
        a = t_rise - 20e-9
        b = t_rise - 1e-9
        vddl = mean_between(t, v["vddl"], a, b)
        vdd = mean_between(t, v["vdd"], a, b)
        clk_lo = mean_between(t, v["clk"], t_rise - 10e-9, b)
        clk_hi = mean_between(t, v["clk"], t_rise + 20e-9, t_rise + 90e-9)
        if clk_hi - clk_lo < 0.5 * vdd:
            raise WaveformError(f"clk does not swing before {t_rise * 1e9:.1f} ns "
                                f"({clk_lo:.3f} to {clk_hi:.3f} V)")
        clk_mid = (clk_lo + clk_hi) / 2
        c = {"vdd": vdd, "vddl": vddl}
        tcr = first_crossing(t, v["clk"], clk_mid, True, b, "clk")
        tcf = first_crossing(t, v["clk"], clk_mid, False, tcr + 10e-9, "clk")
        # transitions on clk's rise (track -> hold) and on its fall (hold -> track)
        tr = {}
        for ph in PHASES:
            frac = v[ph] / v["vddl"]
            falls_first = ph in ("p1", "p1d", "p2b")
            tr[ph, "rise"] = transition(t, frac, 0.0, 1.0, True, b if not falls_first else tcf - 1e-9, ph)
            tr[ph, "fall"] = transition(t, frac, 0.0, 1.0, False, b if falls_first else tcf - 1e-9, ph)
        m = (t >= b) & (t <= tcf + 20e-9)
        c["vddl_dip"] = vddl - v["vddl"][m].min()
        mid = {k: x[1] for k, x in tr.items()}
        c["clk_p1"] = mid["p1", "fall"] - tcr
        c["p1_p1d"] = mid["p1d", "fall"] - mid["p1", "fall"]
        c["p1d_p2"] = mid["p2", "rise"] - mid["p1d", "fall"]
        c["p2_p1"] = mid["p1", "rise"] - mid["p2", "fall"]
        c["clkf_p2"] = mid["p2", "fall"] - tcf
        c["edges"] = {k: x[2] - x[0] for k, x in tr.items()}
        # output valid after clk's mid-fall, and how still it was before
        vd = v["voutp"] - v["voutn"]
        c["valid"] = first_departure(t, vd, tcf, 1e-4) - tcf
        c["drift"] = abs(np.interp(tcf, t, vd) - np.interp(tcf - 5e-9, t, vd))
        # kickback at the p1d fall
        w0, w1 = tr["p1d", "fall"][0], mid["p1d", "fall"] + 5e-9
        for s in ("p", "n"):
            i = (v["src" + s] - v["vin" + s]) / self.rsrc
            c["kick_" + s] = integral(t, i, w0, w1)
            m = (t >= w0) & (t <= w1)
            c["dip_" + s] = np.interp(w0, t, v["vin" + s]) - v["vin" + s][m].min()
        return c


def figures(ch, t_low, t_high):
    """The bench's figures from a cycle at the low supply and one at the high supply."""
    lo, hi = ch.cycle(t_low), ch.cycle(t_high)
    both = (lo, hi)
    dv = hi["vdd"] - lo["vdd"]
    if dv < 5e-3:
        raise WaveformError(f"the supply moved by {dv * 1e3:.2f} mV between the cycles; "
                            "20 mV were expected")
    f = {}
    f["clk_p1_lo_ns"] = lo["clk_p1"] * 1e9
    f["clk_p1_hi_ns"] = hi["clk_p1"] * 1e9
    f["sampling_sens_ps_mv"] = abs(hi["clk_p1"] - lo["clk_p1"]) * 1e12 / (dv * 1e3)
    f["supply_step_mv"] = dv * 1e3
    for key in ("p1_p1d", "p1d_p2", "p2_p1", "clkf_p2"):
        f[key + "_min_ns"] = min(c[key] for c in both) * 1e9
        f[key + "_max_ns"] = max(c[key] for c in both) * 1e9
    edges = [e for c in both for e in c["edges"].values()]
    f["edge_min_ns"] = min(edges) * 1e9
    f["edge_max_ns"] = max(edges) * 1e9
    f["valid_ns"] = min(c["valid"] for c in both) * 1e9
    f["hold_drift_uv"] = max(c["drift"] for c in both) * 1e6
    f["kick_p_pc"] = max(c["kick_p"] for c in both) * 1e12
    f["kick_n_pc"] = max(c["kick_n"] for c in both) * 1e12
    f["kick_pc"] = max(f["kick_p_pc"], f["kick_n_pc"])
    f["kick_dip_mv"] = max(max(c["dip_p"], c["dip_n"]) for c in both) * 1e3
    f["vddl_lo_v"] = lo["vddl"]
    f["vddl_hi_v"] = hi["vddl"]
    f["vddl_dip_mv"] = max(c["vddl_dip"] for c in both) * 1e3
    return f, both


def report(path, t_low, t_high, rsrc=500.0):
    """The lines the bench prints: comments with each edge, then 'name = value' figures."""
    ch = Channel(read_raw(path), rsrc)
    f, both = figures(ch, t_low, t_high)
    for name, c in zip(("low", "high"), both):
        yield (f"# {name} supply {c['vdd']:.4f} V, vddl {c['vddl']:.4f} V: clk-p1 "
               f"{c['clk_p1'] * 1e9:.4f} ns, p1-p1d {c['p1_p1d'] * 1e9:.3f}, p1d-p2 "
               f"{c['p1d_p2'] * 1e9:.3f}, clkf-p2 {c['clkf_p2'] * 1e9:.3f}, p2-p1 "
               f"{c['p2_p1'] * 1e9:.3f}, valid {c['valid'] * 1e9:.3f} ns")
        yield "#   edges (ns): " + " ".join(
            f"{ph}{'^' if d == 'rise' else 'v'}{e * 1e9:.3f}" for (ph, d), e in sorted(c["edges"].items()))
    for k, x in f.items():
        yield f"{k} = {x:.5g}"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="abish.window", description=__doc__.split("\n")[0])
    ap.add_argument("raw", help="ngspice raw file of benches/timing.sp")
    ap.add_argument("--low", type=float, required=True,
                    help="clk rising edge (s) of the cycle measured at the low supply")
    ap.add_argument("--high", type=float, required=True,
                    help="clk rising edge (s) of the cycle measured at the high supply")
    ap.add_argument("--rsrc", type=float, default=500.0, help="input source resistor, ohm")
    a = ap.parse_args(argv)
    try:
        for line in report(a.raw, a.low, a.high, a.rsrc):
            print(line)
    except WaveformError as e:
        print(f"abish.window: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
