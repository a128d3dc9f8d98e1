"""benches/holdop.py: the held channel's operating point in up to three steps. Its pieces on small
texts, and its order of steps with ngspice replaced by a stand-in that fails as told."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load():
    spec = importlib.util.spec_from_file_location("holdop", os.path.join(ROOT, "benches", "holdop.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


DECK = """title
.param trk = 0
Vdd vdd 0 {vdd}
Vck clk 0 {vdd*(1-trk)}
Vip ota_op voutp DC 0 AC {main*sv} PULSE(0 0.25 20n 0.1n 0.1n 1 2)
Bdxp xpd 0 V = v(xcore.ap) + 0.1
Rdxp xp xpd 100Meg
.subckt inner a b
Vx a b 0
.ends
.nodeset v(p1)=0
.control
optran 1 1 1 400n 1m 0
op
echo "op_out_cm_v = 0.6"
.endc
.end
"""


def test_one_optran_line_is_replaced():
    h = load()
    circuit, control = h.split(DECK)
    assert h.with_optran(control, h.OPTRAN_NEWTON).count(h.OPTRAN_NEWTON) == 1
    with pytest.raises(h.HoldOpError):
        h.with_optran(control + "optran 0 0 0 1n 1n 0\n", h.OPTRAN_NEWTON)
    with pytest.raises(h.HoldOpError):
        h.with_optran(control.replace("optran", "* no"), h.OPTRAN_NEWTON)


def test_power_up_ramps_supply_and_clock_and_drops_steps_and_nodesets():
    h = load()
    circuit, _ = h.split(DECK)
    body = h.ramped(h.without_nodesets(circuit))
    assert "Vdd vdd 0 PWL(0 0 1u {vdd})" in body
    assert "Vck clk 0 PWL(0 0 1u {vdd*(1-trk)})" in body
    assert "PULSE" not in body and ".nodeset" not in body
    with pytest.raises(h.HoldOpError):
        h.ramped(circuit.replace("Vck clk 0 {vdd*(1-trk)}", ""))


def test_no_nodeset_on_nodes_that_top_level_sources_drive():
    h = load()
    circuit, _ = h.split(DECK)
    nodes = h.driven_nodes(circuit)
    assert {"vdd", "clk", "ota_op", "voutp", "xpd"} <= nodes
    assert "a" not in nodes and "xp" not in nodes


def test_clean_refuses_errors_and_the_transient_fallback():
    h = load()
    assert h.clean(0, "op_out_cm_v = 0.6\n")
    assert not h.clean(1, "op_out_cm_v = 0.6\n")
    assert not h.clean(0, "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not h.clean(0, "Error: Transient op failed, timestep too small\n")
    assert not h.clean(0, "doAnalyses: TRAN:  Timestep too small; trouble with node \"clk\"\n")


def stand_in(h, monkeypatch, outcomes):
    """ngspice replaced: each call takes the next (code, text) of OUTCOMES; the decks are kept."""
    decks = []

    def fake(path, log):
        with open(path) as fh:
            decks.append(fh.read())
        code, text = outcomes.pop(0)
        with open(log, "w") as fh:
            fh.write(text)
        return code, text
    monkeypatch.setattr(h, "ngspice", fake)
    return decks


def test_step_one_kept_when_newton_finds_the_point(tmp_path, monkeypatch):
    h = load()
    decks = stand_in(h, monkeypatch, [(0, "op_out_cm_v = 0.6\n"), (0, "op_out_cm_v = 0.6\n")])
    text, step = h.run(DECK, str(tmp_path), "loop")
    assert step.startswith("1") and len(decks) == 2
    # the probe holds the operating point alone; then the whole deck
    assert "echo" not in decks[0] and h.OPTRAN_NEWTON in decks[0]
    assert "echo" in decks[1] and h.OPTRAN_NEWTON in decks[1]


def test_a_failed_probe_skips_the_deck_and_goes_to_the_power_up(tmp_path, monkeypatch):
    h = load()
    decks = stand_in(h, monkeypatch, [(0, "Note: Transient op started\n"), (0, "power-up"),
                                      (0, "ok"), (0, "op_out_cm_v = 0.6\n")])
    monkeypatch.setattr(h, "read_raw", lambda path: {"time": [0, 1], "v(xp)": [0.1, 0.35],
                                                     "v(vdd)": [0, 1.2], "i(vdd)": [0, 0]})
    monkeypatch.setattr(h.os, "remove", lambda path: None)
    text, step = h.run(DECK, str(tmp_path), "loop")
    assert step.startswith("2") and len(decks) == 4
    assert "PWL(0 0 1u {vdd})" in decks[1] and "tran 1u 15u 0 2n uic" in decks[1]
    with open(tmp_path / "loop_nodeset.inc") as fh:
        assert fh.read() == ".nodeset v(xp)=0.35\n"
    assert ".include" in decks[2] and ".nodeset v(p1)" not in decks[2] and "echo" not in decks[2]
    assert ".include" in decks[3] and "echo" in decks[3]


def test_step_three_then_failure(tmp_path, monkeypatch):
    h = load()
    stand_in(h, monkeypatch, [(0, "Note: Transient op started\n"), (1, "Error: power-up stopped\n"),
                              (0, "Note: Transient op started\nNote: Transient op finished successfully\n")])
    text, step = h.run(DECK, str(tmp_path), "loop")
    assert step.startswith("3")
    stand_in(h, monkeypatch, [(0, "Note: Transient op started\n"), (1, "Error: power-up stopped\n"),
                              (0, "Error: Transient op failed, timestep too small\n")])
    with pytest.raises(h.HoldOpError):
        h.run(DECK, str(tmp_path), "loop")
