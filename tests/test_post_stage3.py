"""The stage3_steps post step: one stage's steps from 16 appended .ac plots."""

import pytest

from pga import measure as m
from pga import post


def write_ac_raw(path, gains_db):
    """An ascii raw file of one 1 MHz .ac plot per gain, inputs at +-0.5 and outputs at +-g/2."""
    names = ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    text = []
    for g_db in gains_db:
        g = 10 ** (g_db / 20)
        values = [1e6, 0.5, -0.5, g / 2, -g / 2]
        text += ["Title: stage3_steps", "Date: none", "Plotname: AC Analysis", "Flags: complex",
                 f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
        text += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
        text += ["Values:", f" 0\t{values[0]:.9e},0.0"]
        text += [f"\t{v:.9e},0.0" for v in values[1:]]
    path.write_text("\n".join(text) + "\n")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.stage3_steps()
    return capsys.readouterr().out


def test_stage3_steps_known_answer(tmp_path, monkeypatch, capsys):
    gains = [-2.0 + k for k in range(16)]
    gains[9] += 0.25  # steps 8->9 of 1.25 dB and 9->10 of 0.75 dB
    write_ac_raw(tmp_path / "stage3_steps.raw", gains)
    out = run_post(tmp_path, monkeypatch, capsys)
    assert "step_err_db = 0.25\n" in out
    assert "tap  9:   7.250 dB at 1 MHz" in out


def test_stage3_steps_missing_raw_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_stage3_steps_short_raw_fails(tmp_path, monkeypatch, capsys):
    write_ac_raw(tmp_path / "stage3_steps.raw", [float(k) for k in range(15)])
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_stage3_steps_garbled_raw_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "stage3_steps.raw").write_text("Title: stage3_steps\nValues:\n 0\tnot a number\n")
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)
