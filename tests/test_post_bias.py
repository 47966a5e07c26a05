"""The bias_out post step: block currents against ibias from an operating-point raw file."""

import pytest

from pga import measure as m
from pga import post


def write_op_raw(path, currents):
    """An ascii raw file of one operating point with the given i(NAME) = value pairs."""
    names = list(currents)
    lines = ["Title: bias_out", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tcurrent" for k, name in enumerate(names)]
    lines += ["Values:", f" 0\t{currents[names[0]]:.9e}"]
    lines += [f"\t{currents[name]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_post(tmp_path, monkeypatch, capsys, currents):
    write_op_raw(tmp_path / "bias_out.raw", currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.bias_out()
    return capsys.readouterr().out


def test_copy_errors_known_values():
    dev, err = post.copy_errors_pct({"a": 20.2e-6, "b": 19.6e-6, "c": -20e-6})
    assert dev["a"] == pytest.approx(1.0)
    assert dev["b"] == pytest.approx(-2.0)
    assert dev["c"] == pytest.approx(0.0)
    assert err == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(21e-6, 18.8e-6), (18.8e-6, 21e-6)])
def test_copy_errors_picks_the_largest_magnitude_in_both_orders(order):
    _, err = post.copy_errors_pct({"x": order[0], "y": order[1]})
    assert err == pytest.approx(6.0)


@pytest.mark.parametrize("currents", [{}, {"a": float("nan")}, {"a": "twenty"}])
def test_copy_errors_refuses_empty_or_garbled(currents):
    with pytest.raises(m.MeasureError):
        post.copy_errors_pct(currents)


def test_bias_out_reads_each_output(tmp_path, monkeypatch, capsys):
    currents = {f"i(vm_{n})": -20e-6 for n in post.BIAS_OUTPUTS}
    currents["i(vm_dcoc)"] = -20.5e-6  # ammeter current flows out of the block's node
    out = run_post(tmp_path, monkeypatch, capsys, currents)
    assert "err_pct = 2.5\n" in out
    assert "ib_dcoc:  20.500 uA,  +2.50 %" in out


def test_bias_out_missing_output_fails(tmp_path, monkeypatch, capsys):
    currents = {f"i(vm_{n})": -20e-6 for n in post.BIAS_OUTPUTS if n != "buf"}
    with pytest.raises(m.MeasureError):
        run_post(tmp_path, monkeypatch, capsys, currents)


def test_bias_out_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(m.MeasureError):
        post.bias_out()


def test_bias_out_from_the_command_line_fails_without_its_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "bias_out"]) == 1
