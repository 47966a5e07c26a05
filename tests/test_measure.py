"""Tests of pga/measure.py: known answers, both signs, both orders, garbled inputs."""

import re
import struct

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from pga.measure import (
    HALF_POWER_DB, LoopSignError, MeasureError, Plot, bandwidth_3db, check_hp_phase, diff,
    gain_db, gain_margin, highpass_corner, ratio_error, middlebrook, norton_loop_gain, p1db, peaking,
    phase_margin, read_plot, read_raw, settle_time, step_error_db, step_extremes, steps_db,
    thd_dbc,
    tone, unity_gain_freq, value_at, worst)

from conftest import CASES

TWO_PI = 2.0 * np.pi


def nonuniform_time(period, ncycles, per_period=100, seed=1):
    """A time grid 0..ncycles*period with steps drawn uniformly in 0.3..1.7 of period/per_period."""
    rng = np.random.default_rng(seed)
    h = period / per_period
    steps = h * rng.uniform(0.3, 1.7, int(1.2 * ncycles * per_period) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < ncycles * period]
    return np.append(t, ncycles * period)


# gain_db, value_at, diff

def test_gain_db_known_values():
    assert gain_db(10.0) == pytest.approx(20.0)
    np.testing.assert_allclose(gain_db(np.array([1.0, -0.1, 3j])),
                               [0.0, -20.0, 20 * np.log10(3)], atol=1e-12)


def test_gain_db_zero_or_nan_fails():
    with pytest.raises(MeasureError):
        gain_db(np.array([1.0, 0.0]))
    with pytest.raises(MeasureError):
        gain_db(np.array([1.0, np.nan]))


def test_value_at_real_and_complex():
    f = np.logspace(3, 8, 51)
    assert value_at(f, np.log10(f), 3.3e5) == pytest.approx(np.log10(3.3e5), abs=1e-12)
    fc = 1.234e6
    h = 1.0 / (1.0 + 1j * f / fc)
    want = 1.0 / (1.0 + 1j * 2.5e6 / fc)
    got = value_at(f, h, 2.5e6)
    assert gain_db(got) == pytest.approx(gain_db(want), abs=0.02)
    assert np.degrees(np.angle(got)) == pytest.approx(np.degrees(np.angle(want)), abs=0.3)


@pytest.mark.parametrize("f0", [0.99e3, 1.01e8])
def test_value_at_outside_sweep_fails(f0):
    f = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        value_at(f, f, f0)


def test_ratio_error_in_both_orders_and_signs():
    assert ratio_error(120.0, 100.0) == pytest.approx(0.2)
    assert ratio_error(100.0, 120.0) == pytest.approx(-1 / 6)
    assert ratio_error(-50.0, -100.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("value, ref", [(1.0, 0.0), (float("nan"), 1.0), (1.0, "x")])
def test_ratio_error_refuses_bad_inputs(value, ref):
    with pytest.raises(MeasureError):
        ratio_error(value, ref)


def test_diff_swapped_pair_reads_180_degrees():
    vp = 0.5 * np.exp(0.2j) + 0.9
    vn = -0.49 * np.exp(0.2j) + 0.9
    a = np.degrees(np.angle(diff(vp, vn)))
    b = np.degrees(np.angle(diff(vn, vp)))
    assert abs(abs(a - b) - 180.0) < 1e-9
    assert abs(diff(vp, vn)) == pytest.approx(0.99)


def test_swapped_pair_tones_read_180_degrees_apart():
    f0 = 1e6
    t = nonuniform_time(1 / f0, 10)
    vp = 1.1 + 0.5 * np.sin(TWO_PI * f0 * t + 0.4)
    vn = 1.1 - 0.5 * np.sin(TWO_PI * f0 * t + 0.4)
    c = tone(t, diff(vp, vn), f0, 5)
    c_swapped = tone(t, diff(vn, vp), f0, 5)
    assert abs(c) == pytest.approx(1.0, rel=1e-3)
    step = np.degrees(np.angle(c_swapped / c))
    assert abs(abs(step) - 180.0) < 0.01


# tones

def test_tone_gain_10db_on_nonuniform_grid():
    f0 = 1e6
    t = nonuniform_time(1 / f0, 20)
    assert np.ptp(np.diff(t)) > 0.5 * np.mean(np.diff(t))      # truly non-uniform
    vin = 0.2 + 1.0 * np.sin(TWO_PI * f0 * t + 0.3) + 0.05 * np.sin(3 * TWO_PI * f0 * t)
    vout = -0.4 + 3.162 * np.sin(TWO_PI * f0 * t + 0.3 - 0.5) + 0.1 * np.sin(2 * TWO_PI * f0 * t)
    g = tone(t, vout, f0, 10) / tone(t, vin, f0, 10)
    assert gain_db(g) == pytest.approx(10.0, abs=0.01)
    assert np.angle(g) == pytest.approx(-0.5, abs=1e-3)
    # a factor of 2 in amplitude lands far outside that window
    g2 = tone(t, 2 * vout, f0, 10) / tone(t, vin, f0, 10)
    assert abs(gain_db(g2) - 10.0) > 5.0


def test_tone_absolute_amplitude_and_phase():
    f0 = 2e6
    t = nonuniform_time(1 / f0, 12, seed=7)
    v = 0.7 * np.cos(TWO_PI * f0 * t + 1.0)
    c = tone(t, v, f0, 8)
    assert abs(c) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(c) == pytest.approx(1.0, abs=2e-3)


def test_tone_uses_the_last_whole_periods():
    f0 = 1e6
    t = nonuniform_time(1 / f0, 20)
    v = np.where(t < 10e-6, 5.0, 1.0) * np.sin(TWO_PI * f0 * t)
    assert abs(tone(t, v, f0, 5)) == pytest.approx(1.0, rel=1e-3)
    assert abs(tone(t, v, f0, 5, tend=8e-6)) == pytest.approx(5.0, rel=1e-3)


def test_tone_window_longer_than_record_fails():
    f0 = 1e6
    t = nonuniform_time(1 / f0, 5)
    v = np.sin(TWO_PI * f0 * t)
    with pytest.raises(MeasureError):
        tone(t, v, f0, 6)
    with pytest.raises(MeasureError):
        tone(t, v, f0, 2, tend=6e-6)
    with pytest.raises(MeasureError):
        tone(t, np.where(t > 2e-6, np.nan, v), f0, 2)


def test_thd_known_harmonics():
    f0 = 2e6
    t = nonuniform_time(1 / f0, 12, seed=3)
    w = TWO_PI * f0 * t
    v = 0.5 + np.sin(w) + 0.01 * np.sin(2 * w + 0.3) + 0.003 * np.cos(3 * w)
    assert thd_dbc(t, v, f0, 10) == pytest.approx(10 * np.log10(1e-4 + 9e-6), abs=0.05)
    # nharm = 2 keeps the second harmonic only
    assert thd_dbc(t, v, f0, 10, nharm=2) == pytest.approx(-40.0, abs=0.05)


# bandwidth and high-pass corner

def bandpass(f, fl=100e3, fh=10e6):
    """First-order high-pass at fl times first-order low-pass at fh."""
    return (1j * f / fl) / (1 + 1j * f / fl) / (1 + 1j * f / fh)


def half_power_edge(h_of_f, fref, lo, hi):
    """Frequency in lo..hi where |h| = |h(fref)|/sqrt(2), solved on the analytic h."""
    target = abs(h_of_f(fref)) / np.sqrt(2.0)
    return brentq(lambda x: abs(h_of_f(x)) - target, lo, hi, xtol=1e-6)


def test_bandwidth_and_highpass_read_their_own_edge():
    f = np.logspace(3, 9, 601)
    h = bandpass(f)
    fh = half_power_edge(bandpass, 1e6, 1e6, 1e9)
    fl = half_power_edge(bandpass, 1e6, 1e3, 1e6)
    assert bandwidth_3db(f, h, 1e6) == pytest.approx(fh, rel=2e-3)
    fc, _ = highpass_corner(f, h, 1e6)
    assert fc == pytest.approx(fl, rel=2e-3)
    assert fh > 5e6 and fl < 2e5          # a swapped edge would read the other one


def test_bandwidth_of_first_order_lowpass():
    f = np.logspace(2, 8, 121)
    fc = 1e6
    h = 3.0 / (1 + 1j * f / fc)
    want = fc * np.sqrt(2 * (1 + (1e3 / fc) ** 2) - 1)
    assert bandwidth_3db(f, h, 1e3) == pytest.approx(want, rel=5e-3)
    assert HALF_POWER_DB == pytest.approx(3.0103, abs=1e-4)


def test_bandwidth_never_reached_fails():
    f = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError):
        bandwidth_3db(f, 1.0 / (1 + 1j * f / 1e7), 1e3)
    with pytest.raises(MeasureError):
        highpass_corner(f, 1.0 / (1 + 1j * f / 1e7), 1e5)


def second_order_lowpass(f, f0, q, gain=2.0):
    s = 1j * f / f0
    return gain / (s * s + s / q + 1)


def test_peaking_of_a_second_order_lowpass():
    f = np.logspace(4, 9, 2001)
    q = 1.0
    peak, f_peak = peaking(f, second_order_lowpass(f, 50e6, q), 1e6)
    # |h| peaks at gain q / sqrt(1 - 1/4q^2) (1.249 dB over the gain) at f0 sqrt(1 - 1/2q^2)
    top = 2.0 * q / np.sqrt(1 - 1 / (4 * q * q))
    want = 20 * np.log10(top / abs(second_order_lowpass(1e6, 50e6, q)))
    assert peak == pytest.approx(want, abs=2e-3)
    assert f_peak == pytest.approx(50e6 * np.sqrt(1 - 1 / (2 * q * q)), rel=1e-2)


def test_peaking_of_a_response_that_only_falls_is_zero():
    f = np.logspace(4, 9, 201)
    assert peaking(f, second_order_lowpass(f, 50e6, 0.5), 1e6) == (0.0, 1e6)
    assert peaking(f, 3.0 / (1 + 1j * f / 1e7), 1e6)[0] == 0.0


def test_peaking_reads_only_above_fref_and_fails_outside_the_sweep():
    f = np.logspace(4, 9, 201)
    h = bandpass(f) * (1 + 0.5 * np.exp(-np.log10(f / 3e4) ** 2 / 0.01))  # a bump at 30 kHz
    assert peaking(f, h, 1e6)[0] < 0.01
    with pytest.raises(MeasureError):
        peaking(f, h, 2e9)


def dcoc_highpass(f, sense, a_fwd=10.0, fc=140e3):
    """Closed offset loop: x = A*(vin - wc/(A*j*w) * sense(outp, outn)), outp/outn = +-x/2."""
    sigma = sense(0.5, -0.5)                  # +1 for the right pair, -1 for a swapped one
    return a_fwd / (1 + sigma * fc / (1j * f))


def test_highpass_corner_phase_of_a_right_loop():
    f = np.logspace(3, 8, 501)
    fc0, fref = 140e3, 1e6
    fc, rel = highpass_corner(f, dcoc_highpass(f, diff), fref)
    r = fref ** 2 / (fref ** 2 + fc0 ** 2)
    want_fc = fc0 * np.sqrt((r / 2) / (1 - r / 2))
    want_rel = np.degrees(np.arctan(fref / fc0) - np.arctan(want_fc / fc0))
    assert fc == pytest.approx(want_fc, rel=1e-3)
    assert rel == pytest.approx(want_rel, abs=0.1)
    assert check_hp_phase(rel) == rel


def test_highpass_with_swapped_sense_pair_fails_phase_check():
    f = np.logspace(3, 8, 501)
    fc_ok, rel_ok = highpass_corner(f, dcoc_highpass(f, diff), 1e6)
    swapped = dcoc_highpass(f, lambda p, n: diff(n, p))
    fc_bad, rel_bad = highpass_corner(f, swapped, 1e6)
    assert fc_bad == pytest.approx(fc_ok, rel=1e-9)      # magnitude cannot tell them apart
    assert rel_bad == pytest.approx(-rel_ok, abs=1e-6)   # the phase can
    with pytest.raises(MeasureError):
        check_hp_phase(rel_bad)


def test_output_sign_does_not_move_the_relative_phase():
    # an overall sign (output pair swapped after the loop) is no high-pass fault:
    # the corner phase is taken relative to fref, so it reads the same
    f = np.logspace(3, 8, 501)
    h = dcoc_highpass(f, diff)
    assert highpass_corner(f, -h, 1e6) == pytest.approx(highpass_corner(f, h, 1e6))


@pytest.mark.parametrize("value, ok", [(45.0, True), (30.5, True), (59.9, True),
                                       (29.0, False), (61.0, False), (-45.0, False),
                                       (225.0, False)])
def test_check_hp_phase_window(value, ok):
    if ok:
        assert check_hp_phase(value) == value
    else:
        with pytest.raises(MeasureError):
            check_hp_phase(value)


# steps, worst

@pytest.mark.parametrize("steps", [[1.0, 0.8, 1.0, 1.3, 1.0], [1.0, 1.3, 1.0, 0.8, 1.0],
                                   [0.8, 1.0, 1.0, 1.0, 1.3], [1.3, 1.0, 1.0, 1.0, 0.8]])
def test_step_extremes_in_both_orders(steps):
    gains = np.concatenate(([0.2], 0.2 + np.cumsum(steps)))
    np.testing.assert_allclose(steps_db(gains), steps, atol=1e-12)
    lo, hi = step_extremes(gains)
    assert lo == pytest.approx(0.8) and hi == pytest.approx(1.3)


@pytest.mark.parametrize("steps", [[1.0, 0.8, 1.0, 1.1], [1.1, 1.0, 0.8, 1.0]])
def test_step_error_in_both_orders(steps):
    gains = np.concatenate(([0.7], 0.7 + np.cumsum(steps)))
    assert step_error_db(gains) == pytest.approx(0.2)
    assert step_error_db(gains, step=0.5) == pytest.approx(0.6)


def test_step_error_catches_a_swapped_pair_of_codes():
    gains = np.array([0.7, 1.7, 3.7, 2.7, 4.7])
    assert step_error_db(gains) == pytest.approx(2.0)


def test_step_error_refuses_bad_gains():
    with pytest.raises(MeasureError):
        step_error_db([3.0])
    with pytest.raises(MeasureError):
        step_error_db([1.0, np.inf, 3.0])


def test_step_extremes_needs_two_gains():
    with pytest.raises(MeasureError):
        step_extremes([3.0])
    with pytest.raises(MeasureError):
        step_extremes([])
    with pytest.raises(MeasureError):
        step_extremes([1.0, np.nan, 3.0])


@pytest.mark.parametrize("values", [[0.3, -2.0, 1.5], [1.5, -2.0, 0.3], [-2.0, 1.5, 0.3],
                                    [0.3, 1.5, -2.0]])
def test_worst_in_both_orders(values):
    assert worst(values) == -2.0                         # largest magnitude, sign kept
    assert worst(np.array(values)) == -2.0
    assert worst(values, key=lambda v: v) == 1.5


def test_worst_empty_or_nan_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


# loop gain: margins

def two_pole(f, a0=1000.0, p1=1e3, p2=1e6):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_pm(a0=1000.0, p1=1e3, p2=1e6):
    """Analytic unity-gain frequency and phase margin of two_pole."""
    a, b = p1 ** 2, p2 ** 2
    lin = 1 / a + 1 / b
    x = (-lin + np.sqrt(lin ** 2 - 4 * (1 - a0 ** 2) / (a * b))) * a * b / 2
    fu = np.sqrt(x)
    return fu, 180.0 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))


def test_two_pole_phase_margin_analytic():
    f = np.logspace(0, 10, 201)
    fu, pm = two_pole_pm()
    assert unity_gain_freq(f, two_pole(f)) == pytest.approx(fu, rel=1e-3)
    assert phase_margin(f, two_pole(f)) == pytest.approx(pm, abs=0.5)
    assert 45 < pm < 60


def test_two_pole_gain_margin_is_at_fmax():
    f = np.logspace(0, 10, 201)
    t = two_pole(f)
    assert gain_margin(f, t) == pytest.approx(-gain_db(two_pole(1e10)), abs=1e-9)
    assert gain_margin(f, t, fmax=1e9) == pytest.approx(-gain_db(two_pole(1e9)), abs=0.01)


def notched(f, fz=1e8, q=200.0):
    """two_pole times a pair of zeros at fz just off the jw axis: a notch far below unity."""
    s = 1j * f / fz
    return two_pole(f) * (1 + s / q + s ** 2)


@pytest.mark.parametrize("q", [200.0, -200.0])
def test_a_notch_far_below_unity_leaves_the_margins(q):
    f = np.logspace(0, 10, 201)
    assert phase_margin(f, notched(f, q=q)) == pytest.approx(phase_margin(f, two_pole(f)), abs=0.1)
    assert gain_margin(f, notched(f, q=q)) > 0


def test_a_phase_jump_at_a_large_magnitude_still_raises():
    f = np.logspace(0, 10, 201)
    t = two_pole(f)
    t[150:] *= -1                     # a 180-degree jump where |T| is far above the notch level
    t[150:] *= 1e4
    with pytest.raises(MeasureError, match="too coarse"):
        phase_margin(f, t)


def test_flipped_loop_sign_raises():
    f = np.logspace(0, 10, 201)
    for func in (phase_margin, gain_margin):
        with pytest.raises(LoopSignError):
            func(f, -two_pole(f))
        with pytest.raises(LoopSignError):           # no gain at low frequency either
            func(f, two_pole(f, a0=0.5))


def test_integrator_loop_with_dc_pole_is_negative_feedback():
    # an integrator whose own DC gain ends at 13 Hz: T(1 Hz) has a small positive real part
    f = np.logspace(0, 9, 181)
    t = 1e4 / (1 + 1j * f / 13.0) / (1 + 1j * f / 300e6)
    fu = 1e4 * 13.0
    assert unity_gain_freq(f, t) == pytest.approx(fu, rel=0.01)
    want = 180.0 - np.degrees(np.arctan(fu / 13.0) + np.arctan(fu / 300e6))
    assert phase_margin(f, t) == pytest.approx(want, abs=0.2)


def pole_zero_pairs(f, a0=100.0, p1=1e3, fp=1e6, qp=2.0, fz=10e6, qz=2.0):
    """Loop whose phase falls through -180 near fp and comes back up through it near fz."""
    s = 1j * f
    return (a0 / (1 + s / p1) / ((s / fp) ** 2 + s / (qp * fp) + 1)
            * ((s / fz) ** 2 + s / (qz * fz) + 1))


def test_gain_margin_of_a_loop_with_two_crossings():
    def phase(x):
        return (-np.degrees(np.arctan(x / 1e3))
                - np.degrees(np.arctan2(x / 2e6, 1 - (x / 1e6) ** 2))
                + np.degrees(np.arctan2(x / 20e6, 1 - (x / 10e6) ** 2)))
    fa = brentq(lambda x: phase(x) + 180, 0.9e6, 1.5e6)
    fb = brentq(lambda x: phase(x) + 180, 5e6, 9.99e6)
    gm = [-float(gain_db(pole_zero_pairs(x))) for x in (fa, fb)]
    assert gm[0] < gm[1]
    f = np.logspace(1, 9, 801)
    assert gain_margin(f, pole_zero_pairs(f)) == pytest.approx(min(gm), abs=0.05)


def synthetic_loop(lf, bump_at=None, early_dip=False):
    """|T| falls 20 dB/decade (unity at 100 kHz); phase -80 dips to -200 around 1 MHz."""
    mag = 60.0 - 20.0 * (lf - 2.0)
    if bump_at is not None:
        mag = mag + 15.0 * np.exp(-((lf - bump_at) / 0.1) ** 2)
    ph = -80.0 - 120.0 * np.exp(-((lf - 6.0) / 0.3) ** 2)
    if early_dip:                                    # below unity gain: must not count
        ph = ph - 120.0 * np.exp(-((lf - 3.0) / 0.2) ** 2)
    return 10.0 ** (mag / 20.0) * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("smaller", ["first", "second"])
def test_gain_margin_picks_the_smallest_in_both_orders(smaller):
    half_width = 0.3 * np.sqrt(np.log(1.2))              # phase = -180 at 6 -+ half_width
    la, lb = 6.0 - half_width, 6.0 + half_width
    bump_at = la if smaller == "first" else lb
    lf = np.linspace(2.0, 9.0, 1401)
    t = synthetic_loop(lf, bump_at=bump_at)
    gm = [-float(gain_db(synthetic_loop(np.array([x]), bump_at=bump_at))[0]) for x in (la, lb)]
    want = min(gm)
    assert (gm[0] < gm[1]) == (smaller == "first")
    assert abs(gm[0] - gm[1]) > 5
    assert gain_margin(10.0 ** lf, t) == pytest.approx(want, abs=0.05)
    assert gain_margin(10.0 ** lf, synthetic_loop(lf, bump_at, early_dip=True)) == \
        pytest.approx(want, abs=0.05)


def test_gain_margin_fmax_below_crossings_reads_fmax():
    lf = np.linspace(2.0, 9.0, 1401)
    t = synthetic_loop(lf)
    assert gain_margin(10.0 ** lf, t, fmax=3e5) == pytest.approx(-(60 - 20 * (np.log10(3e5) - 2)),
                                                                 abs=0.01)


def test_unity_never_crossed_fails():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, a0=1e9, p1=1e3, p2=1e8))


# loop gain: Middlebrook and the Norton injection

def test_middlebrook_limits():
    np.testing.assert_allclose(middlebrook(np.array([5.0]), np.array([1e12])), [5.0], rtol=1e-9)
    np.testing.assert_allclose(middlebrook(np.array([1e12]), np.array([7.0])), [7.0], rtol=1e-9)
    with pytest.raises(MeasureError):
        middlebrook(np.array([-1.0]), np.array([-1.0]))


def nodal_loop(f, r, a0=100.0, p1=1e5, p2=2e7, ro=2e3, cl=1e-12, rl=50e3):
    """Both runs' node voltages and the return ratio of: -A(s)*v(b) behind ro -> a -r- b, cl||rl."""
    s = 1j * TWO_PI * f
    amp = a0 / (1 + s / (TWO_PI * p1)) / (1 + s / (TWO_PI * p2))
    yl = 1 / rl + s * cl
    m = np.zeros((f.size, 2, 2), complex)
    m[:, 0, 0] = 1 / ro + 1 / r
    m[:, 0, 1] = amp / ro - 1 / r
    m[:, 1, 0] = -1 / r
    m[:, 1, 1] = 1 / r + yl

    def solve(i_out_of_a, i_into_b):
        rhs = np.stack([-i_out_of_a * np.ones(f.size), i_into_b * np.ones(f.size)], axis=1)
        x = np.linalg.solve(m, rhs[..., None].astype(complex))[..., 0]
        return x[:, 0], x[:, 1]

    iz = ii = 1e-3
    va_v, vb_v = solve(iz, iz)
    va_i, vb_i = solve(0.0, ii)
    zl = 1 / yl
    t_true = amp * zl / (ro + r + zl)
    return (va_v, vb_v, iz, va_i, vb_i, ii), t_true


@pytest.mark.parametrize("r", [100.0, 1e3, 10e3])
def test_norton_loop_gain_matches_return_ratio(r):
    f = np.logspace(3, 10, 141)
    runs, t_true = nodal_loop(f, r)
    t = norton_loop_gain(*runs, r)
    np.testing.assert_allclose(t, t_true, rtol=1e-7)
    # the voltage run alone is not the loop gain here (r and ro against cl)
    va_v, vb_v, iz, va_i, vb_i, ii = runs
    tv = -(vb_v - r * iz) / vb_v
    assert np.max(np.abs(tv / t_true - 1)) > 0.05
    # taking the current run's iy the other way round (into the driver) is caught
    iy_rev = (vb_i - va_i) / r
    t_rev = middlebrook(tv, -iy_rev / (ii - iy_rev))
    assert np.max(np.abs(t_rev / t_true - 1)) > 0.05


def spice_value(text):
    """A SPICE number with its scale suffix (meg before m)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale[m.group(2)]


def deck_params(name):
    params = {}
    for line in (CASES / name).read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, val in re.findall(r"(\w+)=(\S+)", line):
                params[key.lower()] = spice_value(val)
    return params


def test_norton_loop_gain_in_ngspice_against_series_source(loop_dir):
    p = deck_params("loop_norton.sp")
    plot = read_plot(loop_dir / "loop_norton.raw", "ac")
    f = plot.vec("frequency")
    v = plot.vec
    t_norton = norton_loop_gain(v("v(av)"), v("v(bv)"), p["iac"], v("v(ai)"), v("v(bi)"),
                                p["iac"], p["rs"])
    # ideal Middlebrook: series source + at b, and a 0 V source reading the driver current
    tv = -v("v(ms)") / v("v(bs)")
    iy = -v("i(vmc)")                       # i(vmc) flows from b towards the driver
    t_series = middlebrook(tv, -iy / (p["iac"] + iy))
    s = 1j * TWO_PI * f
    zl = 1 / (1 / p["rl"] + s * p["cl"])
    t_true = (p["gm1"] * p["r1"] * p["ao"] / ((1 + s * p["r1"] * p["c1"]) *
                                               (1 + s * p["r2"] * p["c2"]))
              * zl / (p["ro"] + p["rs"] + zl))
    np.testing.assert_allclose(t_norton, t_series, rtol=1e-6)
    np.testing.assert_allclose(t_norton, t_true, rtol=1e-6)
    # analytic margin: three real poles, DC gain a0
    r12 = p["ro"] + p["rs"]
    a0 = p["gm1"] * p["r1"] * p["ao"] * p["rl"] / (p["rl"] + r12)
    poles = [1 / (TWO_PI * p["r1"] * p["c1"]), 1 / (TWO_PI * p["r2"] * p["c2"]),
             1 / (TWO_PI * p["cl"] * p["rl"] * r12 / (p["rl"] + r12))]
    mag = lambda x: a0 / np.prod([np.hypot(1, x / q) for q in poles])   # noqa: E731
    fu = brentq(lambda x: mag(x) - 1, 1e3, 1e9)
    pm = 180 - np.degrees(sum(np.arctan(fu / q) for q in poles))
    assert unity_gain_freq(f, t_norton) == pytest.approx(fu, rel=2e-3)
    assert phase_margin(f, t_norton) == pytest.approx(pm, abs=0.5)
    assert phase_margin(f, t_norton) == pytest.approx(phase_margin(f, t_series), abs=1e-3)


# P1dB

def tanh_p1db(a_min):
    """Input amplitude where tanh(a)/a is 1 dB under tanh(a_min)/a_min."""
    g0 = np.tanh(a_min) / a_min
    return brentq(lambda a: np.tanh(a) / a - g0 * 10 ** (-1 / 20), a_min * 1.001, 3.0)


@pytest.mark.parametrize("order", ["up", "down", "shuffled"])
def test_p1db_tanh_in_any_order(order):
    a = np.logspace(-2, 0.3, 80)
    b = np.tanh(a)
    if order == "down":
        a, b = a[::-1], b[::-1]
    elif order == "shuffled":
        k = np.random.default_rng(5).permutation(a.size)
        a, b = a[k], b[k]
    assert p1db(a, b) == pytest.approx(tanh_p1db(0.01), rel=2e-3)


def test_p1db_from_tones_through_tanh():
    f0 = 1e6
    t = nonuniform_time(1 / f0, 6, seed=11)
    amps = np.linspace(0.05, 1.5, 30)
    out = [abs(tone(t, np.tanh(a * np.sin(TWO_PI * f0 * t)), f0, 4)) for a in amps]

    def fundamental(a):
        return 2 / np.pi * quad(lambda th: np.tanh(a * np.sin(th)) * np.sin(th), 0, np.pi)[0]
    g0 = fundamental(amps[0]) / amps[0]
    want = brentq(lambda a: fundamental(a) / a - g0 * 10 ** (-1 / 20), 0.1, 1.5)
    assert p1db(amps, out) == pytest.approx(want, rel=0.01)


def test_p1db_failures():
    a = np.array([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        p1db(a, 2 * a)                              # no compression
    with pytest.raises(MeasureError):
        p1db(a[:2], np.tanh(a[:2]))                 # fewer than 3 points
    with pytest.raises(MeasureError):
        p1db(np.array([0.1, 0.0, 3.0]), np.array([0.1, 0.0, 0.5]))


# settling

def settle_grid(seed=2):
    return nonuniform_time(1e-6, 20, per_period=50, seed=seed)     # 0..20 us, ~20 ns steps


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_settle_time_exponential_both_edges(edge):
    t = settle_grid()
    t0, tau = 2e-6, 1e-6
    x = np.exp(-np.clip(t - t0, 0, None) / tau)
    v = 1 - x if edge == "rising" else x
    assert settle_time(t, v, t0, 1e-3) == pytest.approx(tau * np.log(1e3), rel=1e-3)
    final = 1.0 if edge == "rising" else 0.0
    assert settle_time(t, v, t0, 1e-3, final=final) == pytest.approx(tau * np.log(1e3),
                                                                      rel=1e-3)


def test_settle_time_ringing_counts_the_last_exit():
    t0, tau, fr = 1e-6, 2e-6, 1e6
    tol = np.exp(-8e-6 / tau) / 1.1       # the peak near 8 us exceeds tol, the next does not

    def wave(x):
        d = np.clip(x - t0, 0, None)
        return 1 - np.exp(-d / tau) * np.cos(TWO_PI * fr * d)
    dense = np.linspace(t0, 20e-6, 2_000_001)
    last = dense[np.flatnonzero(np.abs(wave(dense) - 1) > tol)[-1]]
    t = settle_grid(seed=4)
    got = settle_time(t, wave(t), t0, tol, final=1.0)
    assert got == pytest.approx(last - t0, abs=5e-9)
    assert got > tau * np.log(1 / tol) * 0.8          # not the first entry into the band


def test_settle_time_failures():
    t = settle_grid()
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 25e-6, 1e-3)           # record ends before t0
    with pytest.raises(MeasureError):
        settle_time(t, t / t[-1], 1e-6, 1e-3)                  # still ramping at the end
    with pytest.raises(MeasureError):
        settle_time(t, np.where(t > 5e-6, np.nan, 0.0), 1e-6, 1e-3)


# raw files written by ngspice

RC_FC = 1 / (TWO_PI * 1e3 * 1e-9)


@pytest.mark.parametrize("name", ["rc_ac_bin.raw", "rc_ac_ascii.raw"])
def test_raw_ac_rc_corner(rc_dir, name):
    plot = read_plot(rc_dir / name)
    assert plot.name == "AC Analysis" and plot.flags == "complex"
    assert plot.scale == "frequency"
    assert set(plot.vars) == {"frequency", "v(in)", "v(out)"}
    f = plot.vec("frequency")
    assert f.dtype == float and plot.vec("V(OUT)").dtype == complex
    h = plot.vec("v(out)") / plot.vec("v(in)")
    assert bandwidth_3db(f, h, 1e3) == pytest.approx(RC_FC, rel=1e-3)
    want = 1 / (1 + 1j * 1e5 / RC_FC)
    assert abs(value_at(f, h, 1e5) - want) < 1e-4


def test_raw_binary_and_ascii_agree(rc_dir):
    for kind in ("ac", "tran"):
        b = read_plot(rc_dir / f"rc_{kind}_bin.raw")
        a = read_plot(rc_dir / f"rc_{kind}_ascii.raw")
        assert list(a.vars) == list(b.vars)
        for key in b.vars:
            np.testing.assert_allclose(a.vars[key], b.vars[key], rtol=1e-13, atol=1e-300)


@pytest.mark.parametrize("name", ["rc_tran_bin.raw", "rc_tran_ascii.raw"])
def test_raw_tran_tone_through_rc(rc_dir, name):
    plot = read_plot(rc_dir / name)
    assert plot.flags == "real" and plot.scale == "time"
    t = plot.vec("time")
    assert t.dtype == float and np.ptp(np.diff(t)) > 0           # ngspice steps vary
    g = tone(t, plot.vec("v(out)"), 1e5, 5) / tone(t, plot.vec("v(in)"), 1e5, 5)
    want = 1 / (1 + 1j * 1e5 / RC_FC)
    assert gain_db(g) == pytest.approx(gain_db(want), abs=0.01)
    assert np.degrees(np.angle(g)) == pytest.approx(np.degrees(np.angle(want)), abs=0.05)


def test_raw_appended_plots(rc_dir):
    path = rc_dir / "rc_both.raw"
    plots = read_raw(path)
    assert [p.name for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert read_plot(path, "tran").scale == "time"
    assert read_plot(path, "AC").scale == "frequency"
    np.testing.assert_array_equal(read_plot(path, "ac").vec("v(out)"),
                                  read_plot(rc_dir / "rc_ac_bin.raw").vec("v(out)"))
    for name in (None, "analysis", "noise"):                   # ambiguous or absent
        with pytest.raises(MeasureError):
            read_plot(path, name)
    with pytest.raises(MeasureError):
        read_plot(path, "ac").vec("v(nowhere)")


def _sub(old, new):
    def edit(data):
        assert old in data, old
        return data.replace(old, new, 1)
    return edit


def _points(delta):
    def edit(data):
        m = re.search(rb"No\. Points: (\d+)", data)
        assert m
        return data[:m.start(1)] + str(int(m.group(1)) + delta).encode() + data[m.end(1):]
    return edit


def _vars(delta):
    def edit(data):
        m = re.search(rb"No\. Variables: (\d+)", data)
        assert m
        return data[:m.start(1)] + str(int(m.group(1)) + delta).encode() + data[m.end(1):]
    return edit


def _binary_value(value):
    def edit(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n") + 8 * 10
        return data[:start] + struct.pack("<d", value) + data[start + 8:]
    return edit


def _ascii_value(text):
    def edit(data):
        lines = data.split(b"\n")
        k = next(i for i, ln in enumerate(lines) if ln.startswith(b" 5\t"))
        lines[k + 1] = b"\t" + text
        return b"\n".join(lines)
    return edit


COMMON_GARBLES = {
    "title line lost": lambda d: d[d.index(b"\n") + 1:],
    "header key misspelt": _sub(b"No. Variables", b"No. Varaibles"),
    "plotname key misspelt": _sub(b"Plotname:", b"Plotnmae:"),
    "flags unknown": _sub(b"Flags: ", b"Flags: padded odd "),
    "non-text header": _sub(b"Title: ", b"Title: \xff\xfe"),
    "variable index wrong": _sub(b"\t2\tv(out)", b"\t7\tv(out)"),
    "points +1": _points(+1),
    "points -1": _points(-1),
    "points 0": _points(-251),
    "variables +1": _vars(+1),
    "variables -1": _vars(-1),
}
BINARY_GARBLES = {
    "data truncated by one value": lambda d: d[:-8],
    "data truncated mid value": lambda d: d[:-3],
    "data section marker lost": _sub(b"Binary:", b"Bianry:"),
    "NaN in data": _binary_value(float("nan")),
    "inf in data": _binary_value(float("inf")),
    "junk after data": lambda d: d + b"\x00\x01junk",
}
ASCII_GARBLES = {
    "data truncated": lambda d: d[:len(d) // 2],
    "data section marker lost": _sub(b"Values:", b"Valeus:"),
    "text in a number": _ascii_value(b"1.5e-3volt,0.0"),
    "word for a number": _ascii_value(b"abc,0.0"),
    "nan in data": _ascii_value(b"nan,0.0"),
    "complex value without imaginary part": _ascii_value(b"1.5e-3"),
    "junk line after data": lambda d: d + b" 999\t1.0,0.0\n",
}


def _cases():
    for name, edit in {**COMMON_GARBLES, **BINARY_GARBLES}.items():
        yield pytest.param("rc_ac_bin.raw", edit, id=f"ac binary: {name}")
    for name, edit in {**COMMON_GARBLES, **ASCII_GARBLES}.items():
        yield pytest.param("rc_ac_ascii.raw", edit, id=f"ac ascii: {name}")
    for name in ("points +1", "variables -1", "non-text header"):
        yield pytest.param("rc_tran_bin.raw", COMMON_GARBLES[name], id=f"tran binary: {name}")
    yield pytest.param("rc_tran_ascii.raw", _ascii_value(b"0.5,0.5"),
                       id="tran ascii: complex value in a real plot")
    yield pytest.param("rc_both.raw", _points(+1), id="appended: first plot points +1")
    yield pytest.param("rc_both.raw", _points(-1), id="appended: first plot points -1")


@pytest.mark.parametrize("source, edit", list(_cases()))
def test_garbled_raw_file_fails(rc_dir, tmp_path, source, edit):
    data = (rc_dir / source).read_bytes()
    read_raw(rc_dir / source)                                  # the clean file reads
    bad = tmp_path / source
    bad.write_bytes(edit(data))
    assert bad.read_bytes() != data
    with pytest.raises(MeasureError):
        read_raw(bad)


def test_missing_and_empty_raw_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "nowhere.raw")
    for content in (b"", b"\n \n"):
        empty = tmp_path / "empty.raw"
        empty.write_bytes(content)
        with pytest.raises(MeasureError):
            read_raw(empty)
    with pytest.raises(MeasureError):
        read_plot(tmp_path)                                    # a folder, not a file


def test_plot_is_a_dataclass_with_the_named_fields():
    p = Plot(title="t", name="AC Analysis", flags="complex", scale="frequency",
             vars={"frequency": np.array([1.0])})
    assert (p.title, p.name, p.flags, p.scale) == ("t", "AC Analysis", "complex", "frequency")
