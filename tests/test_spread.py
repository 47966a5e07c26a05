"""Tests of pga/spread.py: known spreads, and missing samples, figures and logs that fail."""

import numpy as np
import pytest

from pga.measure import MeasureError
from pga.spread import FIGURES, main, spread


def write_run(bench_dir, name, lines):
    run = bench_dir / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("Note: ngspice chatter\n" + "\n".join(lines) + "\n")


def samples(tmp_path, values, drop=None):
    """A run folder with one sample per entry of values (gain, open, closed)."""
    bench_dir = tmp_path / "spec" / "mismatch"
    for k, (g, vo, vc) in enumerate(values, start=1):
        lines = [f"gain30_db = {g}", f"vos_open_mv = {vo}", f"vos_closed_mv = {vc}"]
        if k == drop:
            lines = lines[:1]
        write_run(bench_dir, f"tt_sample_{k}", lines)
    return tmp_path


def test_known_spread(tmp_path):
    values = [(30.0, -10.0, 1.0), (30.2, 20.0, -1.0), (30.1, 5.0, 0.5)]
    got = spread(samples(tmp_path, values), "mismatch", 3)
    for i, name in enumerate(FIGURES):
        np.testing.assert_allclose(got[name], [v[i] for v in values])
    assert np.std(got["vos_open_mv"], ddof=1) == pytest.approx(15.0)


def test_missing_figure_fails(tmp_path):
    run_dir = samples(tmp_path, [(30.0, 1.0, 0.1)] * 3, drop=2)
    with pytest.raises(MeasureError, match="tt_sample_2.*no vos_open_mv"):
        spread(run_dir, "mismatch", 3)
    assert main([str(run_dir), "--samples", "3"]) == 1


def test_missing_sample_fails(tmp_path):
    run_dir = samples(tmp_path, [(30.0, 1.0, 0.1)] * 3)
    with pytest.raises(MeasureError, match=r"samples missing \[4\]"):
        spread(run_dir, "mismatch", 4)


def test_missing_log_and_bench_fail(tmp_path):
    run_dir = samples(tmp_path, [(30.0, 1.0, 0.1)] * 2)
    (run_dir / "spec" / "mismatch" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run log"):
        spread(run_dir, "mismatch", 2)
    with pytest.raises(MeasureError, match="no runs of bench"):
        spread(run_dir, "offset", 2)


@pytest.mark.parametrize("text", ["nan", "1.0x", "inf"])
def test_unreadable_value_fails(tmp_path, text):
    bench_dir = tmp_path / "spec" / "mismatch"
    write_run(bench_dir, "tt_sample_1",
              ["gain30_db = 30", f"vos_open_mv = {text}", "vos_closed_mv = 0"])
    with pytest.raises(MeasureError, match="vos_open_mv"):
        spread(tmp_path, "mismatch", 1)


def test_twice_printed_fails(tmp_path):
    bench_dir = tmp_path / "spec" / "mismatch"
    write_run(bench_dir, "tt_sample_1",
              ["gain30_db = 30", "gain30_db = 31", "vos_open_mv = 1", "vos_closed_mv = 0"])
    with pytest.raises(MeasureError, match="printed twice"):
        spread(tmp_path, "mismatch", 1)


def test_nominal_run(tmp_path):
    write_run(tmp_path / "spec" / "mismatch", "tt",
              ["gain30_db = 30.29", "vos_open_mv = 0", "vos_closed_mv = -0.01"])
    got = spread(tmp_path, "mismatch", 0)
    assert got["gain30_db"][0] == pytest.approx(30.29)
    sampled = samples(tmp_path / "s", [(30.0, 1.0, 0.1)])
    with pytest.raises(MeasureError, match="one nominal run"):
        spread(sampled, "mismatch", 0)
