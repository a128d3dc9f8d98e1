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
    with pytest.raises(WaveformError):
        fft.sfdr_db(np.sin(np.arange(64)), 32)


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

def test_offset_known_value_and_sign(capsys):
    assert offset.main([case("offset_2mv.dat"), "--t0", str(T0 + 0.5 * T), "--period", str(T),
                        "--n", "8"]) == 0
    assert "offset_mv = 2.0000" in capsys.readouterr().out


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


def test_stress_listing_without_devices_fails(tmp_path):
    p = tmp_path / "empty.log"
    p.write_text("Circuit: nothing\n")
    with pytest.raises(WaveformError):
        stress.read_devices(str(p))


def test_stress_unknown_node_fails(tmp_path):
    p = tmp_path / "odd.log"
    p.write_text("   1 : n.x9.xm9.nsg13_lv_nmos nowhere g2 s2 0 x9.xm9:sg13g2_lv_nmos_psp w=1e-6\n")
    with pytest.raises(WaveformError):
        stress.stress(stress.read_devices(str(p)), read_raw(case("stress.raw")))


# --- broken inputs must fail -------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "no_such_file.dat"])
def test_bad_wrdata_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(case(name), nvec=1)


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


@pytest.mark.parametrize("module, args", [
    (fft, ["--t0", "5e-6", "--period", "2e-7", "--n", "64", "--cycles", "31"]),
    (offset, ["--t0", "5e-6", "--period", "2e-7", "--n", "4"]),
    (settle, ["--pair", "1e-7", "2e-7"]),
])
def test_cli_fails_on_truncated_file(module, args, capsys):
    assert module.main([case("truncated.dat"), *args]) != 0
    assert "_db =" not in capsys.readouterr().out
