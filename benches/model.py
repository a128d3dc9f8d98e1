"""abish model bench (command bench): block simulations at one corner, the error and noise model
fitted to them, and the model's figures.

Block simulations (benches/model_blocks.py; decks in benches/model/), all through the files
signoff supplies, so the drawn core is characterised extracted:
  sampling   the core with the clock generator and bias, sampling DC levels and ramps, read out
             in hold by an ideal source: static transfer, lag, Ron(vin), pedestal, clock edges
  device     S3 and the input switch (the netlist's own fingers): beta, VT, charges; Cs
  channel    the whole channel (cells/abish_th.sp, benches/fixture.sp) sampling a DC staircase:
             its static transfer, from which the sampler's static term in the chain is referred
  hold       the channel held in hold (benches/loop.sp's circuit): .noise with the loop closed,
             the OTA's input over the output swing, beta and the loop's unity gain, a slew step
  offset     each OTA device's threshold sensitivity (gate-resistor noise at 1 Hz)
  sine       at tt only: benches/sine.sp itself, the transistors' 64-point record for the
             comparison (benches share no results, so this bench runs its own)
Prints noise_uvrms (every corner), sndr_db (4096-point model record with noise and mismatch)
and, at tt, sfdr_gap_db, the absolute difference of the model's and the transistors' SFDR on
the same 64-point, 31-cycle record. Lines starting '#' are the model's tables (also written
to model_table.md in the run folder); model_spectrum.csv holds the 4096-point spectrum.
Exits non-zero when a simulation fails, a file or figure is missing, or a fit is out of range.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import model_blocks as mb                                   # noqa: E402
from abish import WaveformError                             # noqa: E402
from abish import model as am                               # noqa: E402
from abish.fft import bin_powers, held_samples, sfdr_db     # noqa: E402
from abish.waveform import read_wrdata                      # noqa: E402

LEVELS = np.linspace(-0.5, 0.5, 5)    # sampled differential levels, -FS..+FS (a cubic and a
                                      # line need 5; 7 until CI's run time was cut, 2026-12-26)
CHANNEL_LEVELS = np.linspace(-0.5, 0.5, 9)   # the channel's DC staircase (a degree-5 fit)
RAMP = 1.5e7                          # V/s differential, twice the tone's largest slope
FS = 5e6
AMPLITUDE = 0.5                       # differential amplitude of the specification's tone
N64, C64 = 64, 31                     # the sine bench's record
N4K, C4K = 4096, 1983                 # the model's long record (1983 odd: coherent)
SEED = 1


def kit_mismatch():
    """The kit's threshold and current-factor mismatch coefficients (V um, um) of sg13_lv."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    if not os.path.isfile(path):
        raise mb.BenchError(f"no kit mismatch file {path}")
    coef = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo)_mm\s*=\s*(\S+)", line.strip())
            if m:
                coef[(m.group(1)[0], m.group(2))] = float(m.group(3))
    if len(coef) != 4:
        raise mb.BenchError(f"{path}: expected four mismatch coefficients, found {len(coef)}")
    return coef


def sigma_vt(coef, pol, w, l):
    """Threshold sigma of one device: the kit's coefficient over sqrt(W L in um^2)."""
    return coef[(pol, "delvto")] / math.sqrt(w * l * 1e12)


def slew_and_tau(hold):
    """Slew rate and settling time constant of the hold loop. The series sources step the OTA
    outputs by 2 x step at 20 ns: the channel output is kicked away and the loop brings it back;
    its fastest return after the extremum is the slew rate. The linear settling time constant is
    1/(2 pi f_u) of the loop's unity gain, a first-order estimate that holds for a well-damped
    loop: the stability row holds the hold loop's margin at 60 deg or more at every corner, and
    hold.sp prints the margin (pm_deg) of the same deck beside f_u."""
    t, vod = hold["step_t"], hold["step_vod"]
    win = (t > 20e-9) & (t < 60e-9)
    if win.sum() < 20:
        raise mb.BenchError("hold step: too few points after the step")
    tw, vw = t[win], vod[win]
    i_ext = int(np.argmax(np.abs(vw - vod[-1])))
    if i_ext > vw.size - 10 or abs(vw[i_ext] - vod[-1]) < 0.1 * hold["step"]:
        raise mb.BenchError("hold step: the output was not kicked, or does not come back")
    sr = float(np.abs(np.gradient(vw[i_ext:], tw[i_ext:])).max())
    return sr, 1.0 / (2 * math.pi * hold["f_u_hz"])


def run_sine(rundir):
    """benches/sine.sp at this corner through signoff's files; the transistors' SFDR."""
    with open(os.path.join(mb.ROOT, "benches", "sine.sp")) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], f".include {mb.env('SIGNOFF_HEADER')}", f".include {mb.env('SIGNOFF_NETLIST')}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {os.path.normpath(os.path.join(mb.ROOT, 'benches', words[1]))}"
        out.append(line)
    deck = mb.write(rundir, "sine.sp", "\n".join(out) + "\n")
    mb.run_ngspice(deck, "sine.log")
    try:
        t, (v,) = read_wrdata(os.path.join(rundir, "sine.dat"), nvec=1)
        held = held_samples(t, v, 3.798e-6, 200e-9, N64)
    except WaveformError as e:
        raise mb.BenchError(str(e))
    return held


def main():
    rundir = mb.env("SIGNOFF_DIR")
    corner = mb.env("SIGNOFF_CORNER")
    temp = float(mb.env("SIGNOFF_TEMP"))
    netlist = mb.read_netlist()
    notes = []

    def note(text):
        notes.append(text)
        print("# " + text)

    # --- block simulations
    smp = mb.run_sampling(rundir, netlist, LEVELS, RAMP)
    s = smp["s"]
    dt = smp["t_s"] - smp["t_c"]
    delay = float(np.mean(smp["t_s"] - smp["t_rise"]))
    ramps = smp["direction"] != 0
    vcmi = float(np.mean(smp["vx_before"][~ramps]))
    boot = float(np.mean(np.concatenate([smp["boot_p"][~ramps], smp["boot_n"][~ramps]])))
    dev = mb.run_devices(rundir, netlist, smp["p1_high"], vcmi, boot, [0.3, 0.55, 0.8])
    hold = mb.run_hold(rundir, netlist)
    chan = mb.run_channel(rundir, CHANNEL_LEVELS)
    sens = mb.run_offset(rundir, netlist, temp)
    sr, tau_s = slew_and_tau(hold)
    t_hold = mb.T_READ - float(np.mean(smp["t_p2"] - smp["t_rise"]))

    model = am.Model(
        {"level": smp["level"], "direction": smp["direction"], "s": s, "dt": dt, "slope": RAMP,
         "vin_p": smp["vin_p"][ramps], "vin_n": smp["vin_n"][ramps],
         "ron_p": smp["ron_p"][ramps], "ron_n": smp["ron_n"][ramps], "delay": delay},
        {"dc_vod": hold["dc_vod"], "dc_vxd": hold["dc_vxd"], "beta": hold["beta_hold"],
         "sr": sr, "tau_s": tau_s, "t_hold": t_hold},
        channel=chan)

    # --- parameters
    note(f"model of corner {corner}: parameters from this run's block simulations "
         f"(netlist {os.path.basename(mb.env('SIGNOFF_NETLIST'))}; the core as signoff supplies it)")
    ron_lo, ron_hi = np.polyval(model.ron, 0.3), np.polyval(model.ron, 0.8)
    note(f"sampling: lag a {model.a * 1e9:.3f} ns + C_eff "
         f"{model.c_eff * 1e12:.3f} pF x Ron; Ron(vin) {ron_lo:.1f} ohm at 0.3 V, {ron_hi:.1f} ohm at "
         f"0.8 V (measured in circuit); lag over the levels {model.lag.min() * 1e9:.4f}.."
         f"{model.lag.max() * 1e9:.4f} ns, fit residual {np.abs(model.lag_residual).max() * 1e12:.3f} ps")
    for tag, lv in (("sw0", 0.3), ("sw1", 0.55), ("sw2", 0.8)):
        c = dev["cases"][tag]
        note(f"input switch at {lv:.2f} V: Ron from the triode equation 1/(beta (Vgs - VT)) = "
             f"{am.ron_triode(c['beta'], c['vgs'], c['vt']):.1f} ohm (beta {c['beta'] * 1e3:.2f} mA/V2, "
             f"VT {c['vt']:.3f} V, Vgs {c['vgs']:.3f} V); in circuit {np.polyval(model.ron, lv):.1f} ohm")
    g = model.g_sampler
    note(f"the sampler's static transfer (sampling bench) G(vd) = {g[3] * 1e3:+.4f} mV + {g[2]:.6f} vd "
         f"{g[1] * 1e3:+.4f}e-3 vd^2 {g[0] * 1e3:+.4f}e-3 vd^3")
    fit_err = chan["vout"] - model.held(chan["level"], 0 * chan["level"], ("static", "ota"))
    note("the channel's DC staircase (channel bench, read as the sine bench reads): held - input at "
         + ", ".join(f"{lv:+.3f}" for lv in chan["level"]) + " V: "
         + ", ".join(f"{(v - lv) * 1e3:+.4f}" for lv, v in zip(chan["level"], chan["vout"]))
         + f" mV; the model's static chain meets them within {np.abs(fit_err).max() * 1e6:.2f} uV")
    note(f"hold loop: beta {model.beta:.4f}, unity gain {hold['f_u_hz'] / 1e6:.1f} MHz, PM "
         f"{hold['pm_deg']:.1f} deg, output CM {hold['vout_cm_v']:.4f} V (vocm {hold['vocm_v']:.4f}); "
         f"slew {sr / 1e6:.0f} V/us, settling tau {tau_s * 1e9:.2f} ns, {t_hold * 1e9:.1f} ns to the read")
    f_end = [np.polyval(np.polyder(model.f), v) for v in (-0.5, 0.0, 0.5)]
    note("OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: "
         + ", ".join(f"{20 * math.log10(abs(1 / x)):.1f} dB" for x in f_end))

    # --- pedestal from the injection equations
    c3 = dev["cases"]["s3"]
    c_l = dev["cs"] / model.beta                  # x: Cs and its parasitics, the OTA's input included
    u_p1 = float(np.mean(smp["u_p1"]))
    ped_eq, regime = am.injection_error(c3["c_ov"], c3["c_on"] - 2 * c3["c_ov"], c_l, c3["beta"],
                                        smp["p1_high"], vcmi, c3["vt"], 0.0, u_p1)
    ped_meas = float(np.mean(np.concatenate([smp["ped_p"][~ramps], smp["ped_n"][~ramps]])))
    note(f"S3 pedestal on x: {ped_eq * 1e3:.2f} mV from the {regime}-transition equation (U "
         f"{u_p1 / 1e9:.2f} V/ns measured at the gate, C_L {c_l * 1e12:.2f} pF), {ped_meas * 1e3:.2f} mV "
         f"measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move "
         f"with the input)")
    u_g = float(np.mean(smp["u_gate"]))
    c_a = dev["cs"] * (1 - model.beta)            # plate a: Cs in series with x's capacitance
    for tag, lv in (("sw0", 0.3), ("sw2", 0.8)):
        c = dev["cases"][tag]
        pa, reg = am.injection_error(c["c_ov"], c["c_on"] - 2 * c["c_ov"], c_a, c["beta"],
                                     lv + boot, lv, c["vt"], 0.0, u_g)
        note(f"input switch pedestal on plate a at {lv:.2f} V: {pa * 1e3:.2f} mV ({reg} transition, U "
             f"{u_g / 1e9:.2f} V/ns); it does not reach the held value: x already floats (charge on x kept)")

    # --- noise
    hold_n = hold["noise"]["onoise_total"]
    ktc = am.sampled_charge_noise(temp, dev["cs"], model.beta)
    total = math.hypot(hold_n, ktc)
    note(f"noise (estimate from .noise of the hold configuration and kT/C; transient devices are "
         f"silent): sampled charge 2kT/(beta Cs) {ktc * 1e6:.1f} uV (Cs {dev['cs'] * 1e12:.3f} pF, "
         f"beta {model.beta:.3f}, budget 81); hold phase {hold_n * 1e6:.1f} uV (1 kHz..10 GHz, budget "
         f"135); total {total * 1e6:.1f} uV (budget 160, limit 200 at ss_hot and ff_hot)")

    # --- offset
    coef = kit_mismatch()
    var_ota = sum((h / model.beta * sigma_vt(coef, pol, w, l)) ** 2 for _, w, l, pol, h in sens)
    top = sorted(sens, key=lambda r: -(r[4] * sigma_vt(coef, r[3], r[1], r[2])))[:3]
    dv = 1e-3
    e_hi, _ = am.injection_error(c3["c_ov"], c3["c_on"] - 2 * c3["c_ov"], c_l, c3["beta"],
                                 smp["p1_high"], vcmi, c3["vt"] + dv, 0.0, u_p1)
    s3_sens = abs(e_hi - ped_eq) / dv / model.beta
    sig_s3 = math.sqrt(2) * s3_sens * sigma_vt(coef, "n", c3["w"], c3["l"])
    sig = math.hypot(math.sqrt(var_ota), sig_s3)
    mean = float(np.polyval(model.g, 0.0) + np.polyval(model.f, 0.0) / model.beta)
    note(f"offset: OTA {math.sqrt(var_ota) * 1e3:.3f} mV sigma at the output (budget 1.3; largest: "
         + ", ".join(f"{n} {h / model.beta * sigma_vt(coef, p, w, l) * 1e3:.3f}" for n, w, l, p, h in top)
         + f"), S3 injection {sig_s3 * 1e3:.3f} mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); "
         f"mean {mean * 1e3:.3f} mV (budget 0.8); |mean| + 3 sigma {abs(mean) * 1e3 + 3 * sig * 1e3:.2f} mV "
         f"(budget 6.5, limit 9)")

    # --- distortion, the 64-point record, and the transistors at tt
    t0 = 3.7e-6
    rows, split_total, sfdr64 = am.distortion_table(model, N64, C64, AMPLITUDE, FS, t0)
    note(f"distortion on the {N64}-point, {C64}-cycle record (each term alone; dBc of its largest spur "
         f"and of its third harmonic; budget):")
    for name, spur, h3, budget, how in rows:
        note(f"  {name}: spur {spur:.1f} dBc, H3 {h3:.1f} dBc (budget {budget:.0f}, {how})")
    note(f"  split total (in-phase third harmonics linearly, then the quadrature term in power): "
         f"{split_total:.1f} dBc (budget -70); whole model SFDR {sfdr64:.2f} dB")
    print(f"model_sfdr64_db = {sfdr64:.3f}")
    if corner == "tt":
        held = run_sine(rundir)
        sfdr_tr = sfdr_db(held, C64)
        p = bin_powers(held)
        spur_bin = max((k for k in range(1, N64 // 2 + 1) if k != C64), key=lambda k: p[k])
        note(f"transistors (benches/sine.sp run here): SFDR {sfdr_tr:.2f} dB, worst spur in bin {spur_bin}")
        print(f"transistor_sfdr_db = {sfdr_tr:.3f}")
        print(f"sfdr_gap_db = {abs(sfdr64 - sfdr_tr):.3f}")

    # --- the long record with noise and mismatch
    rng = np.random.default_rng(SEED)
    c_sw = dev["cases"]["sw1"]
    sig_ron = sigma_vt(coef, "n", c_sw["w"], c_sw["l"]) / (c_sw["vgs"] - c_sw["vt"])
    model.mismatch = {"ron_p": rng.normal(0, sig_ron), "ron_n": rng.normal(0, sig_ron),
                      "offset": rng.normal(0, sig)}
    y = model.record(N4K, C4K, AMPLITUDE, FS, t0, noise_rms=total, seed=SEED + 1)
    sndr = am.sndr_db(y, C4K)
    sfdr4k = am.sfdr_db(y, C4K)
    p = bin_powers(y)
    with open(os.path.join(rundir, "model_spectrum.csv"), "w") as fh:
        fh.write(f"# abish model, corner {corner}: {N4K}-point record, {C4K} cycles at {FS / 1e6:g} MS/s, "
                 f"{AMPLITUDE} V differential amplitude, noise {total * 1e6:.1f} uV rms (seed {SEED + 1}), "
                 f"mismatch drawn with seed {SEED}\n# written by benches/model.py\nbin,dbc\n")
        for k, pk in enumerate(p):
            fh.write(f"{k},{10 * math.log10(max(pk, 1e-300) / p[C4K]):.3f}\n")
    note(f"{N4K}-point model record with noise and mismatch (Ron sigma {sig_ron * 100:.2f} % a side, offset "
         f"sigma {sig * 1e3:.3f} mV, seeds {SEED}/{SEED + 1}): SNDR {sndr:.2f} dB, SFDR {sfdr4k:.2f} dB")
    for deck, step in mb.OP_STEPS:
        note(f"{deck}: operating point from step {step} (benches/holdop.py)")
    for deck in mb.OP_FALLBACKS:
        note(f"{deck}: its operating point converged only by ngspice's transient fallback, run 1 ms "
             f"(optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said "
             f"it finished successfully)")
    with open(os.path.join(rundir, "model_table.md"), "w") as fh:
        fh.write("\n".join(notes) + "\n")
    print(f"noise_uvrms = {total * 1e6:.3f}")
    print(f"hold_noise_uvrms = {hold_n * 1e6:.3f}")
    print(f"ktc_noise_uvrms = {ktc * 1e6:.3f}")
    print(f"offset_sigma_mv = {sig * 1e3:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mb.BenchError, am.ModelError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
