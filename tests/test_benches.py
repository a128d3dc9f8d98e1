"""benches/loop.sp repeats the channel's wiring of cells/abish_th.sp (it breaks the loop at the
OTA outputs, which a subcircuit instance can not do). These cases hold the two files in step:
the same instances and wire loads, with the ground node 0 for vss, differing only at the
injection points (the OTA's outputs ota_op/ota_on, which the Tian sources join to voutp/voutn).
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def element_lines(path, only_subckt=None):
    """{name: nodes and model} for each X and C element (outside .control; inside a subckt if named)."""
    out = {}
    inside = only_subckt is None
    with open(os.path.join(ROOT, path)) as fh:
        for raw in fh:
            line = raw.split(";")[0].strip()
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt" and only_subckt and words[1] == only_subckt:
                inside = True
                continue
            if key == ".ends" and only_subckt:
                inside = False
            if key == ".control":
                break
            if inside and key[0] in "xc" and not key.startswith("xcl"):
                out[key] = " ".join(w if w != "vss" else "0" for w in words[1:])
    return out


def test_loop_deck_wires_the_channel_as_abish_th():
    th = element_lines("cells/abish_th.sp", "abish_th")
    loop = element_lines("benches/loop.sp")
    # the one intended difference: the OTA drives ota_op/ota_on, the injection points
    assert loop.pop("xota") == th.pop("xota").replace("voutp voutn", "ota_op ota_on", 1)
    assert loop == th


def test_loop_deck_check_sees_a_wiring_slip(tmp_path):
    # a slip in the channel top (two phases swapped on the CMFB) must show as a difference
    th = element_lines("cells/abish_th.sp", "abish_th")
    th["xcmfb"] = th["xcmfb"].replace("p1 p1b p2 p2b", "p2 p2b p1 p1b")
    loop = element_lines("benches/loop.sp")
    loop.pop("xota")
    th.pop("xota")
    assert loop != th


def subckt_nodes(path, name):
    """Every node named on an element line inside subcircuit `name`."""
    nodes, inside = set(), False
    with open(os.path.join(ROOT, path)) as fh:
        for raw in fh:
            words = raw.split("*")[0].split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt" and words[1] == name:
                inside = True
                nodes.update(words[2:])
            elif key == ".ends":
                inside = False
            elif inside and key[0] in "xmrc":
                nodes.update(w for w in words[1:] if "=" not in w)
    return nodes


def nodeset_names(path):
    """The node names of a deck's .nodeset lines (v(NAME)=...)."""
    named = []
    with open(os.path.join(ROOT, path)) as fh:
        for line in fh:
            if line.lower().startswith(".nodeset"):
                named += [w.split(")")[0] for w in line.split("v(")[1:]]
    return named


def test_loop_deck_nodesets_name_nodes_of_the_clock_generator():
    # a nodeset on a node that no longer exists is dropped by ngspice without a word; the deck
    # sets the six phase pins and may name inner nodes of the clock generator, which must exist
    named = nodeset_names("benches/loop.sp")
    assert {"p1", "p1b", "p1d", "p1db", "p2", "p2b"} <= set(named)
    clk = subckt_nodes("cells/abish_clkgen.sp", "abish_clkgen")
    missing = [n[len("xclk."):] for n in named if n.startswith("xclk.") and n[len("xclk."):] not in clk]
    assert not missing, missing


def test_loop_deck_defaults_to_hold_and_holds_clk_by_its_phase():
    # the locked rows stability and cm_stability read the deck's default run: hold, clk high
    with open(os.path.join(ROOT, "benches", "loop.sp")) as fh:
        lines = [l.strip() for l in fh]
    assert lines.count(".param trk = 0") == 1
    assert "Vck clk 0 {vdd*(1-trk)}" in lines


def load_inner_loops():
    import importlib.util
    spec = importlib.util.spec_from_file_location("inner_loops", os.path.join(ROOT, "benches", "inner_loops.py"))
    il = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(il)
    return il


def test_inner_loops_phase_switch(monkeypatch):
    il = load_inner_loops()
    monkeypatch.delenv("SIGNOFF_TRK", raising=False)
    assert il.track_phase([]) is False
    assert il.track_phase(["--track"]) is True
    monkeypatch.setenv("SIGNOFF_TRK", "1.0")
    assert il.track_phase([]) is True
    monkeypatch.setenv("SIGNOFF_TRK", "0")
    assert il.track_phase([]) is False
    monkeypatch.setenv("SIGNOFF_TRK", "0.5")
    try:
        il.track_phase([])
        assert False, "a phase between hold and track was taken"
    except il.BenchError:
        pass


def test_inner_loops_deck_in_track_holds_clk_low(monkeypatch):
    # the deck built in track sets trk = 1 once, so clk = vdd*(1 - trk) = 0; in hold trk = 0
    il = load_inner_loops()
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(ROOT, "cells", "abish_ota.sp"))
    for track, trk in ((True, 1.0), (False, 0.0)):
        lines = [l.strip() for l in il.build_deck(track).splitlines()]
        params = [l for l in lines if l.replace(" ", "").startswith(".paramtrk=")]
        assert params == [f".param trk = {int(trk)}"]
        assert "Vck clk 0 {vdd*(1-trk)}" in lines
        assert lines[0].endswith("track (clk held low)" if track else "hold (clk held high)")


def test_inner_loop_margin_is_taken_in_its_principal_range():
    il = load_inner_loops()
    # 462.5 deg: the continuous phase started a turn up (seen at tt after the OTA's noise change)
    assert il.principal_margin(462.53) == 102.53 or abs(il.principal_margin(462.53) - 102.53) < 1e-9
    assert il.principal_margin(116.7) == 116.7
    assert il.principal_margin(-10.0) == -10.0
    assert abs(il.principal_margin(-350.0) - 10.0) < 1e-9
