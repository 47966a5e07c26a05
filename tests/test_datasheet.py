"""Tests of pga/datasheet.py: rows of known values, unknown placeholders and missing runs fail."""

import json
import shutil

import pytest

from pga import datasheet as ds

from conftest import CASES, run_deck

CASE = CASES / "datasheet"
CHIP_LABEL = "transistors (gain stage extracted, other blocks schematic)"
CHIP_CELLS = ("* The cells of bench {bench}\n* gain_stage, extracted by the project\n"
              "* gain_stage\n.subckt gain_stage a b\n.ends\n* bias\n.subckt bias a b\n.ends\n"
              "* out_buffer\n.subckt out_buffer a b\n.ends\n")
STAGE_CELLS = "* The cells of bench {bench}\n* gain_stage, extracted by the project\n* gain_stage\n"


def lay_runs(tmp_path):
    """The case runs under tmp_path/build/signoff, with a cells.spice for every bench run."""
    root = tmp_path / "build" / "signoff"
    shutil.copytree(CASE / "pga", root / "pga")
    shutil.copytree(CASE / "gain_stage", root / "gain_stage")
    for bench, corners in (("steps", ("tt", "slow", "fast", "cold")),
                           ("hp", ("tt", "slow", "fast", "cold")),
                           ("noise", ("slow",)), ("idd", ("tt",)),
                           ("offset", ("tt_sample_1", "tt_sample_2", "slow_sample_1"))):
        for c in corners:
            (root / "pga" / "spec" / bench / c).mkdir(parents=True)
            (root / "pga" / "spec" / bench / c / "cells.spice").write_text(
                CHIP_CELLS.format(bench=bench))
    for c in ("tt", "slow", "fast", "cold"):
        folder = root / "gain_stage" / "spec" / "stage_steps" / c
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(STAGE_CELLS.format(bench="stage_steps"))
    doc = tmp_path / "doc"
    doc.mkdir()
    blocks = [ds.Block("gain_stage", root / "gain_stage", CASE / "gain_stage.limits.toml")]
    return ds.Sources(chip=root / "pga", blocks=blocks, noise=root / "pga",
                      model_out=tmp_path / "build" / "model", doc=doc,
                      chip_limits=CASE / "pga.limits.toml",
                      response=tmp_path / "build" / "response")


def rows_by_parameter(src):
    return {r[0]: r for r in ds.electrical_rows(src.chip, src.chip_limits)}


def args(src, template, output):
    return ["datasheet", str(src.chip), str(src.doc), "--blocks", str(src.chip.parent),
            "--block", "gain_stage", "--limits", str(src.chip_limits), "--block-limits", str(CASE),
            "--model-out", str(src.model_out), "--template", str(template),
            "--output", str(output)]


# the electrical table

def test_row_over_four_corners(tmp_path):
    src = lay_runs(tmp_path)
    row = rows_by_parameter(src)["Smallest adjacent gain step"]
    assert row == ["Smallest adjacent gain step", "codes 0 to 30, 1 MHz", "0.95 (slow)", "1",
                   "1.02 (fast)", "dB", ">= 0.7", CHIP_LABEL, "`steps`"]


def test_project_rows_come_from_the_configuration(tmp_path):
    src = lay_runs(tmp_path)
    src.chip_config = CASE / "pga.toml"
    rows = ds.electrical_rows(src.chip, src.chip_limits, rows_path=src.chip_config)
    assert [r[0] for r in rows] == ["High-pass corner"]
    assert rows[0][1:7] == ["at code 45", "85 (cold)", "131", "170 (fast)", "kHz", "50 .. 400"]
    assert "pga.toml" in ds.table_project(src)


def test_project_configuration_without_rows_fails(tmp_path):
    src = lay_runs(tmp_path)
    src.chip_config = tmp_path / "empty.toml"
    src.chip_config.write_text('include = "x.toml"\n')
    with pytest.raises(ds.DatasheetError, match="no \\[\\[spec\\]\\]"):
        ds.table_project(src)


def lay_steps(src, tmp_path, corners=("tt", "slow", "fast", "cold")):
    run_deck("steps.sp", tmp_path)
    for c in corners:
        shutil.copy(tmp_path / "steps.raw", src.chip / "spec" / "steps" / c / "steps.raw")


def test_code_table_gives_the_partition_and_the_gains(tmp_path):
    src = lay_runs(tmp_path)
    lay_steps(src, tmp_path)
    table = ds.table_codes(src)
    assert "| 0 | 0 | 0 | 0 | 0.00 | 0.00 | 0.00 | 0.00 |" in table
    assert "| 15 | 0 | 15 | 0 | 15.15 |" in table
    assert "| 16 | 1 | 15 | 0 | 16.16 |" in table
    assert "| 31 | 15 | 15 | 1 | 31.31 |" in table
    assert "| 45 | 15 | 15 | 15 | 45.45 |" in table


def test_code_table_with_a_corner_missing_fails(tmp_path):
    src = lay_runs(tmp_path)
    lay_steps(src, tmp_path, corners=("tt", "slow", "fast"))
    with pytest.raises(ds.DatasheetError, match="cold"):
        ds.table_codes(src)


def test_row_with_min_last_and_two_limits(tmp_path):
    src = lay_runs(tmp_path)
    row = rows_by_parameter(src)["High-pass corner"]
    assert row[1:7] == ["at code 30", "83 (cold)", "127", "164 (fast)", "kHz", "50 .. 400"]


def test_row_at_tt_only_says_so(tmp_path):
    src = lay_runs(tmp_path)
    row = rows_by_parameter(src)["Supply current"]
    assert row[1:7] == ["at 3.3 V; tt only", "-", "5.5", "-", "mA", "<= 6 at tt"]


def test_two_rows_of_one_figure_make_one_line(tmp_path):
    src = lay_runs(tmp_path)
    rows = ds.electrical_rows(src.chip, src.chip_limits)
    noise = [r for r in rows if r[-1] == "`noise`"]
    assert len(noise) == 1
    assert noise[0][1:7] == ["at 1 MHz, code 30; slow only", "-", "-", "12.9 (slow)",
                             "nV/rtHz", "<= 18 at slow; <= 12 at slow (stretch)"]


def test_sampled_row_typ_is_the_mean_at_tt(tmp_path):
    src = lay_runs(tmp_path)
    row = rows_by_parameter(src)["Output offset magnitude after cancellation"]
    assert row[2:5] == ["0.25 (fast)", "2", "4 (slow)"]
    assert "2 mismatch samples" in row[1]


def test_row_not_measured_gives_the_reason(tmp_path):
    src = lay_runs(tmp_path)
    row = rows_by_parameter(src)["THD"]
    assert row[3] == "not measured"
    assert "no [[bench]] named model" in row[1]
    assert row[7] == "model"


def test_stage_row_is_extracted(tmp_path):
    src = lay_runs(tmp_path)
    row = ds.electrical_rows(src.blocks[0].run, src.blocks[0].limits)[0]
    assert row[2:5] == ["0.002 (tt)", "0.002", "0.044 (slow)"]
    assert row[7] == "extracted"


def test_values_in_both_orders_give_the_same_cells():
    vals = [ds.Value(c, None, v, "dB", "schematic")
            for c, v in (("tt", 1.0), ("slow", 0.9), ("fast", 1.2), ("cold", 1.1))]
    row = {"figure": "steps.step_min_db", "min": 0.7}
    corners = ["tt", "slow", "fast", "cold"]
    assert ds.min_typ_max(vals, corners, row) == ds.min_typ_max(vals[::-1], corners, row)
    assert ds.min_typ_max(vals, corners, row)[:3] == ("0.9 (slow)", "1", "1.2 (fast)")


def test_missing_corner_fails(tmp_path):
    src = lay_runs(tmp_path)
    values = src.chip / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("step_min,cold")) + "\n")
    with pytest.raises(ds.DatasheetError, match="no value at cold"):
        ds.electrical_rows(src.chip, src.chip_limits)


def test_report_of_another_run_fails(tmp_path):
    src = lay_runs(tmp_path)
    report = json.loads((src.chip / "report.json").read_text())
    report["figures"]["spec.step_min"] = 0.93
    (src.chip / "report.json").write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="files of two runs"):
        ds.electrical_rows(src.chip, src.chip_limits)


@pytest.mark.parametrize("line", ["step_min,tt,abc,dB,schematic",
                                  "step_min,warm,1.0,dB,schematic",
                                  "step_min,tt vdd=3.0,1.0,dB,schematic",
                                  "step_min,tt,1.0,dB"])
def test_garbled_values_fail(tmp_path, line):
    src = lay_runs(tmp_path)
    values = src.chip / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(ds.DatasheetError):
        ds.electrical_rows(src.chip, src.chip_limits)


def test_missing_report_fails(tmp_path):
    src = lay_runs(tmp_path)
    (src.chip / "report.json").unlink()
    with pytest.raises(ds.DatasheetError, match="report.json"):
        ds.electrical_rows(src.chip, src.chip_limits)
    template = tmp_path / "datasheet.in.md"
    template.write_text("# datasheet\n\n{{table corners}}\n")
    out = tmp_path / "datasheet.md"
    assert ds.main(args(src, template, out)) == 1
    assert not out.exists()


def test_source_label_from_the_cells_file(tmp_path):
    src = lay_runs(tmp_path)
    assert ds.source_label(src.chip, "steps") == CHIP_LABEL
    assert ds.source_label(src.blocks[0].run, "stage_steps") == "extracted"
    (src.chip / "spec" / "ota_loop" / "tt").mkdir(parents=True)
    (src.chip / "spec" / "ota_loop" / "tt" / "cells.spice").write_text(
        "* The cells of bench ota_loop")
    assert ds.source_label(src.chip, "ota_loop") == "schematic"
    with pytest.raises(ds.DatasheetError, match="no run of bench"):
        ds.source_label(src.chip, "bw")


# the template

@pytest.mark.parametrize("line", ["{{table nonsense}}", "{{figure nonsense}}",
                                  "{{chart electrical}}", "see {{table corners}} here",
                                  "{{table corners}"])
def test_unknown_or_malformed_placeholder_fails(tmp_path, line):
    src = lay_runs(tmp_path)
    with pytest.raises(ds.DatasheetError, match="template line 3"):
        ds.fill(f"# datasheet\n\n{line}\n", src)
    template = tmp_path / "datasheet.in.md"
    template.write_text(f"# datasheet\n\n{line}\n")
    out = tmp_path / "datasheet.md"
    assert ds.main(args(src, template, out)) == 1
    assert not out.exists()


def test_whole_datasheet_from_the_case_runs(tmp_path):
    src = lay_runs(tmp_path)
    template = tmp_path / "datasheet.in.md"
    template.write_text("# datasheet\n\n## Corners\n\n{{table corners}}\n\n"
                        "## Electrical characteristics\n\n{{table electrical}}\n")
    out = tmp_path / "datasheet.md"
    assert ds.main(args(src, template, out)) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert "Generated by make datasheet (pga/datasheet.py)" in first
    assert str(template) in first and str(src.chip) in first
    assert "| Smallest adjacent gain step | codes 0 to 30, 1 MHz | 0.95 (slow) | 1 |" in text
    assert "| `slow` | ss | 3 | 125 | wcs | wcs | wcs |" in text
    assert f"From the run {src.chip} (signoff test, verdict OPEN)" in text
    assert "{{" not in text


def test_external_figure_missing_fails(tmp_path):
    src = lay_runs(tmp_path)
    with pytest.raises(ds.DatasheetError, match="layout/gain_stage.png: missing"):
        ds.fill("{{figure layout_gain_stage}}\n", src)
    (src.doc / "layout").mkdir()
    (src.doc / "layout" / "gain_stage.png").write_bytes(b"\x89PNG")
    assert "(layout/gain_stage.png)" in ds.fill("{{figure layout_gain_stage}}\n", src)


# the drawn blocks

def test_drawn_table_gives_each_block_its_checks(tmp_path):
    src = lay_runs(tmp_path)
    text = ds.table_drawn(src)
    row = next(line for line in text.splitlines() if line.startswith("| `gain_stage`"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1:5] == ["signoff/gain_stage.toml", "99,782", "pass: no violation",
                          "pass: 142 devices and 23 ports match"]
    assert cells[5] == "`stage_steps`"
    assert cells[6].startswith("0.044 dB")
    assert cells[7] == "channel_short: caught by lvs:gain_stage"


def test_drawn_table_without_lvs_fails(tmp_path):
    src = lay_runs(tmp_path)
    path = src.blocks[0].run / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["lvs"]
    path.write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="no lvs check"):
        ds.table_drawn(src)


def test_drawn_table_without_area_fails(tmp_path):
    src = lay_runs(tmp_path)
    path = src.blocks[0].run / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["gain_stage.area_um2"]
    path.write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="area_um2"):
        ds.table_drawn(src)


# the model's tables and curve

def lay_model(src, tmp_path):
    folder = src.chip / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASE / "model_tt.json", folder / "model.json")
    run_deck("chain_ac.sp", tmp_path)
    shutil.copy(tmp_path / "chain_ac.raw", folder / "chain_ac.raw")
    (src.chip / "netlists").mkdir()
    (src.chip / "netlists" / "gain_stage.spice").write_text("")
    (src.chip / "netlists" / "bias.schematic.spice").write_text("")
    return folder


def test_model_tables(tmp_path):
    src = lay_runs(tmp_path)
    lay_model(src, tmp_path)
    model = ds.table_model(src)
    assert "| `tt` | 0.032 | -55.2 | 0.95 | 9.22 | 10.79 | 21 | 1.2 |" in model
    gain = ds.table_model_gain(src)
    assert "| 30 | 30.006 | 30.010 | -0.004 |" in gain
    noise = ds.table_model_noise(src)
    assert "| input pair | 8 | 75.3 |" in noise


def test_model_json_without_a_key_fails(tmp_path):
    src = lay_runs(tmp_path)
    folder = lay_model(src, tmp_path)
    data = json.loads((folder / "model.json").read_text())
    del data["thd_dbc"]
    (folder / "model.json").write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="thd_dbc"):
        ds.table_model(src)


def test_model_missing_fails(tmp_path):
    src = lay_runs(tmp_path)
    with pytest.raises(ds.DatasheetError, match="model"):
        ds.table_model(src)
    with pytest.raises(ds.DatasheetError, match="chain_ac.raw"):
        ds.fill("{{figure response_codes}}\n", src)


def test_response_at_four_codes_is_drawn(tmp_path):
    src = lay_runs(tmp_path)
    lay_model(src, tmp_path)
    text = ds.fill("{{figure response_codes}}\n", src)
    png = src.doc / "response_codes.png"
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert "(response_codes.png)" in text and str(src.chip) in text


def lay_response(src, tmp_path, corners=("tt", "slow", "fast", "cold")):
    run_deck("response.sp", tmp_path)
    for c in corners:
        folder = src.response / "spec" / "response" / c
        folder.mkdir(parents=True)
        shutil.copy(tmp_path / "response.raw", folder / "response.raw")
        (folder / "cells.spice").write_text(CHIP_CELLS.format(bench="response"))
    (src.response / "netlists").mkdir()
    (src.response / "netlists" / "gain_stage.spice").write_text("")
    (src.response / "netlists" / "bias.schematic.spice").write_text("")


def test_response_at_four_codes_and_four_corners_is_drawn(tmp_path):
    src = lay_runs(tmp_path)
    lay_response(src, tmp_path)
    text = ds.fill("{{figure response_corners}}\n", src)
    png = src.doc / "response_corners.png"
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert "(response_corners.png)" in text and "`response`" in text and CHIP_LABEL in text
    assert str(src.response) in text


def test_response_missing_at_a_corner_fails(tmp_path):
    src = lay_runs(tmp_path)
    lay_response(src, tmp_path, corners=("tt", "slow", "fast"))
    with pytest.raises(ds.DatasheetError, match="cold"):
        ds.fill("{{figure response_corners}}\n", src)


def test_histograms_and_snr_tables(tmp_path):
    src = lay_runs(tmp_path)
    with pytest.raises(ds.DatasheetError, match="histograms.csv"):
        ds.table_histograms(src)
    src.model_out.mkdir(parents=True)
    (src.model_out / "histograms.csv").write_text("code,nominal_db,mean_db,sigma_db\n0,0.01,0.0002,0.015\n"
                                                  "1,1.005,-0.0001,0.021\n")
    assert "| 1 | 1.005 | -0.0001 | 0.0210 |" in ds.table_histograms(src)
    (src.model_out / "snr.csv").write_text("code,gain_db,vin_peak_v,noise_out_uv,snr_db,sndr_db\n"
                                           "30,30,0.001,1200,40.0,40.0\n30,30,0.01,1200,60.1,55.2\n")
    assert "| 30 | 30.00 | 1200 | 40.0 | 60.1 | - | 55.2 at 10 mV |" in ds.table_snr(src)
    (src.model_out / "snr.csv").write_text("code,gain_db,vin_peak_v,noise_out_uv,snr_db,sndr_db\n"
                                           "30,30,0.01,1200,abc,1\n")
    with pytest.raises(ds.DatasheetError, match="not numbers"):
        ds.table_snr(src)


def test_model_json_whose_error_is_not_its_gains_fails(tmp_path):
    src = lay_runs(tmp_path)
    folder = lay_model(src, tmp_path)
    data = json.loads((folder / "model.json").read_text())
    data["gain_tran_db"][7] += 0.5
    (folder / "model.json").write_text(json.dumps(data))
    with pytest.raises(ds.DatasheetError, match="gain_err_db"):
        ds.table_model(src)


def test_failed_run_leaves_the_doc_folder_alone(tmp_path):
    src = lay_runs(tmp_path)
    lay_model(src, tmp_path)
    template = tmp_path / "datasheet.in.md"
    template.write_text("{{figure response_codes}}\n\n{{figure gain_per_code}}\n")
    out = tmp_path / "datasheet.md"
    assert ds.main(args(src, template, out)) == 1
    assert not out.exists()
    assert list(src.doc.iterdir()) == []
    template.write_text("{{figure response_codes}}\n")
    assert ds.main(args(src, template, out)) == 0
    assert [p.name for p in src.doc.iterdir()] == ["response_codes.png"]
    assert CHIP_LABEL in out.read_text()
