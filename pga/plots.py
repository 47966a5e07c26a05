"""Main curves of the datasheet from a sign-off run: python3 -m pga.plots [RUN] [OUT]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pga import measure as m  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")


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


def response(run, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        f_parts, h_parts = [], []
        for bench, keep in (("hp", lambda f: f < 1e5), ("bw", lambda f: f >= 1e5)):
            p = m.read_plot(run / "spec" / bench / c / f"{bench}.raw")
            f = np.real(p.vars["frequency"])
            k = keep(f)
            f_parts.append(f[k])
            h_parts.append(chip_gain(p)[k])
        ax.semilogx(np.concatenate(f_parts), m.gain_db(np.concatenate(h_parts)), label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(10, 35)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title(f"code 30 (hp and bw benches)\n{netlist_kind(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response_code30.png", dpi=90)


def per_code(run, out):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    for c in CORNERS:
        plots = m.read_raw(run / "spec" / "steps" / c / "steps.raw")
        g = np.array([m.gain_db(chip_gain(p))[0] for p in plots])
        a1.plot(range(len(g)), g, ".-", label=c)
        a2.plot(range(1, len(g)), m.steps_db(g), ".-", label=c)
    a1.set_ylabel("gain at 1 MHz (dB)")
    a2.set_ylabel("step (dB)")
    a2.axhline(0.7, color="k", lw=0.6)
    a2.axhline(1.3, color="k", lw=0.6)
    a2.set_xlabel("code")
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
    a1.legend()
    kind = netlist_kind(run)
    a1.set_title(f"gain and adjacent steps (steps bench)\n{kind}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "gain_per_code.png", dpi=90)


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
