"""The datasheet: doc/datasheet.in.md filled with tables and curves from the last sign-off runs.

python3 -m pga.datasheet [RUN] [DOC]; RUN defaults to build/signoff/pga, DOC to doc. The response
curve reads --response: make response-corners' run (build/response), or the sign-off run, which
holds the response bench at the four corners too.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pga import measure as m
from pga import plots

CORNERS = plots.CORNERS
# the drawn blocks, each signed off alone by signoff/BLOCK.toml
DRAWN = ("gain_stage", "gain_stage3", "dcoc", "out_buffer", "bias")
CODES = list(plots.CODES)
PLACEHOLDER = re.compile(r"^\{\{(table|figure) ([a-z0-9_]+)\}\}$")
MODEL_KEYS = ("corner", "codes", "gain_model_db", "gain_tran_db", "gain_err_db", "thd_dbc",
              "p1db_in_v", "noise_nv", "noise_total_nv", "noise_bench_nv",
              "offset_before_mv_sigma", "offset_after_mv_sigma")


class DatasheetError(Exception):
    """A missing or unreadable input, or a template that cannot be filled."""


@dataclass
class Value:
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Block:
    """A drawn block: its name, its sign-off run and its locked limits file."""

    name: str
    run: Path
    limits: Path


@dataclass
class Sources:
    """Where the datasheet's inputs are."""

    chip: Path
    blocks: list
    noise: Path
    model_out: Path
    doc: Path
    chip_limits: Path
    chip_config: Path = Path("signoff/pga.toml")
    drawn: Path | None = None  # where curves are drawn before they move to doc
    response: Path = Path("build/response")


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON ({exc})") from None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: not TOML ({exc})") from None


def read_limits(path, rows_path=None):
    """Corners and rows of a locked limits file; with rows_path, the rows of that file instead.

    rows_path is a configuration that includes the limits file and adds the project's own rows.
    """
    data = read_toml(path)
    corners = data.get("corner", [])
    rows = data.get("spec", []) if rows_path is None else read_toml(rows_path).get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{rows_path or path}: no [[corner]] or no [[spec]]")
    names = [c["name"] for c in corners]
    for row in rows:
        for key in ("name", "figure", "unit", "about"):
            if key not in row:
                raise DatasheetError(f"{path}: row {row.get('name', '?')} has no {key}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
        for c in row.get("corners", names):
            if c not in names:
                raise DatasheetError(f"{path}: row {row['name']} names an unknown corner {c}")
    return corners, rows


def read_report(run):
    """The run's report.json, with its figures and spec items."""
    report = read_json(Path(run) / "report.json")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{run}/report.json has no '{key}'")
    return report


def read_values(run, corner_names):
    """spec/values.csv of a run: row name -> list of Value, one per corner or sample."""
    path = Path(run) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    out = {}
    for n, rec in enumerate(reader, start=2):
        if len(rec) != 5:
            raise DatasheetError(f"{path}:{n}: {len(rec)} fields, not 5")
        row, where, value, unit, netlist = rec
        words = where.split()
        if not words or words[0] not in corner_names:
            raise DatasheetError(f"{path}:{n}: '{where}' names no corner of the limits file")
        sample = None
        if len(words) == 3 and words[1] == "sample" and words[2].isdigit():
            sample = int(words[2])
        elif len(words) != 1:
            raise DatasheetError(f"{path}:{n}: cannot read where '{where}'")
        try:
            v = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: '{value}' is not a number") from None
        if not np.isfinite(v):
            raise DatasheetError(f"{path}:{n}: {value} is not finite")
        out.setdefault(row, []).append(Value(words[0], sample, v, unit, netlist))
    return out


def stale_inputs(report, root=Path(".")):
    """Files of the report's inputs that changed or went missing since the run."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        # Magic stamps the time into the GDS; the extracted netlist made from it is compared
        if name.endswith(".gds"):
            continue
        path = root / name
        try:
            now = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            changed.append(f"{name} (missing)")
            continue
        if now != digest:
            changed.append(name)
    return changed


def blocks_of(cells_file):
    """(extracted, schematic) block names of one bench run's cells.spice."""
    try:
        text = Path(cells_file).read_text()
    except OSError as exc:
        raise DatasheetError(f"{cells_file}: cannot read ({exc.strerror})") from None
    extracted, named = [], []
    for line in text.splitlines():
        if not line.startswith("* ") or line.startswith("* The cells of bench"):
            continue
        label = line[2:].strip()
        if label.endswith(", extracted by the project"):
            extracted.append(label.split(",")[0])
        elif re.fullmatch(r"[A-Za-z0-9_]+", label):
            named.append(label)
    schematic = [b for b in dict.fromkeys(named) if b not in extracted]
    return extracted, schematic


def source_label(run, bench):
    """Whether a bench's figures come from extracted blocks, schematics or both, in that run."""
    folder = Path(run) / "spec" / bench
    files = sorted(folder.glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{folder}: no run of bench {bench} (no */cells.spice)")
    kinds = {tuple(tuple(names) for names in blocks_of(f)) for f in files}
    if len(kinds) != 1:
        raise DatasheetError(f"{folder}: the runs of bench {bench} simulated different netlists")
    return netlist_label(*kinds.pop())


def run_label(run):
    """The label of a command bench's figures: the netlists folder of the run."""
    folder = Path(run) / "netlists"
    names = sorted(p.name for p in folder.glob("*.spice"))
    if not names:
        raise DatasheetError(f"{folder}: no netlists")
    tail = ".schematic.spice"
    schematic = [n.removesuffix(tail) for n in names if n.endswith(tail)]
    extracted = [n.removesuffix(".spice") for n in names if not n.endswith(tail)]
    return netlist_label(extracted, schematic)


def netlist_label(extracted, schematic):
    if extracted and schematic:
        drawn = ", ".join(b.replace("_", " ") for b in extracted)
        return f"transistors ({drawn} extracted, other blocks schematic)"
    if extracted:
        return "extracted"
    return "schematic"


def split_about(about):
    """(parameter, conditions) of a row's about: the words before ' at ' or ', ' name it."""
    about = about.removesuffix(" (stretch)")
    cuts = [k for k in (about.find(" at "), about.find(", ")) if k > 0]
    if not cuts:
        return about, ""
    k = min(cuts)
    return about[:k], about[k:].lstrip(", ").strip()


def limit_text(row, all_corners):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} .. {row['max']:g}"
    elif "min" in row:
        text = f">= {row['min']:g}"
    else:
        text = f"<= {row['max']:g}"
    corners = row.get("corners", all_corners)
    if list(corners) != list(all_corners):
        text += " at " + ", ".join(corners)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def fmt(v):
    return f"{v:.4g}"


def not_measured_reason(report, name):
    """The report's word on a row that has no figure; None when it has none."""
    spec = report["checks"].get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name and item.get("status") != "pass":
            return item.get("text")
    for note in spec.get("notes", []):
        if note.startswith(f"stretch row {name}, not measured: "):
            return note.split(": ", 1)[1]
    return None


def figure_values(group, values, report, run):
    """The values of one figure, shared by its rows, checked against each row and the report."""
    merged = {}
    for row in group:
        for v in values.get(row["name"], []):
            key = (v.corner, v.sample)
            if key in merged and merged[key].value != v.value:
                raise DatasheetError(f"{run}: rows of {row['figure']} disagree at {v.corner}")
            if v.unit != row["unit"]:
                raise DatasheetError(f"{run}: row {row['name']} in {v.unit}, the limits file "
                                     f"says {row['unit']}")
            merged[key] = v
    for row in group:
        got = values.get(row["name"], [])
        worst = report["figures"].get(f"spec.{row['name']}")
        if worst is not None and not any(np.isclose(v.value, worst, rtol=1e-5) for v in got):
            raise DatasheetError(f"{run}: report.json's {row['name']} = {worst} is none of "
                                 "spec/values.csv's values (files of two runs?)")
    return list(merged.values())


def min_typ_max(vals, row_corners, limit_row):
    """Cells min, typ, max and the note on corners or samples for the conditions column."""
    corners = [c for c in CORNERS if any(v.corner == c for v in vals)]
    corners += sorted({v.corner for v in vals} - set(corners))
    missing = [c for c in row_corners if c not in corners]
    if missing:
        raise DatasheetError(f"{limit_row['figure']}: no value at {', '.join(missing)}")
    lo = min(vals, key=lambda v: v.value)
    hi = max(vals, key=lambda v: v.value)
    sampled = any(v.sample is not None for v in vals)
    if sampled:
        tt = [v.value for v in vals if v.corner == "tt"]
        count = max(sum(1 for v in vals if v.corner == c) for c in corners)
        typ = fmt(np.mean(tt)) if tt else "-"
        note = f"{count} mismatch samples at each of {', '.join(corners)}; typ is the mean at tt"
        return f"{fmt(lo.value)} ({lo.corner})", typ, f"{fmt(hi.value)} ({hi.corner})", note
    if corners == ["tt"]:
        return "-", fmt(vals[0].value), "-", "tt only"
    if "tt" not in corners and len(corners) == 1:
        cell = f"{fmt(vals[0].value)} ({corners[0]})"
        lo_cell = cell if "min" in limit_row else "-"
        hi_cell = cell if "max" in limit_row or "min" not in limit_row else "-"
        return lo_cell, "-", hi_cell, f"{corners[0]} only"
    typ = next((fmt(v.value) for v in vals if v.corner == "tt"), "-")
    note = "" if corners == list(CORNERS) else "at " + ", ".join(corners) + " only"
    return f"{fmt(lo.value)} ({lo.corner})", typ, f"{fmt(hi.value)} ({hi.corner})", note


def electrical_rows(run, limits_path, label_of=source_label, rows_path=None):
    """One table row per figure of a run's locked rows (or rows_path's own), as a list of cell lists."""
    corners, rows = read_limits(limits_path, rows_path)
    all_corners = [c["name"] for c in corners]
    report = read_report(run)
    values = read_values(run, all_corners)
    groups = {}
    for row in rows:
        groups.setdefault(row["figure"], []).append(row)
    out = []
    for figure, group in groups.items():
        bench = figure.split(".")[0]
        lead = max(group, key=lambda r: (not r.get("stretch"),
                                         len(r.get("corners", all_corners))))
        parameter, conditions = split_about(lead["about"])
        limit = "; ".join(limit_text(r, all_corners) for r in group)
        vals = figure_values(group, values, report, run)
        if vals:
            row_corners = sorted({c for r in group for c in r.get("corners", all_corners)})
            lo, typ, hi, note = min_typ_max(vals, row_corners, lead)
        else:
            reasons = [not_measured_reason(report, r["name"]) for r in group]
            if None in reasons:
                raise DatasheetError(f"{run}: {figure} has no value in spec/values.csv and the "
                                     "report does not say why")
            lo, typ, hi, note = "-", "not measured", "-", reasons[0]
        source = "model" if bench == "model" else label_of(run, bench)
        conditions = "; ".join(t for t in (conditions, note) if t)
        out.append([parameter, conditions, lo, typ, hi, lead["unit"], limit, source,
                    f"`{bench}`"])
    return out


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


def run_words(run, report):
    return f"{run} (signoff {report.get('version', '?')}, verdict {report['verdict']})"


def changed_words(*runs):
    """A sentence on the inputs that changed since each run, empty when none did."""
    words = []
    for run, report in runs:
        changed = stale_inputs(report)
        if changed:
            words.append(f"since {run}: {', '.join(changed)}")
    if not words:
        return ""
    return " Inputs changed " + "; ".join(words) + ", so those figures may not hold for them."


def table_electrical(src):
    rows = electrical_rows(src.chip, src.chip_limits)
    for block in src.blocks:
        rows += electrical_rows(block.run, block.limits)
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "source",
              "bench"]
    runs = [(src.chip, read_report(src.chip))] + [(b.run, read_report(b.run)) for b in src.blocks]
    blocks = ", ".join(f"{b.name} from {run_words(run, rep)}"
                       for b, (run, rep) in zip(src.blocks, runs[1:]))
    caption = (f"Min and max over the corners, each with its corner, and typ at tt. From the run "
               f"{run_words(*runs[0])}, and for the drawn blocks alone: {blocks}."
               f"{changed_words(*runs)}")
    return markdown_table(header, rows) + "\n\n" + caption


def check_text(report, check, run):
    """A check's status and its items' texts, or why it is missing."""
    entry = report["checks"].get(check)
    if entry is None:
        raise DatasheetError(f"{run}/report.json has no {check} check")
    texts = "; ".join(i["text"] for i in entry.get("items", []) if i.get("text"))
    return f"{entry['status']}: {texts}" if texts else entry["status"]


def fault_text(report, run):
    """Each planted fault and the check that caught it, without the check's details."""
    entry = report["checks"].get("faults")
    if entry is None:
        raise DatasheetError(f"{run}/report.json has no faults check")
    out = []
    for item in entry.get("items", []):
        hit = re.match(r"caught by ([^:\s]+(?::[^:\s]+)?)", item.get("text", ""))
        out.append(f"{item['name']}: {'caught by ' + hit[1] if hit else item.get('text', item['status'])}")
    return "; ".join(out) or entry["status"]


def table_drawn(src):
    """Per drawn block: its configuration, its area, DRC, LVS, its row over the corners, its fault."""
    header = ["block", "configuration", "area (um2)", "DRC", "LVS", "row", "over the corners",
              "planted fault", "verdict"]
    rows = []
    for block in src.blocks:
        report = read_report(block.run)
        _, limit_rows = read_limits(block.limits)
        area = report["figures"].get(f"{block.name}.area_um2")
        if area is None:
            raise DatasheetError(f"{block.run}/report.json has no {block.name}.area_um2")
        spec = report["checks"].get("spec")
        if spec is None:
            raise DatasheetError(f"{block.run}/report.json has no spec check")
        row_texts = [i["text"] for i in spec.get("items", [])
                     if i.get("name") in {r["name"] for r in limit_rows}]
        if not row_texts:
            raise DatasheetError(f"{block.run}: no item for {', '.join(r['name'] for r in limit_rows)}")
        rows.append([f"`{block.name}`", f"signoff/{block.name}.toml", f"{area:,.0f}",
                     check_text(report, "drc", block.run), check_text(report, "lvs", block.run),
                     ", ".join(f"`{r['name']}`" for r in limit_rows), "; ".join(row_texts),
                     fault_text(report, block.run), report["verdict"]])
    return (markdown_table(header, rows) + "\n\nFrom each block's sign-off run ("
            + ", ".join(str(b.run) for b in src.blocks) + "): the kit's DRC deck, Magic's extraction "
            "matched by netgen, and the block's locked row simulated on its extracted netlist "
            "(capacitance only) at the four corners.")


def table_project(src):
    rows = electrical_rows(src.chip, src.chip_limits, rows_path=src.chip_config)
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "source",
              "bench"]
    chip = read_report(src.chip)
    caption = (f"The project's own rows ({src.chip_config}), judged in the same run "
               f"{run_words(src.chip, chip)}.{changed_words((src.chip, chip))}")
    return markdown_table(header, rows) + "\n\n" + caption


def steps_gains(run, corner):
    """Gain at 1 MHz at every code, from the steps bench's raw file at one corner."""
    path = Path(run) / "spec" / "steps" / corner / "steps.raw"
    try:
        got = m.read_raw(path)
    except m.MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    if len(got) != len(CODES):
        raise DatasheetError(f"{path}: {len(got)} plots, not {len(CODES)} (codes 0..{CODES[-1]})")
    return [float(m.gain_db(plots.chip_gain(p))[0]) for p in got]


def table_codes(src):
    """Per code: each stage's tap and the chain's gain at 1 MHz at the four corners."""
    from pga.model import partition
    gains = {c: steps_gains(src.chip, c) for c in CORNERS}
    rows = []
    for code in CODES:
        taps = partition(code)
        rows.append([code, *taps, *(f"{gains[c][code]:.2f}" for c in CORNERS)])
    header = ["code", "stage 1 tap", "stage 2 tap", "stage 3 tap",
              *(f"gain at {c} (dB)" for c in CORNERS)]
    return (markdown_table(header, rows) + f"\n\nGain at 1 MHz from the `steps` bench of the run "
            f"{src.chip}, {source_label(src.chip, 'steps')}; tap k of a stage is its select s_k "
            "high, tap 0 none.")


def table_corners(src):
    corners, _ = read_limits(src.chip_limits)
    for block in src.blocks:
        if read_limits(block.limits)[0] != corners:
            raise DatasheetError(f"{block.limits}: its corners are not the chip's")
    header = ["corner", "MOS", "supply (V)", "temperature (C)", "resistors", "capacitors",
              "HBT"]
    rows = [[f"`{c['name']}`", c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
             c.get("res", "typical"), c.get("cap", "typical"), c.get("hbt", "typical")]
            for c in corners]
    return markdown_table(header, rows) + f"\n\nFrom {src.chip_limits}."


def read_model(run, corner):
    """model.json of the model bench at one corner, checked against its contract."""
    path = Path(run) / "spec" / "model" / corner / "model.json"
    data = read_json(path)
    missing = [k for k in MODEL_KEYS if k not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise DatasheetError(f"{path}: says corner {data['corner']}, lies in {corner}")
    if list(data["codes"]) != CODES:
        raise DatasheetError(f"{path}: codes are not 0..{CODES[-1]}")
    for key in ("gain_model_db", "gain_tran_db"):
        if len(data[key]) != len(CODES):
            raise DatasheetError(f"{path}: {key} has {len(data[key])} values, not {len(CODES)}")
    if not isinstance(data["noise_nv"], dict) or not data["noise_nv"]:
        raise DatasheetError(f"{path}: noise_nv is not a table of contributors")
    numbers = [data[k] for k in MODEL_KEYS[2:] if k != "noise_nv"]
    numbers += list(data["noise_nv"].values())
    try:
        flat = np.concatenate([np.ravel(np.asarray(x, dtype=float)) for x in numbers])
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(flat)):
        raise DatasheetError(f"{path}: a value is not a finite number")
    err = np.max(np.abs(np.subtract(data["gain_model_db"], data["gain_tran_db"])))
    if abs(err - data["gain_err_db"]) > 5e-3:
        raise DatasheetError(f"{path}: gain_err_db {data['gain_err_db']} is not the largest "
                             f"difference of its gains, {err:.4f}")
    return data


def model_corners(run):
    corners = [c for c in CORNERS if (Path(run) / "spec" / "model" / c).is_dir()]
    if "tt" not in corners:
        raise DatasheetError(f"{run}/spec/model/tt: missing (the model bench's run at tt)")
    return corners


def table_model(src):
    rows = []
    for c in model_corners(src.chip):
        d = read_model(src.chip, c)
        rows.append([f"`{c}`", fmt(d["gain_err_db"]), fmt(d["thd_dbc"]), fmt(d["p1db_in_v"]),
                     fmt(d["noise_total_nv"]), fmt(d["noise_bench_nv"]),
                     fmt(d["offset_before_mv_sigma"]), fmt(d["offset_after_mv_sigma"])])
    header = ["corner", "largest gain difference, model to transistors (dB)", "THD (dBc)",
              "input P1dB (V)", "noise, model (nV/rtHz)", "noise, noise bench (nV/rtHz)",
              "offset sigma before cancellation (mV)", "offset sigma after (mV)"]
    report = read_report(src.chip)
    return (markdown_table(header, rows) + f"\n\nModel bench (`model`, pga/model.py) of the run "
            f"{run_words(src.chip, report)}; conditions as in the rows model_gain, thd_stretch, "
            "p1db, noise and offset of the electrical characteristics.")


def table_model_noise(src):
    d = read_model(src.chip, "tt")
    total = d["noise_total_nv"]
    rows = [[name, fmt(nv), f"{100 * nv ** 2 / total ** 2:.1f}"]
            for name, nv in sorted(d["noise_nv"].items(), key=lambda kv: -kv[1])]
    power = sum(nv ** 2 for nv in d["noise_nv"].values())
    rows.append(["total", fmt(total), f"{100 * power / total ** 2:.1f}"])
    return (markdown_table(["contributor", "input-referred (nV/rtHz)", "share of the power (%)"],
                           rows)
            + f"\n\nModel bench at tt, run {src.chip}; the noise bench reads "
              f"{fmt(d['noise_bench_nv'])} nV/rtHz there.")


def table_model_gain(src):
    d = read_model(src.chip, "tt")
    rows = [[code, f"{gm:.3f}", f"{gt:.3f}", f"{gm - gt:+.3f}"]
            for code, gm, gt in zip(d["codes"], d["gain_model_db"], d["gain_tran_db"])]
    return (markdown_table(["code", "model (dB)", "transistors (dB)", "difference (dB)"], rows)
            + f"\n\nModel bench at tt, run {src.chip}; the transistors are "
              f"{run_label(src.chip)}.")


def read_csv_table(path, header):
    """Rows of floats of the named columns from a CSV file whose header holds them all."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    reader = csv.reader(lines)
    names = next(reader, None) or []
    missing = [h for h in header if h not in names]
    if missing:
        raise DatasheetError(f"{path}: no column {','.join(missing)}")
    idx = [names.index(h) for h in header]
    rows = []
    for n, rec in enumerate(reader, start=2):
        if len(rec) != len(names):
            raise DatasheetError(f"{path}:{n}: {len(rec)} fields, the header has {len(names)}")
        try:
            vals = [float(rec[i]) for i in idx]
        except ValueError:
            raise DatasheetError(f"{path}:{n}: not numbers: {','.join(rec)}") from None
        if not np.all(np.isfinite(vals)):
            raise DatasheetError(f"{path}:{n}: expected {len(header)} finite numbers")
        rows.append(vals)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def table_histograms(src):
    path = src.model_out / "histograms.csv"
    rows = [[int(c), f"{g:.3f}", f"{mu:+.4f}", f"{s:.4f}"]
            for c, g, mu, s in read_csv_table(path, ("code", "nominal_db", "mean_db", "sigma_db"))]
    return (markdown_table(["code", "nominal gain (dB)", "mean error (dB)", "sigma (dB)"], rows)
            + f"\n\nFrom the model at typical over seeded mismatch draws (`make histograms`, {path}).")


def table_snr(src):
    """Per code: the SNR at a few input levels, and the best SNDR with the level that gives it."""
    path = src.model_out / "snr.csv"
    data = read_csv_table(path, ("code", "gain_db", "vin_peak_v", "noise_out_uv", "snr_db", "sndr_db"))
    rows = []
    for code in sorted({int(r[0]) for r in data}):
        pts = [r for r in data if int(r[0]) == code]
        gain, noise = pts[0][1], pts[0][3]

        def at(level):
            near = min(pts, key=lambda r: abs(math.log10(r[2] / level)))
            return f"{near[4]:.1f}" if abs(math.log10(near[2] / level)) < 0.05 else "-"
        best = max(pts, key=lambda r: r[5])
        rows.append([code, f"{gain:.2f}", f"{noise:.0f}", at(1e-3), at(1e-2), at(1e-1),
                     f"{best[5]:.1f} at {best[2] * 1e3:.0f} mV"])
    return (markdown_table(["code", "gain (dB)", "output noise (uV rms)", "SNR at 1 mV (dB)",
                            "SNR at 10 mV", "SNR at 100 mV", "best SNDR (input peak)"], rows)
            + f"\n\nFrom the model at typical (`make snr`, {path}); input amplitudes are peak differential.")


TABLES = {
    "electrical": table_electrical,
    "corners": table_corners,
    "codes": table_codes,
    "project": table_project,
    "drawn": table_drawn,
    "model": table_model,
    "model_noise": table_model_noise,
    "model_gain": table_model_gain,
    "histograms": table_histograms,
    "snr": table_snr,
}

# name: (run it reads, drawing function, benches, caption); no run: made by another target
FIGURES = {
    "gain_per_code": ("chip", plots.per_code, ("steps",),
                      "Gain at 1 MHz and the error of each adjacent step from 1 dB against "
                      "code, at the four corners."),
    "response_code30": ("chip", plots.response, ("hp", "bw"),
                        "Response at codes 30 and 45 at the four corners, hp bench below 100 kHz "
                        "and bw bench above."),
    "response_codes": ("chip", plots.chain_codes, ("model",),
                       "Response of the chain at the model bench's sweep codes at tt "
                       "(chain_ac.raw of the model bench)."),
    "response_corners": ("response", plots.response_corners, ("response",),
                         "Response at codes 0, 15, 30 and 45 at each corner, 100 kHz to 500 MHz, "
                         "with each curve's peaking over its gain at 1 MHz."),
    "highpass": ("chip", plots.highpass, ("hp",),
                 "Gain relative to 1 MHz around the offset loop's high-pass corner, codes 30 and "
                 "45, at the four corners; the dots mark the -3 dB corners."),
    "highpass_codes": ("chip", plots.highpass_codes, ("hp",),
                       "The high-pass corner against code at the four corners."),
    "noise": ("noise", plots.noise_density, ("noise",),
              "Input-referred noise density against frequency at code 30; the dots mark "
              "1 MHz, where the noise row is judged."),
    "compression": ("chip", plots.compression, ("p1db",),
                    "Output against input amplitude at code 0, 1 MHz, at the four corners; "
                    "the dashed lines lie 1 dB below each corner's small-signal gain."),
    "startup_tt": ("chip", plots.startup, ("chain",),
                   "Outputs from a 1 us supply ramp at code 30 with a 10 mV 1 MHz input, tt."),
    # the renders of the drawn blocks, in doc/layout/ (layout/render.py on each block's GDS)
    **{f"layout_{b}": (None, "layout/render.py from `make layout`", (),
                       f"The drawn {what} (doc/layout/{b}.md).")
       for b, what in (("gain_stage", "gain stage (stages 1 and 2)"),
                       ("gain_stage3", "third gain stage"), ("dcoc", "offset loop"),
                       ("out_buffer", "output buffer"), ("bias", "bias block"))},
    "histograms": (None, "`make histograms`", (),
                   "Gain at each code over mismatch samples, from the model."),
    "snr": (None, "`make snr`", (), "SNR against gain, from the model."),
}


def figure(name, src):
    """Draw one curve into the doc folder (or check that another target made it) and cite it."""
    which, draw, benches, caption = FIGURES[name]
    if which is None:
        rel = f"layout/{name.removeprefix('layout_')}.png" if name.startswith("layout_") \
            else f"{name}.png"
        png = src.doc / rel
        if not png.is_file():
            raise DatasheetError(f"{png}: missing (made by {draw})")
        return f"![{caption}]({rel})\n\n*{caption} Made by {draw}.*"
    out = src.drawn or src.doc
    png = out / f"{name}.png"
    run = {"chip": src.chip, "noise": src.noise, "response": src.response}[which]
    try:
        draw(run, out)
    except (m.MeasureError, KeyError, OSError) as exc:
        raise DatasheetError(f"cannot draw it from {run}: {exc}") from None
    if not png.is_file():
        raise DatasheetError(f"{png} was not written")
    if benches == ("model",):
        label = run_label(run)
    else:
        label = "; ".join(dict.fromkeys(source_label(run, b) for b in benches))
    used = ("Bench " if len(benches) == 1 else "Benches ") + ", ".join(f"`{b}`" for b in benches)
    return f"![{caption}]({png.name})\n\n*{caption} {used} of the run {run}, {label}.*"


def fill(template, src):
    """The template with each placeholder line replaced; anything unknown raises."""
    out = []
    for n, line in enumerate(template.splitlines(), start=1):
        hit = PLACEHOLDER.match(line.strip())
        if hit is None:
            if "{{" in line or "}}" in line:
                raise DatasheetError(f"template line {n}: malformed placeholder: {line.strip()}")
            out.append(line)
            continue
        kind, name = hit.groups()
        known = TABLES if kind == "table" else FIGURES
        if name not in known:
            raise DatasheetError(f"template line {n}: unknown {kind} '{name}' (known: "
                                 f"{', '.join(known)})")
        try:
            out.append(TABLES[name](src) if kind == "table" else figure(name, src))
        except DatasheetError as exc:
            raise DatasheetError(f"template line {n}, {kind} {name}: {exc}") from None
    return "\n".join(out) + "\n"


def generated_line(template, src):
    runs = ", ".join(str(r) for r in [src.chip] + [b.run for b in src.blocks])
    return (f"<!-- Generated by make datasheet (pga/datasheet.py) from {template} and the runs "
            f"{runs}; do not edit by hand. -->")


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m pga.datasheet", description=__doc__)
    ap.add_argument("run", nargs="?", default="build/signoff/pga", type=Path)
    ap.add_argument("doc", nargs="?", default="doc", type=Path)
    ap.add_argument("--blocks", type=Path,
                    help="the folder of the drawn blocks' runs, RUN/../BLOCK (default: RUN/..)")
    ap.add_argument("--noise", type=Path, help="the run holding the noise spectra (default: RUN)")
    ap.add_argument("--response", type=Path, default=Path("build/response"),
                    help="the run of the response bench at the four corners (make response-corners)")
    ap.add_argument("--model-out", type=Path, default=Path("build/model"),
                    help="where make histograms and make snr leave their tables")
    ap.add_argument("--limits", type=Path, default=Path("signoff/pga.limits.toml"))
    ap.add_argument("--block", action="append", dest="block_names",
                    help="a drawn block (repeat; default: every drawn block)")
    ap.add_argument("--block-limits", type=Path, default=Path("signoff"),
                    help="the folder of the blocks' locked files BLOCK.limits.toml")
    ap.add_argument("--config", type=Path, default=Path("signoff/pga.toml"),
                    help="the chip's configuration, whose own rows make the project table")
    ap.add_argument("--template", type=Path, help="default: DOC/datasheet.in.md")
    ap.add_argument("--output", type=Path, help="default: DOC/datasheet.md")
    args = ap.parse_args(argv[1:])
    runs = args.blocks or args.run.parent
    blocks = [Block(name, runs / name, args.block_limits / f"{name}.limits.toml")
              for name in (args.block_names or DRAWN)]
    src = Sources(chip=args.run, blocks=blocks,
                  noise=args.noise or args.run, model_out=args.model_out, doc=args.doc,
                  chip_limits=args.limits, chip_config=args.config, response=args.response)
    template = args.template or args.doc / "datasheet.in.md"
    output = args.output or args.doc / "datasheet.md"
    try:
        try:
            text = template.read_text()
        except OSError as exc:
            raise DatasheetError(f"{template}: cannot read ({exc.strerror})") from None
        for run in [src.chip] + [b.run for b in src.blocks]:
            read_report(run)
        if not src.doc.is_dir():
            raise DatasheetError(f"{src.doc}: no such folder")
        with tempfile.TemporaryDirectory(prefix="datasheet.", dir=src.doc) as scratch:
            src.drawn = Path(scratch)
            body = fill(text, src)
            for png in sorted(src.drawn.glob("*.png")):
                shutil.move(png, src.doc / png.name)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    output.write_text(generated_line(template, src) + "\n" + body)
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
