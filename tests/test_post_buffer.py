"""The buffer_ac post step: the buffer's -3 dB bandwidth from its .ac raw file."""

import numpy as np
import pytest

from pga import measure as m
from pga import post


def write_ac_raw(path, f, vectors):
    """An ascii raw file of one .ac plot: frequency and the given complex vectors."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: buffer_ac", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for i, fi in enumerate(f):
        lines.append(f" {i}\t{fi:.12e},0.0")
        for name in names[1:]:
            v = complex(vectors[name][i])
            lines.append(f"\t{v.real:.12e},{v.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")


def one_pole(f, fp, a0=0.85):
    h = a0 / (1 + 1j * f / fp)
    return {"v(sp)": np.full(f.size, 0.5), "v(sn)": np.full(f.size, -0.5), "v(outp)": h / 2, "v(outn)": -h / 2}


def run_post(tmp_path, monkeypatch, capsys, vectors, f):
    write_ac_raw(tmp_path / "buffer_ac.raw", f, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.buffer_ac()
    return capsys.readouterr().out


def test_buffer_ac_one_pole_known_answer(tmp_path, monkeypatch, capsys):
    f = np.logspace(5, 10, 201)
    out = run_post(tmp_path, monkeypatch, capsys, one_pole(f, 150e6), f)
    bw = float(out.split("bw_mhz = ")[1].split()[0])
    assert bw == pytest.approx(150.0, rel=2e-3)
    assert "gain at 1 MHz -1.412 dB" in out


def test_buffer_ac_missing_vector_fails(tmp_path, monkeypatch, capsys):
    f = np.logspace(5, 10, 201)
    vectors = one_pole(f, 150e6)
    del vectors["v(sn)"]
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys, vectors, f)


def test_buffer_ac_no_fall_within_the_sweep_fails(tmp_path, monkeypatch, capsys):
    f = np.logspace(5, 8, 121)
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys, one_pole(f, 500e6), f)


def test_buffer_ac_garbled_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "buffer_ac.raw").write_text("Title: buffer_ac\nthis is no raw file\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(m.MeasureError):
        post.buffer_ac()


def test_buffer_ac_from_the_command_line_fails_without_its_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "buffer_ac"]) == 1
