"""Spread of a bench's figures over signoff's mismatch samples: mean, sigma and count of each.

Reads `name = value` from each sample's run.log under DIR/spec/BENCH/; a missing sample,
figure or log is an error. Sigma is the sample standard deviation (n - 1).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from pga.measure import MeasureError

FIGURES = ("gain30_db", "vos_open_mv", "vos_closed_mv")

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_SAMPLE_DIR = re.compile(r"_sample_(\d+)$")


def log_figures(log: Path, names) -> dict:
    """The figures called names in one run.log, each printed exactly once as a finite number."""
    if not log.is_file():
        raise MeasureError(f"{log}: no run log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        hit = _FIGURE_LINE.match(line)
        if not hit or hit.group(1) not in names:
            continue
        name, text = hit.groups()
        if name in found:
            raise MeasureError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{log}: {name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{log}: {name} = {text} is not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return found


def sample_runs(run_dir: Path, bench: str, samples: int) -> list:
    """The bench's run folders: samples 1..samples, or the single nominal run when samples is 0."""
    bench_dir = run_dir / "spec" / bench
    if not bench_dir.is_dir():
        raise MeasureError(f"{bench_dir}: no runs of bench {bench}")
    runs = sorted(p for p in bench_dir.iterdir() if p.is_dir())
    if samples == 0:
        if len(runs) != 1 or _SAMPLE_DIR.search(runs[0].name):
            raise MeasureError(f"{bench_dir}: expected one nominal run, found "
                               f"{', '.join(p.name for p in runs) or 'none'}")
        return runs
    numbered = {}
    for p in runs:
        hit = _SAMPLE_DIR.search(p.name)
        if not hit:
            raise MeasureError(f"{p}: not a mismatch sample's run")
        numbered[int(hit.group(1))] = p
    want = set(range(1, samples + 1))
    if set(numbered) != want:
        lost = sorted(want - set(numbered))
        extra = sorted(set(numbered) - want)
        raise MeasureError(f"{bench_dir}: samples missing {lost}, unexpected {extra}")
    return [numbered[k] for k in sorted(numbered)]


def spread(run_dir: Path, bench: str, samples: int, names=FIGURES) -> dict:
    """name -> array of the figure over the runs, in sample order."""
    rows = [log_figures(p / "run.log", names) for p in sample_runs(run_dir, bench, samples)]
    return {n: np.array([r[n] for r in rows]) for n in names}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pga.spread", description=__doc__)
    ap.add_argument("run_dir", type=Path, help="signoff sim's --out folder")
    ap.add_argument("--bench", default="mismatch")
    ap.add_argument("--samples", type=int, required=True,
                    help="the number of samples the run was asked for (0: nominal)")
    ap.add_argument("figures", nargs="*", default=list(FIGURES))
    args = ap.parse_args(argv)
    try:
        values = spread(args.run_dir, args.bench, args.samples, tuple(args.figures))
    except MeasureError as e:
        print(f"spread: {e}", file=sys.stderr)
        return 1
    print(f"{'figure':<16} {'mean':>12} {'sigma':>12} {'count':>6}")
    for name, v in values.items():
        sigma = f"{np.std(v, ddof=1):12.5g}" if len(v) > 1 else f"{'-':>12}"
        print(f"{name:<16} {np.mean(v):12.5g} {sigma} {len(v):6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
