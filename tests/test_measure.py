"""Tests of the product measurements on inputs with known answers (tests/cases/make_cases.py)."""
import math
import os
import shutil

import numpy as np
import pytest

from abish import WaveformError
from abish import fft, offset, settle, stress
from abish.waveform import read_raw, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
T0, T = 5e-6, 200e-9


def case(name):
    return os.path.join(CASES, name)


# --- fft -------------------------------------------------------------------

def tone_samples():
    t, (v,) = read_wrdata(case("tone_sfdr60.dat"), nvec=1)
    return fft.held_samples(t, v, T0 + 0.9 * T, T, 64)


def test_sfdr_of_known_tone():
    # third harmonic at -60 dBc is the worst spur: 60.000 dB; a factor of 2 in
    # amplitude would read 54 or 66 dB, a power/amplitude slip 30 or 120 dB
    assert fft.sfdr_db(tone_samples(), 31) == pytest.approx(60.0, abs=0.01)


def test_sndr_of_known_tone():
    want = -10 * math.log10(1e-6 + 1e-7)
    assert fft.sndr_db(tone_samples(), 31) == pytest.approx(want, abs=0.01)


def test_worst_spur_is_the_aliased_third():
    assert fft.worst_spur_bin(tone_samples(), 31) == 93 - 64


def test_wrong_bin_is_caught():
    # the same record read as 29 cycles puts the tone among the spurs
    assert fft.sfdr_db(tone_samples(), 29) < 0


def test_incoherent_record_is_refused():
    # 30 cycles fit below Nyquist, so only the coherence check can refuse them
    with pytest.raises(WaveformError, match="common factor"):
        fft.sfdr_db(np.sin(np.arange(64)), 30)


@pytest.mark.parametrize("cycles", [0, 32, 33])
def test_tone_at_or_above_nyquist_is_refused(cycles):
    with pytest.raises(WaveformError, match="below Nyquist"):
        fft.sfdr_db(np.sin(np.arange(64)), cycles)


def nyquist_samples():
    t, (v,) = read_wrdata(case("tone_nyquist.dat"), nvec=1)
    return fft.held_samples(t, v, T0 + 0.9 * T, T, 64)


def test_sfdr_with_a_spur_at_nyquist():
    # the spur in bin 32 is weighted once: 60.000 dB; twice would read 57.0, none 70.0
    assert fft.sfdr_db(nyquist_samples(), 31) == pytest.approx(60.0, abs=0.01)
    assert fft.worst_spur_bin(nyquist_samples(), 31) == 32


def test_sndr_with_a_spur_at_nyquist():
    want = -10 * math.log10(1e-6 + 1e-7)
    assert fft.sndr_db(nyquist_samples(), 31) == pytest.approx(want, abs=0.01)


def test_fft_cli_prints_figures(capsys):
    assert fft.main([case("tone_sfdr60.dat"), "--t0", str(T0 + 0.9 * T), "--period", str(T),
                     "--n", "64", "--cycles", "31"]) == 0
    out = capsys.readouterr().out
    assert "sfdr_db = 60.00" in out


# --- settle ----------------------------------------------------------------

PAIR_UP = (0.39e-6, 0.99e-6)      # end of normal hold B, end of long hold D
PAIR_DOWN = (0.59e-6, 1.39e-6)    # end of normal hold C, end of long hold E


def test_settle_known_error():
    t, (v,) = read_wrdata(case("step_settle.dat"), nvec=1)
    err, k = settle.settle_error(t, v, [PAIR_UP, PAIR_DOWN])
    assert err == pytest.approx(0.30e-3, abs=1e-7)
    assert k == 0


def test_settle_worst_in_both_orders():
    t, (v,) = read_wrdata(case("step_settle.dat"), nvec=1)
    err_a, _ = settle.settle_error(t, v, [PAIR_UP, PAIR_DOWN])
    err_b, k = settle.settle_error(t, v, [PAIR_DOWN, PAIR_UP])
    assert err_a == err_b == pytest.approx(0.30e-3, abs=1e-7)
    assert k == 1


def test_settle_cli(capsys):
    assert settle.main([case("step_settle.dat"), "--pair", *map(str, PAIR_DOWN),
                        "--pair", *map(str, PAIR_UP)]) == 0
    assert "settle_err_mv = 0.3000" in capsys.readouterr().out


# --- offset ----------------------------------------------------------------

@pytest.mark.parametrize("name, want", [("offset_2mv.dat", "offset_mv = 2.0000"),
                                        ("offset_m2mv.dat", "offset_mv = -2.0000")])
def test_offset_known_value_and_sign(name, want, capsys):
    assert offset.main([case(name), "--t0", str(T0 + 0.5 * T), "--period", str(T),
                        "--n", "8"]) == 0
    assert want in capsys.readouterr().out.splitlines()


# --- stress ----------------------------------------------------------------

@pytest.mark.parametrize("raw", ["stress.raw", "stress_bin.raw"])
def test_stress_names_worst_device(raw):
    rows = stress.stress(stress.read_devices(case("stress.log")), read_raw(case(raw)))
    vmax, name, pair, t = rows[0]
    assert vmax == pytest.approx(1.25, abs=1e-9)
    assert (name, pair) == ("x1.xm2", "vgd")
    assert t > 4e-9
    assert len(rows) == 3


def test_stress_worst_in_both_orders():
    data = read_raw(case("stress.raw"))
    devs = stress.read_devices(case("stress.log"))
    assert stress.stress(devs, data)[0][1] == stress.stress(devs[::-1], data)[0][1] == "x1.xm2"


def test_stress_cli(capsys):
    assert stress.main([case("stress.raw"), case("stress.log")]) == 0
    out = capsys.readouterr().out
    assert "vmax_v = 1.2500" in out and "vgd of x1.xm2" in out


def test_stress_cli_under_judges_only_that_block(capsys):
    # x1.xm2 is the worst of the three; judging only x1.xm3 must not name it
    assert stress.main([case("stress.raw"), case("stress.log"), "--under", "x1.xm3"]) == 0
    out = capsys.readouterr().out
    assert "of x1.xm3" in out and "x1.xm2" not in out and "# 1 MOS devices judged" in out


def test_stress_cli_under_nothing_fails(capsys):
    assert stress.main([case("stress.raw"), case("stress.log"), "--under", "xdut.xcore."]) == 2
    assert "no MOS device under xdut.xcore." in capsys.readouterr().err


def test_stress_listing_without_devices_fails(tmp_path):
    p = tmp_path / "empty.log"
    p.write_text("Circuit: nothing\n")
    with pytest.raises(WaveformError):
        stress.read_devices(str(p))


def test_stress_unknown_node_fails(tmp_path):
    p = tmp_path / "odd.log"
    p.write_text("     1 : odd nodes\n"
                 "   101 : n.x9.xm9.nsg13_lv_nmos nowhere g2 s2 0 x9.xm9:sg13g2_lv_nmos_psp w=1e-6\n")
    with pytest.raises(WaveformError, match="node nowhere"):
        stress.stress(stress.read_devices(str(p)), read_raw(case("stress.raw")))


def test_stress_reads_every_kit_mos_model():
    # tests/cases/make_cases.py KINDS: lv/hv, nmos/pmos, _psp and _psp_rf, nmoscl; names as a
    # schematic (xm1) or an extraction (x0, xm$3, xa/b) gives them
    devs = stress.read_devices(case("stress_kinds.log"))
    assert devs == [
        ("x1.xm1", ("a", "vdd", "0")), ("x1.xm2", ("d2", "g2", "s2")),
        ("x1.xm3", ("a", "0", "vdd")), ("x1.x0", ("a", "0", "vdd")),
        ("xdut.xm$3", ("a", "vdd", "0")), ("xdut.x12", ("d2", "g2", "s2")),
        ("xa/b", ("a", "0", "vdd")), ("xdut.xcore.xs4n.xmd1n", ("a", "0", "vdd")),
        ("x1.xesd", ("vdd", "0", "0")), ("x1.xesd2", ("vdd", "0", "0"))]
    rows = stress.stress(devs, read_raw(case("stress.raw")))
    assert rows[0][0] == pytest.approx(1.25, abs=1e-9)
    assert {r[1] for r in rows[:2]} == {"x1.xm2", "xdut.x12"}


UNREAD_MOS = [
    # the card cut short
    "   102 : n.x1.xm4.nsg13_lv_nmos d2 g2",
    # a MOS model the parser does not know, declared as PSP in the listing
    "   101 : .model x1.xm4:sg13g2_lv_nmos_psp_hot psp103va type=+1\n"
    "   102 : n.x1.xm4.nsg13_lv_nmos d2 g2 s2 0 x1.xm4:sg13g2_lv_nmos_psp_hot w=1e-6",
    # a fifth terminal before the model
    "   102 : n.x1.xm4.nsg13_lv_nmos d2 g2 s2 0 t x1.xm4:sg13g2_lv_nmos_psp_rf w=1e-6",
    # a built-in MOSFET
    "   102 : m.x1.m4 d2 g2 s2 0 nch w=1e-6 l=1e-6",
    # a listing that was not expanded: the kit subcircuit is still an X card
    "   102 : xm4 d2 g2 s2 0 sg13_lv_nmos w=1e-6 l=1.3e-7",
]


@pytest.mark.parametrize("card", UNREAD_MOS)
def test_stress_unread_mos_card_fails(card, tmp_path, capsys):
    good = open(case("stress.log")).read()
    p = tmp_path / "listing.log"
    p.write_text(good + card + "\n")
    with pytest.raises(WaveformError, match="does not read as"):
        stress.read_devices(str(p))
    assert stress.main([case("stress.raw"), str(p)]) == 2
    out, err = capsys.readouterr()
    assert "vmax_v" not in out and len(err.strip().splitlines()) == 1


def test_stress_non_mos_cards_are_not_mistaken(tmp_path):
    # a title and a resistor path that say nmos, an OSDI resistor, a varactor
    p = tmp_path / "listing.log"
    p.write_text("     1 : nmos switch test\n" + open(case("stress.log")).read() +
                 "   300 : n.xnmos_sw.xr1.nrppd a vdd 0 xnmos_sw.xr1:res_rppd w=1e-6 l=1e-6\n"
                 "   301 : n.x1.xc1.nvar a vdd 0 0 x1.xc1:sg13_hv_svaricap w=1e-6\n")
    assert len(stress.read_devices(str(p))) == 3


# --- broken inputs must fail -------------------------------------------------

@pytest.mark.parametrize("name, why", [("truncated.dat", "no newline"),
                                       ("garbled.dat", "not a number"),
                                       ("no_such_file.dat", "no such file")])
def test_bad_wrdata_fails(name, why):
    with pytest.raises(WaveformError, match=why):
        read_wrdata(case(name), nvec=1)


def _last_line_start(blob):
    return blob.rstrip(b"\n").rfind(b"\n") + 1


def _last_point_start(blob):
    # an ASCII raw point starts with a line "index<TAB>time" without leading tab
    return blob.rfind(b"\n ") + 1


WRDATA = open(case("tone_sfdr60.dat"), "rb").read()
WRDATA_ROW = len(WRDATA) - _last_line_start(WRDATA)
RAW = open(case("stress.raw"), "rb").read()
RAW_POINT = len(RAW) - _last_point_start(RAW)


@pytest.mark.parametrize("cut", range(1, WRDATA_ROW))
def test_wrdata_cut_in_last_row_fails(cut, tmp_path):
    p = tmp_path / "cut.dat"
    p.write_bytes(WRDATA[:-cut])
    with pytest.raises(WaveformError):
        read_wrdata(str(p), nvec=1)


def test_wrdata_cut_cases_are_right(tmp_path):
    # the uncut file reads; the cut of the whole last row is a complete, shorter table
    t, _ = read_wrdata(case("tone_sfdr60.dat"), nvec=1)
    p = tmp_path / "less.dat"
    p.write_bytes(WRDATA[:-WRDATA_ROW])
    assert len(read_wrdata(str(p), nvec=1)[0]) == len(t) - 1
    # the cut named by the review: 2 bytes short, 3.0 V would be read for 0.3 V
    assert WRDATA[-2:] == b"1\n"


@pytest.mark.parametrize("cut", range(1, RAW_POINT + 1))
def test_ascii_raw_cut_in_last_point_fails(cut, tmp_path):
    p = tmp_path / "cut.raw"
    p.write_bytes(RAW[:-cut])
    with pytest.raises(WaveformError):
        read_raw(str(p))


def test_ascii_raw_cut_cases_are_right(tmp_path):
    assert len(read_raw(case("stress.raw"))["time"]) == 11
    assert RAW[-RAW_POINT:].startswith(b" 10\t") and RAW_POINT > 7 * 20
    # ngspice ends an ASCII raw file with an empty line: that file is whole
    p = tmp_path / "ngspice.raw"
    p.write_bytes(RAW + b"\n")
    assert len(read_raw(str(p))["time"]) == 11


@pytest.mark.parametrize("line, bad", [("No. Points: 11", "No. Points: x"),
                                       ("No. Variables: 7", "No. Variables: 7x")])
def test_garbled_raw_count_fails(line, bad, tmp_path, capsys):
    p = tmp_path / "garbled.raw"
    p.write_bytes(RAW.replace(line.encode(), bad.encode()))
    with pytest.raises(WaveformError, match="garbled count"):
        read_raw(str(p))
    assert stress.main([str(p), case("stress.log")]) == 2
    out, err = capsys.readouterr()
    assert "vmax_v" not in out and len(err.strip().splitlines()) == 1


def _spoil(blob, at):
    return blob[:at] + b"\xff" + blob[at + 1:]


@pytest.mark.parametrize("where", ["values", "variables", "title"])
def test_non_utf8_raw_fails(where, tmp_path, capsys):
    at = {"values": len(RAW) - 5, "variables": RAW.index(b"v(g2)") + 2, "title": 8}[where]
    p = tmp_path / "bytes.raw"
    p.write_bytes(_spoil(RAW, at))
    with pytest.raises(WaveformError):
        read_raw(str(p))
    assert stress.main([str(p), case("stress.log")]) == 2
    out, err = capsys.readouterr()
    assert "vmax_v" not in out and len(err.strip().splitlines()) == 1


def test_non_utf8_wrdata_fails(tmp_path, capsys):
    p = tmp_path / "bytes.dat"
    p.write_bytes(_spoil(open(case("offset_2mv.dat"), "rb").read(), 100))
    with pytest.raises(WaveformError, match="not UTF-8"):
        read_wrdata(str(p), nvec=1)
    assert offset.main([str(p), "--t0", str(T0 + 0.5 * T), "--period", str(T), "--n", "8"]) == 2
    out, err = capsys.readouterr()
    assert "offset_mv" not in out and len(err.strip().splitlines()) == 1


def test_non_utf8_listing_fails(tmp_path, capsys):
    p = tmp_path / "bytes.log"
    p.write_bytes(_spoil(open(case("stress.log"), "rb").read(), 200))
    with pytest.raises(WaveformError, match="not UTF-8"):
        stress.read_devices(str(p))
    assert stress.main([case("stress.raw"), str(p)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_empty_wrdata_fails(tmp_path):
    p = tmp_path / "empty.dat"
    p.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(str(p))


def test_wrong_vector_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(case("tone_sfdr60.dat"), nvec=2)


def test_truncated_binary_raw_fails():
    with pytest.raises(WaveformError):
        read_raw(case("truncated.raw"))


def test_truncated_ascii_raw_fails(tmp_path):
    text = open(case("stress.raw")).read()
    p = tmp_path / "cut.raw"
    p.write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError):
        read_raw(str(p))


def test_sample_outside_record_fails():
    t, (v,) = read_wrdata(case("tone_sfdr60.dat"), nvec=1)
    with pytest.raises(WaveformError):
        fft.held_samples(t, v, T0 + 10 * T, T, 64)


# truncated.dat holds 0.1, 0.2, 0.3 V from 5.00 to 5.59 us; every time asked for lies inside it.
# Read as it was before the newline check, its last row gave 3.0 V: offset 1600 mV, settling 2800 mV.
CLI_INSIDE = [
    (fft, ["--t0", "5.09e-6", "--period", "5e-8", "--n", "8", "--cycles", "3"], "sfdr_db ="),
    (offset, ["--t0", "5.39e-6", "--period", "2e-7", "--n", "2"], "offset_mv = 250.0000"),
    (settle, ["--pair", "5.39e-6", "5.59e-6"], "settle_err_mv = 100.0000"),
]


@pytest.mark.parametrize("module, args, want", CLI_INSIDE)
def test_cli_fails_on_truncated_file(module, args, want, capsys):
    assert module.main([case("truncated.dat"), *args]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "no newline" in err and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("module, args, want", CLI_INSIDE)
def test_cli_reads_the_same_file_whole(module, args, want, tmp_path, capsys):
    # the same table with its 2 lost bytes put back: the same command prints its figure
    p = tmp_path / "whole.dat"
    p.write_bytes(open(case("truncated.dat"), "rb").read() + b"1\n")
    assert module.main([str(p), *args]) == 0
    assert want in capsys.readouterr().out
