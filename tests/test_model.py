"""The model against known answers, and block results that are missing or garbled must fail."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from pga import model, model_bench, netlist, records
from pga.model import Mos, Stage

BIG = 1e9       # a conductance that makes its resistance vanish
SMALL = 1e-18   # a conductance that makes its device an open
RL = 6000.0
ROOT = Path(__file__).resolve().parents[1]


def ideal_mos(gm=BIG, gds=SMALL) -> Mos:
    return Mos(gm=gm, gmb=0.0, gds=gds, ids=1e-3, w=1e-4, l=1e-6)


def ideal_stage(step_db=1.0, top_db=15.0, scale=1.0, gm=BIG, r_on=0.0) -> Stage:
    """A stage whose taps give exactly top_db - (15 - k) step_db when 1/gm and Ron vanish."""
    target = [top_db - (15 - k) * step_db for k in range(16)]      # tap 0..15
    rd = [2 * RL / 10 ** (g / 20) for g in target]                   # G_k = 2 RL / Rd_k
    # Rd_k for k >= 1 is the sum of segments 15..k of both sides; tap 0 adds the inner segment
    half = [rd[15] / 2] + [(rd[k - 1] - rd[k]) / 2 for k in range(15, 1, -1)] + [(rd[0] - rd[1]) / 2]
    half = [scale * h for h in half]
    sw = Mos(gm=0.0, gmb=0.0, gds=(1 / r_on if r_on else BIG), ids=0.0, vgt=1.0, w=1e-4, l=1e-6)
    return Stage((ideal_mos(gm), ideal_mos(gm)), (ideal_mos(), ideal_mos()), (ideal_mos(), ideal_mos()),
                 (RL, RL), (1e30, 1e30), list(half), list(half), [sw] * 15)


def test_designed_ratios_give_their_db():
    st = ideal_stage()
    for k in range(16):
        assert model.db(st.gain(k)) == pytest.approx(k, abs=1e-6)


def test_doubling_rd_loses_6_02_db():
    a, b = ideal_stage(), ideal_stage(scale=2.0)
    for k in range(16):
        assert model.db(a.gain(k)) - model.db(b.gain(k)) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_finite_gm_and_ron_cost_gain_as_the_equation_says():
    gm, r_on = 0.0125, 12.0
    st = ideal_stage(gm=gm, r_on=r_on)
    k = 15
    rd = st.r_d(k)
    beyond = sum(st.seg_p[1:]) + sum(st.seg_n[1:])
    ron_eff = 1 / (1 / r_on + 1 / beyond)
    expect = 2 * RL / (rd + ron_eff + 2 / gm)
    assert st.gain(k) == pytest.approx(expect, rel=1e-6)


def selects_partition(code: int) -> tuple[int, int, int]:
    """Stage taps at a code as benches/lib/selects.inc computes them (its .param lines, evaluated)."""
    text = (ROOT / "benches" / "lib" / "selects.inc").read_text()
    taps = {}
    for name in ("c1", "c2", "c3"):
        m = re.search(rf"^\.param {name} = \{{(.+)\}}\s*$", text, re.M)
        assert m, f"selects.inc has no .param {name}"
        taps[name] = eval(m[1], {"min": min, "max": max, "code": code})
    return taps["c1"], taps["c2"], taps["c3"]


def test_code_partition_matches_the_benches_at_every_code():
    assert list(model.CODES) == list(range(46))
    for code in model.CODES:
        assert model.partition(code) == selects_partition(code)
        assert sum(model.partition(code)) == code


def test_code_partition_boundaries():
    assert model.partition(0) == (0, 0, 0)
    assert model.partition(15) == (0, 15, 0)
    assert model.partition(16) == (1, 15, 0)
    assert model.partition(30) == (15, 15, 0)
    assert model.partition(31) == (15, 15, 1)
    assert model.partition(45) == (15, 15, 15)
    for bad in (-1, 46):
        with pytest.raises(model.ModelError):
            model.partition(bad)


def test_cubic_fit_recovers_a1_a3():
    x = np.linspace(-0.5, 0.5, 201)
    a1, a3 = model.fit_cubic(x, 2.0 * x - 0.4 * x ** 3, 0.5)
    assert (a1, a3) == (pytest.approx(2.0, rel=1e-9), pytest.approx(-0.4, rel=1e-9))


def test_cubic_p1db_and_hd3_from_a_sine():
    a1, a3 = 1.0, -0.2
    p1 = model.p1db_in(a1, a3)
    fund = a1 * p1 + 0.75 * a3 * p1 ** 3
    assert model.db(fund / (a1 * p1)) == pytest.approx(-1.0, abs=1e-9)
    amp = 0.3
    t = np.arange(1024) / 1024
    x = amp * np.sin(2 * np.pi * t)
    spec = np.abs(np.fft.rfft(a1 * x + a3 * x ** 3))
    assert model.hd3_dbc(a1, a3, amp) == pytest.approx(model.db(spec[3] / spec[1]), abs=1e-6)


def test_no_compression_fails():
    with pytest.raises(model.ModelError):
        model.p1db_in(1.0, 0.1)


def test_garbled_sweep_fails():
    x = np.linspace(-1, 1, 101)
    y = x.copy()
    y[50] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_cubic(x, y, 0.5)
    with pytest.raises(model.ModelError):
        model.fit_cubic(x, x, 2.0)


def test_contributors_sum_in_power():
    assert model.total({"a": 1e-18, "b": 4e-18}) == pytest.approx(5e-18)
    st = ideal_stage()
    kt4 = 4 * model.K_BOLTZMANN * 300.15
    n = model.stage_noise(st, 15, 1e6, kt4)
    # with gmb = gds = 0 the string's own noise is 4kT Rd_k at the input
    assert n["string"] == pytest.approx(kt4 * st.r_d(15), rel=1e-6)
    assert model.total(n) == pytest.approx(sum(n.values()))


def ideal_loop(r_int) -> model.OffsetLoop:
    return model.OffsetLoop(list(r_int), 3.9e-12, (ideal_mos(4.5e-4), ideal_mos(4.5e-4)), (ideal_mos(), ideal_mos()),
                            4e4, (ideal_mos(7.6e-5), ideal_mos(7.6e-5)), (ideal_mos(), ideal_mos()), 2e-12, 5e3, 1e-12)


def ideal_chip(r_int=(3e5,) * 16, s1=None, s2=None, s3=None) -> model.Chip:
    st = ideal_stage(gm=0.0125, r_on=12.0)
    return model.Chip(s1 or st, s2 or st, s3 or st, model.Buffer((ideal_mos(), ideal_mos()), (ideal_mos(), ideal_mos())),
                      ideal_loop(r_int))


def test_mismatch_draws_are_seeded_and_centred():
    chip = ideal_chip()
    pieces = [[(5e-6, 2e-6, h * 0.9)] for h in chip.stage1.seg_p]
    geo = model.Geometry(pieces, pieces, [(2e-6, 46e-6, RL)], [(1e-6, 464e-6, 1e5)])
    a = model.gain_draws(chip, (geo, geo, geo), model.Sigma(), 200, 7)
    b = model.gain_draws(chip, (geo, geo, geo), model.Sigma(), 200, 7)
    assert a.shape == (200, 46)
    assert np.array_equal(a, b)
    nominal = np.array([chip.gain_db(c) for c in model.CODES])
    err = a - nominal
    assert np.all(np.abs(err.mean(axis=0)) < 4 * err.std(axis=0) / math.sqrt(200) + 1e-6)
    assert np.all(err.std(axis=0) > 0)


def tracking_string(st: Stage, r0: float = 3e5) -> list[float]:
    """R_k = R_0 G3,k / G3,0 at stage 3's taps."""
    return [r0 * st.gain(k) / st.gain(0) for k in range(16)]


def test_the_tracking_string_holds_the_corner_at_codes_15_30_45():
    st = ideal_stage(gm=0.0125, r_on=12.0)
    chip = ideal_chip(tracking_string(st))
    f15, f30, f45 = (chip.f_hp(c) for c in (15, 30, 45))
    assert f30 == pytest.approx(f15, rel=1e-9)
    assert f45 == pytest.approx(f30, rel=1e-9)
    # the -3 dB point of the response itself: the OTA's finite gm adds Cc / (gm_in R_int C) to the
    # integrator's 1/(s R C), 2 % at tap 0 and under 0.5 % at tap 15
    for code in (15, 30, 45):
        f = np.geomspace(1e3, 1e7, 4001)
        h = np.array([chip.gain(code, x) for x in f])
        corner = f[np.argmax(h >= h.max() / math.sqrt(2))]
        if code == 15:
            ref = corner
        assert corner == pytest.approx(ref, rel=0.03)


def test_a_reversed_string_moves_the_corner_by_the_gain_ratio():
    st = ideal_stage(gm=0.0125, r_on=12.0)
    good = ideal_chip(tracking_string(st))
    rev = ideal_chip(tracking_string(st)[::-1])
    ratio = st.gain(15) / st.gain(0)
    assert rev.f_hp(45) == pytest.approx(good.f_hp(45) * ratio, rel=1e-9)
    assert rev.f_hp(30) == pytest.approx(good.f_hp(30) / ratio, rel=1e-9)
    assert rev.f_hp(15) == pytest.approx(good.f_hp(15) / ratio, rel=1e-9)
    # a fixed resistor follows stage 3's gain: the corner at code 45 rises by the same ratio
    plain = ideal_chip([3e5] * 16)
    assert plain.f_hp(45) == pytest.approx(plain.f_hp(30) * ratio, rel=1e-9)


def test_the_integrator_resistor_needs_every_tap():
    with pytest.raises(model.ModelError):
        ideal_loop([3e5] * 15)
    with pytest.raises(model.ModelError):
        ideal_loop([3e5] * 15 + [0.0])


def with_string_y(lp: model.OffsetLoop, c_end: float = 0.0) -> model.OffsetLoop:
    """The same loop with its string given as admittances: R_int,k with c_end from the OTA input to ground."""
    f = list(np.geomspace(1e2, 1e9, 71))
    w = 2 * np.pi * np.array(f)
    taps = range(16)
    return replace(lp, y_f=f, y21_re=[[-1 / lp.r_int[k]] * len(f) for k in taps], y21_im=[[0.0] * len(f) for _ in taps],
                   y22_re=[[1 / lp.r_int[k]] * len(f) for k in taps], y22_im=[list(w * c_end) for _ in taps])


def test_the_string_admittances_of_a_plain_resistor_change_nothing():
    lp = ideal_loop(tracking_string(ideal_stage()))
    for tap in (0, 7, 15):
        for f in (1e3, 1e5, 1e6, 1e7):      # on the sweep's points, where interpolation is exact
            assert with_string_y(lp).integrator(f, tap) == pytest.approx(lp.integrator(f, tap), rel=1e-9)
            # a capacitance at the OTA input's end is the same as the node's own capacitance
            more = replace(lp, c_node=lp.c_node + 50e-15)
            assert with_string_y(lp, 50e-15).integrator(f, tap) == pytest.approx(more.integrator(f, tap), rel=1e-6)


def test_string_admittances_outside_their_sweep_or_short_fail():
    lp = with_string_y(ideal_loop([3e5] * 16))
    with pytest.raises(model.ModelError):
        lp.integrator(1e10, 3)
    with pytest.raises(model.ModelError):
        replace(lp, y21_re=lp.y21_re[:15])


def test_stage_3_noise_is_referred_through_stages_1_and_2():
    s1, s2, s3 = ideal_stage(gm=0.0125, r_on=12.0), ideal_stage(gm=0.02, top_db=14.0), ideal_stage(gm=0.005)
    chip = ideal_chip(s1=s1, s2=s2, s3=s3)
    kt4 = chip.kt4
    for code in (0, 15, 30, 38, 45):
        t1, t2, t3 = model.partition(code)
        n = model.input_noise(chip, code)
        g1, g2 = s1.gain(t1), s2.gain(t2)
        assert n["stage 2"] == pytest.approx(model.total(model.stage_noise(s2, t2, 1e6, kt4)) / g1 ** 2, rel=1e-9)
        assert n["stage 3"] == pytest.approx(model.total(model.stage_noise(s3, t3, 1e6, kt4)) / (g1 * g2) ** 2,
                                             rel=1e-9)


def test_gain_is_the_product_of_the_three_stages_above_the_corner():
    s1, s2, s3 = ideal_stage(), ideal_stage(top_db=14.0), ideal_stage(top_db=15.5)
    chip = ideal_chip(s1=s1, s2=s2, s3=s3)
    for code in model.CODES:
        t1, t2, t3 = model.partition(code)
        expect = model.db(s1.gain(t1) * s2.gain(t2) * s3.gain(t3) * chip.buffer.gain())
        assert chip.gain_db(code, 1e9) == pytest.approx(expect, abs=1e-3)


def test_missing_block_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"d0_gm": 1e-3}, "d0_gds", "op")


def test_failed_simulation_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(tmp_path, "bad", "x1 a 0 nosuchcell\n.op", tmp_path / "h.spice", tmp_path / "c.spice")


def test_nan_figure_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    body = "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet q = sqrt(-1 * v(a)) * 0 + 0/0\necho \"q = nan\"\n.endc"
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(tmp_path, "nanq", body, tmp_path / "h.spice", tmp_path / "c.spice")


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        records.load(tmp_path)
    (tmp_path / "params.json").write_text(json.dumps({"chip": {"stage1": {}}}))
    np.savez(tmp_path / "sweeps.npz", buf=np.zeros((2, 5)))
    with pytest.raises(model.ModelError):
        records.load(tmp_path)


def write_params(folder: Path, chip: model.Chip, sweeps: dict, geometry=None):
    pieces = [[(5e-6, 2e-6, h * 0.9)] for h in chip.stage1.seg_p]
    geo = model.Geometry(pieces, pieces, [(2e-6, 46e-6, RL)], [(1e-6, 464e-6, 1e5)])
    geometry = [asdict(geo)] * 3 if geometry is None else geometry
    (folder / "params.json").write_text(json.dumps({"chip": asdict(chip), "geometry": geometry,
                                                    "v_load": [1.0, 1.1, 1.2]}))
    np.savez(folder / "sweeps.npz", **{k: np.stack(v) for k, v in sweeps.items()})


def every_sweep() -> dict:
    return {k: straight(2.0, 801) for k in ("s1_t0", "s1_t15", "s2_t0", "s2_t15", "s3_t0", "s3_t15", "buf")}


def test_records_read_three_stages_and_cover_every_code(tmp_path, monkeypatch):
    write_params(tmp_path, ideal_chip(tracking_string(ideal_stage())), every_sweep())
    chip, geos, v_load, sweeps = records.load(tmp_path)
    assert len(geos) == 3 and v_load == (1.0, 1.1, 1.2)
    assert chip.loop.r_int == pytest.approx(tracking_string(ideal_stage()))
    monkeypatch.setattr(records, "DRAWS", 20)
    rows = records.histograms(tmp_path, tmp_path / "out", tmp_path)
    assert [r["code"] for r in rows] == list(range(46))
    assert records.SNR_CODES == (0, 15, 30, 45)


def test_records_without_stage_3_fail(tmp_path):
    sweeps = every_sweep()
    del sweeps["s3_t15"]
    write_params(tmp_path, ideal_chip(), sweeps)
    with pytest.raises(model.ModelError):
        records.load(tmp_path)
    write_params(tmp_path, ideal_chip(), every_sweep(), geometry=[])
    with pytest.raises(model.ModelError):
        records.load(tmp_path)


STRING = """
.subckt stage inp inn outp outn vdd vss
xmip outn inp src_p vss sg13_hv_nmos w=10u l=1u
xmin outp inn src_n vss sg13_hv_nmos w=10u l=1u
xr1 src_p t1p vss rppd w=5u l=1u
xr2 src_n t1n vss rppd w=5u l=1u
xsw1 t1p s1 t1n vss sg13_hv_nmos w=10u l=0.45u
.ends
"""


def test_netlist_numbers_and_flattening():
    assert netlist.spice_number("0.45u") == pytest.approx(0.45e-6)
    assert netlist.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("abc")
    cells = netlist.read(STRING)
    devs = netlist.flatten(cells, "stage", "xdut", ["a", "b", "c", "d", "vdd", "0"])
    pair = [d for d in devs if d.path == "xdut.xmip"][0]
    assert pair.nodes == ["d", "a", "xdut.src_p", "0"]
    assert pair.op("gm") == "@n.xdut.xmip.nsg13_hv_nmos[gm]"
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(cells, "stage", "xdut", ["a"])


EXTRACTED = """
.subckt stage inp inn outp outn vdd vss
X0 src_p inp outn vss sg13_hv_nmos w=10u l=1u
X1 vss ibias src_n vss sg13_hv_nmos w=4u l=1u
Cw0 outp outn 1.5e-15
Cw1 outp vss 2f
.ends
"""


def test_extracted_wire_capacitances_read_as_cwire():
    cells = netlist.read(EXTRACTED)
    devs = netlist.flatten(cells, "stage", "xdut", ["a", "b", "c", "d", "vdd", "0"])
    wires = sorted((d for d in devs if d.cell == "cwire"), key=lambda d: d.path)
    assert [d.nodes for d in wires] == [["c", "d"], ["c", "0"]]
    assert sum(d.number("c") for d in wires) == pytest.approx(3.5e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.read(EXTRACTED.replace("Cw1 outp vss 2f", "Cw1 outp 2f"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(EXTRACTED.replace("Cw1 outp vss 2f", "Cw1 outp vss two"))


def test_circuit_orients_an_extracted_mos_by_its_bulk():
    top = """
.subckt pga inp inn outp outn vdd vss
xs inp inn outp outn vdd vss stage
.ends
"""
    cells = netlist.read(top, EXTRACTED)
    devs = model_bench.orient_by_bulk(netlist.flatten(cells, "pga", "xdut", ["i", "j", "p", "n", "vdd", "0"]))
    tail = [d for d in devs if d.path == "xdut.xs.x1"][0]
    assert tail.nodes[:3] == ["xdut.xs.src_n", "xdut.xs.ibias", "0"]
    pair = [d for d in devs if d.path == "xdut.xs.x0"][0]
    assert pair.nodes[:3] == ["xdut.xs.src_p", "i", "n"]


def test_tap_nets_of_both_netlists():
    assert model_bench.tap_net("xdut.xs1.xdeg.t15p") == (15, "p")
    assert model_bench.tap_net("xdut.xs1.xdeg_t3n") == (3, "n")
    assert model_bench.tap_net("xdut.xs1.net_12_3") is None


# distortion

def straight(span=1.0, points=401, gain=1.0):
    x = np.linspace(-span, span, points)
    return x, gain * x


def chain_of(stage2, stage1=None, buf=None) -> dict:
    """Sweeps of code 15's blocks: stage 1 at tap 0, stage 2 at tap 15, stage 3 at tap 0, the buffer."""
    return {"s1_t0": stage1 or straight(), "s2_t15": stage2, "s3_t0": straight(2.0, 801),
            "buf": buf or straight(2.0, 801)}


def test_harmonics_of_a_sine_are_its_peak_amplitudes():
    t = np.arange(model.PERIOD_POINTS) / model.PERIOD_POINTS
    c = model.harmonics(0.3 * np.sin(2 * np.pi * t) + 0.01 * np.cos(2 * np.pi * 3 * t))
    assert abs(c[0]) == pytest.approx(0.3, rel=1e-12)
    assert abs(c[2]) == pytest.approx(0.01, rel=1e-12)
    assert model.thd_of(c) == pytest.approx(20 * math.log10(0.01 / 0.3), abs=1e-9)


def test_a_cubic_gives_its_known_thd_and_input():
    a1, a3, out = 6.0, -4.0, 0.5
    x = np.linspace(-0.4, 0.4, 801)
    thd, amp = model.thd_model(chain_of((x, a1 * x + a3 * x ** 3)), 15, out)
    # y = a1 A sin + a3 A^3 (3 sin - sin 3wt) / 4: fundamental a1 A + 3/4 a3 A^3, third a3 A^3 / 4
    assert a1 * amp + 0.75 * a3 * amp ** 3 == pytest.approx(out, rel=1e-6)
    assert thd == pytest.approx(20 * math.log10(abs(a3) * amp ** 3 / 4 / out), abs=0.01)
    # the sign matters: an expanding cubic reaches the output with a smaller input
    _, amp_up = model.thd_model(chain_of((x, a1 * x - a3 * x ** 3)), 15, out)
    assert amp_up < out / a1 < amp
    # a factor of two on a3 is 6.02 dB (at nearly the same input)
    thd2, _ = model.thd_model(chain_of((x, a1 * x + 2 * a3 * x ** 3)), 15, out)
    assert thd2 - thd == pytest.approx(6.02, abs=0.1)


def test_an_even_order_and_the_offset_loop_give_their_known_thd():
    b, out = 0.2, 0.5
    x = np.linspace(-2, 2, 1601)
    sw = chain_of(straight(0.4, 801, 5.0), buf=(x, x + b * x ** 2))
    thd, amp = model.thd_model(sw, 15, out)
    # x + b x^2 at peak A: second harmonic b A^2 / 2 over the fundamental A
    assert thd == pytest.approx(20 * math.log10(b * out / 2), abs=0.01)
    assert amp == pytest.approx(out / 5.0, rel=1e-6)
    # a loop with 1 + T = 2 at every harmonic halves each one, and needs twice the input
    thd_l, amp_l = model.thd_model(sw, 15, out, lambda n: 2.0)
    assert thd_l - thd == pytest.approx(-6.02, abs=0.01)
    assert amp_l == pytest.approx(2 * amp, rel=1e-9)


def test_the_cm_hold_weighs_the_two_sweeps():
    x = np.linspace(-0.4, 0.4, 801)
    closed, opened = (x, 6 * x - 4 * x ** 3), (x, 6 * x - 1 * x ** 3)
    sw = chain_of(closed)
    sw["s2_t15_open"] = opened
    sw["s1_t0_open"] = sw["s1_t0"]
    sw["s3_t0_open"] = sw["s3_t0"]
    for w, a3 in ((0.0, -1.0), (1.0, -4.0), (0.25, -1.75)):
        _, y = model.curve_at_tone(sw, "s2_t15", {"s1_t0": w, "s2_t15": w, "s3_t0": w})
        assert np.allclose(y, 6 * x + a3 * x ** 3, atol=1e-12)
    thd_free, _ = model.thd_model(sw, 15, 0.5, hold={"s1_t0": 0.0, "s2_t15": 0.0, "s3_t0": 0.0})
    thd_closed, _ = model.thd_model(sw, 15, 0.5)
    assert thd_closed - thd_free == pytest.approx(20 * math.log10(4), abs=0.15)


def test_missing_or_garbled_block_results_fail():
    x = np.linspace(-0.4, 0.4, 801)
    good = chain_of((x, 6 * x - 4 * x ** 3))
    with pytest.raises(model.ModelError):                 # no buffer sweep
        model.thd_model({k: v for k, v in good.items() if k != "buf"}, 15, 0.5)
    bad = dict(good)
    y = 6 * x - 4 * x ** 3
    y[400] = np.nan
    bad["s2_t15"] = (x, y)
    with pytest.raises(model.ModelError):                 # a NaN in a sweep
        model.thd_model(bad, 15, 0.5)
    bad["s2_t15"] = (x[::-1], 6 * x[::-1])
    with pytest.raises(model.ModelError):                 # inputs not rising
        model.thd_model(bad, 15, 0.5)
    bad["s2_t15"] = (x[:5], 6 * x[:5])
    with pytest.raises(model.ModelError):                 # too short
        model.thd_model(bad, 15, 0.5)
    with pytest.raises(model.ModelError):                 # the output needs more than the sweep spans
        model.thd_model(chain_of((x, 0.5 * x)), 15, 0.5)
    with pytest.raises(model.ModelError):                 # no stage-3 sweep
        model.thd_model({k: v for k, v in good.items() if k != "s3_t0"}, 15, 0.5)
    hold = {"s1_t0": 0.3, "s2_t15": 0.3, "s3_t0": 0.3}
    with pytest.raises(model.ModelError):                 # a hold without the open sweep
        model.thd_model(good, 15, 0.5, hold=hold)
    opened = dict(good, s1_t0_open=good["s1_t0"], s3_t0_open=good["s3_t0"], s2_t15_open=(x[:-1], 6 * x[:-1]))
    with pytest.raises(model.ModelError):                 # two sweeps on different inputs
        model.thd_model(opened, 15, 0.5, hold=hold)
    with pytest.raises(model.ModelError):                 # a hold missing for a stage
        model.thd_model(dict(opened, s2_t15_open=good["s2_t15"]), 15, 0.5, hold={"s1_t0": 0.3, "s2_t15": 0.3})


def test_model_bench_without_the_kit_stops_with_one_line(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env.update(SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "c.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3", PYTHONPATH=str(ROOT))
    for pdk in (None, str(tmp_path / "no_kit")):
        if pdk:
            env["PDK_ROOT"] = pdk
        done = subprocess.run([sys.executable, "-m", "pga.model_bench"], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode != 0
        assert "Traceback" not in done.stderr
        assert len(done.stderr.strip().splitlines()) == 1 and "model bench:" in done.stderr


def test_a_cubic_gives_its_known_p1db():
    a1, a3 = 1.1, -0.3
    x = np.linspace(-2, 2, 1601)
    sw = {"s1_t0": (x, a1 * x + a3 * x ** 3), "s2_t0": straight(2.0, 801), "s3_t0": straight(2.0, 801),
          "buf": straight(2.0, 801)}
    assert model.p1db_model(sw, 0) == pytest.approx(model.p1db_in(a1, a3), rel=1e-6)
    sw["s1_t0"] = (x, a1 * x - a3 * x ** 3)             # an expanding block never compresses
    with pytest.raises(model.ModelError):
        model.p1db_model(sw, 0)
