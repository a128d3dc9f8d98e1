"""abish inner loops: phase margins of the OTA's two inner feedback loops (command bench).

The OTA holds two loops inside its cell (cells/abish_ota.sp):
  stage-1 common mode: g5p/g5n -> sense pair XM6P/XM6N -> vp -> XMP7 -> vbn (XMN7's diode)
                       -> controlled loads XM3B/XM4B -> g5p/g5n
  vbcm replica:        rep -> amplifier XA1..XA5 -> vbcm -> XM7R -> rep
Each is broken where one node drives gates: vbn (driven by XMP7 into XMN7's diode) drives the
gates of XM3B/XM4B, and vbcm (driven by XA4/XA2, held by XCB) drives the gate of XM7R. A probed
copy of the OTA, made from the very netlist signoff supplies ($SIGNOFF_NETLIST), moves those
gates to a new node and joins it to the driver through Tian's series voltage source, with a
shunt current source into the driver node (the method and formulas of benches/loop.sp).

The circuit around the OTA is benches/loop.sp's, read from that file (its instance lines up to
.control), so both benches share one copy of the channel's wiring; loop.sp's own injection
sources are silenced (main = 0). The other blocks come from their schematics in cells/ (the inner
loops lie inside the OTA; the core's wiring only loads x).

Phase: hold (clk held high) by default, as loop.sp; track (clk held low: S3 holds x, XMRS
shorts stage 1, S5 the outputs) with --track or with SIGNOFF_TRK = 1, the environment parameter
that signoff sets for a row's `at = {trk = 1}`. The phase is set by loop.sp's own parameter trk
(its line ".param trk = 0" becomes ".param trk = 1"), which also sets its DC paths and nodesets.

Prints s1cm_pm_deg and rep_pm_deg. Fails (non-zero exit) when a file, a gate to move, the
simulation or a measurement is missing.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import holdop  # noqa: E402
OTHER_CELLS = ["abish_rx", "abish_clkgen", "abish_bias", "abish_core", "abish_bootstrap", "abish_cmfb"]

# (loop, driven node, gate node, parameter, expected number of gates moved)
LOOPS = (("s1cm", "vbn", "vbn_l", "s1", 2), ("rep", "vbcm", "vbcm_l", "rp", 1))


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run this through signoff)")
    return value


def subckt(text, name):
    """The lines of .subckt NAME ... .ends in a netlist, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:i + 1]
    raise BenchError(f"no complete .subckt {name} in the netlist")


def probed_ota(lines):
    """A copy of abish_ota named abish_ota_probed, with each loop broken at its gate node."""
    out = []
    moved = {loop: 0 for loop, *_ in LOOPS}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "abish_ota_probed"
            out.append(" ".join(words))
            continue
        # a MOS instance: X<name> d g s b model ...; move its gate unless it drives the node itself
        if words and words[0][0] in "xXmM" and len(words) >= 6 and re.search(r"(nmos|pmos)", words[5], re.I):
            for loop, node, gate, _, _ in LOOPS:
                if words[2] == node and words[1] != node:
                    words[2] = gate
                    moved[loop] += 1
            out.append(" ".join(words))
            continue
        if words and words[0].lower() == ".ends":
            for loop, node, gate, par, _ in LOOPS:
                out.append(f"V{loop} {node} {gate} DC 0 AC {{{par}*sv}}")
                out.append(f"I{loop} 0 {node} DC 0 AC {{{par}*(1 - sv)}}")
        out.append(line)
    for loop, node, _, _, count in LOOPS:
        if moved[loop] != count:
            raise BenchError(f"loop {loop}: {moved[loop]} gates on {node} moved, {count} expected")
    return out


PHASE_LINE = ".param trk = 0"


def channel_circuit(track=False):
    """benches/loop.sp from its second line up to .control, with the probed OTA in place and,
    in track, its phase parameter set to 1 (clk held low)."""
    path = os.path.join(ROOT, "benches", "loop.sp")
    with open(path) as fh:
        lines = fh.read().splitlines()[1:]
    body = []
    swapped = phased = 0
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        words = line.split()
        if words and words[0].lower() == "xota" and words[-1] == "abish_ota":
            line = " ".join(words[:-1] + ["abish_ota_probed"])
            swapped += 1
        if line.strip() == PHASE_LINE:
            line = f".param trk = {1 if track else 0}"
            phased += 1
        body.append(line)
    if swapped != 1:
        raise BenchError(f"{path}: expected one 'Xota ... abish_ota' line, found {swapped}")
    if phased != 1:
        raise BenchError(f"{path}: expected one '{PHASE_LINE}' line, found {phased}")
    return body


def track_phase(argv):
    """True for the track phase: --track on the command line or SIGNOFF_TRK = 1 from signoff."""
    if "--track" in argv:
        return True
    value = os.environ.get("SIGNOFF_TRK", "0")
    try:
        trk = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_TRK = {value!r} is not a number")
    if trk not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_TRK = {value!r}: 0 (hold) or 1 (track)")
    return trk == 1.0


CONTROL = """.param s1 = 0 rp = 0
.control
set num_threads = 1
alterparam main = 0
* set by benches/holdop.py for each of its steps
optran 1 1 1 400n 1m 0
op
echo "# operating point: clk $&v(clk) p1 $&v(p1) p2 $&v(p2) voutp $&v(voutp) voutn $&v(voutn) cmfb $&v(cmfb) vbcm $&v(vbcm)"
let op_out_cm = (v(voutp) + v(voutn))/2
echo "op_out_cm_v = $&op_out_cm"
foreach lp s1 rp
  alterparam s1 = 0
  alterparam rp = 0
  alterparam $lp = 1
  alterparam sv = 1
  reset
  ac dec 40 100 10g
  alterparam sv = 0
  reset
  ac dec 40 100 10g
end
* plots: ac1 ac2 = stage-1 CM loop (voltage, current), ac3 ac4 = replica loop; vbcm is an OTA
* port, so its node is the top-level vbcm
let tv_s1 = -ac1.v(xota.vbn)/ac1.v(xota.vbn_l)
let ti_s1 = (1 - ac2.i(v.xota.vs1cm))/ac2.i(v.xota.vs1cm)
let t_s1 = (tv_s1*ti_s1 - 1)/(tv_s1 + ti_s1 + 2)
let tv_rp = -ac3.v(vbcm)/ac3.v(xota.vbcm_l)
let ti_rp = (1 - ac4.i(v.xota.vrep))/ac4.i(v.xota.vrep)
let t_rp = (tv_rp*ti_rp - 1)/(tv_rp + ti_rp + 2)
let s1_db = db(t_s1)
let s1_ph = 180/pi*cph(t_s1)
let rp_db = db(t_rp)
let rp_ph = 180/pi*cph(t_rp)
let f = frequency
meas ac f_s1 when s1_db=0 fall=1
meas ac ph_s1 find s1_ph at=f_s1
meas ac f_rp when rp_db=0 fall=1
meas ac ph_rp find rp_ph at=f_rp
let s1pm = 180 + ph_s1
let rppm = 180 + ph_rp
let a0_s1 = s1_db[0]
let a0_rp = rp_db[0]
let fu_s1 = f_s1/1e6
let fu_rp = f_rp/1e6
echo "# stage-1 CM loop: low-frequency gain $&a0_s1 dB, unity at $&fu_s1 MHz"
echo "# vbcm replica loop: low-frequency gain $&a0_rp dB, unity at $&fu_rp MHz"
echo "s1cm_pm_deg = $&s1pm"
echo "rep_pm_deg = $&rppm"
.endc
.end
"""


def principal_margin(pm):
    """A phase margin (deg) read from a continuous phase, taken in (-180, 180]."""
    return 180.0 - ((180.0 - pm) % 360.0)


def build_deck(track=False):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    with open(netlist) as fh:
        ota = subckt(fh.read(), "abish_ota")
    phase = "track (clk held low)" if track else "hold (clk held high)"
    deck = [f"abish inner loops: stage-1 CM loop and vbcm replica loop of the OTA, {phase}",
            f".include {header}", f".include {netlist}"]
    for cell in OTHER_CELLS:
        deck.append(f".include {os.path.join(ROOT, 'cells', cell + '.sp')}")
    deck += probed_ota(ota)
    deck += channel_circuit(track)
    return "\n".join(deck) + "\n" + CONTROL


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        track = track_phase(argv)
        print(f"# phase: {'track' if track else 'hold'}")
        rundir = env("SIGNOFF_DIR")
        # the operating point in up to three steps (benches/holdop.py); the deck and logs are
        # inner_loops.sp, inner_loops_1.log and so on
        text, step = holdop.run(build_deck(track), rundir, "inner_loops")
        print(f"# operating point: step {step} (benches/holdop.py)")
        with open(os.path.join(rundir, "inner_loops.log"), "w") as fh:
            fh.write(text)
        figures = {}
        for line in text.splitlines():
            m = re.match(r"^(s1cm_pm_deg|rep_pm_deg|op_out_cm_v) = (\S+)$", line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
            elif line.startswith("# "):
                print(line)
        if "op_out_cm_v" in figures:
            print(f"op_out_cm_v = {figures['op_out_cm_v']:.5f}")
        for name in ("s1cm_pm_deg", "rep_pm_deg"):
            if name not in figures:
                raise BenchError(f"{name} was not printed (see inner_loops.log)")
            # ngspice's continuous phase (cph) may start a turn away from the principal value:
            # the margin is 180 deg + the phase at unity gain, taken in (-180, 180]
            pm = figures[name]
            wrapped = principal_margin(pm)
            if wrapped != pm:
                print(f"# {name}: {pm:.2f} deg read from the continuous phase, {wrapped:.2f} deg as a margin")
            print(f"{name} = {wrapped:.2f}")
    except (BenchError, holdop.HoldOpError, OSError, ValueError) as e:
        print(f"inner_loops: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
