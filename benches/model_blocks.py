"""The model bench's block simulations: write each deck, run ngspice, read what it wrote.

benches/model.py calls these at one corner. Each deck includes the files signoff supplies
($SIGNOFF_HEADER, the kit's models at the corner; $SIGNOFF_NETLIST, the leaf blocks, the core
extracted once drawn), so the model characterises the very netlist the channel benches simulate.
Every function returns plain numbers and arrays for abish.model and raises BenchError when a
file, a node, a simulation or a measurement is missing.
"""
import os
import re
import subprocess

import numpy as np

from abish import WaveformError
from abish.waveform import read_wrdata, sample_at

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 200e-9
T_CLK0 = 1.3e-6          # first rising clk edge (start of the first hold), as in the channel decks
VCM_IN = 0.55            # input common mode (specification)


class BenchError(Exception):
    pass


OP_FALLBACKS = []        # decks whose operating point came from ngspice's transient fallback
OP_STEPS = []            # (deck, step of benches/holdop.py that found its operating point)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run this through signoff)")
    return value


def run_ngspice(deck_path, log_name):
    rundir = os.path.dirname(deck_path)
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=rundir, capture_output=True, text=True)
    log = os.path.join(rundir, log_name)
    with open(log, "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited {run.returncode} on {os.path.basename(deck_path)} (see {log_name})")
    judge_output(run.stdout + run.stderr, os.path.basename(deck_path), log_name)
    return run.stdout


def run_held(deck_path, log_name):
    """A deck of the channel held in a phase, its operating point found in up to three steps
    (benches/holdop.py); the step that found it is kept in OP_STEPS."""
    import holdop
    rundir = os.path.dirname(deck_path)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    with open(deck_path) as fh:
        deck = fh.read()
    try:
        text, step = holdop.run(deck, rundir, name)
    except holdop.HoldOpError as e:
        raise BenchError(str(e))
    with open(os.path.join(rundir, log_name), "w") as fh:
        fh.write(text)
    judge_output(text, os.path.basename(deck_path), log_name)
    OP_STEPS.append((os.path.basename(deck_path), step))
    return text


def judge_output(text, deck, log_name):
    """ngspice's output of one deck: any error or failed analysis raises BenchError."""
    if "Transient op started" in text:
        # ngspice's last resort for an operating point: it ramps the sources in a transient; the
        # point it reaches is used when it says so, and the bench notes it (as signoff does)
        if "Transient op finished successfully" not in text:
            raise BenchError(f"{deck}: ngspice's transient operating point did not "
                             f"finish (see {log_name})")
        OP_FALLBACKS.append(deck)
    for bad in ("Error:", "doAnalyses:", "simulation(s) aborted",
                "Timestep too small", "timestep too small", "solution failed", "operating point failed",
                " failed!"):
        if bad in text:
            raise BenchError(f"{deck}: ngspice said '{bad}' (see {log_name})")


def figures(stdout, names, deck):
    """name = number lines from a deck's output; every name must be there."""
    found = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{deck}: {m.group(1)} = {m.group(2)!r} is not a number")
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{deck}: not printed: {', '.join(missing)}")
    return found


# --- the netlist signoff supplies -------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckt(lines, name):
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:i + 1]
    raise BenchError(f"no complete .subckt {name} in the netlist")


def net_names(core):
    """Every net named on an element line of the core's subcircuit."""
    nets = set(core[0].split()[2:])
    for line in core[1:]:
        words = line.split()
        if words and words[0][0] in "xXcCrRmM":
            nets.update(w for w in words[1:] if "=" not in w)
    return nets


def inner(core_nets, *names):
    """The core's inner nets in the netlist's spelling: xcore.xsip_g when the core is extracted
    (its nets are flat), xcore.xsip.g when it is the schematic (bootstrap instances inside)."""
    return ["xcore." + (n.replace(".", "_") if n.replace(".", "_") in core_nets else n) for n in names]


def flatten_core_refs(text, core_nets):
    """Deck references into the core's bootstraps (xcore.xs4p.top) in the netlist's spelling:
    xcore.xs4p_top when the core is extracted, as signoff does for its own decks."""
    def repl(m):
        flat = f"{m.group(1)}_{m.group(2)}"
        return f"xcore.{flat}" if flat in core_nets else m.group(0)
    return re.sub(r"xcore\.([a-z0-9]+)\.([a-z0-9]+)", repl, text)


def mos_lines(block, gate=None, pair=None):
    """MOS instances of a subcircuit as (name, d, g, s, b, model, params) with optional gate and
    drain/source filters; params maps w, l, ng, as, ad, ps, pd to their text."""
    out = []
    for line in block[1:-1]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or not re.search(r"sg13_lv_(n|p)mos", words[5]):
            continue
        name, d, g, s, b, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        if gate is not None and g != gate:
            continue
        if pair is not None and {d, s} != set(pair):
            continue
        out.append((name, d, g, s, b, model, params))
    return out


def si(text):
    """A SPICE number with its suffix (12u, 0.13u, 2.04p)."""
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not m:
        raise BenchError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = m.group(2).lower()
    if suffix not in scale:
        raise BenchError(f"unknown suffix in {text!r}")
    return float(m.group(1)) * scale[suffix]


def read_netlist():
    with open(env("SIGNOFF_NETLIST")) as fh:
        return joined_lines(fh.read())


def deck_text(path, replace):
    with open(os.path.join(ROOT, path)) as fh:
        text = fh.read()
    for key, value in replace.items():
        if key not in text:
            raise BenchError(f"{path}: no {key} to fill in")
        text = text.replace(key, value)
    return text


def write(rundir, name, text):
    path = os.path.join(rundir, name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


# --- sampling network ---------------------------------------------------------------------------

def sampling_schedule(levels, slope, t_off=1.5e-9, t_pre=15e-9, t_post=5e-9):
    """The input schedule of benches/model/sampling.sp: three warm-up periods, then for each level a static sample, a rising and a falling ramp through the sampling instant.

    Returns (samples, pwl lines, tstop): samples is a list of (period, level, direction) and
    direction 0, +1 or -1; the ramp runs at `slope` V/s (differential) from t_pre before to t_post
    after clk's rising edge + t_off. Each level (or ramp start) is set 50 ns before clk's rising
    edge, in the middle of the track phase: some 30 time constants of the sampling network."""
    samples = [(0, 0.0, 0), (1, 0.0, 0), (2, 0.0, 0)]             # warm-up: bootstraps, bias
    k = 3
    for level in levels:
        for direction in (0, 1, -1):
            samples.append((k, float(level), direction))
            k += 1
    pts = [(0.0, 0.0)]
    for period, level, direction in samples:
        t_rise = T_CLK0 + period * PERIOD
        t_c = t_rise + t_off
        t_move = t_rise - PERIOD / 2 + 50e-9        # mid-track, 50 ns before the sampling edge
        start = level - direction * slope * t_pre
        end = level + direction * slope * t_post
        if t_move > pts[-1][0]:
            pts.append((t_move, pts[-1][1]))
        pts.append((t_move + 5e-9, start))
        if direction:
            pts.append((t_c - t_pre, start))
            pts.append((t_c + t_post, end))
    tstop = T_CLK0 + (samples[-1][0] + 1) * PERIOD - 2e-9
    pts.append((tstop, pts[-1][1]))

    def pwl(points, scale, offset):
        return " ".join(f"{t:.6e} {offset + scale * v:.9f}" for t, v in points)

    lines = ["* input schedule of benches/model/sampling.sp, typed out by benches/model_blocks.py",
             f"Vsp srcp 0 PWL({pwl(pts, 0.5, VCM_IN)})",
             f"Vsn srcn 0 PWL({pwl(pts, -0.5, VCM_IN)})"]
    return samples, lines, tstop


def crossing(t, v, level, after, falling=True):
    """First time after `after` at which v crosses `level` (linear interpolation)."""
    i0 = np.searchsorted(t, after)
    seg = v[i0:] - level
    if falling:
        idx = np.nonzero((seg[:-1] > 0) & (seg[1:] <= 0))[0]
    else:
        idx = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0))[0]
    if not idx.size:
        raise BenchError(f"no {'fall' if falling else 'rise'} through {level:.3g} V after {after:.4g} s")
    j = i0 + idx[0]
    return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def run_sampling(rundir, netlist, levels, slope, t_pre=15e-9):
    core = subckt(netlist, "abish_core")
    nets = net_names(core)
    gate_p, gate_n = inner(nets, "xsip.g", "xsin.g")
    samples, lines, tstop = sampling_schedule(levels, slope, t_pre=t_pre)
    write(rundir, "sampling_input.sp", "\n".join(lines) + "\n")
    deck = write(rundir, "sampling.sp", deck_text("benches/model/sampling.sp", {
        "SIGNOFF_HEADER": env("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
        "GATEP": gate_p, "GATEN": gate_n, "TSTOP": f"{tstop:.6e}"}))
    run_ngspice(deck, "sampling.log")
    try:
        t, vec = read_wrdata(os.path.join(rundir, "sampling.dat"), nvec=15)
    except WaveformError as e:
        raise BenchError(str(e))
    xp, xn, ap, an, vinp, vinn, srcp, srcn, p1, p1d, p2, vop, von, gp, gn = vec
    vdd = float(env("SIGNOFF_VDD"))
    out = {"period": [], "level": [], "direction": [], "t_s": [], "t_c": [], "s": [],
           "ped_p": [], "ped_n": [], "ron_p": [], "ron_n": [], "vin_p": [], "vin_n": [],
           "boot_p": [], "boot_n": [], "u_p1": [], "u_gate": [], "vx_before": [], "t_p2": [],
           "t_rise": []}
    for period, level, direction in samples[3:]:
        t_rise = T_CLK0 + period * PERIOD
        p1_high = float(sample_at(t, p1, [t_rise - 5e-9])[0])
        t_s = crossing(t, p1, p1_high / 2, t_rise - 2e-9)
        t90 = crossing(t, p1, 0.9 * p1_high, t_rise - 2e-9)
        t10 = crossing(t, p1, 0.1 * p1_high, t_rise - 2e-9)
        g_high = float(sample_at(t, gp, [t_s - 1e-9])[0])
        g90 = crossing(t, gp, 0.9 * g_high, t_s - 1e-9)
        g10 = crossing(t, gp, 0.1 * g_high, t_s - 1e-9)
        t_read = t_rise + 90e-9
        p1d_high = float(sample_at(t, p1d, [t_rise - 5e-9])[0])
        t_p1d = crossing(t, p1d, 0.9 * p1d_high, t_rise - 2e-9)
        xb_p, xb_n = (float(sample_at(t, v, [t_s - 2e-9])[0]) for v in (xp, xn))
        xa_p, xa_n = (float(sample_at(t, v, [t_p1d])[0]) for v in (xp, xn))
        s_d = float(sample_at(t, vop - von, [t_read])[0])
        t_r = t_s - 1e-9
        vals = {name: float(sample_at(t, v, [t_r])[0]) for name, v in
                (("vinp", vinp), ("vinn", vinn), ("srcp", srcp), ("srcn", srcn), ("ap", ap), ("an", an),
                 ("gp", gp), ("gn", gn))}
        i_p = (vals["srcp"] - vals["vinp"]) / 500.0
        i_n = (vals["srcn"] - vals["vinn"]) / 500.0
        ron_p = (vals["vinp"] - vals["ap"]) / i_p if direction else float("nan")
        ron_n = (vals["vinn"] - vals["an"]) / i_n if direction else float("nan")
        out["period"].append(period)
        out["level"].append(level)
        out["direction"].append(direction)
        out["t_s"].append(t_s)
        out["t_c"].append(t_rise + 1.5e-9)
        out["s"].append(s_d)
        out["ped_p"].append(xa_p - xb_p)
        out["ped_n"].append(xa_n - xb_n)
        out["ron_p"].append(ron_p)
        out["ron_n"].append(ron_n)
        out["vin_p"].append(vals["ap"])
        out["vin_n"].append(vals["an"])
        out["boot_p"].append(vals["gp"] - vals["ap"])
        out["boot_n"].append(vals["gn"] - vals["an"])
        out["u_p1"].append(0.8 * p1_high / (t10 - t90))
        out["u_gate"].append(0.8 * g_high / (g10 - g90))
        out["vx_before"].append((xb_p + xb_n) / 2)
        p2_high = float(sample_at(t, p2, [t_rise + 50e-9])[0])
        out["t_p2"].append(crossing(t, p2, p2_high / 2, t_s, falling=False))
        out["t_rise"].append(t_rise)
    res = {k: np.array(v) for k, v in out.items()}
    res["slope"] = slope
    res["vdd"] = vdd
    res["p1_high"] = p1_high
    return res


# --- hold configuration -------------------------------------------------------------------------

def loop_circuit(replace):
    """benches/loop.sp from its second line up to .control, with whole lines replaced."""
    path = os.path.join(ROOT, "benches", "loop.sp")
    with open(path) as fh:
        lines = fh.read().splitlines()[1:]
    body, done = [], set()
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        key = line.strip()
        if key in replace:
            line = replace[key]
            done.add(key)
        body.append(line)
    missing = set(replace) - done
    if missing:
        raise BenchError(f"benches/loop.sp: no line {sorted(missing)[0]!r} to replace")
    return body


def noise_table(stdout):
    """The integrated noise lines of `print all` on ngspice's noise2 plot: {name: value}."""
    out = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(onoise_total\S*|inoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    if "onoise_total" not in out:
        raise BenchError("hold.sp: the noise analysis printed no onoise_total")
    return out


def run_hold(rundir, netlist, step=0.25):
    circuit = loop_circuit({
        "Vsd sd 0 0": "Vsd sd 0 DC 0 AC 1",
        "Vip ota_op voutp DC 0 AC {main*sv}":
            f"Vip ota_op voutp DC 0 AC {{main*sv}} PULSE(0 {step} 20n 0.1n 0.1n 1 2)",
        "Vin ota_on voutn DC 0 AC {main*sv*cm}":
            f"Vin ota_on voutn DC 0 AC {{main*sv*cm}} PULSE(0 {-step} 20n 0.1n 0.1n 1 2)"})
    deck = write(rundir, "hold.sp", deck_text("benches/model/hold.sp", {
        "SIGNOFF_HEADER": env("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
        "CIRCUIT": flatten_core_refs("\n".join(circuit), net_names(subckt(netlist, "abish_core")))}))
    stdout = run_held(deck, "hold.log")
    res = figures(stdout, ["vout_cm_v", "vocm_v", "pm_deg", "f_u_hz", "beta_hold", "t_low_db"], "hold.sp")
    res["noise"] = noise_table(stdout)
    try:
        tn, (sn,) = read_wrdata(os.path.join(rundir, "hold_noise.dat"), nvec=1)
        td, (vod, vxd) = read_wrdata(os.path.join(rundir, "hold_dc.dat"), nvec=2)
        ts, (sod, sood) = read_wrdata(os.path.join(rundir, "hold_step.dat"), nvec=2)
    except WaveformError as e:
        raise BenchError(str(e))
    res.update(noise_f=tn, noise_psd=sn, dc_sd=td, dc_vod=vod, dc_vxd=vxd,
               step_t=ts, step_vod=sod, step_vood=sood, step=step)
    return res


# --- devices ------------------------------------------------------------------------------------

def switch_fingers(netlist):
    """The instance lines of S3 (p side) and of the p-side input switch, and the p-side Cs units,
    from the netlist (the extracted core's fingers, or the schematic's devices)."""
    core = subckt(netlist, "abish_core")
    nets = net_names(core)
    s3 = mos_lines(core, gate="p1", pair=("xp", "vcmi"))
    if "xsip_g" in nets:
        sw = mos_lines(core, gate="xsip_g", pair=("vinp", "ap"))
    else:
        sw = mos_lines(subckt(netlist, "abish_bootstrap"), gate="g", pair=("in", "out"))
    cs = [line.split() for line in core[1:-1]
          if len(line.split()) > 3 and line.split()[3] == "cap_cmim" and {*line.split()[1:3]} == {"xp", "ap"}]
    if not s3 or not sw or not cs:
        raise BenchError(f"the core's S3 ({len(s3)}), input switch ({len(sw)}) or Cs ({len(cs)}) not found")
    return s3, sw, cs


def copy_fingers(fingers, tag):
    out = []
    for name, d, g, s, b, model, params in fingers:
        rest = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{name}_{tag} d_{tag} g_{tag} s_{tag} 0 {model} {rest}")
    return out


def width_length(fingers):
    """Total W and the L of a device split into fingers (one L)."""
    ls = {si(p["l"]) for *_, p in fingers}
    if len(ls) != 1:
        raise BenchError(f"fingers of one device with lengths {sorted(ls)}")
    return sum(si(p["w"]) for *_, p in fingers), ls.pop()


def run_devices(rundir, netlist, s3_gate, s3_source, sw_boot, sw_levels):
    """beta, VT, channel and overlap capacitance of S3 at its source level and of the input switch
    at each input level (gate = level + sw_boot), and Cs of one side."""
    s3, sw, cs = switch_fingers(netlist)
    lines, dcp, acp = [], [], []
    cases = [("s3", s3, s3_gate, s3_source)] + [
        (f"sw{i}", sw, lv + sw_boot, lv) for i, lv in enumerate(sw_levels)]
    for tag, fingers, vg, vs in cases:
        for kind, g in (("a", vg), ("b", vg - 0.1)):
            t = f"{tag}{kind}"
            lines += copy_fingers(fingers, t)
            lines += [f"Vg_{t} g_{t} 0 {g:.6f}", f"Vs_{t} s_{t} 0 {vs:.6f}", f"Vd_{t} d_{t} 0 {vs + 0.01:.6f}"]
            dcp.append(f"let i_{t} = abs(i(vd_{t}))")
            dcp.append(f'echo "i_{t} = $&i_{t}"')
        for kind, g in (("on", vg), ("off", 0.0)):
            t = f"{tag}{kind}"
            lines += copy_fingers(fingers, t)
            lines += [f"Vg_{t} g_{t} 0 DC {g:.6f} AC 1", f"Vs_{t} s_{t} 0 {vs:.6f}", f"Vd_{t} d_{t} 0 {vs:.6f}"]
            acp.append(f"let cg_{t} = abs(i(vg_{t}))/(2*pi*1e6)")
            acp.append(f"let cd_{t} = abs(i(vd_{t}))/(2*pi*1e6)")
            acp.append(f'echo "cg_{t} = $&cg_{t}"')
            acp.append(f'echo "cd_{t} = $&cd_{t}"')
    for i, words in enumerate(cs):
        lines.append(f"{words[0]}_cs t_cs 0 " + " ".join(words[3:]))
    lines.append("Vcs t_cs 0 DC 0 AC 1")
    acp += ["let cs_f = abs(i(vcs))/(2*pi*1e6)", 'echo "cs_f = $&cs_f"']
    deck = write(rundir, "device.sp", deck_text("benches/model/device.sp", {
        "SIGNOFF_HEADER": env("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
        "DEVICES": "\n".join(lines), "DCPRINT": "\n".join(dcp), "ACPRINT": "\n".join(acp)}))
    stdout = run_ngspice(deck, "device.log")
    names = [ln.split('"')[1].split(" =")[0] for ln in dcp + acp if ln.startswith("echo")]
    got = figures(stdout, names, "device.sp")
    out = {"cs": got["cs_f"], "cases": {}}
    for tag, fingers, vg, vs in cases:
        ia, ib = got[f"i_{tag}a"], got[f"i_{tag}b"]
        beta = (ia - ib) / (0.1 * 0.01)                      # K'W/L from the triode slope
        vt = vg - vs - ia / (beta * 0.01) - 0.005             # intercept, less half of Vds
        w, l = width_length(fingers)
        out["cases"][tag] = {"beta": beta, "vt": vt, "vgs": vg - vs, "vs": vs, "w": w, "l": l,
                             "c_on": got[f"cg_{tag}on"], "c_off": got[f"cg_{tag}off"],
                             "c_ov": got[f"cd_{tag}off"]}
    return out


# --- offset sensitivities -----------------------------------------------------------------------

def probed_ota(netlist):
    """A copy of abish_ota named abish_ota_probed with a 1 ohm resistor in series with each MOS
    gate; returns (lines, [(device, W, L, polarity)])."""
    ota = subckt(netlist, "abish_ota")
    out, devices = [], []
    for line in ota:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join(words[:1] + ["abish_ota_probed"] + words[2:]))
            continue
        if len(words) >= 6 and words[0][0] in "xXmM" and re.search(r"sg13_lv_(n|p)mos", words[5]):
            name, gate = words[0], words[2]
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            words[2] = f"gp_{name}"
            out.append(" ".join(words))
            out.append(f"Rgp_{name} gp_{name} {gate} 1")
            devices.append((name.lower(), si(params["w"]), si(params["l"]),
                            "n" if "nmos" in words[5] else "p"))
            continue
        out.append(line)
    if not devices:
        raise BenchError("abish_ota has no MOS to probe")
    return out, devices


def run_offset(rundir, netlist, temp_c):
    lines, devices = probed_ota(netlist)
    circuit = loop_circuit({"Vsd sd 0 0": "Vsd sd 0 DC 0 AC 1"})
    swapped = 0
    for i, line in enumerate(circuit):
        words = line.split()
        if words and words[0].lower() == "xota" and words[-1] == "abish_ota":
            circuit[i] = " ".join(words[:-1] + ["abish_ota_probed"])
            swapped += 1
    if swapped != 1:
        raise BenchError(f"benches/loop.sp: expected one Xota ... abish_ota line, found {swapped}")
    deck = write(rundir, "hold_offset.sp", deck_text("benches/model/hold_offset.sp", {
        "SIGNOFF_HEADER": env("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
        "PROBED": "\n".join(lines),
        "CIRCUIT": flatten_core_refs("\n".join(circuit), net_names(subckt(netlist, "abish_core")))}))
    stdout = run_held(deck, "hold_offset.log")
    table = noise_table(stdout)
    kt = 1.380649e-23 * (temp_c + 273.15)
    band = 0.2
    sens = []
    for name, w, l, pol in devices:
        key = f"onoise_total_r.xota.rgp_{name}"
        if key not in table:
            raise BenchError(f"hold_offset.sp: no noise line {key}")
        sens.append((name, w, l, pol, table[key] / (4 * kt * 1.0 * band) ** 0.5))
    return sens


# --- the whole channel at DC ----------------------------------------------------------------------

FIRST_HOLD = 12          # the sine record's first hold (benches/sine.sp: 3.798 us = 1.3 us + 12 periods + 98 ns)
T_READ = 98e-9           # the sine bench reads each hold 98 ns after clk's rise; so do the model's
                         # channel bench and its settling time in hold (benches/model.py)


def channel_schedule(levels):
    """The staircase of benches/model/channel.sp: level j held from 5 ns into the track phase
    before hold FIRST_HOLD + j to the next level; the input sits at the first level before.
    Returns (read times, pwl lines, tstop)."""
    pts = [(0.0, float(levels[0]))]
    reads = []
    for j, level in enumerate(levels):
        t_rise = T_CLK0 + (FIRST_HOLD + j) * PERIOD
        if j:
            t_move = t_rise - PERIOD / 2 + 5e-9
            pts += [(t_move, pts[-1][1]), (t_move + 1e-9, float(level))]
        reads.append(t_rise + T_READ)
    tstop = reads[-1] + 2e-9
    pts.append((tstop, pts[-1][1]))

    def pwl(scale):
        return " ".join(f"{t:.6e} {VCM_IN + scale * v:.9f}" for t, v in pts)

    lines = ["* input staircase of benches/model/channel.sp, typed out by benches/model_blocks.py",
             f"Vsp srcp 0 PWL({pwl(0.5)})", f"Vsn srcn 0 PWL({pwl(-0.5)})"]
    return np.array(reads), lines, tstop


def run_channel(rundir, levels):
    reads, lines, tstop = channel_schedule(levels)
    write(rundir, "channel_input.sp", "\n".join(lines) + "\n")
    deck = write(rundir, "channel.sp", deck_text("benches/model/channel.sp", {
        "SIGNOFF_HEADER": env("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": env("SIGNOFF_NETLIST"),
        "THTOP": os.path.join(ROOT, "cells", "abish_th.sp"),
        "FIXTURE": os.path.join(ROOT, "benches", "fixture.sp"), "TSTOP": f"{tstop:.6e}"}))
    run_ngspice(deck, "channel.log")
    try:
        t, (vd,) = read_wrdata(os.path.join(rundir, "channel.dat"), nvec=1)
        held = sample_at(t, vd, reads)
    except WaveformError as e:
        raise BenchError(str(e))
    return {"level": np.asarray(levels, float), "vout": np.asarray(held, float)}
