"""The dcoc_hp post step: the offset loop's high-pass corner through the stand-in for the chain."""

import numpy as np
import pytest

from pga import measure as m
from pga import post

NAMES = ("v(sigp)", "v(sign)", "v(senp)", "v(senn)")


def highpass(f, fc, gain=4.8, sign=1):
    """A first-order high-pass of corner fc; sign -1 is the same loop closed with the wrong sign."""
    s = 1j * f / fc
    return gain * s / (1 + s) if sign > 0 else gain * s / (s - 1)


def write_ac_raw(path, f, h):
    """An ascii complex raw file of one .ac plot: the source +-0.5 and the sense pins +-h/2."""
    cols = [f.astype(complex), 0.5 + 0 * f, -0.5 + 0 * f, 0.99 + h / 2, 0.99 - h / 2]
    lines = ["Title: dcoc_hp", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(cols)}", f"No. Points: {len(f)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(NAMES)]
    lines.append("Values:")
    for p in range(len(f)):
        vals = [f"{c[p].real:.12e},{c[p].imag:.12e}" for c in cols]
        lines.append(f" {p}\t{vals[0]}")
        lines += [f"\t{v}" for v in vals[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.dcoc_hp()
    return capsys.readouterr().out


def exact_corner(fc, fref=1e6):
    """Where |h| of highpass(fc) is 3.0103 dB under |h(fref)|."""
    x2 = (fref / fc) ** 2
    q = x2 / (2 * (1 + x2))
    return fc * np.sqrt(q / (1 - q))


def test_dcoc_hp_known_corner(tmp_path, monkeypatch, capsys):
    f = np.logspace(2, 8, 241)
    write_ac_raw(tmp_path / "dcoc_hp.raw", f, highpass(f, 150e3))
    out = run_post(tmp_path, monkeypatch, capsys)
    value = float(out.split("hp_khz = ")[1])
    assert value == pytest.approx(exact_corner(150e3) / 1e3, rel=2e-3)


def test_dcoc_hp_wrong_signed_loop_fails(tmp_path, monkeypatch, capsys):
    f = np.logspace(2, 8, 241)
    write_ac_raw(tmp_path / "dcoc_hp.raw", f, highpass(f, 150e3, sign=-1))
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_dcoc_hp_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "dcoc_hp"]) == 1


def test_dcoc_hp_garbled_raw_fails(tmp_path, monkeypatch, capsys):
    f = np.logspace(2, 8, 41)
    write_ac_raw(tmp_path / "dcoc_hp.raw", f, highpass(f, 150e3))
    path = tmp_path / "dcoc_hp.raw"
    path.write_text(path.read_text().replace("No. Points: 41", "No. Points: 4l"))
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_dcoc_hp_missing_sense_vector_fails(tmp_path, monkeypatch, capsys):
    f = np.logspace(2, 8, 41)
    write_ac_raw(tmp_path / "dcoc_hp.raw", f, highpass(f, 150e3))
    path = tmp_path / "dcoc_hp.raw"
    path.write_text(path.read_text().replace("v(senn)", "v(other)"))
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)
