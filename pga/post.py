"""Post steps of the pga benches: the run folder's raw file in, `figure = value` lines out."""

import os
import sys
from pathlib import Path

import numpy as np

from pga import measure as m

FREF = 1e6  # the specification's reference frequency for gain, bandwidth and noise
FTHD = 2e6  # the THD row's tone
THD_OUT = 0.5  # the THD row's output, V peak differential
CODES = range(46)  # every code of the chip
RESPONSE_CODES = (0, 15, 30, 45)  # the response bench's codes, in its order
HP_CODES = tuple(range(0, 46, 5))  # the hp bench's codes, in its order


def run_dir():
    """The bench's run folder, from $SIGNOFF_DIR (or the current folder by hand)."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def raw_plots(bench, count, what=""):
    """The plots of the bench's raw file, which must hold exactly count of them."""
    plots = m.read_raw(run_dir() / f"{bench}.raw")
    if len(plots) != count:
        more = f" ({what})" if what else ""
        raise m.MeasureError(f"{bench}.raw holds {len(plots)} plots, not {count}{more}")
    return plots


def fig(name, value):
    """Print one figure as signoff reads it."""
    if not np.isfinite(value):
        raise m.MeasureError(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.6g}")


def chip_gain(plot):
    """H = v(outp,outn) / v(inp,inn) of one .ac plot."""
    v = plot.vars
    return m.diff(v["v(outp)"], v["v(outn)"]) / m.diff(v["v(inp)"], v["v(inn)"])


def steps():
    plots = raw_plots("steps", len(CODES), "codes 0..45")
    gains = np.array([m.gain_db(chip_gain(p))[0] for p in plots])
    for code, g in enumerate(gains):
        print(f"code {code:2d}: {g:7.3f} dB at 1 MHz")
    lo, hi = m.step_extremes(gains)
    k_lo = int(np.argmin(m.steps_db(gains)))
    k_hi = int(np.argmax(m.steps_db(gains)))
    print(f"smallest step {k_lo}->{k_lo + 1}, largest step {k_hi}->{k_hi + 1}")
    fig("step_min_db", lo)
    fig("step_max_db", hi)


def tap_steps(bench):
    """One stage's gain at taps 0..15 from the bench's 16 plots; prints the worst step error."""
    plots = raw_plots(bench, 16, "taps 0..15")
    gains = np.array([m.gain_db(chip_gain(p))[0] for p in plots])
    for tap, g in enumerate(gains):
        print(f"tap {tap:2d}: {g:7.3f} dB at 1 MHz")
    fig("step_err_db", m.step_error_db(gains))


def stage_steps():
    tap_steps("stage_steps")


def stage3_steps():
    tap_steps("stage3_steps")


def bw():
    plots = raw_plots("bw", 2, "codes 30, 45")
    for name, code, p in (("bw_mhz", 30, plots[0]), ("bw45_mhz", 45, plots[1])):
        f = np.real(p.vars["frequency"])
        h = chip_gain(p)
        print(f"code {code}: gain at 1 MHz {m.gain_db(m.value_at(f, h, FREF)):.3f} dB")
        fig(name, m.bandwidth_3db(f, h, FREF) / 1e6)


def response():
    plots = raw_plots("response", len(RESPONSE_CODES), "codes 0, 15, 30, 45")
    peaks = []
    for code, p in zip(RESPONSE_CODES, plots):
        f = np.real(p.vars["frequency"])
        h = chip_gain(p)
        peak, f_peak = m.peaking(f, h, FREF)
        print(f"code {code:2d}: {m.gain_db(m.value_at(f, h, FREF)):.3f} dB at 1 MHz, peak "
              f"{peak:.3f} dB at {f_peak / 1e6:.1f} MHz, -3 dB at "
              f"{m.bandwidth_3db(f, h, FREF) / 1e6:.1f} MHz")
        peaks.append(peak)
    fig("peak_db", max(peaks))


def hp():
    plots = raw_plots("hp", len(HP_CODES), "codes 0, 5, .. 45")
    # The loop's sign does not depend on the code (the selects move only the integrator's R
    # and stage 3's gain), so the phase check that refuses a wrong-signed loop is made at code
    # 30, the locked row's; at the other codes the phase is printed. A corner that rises
    # towards 1 MHz reads less than 45 degrees there, and its figure still fails its row.
    corners = {}
    for code, p in zip(HP_CODES, plots):
        f = np.real(p.vars["frequency"])
        h = chip_gain(p)
        fc, phase = m.highpass_corner(f, h, FREF)
        rule = " (must be 45 +- 15)" if code == 30 else ""
        print(f"code {code}: corner {fc / 1e3:.2f} kHz, phase there relative to 1 MHz {phase:.1f} deg"
              f"{rule}")
        if code == 30:
            m.check_hp_phase(phase)
        corners[code] = fc
    fig("hp_khz", corners[30] / 1e3)
    fig("hp15_khz", corners[15] / 1e3)
    fig("hp45_khz", corners[45] / 1e3)
    fig("hp45_track_pct", 100 * abs(m.ratio_error(corners[45], corners[30])))


def dcoc_hp():
    plot = raw_plots("dcoc_hp", 1, "one .ac plot")[0]
    f = np.real(plot.vec("frequency"))
    sense = m.diff(plot.vec("v(senp)"), plot.vec("v(senn)"))
    h = sense / m.diff(plot.vec("v(sigp)"), plot.vec("v(sign)"))
    fc, phase = m.highpass_corner(f, h, FREF)
    print(f"gain at 1 MHz {m.gain_db(m.value_at(f, h, FREF)):.3f} dB; corner {fc / 1e3:.2f} kHz, "
          f"phase there relative to 1 MHz {phase:.1f} deg (must be 45 +- 15)")
    fc, _ = m.highpass_first_order(f, h, FREF)
    fig("hp_khz", fc / 1e3)


def p1db():
    plots = m.read_raw(run_dir() / "p1db.raw")
    if len(plots) < 3:
        raise m.MeasureError(f"p1db.raw holds {len(plots)} plots, fewer than 3")
    a_in, a_out = [], []
    for p in plots:
        t = np.real(p.vars["time"])
        v = p.vars
        a_in.append(abs(m.tone(t, m.diff(v["v(inp)"], v["v(inn)"]), FREF, 3)))
        a_out.append(abs(m.tone(t, m.diff(v["v(outp)"], v["v(outn)"]), FREF, 3)))
    for ai, ao in zip(a_in, a_out):
        print(f"in {ai:.4f} V peak: gain {20 * np.log10(ao / ai):.3f} dB")
    fig("p1db_in_v", m.p1db(np.array(a_in), np.array(a_out)))


def offset():
    plots = raw_plots("offset", 4, "codes 30 and 45, each +5 mV and -5 mV")
    offset_at(30, plots[:2], "")
    offset_at(45, plots[2:], "45")


def offset_at(code, plots, tag):
    """Output offset and vint - vref, the worse of the two input polarities, at one code."""
    offsets, vints = [], []
    for pol, p in zip(("+5 mV", "-5 mV"), plots):
        t = np.real(p.vars["time"])
        v = p.vars
        window = t >= t[-1] - 2e-6
        if window.sum() < 5:
            raise m.MeasureError("offset.raw: fewer than 5 points in the last 2 us")
        vod = np.mean(m.diff(v["v(outp)"], v["v(outn)"])[window])
        vint = np.mean(m.diff(v["v(xdut.xdcoc.vint)"], v["v(xdut.vref)"])[window])
        print(f"code {code}, input DC {pol}: output offset {vod * 1e3:.3f} mV, vint - vref {vint:.4f} V")
        offsets.append(vod * 1e3)
        vints.append(vint)
    fig(f"offset{tag}_mv", abs(m.worst(offsets)))
    fig(f"vint{tag}_v", abs(m.worst(vints)))


def chain():
    p = m.read_plot(run_dir() / "chain.raw")
    t = np.real(p.vars["time"])
    v = p.vars
    vin = m.diff(v["v(inp)"], v["v(inn)"])
    vout = m.diff(v["v(outp)"], v["v(outn)"])
    g = m.tone(t, vout, FREF, 5) / m.tone(t, vin, FREF, 5)
    print(f"phase of the gain at 1 MHz: {np.degrees(np.angle(g)):.1f} deg")
    fig("gain_db", float(m.gain_db(g)))
    # settling: the output common mode, and the period-by-period mean of the
    # differential output (the tone averages out over whole periods)
    t_ramp = 1e-6
    period = 1 / FREF
    tu = np.arange(0, t[-1], period / 64)
    cm = np.interp(tu, t, 0.5 * (np.real(v["v(outp)"]) + np.real(v["v(outn)"])))
    dm = np.interp(tu, t, np.real(vout))
    kernel = np.ones(64) / 64
    dm_mean = np.convolve(dm, kernel, mode="valid")
    t_mean = tu[63:]
    t_cm = m.settle_time(tu, cm, t_ramp, 10e-3)
    t_dm = m.settle_time(t_mean, dm_mean, t_ramp, 5e-3)
    print(f"common mode settled {t_cm * 1e6:.2f} us, differential mean {t_dm * 1e6:.2f} us"
          " after the ramp")
    fig("startup_us", max(t_cm, t_dm) * 1e6)


def norton_runs(plots, a, b, ref="rref"):
    """Loop gain from a Norton-form double injection: plots (run v, run i)."""
    pv, pi = plots
    f = np.real(pv.vars["frequency"])
    # impedance of the reference copy of the break resistor, driven by 1 A AC
    r = pv.vars[f"v({ref})"] - pv.vars[f"v({ref.replace('rref', 'rlo')})"]
    t = m.norton_loop_gain(pv.vars[a], pv.vars[b], 1.0,
                           pi.vars[a], pi.vars[b], 1.0, r)
    return f, t


def thd():
    p = m.read_plot(run_dir() / "thd.raw")
    t = np.real(p.vars["time"])
    v = p.vars
    vout = m.diff(v["v(outp)"], v["v(outn)"])
    vin = m.diff(v["v(inp)"], v["v(inn)"])
    a_out = abs(m.tone(t, vout, FTHD, 20))
    a_in = abs(m.tone(t, vin, FTHD, 20))
    print(f"tone: {a_in * 1e3:.2f} mV peak in, {a_out:.4f} V peak out ({m.gain_db(a_out / a_in):.2f} dB)")
    if abs(a_out - THD_OUT) > 0.05 * THD_OUT:
        raise m.MeasureError(f"output tone {a_out:.4f} V peak, not {THD_OUT} V +- 5 %")
    fig("thd_dbc", m.thd_dbc(t, vout, FTHD, 20))


def cmfb_loop():
    plots = raw_plots("cmfb_loop", 6, "runs v and i of stages 1, 2 and 3")
    pms = []
    for n in (1, 2, 3):
        stage = f"xs{n}"
        a = f"v(xdut.{stage}.cmfb_out)"
        b = f"v(xdut.{stage}.pgate)"
        f, t = norton_runs(plots[2 * n - 2:2 * n], a, b, ref=f"rref{n}")
        pm = m.phase_margin(f, t)
        fu = m.unity_gain_freq(f, t)
        print(f"stage {stage}: DC loop gain {m.gain_db(t[0]):.1f} dB, unity gain at"
              f" {fu / 1e6:.2f} MHz, phase margin {pm:.1f} deg")
        pms.append(pm)
    fig("pm_deg", min(pms))


def ota_loop():
    plots = raw_plots("ota_loop", 2)
    pv, pi = plots
    f = np.real(pv.vars["frequency"])
    # x: the OTA's inverting input side (fbx); y: the OTA output side (out).
    tv = -pv.vars["v(out)"] / pv.vars["v(fbx)"]
    # i(vinj) flows from x through vinj into y; Middlebrook's iy is the current that
    # arrives at the injection node from the driver (y), so iy = -i(vinj), and the
    # 1 A injected at x splits into ix (into x's side) and -iy: ix = 1 + iy.
    iy = -pi.vars["i(iy)"]
    ix = 1.0 + iy
    ti = -iy / ix
    t = m.middlebrook(tv, ti)
    pm = m.phase_margin(f, t)
    print(f"DC loop gain {m.gain_db(t[0]):.1f} dB, unity gain at"
          f" {m.unity_gain_freq(f, t) / 1e6:.2f} MHz")
    fig("pm_deg", pm)


def dcoc_loop():
    plots = raw_plots("dcoc_loop", 2)
    f, t = norton_runs(plots, "v(xdut.xdcoc.vint)", "v(xdut.xdcoc.vintg)")
    try:
        pm = m.phase_margin(f, t)
        gm = m.gain_margin(f, t)
    except m.LoopSignError as err:
        # A positive loop has no margin: print the figures of a loop that is already
        # unstable, so that both rows fail rather than go unjudged.
        print(f"no margin: {err}; T(1 Hz) = {t[0]:.3g}")
        fig("pm_deg", -180.0)
        fig("gm_db", -float(m.gain_db(t[0])))
        return
    print(f"DC loop gain {m.gain_db(t[0]):.1f} dB, unity gain at"
          f" {m.unity_gain_freq(f, t) / 1e3:.1f} kHz")
    fig("pm_deg", pm)
    fig("gm_db", gm)


def headroom():
    plots = raw_plots("headroom", 4, "code 0, code 15, code 30, code 45")
    worst = {"tail": [], "pmos": [], "switch": []}
    # the on-switches of each run: none at code 0, stage 2's tap 15 at code 15, stages 1 and 2's
    # at code 30, every stage's at code 45
    on = {0: (), 15: ("xs2",), 30: ("xs1", "xs2"), 45: ("xs1", "xs2", "xs3")}
    for (code, f0), p in zip(((0, 1e6), (15, 2e6), (30, 1e6), (45, 1e6)), plots):
        t = np.real(p.vars["time"])
        window = t >= t[-1] - 2 / f0
        if window.sum() < 20:
            raise m.MeasureError("headroom.raw: fewer than 20 points in the last two periods")
        names = sorted(k for k in p.vars if k.startswith("v(@n."))
        if len(names) != 19:
            raise m.MeasureError(f"headroom.raw: {len(names)} device vectors, not 19")
        for k in names:
            device = k[len("v(@n."):].split(".nsg13")[0]
            low = float(np.min(np.real(p.vars[k])[window]))
            kind = "switch" if "[vgt]" in k else ("pmos" if "pmos" in k else "tail")
            if kind == "switch" and device.split(".")[1] not in on[code]:
                continue
            what = "vgs - vth" if kind == "switch" else "vds - vdsat"
            print(f"code {code:2d}: {device:24s} {what} at least {low:.3f} V")
            worst[kind].append(low)
    fig("tail_headroom_v", min(worst["tail"]))
    fig("pmos_headroom_v", min(worst["pmos"]))
    fig("switch_overdrive_v", min(worst["switch"]))


IBIAS = 20e-6  # the bias input, A
BIAS_OUTPUTS = ("gs1", "gs2", "gs3", "dcoc", "buf")  # the bias block's outputs


def copy_errors_pct(currents, ref=IBIAS):
    """Each copy's deviation from ref in percent, and the largest magnitude among them."""
    if not currents:
        raise m.MeasureError("no block currents")
    dev = {}
    for name, i in currents.items():
        i = m._scalar(i, f"current of {name}")
        dev[name] = (abs(i) / ref - 1) * 100
    return dev, abs(m.worst(list(dev.values())))


def bias_out():
    plot = raw_plots("bias_out", 1, "one operating point")[0]
    currents = {name: np.real(plot.vec(f"i(vm_{name})")[0]) for name in BIAS_OUTPUTS}
    dev, err = copy_errors_pct(currents)
    for name in BIAS_OUTPUTS:
        print(f"ib_{name}: {abs(currents[name]) * 1e6:7.3f} uA, {dev[name]:+6.2f} %")
    fig("err_pct", err)


def buffer_ac():
    plot = raw_plots("buffer_ac", 1, "one .ac")[0]
    f = np.real(plot.vars["frequency"])
    h = m.buffer_gain(plot.vars)
    print(f"gain at 1 MHz {m.gain_db(m.value_at(f, h, FREF)):.3f} dB")
    fig("bw_mhz", m.bandwidth_3db(f, h, FREF) / 1e6)


BENCHES = {
    "steps": steps, "bw": bw, "hp": hp, "p1db": p1db, "offset": offset, "chain": chain,
    "cmfb_loop": cmfb_loop, "ota_loop": ota_loop, "dcoc_loop": dcoc_loop, "dcoc_hp": dcoc_hp,
    "headroom": headroom, "stage_steps": stage_steps, "stage3_steps": stage3_steps, "thd": thd,
    "response": response, "bias_out": bias_out, "buffer_ac": buffer_ac,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pga.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except m.MeasureError as err:
        print(f"{argv[1]}: cannot measure: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
