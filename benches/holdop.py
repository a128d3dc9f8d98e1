"""The whole channel's operating point with its clock held, found in up to three steps.

The loop, inner-loop and model decks (benches/loop.sp, benches/inner_loops.py, benches/model/hold.sp
and hold_offset.sp) linearise the channel at its held state: clk held high (hold) or low (track),
the floating nodes given DC paths. Newton from ngspice's own start does not find that state at
every corner, and which corner fails moves with any change in the clock receiver or generator
(docs/failures.md F36, F41, F42); ngspice's transient fallback from zero can itself stop there
(F40's runaway iterate). So each deck runs here in up to three steps, and the first that finds
the operating point without ngspice's transient fallback is kept:

  1. the deck as written: Newton, then gmin and source stepping (its optran line is set to
     OPTRAN_NEWTON, whose 1 ns transient is never kept: a log that shows it goes to step 2), tried
     first on the operating point alone, then with the deck's analyses;
  2. a power-up first, as the channel benches start: the deck's circuit with the supply (and
     clk, which follows it or stays at 0) ramped from 0 over 1 us and run to 15 us at a 2 ns
     largest step, every node's voltage at its end written as a .nodeset (in place of the deck's
     own), then the operating point alone and the deck again as in step 1;
  3. ngspice's settled transient fallback (OPTRAN_SETTLED, 1 ms: docs/failures.md F36), the
     deck's own nodesets back.
The bench says in a '# ' line which step found the point. A deck whose three steps all fail, or
whose kept log holds an error, raises HoldOpError (the bench then exits non-zero).

As a command (the loop bench, signoff/abish.toml):  python3 benches/holdop.py benches/loop.sp
runs that deck at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR; the
phase from SIGNOFF_TRK, which sets the deck's ".param trk = 0" line) and prints its figures.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from abish.waveform import WaveformError, read_raw  # noqa: E402
import model_blocks as mb  # noqa: E402

OPTRAN_NEWTON = "optran 1 1 1 1n 1n 0"
OPTRAN_SETTLED = "optran 1 1 1 400n 1m 0"
# the power-up of step 2: supply ramp, end, largest step (the channel benches ramp over 1 us and
# run at 1 to 5 ns; at 5 ns this power-up stopped once, F43)
RAMP, T_END, T_MAX = "1u", "15u", "2n"
PHASE_LINE = ".param trk = 0"
BAD = re.compile(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|"
                 r"doAnalyses:|solution failed|operating point failed|interrupted due to error", re.M)


class HoldOpError(Exception):
    pass


def split(deck):
    """(circuit, control): the deck up to its '.control' line, and from it on."""
    m = re.search(r"(?mi)^\.control\s*$", deck)
    if not m:
        raise HoldOpError("the deck has no .control line")
    return deck[:m.start()], deck[m.start():]


def with_optran(control, line):
    """The control part with its one optran line replaced."""
    found = re.findall(r"(?m)^optran .*$", control)
    if len(found) != 1:
        raise HoldOpError(f"the deck's control needs exactly one optran line, found {len(found)}")
    return re.sub(r"(?m)^optran .*$", line, control)


def without_nodesets(circuit):
    return "\n".join(line for line in circuit.split("\n") if not line.lower().startswith(".nodeset"))


def ramped(circuit):
    """The circuit with the supply source Vdd and the clock source Vck ramped from 0 over RAMP."""
    out, seen = [], set()
    for line in circuit.split("\n"):
        words = line.split()
        if words and words[0][0] in "vV" and "pulse(" in line.lower():
            # a deck's step for a later transient (benches/model/hold.sp's slew run) is no part
            # of the held state
            line = re.sub(r"(?i)\s*PULSE\([^)]*\)", "", line)
        if len(words) == 4 and words[0].lower() in ("vdd", "vck"):
            line = f"{words[0]} {words[1]} {words[2]} PWL(0 0 {RAMP} {words[3]})"
            seen.add(words[0].lower())
        out.append(line)
    if seen != {"vdd", "vck"}:
        raise HoldOpError(f"the power-up needs the deck's 'Vdd vdd 0 VALUE' and 'Vck clk 0 VALUE' "
                          f"lines, found {sorted(seen)}")
    return "\n".join(out)


def driven_nodes(circuit):
    """Nodes set by a top-level voltage or behavioural source: no nodeset goes on them."""
    nodes, depth = {"0", "gnd"}, 0
    for line in circuit.split("\n"):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "vb" and len(words) > 2:
            nodes.update(words[1:3])
    return nodes


def ngspice(path, log):
    run = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path), capture_output=True,
                         text=True)
    text = run.stdout + run.stderr
    with open(log, "w") as fh:
        fh.write(text)
    return run.returncode, text


def clean(code, text):
    """An ngspice run that exited 0 with no error line and no transient operating point."""
    return code == 0 and not BAD.search(text) and "Transient op started" not in text


def power_up_nodesets(circuit, rundir, name):
    """Step 2's nodeset lines, from the circuit's power-up; None where the power-up stops."""
    deck = os.path.join(rundir, f"{name}_powerup.sp")
    raw = os.path.join(rundir, f"{name}_powerup.raw")
    body = ramped(without_nodesets(circuit))
    with open(deck, "w") as fh:
        fh.write(body + f"\n.options interp\n.control\ntran 1u {T_END} 0 {T_MAX} uic\nwrite {raw}\n.endc\n.end\n")
    code, text = ngspice(deck, os.path.join(rundir, f"{name}_powerup.log"))
    if code != 0 or BAD.search(text):
        return None
    try:
        waves = read_raw(raw)
    except WaveformError:
        return None
    skip = driven_nodes(circuit)
    lines = []
    for vec, values in sorted(waves.items()):
        m = re.fullmatch(r"v\((.+)\)", vec)
        if not m or "#" in m.group(1) or m.group(1) in skip:
            continue
        lines.append(f".nodeset v({m.group(1)})={float(values[-1]):.6g}")
    os.remove(raw)
    return lines


def attempt(circuit, control, rundir, name, step):
    """One step's Newton: first the operating point alone (a probe: where it fails, ngspice's
    stepping is not repeated for each analysis of the deck, which at ss_cold took the model's hold
    deck 10 minutes), then the whole deck. Returns its log text, or None."""
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(circuit + f".control\n{OPTRAN_NEWTON}\nop\n.endc\n.end\n")
    code, text = ngspice(path, os.path.join(rundir, f"{name}_{step}_op.log"))
    if not clean(code, text):
        return None
    with open(path, "w") as fh:
        fh.write(circuit + with_optran(control, OPTRAN_NEWTON))
    code, text = ngspice(path, os.path.join(rundir, f"{name}_{step}.log"))
    return text if clean(code, text) else None


def run(deck, rundir, name):
    """Run DECK (an ngspice deck's text) in RUNDIR in up to three steps; returns (log text, step)."""
    circuit, control = split(deck)
    with_optran(control, OPTRAN_NEWTON)  # the deck's control must hold one optran line
    # step 1
    text = attempt(circuit, control, rundir, name, 1)
    if text is not None:
        return text, "1 (Newton from ngspice's start)"
    # step 2
    nodesets = power_up_nodesets(circuit, rundir, name)
    if nodesets is not None:
        inc = os.path.join(rundir, f"{name}_nodeset.inc")
        with open(inc, "w") as fh:
            fh.write("\n".join(nodesets) + "\n")
        text = attempt(without_nodesets(circuit) + f"\n.include {inc}\n", control, rundir, name, 2)
        if text is not None:
            return text, f"2 (Newton from a {T_END} power-up's end, {len(nodesets)} nodesets)"
    # step 3
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(circuit + with_optran(control, OPTRAN_SETTLED))
    code, text = ngspice(path, os.path.join(rundir, f"{name}_3.log"))
    if code == 0 and not BAD.search(text):
        return text, "3 (ngspice's settled transient fallback, 1 ms)"
    raise HoldOpError(f"{name}: no operating point in three steps (see {name}_1_op.log, {name}_powerup.log, "
                      f"{name}_2_op.log, {name}_3.log in {rundir})")


def phase(lines):
    """loop.sp's lines with its phase line set from SIGNOFF_TRK (0 hold, 1 track)."""
    value = os.environ.get("SIGNOFF_TRK", "0")
    if value not in ("0", "1", "0.0", "1.0"):
        raise HoldOpError(f"SIGNOFF_TRK = {value!r}: 0 (hold) or 1 (track)")
    trk = int(float(value))
    if sum(1 for line in lines if line.strip() == PHASE_LINE) != 1:
        raise HoldOpError(f"expected one '{PHASE_LINE}' line")
    return [f".param trk = {trk}" if line.strip() == PHASE_LINE else line for line in lines]


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def main(argv):
    try:
        if len(argv) != 1:
            raise HoldOpError("usage: holdop.py DECK")
        with open(os.path.join(ROOT, argv[0])) as fh:
            lines = fh.read().splitlines()
        rundir = mb.env("SIGNOFF_DIR")
        deck = "\n".join([lines[0], f".include {mb.env('SIGNOFF_HEADER')}",
                          f".include {mb.env('SIGNOFF_NETLIST')}"] + phase(lines[1:])) + "\n"
        # the deck names the core's inner nets as in the schematic (xcore.xs4p.top); in the
        # extracted core they are flat (xcore.xs4p_top), as signoff spells them for its own decks
        with open(mb.env("SIGNOFF_NETLIST")) as fh:
            core = mb.subckt(mb.joined_lines(fh.read()), "abish_core")
        deck = mb.flatten_core_refs(deck, mb.net_names(core))
        name = os.path.splitext(os.path.basename(argv[0]))[0]
        text, step = run(deck, rundir, name)
        print(f"# operating point: step {step} (benches/holdop.py)")
        for line in text.splitlines():
            if line.startswith("# "):
                print(line)
            elif FIGURE.match(line):
                print(line.strip())
        return 0
    except (HoldOpError, mb.BenchError, OSError) as e:
        print(f"holdop: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
