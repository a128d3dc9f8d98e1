"""Tests of abish.window (the timing bench's measurements) on synthetic transients with known
answers, written as ASCII raw files in tmp_path."""
import numpy as np
import pytest

from abish import WaveformError
from abish import window

T_LOW, T_HIGH = 200e-9, 600e-9     # clk rising edges of the two measured cycles
VLOW, VHIGH = 1.19, 1.21           # supply at each
VDDL = {T_LOW: 1.14, T_HIGH: 1.16}
CLK_P1 = {T_LOW: 1.0e-9, T_HIGH: 0.9e-9}   # clk mid-rise to p1 mid-fall: 100 ps over 20 mV
P1_P1D, P1D_P2, CLKF_P2, P2_P1 = 0.8e-9, 2.0e-9, 2.5e-9, 2.2e-9
VALID = 1.8e-9
DIP_P, DIP_N, DIP_T = 0.30, 0.15, 0.8e-9   # input dips: triangles 0.8 ns wide


def ramp(t0, t1, v0, v1):
    """Breakpoints of a linear ramp."""
    return [(t0, v0), (t1, v1)]


def pwl(t, points):
    pts = sorted(points)
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


def edge(tmid, width, v0, v1):
    """A linear edge from v0 to v1 whose middle is at tmid and whose 0-100 % time is width
    (so its 10-90 % time is 0.8 * width)."""
    return ramp(tmid - width / 2, tmid + width / 2, v0, v1)


def channel(glitch=True):
    """A synthetic timing run: (names, time, columns)."""
    fine = [np.arange(tr - 2e-9, tr + 25e-9, 2e-12) for tr in (T_LOW, T_HIGH)]
    fine += [np.arange(tr + 98e-9, tr + 115e-9, 2e-12) for tr in (T_LOW, T_HIGH)]
    t = np.unique(np.concatenate([np.arange(0, 800e-9, 1e-9)] + fine))
    vdd = pwl(t, [(0, VLOW), (350e-9, VLOW), (450e-9, VHIGH), (800e-9, VHIGH)])
    vddl = pwl(t, [(0, VDDL[T_LOW]), (350e-9, VDDL[T_LOW]), (450e-9, VDDL[T_HIGH]), (800e-9, VDDL[T_HIGH])])
    sig = {k: [] for k in ("clk", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "vd", "dp", "dn")}
    # clk: 0..1.2 V, 0.5 ns edges, rising at 0, 200, 400, 600 ns
    for tr in np.arange(0, 800e-9, 200e-9):
        sig["clk"] += ramp(tr, tr + 0.5e-9, 0, 1.2) + ramp(tr + 100e-9, tr + 100.5e-9, 1.2, 0)
    for tr in (T_LOW, T_HIGH):
        vl = VDDL[tr]
        tc, tcf = tr + 0.25e-9, tr + 100.25e-9
        t1f = tc + CLK_P1[tr]
        t1df = t1f + P1_P1D
        t2r = t1df + P1D_P2
        t2f = tcf + CLKF_P2
        t1r = t2f + P2_P1
        t1dr = t1r + 1.0e-9
        sig["p1"] += [(tr - 100e-9, vl)] + edge(t1f, 0.3e-9, vl, 0) + edge(t1r, 0.5e-9, 0, vl) + [(tr + 190e-9, vl)]
        sig["p1b"] += [(tr - 100e-9, 0)] + edge(t1f, 0.5e-9, 0, vl) + edge(t1r, 0.5e-9, vl, 0) + [(tr + 190e-9, 0)]
        # p1d: kicked to 0.25 V (above its 10 % level) when p2 rises, as a coupled phase net is
        p1d = [(tr - 100e-9, vl)] + edge(t1df, 0.5e-9, vl, 0)
        if glitch:
            p1d += [(t2r - 0.2e-9, 0), (t2r, 0.25), (t2r + 0.5e-9, 0)]
        sig["p1d"] += p1d + edge(t1dr, 0.5e-9, 0, vl) + [(tr + 190e-9, vl)]
        sig["p1db"] += [(tr - 100e-9, 0)] + edge(t1df, 0.5e-9, 0, vl) + edge(t1dr, 0.5e-9, vl, 0) + [(tr + 190e-9, 0)]
        sig["p2"] += [(tr - 100e-9, 0)] + edge(t2r, 0.8e-9, 0, vl) + edge(t2f, 0.5e-9, vl, 0) + [(tr + 190e-9, 0)]
        sig["p2b"] += [(tr - 100e-9, vl)] + edge(t2r, 0.5e-9, vl, 0) + edge(t2f, 0.5e-9, 0, vl) + [(tr + 190e-9, vl)]
        # held output: still until VALID - 0.1 ns after clk's mid-fall, then 1 mV/ns
        sig["vd"] += [(tr + 50e-9, 0.5), (tcf + VALID - 0.1e-9, 0.5), (tcf + VALID + 10e-9, 0.51),
                      (tr + 190e-9, 0.5)]
        # input dips: triangles starting just after p1d's 90 % crossing
        t90 = t1df - 0.4 * 0.5e-9
        for key, depth in (("dp", DIP_P), ("dn", DIP_N)):
            sig[key] += [(t90 + 0.05e-9, 0), (t90 + 0.05e-9 + DIP_T / 2, depth), (t90 + 0.05e-9 + DIP_T, 0)]
    cols = {k: pwl(t, [(0, p[0][1])] + p + [(800e-9, p[-1][1])]) for k, p in sig.items()}
    cols["vd"] = pwl(t, [(0, 0.5)] + sig["vd"] + [(800e-9, 0.5)])
    cols["dp"] = pwl(t, [(0, 0)] + sig["dp"] + [(800e-9, 0)])
    cols["dn"] = pwl(t, [(0, 0)] + sig["dn"] + [(800e-9, 0)])
    out = {
        "time": t, "v(clk)": cols["clk"], "v(vdd)": vdd, "v(xdut.vddl)": vddl,
        "v(voutp)": 0.6 + cols["vd"] / 2, "v(voutn)": 0.6 - cols["vd"] / 2,
        "v(srcp)": np.full_like(t, 0.8), "v(srcn)": np.full_like(t, 0.3),
        "v(vinp)": 0.8 - cols["dp"], "v(vinn)": 0.3 - cols["dn"],
    }
    for ph in window.PHASES:
        out[f"v(xdut.{ph})"] = cols[ph]
    return out


def write_raw(path, data):
    names = list(data)
    n = len(data["time"])
    with open(path, "w") as fh:
        fh.write("Title: synthetic timing run\nDate: today\nPlotname: Transient Analysis\n")
        fh.write(f"Flags: real\nNo. Variables: {len(names)}\nNo. Points: {n}\nVariables:\n")
        for k, name in enumerate(names):
            fh.write(f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}\n")
        fh.write("Values:\n")
        for i in range(n):
            fh.write(f" {i}\t{data[names[0]][i]:.15e}\n")
            for name in names[1:]:
                fh.write(f"\t{data[name][i]:.15e}\n")
    return str(path)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = write_raw(tmp_path_factory.mktemp("window") / "timing.raw", channel())
    return dict(line.split(" = ") for line in window.report(path, T_LOW, T_HIGH) if " = " in line)


def fig(figures, name):
    return float(figures[name])


def test_sampling_sensitivity(figures):
    # 100 ps over 20 mV: 5 ps/mV; a slip in units would read 0.005 or 5000
    assert fig(figures, "clk_p1_lo_ns") == pytest.approx(1.0, abs=2e-3)
    assert fig(figures, "clk_p1_hi_ns") == pytest.approx(0.9, abs=2e-3)
    assert fig(figures, "sampling_sens_ps_mv") == pytest.approx(5.0, rel=0.02)


def test_phase_order(figures):
    assert fig(figures, "p1_p1d_min_ns") == pytest.approx(0.8, abs=2e-3)
    assert fig(figures, "p1d_p2_min_ns") == pytest.approx(2.0, abs=2e-3)
    assert fig(figures, "p2_p1_min_ns") == pytest.approx(2.2, abs=2e-3)
    assert fig(figures, "clkf_p2_min_ns") == pytest.approx(2.5, abs=2e-3)


def test_edges_ignore_a_kick_on_a_settled_phase(figures):
    # fastest: p1's fall, 0.3 ns ramp = 0.24 ns 10-90 %; slowest: p2's rise, 0.64 ns.
    # The kick on p1d (to 0.25 V when p2 rises) must not be read as p1d's rising edge.
    assert fig(figures, "edge_min_ns") == pytest.approx(0.24, abs=3e-3)
    assert fig(figures, "edge_max_ns") == pytest.approx(0.64, abs=3e-3)


def test_valid_window(figures):
    assert fig(figures, "valid_ns") == pytest.approx(1.8, abs=3e-3)
    assert fig(figures, "hold_drift_uv") == pytest.approx(0.0, abs=0.01)


def test_kickback(figures):
    # triangle 0.30 V deep, 0.8 ns wide, behind 500 ohm: 0.3 * 0.8e-9 / 2 / 500 = 0.24 pC
    assert fig(figures, "kick_p_pc") == pytest.approx(0.24, rel=0.01)
    assert fig(figures, "kick_n_pc") == pytest.approx(0.12, rel=0.01)
    assert fig(figures, "kick_pc") == pytest.approx(0.24, rel=0.01)
    assert fig(figures, "kick_dip_mv") == pytest.approx(300.0, rel=0.01)


def test_vddl_levels(figures):
    assert fig(figures, "vddl_lo_v") == pytest.approx(1.14, abs=1e-6)
    assert fig(figures, "vddl_hi_v") == pytest.approx(1.16, abs=1e-6)


def test_transition_takes_the_levels_of_its_own_edge():
    # a kick to 0.2 V at 1 ns (above the 10 % level of 1 V) before the real rise at 5 ns
    t = np.linspace(0, 10e-9, 10001)
    v = pwl(t, [(0, 0), (1e-9, 0.2), (1.5e-9, 0), (4.75e-9, 0), (5.25e-9, 1.0), (10e-9, 1.0)])
    t10, tm, t90 = window.transition(t, v, 0.0, 1.0, True, 0.0)
    assert tm == pytest.approx(5e-9, abs=1e-13)
    assert t90 - t10 == pytest.approx(0.4e-9, abs=1e-13)


def test_missing_edge_is_an_error():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError):
        window.transition(t, np.zeros_like(t), 0.0, 1.0, True, 0.0, "p1")


def test_output_that_never_moves_is_an_error():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError):
        window.first_departure(t, np.full_like(t, 0.5), 1e-9, 1e-4)


def test_supply_that_did_not_step_is_refused(tmp_path):
    data = channel()
    data["v(vdd)"] = np.full_like(data["time"], 1.2)
    path = write_raw(tmp_path / "flat.raw", data)
    with pytest.raises(WaveformError):
        list(window.report(path, T_LOW, T_HIGH))


def test_cli_prints_figures_and_fails_on_a_truncated_file(tmp_path, capsys):
    path = write_raw(tmp_path / "timing.raw", channel())
    assert window.main([path, "--low", str(T_LOW), "--high", str(T_HIGH)]) == 0
    out = capsys.readouterr().out
    assert "sampling_sens_ps_mv = 5" in out
    assert "valid_ns = 1.8" in out
    blob = open(path, "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) // 2])
    assert window.main([str(cut), "--low", str(T_LOW), "--high", str(T_HIGH)]) == 2


def test_edge_is_read_against_vddl_at_the_same_instant(tmp_path):
    # vddl sags by 0.15 V as p2 rises and recovers over 10 ns; p2 follows it. Read against
    # vddl's earlier mean, p2 would need the recovery to pass 90 %; against vddl(t) its edge
    # is the 0.8 ns ramp's 0.64 ns.
    data = channel()
    t = data["time"]
    sag = np.zeros_like(t)
    for tr in (T_LOW, T_HIGH):
        t2r = tr + 0.25e-9 + CLK_P1[tr] + P1_P1D + P1D_P2
        k = t >= t2r - 0.4e-9
        sag[k] += 0.15 * np.exp(-(t[k] - t2r + 0.4e-9) / 10e-9) * (t[k] < tr + 100e-9)
    data["v(xdut.vddl)"] = data["v(xdut.vddl)"] - sag
    for ph in window.PHASES:
        data[f"v(xdut.{ph})"] = data[f"v(xdut.{ph})"] * data["v(xdut.vddl)"] / (
            data["v(xdut.vddl)"] + sag)
    path = write_raw(tmp_path / "sag.raw", data)
    f = dict(line.split(" = ") for line in window.report(path, T_LOW, T_HIGH) if " = " in line)
    assert float(f["edge_max_ns"]) == pytest.approx(0.64, abs=3e-3)
    assert float(f["vddl_dip_mv"]) == pytest.approx(150.0, rel=0.02)
