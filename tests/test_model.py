"""Known-answer cases for abish.model and the model bench's readers (benches/model_blocks.py).

The injection cases type in the inputs and answers of the worked examples of "Lecture 14 - The
MOS Switch and MOS Diode" (after Allen and Holberg, CMOS Analog Circuit Design, 3rd ed., MOS
switch section), examples 14-2 and 14-3.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from abish import model as am                     # noqa: E402
import model_blocks as mb                         # noqa: E402

K = 1.380649e-23


# --- kT/C ---------------------------------------------------------------------------------------

def test_sampled_charge_noise_is_2kT_over_beta_cs():
    # Cs 2 pF, beta 0.77, 125 C: 2kT/(beta Cs) = 84.5 uV; kT/Cs alone would be 52.4 uV
    v = am.sampled_charge_noise(125.0, 2e-12, 0.77)
    assert v == pytest.approx(math.sqrt(2 * K * 398.15 / (0.77 * 2e-12)), rel=1e-12)
    assert v == pytest.approx(84.49e-6, rel=1e-3)
    assert v / math.sqrt(K * 398.15 / 2e-12) == pytest.approx(math.sqrt(2 / 0.77), rel=1e-9)


def test_sampled_charge_noise_rejects_impossible_beta():
    with pytest.raises(am.ModelError):
        am.sampled_charge_noise(27.0, 2e-12, 1.3)


# --- injection (slow and fast transition) -------------------------------------------------------

EX = dict(w_cgd0=176e-18, c_channel=1.58e-15, c_load=1e-12, beta=110e-6)


def test_slow_transition_example_14_2_case_2():
    # 5 V to 0 in 50 ns: U = 1e8 V/s < beta V_HT^2/(2 C_L) = 5.32e8: slow, -1.64 mV
    e, regime = am.injection_error(v_h=5.0, v_s=1.0, v_t=0.887, v_l=0.0, u=1e8, **EX)
    assert regime == "slow"
    assert e == pytest.approx(-1.64e-3, abs=0.005e-3)


def test_slow_transition_example_14_3_nmos():
    e, regime = am.injection_error(v_h=5.0, v_s=2.5, v_t=0.7, v_l=0.0, u=1e8, **EX)
    assert regime == "slow"
    assert e == pytest.approx(-1.840e-3, abs=0.002e-3)


def test_edge_rate_swaps_the_regime():
    # the same switch with a 0.2 ns edge (U = 25e9 V/s) is in the fast regime; the equation gives
    # -(0.966e-3)(3.113 - 0.0221) - 0.176e-3 x 2.774 = -3.474 mV (the lecture's printed -3.39 mV
    # evaluates its cubic term with 30e-3 in the denominator, which is 6 U C_L for U = 5e9)
    slow, r1 = am.injection_error(v_h=5.0, v_s=1.0, v_t=0.887, v_l=0.0, u=1e8, **EX)
    fast, r2 = am.injection_error(v_h=5.0, v_s=1.0, v_t=0.887, v_l=0.0, u=25e9, **EX)
    assert (r1, r2) == ("slow", "fast")
    assert fast == pytest.approx(-3.474e-3, abs=0.003e-3)
    assert abs(fast) > 2 * abs(slow)


def test_triode_on_resistance():
    assert am.ron_triode(0.05, 0.95, 0.55) == pytest.approx(50.0)
    with pytest.raises(am.ModelError):
        am.ron_triode(0.05, 0.5, 0.55)


# --- settling -----------------------------------------------------------------------------------

def test_linear_settling_of_a_known_time_constant():
    r = am.settling_residual(0.01, 1e9, 2e-9, 20e-9)
    assert float(r) == pytest.approx(0.01 * math.exp(-10), rel=1e-9)


def test_slewing_then_linear_settling():
    # 0.5 V at 100 V/us with tau 2 ns: slews for 0.5/1e8 - 2 ns = 3 ns, then 0.2 V settles for 17 ns
    r = am.settling_residual(np.array([0.5, -0.5]), 1e8, 2e-9, 20e-9)
    assert r == pytest.approx([0.2 * math.exp(-8.5), -0.2 * math.exp(-8.5)], rel=1e-9)


# --- a synthetic channel with known parameters --------------------------------------------------

FS, N, C = 5e6, 4096, 1983
A = 0.5


def synthetic(r0=45.0, r1=20.0, r2=40.0, c_eff=2.0e-12, a=0.5e-9, g3=0.0, f3=0.0, shuffle=False,
              channel=None):
    """Block-bench data of a channel whose Ron(v) = r0 + r1 (v - vcm) + r2 (v - vcm)^2, lag
    a + c_eff Ron, static transfer vd + g3 vd^3 and OTA input f(v) = -v/3000 + f3 v^3."""
    vcm, k = 0.55, 1.5e7
    levels = np.linspace(-0.5, 0.5, 7)
    lv, d, s, dt, vp, vn, rp, rn = [], [], [], [], [], [], [], []

    def ron(v):
        return r0 + r1 * (v - vcm) + r2 * (v - vcm) ** 2

    for L in levels:
        tau = a + c_eff * (ron(vcm + L / 2) + ron(vcm - L / 2)) / 2
        for direction in (0, 1, -1):
            lv.append(L)
            d.append(direction)
            dt.append(-0.7e-9)
            s.append(L + g3 * L ** 3 + direction * k * (-0.7e-9 - tau))
            if direction:
                vp.append(vcm + L / 2)
                vn.append(vcm - L / 2)
                rp.append(ron(vcm + L / 2))
                rn.append(ron(vcm - L / 2))
    vod = np.linspace(-0.62, 0.62, 63)
    smp = {"level": lv, "direction": d, "s": s, "dt": dt, "slope": k,
           "vin_p": np.array(vp), "vin_n": np.array(vn), "ron_p": np.array(rp), "ron_n": np.array(rn)}
    hold = {"dc_vod": vod, "dc_vxd": -vod / 3000 + f3 * vod ** 3, "beta": 0.78,
            "sr": 1e8, "tau_s": 2e-9, "t_hold": 95e-9}
    if shuffle:
        order = np.random.default_rng(3).permutation(len(lv))
        for key in ("level", "direction", "s", "dt"):
            smp[key] = list(np.asarray(smp[key])[order])
        o2 = np.random.default_rng(4).permutation(len(vp))
        for key in ("vin_p", "vin_n", "ron_p", "ron_n"):
            smp[key] = smp[key][o2]
        o3 = np.random.default_rng(5).permutation(vod.size)
        hold["dc_vod"], hold["dc_vxd"] = hold["dc_vod"][o3], hold["dc_vxd"][o3]
    return am.Model(smp, hold, channel=channel)


def test_fit_recovers_the_network():
    m = synthetic()
    assert m.c_eff == pytest.approx(2.0e-12, rel=1e-6)
    assert m.a == pytest.approx(0.5e-9, rel=1e-6)
    assert np.polyval(m.ron, 0.8) == pytest.approx(45 + 20 * 0.25 + 40 * 0.0625, rel=1e-9)


def test_fit_is_the_same_in_either_order():
    a, b = synthetic(), synthetic(shuffle=True)
    assert b.c_eff == pytest.approx(a.c_eff, rel=1e-9)
    assert b.g == pytest.approx(a.g, rel=1e-6, abs=1e-12)
    assert b.f == pytest.approx(a.f, rel=1e-6, abs=1e-15)


def test_third_harmonic_of_ron_curvature():
    # differential lag a + C (r0 + r2 vd^2 / 4): error -C r2/4 vd^2 vd', whose third harmonic is
    # C r2 A^3 w / 16, i.e. C r2 A^2 w / 16 against the tone
    m = synthetic(r2=40.0)
    w = 2 * math.pi * C / N * FS
    expect = 20 * math.log10(2.0e-12 * 40.0 * A ** 2 * w / 16)
    _, h3 = am.term_dbc(m, N, C, A, FS, 0.0, ("ron",))
    assert am.db(h3) == pytest.approx(expect, abs=0.05)


def test_ron_slope_cancels_in_the_differential_record():
    # a steep slope (r1 = 200 ohm/V) moves the two sides' lags oppositely: the third harmonic is
    # that of the small curvature alone (r2 = 0.5 ohm/V^2, -132 dBc), and a side-to-side Ron
    # mismatch brings the second harmonic up
    m = synthetic(r1=200.0, r2=0.5)
    w = 2 * math.pi * C / N * FS
    _, h3 = am.term_dbc(m, N, C, A, FS, 0.0, ("ron",))
    assert am.db(h3) == pytest.approx(20 * math.log10(2.0e-12 * 0.5 * A ** 2 * w / 16), abs=0.1)
    m.mismatch = {"ron_p": 0.01, "ron_n": -0.01, "offset": 0.0}
    y = m.record(N, C, A, FS, 0.0, ("ron",))
    p = np.abs(np.fft.rfft(y)) ** 2
    assert 10 * math.log10(p[am.harmonic_bin(2, C, N)] / p[C]) > -150


def test_ota_cubic_gives_its_third_harmonic():
    # f(v) = -v/3000 + f3 v^3: vout = s + f(vout)/beta, third harmonic near f3 A^2 / (4 beta)
    m = synthetic(f3=-2e-4)
    _, h3 = am.term_dbc(m, N, C, A, FS, 0.0, ("ota",))
    assert am.db(h3) == pytest.approx(20 * math.log10(2e-4 * A ** 2 / (4 * 0.78)), abs=0.1)


def chain_static(m, levels):
    return m.held(levels, 0 * levels, ("static", "ota"))


def test_a_channel_staircase_that_the_blocks_explain_adds_no_term():
    # the staircase the sampler and the OTA alone would give: the 'channel' term stays silent
    # and the whole record is the one without the staircase
    base = synthetic(g3=3e-5, f3=-2e-4)
    levels = np.linspace(-0.5, 0.5, 9)
    m = synthetic(g3=3e-5, f3=-2e-4, channel={"level": levels, "vout": chain_static(base, levels)})
    spur, _ = am.term_dbc(m, N, C, A, FS, 0.0, ("channel",))
    assert spur < -160
    assert m.record(N, C, A, FS) == pytest.approx(base.record(N, C, A, FS), abs=1e-9)


def test_a_channel_cubic_beyond_the_blocks_is_its_own_term():
    # the channel holds e3 vd^3 more than the blocks explain: the 'channel' term's third harmonic
    # is e3 A^2 / 4 against the tone
    base = synthetic(f3=-2e-4)
    levels = np.linspace(-0.5, 0.5, 9)
    e3 = -1e-4
    m = synthetic(f3=-2e-4, channel={"level": levels, "vout": chain_static(base, levels) + e3 * levels ** 3})
    _, h3 = am.term_dbc(m, N, C, A, FS, 0.0, ("channel",))
    assert am.db(h3) == pytest.approx(20 * math.log10(1e-4 * A ** 2 / 4), abs=0.05)


def test_a_channel_staircase_too_short_for_its_fit_fails():
    levels = np.linspace(-0.5, 0.5, 5)
    with pytest.raises(am.ModelError):
        synthetic(channel={"level": levels, "vout": levels})


def test_channel_staircase_reads_where_the_sine_bench_reads():
    reads, lines, tstop = mb.channel_schedule([-0.5, 0.0, 0.5])
    assert reads == pytest.approx([3.798e-6, 3.998e-6, 4.198e-6], abs=1e-15)
    assert tstop > reads[-1]
    # the second level (0 V) arrives 5 ns into the track phase before its hold (3.9 us)
    assert "3.805000e-06 0.300000000 3.806000e-06 0.550000000" in lines[1]
    assert "3.805000e-06 0.800000000 3.806000e-06 0.550000000" in lines[2]


def test_a_lag_fit_out_of_range_fails():
    with pytest.raises(am.ModelError):
        synthetic(c_eff=50e-12)


# --- the bench's readers ------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(mb.BenchError):
        mb.figures("pm_deg = 80\n", ["pm_deg", "f_u_hz"], "hold.sp")


def test_garbled_figure_fails():
    with pytest.raises(mb.BenchError):
        mb.figures("pm_deg = 8o.1\nf_u_hz = 3e7\n", ["pm_deg", "f_u_hz"], "hold.sp")


def test_noise_table_without_total_fails():
    with pytest.raises(mb.BenchError):
        mb.noise_table("onoise_total_r1 = 1e-8\n")


def test_noise_table_reads_the_total():
    t = mb.noise_table("inoise_total = 2e-3\nonoise_total = 2.1e-04\nonoise_total_r.xota.rgp_xm1 = 1.9e-08\n")
    assert t["onoise_total"] == pytest.approx(2.1e-4)
    assert t["onoise_total_r.xota.rgp_xm1"] == pytest.approx(1.9e-8)


def test_non_finite_fit_data_fails():
    with pytest.raises(am.ModelError):
        am.fit_poly([0, 1, 2, 3], [0, 1, float("nan"), 3], 2, "test")


def test_too_few_points_fail():
    with pytest.raises(am.ModelError):
        am.fit_poly([0, 1, 1], [0, 1, 1], 2, "test")


def test_a_transient_operating_point_is_used_only_when_it_finished():
    mb.OP_FALLBACKS.clear()
    done = ("Warning: source stepping failed\nNote: Transient op started\n"
            "Note: Transient op finished successfully\n")
    mb.judge_output(done, "hold_offset.sp", "hold_offset.log")
    assert mb.OP_FALLBACKS == ["hold_offset.sp"]
    with pytest.raises(mb.BenchError):
        mb.judge_output("Warning: source stepping failed\nNote: Transient op started\n", "hold.sp", "hold.log")
    mb.OP_FALLBACKS.clear()


@pytest.mark.parametrize("said", ["Error: no such vector vod", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted"])
def test_an_ngspice_error_fails_the_deck(said):
    with pytest.raises(mb.BenchError):
        mb.judge_output(f"Note: something\n{said}\n", "channel.sp", "channel.log")
