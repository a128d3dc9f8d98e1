"""ABISH error and noise model: the held output as the equations of its error terms.

Parameters come from block simulations at the corner being modelled (benches/model.py runs
them; nothing here is typed in from an earlier run). Differential quantities throughout:
vd is the differential input, vout the differential held output.

References (cited by title and section):
  [AH]  Allen and Holberg, CMOS Analog Circuit Design, 3rd ed., section on the MOS switch
        (pages 115-128): on-resistance, channel injection and clock feedthrough.
  [SH]  Sheu and Hu, "Switch-Induced Error Voltage on a Switched Capacitor", IEEE J.
        Solid-State Circuits, vol. SC-19, no. 4, August 1984: the slow- and fast-transition
        injection equations (in the form [AH] gives them).
  [ARCH] the project's architecture: budgets and the hold-phase sampled noise 2kT/(beta Cs).

The chain for one held sample, input vd(t_s) with slope vd'(t_s) at the sampling instant:
  1. sampling network:  s = G(vd) - tau(vd) vd'
       G: the static transfer referred to the sampled value (gain near 1): the whole channel's,
          from its DC staircase through the loop equation of step 2, s = vout - f(vout)/beta;
          the sampler's own (pedestal and static residual, read with an ideal readout) is the
          'sampler' term, the rest the 'channel' term
       tau(vd) = a + C_eff (Ron(vcm + vd/2) + Ron(vcm - vd/2))/2, the lag of the source, the
       input switch and S3 charging Cs; Ron(v) of the bootstrapped switch [AH]
  2. hold loop, charge on x conserved: vout = s + f(vout)/beta
       f(vout): the OTA's differential input that holds the output at vout (its gain over the
       swing); beta: the hold loop's feedback factor
  3. settling in hold from the reset output (0) to vout: slewing at SR, then a time constant tau_s
       (from the loop's unity gain); the residual at the read instant is subtracted
Noise: the charge trapped on x, 2kT/(beta Cs) [ARCH], and the hold phase's output noise from
.noise (in quadrature). Offset: each device's threshold sigma (the kit's mismatch coefficient
over sqrt(W L)) times its sensitivity, in quadrature, with the S3 injection mismatch.
"""
import math

import numpy as np

from abish.fft import bin_powers, sfdr_db, sndr_db

K_B = 1.380649e-23


class ModelError(ValueError):
    """A fit out of its range, or block-bench data that can not make a parameter."""


# --- equations ------------------------------------------------------------------------------------

def ron_triode(beta, vgs, vt):
    """On-resistance of a MOS switch in deep triode [AH]: 1 / (K'W/L (vGS - VT))."""
    if vgs <= vt:
        raise ModelError(f"switch not on: vGS {vgs:.3f} V <= VT {vt:.3f} V")
    return 1.0 / (beta * (vgs - vt))


def injection_error(w_cgd0, c_channel, c_load, beta, v_h, v_s, v_t, v_l, u):
    """Error voltage on C_L when an NMOS switch turns off, gate falling from v_h to v_l at slope u
    [SH] as in [AH]: V_HT = V_H - V_S - V_T, beta = K'W/L;
      slow (beta V_HT^2 / (2 C_L) > U):  -(W CGD0 + Cch/2)/C_L sqrt(pi U C_L / (2 beta))
      fast (beta V_HT^2 / (2 C_L) < U):  -(W CGD0 + Cch/2)/C_L (V_HT - beta V_HT^3 / (6 U C_L))
    each less the feedthrough after turn-off, (W CGD0 / C_L)(V_S + 2 V_T - V_L).
    Returns (error in V, regime 'slow' or 'fast')."""
    v_ht = v_h - v_s - v_t
    if v_ht <= 0 or u <= 0 or c_load <= 0 or beta <= 0:
        raise ModelError(f"injection: V_HT {v_ht:.3g} V, U {u:.3g} V/s, C_L {c_load:.3g} F, beta {beta:.3g}")
    share = (w_cgd0 + c_channel / 2) / c_load
    after = w_cgd0 / c_load * (v_s + 2 * v_t - v_l)
    if beta * v_ht ** 2 / (2 * c_load) > u:
        return -share * math.sqrt(math.pi * u * c_load / (2 * beta)) - after, "slow"
    return -share * (v_ht - beta * v_ht ** 3 / (6 * u * c_load)) - after, "fast"


def sampled_charge_noise(temp_c, cs, beta):
    """Differential rms of the charge trapped on the two x nodes [ARCH]: each holds kT(Cs + Cp),
    read as kT(Cs + Cp)/Cs^2 = kT/(beta Cs) at the output; two sides: 2kT/(beta Cs)."""
    if cs <= 0 or not 0 < beta <= 1:
        raise ModelError(f"kT/C: Cs {cs:.3g} F, beta {beta:.3g}")
    return math.sqrt(2 * K_B * (temp_c + 273.15) / (beta * cs))


def settling_residual(v, sr, tau, t_hold):
    """Residual of a step from 0 to v after t_hold: linear settling exp(-t/tau) when |v| <= SR tau;
    otherwise slewing for |v|/SR - tau, then SR tau left to settle linearly."""
    v = np.asarray(v, dtype=float)
    if sr <= 0 or tau <= 0:
        raise ModelError(f"settling: SR {sr:.3g} V/s, tau {tau:.3g} s")
    big = np.abs(v) > sr * tau
    t_slew = np.where(big, np.abs(v) / sr - tau, 0.0)
    left = np.where(big, np.sign(v) * sr * tau, v)
    return left * np.exp(-np.clip(t_hold - t_slew, 0, None) / tau)


# --- fits -----------------------------------------------------------------------------------------

def fit_poly(x, y, deg, what):
    """Least-squares polynomial (highest power first, as numpy). The points may come in any order;
    fewer points than coefficients, or non-finite data, fail."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ModelError(f"{what}: x and y differ in shape")
    if x.size <= deg or np.unique(x).size <= deg:
        raise ModelError(f"{what}: {np.unique(x).size} distinct points for degree {deg}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{what}: non-finite data")
    order = np.argsort(x)
    return np.polyfit(x[order], y[order], deg)


def in_range(value, lo, hi, what):
    if not (lo <= value <= hi) or not math.isfinite(value):
        raise ModelError(f"{what} = {value:.4g} outside its range {lo:.4g}..{hi:.4g}")
    return value


class Model:
    """The channel's held output from the block simulations' parameters.

    sampling: levels, directions, s (sampled differential values), lag offsets dt = t_s - t_c,
      slope (V/s), Ron per side (arrays over the ramp samples) and the per-side input levels.
    hold: dc_vod, dc_vxd (the OTA's transfer in the hold loop), beta, sr, tau_s, t_hold.
    channel (optional): level, vout, the whole channel's held value at each DC level.
    """

    def __init__(self, sampling, hold, vcm=0.55, channel=None):
        lv = np.asarray(sampling["level"], float)
        d = np.asarray(sampling["direction"], int)
        s = np.asarray(sampling["s"], float)
        dt = np.asarray(sampling["dt"], float)
        k = float(sampling["slope"])
        static = d == 0
        self.g = fit_poly(lv[static], s[static], 3, "static transfer G(vd)")
        in_range(self.g[-2], 0.9, 1.1, "sampler gain dG/dvd")
        # lag at each level: rising and falling ramps through the same level
        levels = np.unique(lv[~static])
        lag = []
        for level in levels:
            up = (lv == level) & (d == 1)
            dn = (lv == level) & (d == -1)
            if up.sum() != 1 or dn.sum() != 1:
                raise ModelError(f"level {level:+.3f} V: one rising and one falling ramp needed")
            lag.append((dt[up][0] + dt[dn][0]) / 2 - (s[up][0] - s[dn][0]) / (2 * k))
        self.lag_levels = levels
        self.lag = np.array(lag)
        # Ron(v) of the input switch, both sides' points together (the two sides are alike)
        vside = np.concatenate([sampling["vin_p"], sampling["vin_n"]])
        rside = np.concatenate([sampling["ron_p"], sampling["ron_n"]])
        self.ron = fit_poly(vside, rside, 2, "Ron(vin)")
        self.vcm = vcm
        # tau(vd) = a + C_eff * mean Ron of the two sides at that level
        rbar = self.ron_mean(levels)
        coef = fit_poly(rbar, self.lag, 1, "lag against Ron")
        self.c_eff, self.a = float(coef[0]), float(coef[1])
        in_range(self.c_eff, 0.5e-12, 5e-12, "C_eff (the capacitance Ron charges)")
        in_range(self.a, 0.0, 5e-9, "lag of source and S3")
        self.lag_residual = self.lag - (self.a + self.c_eff * rbar)
        # hold loop
        self.f = fit_poly(hold["dc_vod"], hold["dc_vxd"], 5, "OTA input over the output swing f(vout)")
        self.beta = in_range(float(hold["beta"]), 0.5, 1.0, "beta of the hold loop")
        self.sr = in_range(float(hold["sr"]), 10e6, 2e9, "slew rate (V/s)")
        self.tau_s = in_range(float(hold["tau_s"]), 0.2e-9, 20e-9, "hold settling time constant")
        self.t_hold = in_range(float(hold["t_hold"]), 50e-9, 100e-9, "settling time in hold")
        # the static transfer: the sampler's alone (above, the sampling bench's ideal readout) and,
        # when the whole channel's DC staircase is given, the channel's referred back through the
        # loop equation to the sampled value, s = vout - f(vout)/beta; the model then holds the
        # channel's static transfer, and the part beyond the sampler and the OTA's DC sweep is a
        # term of its own
        self.g_sampler = self.g
        if channel is not None:
            vout = np.asarray(channel["vout"], float)
            s_ch = vout - np.polyval(self.f, vout) / self.beta
            self.g = fit_poly(channel["level"], s_ch, 5, "the channel's static transfer, referred to the sampled value")
            in_range(self.g[-2], 0.9, 1.1, "the channel's gain dvout/dvd")
        self.delay = float(sampling.get("delay", 0.0))
        self.mismatch = {"ron_p": 0.0, "ron_n": 0.0, "offset": 0.0}

    # --- the chain ---
    def ron_mean(self, vd):
        vd = np.asarray(vd, float)
        return (np.polyval(self.ron, self.vcm + vd / 2) + np.polyval(self.ron, self.vcm - vd / 2)) / 2

    def tau(self, vd, ron_track=True):
        """Lag of the sampling network at vd; without Ron tracking, its value at vd = 0."""
        if not ron_track:
            return self.a + self.c_eff * self.ron_mean(0.0)
        vd = np.asarray(vd, float)
        rp = np.polyval(self.ron, self.vcm + vd / 2) * (1 + self.mismatch["ron_p"])
        rn = np.polyval(self.ron, self.vcm - vd / 2) * (1 + self.mismatch["ron_n"])
        return self.a + self.c_eff * (rp + rn) / 2

    def static_poly(self, terms):
        """The static transfer with the terms asked for: 'static' the whole of it; 'sampler' the
        sampler's curvature alone; 'channel' the channel's beyond the sampler's; else linear."""
        def curvature(p):
            p = np.array(p, float)
            p[-2] = 0.0
            return p
        if "static" in terms:
            return self.g
        out = np.array([self.g[-2], 0.0])
        if "sampler" in terms:
            out = np.polyadd(out, curvature(self.g_sampler))
        if "channel" in terms:
            out = np.polyadd(out, curvature(np.polysub(self.g, self.g_sampler)))
        return out

    def held(self, vd, dvd, terms=("static", "ron", "ota", "settle")):
        vd = np.asarray(vd, float)
        dvd = np.asarray(dvd, float)
        s = np.polyval(self.static_poly(terms), vd) - self.tau(vd, "ron" in terms) * dvd
        f = self.f if "ota" in terms else np.array([0, 0, 0, 0, self.f[-2], 0])
        v = s.copy()
        for _ in range(8):                      # vout = s + f(vout)/beta, a contraction
            v = s + np.polyval(f, v) / self.beta
        if "settle" in terms:
            v = v - settling_residual(v, self.sr, self.tau_s, self.t_hold)
        return v + self.mismatch["offset"]

    def record(self, n, cycles, amplitude, fs, t0=0.0, terms=("static", "ron", "ota", "settle"),
               noise_rms=0.0, seed=None):
        """n held samples of a tone of `cycles` cycles in n samples, sampled at t0 + k/fs + delay."""
        t = t0 + np.arange(n) / fs + self.delay
        w = 2 * math.pi * cycles / n * fs
        vd = amplitude * np.sin(w * t)
        dvd = amplitude * w * np.cos(w * t)
        y = self.held(vd, dvd, terms)
        if noise_rms:
            y = y + np.random.default_rng(seed).normal(0.0, noise_rms, n)
        return y


def harmonic_bin(h, cycles, n):
    """Bin 0..n/2 where harmonic h of a tone in bin `cycles` falls in an n-point record."""
    k = (h * cycles) % n
    return min(k, n - k)


def term_dbc(model, n, cycles, amplitude, fs, t0, terms):
    """The largest spur (dBc) and the third harmonic (dBc, complex amplitude) of a record with only
    `terms` on, noiseless."""
    y = model.record(n, cycles, amplitude, fs, t0, terms)
    p = bin_powers(y)
    spur = 10 * math.log10(max(np.delete(p[1:], cycles - 1).max(), 1e-300) / p[cycles])
    spec = np.fft.rfft(y)
    h3 = spec[harmonic_bin(3, cycles, n)] / abs(spec[cycles])
    return spur, h3


def db(x):
    return 20 * math.log10(max(abs(x), 1e-30))


# Budgets of [ARCH] (Budgets: SFDR, noise, offset)
DISTORTION_BUDGET = [
    ("ota", "OTA gain over the swing", -76.0, "in phase"),
    ("settle", "slewing and settling", -86.0, "in phase"),
    ("sampler", "static residual of the sampler (injection, MIM, junctions)", -86.0, "in phase"),
    ("channel", "the channel's static transfer beyond the sampler and the OTA's DC sweep "
                "(not split further; under the static budget)", -86.0, "in phase"),
    ("ron", "Ron(vin) tracking (sampling phase)", -78.0, "quadrature"),
]


def distortion_table(model, n, cycles, amplitude, fs, t0=0.0):
    """Each term alone (dBc, worst spur and third harmonic) against its budget; in-phase terms'
    third harmonics summed linearly (as magnitudes), the quadrature term added in power; and the
    whole model's SFDR."""
    rows, inphase, quad = [], 0.0, 0.0
    for key, name, budget, how in DISTORTION_BUDGET:
        spur, h3 = term_dbc(model, n, cycles, amplitude, fs, t0, (key,))
        rows.append((name, spur, db(h3), budget, how))
        if how == "in phase":
            inphase += abs(h3)
        else:
            quad = math.hypot(quad, abs(h3))
    total = math.hypot(inphase, quad)
    y = model.record(n, cycles, amplitude, fs, t0)
    return rows, db(total), sfdr_db(y, cycles)


__all__ = ["Model", "ModelError", "ron_triode", "injection_error", "sampled_charge_noise",
           "settling_residual", "fit_poly", "in_range", "distortion_table", "term_dbc",
           "harmonic_bin", "sfdr_db", "sndr_db"]
