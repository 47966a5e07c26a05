"""Curves of the datasheet from a sign-off run; python3 -m pga.plots [RUN] [OUT] draws three."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from pga import measure as m  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
FREF = 1e6
CODES = range(46)  # every code of the chip, the steps bench's order
RESPONSE_CODES = (0, 15, 30, 45)  # the response bench's codes, in its order
HP_CODES = tuple(range(0, 46, 5))  # the hp bench's codes, in its order
BW_CODES = (30, 45)  # the bw bench's codes, in its order


def netlist_kind(run):
    """Which blocks the run simulated extracted and which as schematics (its netlists folder)."""
    folder = run / "netlists"
    names = sorted(p.name for p in folder.glob("*.spice"))
    if not names:
        raise m.MeasureError(f"{folder}: no netlists")
    schematic = [n[: -len(".schematic.spice")] for n in names if n.endswith(".schematic.spice")]
    extracted = [n[: -len(".spice")] for n in names if not n.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


def chip_gain(p):
    """H = v(outp,outn) / v(inp,inn) of one .ac plot."""
    v = p.vars
    return m.diff(v["v(outp)"], v["v(outn)"]) / m.diff(v["v(inp)"], v["v(inn)"])


def bench_plots(run, bench, corner, codes):
    """The .ac plots of a bench that sweeps codes, one per code in its order."""
    path = run / "spec" / bench / corner / f"{bench}.raw"
    plots = m.read_raw(path)
    if len(plots) != len(codes):
        raise m.MeasureError(f"{path} holds {len(plots)} plots, not {len(codes)} (codes "
                             f"{', '.join(str(c) for c in codes)})")
    return dict(zip(codes, plots))


def response(run, out):
    """Codes 30 (solid) and 45 (dashed) at the four corners: hp bench below 100 kHz, bw above."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        low, high = bench_plots(run, "hp", c, HP_CODES), bench_plots(run, "bw", c, BW_CODES)
        color = None
        for code, style in ((30, "-"), (45, "--")):
            f_parts, h_parts = [], []
            for p, keep in ((low[code], lambda f: f < 1e5), (high[code], lambda f: f >= 1e5)):
                f = np.real(p.vars["frequency"])
                k = keep(f)
                f_parts.append(f[k])
                h_parts.append(chip_gain(p)[k])
            line, = ax.semilogx(np.concatenate(f_parts), m.gain_db(np.concatenate(h_parts)), style,
                                color=color, label=c if code == 30 else None)
            color = line.get_color()
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(10, 50)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title(f"codes 30 (solid) and 45 (dashed) (hp and bw benches)\n{netlist_kind(run)}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response_code30.png", dpi=90)
    plt.close(fig)


def per_code(run, out):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    for c in CORNERS:
        plots = m.read_raw(run / "spec" / "steps" / c / "steps.raw")
        if len(plots) != len(CODES):
            raise m.MeasureError(f"steps.raw at {c} holds {len(plots)} plots, not {len(CODES)}")
        g = np.array([m.gain_db(chip_gain(p))[0] for p in plots])
        a1.plot(range(len(g)), g, ".-", label=c)
        a2.plot(range(1, len(g)), m.steps_db(g) - 1.0, ".-", label=c)
    a1.set_ylabel("gain at 1 MHz (dB)")
    a2.set_ylabel("step - 1 dB (dB)")
    a2.axhline(-0.3, color="k", lw=0.6)
    a2.axhline(0.3, color="k", lw=0.6)
    a2.set_xlabel("code (step n is code n-1 to n)")
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
    a1.legend()
    kind = netlist_kind(run)
    a1.set_title(f"gain and step error, limits 0.7 .. 1.3 dB a step (steps bench)\n{kind}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "gain_per_code.png", dpi=90)
    plt.close(fig)


def startup(run, out):
    p = m.read_plot(run / "spec" / "chain" / "tt" / "chain.raw")
    t = np.real(p.vars["time"]) * 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(t, np.real(p.vars["v(outp)"]), lw=0.6, label="outp")
    ax.plot(t, np.real(p.vars["v(outn)"]), lw=0.6, label="outn")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.grid(True, alpha=0.3)
    ax.legend()
    kind = netlist_kind(run)
    ax.set_title("start-up from a 1 us supply ramp, code 30, 10 mV 1 MHz input, tt (chain bench)"
                 f"\n{kind}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "startup_tt.png", dpi=90)
    plt.close(fig)


def chain_codes(run, out):
    """The chain's response at the model bench's sweep codes at tt, from its chain_ac.raw."""
    from pga.model_bench import SWEEP_CODES
    path = run / "spec" / "model" / "tt" / "chain_ac.raw"
    plots = m.read_raw(path)
    words = ", ".join(str(c) for c in SWEEP_CODES)
    if len(plots) != len(SWEEP_CODES):
        raise m.MeasureError(f"{path} holds {len(plots)} plots, not {len(SWEEP_CODES)} "
                             f"(codes {words})")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for code, p in zip(SWEEP_CODES, plots):
        f = np.real(p.vec("frequency"))
        ax.semilogx(f, m.gain_db(chip_gain(p)), label=f"code {code}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-20, 55)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"codes {words} at tt (model bench, chain .ac)\n{netlist_kind(run)}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response_codes.png", dpi=90)
    plt.close(fig)


def response_corners(run, out):
    """The chain's response at codes 0, 15, 30, 45, one panel a corner, from the response bench."""
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.4), sharex=True, sharey=True)
    for ax, c in zip(axes.ravel(), CORNERS):
        for code, p in bench_plots(run, "response", c, RESPONSE_CODES).items():
            f = np.real(p.vec("frequency"))
            h = chip_gain(p)
            peak, _ = m.peaking(f, h, FREF)
            ax.semilogx(f, m.gain_db(h), label=f"code {code}: peak {peak:.2f} dB")
        ax.set_title(c, fontsize=8)
        ax.set_xlim(1e5, 5e8)
        ax.set_ylim(-15, 50)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, loc="lower left")
    for ax in axes[1]:
        ax.set_xlabel("frequency (Hz)")
    for ax in axes[:, 0]:
        ax.set_ylabel("gain (dB)")
    fig.suptitle("codes 0, 15, 30, 45 at the four corners, peaking over the gain at 1 MHz "
                 f"(response bench)\n{netlist_kind(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response_corners.png", dpi=90)
    plt.close(fig)


def highpass(run, out):
    """Gain relative to 1 MHz around the offset loop's high-pass corner, codes 30 and 45."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        plots = bench_plots(run, "hp", c, HP_CODES)
        color = None
        for code, style in ((30, "-"), (45, "--")):
            p = plots[code]
            f = np.real(p.vec("frequency"))
            h = chip_gain(p)
            rel = m.gain_db(h) - m.gain_db(m.value_at(f, h, FREF))
            fc, _ = m.highpass_corner(f, h, FREF)
            line, = ax.semilogx(f, rel, style, color=color, label=f"{c}, code {code}: {fc / 1e3:.0f} kHz")
            color = line.get_color()
            ax.plot(fc, -m.HALF_POWER_DB, "o", color=color, ms=4)
    ax.axhline(-m.HALF_POWER_DB, color="k", lw=0.6)
    ax.set_xlim(1e3, 1e7)
    ax.set_ylim(-25, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain relative to 1 MHz (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"high-pass corner at codes 30 (solid) and 45 (dashed), limits 50 .. 400 kHz "
                 f"(hp bench)\n{netlist_kind(run)}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "highpass.png", dpi=90)
    plt.close(fig)


def highpass_codes(run, out):
    """The high-pass corner against code at the four corners, from the hp bench."""
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        corners = []
        for code, p in bench_plots(run, "hp", c, HP_CODES).items():
            fc, _ = m.highpass_corner(np.real(p.vec("frequency")), chip_gain(p), FREF)
            corners.append(fc / 1e3)
        ax.plot(HP_CODES, corners, ".-", label=c)
    ax.axhspan(50, 400, color="k", alpha=0.06)
    ax.set_xlabel("code")
    ax.set_ylabel("high-pass corner (kHz)")
    ax.set_yscale("log")
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("high-pass corner against code; shaded: the 50 .. 400 kHz window of codes 30 "
                 f"and 45 (hp bench)\n{netlist_kind(run)}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "highpass_codes.png", dpi=90)
    plt.close(fig)


def noise_corners(run):
    """The corners at which the run holds the noise bench's spectrum, in CORNERS order."""
    found = [c for c in CORNERS if (run / "spec" / "noise" / c / "noise.raw").is_file()]
    if not found:
        raise m.MeasureError(f"{run / 'spec' / 'noise'}: no corner holds noise.raw")
    return found


def noise_density(run, out):
    """Input-referred noise density against frequency, code 30, at the corners the run holds."""
    corners = noise_corners(run)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in corners:
        p = m.read_plot(run / "spec" / "noise" / c / "noise.raw")
        f = np.real(p.vec("frequency"))
        vn = np.real(p.vec("inoise_spectrum")) * 1e9
        line, = ax.loglog(f, vn, label=c)
        ax.plot(FREF, m.value_at(f, vn, FREF), "o", color=line.get_color(), ms=4)
    ax.axhline(18, color="k", lw=0.6)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"input-referred noise, code 30, limit 18 nV/rtHz at 1 MHz, slow (noise bench, "
                 f"{', '.join(corners)})\n{netlist_kind(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "noise.png", dpi=90)
    plt.close(fig)


def compression(run, out):
    """Output against input amplitude at code 0, 1 MHz; dashed: the small-signal gain less 1 dB."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        plots = m.read_raw(run / "spec" / "p1db" / c / "p1db.raw")
        if len(plots) < 3:
            raise m.MeasureError(f"p1db.raw at {c} holds {len(plots)} plots, fewer than 3")
        a_in, a_out = [], []
        for p in plots:
            t = np.real(p.vec("time"))
            v = p.vars
            a_in.append(abs(m.tone(t, m.diff(v["v(inp)"], v["v(inn)"]), FREF, 3)))
            a_out.append(abs(m.tone(t, m.diff(v["v(outp)"], v["v(outn)"]), FREF, 3)))
        a_in, a_out = np.array(a_in), np.array(a_out)
        k = np.argsort(a_in)
        a_in, a_out = a_in[k], a_out[k]
        p1 = m.p1db(a_in, a_out)
        line, = ax.plot(a_in, a_out, ".-", label=f"{c}: P1dB {p1:.2f} V")
        g1 = a_out[0] / a_in[0] * 10 ** (-1 / 20)
        x = np.array([0.0, a_in[-1]])
        ax.plot(x, g1 * x, "--", lw=0.6, color=line.get_color())
        ax.plot(p1, g1 * p1, "o", color=line.get_color(), ms=4)
    ax.set_xlabel("input amplitude (V peak differential)")
    ax.set_ylabel("output amplitude (V peak differential)")
    ax.set_xlim(left=0)
    ax.set_ylim(bottom=0)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("compression at code 0, 1 MHz, limit P1dB >= 0.35 V (p1db bench)\n"
                 f"{netlist_kind(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "compression.png", dpi=90)
    plt.close(fig)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/pga")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc")
    out.mkdir(parents=True, exist_ok=True)
    try:
        response(run, out)
        per_code(run, out)
        startup(run, out)
    except m.MeasureError as err:
        print(f"plots: cannot read the run in {run}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
