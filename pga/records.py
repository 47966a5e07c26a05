"""Records on the model, outside CI: the mismatch histograms over every code and SNR against input level.

python3 -m pga.records histograms|snr RUN OUT DOC: RUN is the model bench's folder at typical
(params.json, sweeps.npz), OUT takes the csv tables, DOC the PNGs.
"""

from __future__ import annotations

import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pga import model  # noqa: E402

DRAWS = 4000
SEED = 20261223
BAND = (0.4e6, 15e6)          # the IF band: the high-pass row's top to the bandwidth row
SNR_CODES = (0, 15, 30, 45)


def load(run: Path) -> tuple[model.Chip, model.Geometries, tuple[float, ...], model.Sweeps]:
    for name in ("params.json", "sweeps.npz"):
        if not (run / name).is_file():
            raise model.ModelError(f"{run / name}: missing (run the model bench there first)")
    d = json.loads((run / "params.json").read_text())
    try:
        chip = model.chip_from_dict(d["chip"])
        geos = model.geometries_from_list(d["geometry"])
        v_load = tuple(float(x) for x in d["v_load"])
    except (KeyError, TypeError) as e:
        raise model.ModelError(f"{run / 'params.json'}: not the model bench's parameters ({e})") from None
    with np.load(run / "sweeps.npz") as z:
        sweeps = {k: (z[k][0], z[k][1]) for k in z.files}
    for k in ("s1_t0", "s1_t15", "s2_t0", "s2_t15", "s3_t0", "s3_t15", "buf"):
        if k not in sweeps:
            raise model.ModelError(f"{run / 'sweeps.npz'}: no sweep {k}")
    return chip, geos, v_load, sweeps


def histograms(run: Path, out: Path, doc: Path) -> list[dict]:
    chip, geos, _, _ = load(run)
    nominal = np.array([chip.gain_db(c) for c in model.CODES])
    draws = model.gain_draws(chip, geos, model.Sigma(), DRAWS, SEED)
    err = draws - nominal
    steps = np.diff(draws, axis=1)
    rows = [{"code": c, "nominal_db": nominal[c], "mean_db": err[:, c].mean(), "sigma_db": err[:, c].std(ddof=1),
             "step_mean_db": steps[:, c - 1].mean() if c else "", "step_sigma_db": steps[:, c - 1].std(ddof=1) if c else ""}
            for c in model.CODES]
    write_csv(out / "histograms.csv", rows)

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 3.6))
    ax1.boxplot([err[:, c] for c in model.CODES], positions=list(model.CODES), widths=0.6, showfliers=False)
    ax1.plot(model.CODES, 3 * err.std(axis=0, ddof=1), "r-", lw=1, label="3 sigma")
    ax1.plot(model.CODES, -3 * err.std(axis=0, ddof=1), "r-", lw=1)
    ticks = range(0, len(model.CODES), 5)
    ax1.set_xticks(ticks, [str(c) for c in ticks])
    ax1.set_xlabel("code")
    ax1.set_ylabel("gain error (dB)")
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    for c, colour in ((15, "C0"), (30, "C1"), (45, "C2")):
        ax2.hist(err[:, c], bins=50, alpha=0.6, color=colour, label=f"code {c}: sigma {err[:, c].std(ddof=1):.4f} dB")
    ax2.set_xlabel("gain error at 1 MHz (dB)")
    ax2.set_ylabel("draws")
    ax2.legend(fontsize=7)
    fig.suptitle(f"model at typical, {DRAWS} mismatch draws (seed {SEED}); parameters from {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(doc / "histograms.png", dpi=90)
    plt.close(fig)
    return rows


def band_noise(chip: model.Chip, code: int, points: int = 80) -> tuple[float, float]:
    """Input- and output-referred noise voltage over the band (V rms): the model's density times |H|^2, integrated."""
    f = np.geomspace(*BAND, points)
    s_in = np.array([model.total(model.input_noise(chip, code, x)) for x in f])
    h2 = np.array([chip.gain(code, x) ** 2 for x in f])
    return math.sqrt(np.trapezoid(s_in, f)), math.sqrt(np.trapezoid(s_in * h2, f))


def snr(run: Path, out: Path, doc: Path) -> list[dict]:
    chip, _, _, sweeps = load(run)
    rows = []
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for code in SNR_CODES:
        _, n_out = band_noise(chip, code)
        gain = chip.gain_db(code)
        xs, ys, ds = [], [], []
        for amp in np.geomspace(1e-5, 2.0, 120):
            try:
                c1, c3 = model.chain_cubic(sweeps, code, amp)
            except model.ModelError:
                break          # past the sweeps' range: the curve ends there
            fund = abs(c1 * amp + 0.75 * c3 * amp ** 3)
            h3 = abs(c3) * amp ** 3 / 4.0
            s = 10 * math.log10(fund ** 2 / 2 / n_out ** 2)
            sd = 10 * math.log10(fund ** 2 / 2 / (n_out ** 2 + h3 ** 2 / 2))
            rows.append({"code": code, "gain_db": gain, "vin_peak_v": amp, "vout_peak_v": fund,
                         "noise_out_uv": 1e6 * n_out, "snr_db": s, "sndr_db": sd})
            xs.append(amp)
            ys.append(s)
            ds.append(sd)
        line, = ax.semilogx(xs, ys, label=f"code {code} ({gain:.1f} dB): SNR")
        ax.semilogx(xs, ds, "--", color=line.get_color(), label=f"code {code}: SNDR (with HD3)")
    write_csv(out / "snr.csv", rows)
    ax.set_xlabel("input amplitude (V peak differential)")
    ax.set_ylabel("dB")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6)
    ax.set_title(f"model at typical: noise over {BAND[0] / 1e6:.1f}..{BAND[1] / 1e6:.0f} MHz, compression from a3\n"
                 f"parameters from {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(doc / "snr.png", dpi=90)
    plt.close(fig)
    return rows


def write_csv(path: Path, rows: list[dict]):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def main(argv: list[str]) -> int:
    if len(argv) != 4 or argv[0] not in ("histograms", "snr"):
        print("usage: python3 -m pga.records histograms|snr RUN OUT DOC", file=sys.stderr)
        return 2
    what, run, out, doc = argv[0], Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        rows = histograms(run, out, doc) if what == "histograms" else snr(run, out, doc)
    except model.ModelError as e:
        print(f"records: {e}", file=sys.stderr)
        return 1
    print(f"{what}: {len(rows)} rows in {out}/{what}.csv, curve in {doc}/{what}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
