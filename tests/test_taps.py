"""Tests of pga/taps.py without ngspice: lengths, the string's sums, the fit and the update, the file."""

import numpy as np
import pytest

from pga.taps import (
    LMIN_UM, TAPS, ResistorFit, TapError, fit_stage, half_length_um, read_halves,
    rd_from_segments, remaining_db, segments_from_rd, stage_targets, updated_rd, write_halves)

FIT = ResistorFit(r0=35.0, r_per_um=129.0)


def string_text(halves, width="2u"):
    lines = ["* string", ".subckt degen_string3 sp sn s1 vss"]
    for side in "pn":
        for k in range(TAPS - 1, -1, -1):
            name = f"seg{k}" if k else "inner"
            for half in "ab":
                lines.append(f"xr{name}{side}{half} x y vss rppd w={width} l={halves[k]:.3f}u b=0")
    lines += ["xsw1 t1p s1 t1n vss sg13_hv_nmos w=10u l=0.45u ng=1", ".ends degen_string3"]
    return "\n".join(lines) + "\n"


def test_length_from_resistance():
    assert half_length_um(35.0 + 129.0 * 2.0, FIT) == pytest.approx(2.0)
    # rounded to the 5 nm grid
    assert half_length_um(35.0 + 129.0 * 1.2341, FIT) == pytest.approx(1.235)


def test_length_under_the_minimum_is_refused():
    with pytest.raises(TapError, match="under the rppd"):
        half_length_um(35.0 + 129.0 * 0.45, FIT)
    assert half_length_um(35.0 + 129.0 * LMIN_UM, FIT) == pytest.approx(LMIN_UM)
    with pytest.raises(TapError):
        half_length_um(10.0, FIT)


def test_segments_and_rd_are_inverse():
    seg = np.linspace(1000.0, 200.0, TAPS)
    rd = rd_from_segments(seg)
    # tap 15 holds segment 15 on each side, tap 0 the whole string
    assert rd[15] == pytest.approx(2 * seg[15])
    assert rd[0] == pytest.approx(2 * seg.sum())
    assert rd[1] == pytest.approx(2 * seg[1:].sum())
    assert segments_from_rd(rd) == pytest.approx(seg)


def test_rd_must_fall_with_the_tap():
    rd = rd_from_segments(np.full(TAPS, 300.0))
    with pytest.raises(TapError):
        segments_from_rd(rd[::-1])
    with pytest.raises(TapError):
        segments_from_rd(rd[:-1])


def test_fit_and_update_meet_the_targets_of_an_exact_stage():
    a, c = 12000.0, 210.0
    rd = np.geomspace(25000.0, 3500.0, TAPS)
    gain = a / (rd / 2 + c)
    assert fit_stage(rd, gain) == pytest.approx((a, c))
    target = gain * 10 ** (np.linspace(-0.3, 0.2, TAPS) / 20)
    rd_new = updated_rd(rd, gain, target)
    assert a / (rd_new / 2 + c) == pytest.approx(target)


def test_fit_refuses_a_gain_that_rises_with_rd():
    rd = np.geomspace(25000.0, 3500.0, TAPS)
    with pytest.raises(TapError):
        fit_stage(rd, rd / 1000)
    with pytest.raises(TapError):
        fit_stage(rd, -np.ones(TAPS))


def test_targets_move_each_tap_by_its_code_error():
    gain3 = np.ones(TAPS)
    chain = np.arange(30, 46) + 0.5
    chain[3] = 33 - 1.0
    t = stage_targets(gain3, chain)
    assert 20 * np.log10(t[0]) == pytest.approx(-0.5)
    assert 20 * np.log10(t[3]) == pytest.approx(1.0)


def test_stage_only_targets_step_one_db_from_code_30():
    gain3 = 10 ** (np.array([0.0, 1.2, 2.0, 3.3] + [float(k) for k in range(4, TAPS)]) / 20)
    chain = np.arange(30, 46) + 0.0
    chain[0] = 30.2
    chain[5] = 34.0
    t = stage_targets(gain3, chain, stage_only=True)
    # tap 0 moves by code 30's error alone, every tap k dB above it whatever the other codes read
    assert 20 * np.log10(t) == pytest.approx(np.arange(TAPS) - 0.2)
    err = remaining_db(gain3, chain, stage_only=True)
    assert err[0] == pytest.approx(0.2)
    assert err[1] == pytest.approx(0.2)
    assert err[3] == pytest.approx(0.3)
    assert err[5] == pytest.approx(0.0)
    assert remaining_db(gain3, chain)[5] == pytest.approx(-1.0)


def test_string_file_round_trip(tmp_path):
    halves = np.round(np.linspace(5.0, 0.6, TAPS), 3)
    path = tmp_path / "degen_string3.spice"
    path.write_text(string_text(halves))
    read, width = read_halves(path)
    assert width == pytest.approx(2.0)
    assert read == pytest.approx(halves)
    new = halves + 0.1
    write_halves(new, FIT, path)
    assert read_halves(path)[0] == pytest.approx(new)
    text = path.read_text()
    assert "xsw1 t1p s1 t1n" in text
    assert f"$ {2 * (35.0 + 129.0 * new[15]):.1f} ohm" in text


def test_string_file_with_a_missing_or_unequal_half_fails(tmp_path):
    halves = np.round(np.linspace(5.0, 0.6, TAPS), 3)
    path = tmp_path / "degen_string3.spice"
    text = string_text(halves)
    path.write_text("\n".join(line for line in text.splitlines() if "xrseg7nb" not in line))
    with pytest.raises(TapError, match="halves"):
        read_halves(path)
    path.write_text(text.replace(f"xrseg7nb x y vss rppd w=2u l={halves[7]:.3f}u",
                                 f"xrseg7nb x y vss rppd w=2u l={halves[7] + 0.2:.3f}u"))
    with pytest.raises(TapError, match="differ"):
        read_halves(path)
    with pytest.raises(OSError):
        read_halves(tmp_path / "missing.spice")
